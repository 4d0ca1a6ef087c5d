// mdll_wrap: co-simulation wrapper of mdll_ctrl for ngspice's d_cosim (Verilator, built by vlnggen).
//
// Why one input vector and one output vector: vlnggen builds the port table from the Verilated class,
// where Verilator may reorder ports; a single vector each way keeps the bit order fixed.
// Why a .v file: vlnggen names its library after the first *.v argument, so
//   ngspice vlnggen ../../rtl/mdll_wrap.v ../../rtl/mdll_integrator.sv ../../rtl/mdll_dsm.sv ../../rtl/mdll_ctrl.sv
// run in build/cosim/ gives build/cosim/mdll_wrap.so.
//
// Node order in the deck: d_cosim's k-th input node drives din[15-k], and its k-th output node is
// dout[15-k] (the shim maps index 0 to the vector's MSB). So a deck lists both vectors MSB first:
//   a_ctrl [din15 din14 ... din0] [dout15 dout14 ... dout0] mdll_ctrl_model
//
// din[15:0]
//   [0]     ref_clk       REF (100 MHz)
//   [1]     div_clk       DIV from mdll_count
//   [2]     rst_n         active-low reset
//   [3]     early         sampler output (1 = ring early)
//   [5:4]   nsel          0, 1, 2 -> N = 8, 9, 10
//   [9:6]   preset_band   band code
//   [14:10] preset_code   integrator's start code
//   [15]    spare         ignored
// dout[15:0]
//   [4:0]   dac           DAC code D4..D0
//   [8:5]   band          B3..B0
//   [9]     en_n          the complement of en: the deck drives the analog EN pin through an
//                         inverting kit cell. The co-simulation's outputs start at 0 before the
//                         model's first evaluation just after t = 0, so EN is 1 from the start, with no
//                         glitch (a glitch low on EN opens the DAC's hold switch for some 200 ns).
//   [10]    run
//   [11]    inj
//   [12]    cnt_rstb
//   [13]    n0
//   [14]    n1
//   [15]    locked_hint
// Fixed inside: gain_final = 3 (final step 1/32 LSB), settle = 2 REF cycles.
// Deck notes: give d_cosim delay=10p (its default output delay is 1 ns); keep rst_n low over at least one
// REF rising edge (Verilator sees no negedge of an input that is low from t = 0, so the asynchronous
// reset only acts on the REF edges it sees while rst_n is low).
module mdll_wrap (
    input  wire [15:0] din,
    output wire [15:0] dout
);
  wire [4:0] dac;
  wire [3:0] band;
  wire       en, run, inj, cnt_rstb, n0, n1, locked_hint;

  /* verilator lint_off PINCONNECTEMPTY */
  mdll_ctrl u_ctrl (
      .ref_clk    (din[0]),
      .div_clk    (din[1]),
      .rst_n      (din[2]),
      .early      (din[3]),
      .nsel       (din[5:4]),
      .preset_band(din[9:6]),
      .preset_code(din[14:10]),
      .gain_final (3'd3),
      .settle     (4'd2),
      .dac        (dac),
      .band       (band),
      .en         (en),
      .run        (run),
      .inj        (inj),
      .cnt_rstb   (cnt_rstb),
      .n0         (n0),
      .n1         (n1),
      .locked_hint(locked_hint),
      .div_count  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign dout = {locked_hint, n1, n0, cnt_rstb, inj, run, ~en, band, dac};

  // din[15] is a spare input.
  /* verilator lint_off UNUSEDSIGNAL */
  wire unused_spare = din[15];
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
