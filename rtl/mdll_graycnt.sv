// mdll_graycnt: free-running gray-coded counter of clk rising edges (the DIV domain's cycle count).
//
// Function
//   bin counts clk rising edges (wrapping at 2^W); gray = bin ^ (bin >> 1) is held in its own register,
//   so exactly one bit of gray changes at each clk edge and none between edges. The band search reads
//   gray in the REF domain through mdll_sync: a REF edge that samples it while a bit changes gets
//   either the old or the new count, never a mixture, whatever the ratio of the two clocks (the bits
//   change only at DIV edges, which lie a whole DIV period apart). Flow note: the W bits of the
//   crossing need matched delays (a max-delay or skew constraint well under a DIV period).
//
//   The same module counts REF's rising and falling edges for the watchdog (W = 4, NEG = 1 for the
//   falling edges: negative-edge flops, no inverted clock).
//
// Ports
//   clk    DIV (or REF for the watchdog's counts), rising edge (falling edge when NEG = 1)
//   rst_n  the domain's reset (active low, asynchronous): bin = gray = 0
//   gray   gray-coded count
module mdll_graycnt #(
    parameter int W   = 10,
    parameter bit NEG = 1'b0
) (
    input  logic         clk,
    input  logic         rst_n,
    output logic [W-1:0] gray
);
  logic [W-1:0] bin;
  logic [W-1:0] bin_next;

  assign bin_next = bin + 1'b1;

  if (NEG) begin : g_neg
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        bin  <= '0;
        gray <= '0;
      end else begin
        bin  <= bin_next;
        gray <= bin_next ^ (bin_next >> 1);
      end
    end
  end else begin : g_pos
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        bin  <= '0;
        gray <= '0;
      end else begin
        bin  <= bin_next;
        gray <= bin_next ^ (bin_next >> 1);
      end
    end
  end

endmodule
