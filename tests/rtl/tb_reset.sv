// tb_reset: the Icarus reset test of the whole logic (mdll_ctrl). It asserts rst_n (a real falling
// edge, with the straps and every other input at defined levels: REF running, DIV high as the stopped
// counter holds it, early 0, the register port idle, no standby request) and checks every output bit of
// mdll_ctrl for X or Z: at once after the falling edge (before any clock edge: the asynchronous reset
// and the strap multiplexers alone), and after each of the next four REF rising edges and at a falling
// edge, still in reset. Then it releases rst_n between two REF edges and runs the logic for RUN_CYCLES
// REF cycles, sampling every output bit after every REF rising and falling edge and every DIV edge: DIV
// toggles at a fixed period while RUN is high (held high while RUN is low, as the stopped counter holds
// it), early follows a fixed pseudo-random sequence, the read address steps through all 16 addresses (so
// rdata shows every register's read path), a standby request comes and goes. It does all of this twice:
// with the straps in automatic mode and in manual mode.
// An output bit counts once if it is unknown at any of these instants, in reset or after its release.
// Prints exactly one line,
//   reset_x = N
// N being the number of unknown output bits (of 31: rdata 8, dac 5, band 5, state 4, en, run, inj,
// cnt_rstb, n0, n1, lock, ref_lost, cal_fail), and exits 0; a failure to compile or run is the
// only non-zero exit (make reset-test).
`timescale 1ns / 1ps
module tb_reset;
  logic       ref_clk = 1'b0;
  always #5 ref_clk = ~ref_clk;

  logic       kick = 1'b0;
  logic       rst_n = 1'b1, div_clk = 1'b1, early = 1'b0, standby_req = 1'b0;
  logic [1:0] strap_nsel = 2'd2;
  logic       strap_manual = 1'b0;
  logic [4:0] strap_band = 5'd9, strap_code = 5'd12;
  logic [7:0] strap_settle = 8'd24;
  logic       we = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic [4:0] dac, band;
  logic       en, run, inj, cnt_rstb, n0, n1, lock, ref_lost, cal_fail;
  logic [3:0] state;

  mdll_ctrl dut (
      .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .early(early), .hit(1'b1), .standby_req(standby_req), .kick(kick),
      .strap_nsel(strap_nsel), .strap_manual(strap_manual), .strap_band(strap_band),
      .strap_code(strap_code), .strap_settle(strap_settle), .we(we), .addr(addr), .wdata(wdata),
      .rdata(rdata), .dac(dac), .band(band), .en(en), .run(run), .inj(inj), .cnt_rstb(cnt_rstb),
      .n0(n0), .n1(n1), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail), .state(state));

  logic [30:0] outs, unknown;
  assign outs = {rdata, dac, band, state, en, run, inj, cnt_rstb, n0, n1, lock, ref_lost, cal_fail};

  // each bit on its own: see docs/failures/rtl-icarus-isunknown.md
  task automatic sample();
    for (int i = 0; i < 31; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  task automatic reset_and_check();
    rst_n = 1'b1;
    #2.3;
    rst_n = 1'b0;
    #0.1 sample();
    repeat (4) begin @(posedge ref_clk); #0.1 sample(); end
    @(negedge ref_clk); #0.1 sample();
  endtask

  // after the release: DIV at a fixed period while RUN is high (10.3 ns: a ring 3% slow of N f_REF, the
  // logic's DIV domain clocks and leaves its reset), high while RUN is low
  localparam int RUN_CYCLES = 600;
  bit running = 1'b0;
  initial forever begin
    if (!(running && run)) begin
      div_clk = 1'b1;
      @(posedge ref_clk);
    end else begin
      #5.15 div_clk = ~div_clk;
      #0.1 sample();
    end
  end
  // early: a fixed 16-bit LFSR sequence, a new bit 0.1 ns after each REF rising edge (mdll_tspc's Q)
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge ref_clk) begin
    #0.1;
    if (running) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      early = lfsr[0];
    end
  end

  task automatic release_and_run();
    @(negedge ref_clk); #2.0 rst_n = 1'b1;
    running = 1'b1;
    for (int k = 0; k < RUN_CYCLES; k++) begin
      @(posedge ref_clk); #0.1 sample();
      addr = 4'(k);                       // the next edge registers this address's register into rdata
      if (k == RUN_CYCLES / 2) standby_req = 1'b1;
      if (k == RUN_CYCLES / 2 + 40) standby_req = 1'b0;
      @(negedge ref_clk); #0.1 sample();
    end
    running = 1'b0;
    addr = 4'd0;
    early = 1'b0;
  endtask

  int n;
  initial begin
    unknown = '0;
    #1.1;
    reset_and_check();
    release_and_run();
    strap_manual = 1'b1;
    reset_and_check();
    release_and_run();
    n = 0;
    for (int i = 0; i < 31; i++) n += int'(unknown[i]);
    $display("reset_x = %0d", n);
    $finish(0);
  end
endmodule
