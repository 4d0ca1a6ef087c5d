// mdll_sync: two-flop synchroniser, W independent bits, into the domain of clk.
//
// Function
//   q = d delayed by two clk rising edges. The first flop may go metastable when d changes near a clk
//   edge; it has a whole clk period to resolve before the second flop takes it. Each bit is synchronised
//   on its own, so a bus through it is only safe when at most one bit changes at a time (a gray-coded
//   count, mdll_graycnt) or when the bus is quasi-static (register levels).
//   Every flop resets to 0: a simulator that starts its flops at 0 (Verilator) starts in the reset state.
//
// Ports
//   clk    destination clock, rising edge
//   rst_n  active-low asynchronous reset of the destination domain (q = 0)
//   d      W bits from another clock domain (or a pin)
//   q      synchronised copy
module mdll_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  logic [W-1:0] s1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end

endmodule
