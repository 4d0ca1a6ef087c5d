// mdll_wrap: co-simulation wrapper of mdll_ctrl for ngspice's d_cosim (Verilator, built by vlnggen).
//
// Why one input vector (25 bits) and one output vector (24 bits): vlnggen builds the port table from the Verilated class,
// where Verilator may reorder ports; a single vector each way keeps the bit order fixed.
// Why a .v file: vlnggen names its library after the first *.v argument, so `make cosim` runs
//   ngspice vlnggen ../../rtl/mdll_wrap.v ../../rtl/<every module of mdll_ctrl>.sv
// in build/cosim/ and gets build/cosim/mdll_wrap.so.
//
// Node order in the deck: d_cosim's k-th input node drives din[24-k], and its k-th output node is
// dout[23-k] (the shim maps index 0 to the vector's MSB). So a deck lists both vectors MSB first:
//   a_ctrl [din24 din23 ... din0] [dout23 dout22 ... dout0] mdll_ctrl_model
//
// din[24:0]
//   [0]      ref_clk        REF (100 MHz)
//   [1]      div_clk        DIV from mdll_count
//   [2]      rst_n          active-low reset
//   [3]      early          sampler output (1 = ring early)
//   [4]      standby_req    standby request (asynchronous; 1 = standby)
//   [6:5]    strap_nsel     0, 1, 2 -> N = 8, 9, 10
//   [7]      strap_manual   1 = manual band and start code (no band search)
//   [12:8]   strap_band     manual band B4..B0
//   [17:13]  strap_code     manual DAC start code D4..D0
//   [22:18]  strap_settle   bias-settle count, REF cycles (0..31; the register's bits 7:5 are 0 here)
//   [23]     kick           test input: on its rising edge (synchronised to REF), for one REF cycle while
//                           the loop is closed, the DAC code is the delta-sigma's plus KICK.amount LSB
//                           (4 at reset), saturating at 31 (mdll_ctrl header); 0 in normal use
//   [24]     hit            the window-hit sample (mdll_core's HIT: SEL at the buffered reference's rising edge)
// dout[23:0]
//   [4:0]    dac            DAC code D4..D0
//   [9:5]    band           B4..B0
//   [10]     en_n           the complement of en: the deck drives the analog EN pin through an
//                           inverting kit cell. The co-simulation's outputs start at 0 before the
//                           model's first evaluation just after t = 0, so EN is 1 from the start, with no
//                           glitch (a glitch low on EN opens the DAC's hold switch for some 200 ns).
//   [11]     run
//   [12]     inj
//   [13]     cnt_rstb
//   [14]     n0
//   [15]     n1
//   [16]     lock
//   [17]     ref_lost
//   [18]     cal_fail
//   [22:19]  state          the sequencer's state (mdll_ctrl header, docs/logic.md)
//   [23]     0
// The register write port is tied inactive (we = 0): the registers keep their reset values, which are
// the straps for CTRL.nsel, CTRL.manual, MBAND, MCODE and SETTLE, and gain_final = 2 (final step
// 1/64 LSB), wake_shift = 5, ACODE = 16 with the code search on and the acquisition's boost 2; standby
// comes from standby_req.
// Deck notes: give d_cosim delay=10p (its default output delay is 1 ns); keep rst_n low over at least one
// REF rising edge (Verilator sees no negedge of an input that is low from t = 0, so the asynchronous
// reset only acts on the REF edges it sees while rst_n is low). The REF domain leaves reset on the
// second REF rising edge after rst_n rises; RUN then rises strap_settle + 1 REF edges later.
module mdll_wrap (
    input  wire [24:0] din,
    output wire [23:0] dout
);
  wire [4:0] dac, band;
  wire       en, run, inj, cnt_rstb, n0, n1, lock, ref_lost, cal_fail;
  wire [3:0] state;

  /* verilator lint_off PINCONNECTEMPTY */
  mdll_ctrl u_ctrl (
      .ref_clk     (din[0]),
      .div_clk     (din[1]),
      .rst_n       (din[2]),
      .early       (din[3]),
      .hit         (din[24]),
      .standby_req (din[4]),
      .kick        (din[23]),
      .strap_nsel  (din[6:5]),
      .strap_manual(din[7]),
      .strap_band  (din[12:8]),
      .strap_code  (din[17:13]),
      .strap_settle({3'd0, din[22:18]}),
      .we          (1'b0),
      .addr        (4'd0),
      .wdata       (8'd0),
      .rdata       (),
      .dac         (dac),
      .band        (band),
      .en          (en),
      .run         (run),
      .inj         (inj),
      .cnt_rstb    (cnt_rstb),
      .n0          (n0),
      .n1          (n1),
      .lock        (lock),
      .ref_lost    (ref_lost),
      .cal_fail    (cal_fail),
      .state       (state)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign dout = {1'b0, state, cal_fail, ref_lost, lock, n1, n0, cnt_rstb, inj, run, ~en, band, dac};

endmodule
