// mdll_lockdet: lock detector from the phase quantizer's decisions (early), REF domain.
//
// Function
//   While en = 1 (the loop is closed) the detector counts, over blocks of WIN REF cycles, the samples
//   with early = 1 (ring early) among the WIN samples the integrator uses. At the end of each block the
//   imbalance is |early - late| = |2 n_early - WIN|:
//     declare lock   IN_BLOCKS blocks in a row with imbalance <= BAL while the integrator's step is
//                    final (at_final): a bang-bang loop in lock, dithered by the DAC's LSB toggling,
//                    splits its decisions about evenly; one that still slews gives mostly one sign.
//     drop lock      one block with imbalance >= UNBAL (hysteresis: BAL < UNBAL), or en = 0 (the loop
//                    opened: standby, reference loss, re-calibration).
//   Defaults WIN = 16, BAL = 4 (early share 37.5% to 62.5%), UNBAL = 12 (2 of 16 or fewer of one
//   sign), IN_BLOCKS = 2: lock is declared at the earliest 32 REF cycles after the step became final
//   (short enough for a wake under 1 us: some 30 cycles of synchroniser and bias settling, a few of
//   gear shifting, 32 of detection).
//   Limit: it sees only the sign of the phase error, not its size: a steady alternation of early and
//   late reads as lock whatever its amplitude (the step being final bounds that amplitude in the
//   integrator, not in the analog loop).
//
// Ports (REF domain)
//   clk, rst_n  REF, active-low asynchronous reset (lock = 0)
//   en          count (the loop is closed); 0 clears the detector and lock
//   early       the quantizer's decision, as the integrator sees it
//   at_final    the integrator's step is final
//   lock        lock flag (registered)
module mdll_lockdet #(
    parameter int WIN       = 16,
    parameter int BAL       = 4,
    parameter int UNBAL     = 12,
    parameter int IN_BLOCKS = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic early,
    input  logic at_final,
    output logic lock
);
  localparam int CW = $clog2(WIN + 1);

  logic [CW-1:0] n_cyc;      // samples taken in this block
  logic [CW-1:0] n_early;    // samples with early = 1 in this block
  logic [1:0]    n_good;     // balanced blocks in a row

  logic [CW-1:0] n_early_next;
  logic          block_end;
  logic [CW:0]   twice;      // 2 n_early (after this sample)
  logic [CW:0]   imbalance;

  assign n_early_next = n_early + {{(CW - 1) {1'b0}}, early};
  assign block_end    = (n_cyc == CW'(WIN - 1));
  assign twice        = {n_early_next, 1'b0};
  assign imbalance    = (twice >= (CW + 1)'(WIN)) ? twice - (CW + 1)'(WIN) : (CW + 1)'(WIN) - twice;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      lock    <= 1'b0;
    end else if (!en) begin
      n_cyc   <= '0;
      n_early <= '0;
      n_good  <= '0;
      lock    <= 1'b0;
    end else if (block_end) begin
      n_cyc   <= '0;
      n_early <= '0;
      if (!lock) begin
        if (imbalance <= (CW + 1)'(BAL) && at_final) begin
          if (n_good >= 2'(IN_BLOCKS - 1)) lock <= 1'b1;
          else                             n_good <= n_good + 2'd1;
        end else begin
          n_good <= '0;
        end
      end else if (imbalance >= (CW + 1)'(UNBAL)) begin
        lock   <= 1'b0;
        n_good <= '0;
      end
    end else begin
      n_cyc   <= n_cyc + 1'b1;
      n_early <= n_early_next;
    end
  end

endmodule
