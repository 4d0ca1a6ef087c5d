// mdll_ctrl: logic top of the MDLL. Start-up sequencer, band search, integrator and delta-sigma to the
// DAC, lock detector, loss-of-reference watchdog, standby and wake, register block.
// Clocks: REF (ref_clk) and DIV (div_clk = RING/N from mdll_count) only, never the ring. Every flop has
// an asynchronous reset to a constant: 0, but for the integrator's accumulator ({code 0, 1/2 LSB}, 13'h080)
// and its gear (6: the 1/4-LSB first step), mdll_integrator; the registers that reset to a value other than
// 0 hold it XORed (mdll_regs). Reset synchronisers release each domain on its own clock; no latches.
// docs/logic.md describes the states, the band search, the lock detector, the watchdog, standby and
// wake, the registers and the co-simulation wrapper's bit map.
//
// Ports
//   ref_clk        REF, 100 MHz; clocks everything but the watchdog and the DIV counter
//   div_clk        DIV = RING/N from mdll_count; clocks the watchdog and the DIV edge counter. It runs
//                  only while RUN = 1 (the DIV domain is held in reset while RUN = 0)
//   rst_n          active-low asynchronous reset. While low, and from power-up in a simulator that
//                  starts flops at 0: en = 1, run = inj = 0, cnt_rstb = 0, dac and band = strap_code
//                  and strap_band in manual mode (else 0 and 0), n1 n0 from strap_nsel, lock, ref_lost,
//                  cal_fail 0, state 0 (BIAS), rdata 0 (tests/rtl/tb_reset.sv). The REF domain leaves
//                  reset on the second REF rising edge after rst_n rises; the DIV domain on the second
//                  DIV rising edge after both rst_n and run_q (RUN's REF rising-edge flop) are high.
//   early          the quantizer's decision from mdll_tspc (1 = ring early); read at REF rising edges
//   hit            the window-hit sample from mdll_core's HIT: SEL sampled by a TSPC flop on the buffered
//                  reference's rising edge (1 = that reference edge fell inside the select window); read at
//                  REF rising edges, one edge after it is taken, as early is
//   standby_req    standby request from the link controller, asynchronous (two-flop synchronised
//                  inside), ORed with CTRL.standby
//   kick           test input, asynchronous (two-flop synchronised to REF inside): on its rising edge,
//                  for exactly one REF cycle while the loop is closed (the integrator enabled), the DAC
//                  code at the pins is the delta-sigma's code plus KICK.amount LSB, saturating at 31
//                  (the integrator and the modulator do not see it). The cycle runs from the second
//                  REF rising edge at which kick is high to the next rising edge. A phase step for the
//                  loop's step response (the agreement bench); a rise while the loop is open does nothing.
//   strap_nsel[1:0]   reset value of CTRL.nsel (0, 1, 2 -> N = 8, 9, 10)
//   strap_manual      reset value of CTRL.manual (1: manual band and start code, no band search)
//   strap_band[4:0]   reset value of MBAND (manual band)
//   strap_code[4:0]   reset value of MCODE (manual DAC start code)
//   strap_settle[7:0] reset value of SETTLE (bias-settle count, REF cycles)
//                  (a strap acts, also while rst_n is low, until its register is first written)
//   we, addr[3:0], wdata[7:0]   register write port, REF domain, written on the REF rising edge
//   rdata[7:0]     register read port, registered: the register at addr one REF edge later
//   dac[4:0]       DAC code D4..D0
//   band[4:0]      band code B4..B0 (band 0 the slowest)
//   en             bias and DAC enable
//   run            ring run (0 stops the ring at a fixed phase); it changes on REF's falling edge
//   inj            injection enable (gates SEL in the core); changes on REF's falling edge, and falls
//                  at a DIV edge when the reference is lost
//   cnt_rstb       the select counter's reset, active low (= run: the counter restarts with the ring)
//   n0, n1         N select to the counter: N1 N0 = 00, 01, 10 for N = 8, 9, 10 (nsel 3 gives 00)
//   lock           lock detector's flag (0 while ref_lost). It rises after the 15 ps lock (the injected
//                  cycle's period error within 15 ps, the lock that the cold_start and wake rows time):
//                  93 REF cycles after a wake's release on the logic's RTL bench (tests/rtl/tb_ctrl.sv),
//                  at most 131 by the logic's bound (The logic, sections Standby and wake, and The logic
//                  bench, Bounds)
//   ref_lost       the watchdog's flag (DIV domain, registered)
//   cal_fail       the band search found no band that holds the target
//   state[3:0]     the sequencer's state (below)
//
// Sequencer (REF domain; every count in REF cycles; k is the edge at which the injection request rises)
//   0 BIAS     en = 1, run = 0; wait SETTLE (register) cycles: run rises SETTLE + 1 edges after the
//              domain leaves reset (bias ~0.2 us: SETTLE = 24 leaves margin; the transistor bench
//              starts from a settled operating point and may strap a small value)
//   1 SEARCH   run = 1, the band search (mdll_bandsearch) at DAC code 0 (31 for band 31's top check),
//              then the DAC code search in the chosen band (binary, by the same count; ACODE.fixed = 1
//              skips it and starts at ACODE)
//   2 DACSET   run = 0 (the ring stops), band = the chosen band, dac = the start code, wait 32
//              cycles for the DAC's RC filter (pole 3 to 5 MHz: more than 6 time constants); the ring
//              then restarts from its stopped phase at a REF edge, exactly as after a preset start or
//              a wake, so the first injection meets the ring at the phase these starts have
//   3 START    run = 1 (open loop; cnt_rstb released with it)
//   4 CLOSE    injection requested at k (the edge after run rose); INJ = 1 at the pin from REF's
//              falling edge after k; acquisition from k + 1: the DAC on the base code + BOOST until a run
//              of 4 early samples (a capture) or 96 samples, then 4 cycles on the base code; the
//              integrator's first update at the close (at least k + LOOP_DELAY + 8). On a warm close
//              (wake, the reference's return) the run counts only from the sample taken ACQ_LAG = 6
//              cycles after the boost reached the DAC pins (the DAC filter's time constant; below), so
//              the first update comes at least k + LOOP_DELAY + ACQ_HOLD + 8 = k + 16
//   5 TRACK    the closed loop; the lock detector runs
//   6 HOLD     the reference was lost: injection off, integrator and band frozen, DAC on the held code;
//              when ref_lost clears: back to CLOSE (INJ again, integrator after LOOP_DELAY)
//   7 SB_INJOFF standby entry: integrator frozen, DAC on a static integer code (the integrator
//              rounded), injection request off (INJ = 0 at the next falling edge)
//   8 SB_STOP  run = 0 (the ring stops at a fixed phase; the counter is reset)
//   9 STANDBY  en = 0 (bias and DAC gated; the DAC's filter capacitor holds VCTRL)
//  10 WAKE     on release: en = 1, wait SETTLE cycles, then START (run = 1 on the retained codes),
//              CLOSE and TRACK as above
//  11 FAIL     cal_fail = 1, run = 0, inj = 0; left by CTRL.recal or reset
//  12 RE_INJOFF the window was lost (below): injection request off (INJ = 0 at the next falling edge)
//  13 RE_STOP  run = 0 for RESTOP_CYCLES edges (the ring stops at its fixed phase, the counter is reset), then
//              START (run = 1 while REF is low: the ring's first edge on REF's rise, the counter's first window
//              on the next reference edge), CLOSE and TRACK as after a wake, on the retained codes
//   The window watch (CLOSE and TRACK, while the samples are the integrator's: loop_ready): the hit input
//   says whether the reference edge fell inside the counter's SEL window. In lock every reference edge is
//   injected, so inside its window (SEL closes after the ring edge that the reference made). A window that
//   misses the reference edge MISS_RUN = 2 samples in a row has lost the reference: the ring then runs free,
//   the quantizer reads the free ring's own edge, and nothing else brings the window back (the bang-bang loop
//   can balance on a free edge: docs/failures/logic-wrong-edge.md); the sequencer then restarts the ring
//   through the reference (RE_INJOFF, RE_STOP, START), the path of a wake without the bias's gating. The third
//   loss in a row with no close of the loop between (RESTART_MAX = 2 restarts that could not hold the window: a
//   ring out of the boost's and the capture's reach) restarts at BIAS, as CTRL.recal does (mdll_winwatch's
//   give_up; docs/failures/logic-window-lost.md).
//   CTRL.recal (any state) restarts at BIAS with the integrator to be preset again.
//   Manual mode (CTRL.manual): BIAS -> START directly, band = MBAND, integrator preset to MCODE.
//   A standby request is acted on in TRACK (after a cold start or a wake has closed the loop); in
//   WAKE a new request returns to STANDBY.
//   What the acquisition assumes of the analog side (the plant's parameters, measured on the schematic
//   at tt, tests/cases/model_params_tt.json, commit 106261b): the injection captures a reference edge
//   from 0.17 of a ring period before the window's edge to 0.5 ns after it, and resets the phase there
//   (strength 1); after a restart through the reference the ring's first edge comes 0.28 ns (plus a
//   period) after the REF edge and its periods start 2.2% short, decaying in 2.2 ns, so on the logic
//   bench's plant the first window's edge lies 0.24 ns (N = 10) to 0.26 ns (N = 8) after its reference
//   edge, the reference edge before the window opens: no window captures at once, and the quantizer
//   reads late until the boosted ring has walked the window onto the reference (the fourth window on
//   that plant). With the earlier start parameters (first edge 0.52 ns, periods 15% long decaying in
//   7.1 ns) the window lay 1.3 to 1.5 ns late, and a loop closed at once locked the quantizer on the
//   ring edge one period before the window's edge, a balanced state with no injection
//   (docs/failures/logic-wrong-edge.md). After a reference loss the window's phase is arbitrary. BOOST
//   = 2 LSB makes the ring 1.7 to 3% fast (LSB 0.85 to 1.5% in the bands at 0.8 to 1 GHz), inside the
//   capture range's fast side (5%), so once the boost has reached the ring the window walks 0.17 to
//   0.3 ns a cycle earlier, less than the window's width (0.5 ns + 0.17 T), and stops at the first
//   capture; after a reference loss that takes up to about 55 cycles. The acquisition costs at least 8
//   cycles after LOOP_DELAY (16 on a warm close), so it can hardly give a relock within 12 cycles of
//   INJ: that needs the first window after a restart on its reference edge (the counter's or the mux's
//   start), not logic.
//   Why LOOP_DELAY = 3 (first update at k+3, using the sample taken at k+2): the sampler (mdll_tspc)
//   compares REF with the ring's own feedback edge, the one an injection replaces. INJ reaches the pins
//   after edge k, so the first injection that is sure to happen is at k+1; the sample taken at k+1 still
//   measures the free-running ring since RUN, and the sample at k+2 is the first one whose ring edge
//   followed an injection (N-1 free cycles). The logic sees a sample one REF cycle after it is taken
//   (the sampler is clocked by the same REF edge), so that sample is used at k+3. LOOP_DELAY = 2 would
//   use the sample taken at k+1 (when INJ was already high, but before any sure injection).
//   The same holds when the loop re-closes after HOLD (the ring free-ran on frozen codes).
//
// The integrator and the codes
//   The DAC pins come from one output register (dac_q), so the code changes once at a REF edge and passes
//   through no intermediate value; the delta-sigma (mdll_dsm) acts on the integrator's next value, so the sample
//   used at an edge moves the DAC code at that edge: one REF cycle from the sample's own edge to the code (there
//   was a second, the modulator's register behind the integrator's). Every other code (the start, held and
//   acquisition codes) reaches the pins one edge after it is chosen; the kick (a test input) is a sum after
//   the register, for its one cycle.
//   Before the loop first closes (cold) the integrator is preset to {start code, 1/2 LSB}, the DAC shows
//   the start code itself (plus BOOST in the acquisition) and the band the search's or MBAND. The start
//   code is the code search's (the first code that reads at or over the target), ACODE with
//   ACODE.fixed, or MCODE in manual mode. Once closed (warm) the DAC shows the
//   delta-sigma output while the loop is closed and otherwise the held code: the integrator rounded to
//   an integer, taken at every closed-loop edge, static whenever the loop is open. While the loop is
//   open after being closed, the integrator holds its value and its gear is set to GAIN.wake_shift
//   (1/8 LSB by default), so that re-closing after a standby or a reference loss corrects a drift of
//   the held VCTRL at 1/8 LSB a cycle before the step halves down to the final step again.
//
// Reference loss (watchdog: mdll_watchdog, DIV domain)
//   REF's rising and falling edges are counted in two REF-domain gray counters; the DIV domain
//   synchronises both and
//   flags ref_lost at the first DIV period with no REF edge (tight, in the loop's states) or the fourth
//   in a row (band search, where DIV may be far faster than REF). In lock this is 3.6 to 3.7 reference
//   periods after a last rising edge, 3.1 to 3.2 after a last falling edge, for a DIV at REF's rate;
//   with REF stopped low the flag comes later (header of mdll_watchdog).
//   While REF is gone the REF domain does not clock, so what must happen then is driven from the DIV
//   flop lost itself, through gates that are glitch-free because everything else at their inputs is
//   static (REF-domain flops that no longer clock):
//     inj = inj_q & ~lost          injection off at the DIV edge that flags the loss
//     dac = lost ? hold_code : ..  the DAC on the held integer code
//     lock = lock_q & ~lost
//   and the integrator, the delta-sigma and the band register are frozen by the absence of their
//   clock. When REF returns, the REF domain sees lost through its own two-flop synchroniser two REF
//   edges later (the integrator may take up to two steps from the samples of those edges), enters
//   HOLD, takes its injection request down, and acknowledges (ack, synchronised into the DIV domain);
//   the watchdog clears lost only after that acknowledgement and two DIV periods with REF, so INJ
//   never pulses on the way back. Then the REF domain sees lost fall and re-closes through CLOSE.
//   Crossings. The two counts that cross are gray-coded, each bit through a two-flop synchroniser: DIV's
//   edges into REF (10 bits, u_sync_cnt; turned to binary in a REF register of its own, div_cnt, which the
//   band search and the lock detector read) and REF's rising and falling edges into DIV (4 bits each, the
//   watchdog's own synchronisers). Single levels cross through two-flop synchronisers: into REF standby_req,
//   kick and lost (u_sync_stby, u_sync_kick, u_sync_lost); into DIV tight and ack (inside mdll_watchdog).
//   The resets: rst_n into each domain through mdll_rst_sync (asynchronous assertion, release on the
//   domain's second edge); the DIV domain's asynchronous reset is rst_n AND run_q, so the REF flop run_q
//   asserts it at once and its release waits for two DIV edges. lost (DIV) also reaches inj, dac, lock and
//   ref_lost unsynchronised, through one gate each (above). Flow (flow/constraint.sdc): REF and DIV are
//   asynchronous clocks; each direction's data paths are bounded by set_max_delay 3.0 ns with the clock
//   latency left out (under the fastest DIV period, so a gray count's bits reach their first flops in the
//   order they changed) and have no hold check; lost's paths to the pins have a bound of their own.
module mdll_ctrl #(
    parameter int LOOP_DELAY = 3,   // REF edges from the injection request to the first integrator update
    parameter int DAC_SETTLE = 32,  // REF cycles for the DAC's filter after the search sets the start code
    parameter int KICK = 4,         // reset value of KICK.amount: LSB added to the DAC code by a kick
    parameter int RESTOP_CYCLES = 2 // REF edges with run = 0 when the window watch restarts the ring
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       hit,
    input  logic       standby_req,
    input  logic       kick,
    input  logic [1:0] strap_nsel,
    input  logic       strap_manual,
    input  logic [4:0] strap_band,
    input  logic [4:0] strap_code,
    input  logic [7:0] strap_settle,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [4:0] dac,
    output logic [4:0] band,
    output logic       en,
    output logic       run,
    output logic       inj,
    output logic       cnt_rstb,
    output logic       n0,
    output logic       n1,
    output logic       lock,
    output logic       ref_lost,
    output logic       cal_fail,
    output logic [3:0] state
);
  typedef enum logic [3:0] {
    S_BIAS      = 4'd0,
    S_SEARCH    = 4'd1,
    S_DACSET    = 4'd2,
    S_START     = 4'd3,
    S_CLOSE     = 4'd4,
    S_TRACK     = 4'd5,
    S_HOLD      = 4'd6,
    S_SB_INJOFF = 4'd7,
    S_SB_STOP   = 4'd8,
    S_STANDBY   = 4'd9,
    S_WAKE      = 4'd10,
    S_FAIL      = 4'd11,
    S_RE_INJOFF = 4'd12,
    S_RE_STOP   = 4'd13
  } state_t;

  // ---------------------------------------------------------------- resets
  logic rst_ref_n;   // REF domain
  logic rst_div_n;   // DIV domain: held while RUN = 0, released on the second DIV edge after RUN rises
  logic run_q;
  logic div_arst_n;

  mdll_rst_sync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .rst_n(rst_ref_n));
  assign div_arst_n = rst_n & run_q;
  mdll_rst_sync u_rst_div (.clk(div_clk), .arst_n(div_arst_n), .rst_n(rst_div_n));

  // ---------------------------------------------------------------- register block
  logic [1:0] nsel;
  logic       manual, reg_standby, recal;
  logic [2:0] gain_final, wake_shift;
  logic [7:0] settle;
  logic [4:0] mband, mcode, acode;
  logic       acode_fixed;
  logic [1:0] boost;          // acquisition: DAC code offset while the loop waits for a capture
  logic [4:0] kick_amount;
  logic [5:0] st_flags;
  logic [4:0] dac_ref;       // the DAC code as the REF domain drives it

  mdll_regs #(.KICK_RESET(5'(KICK))) u_regs (
      .clk(ref_clk), .rst_n(rst_ref_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
      .strap_nsel(strap_nsel), .strap_manual(strap_manual), .strap_band(strap_band),
      .strap_code(strap_code), .strap_settle(strap_settle),
      .st_flags(st_flags), .st_band(band), .st_state(state), .st_dac(dac_ref),
      .nsel(nsel), .manual(manual), .standby(reg_standby), .recal(recal),
      .gain_final(gain_final), .wake_shift(wake_shift), .settle(settle),
      .mband(mband), .mcode(mcode), .acode(acode), .acode_fixed(acode_fixed), .boost(boost),
      .kick(kick_amount)
  );

  // ---------------------------------------------------------------- crossings
  logic stby_pin_s, stby;
  logic lost_div, lost_s;
  logic tight_q, ack_q;
  logic [3:0] ref_cnt_r, ref_cnt_f;
  logic [9:0] div_gray, gray_s;

  mdll_sync u_sync_stby (.clk(ref_clk), .rst_n(rst_ref_n), .d(standby_req), .q(stby_pin_s));
  mdll_sync u_sync_lost (.clk(ref_clk), .rst_n(rst_ref_n), .d(lost_div), .q(lost_s));
  assign stby = stby_pin_s | reg_standby;

  // REF's edges for the watchdog: a gray count of each polarity
  mdll_graycnt #(.W(4), .NEG(1'b0)) u_refcnt_r (.clk(ref_clk), .rst_n(rst_ref_n), .gray(ref_cnt_r));
  mdll_graycnt #(.W(4), .NEG(1'b1)) u_refcnt_f (.clk(ref_clk), .rst_n(rst_ref_n), .gray(ref_cnt_f));

  // ---------------------------------------------------------------- DIV domain
  /* verilator lint_off PINCONNECTEMPTY */
  mdll_watchdog u_watchdog (
      .clk(div_clk), .rst_n(rst_div_n), .cnt_r(ref_cnt_r), .cnt_f(ref_cnt_f), .tight(tight_q), .ack(ack_q),
      .lost(lost_div), .armed()
  );
  /* verilator lint_on PINCONNECTEMPTY */
  mdll_graycnt #(.W(10)) u_divcnt (.clk(div_clk), .rst_n(rst_div_n), .gray(div_gray));
  mdll_sync #(.W(10)) u_sync_cnt (.clk(ref_clk), .rst_n(rst_ref_n), .d(div_gray), .q(gray_s));

  // The synchronised DIV count in binary, in a register of its own (div_cnt). The gray-to-binary parity tree
  // (bit 0 is the parity of all ten gray bits) then ends at this register rather than heading the band
  // search's and the lock detector's count arithmetic within the same REF cycle. It costs one REF edge on
  // every sample: div_cnt at an edge holds the count that u_sync_cnt's first flop took three edges before
  // (two before for gray_s). Both users only take differences of the count against a copy of it (c0,
  // c_ref), which a constant latency leaves unchanged; the band search adds CNT_LAT = 1 to each of its waits,
  // so its windows start as long after a band or code change as before, and the lock detector's count check
  // is enabled one edge later (count_chk), so its span covers the same DIV edges as before.
  logic [9:0] gray_bin;       // gray_s in binary: bit i is the parity of the gray bits i and above
  logic [9:0] div_cnt;        // gray_bin registered: the count the band search and the lock detector read
  for (genvar i = 0; i < 10; i++) begin : g_bin
    assign gray_bin[i] = ^gray_s[9:i];
  end
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) div_cnt <= '0;
    else            div_cnt <= gray_bin;
  end

  // ---------------------------------------------------------------- band search
  logic       bs_start, bs_done, bs_fail;
  logic [4:0] bs_band, bs_code;

  /* verilator lint_off PINCONNECTEMPTY */
  mdll_bandsearch #(.CNT_LAT(1)) u_search (
      .clk(ref_clk), .rst_n(rst_ref_n), .start(bs_start), .restart(lost_s), .code_search(!acode_fixed),
      .count(div_cnt), .band(bs_band), .code(bs_code), .busy(), .coding(), .done(bs_done),
      .fail(bs_fail)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // ---------------------------------------------------------------- sequencer
  state_t     st;
  logic [7:0] cnt;
  logic       inj_r;      // injection request (REF rising edge)
  logic       inj_q;      // injection at the pin side, REF falling edge
  logic       sleep_q;    // en = ~sleep_q: 0 at reset, so en = 1 from power-up
  logic       warm;       // the loop has closed once since reset or recal
  logic       cal_fail_q;
  logic       loop_on;    // the integrator is enabled
  logic       stuck_st;   // a state code that the sequencer never uses
  logic       realign;    // the window watch: the window has missed the reference MISS_RUN samples in a row
  logic       refind;     // with realign: RESTART_MAX restarts have not let the loop close (band search again)

  assign stuck_st = (st > S_RE_STOP);

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      st         <= S_BIAS;
      cnt        <= 8'd0;
      run_q      <= 1'b0;
      inj_r      <= 1'b0;
      sleep_q    <= 1'b0;
      warm       <= 1'b0;
      cal_fail_q <= 1'b0;
      bs_start   <= 1'b0;
    end else if (recal || stuck_st || refind) begin
      st         <= S_BIAS;
      cnt        <= 8'd0;
      run_q      <= 1'b0;
      inj_r      <= 1'b0;
      sleep_q    <= 1'b0;
      warm       <= 1'b0;
      cal_fail_q <= 1'b0;
      bs_start   <= 1'b0;
    end else begin
      bs_start <= 1'b0;
      if (loop_on) warm <= 1'b1;
      case (st)
        S_BIAS: begin
          if (cnt >= settle) begin
            cnt   <= 8'd0;
            run_q <= 1'b1;
            if (manual) st <= S_START;
            else begin
              st       <= S_SEARCH;
              bs_start <= 1'b1;
            end
          end else cnt <= cnt + 8'd1;
        end
        S_SEARCH: begin
          if (!bs_start && bs_fail) begin
            st         <= S_FAIL;
            run_q      <= 1'b0;
            cal_fail_q <= 1'b1;
          end else if (!bs_start && bs_done) begin
            st    <= S_DACSET;
            run_q <= 1'b0;
            cnt   <= 8'd0;
          end
        end
        S_DACSET: begin
          if (cnt >= 8'(DAC_SETTLE - 1)) begin
            st    <= S_START;
            run_q <= 1'b1;
            cnt   <= 8'd0;
          end else cnt <= cnt + 8'd1;
        end
        S_START: begin
          st    <= S_CLOSE;
          inj_r <= 1'b1;
        end
        S_CLOSE: begin
          if (lost_s) begin
            st    <= S_HOLD;
            inj_r <= 1'b0;
          end else if (realign) begin
            st    <= S_RE_INJOFF;
            inj_r <= 1'b0;
          end else if (loop_on) st <= S_TRACK;
        end
        S_TRACK: begin
          if (lost_s) begin
            st    <= S_HOLD;
            inj_r <= 1'b0;
          end else if (stby) begin
            st    <= S_SB_INJOFF;
            inj_r <= 1'b0;
          end else if (realign) begin
            st    <= S_RE_INJOFF;
            inj_r <= 1'b0;
          end
        end
        S_RE_INJOFF: begin
          st    <= S_RE_STOP;
          run_q <= 1'b0;
          cnt   <= 8'd0;
        end
        S_RE_STOP: begin
          if (cnt >= 8'(RESTOP_CYCLES - 1)) begin
            st    <= S_START;
            run_q <= 1'b1;
            cnt   <= 8'd0;
          end else cnt <= cnt + 8'd1;
        end
        S_HOLD: begin
          if (!lost_s) begin
            st    <= S_CLOSE;
            inj_r <= 1'b1;
          end
        end
        S_SB_INJOFF: begin
          st    <= S_SB_STOP;
          run_q <= 1'b0;
        end
        S_SB_STOP: begin
          st      <= S_STANDBY;
          sleep_q <= 1'b1;
        end
        S_STANDBY: begin
          if (!stby) begin
            st      <= S_WAKE;
            sleep_q <= 1'b0;
            cnt     <= 8'd0;
          end
        end
        S_WAKE: begin
          if (stby) begin
            st      <= S_STANDBY;
            sleep_q <= 1'b1;
          end else if (cnt >= settle) begin
            st    <= S_START;
            run_q <= 1'b1;
            cnt   <= 8'd0;
          end else cnt <= cnt + 8'd1;
        end
        default: ;   // S_FAIL: until recal or reset
      endcase
    end
  end

  // RUN reaches the pin on REF's falling edge, half a reference period after run_q: a ring restarted while
  // REF is low makes its first edge on REF's next rising edge (mdll_mux starts through the reference), and
  // the select counter, released with it, ends its first window on the ring's N-th rising edge, next to the
  // reference edge after that: the first injection after a start or a wake meets the ring in phase.
  logic run_pin;
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) run_pin <= 1'b0;
    else            run_pin <= run_q;
  end

  // INJ reaches the pin on REF's falling edge, half a reference period after the request: in lock the
  // SEL windows sit around REF's rising edges, so injection starts (and stops) between windows.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) inj_q <= 1'b0;
    else            inj_q <= inj_r;
  end

  // loop_ready: the request has been high for LOOP_DELAY - 1 edges (falls with it at once)
  logic loop_ready;
  if (LOOP_DELAY <= 1) begin : g_no_pipe
    assign loop_ready = inj_r;
  end else begin : g_pipe
    logic [LOOP_DELAY-2:0] inj_pipe;  // inj_pipe[i] = inj_r delayed by i+1 REF edges
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
      if (!rst_ref_n) inj_pipe <= '0;
      else begin
        inj_pipe[0] <= inj_r;
        for (int i = 1; i < LOOP_DELAY - 1; i++) inj_pipe[i] <= inj_pipe[i-1];
      end
    end
    assign loop_ready = inj_r && (&inj_pipe);
  end

  // The window watch (mdll_winwatch). hit at an edge is the sample of the edge before (as early): with loop_ready
  // the sample's window lay wholly after INJ reached the pin (INJ rises at the falling edge after the request; the
  // samples the watch reads are those the integrator takes, from the request's edge + 2). Misses are counted in
  // CLOSE (the acquisition: a window that the boosted ring walks past its reference, or one that a restart could not
  // bring onto it) and TRACK, never while the reference is lost (the REF domain does not clock then; lost_s stops
  // the count when it returns). realign: MISS_RUN misses in a row; refind: with it, RESTART_MAX restarts in a row
  // that did not let the loop close. In lock every sample is a hit (the injected edge closes SEL after the
  // reference edge), so the watch never fires there.
  logic watch;
  assign watch = loop_ready && !lost_s && ((st == S_CLOSE) || (st == S_TRACK));
  mdll_winwatch u_winwatch (
      .clk(ref_clk), .rst_n(rst_ref_n), .en(watch), .hit(hit), .closed(loop_on), .lost(realign), .give_up(refind)
  );

  // Acquisition (every close: a cold start, a wake, the reference's return): INJ on, the integrator not yet
  // enabled, the DAC on the base code (the start code, or the held code once warm) plus BOOST, so that the
  // ring runs some 2% fast and its window's edge walks earlier against REF by some 0.2 ns a cycle until a
  // reference edge falls in the window; it then stays captured (the fast side of the capture range is
  // 5%). Captured and fast, the quantizer reads early at every sample; walking uncaptured it reads RING's
  // level, high for about half of a ring period, so at 0.2 ns a cycle (2% of a 1 ns period over ten
  // cycles) it can read early at most three samples in a row, and a run of ACQ_RUN = 4 early samples
  // comes only from a capture. After that run (or after ACQ_MAX = 96 samples whatever they are) the DAC
  // returns to the base code and the loop waits ACQ_SETTLE = 4 cycles more (about one time constant of the
  // DAC's filter: the ring slows toward the base code's frequency, still captured from the fast side)
  // before it closes (loop_on); the integrator's step-back at the end of its first slew (mdll_integrator)
  // takes up what is left of the boost's decay. Eight and eight cycles, as first built, spent a third of
  // the 50-cycle lock budget before the first update. With BOOST = 0 the loop closes at once. The samples
  // counted are those the integrator would take (from LOOP_DELAY edges after the request). mdll_ctrl's
  // header gives the analog assumptions.
  // The warm hold (docs/failures/logic-warm-capture-lag.md). The premise that an uncaptured window reads early
  // at most three times in a row holds only once the boost has moved the ring, and the boost reaches the ring
  // through the DAC's RC filter. Without a hold the run counted the samples from the one taken the cycle after
  // the boost reached the DAC pins: after a reference loss, with the ring still on the held code's frequency
  // and its window inside REF's high phase (not injected), four early samples of the still-slow ring were
  // taken for a capture and the loop closed on the wrong edge (the logic bench's reference_return_low_n10 at
  // commit 106261b). So on a warm close the run counts only from the sample taken ACQ_LAG REF cycles after the
  // boost reached the DAC pins. ACQ_LAG from the filter's measured time constant (benches/dacfilter.py,
  // VCTRL's step from code 16 to 30 fitted 10-90 %, docs/ci.md: 51.2 ns at tt, 47.2 ns at ss, 25.6 ns at ff;
  // the model's loaded tau at tt, tests/cases/model_params_tt.json: 39.9 ns): ACQ_LAG = ceil(51.2 ns / T_REF)
  // = 6 cycles, at least one time constant at every corner, so the first counted sample's edge sees the ring
  // with 1 - exp(-6 T_REF / tau) = 69 % (tt), 72 % (ss), 90 % (ff) of its boost (78 % on the model's tau):
  // 1.2 to 2.1 % fast with the 1.7 to 3 % boost. loop_ready already waits LOOP_DELAY - 2 of those cycles, so
  // ACQ_HOLD = ACQ_LAG - (LOOP_DELAY - 2) = 5 samples are not counted (they count toward ACQ_MAX). A cold close
  // has no hold: it follows a restart through the reference whose window lies late of its reference edge and
  // reads late until the boosted ring has walked it onto the reference, so no early run comes before a capture
  // (the cold start's sequence, timing and bound stay as derived). A wake is a warm close and takes the hold;
  // on the logic bench's plant (commit 106261b) its lock flag comes at the same cycle at N = 8 and 10, three
  // cycles later at N = 9.
  localparam int ACQ_RUN    = 4;
  localparam int ACQ_MAX    = 96;
  localparam int ACQ_SETTLE = 4;
  localparam int ACQ_LAG    = 6;
  localparam int ACQ_HOLD   = (ACQ_LAG > LOOP_DELAY - 2) ? ACQ_LAG - (LOOP_DELAY - 2) : 0;
  logic [3:0] acq_run;      // early samples in a row, then the settling cycles
  logic [6:0] acq_t;        // samples taken in acquisition
  logic       acq_cap;      // captured (or timed out): the boost is off
  logic       acq_ok;       // acquisition over: the loop may close
  logic       acq_hold;     // a warm close's first ACQ_HOLD samples: the boost has not reached the ring yet
  logic       acq_cap_now;  // this edge sets acq_cap
  assign acq_hold = warm && (acq_t < 7'(ACQ_HOLD));
  assign acq_cap_now = inj_r && loop_ready && !acq_ok && (boost != 2'd0) && !acq_cap &&
                       ((early && !acq_hold && acq_run == 4'(ACQ_RUN - 1)) || acq_t == 7'(ACQ_MAX - 1));
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      acq_run <= '0;
      acq_t   <= '0;
      acq_cap <= 1'b0;
      acq_ok  <= 1'b0;
    end else if (!inj_r) begin
      acq_run <= '0;
      acq_t   <= '0;
      acq_cap <= 1'b0;
      acq_ok  <= 1'b0;
    end else if (loop_ready && !acq_ok) begin
      if (boost == 2'd0) acq_ok <= 1'b1;
      else if (!acq_cap) begin
        acq_t   <= acq_t + 7'd1;
        acq_run <= (early && !acq_hold) ? acq_run + 4'd1 : 4'd0;
        if (acq_cap_now) begin
          acq_cap <= 1'b1;
          acq_run <= '0;
        end
      end else begin
        acq_run <= acq_run + 4'd1;
        if (acq_run == 4'(ACQ_SETTLE - 1)) acq_ok <= 1'b1;
      end
    end
  end
  assign loop_on = loop_ready && acq_ok;
  // acq_on_d: the DAC's output register takes the acquisition code at edge e (it shows from e) from the edge
  // after the request to the edge that sets acq_cap (acq_cap_now), while the boost is on
  logic acq_on_d;
  assign acq_on_d = inj_r && !acq_cap && !acq_cap_now && (boost != 2'd0);

  // To the DIV domain: the watchdog's mode and the acknowledgement of a loss
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      tight_q <= 1'b0;
      ack_q   <= 1'b0;
    end else begin
      tight_q <= (st == S_START) || (st == S_CLOSE) || (st == S_TRACK) || (st == S_HOLD) ||
                 (st == S_SB_INJOFF) || (st == S_RE_INJOFF);
      ack_q   <= lost_s && !inj_r && !inj_q;
    end
  end

  // ---------------------------------------------------------------- integrator, delta-sigma, codes
  logic [12:0] acc, step;
  logic [2:0]  nx;
  logic        at_final;
  logic [4:0]  dsm_code;   // the delta-sigma's code for the integrator's next value
  logic [4:0]  open_code;  // the code while the loop is open: the acquisition code or the base code
  logic [4:0]  cold_code, cold_band;
  logic [4:0]  hold_code, band_q;
  logic [4:0]  acc_round;

  assign cold_code = manual ? mcode : ((bs_done && acode_fixed) ? acode : bs_code);
  assign cold_band = manual ? mband : bs_band;

  /* verilator lint_off PINCONNECTEMPTY */
  mdll_integrator u_integrator (
      .clk         (ref_clk),
      .rst_n       (rst_ref_n),
      .load        (!warm && !loop_on),
      .preset_code (cold_code),
      .regear      (warm && !loop_on),
      .regear_shift(wake_shift),
      .freeze      (1'b0),        // while the loop is open the integrator is not enabled: it holds
      .en          (loop_on),
      .early       (early),
      .gain_final  (gain_final),
      .acc         (acc),
      .step_o      (step),
      .nx          (nx),
      .shift       (),
      .at_final    (at_final)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  mdll_dsm u_dsm (
      .clk   (ref_clk),
      .rst_n (rst_ref_n),
      .freeze(1'b0),
      .acc   (acc),
      .step  (step),
      .nx    (nx),
      .ext   (open_code),
      .code_d(dsm_code)
  );

  // the integrator rounded to an integer code (saturating at 31)
  assign acc_round = (acc[12:8] == 5'd31) ? 5'd31 : acc[12:8] + {4'd0, acc[7]};

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      hold_code <= 5'd0;
      band_q    <= 5'd0;
    end else begin
      if (loop_on)    hold_code <= acc_round;
      else if (!warm) hold_code <= cold_code;
      if (!warm) band_q <= cold_band;
    end
  end

  // the acquisition code: the base code plus BOOST, saturating at 31
  logic [4:0] base_code, acq_code;
  logic [5:0] acq_sum;
  assign base_code = warm ? hold_code : cold_code;
  assign acq_sum   = {1'b0, base_code} + {4'd0, boost};
  assign acq_code  = acq_sum[5] ? 5'd31 : acq_sum[4:0];
  assign open_code = acq_on_d ? acq_code : base_code;

  // the kick (a test input): one REF cycle of the delta-sigma's code plus kick_amount, saturating at 31, from
  // the second REF edge at which kick is high (kick_rise, after the two-flop synchroniser): a sum after the DAC's
  // output register, with the whole period (the register's code is static through the cycle). Its select
  // kick_rise is 0 but in a kicked cycle, so in operation the pins are the register's bits; only a kick's cycle
  // begins and ends with the sum's settling, as when the sum followed the modulator's register. Ahead of the
  // register it would have to be known an edge earlier, from the synchroniser's first flop.
  logic       kick_s, kick_d, kick_rise, kicking;
  logic [5:0] kick_sum;
  logic [4:0] kick_code;
  mdll_sync u_sync_kick (.clk(ref_clk), .rst_n(rst_ref_n), .d(kick), .q(kick_s));
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) kick_d <= 1'b0;
    else            kick_d <= kick_s;
  end
  assign kick_rise = kick_s & ~kick_d;
  assign kicking   = kick_rise && loop_on;

  // The DAC's output register: all five bits in one register clocked by REF, so that the code at the pins changes
  // once at an edge and never passes through intermediate values (a multiplexer of several registers did, at a
  // select's change, and the delta-sigma's register behind the integrator's cost the loop a REF cycle). At edge e
  // it takes what the code is from e: while the loop is closed (loop_on before e: the integrator updates at e) the
  // delta-sigma's code for the integrator's new value, so the sample used at e moves the DAC at e; otherwise the
  // acquisition code from the edge after the request to the edge that ends the boost (acq_on_d, as acq_on was),
  // else the base code. The select of everything but the loop's own code is the one before e: the base and held
  // codes and a close's first loop code reach the pins one edge after they are chosen. It resets to 0 and the
  // pins show the cold code (the strap code in manual mode) until its first edge after the REF domain's reset
  // (dac_on), when it takes that same code. In operation dac_on, kicking and lost_div are static, so the gates
  // after the register only pass its bits.
  logic [4:0] dac_d, dac_q;
  logic       dac_on;
  // (the integrator accumulates exactly while loop_on, so the modulator's code_d is its own code then and passes the
  // open loop's code otherwise: no multiplexer after its late select)
  assign dac_d = dsm_code;
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      dac_q  <= 5'd0;
      dac_on <= 1'b0;
    end else begin
      dac_q  <= dac_d;
      dac_on <= 1'b1;
    end
  end

  assign kick_sum  = {1'b0, dac_q} + {1'b0, kick_amount};
  assign kick_code = kick_sum[5] ? 5'd31 : kick_sum[4:0];
  assign dac_ref   = !dac_on ? cold_code : (kicking ? kick_code : dac_q);
  assign dac     = lost_div ? hold_code : dac_ref;
  assign band    = warm ? band_q : cold_band;

  // ---------------------------------------------------------------- lock detector
  // count_chk: loop_ready one REF edge late, the lock detector's count check. div_cnt lags gray_s by one edge,
  // so the check enabled one edge later spans the same DIV edges as loop_ready on gray_s did.
  logic lock_q;
  logic count_chk;
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) count_chk <= 1'b0;
    else            count_chk <= loop_ready;
  end
  mdll_lockdet u_lockdet (
      .clk(ref_clk), .rst_n(rst_ref_n), .en(loop_on), .count_en(count_chk), .early(early), .at_final(at_final),
      .count(div_cnt), .lock(lock_q)
  );

  // ---------------------------------------------------------------- pins
  assign en       = ~sleep_q;
  assign run      = run_pin;
  assign cnt_rstb = run_pin;
  assign inj      = inj_q & ~lost_div;
  assign n0       = (nsel == 2'd1);
  assign n1       = (nsel == 2'd2);
  assign lock     = lock_q & ~lost_div;
  assign ref_lost = lost_div;
  assign cal_fail = cal_fail_q;
  assign state    = st;
  assign st_flags = {at_final, loop_on, st == S_STANDBY, cal_fail_q, lost_s, lock_q};

endmodule
