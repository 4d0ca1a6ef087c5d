// mdll_dsm: first-order delta-sigma modulator (error-feedback accumulator, MASH-1) at the reference rate, acting on
// the integrator's next value, so that the DAC code changes on the same REF edge as the integrator's update.
//
// Function
//   x' = {xi'[4:0], xf'[7:0]} is the value the integrator (mdll_integrator) takes at this REF rising edge (in DAC
//   LSB with 8 fractional bits). At the edge:
//       {carry, res} <= xf' + res           (8-bit residue accumulator: the quantization error, fed back)
//       code_d        = xi' + carry          (saturated at 31; code_d is the code the DAC shows from this edge:
//                                            mdll_ctrl's output register takes it at the same edge)
//   so the code is x' plus the first difference of the quantization error, Y = X + (1 - z^-1) E: the first-order
//   delta-sigma of Ferriss, "Fractional-N Synthesizer Architectures with Digital Phase Detection", section 5.2
//   (there into a 5-bit string DAC with an RC filter, as here), with no register of its own between the
//   integrator and the DAC's output register. The code toggles between xi and xi+1 with a density of xf/256: its
//   LSB toggling is the dither of the one-bit phase quantizer. Over any 256 consecutive cycles at constant x the
//   mean of the code equals x within 1/256 LSB (the sum of carries over M cycles is floor((res0 + M*xf)/256)).
//
// How x' enters (timing)
//   x' is not taken as a sum: the integrator gives its accumulator acc, the step it would add or subtract and the
//   form nx of its next value (hold, load, acc + step, acc - step, all-ones, zero). The modulator forms
//   s = x' + res for every moving form in parallel from acc, step and its own residue (acc + res needs no
//   late input; adding or subtracting step is the one adder after the step, in
//   parallel with the integrator's own), saturates each form's code on its own (s[12:8], or 31 when s reaches
//   32 LSB or more: bit 13), and nx selects at the end: the quantizer's sample, the late input, only
//   selects. While the integrator holds or loads (the loop is open: mdll_ctrl enables it exactly while the loop
//   is closed) the code is ext, the logic's own open-loop code, so no multiplexer follows the select. The
//   residue keeps running on the held or loaded value, as it did behind the integrator's register.
//   Measured before the flow (ORFS synthesis alone, OpenSTA at ss 100 C 1.60 V on the unplaced netlist, ideal
//   clocks): the DAC register's D 2.12 ns of slack, the integrator's own 2.49 (2.37 on the logic before this
//   change, whose longest REF path ended at the pins dac[4], 1.47).
//
// Widths
//   res is 8 bits, the integrator's fraction. s is 14 bits: acc (13) + res (8) + step;
//   a load's and all-ones' residues need only their low byte (8'h80 + res, 8'hFF + res).
//   The code is 5 bits, the DAC: xi' + carry only exceeds 31 when xi' = 31, and then the code saturates at 31.
//
// Ports (clock REF only)
//   clk     REF, rising edge
//   rst_n   active-low asynchronous reset: res = 0
//   freeze  hold the residue
//   acc     the integrator's accumulator now; step, nx: its step and the form of its next value (mdll_integrator)
//   ext     the code while the integrator holds or loads (nx = hold or load: it does not accumulate, the loop is
//           open): mdll_ctrl's start, held or acquisition code, passed through
//   code_d  the code for the integrator's next value while it accumulates, else ext: the DAC's output register
//           (mdll_ctrl) takes it at the edge
module mdll_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        freeze,
    input  logic [12:0] acc,
    input  logic [12:0] step,
    input  logic [2:0]  nx,
    input  logic [4:0]  ext,
    output logic [4:0]  code_d
);
  localparam logic [2:0] NX_HOLD = 3'd0, NX_LOAD = 3'd1, NX_UP = 3'd2, NX_DOWN = 3'd3, NX_MAX = 3'd4,
                         NX_ZERO = 3'd5;   // mdll_integrator's forms

  logic [7:0]  res_q;
  logic [13:0] s_hold, s_up, s_down;
  logic [7:0]  r_hold, r_up, r_down, r_zero, r_load, r_max;  // each form's new residue (r_load: {preset, 8'h80})
  logic [7:0]  r_next;    // the new residue: the low byte of x' + res

  assign s_hold = {1'b0, acc} + {6'd0, res_q};
  assign s_up   = s_hold + {1'b0, step};
  assign s_down = s_hold - {1'b0, step};           // nx = down only when acc > step: no borrow past res
  assign r_hold = s_hold[7:0];
  assign r_up   = s_up[7:0];
  assign r_down = s_down[7:0];
  assign r_zero = res_q;                          // x' = 0
  assign r_load = 8'h80 + res_q;
  assign r_max  = 8'hFF + res_q;

  always_comb begin
    case (nx)
      NX_LOAD: r_next = r_load;
      NX_UP:   r_next = r_up;
      NX_DOWN: r_next = r_down;
      NX_MAX:  r_next = r_max;
      NX_ZERO: r_next = r_zero;
      NX_HOLD: r_next = r_hold;
      default: r_next = r_hold;   // forms 6 and 7 are never given
    endcase
  end

  // The code: each moving form's own, saturated in parallel (so that nx, the late select, meets a mux only); while
  // the integrator holds or loads (the loop is open) the code is ext, the logic's own (mdll_ctrl's start, held or
  // acquisition code): a form the integrator takes only while it does not accumulate.
  function automatic logic [4:0] sat31(input logic [5:0] v);   // v = s[13:8], whole LSB
    return v[5] ? 5'd31 : v[4:0];
  endfunction
  logic [4:0] c_up, c_down;
  assign c_up   = sat31(s_up[13:8]);
  assign c_down = sat31(s_down[13:8]);
  always_comb begin
    case (nx)
      NX_UP:   code_d = c_up;
      NX_DOWN: code_d = c_down;
      NX_MAX:  code_d = 5'd31;       // 31 + carry, saturated
      NX_ZERO: code_d = 5'd0;        // 0 + the residue's carry (none: res < 256)
      default: code_d = ext;         // held or loaded: the loop is open
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       res_q <= 8'd0;
    else if (!freeze) res_q <= r_next;
  end

endmodule
