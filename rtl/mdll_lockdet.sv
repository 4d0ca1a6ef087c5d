// mdll_lockdet: lock detector from the phase quantizer's decisions (early) and the DIV count, REF domain.
//
// Function
//   While en = 1 (the loop is closed) the detector works in blocks of WIN REF cycles. Per block it takes:
//     the imbalance  |early - late| = |2 n_early - WIN| of the WIN samples the integrator uses;
//     the walk       the running sum of the decisions (-1 early, +1 late), which is the integrator's code
//                    in units of its step (at the final step, away from saturation): its range over the
//                    last two blocks (max - min) is the integrator's code range over 2 WIN cycles;
//     the DIV count  while count_en = 1 (injection on: mdll_ctrl raises it LOOP_DELAY edges after the
//                    injection request, one edge later than loop_ready to match its binary count's register,
//                    so it covers the acquisition too) the DIV edges counted (the DIV domain's gray count,
//                    synchronised and turned to binary in mdll_ctrl) since count_en rose or since the last count
//                    error, against the REF cycles of the same span (mod 1024 both), at every edge: with
//                    every window injected DIV's period is REF's, its edge some 0.6 T after REF's (far
//                    from the sampling edge), and the two are equal; a ring that slips against REF (not
//                    injection-locked) gains or loses an edge every 1 / |rho - 1| cycles. An error
//                    restarts the span and marks the block. The span must reach CSPAN = 48 cycles.
//   What the count does not catch: any ring whose DIV slips less often than once in about 48 cycles, that
//   is within about 2.0% of N f_REF, fast or slow, whether injected or not. Such a ring is flagged between
//   two of its slips, and each slip drops the flag one edge after the block that holds it. Measured
//   (tests/rtl/tb_units.sv, balanced decisions at the final step, 1024 cycles a rate): a slip every 47.6,
//   45.5, 40, 20 or 10 cycles (DIV 2.1% to 10% off, slow and fast) never flagged; a slip every 50.0
//   cycles (2.0% slow) flagged in 48 of 1024 cycles, every 52.6 (1.9%) in 112, every 58.8 (1.7%) in 192,
//   every 66.7 (1.5%) in 272, every 100 (1.0%, slow or fast) in 512, the longest flag 16 cycles at 1.7 to
//   2.0% and 64 cycles at 1.0%. Outside the capture range (slow edge 0.17 / N: 2.1% at N = 8, 1.9% at
//   N = 9, 1.7% at N = 10; fast edge 5%) that leaves the ring 1.7 to 2.0% slow at N = 10 (1.9 to 2.0% at
//   N = 9) flagged between its slips. Inside the capture range a ring
//   whose windows take no reference edge (the loop balanced on the ring edge one period before the window's,
//   docs/failures/logic-wrong-edge.md; 0.8% slow after the false capture of docs/failures/
//   logic-warm-capture-lag.md, whose slip came 16 cycles after the flag) is flagged likewise: the count
//   cannot tell it from lock until it slips, and the acquisition (mdll_ctrl) is what keeps the loop off that
//   state. A longer span would catch more of them at the cost of every lock time: CSPAN = 64 (a ring 1.6%
//   off slips within it, so every ring outside the capture range) moved the logic bench's lock flag at a
//   wake from 92.8 to 108.8 cycles after the release (past 1 us) and at the reference's return from 72.5 to
//   88.5 cycles (commit 106261b with the warm capture hold); a 0.8% ring would need a span of 128.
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
//   The block's decision is taken one REF cycle after its last sample (DEC_LAT = 1): at the block's end the
//   walk's two-block extremes, the block's imbalance checks and the count's state are registered, and the next
//   edge declares or drops lock from those registers. The walk's arithmetic (the step, its extremes over two
//   blocks) and the decision (the range, the compare with RANGE, lock's conditions) then lie in separate REF
//   cycles. The two-block range is kept as running extremes (u, u_max, u_min: the walk since the previous
//   block's start), so no add lies between the walk and the range.
//   Lock is declared at the earliest 2 WIN + DEC_LAT = 33 REF cycles after the step became final, at most 49
//   (the block alignment), and no earlier than CSPAN cycles after the span began; a drop comes DEC_LAT after the
//   block's end too (en = 0 clears lock at once).
//   Limit: it sees only the sign of the phase error and the count, not the size of the error.
//
// Ports (REF domain)
//   clk, rst_n  REF, active-low asynchronous reset (lock = 0)
//   en          count (the loop is closed); 0 clears the detector and lock
//   count_en    check the DIV count (injection on, at least while en = 1); 0 restarts the span
//   early       the quantizer's decision, as the integrator sees it
//   at_final    the integrator's step is final
//   count       the DIV domain's edge count, synchronised to REF and in binary (mdll_ctrl's div_cnt)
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
    input  logic [CW-1:0] count,
    output logic          lock
);
  localparam int NW = $clog2(WIN + 1);
  localparam int SW = $clog2(2 * WIN + 1) + 1;   // signed walk over two blocks

  logic [NW-1:0] n_cyc;      // samples taken in this block
  logic [NW-1:0] n_early;    // samples with early = 1 in this block
  logic [1:0]    n_good;     // good blocks in a row (saturating), updated at each block's end

  // the walk within this block (from 0 at its start) and its extremes
  logic signed [SW-1:0] w, w_max, w_min;
  // the walk since the previous block's start (0 there) and its extremes since then: over the previous block
  // and this one (running extremes: the two-block range needs no add at the block's end)
  logic signed [SW-1:0] u, u_max, u_min;

  // the DIV count's value at the start of the span, and the REF cycles of the span
  logic [CW-1:0] c_ref, span, span_next;
  logic          span_long;   // the span reaches CSPAN cycles
  logic          err_q;       // a count error in this block
  logic          mismatch;
  assign span_next = span + CW'(1);     // REF periods from c_ref's edge to this one

  logic [NW-1:0] n_early_next;
  logic          block_end;
  logic [NW:0]   twice;      // 2 n_early (after this sample)
  logic [NW:0]   imbalance;
  logic signed [SW-1:0] w_next, w_max_next, w_min_next;
  logic signed [SW-1:0] u_next, u_max_next, u_min_next;
  logic          count_ok, good;

  assign n_early_next = n_early + {{(NW - 1) {1'b0}}, early};
  assign block_end    = (n_cyc == NW'(WIN - 1));
  assign twice        = {n_early_next, 1'b0};
  assign imbalance    = (twice >= (NW + 1)'(WIN)) ? twice - (NW + 1)'(WIN) : (NW + 1)'(WIN) - twice;
  assign w_next       = early ? w - SW'(1) : w + SW'(1);
  assign w_max_next   = (w_next > w_max) ? w_next : w_max;
  assign w_min_next   = (w_next < w_min) ? w_next : w_min;
  assign u_next       = early ? u - SW'(1) : u + SW'(1);
  assign u_max_next   = (u_next > u_max) ? u_next : u_max;
  assign u_min_next   = (u_next < u_min) ? u_next : u_min;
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

  // the walk and the block's counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      u       <= '0;
      u_max   <= '0;
      u_min   <= '0;
    end else if (!en) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      u       <= '0;
      u_max   <= '0;
      u_min   <= '0;
    end else if (block_end) begin
      n_cyc   <= '0;
      n_early <= '0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      // the block that ends becomes the previous one: the walk from its start, its extremes
      u       <= w_next;
      u_max   <= w_max_next;
      u_min   <= w_min_next;
      n_good  <= good ? ((n_good == 2'd3) ? n_good : n_good + 2'd1) : 2'd0;
    end else begin
      n_cyc   <= n_cyc + 1'b1;
      n_early <= n_early_next;
      w       <= w_next;
      w_max   <= w_max_next;
      w_min   <= w_min_next;
      u       <= u_next;
      u_max   <= u_max_next;
      u_min   <= u_min_next;
    end
  end

  // The block's decision, one REF cycle after its end (DEC_LAT = 1), from what its end registered:
  logic                 dec_q;        // the block ended at the last edge: decide at this one
  logic signed [SW-1:0] r_max, r_min; // the walk's extremes over the block and the one before it
  logic                 unbal_q;      // the block's imbalance reached UNBAL
  logic                 cnt_ok_q;     // no count error in the block, nor at its last sample
  logic                 cnt_decl_q;   // and the count exact over at least CSPAN cycles
  logic [SW-1:0]        range2;       // the walk's range over the two blocks
  assign range2 = SW'(r_max - r_min);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_q      <= 1'b0;
      r_max      <= '0;
      r_min      <= '0;
      unbal_q    <= 1'b0;
      cnt_ok_q   <= 1'b0;
      cnt_decl_q <= 1'b0;
      lock       <= 1'b0;
    end else if (!en) begin
      dec_q      <= 1'b0;
      r_max      <= '0;
      r_min      <= '0;
      unbal_q    <= 1'b0;
      cnt_ok_q   <= 1'b0;
      cnt_decl_q <= 1'b0;
      lock       <= 1'b0;
    end else begin
      dec_q <= block_end;
      if (block_end) begin
        r_max      <= u_max_next;
        r_min      <= u_min_next;
        unbal_q    <= (imbalance >= (NW + 1)'(UNBAL));
        cnt_ok_q   <= count_ok;
        cnt_decl_q <= count_ok && (span_long || span_next >= CW'(CSPAN));
      end
      if (dec_q) begin
        // n_good counts this block: n_good >= 2 is "this block good and the one before it too"
        if (!lock) begin
          if (n_good >= 2'd2 && range2 <= SW'(RANGE) && cnt_decl_q) lock <= 1'b1;
        end else if (unbal_q || !cnt_ok_q) begin
          lock <= 1'b0;
        end
      end
    end
  end

endmodule
