// mdll_lockdet: lock detector from the phase quantizer's decisions (early) and the DIV count, REF domain.
//
// Function
//   While en = 1 (the loop is closed) the detector works in blocks of WIN REF cycles. Per block it takes:
//     the imbalance  |early - late| = |2 n_early - WIN| of the WIN samples the integrator uses;
//     the walk       the running sum of the decisions (-1 early, +1 late), which is the integrator's code
//                    in units of its step (at the final step, away from saturation): its range over the
//                    last two blocks (max - min) is the integrator's code range over 2 WIN cycles;
//     the DIV count  the DIV edges counted over the block (the DIV domain's gray count, synchronised):
//                    with every window injected DIV's period is REF's and the count is exactly WIN; a
//                    ring that slips against REF (not injection-locked) gains or loses an edge every
//                    1 / |rho - 1| cycles.
//   A block is good when its imbalance <= BAL, its count is WIN and the integrator's step was final when
//   it began (at_final: the step only shrinks while the loop stays closed).
//     declare lock   two good blocks in a row (IN_BLOCKS = 2) with the walk's range over both <= RANGE
//     drop lock      one block with imbalance >= UNBAL, or a block whose count is not WIN (a slip), or
//                    en = 0 (the loop opened: standby, reference loss, re-calibration)
//   Hysteresis: declaring needs |early - late| <= BAL = 8 (early share 25% to 75%) in each of two blocks,
//   a code range within RANGE = 16 steps (1/2 LSB at the final 1/32 LSB) and an exact count; holding
//   tolerates any block under UNBAL = 12 (2 of 16 or fewer of one sign) with an exact count.
//   Why these criteria (docs/failures/logic-lockdet-limit-cycle.md, logic-start-code-capture.md):
//   - the balance alone flagged a slipping phase (not injected) as lock: the decisions of a slipping
//     ring balance over the slip. The DIV count tells the two apart: injected, exactly WIN edges a block.
//   - two 16-cycle blocks at BAL = 4 never declared a 48-cycle limit cycle whose blocks read 0, 6, 6 (the
//     blocks' alignment to a limit cycle of three blocks is fixed). A limit cycle with runs of R decisions
//     of each sign gives blocks of imbalance up to 2 R - 16 for 8 <= R <= 16 at the worst alignment and a
//     code range of R steps: BAL = 8 and RANGE = 16 accept runs up to 12 at any alignment, while a slew at
//     the final step (one sign throughout: imbalance 16, range 32 over two blocks) is never accepted.
//   Lock is declared at the earliest 2 WIN = 32 REF cycles after the step became final, at most 48
//   (the block alignment).
//   Limit: it sees only the sign of the phase error and the count, not the size of the error.
//
// Ports (REF domain)
//   clk, rst_n  REF, active-low asynchronous reset (lock = 0)
//   en          count (the loop is closed); 0 clears the detector and lock
//   early       the quantizer's decision, as the integrator sees it
//   at_final    the integrator's step is final
//   count_gray  the DIV domain's gray-coded edge count, synchronised to REF (mdll_ctrl's gray_s)
//   lock        lock flag (registered)
module mdll_lockdet #(
    parameter int WIN       = 16,
    parameter int BAL       = 8,
    parameter int UNBAL     = 16,
    parameter int RANGE     = 16,
    parameter int CW        = 10
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          en,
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
  logic          fin_q;      // at_final when this block began

  // the walk within this block (from 0 at its start) and its extremes; the previous block's
  logic signed [SW-1:0] w, w_max, w_min;
  logic signed [SW-1:0] p_end, p_max, p_min;

  // the DIV count (binary) and its value at the last block boundary
  logic [CW-1:0] count, c_ref, c_blk;
  for (genvar i = 0; i < CW; i++) begin : g_bin
    assign count[i] = ^count_gray[CW-1:i];
  end
  assign c_blk = count - c_ref;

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
  assign count_ok     = (c_blk == CW'(WIN));
  assign good         = (imbalance <= (NW + 1)'(BAL)) && count_ok && fin_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      fin_q   <= 1'b0;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= '0;
      p_max   <= '0;
      p_min   <= '0;
      c_ref   <= '0;
      lock    <= 1'b0;
    end else if (!en) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      fin_q   <= at_final;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= '0;
      p_max   <= '0;
      p_min   <= '0;
      c_ref   <= count;           // the first block's count starts at the last edge before en
      lock    <= 1'b0;
    end else if (block_end) begin
      n_cyc   <= '0;
      n_early <= '0;
      fin_q   <= at_final;
      w       <= '0;
      w_max   <= '0;
      w_min   <= '0;
      p_end   <= w_next;
      p_max   <= w_max_next;
      p_min   <= w_min_next;
      c_ref   <= count;
      n_good  <= good ? ((n_good == 2'd3) ? n_good : n_good + 2'd1) : 2'd0;
      if (!lock) begin
        if (good && n_good != 2'd0 && range2 <= SW'(RANGE)) lock <= 1'b1;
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
