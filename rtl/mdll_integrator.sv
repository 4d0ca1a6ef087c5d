// mdll_integrator: the loop's digital integrator at the reference rate, with gear shifting.
//
// Function
//   A 13-bit unsigned accumulator acc = {code[4:0], frac[7:0]}: 5 integer bits (the DAC code, 0..31)
//   and 8 fractional bits (1/256 DAC LSB). Each REF rising edge while enabled it adds
//       -step  when early = 1 (the ring edge came before REF: the ring is too fast, lower the code)
//       +step  when early = 0 (the ring is late: raise the code; a higher code makes the ring faster),
//   saturating at 0 and at all-ones (31 + 255/256). The delta-sigma modulator after it (mdll_dsm) turns
//   the fraction into the density of the DAC's LSB toggling. This is the bang-bang (single-bit phase
//   quantizer) loop of Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase Detection",
//   sections 2.3-2.4: a digital integrator behind a one-flip-flop phase quantizer, its output fed back to
//   the frequency control; the dither that linearises the quantizer is the DAC's LSB toggling.
//
// Gear shifting (fast acquisition, small steady-state step)
//   The step is 2^shift / 256 LSB. shift starts at 6 (64/256 = 1/4 LSB) and drops by one (the step
//   halves) when early differs from the previous sample taken while enabled, down to gain_final; after
//   a halving the next one waits DWELL samples, so that sign changes that only echo the last correction
//   do not shrink the step at once. The update that sees the sign change already uses the halved step.
//   Effective shift is max(shift, gain_final), so gain_final = 7 gives a fixed 1/2-LSB step. at_final = 1
//   once the step has reached its final value.
//   The end of a slew: the quantizer reads the frequency error (the injection resets the phase every REF
//   cycle), so the plant is a gain behind the loop's delay: one REF cycle from the sample to the DAC code
//   (the sample taken at an edge is used at the next, where this update and, through mdll_dsm acting on
//   the next value, the DAC code change together), then the DAC's RC filter and the ring's current
//   generator: 5.2 to 5.3 REF cycles from a one-LSB code step to the ring period's 63 % at tt (VCTRL's own
//   63 % after 2.7 cycles, the generator's V-to-I diode node na 2.1 cycles more; 9.1 to 9.6 cycles across
//   the 15/16 carry), some six samples in all (the code-step bench on the drawn ring, docs/codestep.md;
//   seven while the delta-sigma's code was a register behind this one's).
//   After a run of one sign (a slew) the first sample of the other sign comes when the code is already
//   about that many steps past the right one, and the error overshoots by as much again while the filter
//   follows. So a halving that ends a run of at least RUN_MIN samples of one sign (a slew, not the
//   alternation of a settled loop) also steps back 2^JUMP_SHIFT = 4 of the old steps at once, in the new
//   direction: four, not the full six, so that the correction stays short of the right code over
//   the corners (the whole delay falls to some 4.9 cycles at ff, 3.9 of them analog; at ss it is 8.7 to 9).
//   Measured in the time-step model (tt parameters, N = 8 to 10, preset one LSB above lock, with the
//   modulator's register still in the path): lock in 30-35 reference cycles after the first window with
//   the step-back, against 69 cycles and more without it (docs/model.md).
//   Why 1/64 LSB (gain_final = 2, the register block's default) as the final step: one DAC LSB moves the
//   ring period by dT (4 to 14 ps over the bands at tt, docs/bands.md); over the N-1 free-running cycles
//   between injections the ring edge moves by about (N-1)*dT, some 70 ps at the sampler at 1 GHz, N = 10.
//   A bang-bang loop behind a delay of about six samples limit-cycles with an amplitude of about six
//   steps: 6 x 70 / 64 = 7 ps with a 1/64-LSB step, inside the 15 ps lock tolerance, where 1/32 LSB
//   (13 ps) is not. The quantizer gain 1/(sqrt(2*pi)*sigma) set by a few ps of dither then puts the
//   linearised loop bandwidth near 2 MHz (a fiftieth of the 100 MHz reference rate).
//   Why 1/4 LSB as the first step: ~18 ps a sample at the sampler, so a start a few LSB off the right
//   code is acquired within about ten REF cycles.
//
// Widths
//   5 integer bits: the 5-bit string DAC (mdll_dac). 8 fractional bits: the final step 1/64 LSB needs
//   6; 8 leave room down to gain_final = 0 (1/256 LSB). The delta-sigma's pattern then repeats within
//   256 REF cycles; for a fraction f its main tone is at min(f, 1-f) x 100 MHz, above the DAC's RC pole
//   (3-5 MHz) except for f within ~1/25 of an integer, where the loop's own correction dominates.
//   shift is 3 bits (0..7) to match gain_final[2:0].
//
// Ports (clock REF only)
//   clk         REF, rising edge
//   rst_n       active-low asynchronous reset: acc = RESET_VALUE ({0, 8'h80}), shift = 6, no history
//   load        synchronous preset, priority over everything: acc = {preset_code, 8'h80} (half an LSB,
//               so the delta-sigma dithers between preset_code and preset_code+1 from the start),
//               shift = 6, the previous-sample history cleared. The preset is synchronous (not the
//               async reset value) so that every flop resets to a constant; mdll_ctrl holds load high
//               from reset until it closes the loop, so the preset is in place from the first REF edge.
//   preset_code start code
//   regear      set the gear to regear_shift and clear the history, acc held (mdll_ctrl holds it while
//               the loop is open after it has been closed once: standby, wake, reference loss); below
//               load, above freeze
//   regear_shift step exponent on re-closing (the effective step is max(regear_shift, gain_final))
//   freeze      hold acc, shift and the history (standby); above en, below load and regear
//   en          accumulate (the loop is closed)
//   early       sampler output (1: ring early); seen one REF cycle after its sample, as expected
//   gain_final  final step exponent: final step = 2^gain_final / 256 LSB
//   acc         accumulator, to mdll_dsm
//   step_o      the step this edge adds or subtracts when enabled (the value of step below), to mdll_dsm
//   nx          the form of acc's value after this edge (NX_*: held, loaded, acc + step, acc - step, all-ones,
//               zero), to mdll_dsm, which forms the delta-sigma's code for that value in the same cycle
//   shift       effective step exponent now (step = 2^shift / 256 LSB), for status and tests
//   at_final    1 once the step is the final step
module mdll_integrator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [4:0]  preset_code,
    input  logic        regear,
    input  logic [2:0]  regear_shift,
    input  logic        freeze,
    input  logic        en,
    input  logic        early,
    input  logic [2:0]  gain_final,
    output logic [12:0] acc,
    output logic [12:0] step_o,
    output logic [2:0]  nx,
    output logic [2:0]  shift,
    output logic        at_final
);
  localparam logic [2:0]  SHIFT_START = 3'd6;           // 64/256 = 1/4 LSB
  localparam logic [12:0] ACC_MAX     = 13'h1FFF;       // 31 + 255/256
  localparam logic [12:0] RESET_VALUE = 13'h0080;       // code 0 + half an LSB
  localparam logic [1:0]  DWELL       = 2'd2;           // samples after a halving before the next one
  localparam int          RUN_MIN     = 4;              // a slew: at least this many samples of one sign
  localparam int          JUMP_SHIFT  = 2;              // the step-back at a slew's end: 2^2 old steps
  // nx: the form of acc's next value (mdll_dsm decodes the same numbers)
  localparam logic [2:0]  NX_HOLD = 3'd0, NX_LOAD = 3'd1, NX_UP = 3'd2, NX_DOWN = 3'd3, NX_MAX = 3'd4,
                          NX_ZERO = 3'd5;

  logic [2:0]  sh_q;        // gear register: 6 down to gain_final
  logic        prev_q;      // previous early sample used
  logic        have_prev_q; // prev_q holds a sample taken while enabled
  logic [1:0]  dwell_q;     // samples left before the next halving may happen
  logic [3:0]  run_q;       // samples of one sign in a row (saturates at 15)

  // Gear: the sample that changes sign already uses the halved step.
  logic        sign_change;
  logic [2:0]  sh_next;
  logic [2:0]  sh_eff;
  logic [12:0] step;
  logic [13:0] sum_up;      // one extra bit to see the overflow
  logic [12:0] acc_next;

  assign sign_change = have_prev_q && (early != prev_q);
  logic        halve;
  assign halve       = sign_change && (sh_q > gain_final) && (dwell_q == 2'd0);
  assign sh_next     = halve ? sh_q - 3'd1 : sh_q;
  assign sh_eff      = (sh_next > gain_final) ? sh_next : gain_final;
  // the end of a slew: the halving sample steps back 2^JUMP_SHIFT old steps (1 LSB after the first step)
  logic        jump;
  assign jump        = halve && (run_q >= 4'(RUN_MIN));
  assign step        = jump ? (13'd1 << ({1'b0, sh_q} + 4'(JUMP_SHIFT))) : (13'd1 << sh_eff);
  assign sum_up      = {1'b0, acc} + {1'b0, step};

  // saturate at 0 going down, at all-ones going up
  assign acc_next = early      ? ((acc > step) ? acc - step : 13'd0)
                  : sum_up[13] ? ACC_MAX
                  :              sum_up[12:0];

  // The form of the value acc takes at this edge (nx), for the delta-sigma (mdll_dsm), which acts on that
  // value in the same cycle: it sums each form in parallel from acc and step and selects by nx, so that the
  // late input early only selects (the DAC code then changes on the edge of the integrator's update).
  always_comb begin
    if (load)                         nx = NX_LOAD;
    else if (regear || freeze || !en) nx = NX_HOLD;
    else if (early)                   nx = (acc > step) ? NX_DOWN : NX_ZERO;
    else                              nx = sum_up[13] ? NX_MAX : NX_UP;
  end
  assign step_o = step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc         <= RESET_VALUE;
      sh_q        <= SHIFT_START;
      prev_q      <= 1'b0;
      have_prev_q <= 1'b0;
      dwell_q     <= 2'd0;
      run_q       <= '0;
    end else if (load) begin
      acc         <= {preset_code, 8'h80};
      sh_q        <= SHIFT_START;
      prev_q      <= 1'b0;
      have_prev_q <= 1'b0;
      dwell_q     <= 2'd0;
      run_q       <= '0;
    end else if (regear) begin
      sh_q        <= regear_shift;
      prev_q      <= 1'b0;
      have_prev_q <= 1'b0;
      dwell_q     <= 2'd0;
      run_q       <= '0;
    end else if (freeze) begin
      // hold everything
    end else if (en) begin
      acc         <= acc_next;
      sh_q        <= sh_next;
      prev_q      <= early;
      have_prev_q <= 1'b1;
      dwell_q     <= halve ? DWELL : (dwell_q != 2'd0 ? dwell_q - 2'd1 : 2'd0);
      run_q       <= sign_change ? 4'd1 : (run_q != 4'd15 ? run_q + 4'd1 : run_q);
    end
  end

  assign shift    = (sh_q > gain_final) ? sh_q : gain_final;
  assign at_final = (sh_q <= gain_final);

endmodule
