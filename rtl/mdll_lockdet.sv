// mdll_lockdet: lock detector from the phase quantizer's decisions (early) and the DIV count, REF domain.
//
// Function
//   While en = 1 (the loop is closed) the detector works in blocks of WIN REF cycles. Per block it takes:
//     the imbalance  |early - late| = |2 n_early - WIN| of the WIN samples the integrator uses;
//     the walk       the running sum of the decisions (-1 early, +1 late), which is the integrator's code
//                    in units of its step (at the final step, away from saturation): its range over the
//                    last two blocks (max - min) is the integrator's code range over 2 WIN cycles;
//     the DIV count  while count_en = 1 (injection on: mdll_ctrl raises it LOOP_DELAY edges after the
//                    injection request, so it covers the acquisition too) the DIV edges counted (the DIV
//                    domain's gray count, synchronised) since count_en rose or since the last count
//                    error, against the REF cycles of the same span (mod 1024 both), at every edge: with
//                    every window injected DIV's period is REF's, its edge some 0.6 T after REF's (far
//                    from the sampling edge), and the two are equal; a ring that slips against REF (not
//                    injection-locked) gains or loses an edge every 1 / |rho - 1| cycles. An error
//                    restarts the span and marks the block. The span must reach CSPAN = 48 cycles, so a
//                    ring 2.1% off or more slips within it. The capture range's slow edge is 2.1% at
//                    N = 8, 1.9% at N = 9 and 1.7% at N = 10: a ring slow by 1.9 to 2.1% (N = 9) or 1.7
//                    to 2.1% (N = 10) slips less often than once in 48 cycles and may be flagged between
//                    two slips; the next slip (within 59 cycles) drops the flag. 64 would close that gap
//                    at the cost of 16 cycles of every lock time.
//   A block is good when its imbalance <= BAL and the integrator's step is final at its end.
//     declare lock   two good blocks in a row with the walk's range over both <= RANGE, the count exact
//                    over at least CSPAN cycles
//     drop lock      one block with imbalance >= UNBAL, or a count error (a slip), or en = 0 (the loop
//                    opened: standby, reference loss, re-calibration)
//   Hysteresis: declaring needs |early - late| <= BAL = 8 (early share 25% to 75%) in each of two blocks,
//   a code range within RANGE = 16 steps (1/4 LSB at the final 1/64 LSB) and an exact count; holding
//   tolerates any block under UNBAL = 16 (at least one decision of the other sign in a block) with an
//   exact count. UNBAL = 16 rather than 12: the loop's limit cycle at N = 9 has runs of 14 decisions
//   (blocks up to 12), which is lock.
//   Why these criteria (docs/failures/logic-lockdet-limit-cycle.md, logic-start-code-capture.md):
//   - the balance alone flagged a slipping phase (not injected) as lock: the decisions of a slipping
//     ring balance over the slip. The DIV count tells the two apart: injected, exactly WIN edges a block.
//   - two 16-cycle blocks at BAL = 4 never declared a 48-cycle limit cycle whose blocks read 0, 6, 6 (the
//     blocks' alignment to a limit cycle of three blocks is fixed). A limit cycle with runs of R decisions
//     of each sign gives blocks of imbalance up to 2 R - 16 for 8 <= R <= 16 at the worst alignment and a
//     code range of R steps: BAL = 8 and RANGE = 16 accept runs up to 12 at any alignment, while a slew at
//     the final step (one sign throughout: imbalance 16, range 32 over two blocks) is never accepted.
//   Lock is declared at the earliest 2 WIN = 32 REF cycles after the step became final, at most 48
//   (the block alignment), and no earlier than CSPAN cycles after the span began.
//   Limit: it sees only the sign of the phase error and the count, not the size of the error.
//
// Ports (REF domain)
//   clk, rst_n  REF, active-low asynchronous reset (lock = 0)
//   en          count (the loop is closed); 0 clears the detector and lock
//   count_en    check the DIV count (injection on, at least while en = 1); 0 restarts the span
//   early       the quantizer's decision, as the integrator sees it
//   at_final    the integrator's step is final
//   count_gray  the DIV domain's gray-coded edge count, synchronised to REF (mdll_ctrl's gray_s)
//   lock        lock flag (registered)
module mdll_lockdet #(
    parameter int WIN       = 16,
    parameter int BAL       = 8,
    parameter int UNBAL     = 16,
    parameter int RANGE     = 16,
    parameter int CSPAN     = 48,
    parameter int CW        = 10
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          en,
    input  logic          count_en,
    input  logic          early,
    input  logic          at_final,
    input  logic [CW-1:0] count_gray,
    output logic          lock
);
  localparam int NW = $clog2(WIN + 1);
  localparam int SW = $clog2(2 * WIN + 1) + 1;   // signed walk over two blocks

  logic [NW-1:0] n_cyc;      // samples taken in this block
  logic [NW-1:0] n_early;    // samples with early = 1 in this block
  logic [1:0]    n_good;     // good blocks in a row (saturating)

  // the walk within this block (from 0 at its start) and its extremes; the previous block's
  logic signed [SW-1:0] w, w_max, w_min;
  logic signed [SW-1:0] p_end, p_max, p_min;

  // the DIV count (binary), its value at the start of the span, and the REF cycles of the span
  logic [CW-1:0] count, c_ref, span, span_next;
  logic          span_long;   // the span reaches CSPAN cycles
  logic          err_q;       // a count error in this block
  logic          mismatch;
  for (genvar i = 0; i < CW; i++) begin : g_bin
    assign count[i] = ^count_gray[CW-1:i];
  end
  assign span_next = span + CW'(1);     // REF periods from c_ref's edge to this one

  logic [NW-1:0] n_early_next;
  logic          block_end;
  logic [NW:0]   twice;      // 2 n_early (after this sample)
  logic [NW:0]   imbalance;
  logic signed [SW-1:0] w_next, w_max_next, w_min_next;
  logic signed [SW-1:0] r_max, r_min;
  logic [SW-1:0] range2;     // the walk's range over the previous block and this one
  logic          count_ok, good;

  assign n_early_next = n_early + {{(NW - 1) {1'b0}}, early};
  assign block_end    = (n_cyc == NW'(WIN - 1));
  assign twice        = {n_early_next, 1'b0};
  assign imbalance    = (twice >= (NW + 1)'(WIN)) ? twice - (NW + 1)'(WIN) : (NW + 1)'(WIN) - twice;
  assign w_next       = early ? w - SW'(1) : w + SW'(1);
  assign w_max_next   = (w_next > w_max) ? w_next : w_max;
  assign w_min_next   = (w_next < w_min) ? w_next : w_min;
  // over both blocks, from the previous block's start: max(p_max, p_end + w_max), min likewise
  assign r_max        = (p_max > p_end + w_max_next) ? p_max : p_end + w_max_next;
  assign r_min        = (p_min < p_end + w_min_next) ? p_min : p_end + w_min_next;
  assign range2       = SW'(r_max - r_min);
  assign mismatch     = (count - c_ref != span_next);
  assign count_ok     = !err_q && !mismatch;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_ref     <= '0;
      span      <= '0;
      span_long <= 1'b0;
      err_q     <= 1'b0;
    end else if (!count_en) begin
      c_ref     <= count;         // the span starts at the last edge before count_en
      span      <= '0;
      span_long <= 1'b0;
      err_q     <= 1'b0;
    end else begin
      if (mismatch) begin
        c_ref     <= count;       // a count error: the span starts again here
        span      <= '0;
        span_long <= 1'b0;
      end else begin
        span <= span_next;
        if (span_next >= CW'(CSPAN)) span_long <= 1'b1;
      end
      err_q <= mismatch || (err_q && !(en && block_end));
    end
  end
  assign good         = (imbalance <= (NW + 1)'(BAL)) && at_final;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= '0;
      p_max   <= '0;
      p_min   <= '0;
      lock    <= 1'b0;
    end else if (!en) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= '0;
      p_max   <= '0;
      p_min   <= '0;
      lock    <= 1'b0;
    end else if (block_end) begin
      n_cyc   <= '0;
      n_early <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= w_next;
      p_max   <= w_max_next;
      p_min   <= w_min_next;
      n_good  <= good ? ((n_good == 2'd3) ? n_good : n_good + 2'd1) : 2'd0;
      if (!lock) begin
        if (good && n_good != 2'd0 && range2 <= SW'(RANGE) && count_ok && (span_long || span_next >= CW'(CSPAN)))
          lock <= 1'b1;
      end else if (imbalance >= (NW + 1)'(UNBAL) || !count_ok) begin
        lock <= 1'b0;
      end
    end else begin
      n_cyc   <= n_cyc + 1'b1;
      n_early <= n_early_next;
      w       <= w_next;
      w_max   <= w_max_next;
      w_min   <= w_min_next;
    end
  end

endmodule
