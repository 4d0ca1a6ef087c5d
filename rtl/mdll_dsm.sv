// mdll_dsm: first-order delta-sigma modulator (error-feedback accumulator, MASH-1) at the reference rate, acting on
// the integrator's next value, so that the DAC code changes on the same REF edge as the integrator's update.
//
// Function
//   x' = {xi'[4:0], xf'[7:0]} is the value the integrator (mdll_integrator) takes at this REF rising edge (in DAC
//   LSB with 8 fractional bits). At the edge:
//       {carry, res} <= xf' + res           (8-bit residue accumulator: the quantization error, fed back)
//       code_d        = xi' + carry + offset (saturated at 31; code_d is the code the DAC shows from this edge:
//                                            mdll_ctrl's output register takes it at the same edge)
//   so the code is x' plus the first difference of the quantization error, Y = X + (1 - z^-1) E: the first-order
//   delta-sigma of Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase Detection", section 5.2
//   (there into a 5-bit string DAC with an RC filter, as here), with no register of its own between the
//   integrator and the DAC's output register. The code toggles between xi and xi+1 with a density of xf/256: its
//   LSB toggling is the dither of the one-bit phase quantizer. Over any 256 consecutive cycles at constant x the
//   mean of the code equals x within 1/256 LSB (the sum of carries over M cycles is floor((res0 + M*xf)/256)).
//   offset (mdll_ctrl's kick, 0 otherwise) adds whole LSB to the code and nothing to the residue.
//
// How x' enters (timing)
//   x' is not taken as a sum: the integrator gives its accumulator acc, the step it would add or subtract and the
//   form nx of its next value (hold, load, acc + step, acc - step, all-ones, zero). The modulator forms
//   s = x' + res + offset*256 for every form in parallel from acc, step, the preset and its own residue (acc +
//   res + offset*256 needs no late input; adding or subtracting step is the one adder after the step, in
//   parallel with the integrator's own), and nx selects at the end: the quantizer's sample, the late input, only
//   selects. The code is s[12:8], or 31 when s reaches 32 LSB or more (bits 13 and 14).
//
// Widths
//   res is 8 bits, the integrator's fraction. s is 15 bits: acc (13) + res (8) + offset (5 bits at 256) + step.
//   The code is 5 bits, the DAC: xi' + carry only exceeds 31 when xi' = 31, and then the code saturates at 31.
//
// Ports (clock REF only)
//   clk     REF, rising edge
//   rst_n   active-low asynchronous reset: res = 0
//   freeze  hold the residue
//   acc     the integrator's accumulator now; step, nx: its step and the form of its next value (mdll_integrator)
//   preset  the integrator's load code (its next value is {preset, 8'h80} when nx = load)
//   offset  LSB added to this edge's code (the kick), saturating at 31
//   code_d  the code for the integrator's next value: the DAC's output register (mdll_ctrl) takes it at the edge
module mdll_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        freeze,
    input  logic [12:0] acc,
    input  logic [12:0] step,
    input  logic [2:0]  nx,
    input  logic [4:0]  preset,
    input  logic [4:0]  offset,
    output logic [4:0]  code_d
);
  localparam logic [2:0] NX_HOLD = 3'd0, NX_LOAD = 3'd1, NX_UP = 3'd2, NX_DOWN = 3'd3, NX_MAX = 3'd4,
                         NX_ZERO = 3'd5;   // mdll_integrator's forms

  logic [7:0]  res_q;
  logic [14:0] rest;      // res + offset*256: what every form adds to x'
  logic [14:0] s_hold, s_up, s_down, s_load, s_max, s_zero, s;

  assign rest   = {2'b00, offset, res_q};
  assign s_hold = {2'b00, acc} + rest;
  assign s_up   = s_hold + {2'b00, step};
  assign s_down = s_hold - {2'b00, step};          // nx = down only when acc > step: no borrow past rest
  assign s_load = {2'b00, preset, 8'h80} + rest;
  assign s_max  = 15'h1FFF + rest;
  assign s_zero = rest;

  always_comb begin
    case (nx)
      NX_LOAD: s = s_load;
      NX_UP:   s = s_up;
      NX_DOWN: s = s_down;
      NX_MAX:  s = s_max;
      NX_ZERO: s = s_zero;
      NX_HOLD: s = s_hold;
      default: s = s_hold;   // forms 6 and 7 are never given
    endcase
  end

  assign code_d = (s[14] || s[13]) ? 5'd31 : s[12:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       res_q <= 8'd0;
    else if (!freeze) res_q <= s[7:0];
  end

endmodule
