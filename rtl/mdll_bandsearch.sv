// mdll_bandsearch: band search, REF domain. Counts divided-ring cycles (DIV = RING/N) against REF,
// stepping upward from the slowest band (band 0) at the lowest DAC code, and flags a reference
// outside every band.
//
// What is measured
//   rho = f_DIV / f_REF = f_ring / (N f_REF): rho = 1 when the ring runs at the target N x REF. The DIV
//   domain counts its edges in a gray-coded counter (mdll_graycnt); this module reads it through a
//   two-flop synchroniser (count_gray) at every REF edge. After a band change it waits SETTLE REF cycles
//   (the ring's frequency settles within a few ns; the synchroniser's pipeline is two REF edges), takes
//   the count c0, then at each REF edge j = 1, 2, ... the count c = count - c0 of DIV edges seen in j
//   reference periods. Each read is the count either just before or just after the DIV edge nearest
//   the REF edge (gray code), and a window of j periods holds floor or ceil of j rho DIV edges, so
//   |c - j rho| < 1 at every j.
//
// The decision (sequential: it stops as soon as the count is conclusive)
//   Margin: a band is "below" when rho < K/128 with K = 125 (the band's code-0 frequency is more than
//   2.34% under the target), "above" otherwise. At each j:
//       below  when 128 (c + 1) <= K j     (then j rho < c + 1 <= K j / 128: surely below)
//       above  when 128 (c - 1) >= K j     (surely above)
//   and at j = WMAX (128) whichever side c / WMAX lies on (error under 1/128 = 0.8%). Far from the
//   threshold the decision takes about 1 / |rho - K/128| cycles (4 cycles at 25% off, 33 at 3%).
//   Stepping: band 0 at code 0 first; "below" steps to the next band; the first band k that reads
//   "above" ends the search with band k - 1: its code-0 frequency is at least 2.34% under the target
//   (bottom margin), and since adjacent bands overlap by at least 5% (f(k-1, 31) >= 1.05 f(k, 0)) and
//   f(k, 0) >= (125/128) f_target, its top is at least 1.05 x 0.977 - 1 = 2.5% over the target (top
//   margin). Both margins shrink by at most the 0.8% count error of a WMAX window. 125/128 splits the
//   5% overlap about evenly between the two ends.
//   Band 0 reading "above": the target lies under band 0 (or within 2.34% of its bottom): fail.
//   Band 31 reading "below": the DAC is set to 31 (wait DAC_SETTLE cycles: a full-scale step through
//   the DAC's 3 to 5 MHz RC filter settles within a few tens of ns per time constant, 32 cycles = 320
//   ns is more than 6 time constants) and band 31 is measured again with K = 131 (rho >= 131/128: the
//   top at least 2.34% over the target): "above" chooses band 31, "below" fails (the target lies over
//   every band).
// Time (REF cycles): a band far from the threshold costs SETTLE + 1 + about 1/|rho - 0.977| + 1
//   cycles (about 10 cycles at 25% off), the one or two bands nearest the threshold up to
//   SETTLE + WMAX + 2 = 134 each. On made-up tables of 32 bands 2 to 3% apart the whole search took
//   165 to 493 REF cycles (1.7 to 4.9 us; tests/rtl/tb_units.sv, docs/logic.md); every band at its
//   worst would be 32 x 134 = 4288 cycles, which monotonic bands of a few percent cannot reach.
//   The first wait after start also holds until the DIV count is nonzero: the DIV domain leaves its
//   reset two DIV edges after the ring starts, which at the slowest band (rho about 0.25) takes some
//   eight REF cycles.
//   restart (the reference was lost: the window is void) holds the module in its wait at the current
//   band and measures it again once restart falls.
//
// Ports (REF domain)
//   clk, rst_n   REF, active-low asynchronous reset (idle, band 0, code 0, no flags)
//   start        one-cycle pulse: search from band 0 at code 0 (clears done and fail)
//   restart      level: void the current window and wait (reference loss)
//   count_gray   the DIV domain's gray-coded edge count, synchronised to REF
//   band         band code under test, then the chosen band
//   code         DAC code of the search: 0, or 31 for the top check of band 31
//   busy         searching
//   done         the search chose band (level, until the next start)
//   fail         no band holds the target with the margins (level, until the next start)
module mdll_bandsearch #(
    parameter int SETTLE     = 4,
    parameter int WMAX       = 128,
    parameter int DAC_SETTLE = 32,
    parameter int CW         = 10
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          restart,
    input  logic [CW-1:0] count_gray,
    output logic [4:0]    band,
    output logic [4:0]    code,
    output logic          busy,
    output logic          done,
    output logic          fail
);
  localparam int K_LOW  = 125;  // code-0 threshold, x/128
  localparam int K_HIGH = 131;  // code-31 threshold of band 31, x/128

  typedef enum logic [1:0] {S_IDLE = 2'd0, S_WAIT = 2'd1, S_MEAS = 2'd2} state_t;
  state_t state;

  logic [CW-1:0] count;         // binary count
  logic [CW-1:0] c0;
  logic [7:0]    j;             // REF periods since c0, before this edge (0 .. WMAX-1)
  logic [5:0]    wait_cnt;
  logic          top;           // measuring band 31 at code 31

  // gray to binary: bit i is the parity of the gray bits i and above
  for (genvar i = 0; i < CW; i++) begin : g_bin
    assign count[i] = ^count_gray[CW-1:i];
  end

  // K (j + 1) is kept as an accumulator kj (+K at every edge) instead of a multiplier, and the three
  // comparisons share one difference e = 128 c - K (j + 1):
  //   below: 128 (c + 1) <= K (j + 1)  <=>  e <= -128;   above: 128 (c - 1) >= K (j + 1)  <=>  e >= 128
  //   (c = 0 gives e < 0: never above); at WMAX: below <=> e < 0.
  logic [CW-1:0]        c;
  logic [CW+7:0]        kj;     // K j, j the periods before this edge
  logic [CW+7:0]        rhs;    // K (j + 1)
  logic signed [CW+8:0] e;
  logic                 below, above, at_end;

  assign c      = count - c0;
  assign rhs    = kj + (CW + 8)'(top ? K_HIGH : K_LOW);
  assign e      = $signed({2'b00, c, 7'd0}) - $signed({1'b0, rhs});
  assign at_end = (j >= 8'(WMAX - 1));
  localparam logic signed [CW+8:0] ONE   = 128;    // one count, in units of 1/128
  localparam logic signed [CW+8:0] ZERO  = 0;
  assign below  = at_end ? (e < ZERO) : (e <= -ONE);
  assign above  = at_end ? !(e < ZERO) : (e >= ONE);

  assign code = top ? 5'd31 : 5'd0;
  assign busy = (state != S_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      band     <= 5'd0;
      top      <= 1'b0;
      c0       <= '0;
      j        <= '0;
      kj       <= '0;
      wait_cnt <= '0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (start) begin
      state    <= S_WAIT;
      band     <= 5'd0;
      top      <= 1'b0;
      j        <= '0;
      wait_cnt <= 6'(SETTLE);
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          if (restart) begin
            wait_cnt <= 6'(SETTLE);
          end else if (wait_cnt != '0) begin
            wait_cnt <= wait_cnt - 6'd1;
          end else if (count != '0) begin   // the DIV domain is out of reset and counting
            c0    <= count;
            j     <= '0;
            kj    <= '0;
            state <= S_MEAS;
          end
        end
        S_MEAS: begin
          if (restart) begin
            wait_cnt <= 6'(SETTLE);
            state    <= S_WAIT;
          end else if (below) begin
            if (top) begin
              fail  <= 1'b1;              // the target lies over band 31 at code 31
              state <= S_IDLE;
            end else if (band == 5'd31) begin
              top      <= 1'b1;           // band 31 at code 31 next
              wait_cnt <= 6'(DAC_SETTLE);
              state    <= S_WAIT;
            end else begin
              band     <= band + 5'd1;
              wait_cnt <= 6'(SETTLE);
              state    <= S_WAIT;
            end
          end else if (above) begin
            if (top) begin
              top   <= 1'b0;
              done  <= 1'b1;              // band 31 holds the target
              state <= S_IDLE;
            end else if (band == 5'd0) begin
              fail  <= 1'b1;              // the target lies under band 0
              state <= S_IDLE;
            end else begin
              band  <= band - 5'd1;
              done  <= 1'b1;
              state <= S_IDLE;
            end
          end else begin
            j  <= j + 8'd1;
            kj <= rhs;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
