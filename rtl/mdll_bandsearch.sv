// mdll_bandsearch: band search, then DAC code search, REF domain. Counts divided-ring cycles (DIV =
// RING/N) against REF, stepping upward from the slowest band (band 0) at the lowest DAC code, flags a
// reference outside every band, and in the chosen band searches the DAC code (binary, by the same
// count) so that the loop closes with the ring inside the injection's capture range.
//
// What is measured
//   rho = f_DIV / f_REF = f_ring / (N f_REF): rho = 1 when the ring runs at the target N x REF. The DIV
//   domain counts its edges in a gray-coded counter (mdll_graycnt); this module reads it through a
//   two-flop synchroniser and mdll_ctrl's gray-to-binary register (count, CNT_LAT = 1 edge after the
//   synchroniser) at every REF edge. After a band change it waits SETTLE + CNT_LAT REF cycles (the ring's
//   frequency settles within a few ns; the synchroniser's pipeline is two REF edges, the binary register
//   CNT_LAT more: the window starts as long after the change as it would on the synchroniser's output),
//   takes the count c0, then at each REF edge j = 1, 2, ... the count c = count - c0 of DIV edges seen in j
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
//   The decision is registered (below_q, above_q: DEC_LAT = 1): the count's arithmetic at one edge, the
//   state's next values (band, code, the next wait) at the next, so that no path runs from the count through
//   the subtraction and the 18-bit compare into the state in one REF cycle. The band or code changes one
//   edge after the window's last count; the count seen at that edge is not used.
//   Band 31 reading "below": the DAC is set to 31 (wait DAC_SETTLE cycles: a full-scale step through
//   the DAC's 3 to 5 MHz RC filter settles within a few tens of ns per time constant, 32 cycles = 320
//   ns is more than 6 time constants) and band 31 is measured again with K = 131 (rho >= 131/128: the
//   top at least 2.34% over the target): "above" chooses band 31, "below" fails (the target lies over
//   every band).
// Time (REF cycles): a band far from the threshold costs SETTLE + CNT_LAT + 1 + about 1/|rho - 0.977|
//   + 1 + DEC_LAT cycles (about 12 cycles at 25% off), the one or two bands nearest the threshold up to
//   SETTLE + CNT_LAT + WMAX + 2 + DEC_LAT = 136 each. On made-up tables of 32 bands 2 to 3% apart the
//   whole search took 168 to 543 REF cycles (1.7 to 5.4 us; tests/rtl/tb_units.sv, docs/logic.md); every
//   band at its worst would be 32 x 136 = 4352 cycles, which monotonic bands of a few percent cannot reach.
//   The first wait after start also holds until the DIV count is nonzero: the DIV domain leaves its
//   reset two DIV edges after the ring starts, which at the slowest band (rho about 0.25) takes some
//   eight REF cycles (CNT_LAT more for the binary count).
//   restart (the reference was lost: the window is void) holds the module in its wait at the current
//   band (or code) and measures it again once restart falls.
//
// The code search (code_search = 1; after the band is chosen, in that band)
//   Why: the injection captures a reference edge only inside the mux's window, from open_share = 0.17
//   of a ring period T before the ring's own edge t0 to the time-out (0.5 ns) after it. With the phase
//   reset by each injection, the next window's edge lands N T - T_REF = T_REF (rho^-1 - 1) away from the
//   reference edge (the (N-1) free cycles and the injected one), so the ring is captured from about
//   0.5 ns / T_REF = 5% fast to 0.17 T / T_REF = 0.17 / N (2.1% at N = 8, 1.7% at N = 10) slow. A band's
//   DAC span is about 26% (the bands at 0.8 to 1 GHz, schematic at tt): mid-scale (code 16) leaves the
//   ring up to 13% off, outside that range; one DAC LSB moves the ring by about 1% (up to 1.5%).
//   How: successive approximation of the largest code that reads "below" (rho < 1, K = 128), from code
//   16 down to bit 0: trial t = r | bit; "below" keeps the bit (r = t); five trials. The start code is
//   r + 1 (saturating at 31), the first code that reads "above". Each trial waits CS_SETTLE = 16 cycles
//   (160 ns: three to four time constants of the DAC's 3 to 5 MHz filter; the count over the window
//   averages the rest: a 16-LSB step leaves under 1 LSB after 16 cycles, and its share of a window of
//   j cycles is tau / (j T_REF) of that) and decides sequentially as above, at j = WMAX (128) on the
//   side of c / 128: a code is misread only within 1/128 = 0.8% (eps) of the target.
//   Accuracy: rho(r) < 1 + eps and rho(r + 1) > 1 - eps; the integrator then starts at {r + 1, 1/2 LSB}
//   and the delta-sigma dithers the DAC between r + 1 and r + 2, so the ring starts between rho(r + 1)
//   (the static code before the loop closes) and rho(r + 1.5): from 1 - eps = -0.8% to
//   (1 + eps)(1 + 1.5 LSB) - 1 = +3.1% with a 1.5% LSB, inside the capture range (-1.7%, +5%) with
//   about 0.9% to spare on the slow side and 1.9% on the fast side. (A start at {r, 1/2} would centre
//   the ring on the target, +-1.6%, with 0.1% to spare on the slow side at N = 10.)
//   Time: per trial CS_SETTLE + CNT_LAT + j + 2 + DEC_LAT cycles (CNT_LAT and DEC_LAT 1 each), j =
//   min(128, about 2 / |rho(t) - 1| + 1): far trials take some 22 cycles, the one or two nearest the
//   target up to 148; 221 to 383 cycles in all on the logic bench's plant before the register stages
//   (schematic parameters at tt and the x0.85 and x1.15 rings, N = 8 to 10), 510 to 651 on
//   tests/rtl/tb_units.sv's made-up bands with a 0.27% LSB (docs/logic.md).
//   code_search = 0 ends the search with the band alone (done; the caller then sets its own start
//   code, ACODE).
//
// Ports (REF domain)
//   clk, rst_n   REF, active-low asynchronous reset (idle, band 0, code 0, no flags)
//   start        one-cycle pulse: search from band 0 at code 0 (clears done and fail)
//   restart      level: void the current window and wait (reference loss)
//   code_search  1: search the DAC code in the chosen band (level, read when the band is chosen)
//   count        the DIV domain's edge count, synchronised to REF and in binary (mdll_ctrl's div_cnt),
//                CNT_LAT REF edges after the synchroniser's output
//   band         band code under test, then the chosen band
//   code         DAC code of the search: 0 in the band search, 31 for the top check of band 31, the
//                trial code in the code search, then (done) the start code it found (0 without it)
//   busy         searching
//   coding       in the code search
//   done         the search chose band (and code) (level, until the next start)
//   fail         no band holds the target with the margins (level, until the next start)
module mdll_bandsearch #(
    parameter int SETTLE     = 4,
    parameter int WMAX       = 128,
    parameter int DAC_SETTLE = 32,
    parameter int CS_SETTLE  = 16,
    parameter int CW         = 10,
    parameter int CNT_LAT    = 1    // REF edges from the synchroniser's output to count (added to each wait)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic          restart,
    input  logic          code_search,
    input  logic [CW-1:0] count,
    output logic [4:0]    band,
    output logic [4:0]    code,
    output logic          busy,
    output logic          coding,
    output logic          done,
    output logic          fail
);
  localparam int K_LOW  = 125;  // code-0 threshold, x/128
  localparam int K_HIGH = 131;  // code-31 threshold of band 31, x/128
  localparam int K_CODE = 128;  // the code search's threshold: rho = 1

  typedef enum logic [1:0] {S_IDLE = 2'd0, S_WAIT = 2'd1, S_MEAS = 2'd2} state_t;
  state_t state;

  logic [CW-1:0] c0;            // the count at the window's start
  logic [7:0]    j;             // REF periods since c0, before this edge (0 .. WMAX)
  logic [5:0]    wait_cnt;      // REF cycles left to wait before the window's first count
  logic          top;           // measuring band 31 at code 31
  logic          cs;            // in the code search
  logic [4:0]    cs_res;        // the code search's result so far (bits above cs_bit decided)
  logic [4:0]    cs_bit;        // the bit under trial (one-hot), 0 when the search is over
  logic [4:0]    cs_trial;
  logic [4:0]    cs_keep;       // cs_res after a "below" at this trial
  logic [4:0]    cs_start;      // the start code from a result r: r + 1, saturating at 31

  // K (j + 1) is kept as an accumulator rhs (K at the window's start, +K at every edge) instead of a
  // multiplier, and the three comparisons share one difference e = 128 c - K (j + 1):
  //   below: 128 (c + 1) <= K (j + 1)  <=>  e <= -128;   above: 128 (c - 1) >= K (j + 1)  <=>  e >= 128
  //   (c = 0 gives e < 0: never above); at WMAX: below <=> e < 0.
  logic [CW-1:0]        c;
  logic [CW+7:0]        k_sel;  // K of this window
  logic [CW+7:0]        rhs;    // K (j + 1), j the periods before this edge (a register: +K an edge)
  logic signed [CW+8:0] e;
  logic                 below, above, at_end;
  logic                 below_q, above_q;   // the decision on the count of the last edge (registered)

  assign c      = count - c0;
  assign k_sel  = (CW + 8)'(top ? K_HIGH : (cs ? K_CODE : K_LOW));
  assign e      = $signed({2'b00, c, 7'd0}) - $signed({1'b0, rhs});
  assign at_end = (j >= 8'(WMAX - 1));
  localparam logic signed [CW+8:0] ONE   = 128;    // one count, in units of 1/128
  localparam logic signed [CW+8:0] ZERO  = 0;
  assign below  = at_end ? (e < ZERO) : (e <= -ONE);
  assign above  = at_end ? !(e < ZERO) : (e >= ONE);

  assign cs_trial = cs_res | cs_bit;
  assign cs_keep  = below_q ? cs_trial : cs_res;
  assign cs_start = (cs_keep == 5'd31) ? 5'd31 : cs_keep + 5'd1;
  assign code   = top ? 5'd31 : (cs ? cs_trial : cs_res);
  assign busy   = (state != S_IDLE);
  assign coding = cs;

  // The waits, each CNT_LAT longer than its settling time: the window's first count then comes as long after a
  // band or code change as it would without the binary count's register.
  localparam logic [5:0] W_SETTLE = 6'(SETTLE + CNT_LAT);
  localparam logic [5:0] W_DAC    = 6'(DAC_SETTLE + CNT_LAT);
  localparam logic [5:0] W_CS     = 6'(CS_SETTLE + CNT_LAT);

  // The decision, registered: taken on the count at each edge of a window, acted on at the next edge. Cleared
  // outside the window, on a restart, and at the edge that acts on it (the state leaves S_MEAS there, and the
  // count of that edge is not used).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_q <= 1'b0;
      above_q <= 1'b0;
    end else if (start || restart || state != S_MEAS || below_q || above_q) begin
      below_q <= 1'b0;
      above_q <= 1'b0;
    end else begin
      below_q <= below;
      above_q <= above;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      band     <= 5'd0;
      top      <= 1'b0;
      cs       <= 1'b0;
      cs_res   <= '0;
      cs_bit   <= '0;
      c0       <= '0;
      j        <= '0;
      rhs      <= '0;
      wait_cnt <= '0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (start) begin
      state    <= S_WAIT;
      band     <= 5'd0;
      top      <= 1'b0;
      cs       <= 1'b0;
      cs_res   <= '0;
      cs_bit   <= '0;
      j        <= '0;
      wait_cnt <= W_SETTLE;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          if (restart) begin
            wait_cnt <= W_SETTLE;
          end else if (wait_cnt != '0) begin
            wait_cnt <= wait_cnt - 6'd1;
          end else if (count != '0) begin   // the DIV domain is out of reset and counting
            c0    <= count;
            j     <= '0;
            rhs   <= k_sel;                 // K (0 + 1)
            state <= S_MEAS;
          end
        end
        S_MEAS: begin
          if (restart) begin
            wait_cnt <= W_SETTLE;
            state    <= S_WAIT;
          end else if (cs && (below_q || above_q)) begin
            // the code search: keep the bit on "below", then the next bit or the start code
            if (cs_bit == 5'd1) begin
              cs     <= 1'b0;
              cs_res <= cs_start;
              cs_bit <= '0;
              done   <= 1'b1;
              state  <= S_IDLE;
            end else begin
              cs_res   <= cs_keep;
              cs_bit   <= cs_bit >> 1;
              wait_cnt <= W_CS;
              state    <= S_WAIT;
            end
          end else if (below_q) begin
            if (top) begin
              fail  <= 1'b1;              // the target lies over band 31 at code 31
              state <= S_IDLE;
            end else if (band == 5'd31) begin
              top      <= 1'b1;           // band 31 at code 31 next
              wait_cnt <= W_DAC;
              state    <= S_WAIT;
            end else begin
              band     <= band + 5'd1;
              wait_cnt <= W_SETTLE;
              state    <= S_WAIT;
            end
          end else if (above_q) begin
            if (!top && band == 5'd0) begin
              fail  <= 1'b1;              // the target lies under band 0
              state <= S_IDLE;
            end else begin
              // the band is chosen: band 31 (its top check), else the band under this one
              top <= 1'b0;
              if (!top) band <= band - 5'd1;
              if (code_search) begin
                cs       <= 1'b1;         // its code next, from code 16
                cs_res   <= '0;
                cs_bit   <= 5'd16;
                wait_cnt <= W_CS;
                state    <= S_WAIT;
              end else begin
                done  <= 1'b1;
                state <= S_IDLE;
              end
            end
          end else begin
            // no decision on the last edge's count: the window goes on (j reaches WMAX at most, the edge
            // after the forced decision at WMAX - 1)
            j   <= j + 8'd1;
            rhs <= rhs + k_sel;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
