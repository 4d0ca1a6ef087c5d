// mdll_dsm: first-order delta-sigma modulator (error-feedback accumulator, MASH-1) at the reference rate.
//
// Function
//   Input x = {xi[4:0], xf[7:0]} (the integrator, in DAC LSB with 8 fractional bits). Each REF rising
//   edge:
//       {carry, res} <= xf + res            (8-bit residue accumulator: the quantization error, fed back)
//       code         <= xi + carry          (saturated: when xi = 31 the output is 31)
//   so the output is x delayed by one cycle plus the first difference of the quantization error,
//   Y = z^-1 X + (1 - z^-1) E: the first-order delta-sigma of Ferriss, "Fractional-N Synthesizer
//   Architectures with Digital Phase Detection", section 5.2 (there into a 5-bit string DAC with an RC
//   filter, as here). The code toggles between xi and xi+1 with a density of xf/256: its LSB toggling is
//   the dither of the one-bit phase quantizer. Over any 256 consecutive cycles at constant x the mean
//   of code equals x within 1/256 LSB (the sum of carries over M cycles is floor((res0 + M*xf)/256)).
//
// Widths
//   res is 8 bits, the integrator's fraction. code is 5 bits, the DAC. The carry needs no extra code
//   bit: xi + carry only exceeds 31 when xi = 31, and then the output saturates at 31 (the top code;
//   the integrator's values above 31.0 cannot be reached by a 5-bit DAC anyway).
//
// Ports (clock REF only)
//   clk    REF, rising edge
//   rst_n  active-low asynchronous reset: code = 0, res = 0
//   freeze hold code and residue (standby keeps the DAC code static)
//   x      13-bit input {integer[4:0], fraction[7:0]}
//   code   registered 5-bit DAC code
module mdll_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        freeze,
    input  logic [12:0] x,
    output logic [4:0]  code
);
  logic [7:0] res_q;
  logic [8:0] sum;       // {carry, new residue}
  logic [4:0] xi;
  logic [4:0] code_next;

  assign xi        = x[12:8];
  assign sum       = {1'b0, x[7:0]} + {1'b0, res_q};
  assign code_next = (xi == 5'd31) ? 5'd31 : xi + {4'd0, sum[8]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      res_q <= 8'd0;
      code  <= 5'd0;
    end else if (!freeze) begin
      res_q <= sum[7:0];
      code  <= code_next;
    end
  end

endmodule
