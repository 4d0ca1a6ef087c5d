// mdll_rst_sync: reset synchroniser (asynchronous assertion, synchronous release) for one clock domain.
//
// Function
//   rst_n falls at once (asynchronously) when arst_n falls, and rises on the second clk rising edge
//   after arst_n rises, so that every flop of the domain leaves reset on the same clock edge, clear of
//   the recovery and removal windows. The flops reset to 0, which is "in reset": a simulator that
//   starts its flops at 0 (Verilator) starts with the domain in reset.
//   A domain whose clock is stopped (DIV while the ring is stopped) stays in reset until its clock
//   runs again: rst_n then rises on the second edge.
//
// Ports
//   clk     the domain's clock, rising edge
//   arst_n  asynchronous reset request, active low (a pin, or a pin ANDed with a control flop)
//   rst_n   the domain's reset, active low
module mdll_rst_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);
  logic s1;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
  end

endmodule
