// mdll_winwatch: the window watch, REF domain. Says when the select counter's window has lost the reference.
//
// Function
//   hit is mdll_core's window-hit sample (a second mdll_tspc, clocked by the core's buffered reference, D = the
//   counter's SEL): 1 when REF's rising edge fell inside the SEL window. The logic reads it at the REF rising edge
//   after the one that took it, as it reads the quantizer's early. In lock every reference edge is injected, so it
//   falls inside its window (SEL closes some 0.3 ns after the ring edge that the reference makes): hit = 1 at every
//   sample. A window that has lost the reference (every SEL window over or not yet open at REF's edge) leaves the
//   ring free: the quantizer then reads the free ring's own edge, the bang-bang loop can balance on it (the loop's
//   decisions say nothing of the window: docs/failures/logic-wrong-edge.md, logic-window-lost.md), and the DIV
//   count stays exact (a window one ring cycle off moves DIV by one ring period, no slip), so nothing else in the
//   logic sees it.
//   While en = 1 (mdll_ctrl: CLOSE or TRACK, from the integrator's first sample, the reference present) the watch
//   counts the samples that miss in a row; lost = 1 at the edge of the MISS_RUN-th (combinational, for the
//   sequencer's transition at that edge). en = 0 clears the run.
//   A restart through the reference (mdll_ctrl's RE_INJOFF, RE_STOP, START) brings the window back onto the
//   reference edge; it cannot help a ring whose frequency lies outside what the acquisition's boost and the
//   capture can hold (a step of a few per cent): its window is lost again before the loop closes, at every
//   restart. So the watch also counts the restarts since the loop was last closed (closed = 1: the integrator
//   enabled), and give_up = 1 with lost when RESTART_MAX restarts in a row have not let the loop close: the
//   sequencer then starts again from the band search (as CTRL.recal), which measures the ring anew.
//   Counts: MISS_RUN = 2 (one miss may be a single reference edge's jitter at a window's edge; two in a row, 20 ns,
//   are not: the window's edges sit 0.3 ns and 0.7 T from the reference edge in lock). RESTART_MAX = 2.
//
// Ports
//   clk      REF, rising edge
//   rst_n    active-low asynchronous reset of the REF domain (every count 0)
//   en       watch (1: count misses)
//   hit      the window-hit sample (1: the reference edge fell inside the SEL window)
//   closed   the loop is closed (the integrator enabled): clears the restart count (a loss while closed is the
//            first restart)
//   lost     the window has lost the reference: MISS_RUN misses in a row, this edge
//   give_up  with lost: RESTART_MAX restarts have not let the loop close
module mdll_winwatch #(
    parameter int MISS_RUN    = 2,
    parameter int RESTART_MAX = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic hit,
    input  logic closed,
    output logic lost,
    output logic give_up
);
  logic [1:0] miss_n;   // misses in a row
  logic [1:0] re_n;     // restarts since the loop was last closed

  assign lost    = en && !hit && (miss_n == 2'(MISS_RUN - 1));
  assign give_up = lost && (re_n == 2'(RESTART_MAX));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      miss_n <= '0;
      re_n   <= '0;
    end else begin
      if (!en || hit || lost) miss_n <= '0;
      else                    miss_n <= miss_n + 2'd1;
      if (give_up)     re_n <= '0;
      else if (lost)   re_n <= closed ? 2'd1 : re_n + 2'd1;   // a loss of a closed loop is the first restart
      else if (closed) re_n <= '0;
    end
  end

endmodule
