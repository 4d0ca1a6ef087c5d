// tb_ctrl: self-checking Icarus test of the whole logic (mdll_ctrl) around a crude behavioural ring:
// cold start with the band search at N = 8, 9, 10, the order of standby entry and wake, reference loss
// (flag time in reference periods, injection off, codes held, re-acquisition), failed calibrations
// (reference under band 0 and over band 31) and recalibration, manual mode from the straps, and the
// register port.
//   iverilog -g2012 -Wall -Wno-timescale -o build/rtl_tests/tb_ctrl tests/rtl/tb_ctrl.sv rtl/mdll_*.sv
//   vvp -n build/rtl_tests/tb_ctrl
// The ring model (not the project's loop model): ring frequency f(band, code) = f0 step^band
// (1 + span code / 31) MHz, running while RUN = 1; DIV = ring / N free-running, or, while INJ = 1 and
// REF runs, locked to REF (rising 6 ns after REF's rising edge, the counter's phase in lock). The
// quantizer: early = (DAC code > the band's lock code) while injecting, random otherwise; so the loop
// here is a bang-bang loop on the code alone, enough to close the integrator and the lock detector.
// Prints "N passed, M failed" and ends with $fatal on any failure; prints the timings it measured.
`timescale 1ns / 1ps
module tb_ctrl;
  int n_pass = 0, n_fail = 0;

  task automatic check(input bit cond, input string what);
    if (cond) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  localparam real T_REF = 10.0;
  localparam int  LOOP_DELAY = 3;

  // ------------------------------------------------------------------ REF: rising edges at 5 + 10 k ns
  logic ref_clk = 1'b0;
  bit   ref_on = 1'b1;
  real  t_last_rise = 0.0, t_last_fall = 0.0;
  int   n_ref = 0;        // REF rising edges so far
  initial forever begin
    #(T_REF / 2);
    if (ref_on) begin
      ref_clk = ~ref_clk;
      if (ref_clk) begin t_last_rise = $realtime; n_ref++; end
      else t_last_fall = $realtime;
    end
  end

  // ------------------------------------------------------------------ the logic
  logic       kick = 1'b0;
  logic       rst_n = 1'b1, early = 1'b0, standby_req = 1'b0, div_clk = 1'b1;
  logic [1:0] strap_nsel = 2'd2;
  logic       strap_manual = 1'b0;
  logic [4:0] strap_band = 5'd9, strap_code = 5'd12;
  logic [7:0] strap_settle = 8'd24;
  logic       we = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0, rdata;
  logic [4:0] dac, band;
  logic       en, run, inj, cnt_rstb, n0, n1, lock, ref_lost, cal_fail;
  logic [3:0] state;

  mdll_ctrl #(.LOOP_DELAY(LOOP_DELAY)) dut (
      .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .early(early), .hit(1'b1), .standby_req(standby_req), .kick(kick),
      .strap_nsel(strap_nsel), .strap_manual(strap_manual), .strap_band(strap_band),
      .strap_code(strap_code), .strap_settle(strap_settle), .we(we), .addr(addr), .wdata(wdata),
      .rdata(rdata), .dac(dac), .band(band), .en(en), .run(run), .inj(inj), .cnt_rstb(cnt_rstb),
      .n0(n0), .n1(n1), .lock(lock), .ref_lost(ref_lost), .cal_fail(cal_fail), .state(state));

  // ------------------------------------------------------------------ ring model
  real f0 = 600.0, step = 1.03, span = 0.085;
  int  nmul = 10;
  function automatic real ring_mhz(input int k, input int code);
    return f0 * (step ** k) * (1.0 + span * code / 31.0);
  endfunction
  function automatic real lock_code(input int k);
    return 31.0 * (nmul * 100.0 / (f0 * (step ** k)) - 1.0) / span;
  endfunction

  real t, t_fall, p;
  initial forever begin
    if (!run) begin
      div_clk = 1'b1;                 // the counter in reset holds DIV high
      @(posedge run);
      #1.0;
    end else if (inj && ref_on) begin
      // locked: DIV low from REF's rising edge + 1 ns to + 6 ns
      t = $realtime;
      t_fall = $ceil((t - 6.0) / T_REF) * T_REF + 6.0;   // REF rises at 5 + 10 k: + 1 ns
      if (t_fall - t < 0.05) t_fall += T_REF;
      #(t_fall - t) div_clk = 1'b0;
      #5.0 div_clk = 1'b1;
    end else begin
      p = nmul * 1000.0 / ring_mhz(band, dac);
      #(p / 2) div_clk = 1'b0;
      if (run) #(p / 2) div_clk = 1'b1;
    end
  end

  always @(posedge ref_clk) early <= inj ? (real'(dac) > lock_code(band)) : 1'($urandom % 2);

  // ------------------------------------------------------------------ monitors
  int  bad_en_low = 0, bad_inj_lost = 0;
  bit  standby_test = 1'b0;
  always @(negedge en) if (!standby_test) bad_en_low++;
  always @(posedge inj) if (ref_lost) bad_inj_lost++;
  always @(posedge ref_lost) #0.01 if (inj) bad_inj_lost++;

  task automatic tick(input int n = 1);
    repeat (n) @(negedge ref_clk);
  endtask

  task automatic wait_state(input logic [3:0] s, input int max_cycles, output int cycles);
    cycles = 0;
    while (state != s && cycles < max_cycles) begin @(posedge ref_clk); #0.1; cycles++; end
  endtask

  function automatic bit known_outputs();
    return (^{dac, band, en, run, inj, cnt_rstb, n0, n1, lock, ref_lost, cal_fail, state, rdata}) !== 1'bx;
  endfunction

  task automatic do_reset();
    rst_n = 1'b0;
    tick(3);
    rst_n = 1'b1;              // released between edges
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk); we = 1'b1; addr = a; wdata = d;
    @(negedge ref_clk); we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] d);
    @(negedge ref_clk); addr = a;
    @(negedge ref_clk); d = rdata;
  endtask

  // cold start: from the release of reset to lock, with the order of its steps checked
  task automatic cold_start(input int n, output int cycles);
    int  e_rel, e_run1, e_search_end, e_run2, e_inj_req, e_track, e_lock, c, b_prev, b_max, n_down;
    logic [4:0] code_start;
    bit  order_ok, band_ok;
    real t_inj;
    nmul = n;
    strap_nsel = 2'(n - 8);
    do_reset();
    e_rel = n_ref;                       // REF edges before the release
    // run rises SETTLE + 1 edges after the REF domain leaves reset (two edges after rst_n)
    c = 0;
    // (the sequencer's run request, dut.run_q, changes on REF's rising edge; the pin follows it on the falling edge)
    while (!dut.run_q && c < 100) begin @(posedge ref_clk); #0.1; c++; end
    e_run1 = n_ref;
    check(e_run1 - e_rel == 2 + 24 + 1, $sformatf("N=%0d: run rises 27 edges after the release (%0d)", n, e_run1 - e_rel));
    check(!run, $sformatf("N=%0d: the run pin still low at the rising edge of the request", n));
    @(posedge run);
    check(!ref_clk, $sformatf("N=%0d: the run pin rises on REF's falling edge", n));
    @(posedge ref_clk); #0.1;
    check(state == 4'd1 && en, $sformatf("N=%0d: band search with en = 1", n));
    // the search: band 0 at code 0, steps upward
    b_prev = 0; b_max = 0; band_ok = 1'b1; n_down = 0;
    while (state == 4'd1 && n_ref - e_run1 < 5000) begin
      @(posedge ref_clk); #0.1;
      if (state == 4'd1) begin
        if (int'(band) < b_prev) n_down++;      // the choice itself: the last band tried minus one
        if (int'(band) < b_prev - 1 || n_down > 1) band_ok = 1'b0;
        if (dut.u_search.busy && !dut.u_search.coding && dac != 5'd0 && !(band == 5'd31 && dac == 5'd31)) band_ok = 1'b0;
        if (!dut.run_q) band_ok = 1'b0;
        b_prev = band;
        if (band > b_max) b_max = band;
      end
    end
    e_search_end = n_ref;
    check(band_ok, $sformatf("N=%0d: the search steps upward at code 0 (then searches the code) with the ring running", n));
    // the start code from the code search: the first code at or over the target, within the count's 1/128
    check(state == 4'd2 && !dut.run_q && int'(band) == b_max - 1 &&
          ring_mhz(band, dac) / (nmul * 100.0) >= 1.0 - 1.0 / 128 &&
          (dac == 5'd0 || ring_mhz(band, dac - 1) / (nmul * 100.0) < 1.0 + 1.0 / 128),
          $sformatf("N=%0d: DACSET: ring stopped, start code %0d (lock code %.1f), band %0d (the last tried minus one)",
                    n, dac, lock_code(band), band));
    code_start = dac;
    check(lock_code(band) > 2.0 && lock_code(band) < 29.0,
          $sformatf("N=%0d: the chosen band holds the target (lock code %.1f)", n, lock_code(band)));
    c = 0;
    while (!dut.run_q && c < 100) begin @(posedge ref_clk); #0.1; c++; end
    e_run2 = n_ref;
    check(e_run2 - e_search_end == 32, $sformatf("N=%0d: 32 cycles of DAC settling (%0d)", n, e_run2 - e_search_end));
    @(posedge ref_clk); #0.1;
    e_inj_req = n_ref;
    check(!inj && state == 4'd4, $sformatf("N=%0d: injection requested the edge after run", n));
    @(posedge inj); t_inj = $realtime;
    check(t_inj - t_last_fall < 1.0 && !ref_clk, $sformatf("N=%0d: INJ rises on REF's falling edge", n));
    // acquisition: the DAC on the start code plus BOOST (2) from the edge after the request; the loop closes
    // after a run of 4 early samples (from k + LOOP_DELAY) and 4 cycles more; the first integrator update
    // comes at the close: the accumulator leaves its preset there
    @(posedge ref_clk); #0.1;
    check(dac == code_start + 5'd2, $sformatf("N=%0d: acquisition code %0d (start code + 2)", n, dac));
    while (dut.u_integrator.acc == {code_start, 8'h80} && n_ref - e_inj_req < 200) begin @(posedge ref_clk); #0.1; end
    check(n_ref - e_inj_req >= LOOP_DELAY + 8 && n_ref - e_inj_req <= LOOP_DELAY + 96 + 4,
          $sformatf("N=%0d: first integrator update %0d edges after the request (acquisition)", n, n_ref - e_inj_req));
    while (!lock && n_ref - e_rel < 3000) begin @(posedge ref_clk); #0.1; end
    e_lock = n_ref;
    check(lock && state == 4'd5, $sformatf("N=%0d: lock in TRACK", n));
    cycles = e_lock - e_rel;
    $display("cold start N=%0d: band %0d (lock code %.1f); REF cycles from the release: run %0d, search %0d, DAC settle 32, inj %0d, lock %0d (%.2f us)",
             n, band, lock_code(band), e_run1 - e_rel, e_search_end - e_run1, e_inj_req - e_rel, cycles,
             cycles * T_REF / 1000.0);
    check(cycles < 2000, $sformatf("N=%0d: cold start within 2000 REF cycles (20 us): %0d", n, cycles));
  endtask

  int  cyc, c2, e0, e_inj_off, e_run_off, e_en_off, e_rel_sb, e_en_on, e_run_on, e_lock2, hold_bad, hold_n;
  logic [4:0] dac_held, band_held;
  bit  held_ok;
  real t_lost, lat;
  logic [7:0] rd;

  initial begin
    // ---------------- reset: every output defined, the reset values
    #0.5 rst_n = 1'b0;
    #0.5;
    check(known_outputs(), "reset: no X or Z on any output");
    check(en && !run && !inj && !cnt_rstb && dac == 5'd0 && band == 5'd0 && n1 && !n0 && !lock &&
          !ref_lost && !cal_fail && state == 4'd0,
          "reset (auto mode): en = 1, run = inj = cnt_rstb = 0, codes 0, N = 10 from the strap, flags 0");
    tick(2);

    // ---------------- cold start with band search, N = 8, 9, 10
    cold_start(8, cyc);
    cold_start(9, cyc);
    cold_start(10, cyc);
    check(known_outputs(), "no X after the cold starts");

    // ---------------- registers
    reg_read(4'h8, rd);
    check(rd[0] == 1'b1 && rd[4] == 1'b1 && rd[5] == 1'b1, $sformatf("STATUS: lock, loop closed, step final (%h)", rd));
    reg_read(4'h9, rd);
    check(rd[4:0] == band, "BAND reads the band code");
    reg_read(4'h0, rd);
    check(rd == 8'h02, $sformatf("CTRL reads the straps nsel = 2, manual = 0 (%h)", rd));
    reg_read(4'h1, rd);
    check(rd == 8'h52, $sformatf("GAIN resets to gain_final 2, wake_shift 5 (%h)", rd));
    reg_write(4'h1, 8'h43);
    reg_read(4'h1, rd);
    check(rd == 8'h43, "GAIN written and read back");
    reg_write(4'h1, 8'h53);
    reg_read(4'h5, rd);
    check(rd == 8'h90, $sformatf("ACODE resets to code 16, code search on, boost 2 (%h)", rd));

    // ---------------- standby through the pin: the order of entry, then wake
    standby_test = 1'b1;
    band_held = band;
    @(negedge ref_clk); standby_req = 1'b1;
    e0 = n_ref;
    @(negedge inj); e_inj_off = n_ref; dac_held = dac;
    check(run && en, "standby: INJ falls first (run and en still 1)");
    @(negedge dut.run_q); e_run_off = n_ref;
    check(en && !inj, "standby: then RUN falls (en still 1)");
    @(negedge en); e_en_off = n_ref;
    check(!dut.run_q && !run && !inj && state == 4'd9, "standby: then EN falls; STANDBY");
    check(e_run_off == e_inj_off + 1 && e_en_off == e_run_off + 1,
          $sformatf("standby: one REF cycle apart (inj %0d, run %0d, en %0d edges after the request)",
                    e_inj_off - e0, e_run_off - e0, e_en_off - e0));
    held_ok = 1'b1;
    repeat (200) begin
      @(posedge ref_clk); #0.1;
      if (dac != dac_held || band != band_held || run || inj || en) held_ok = 1'b0;
    end
    check(held_ok, $sformatf("standby: codes held (dac %0d, band %0d), ring, injection, bias off", dac_held, band_held));
    // wake
    @(negedge ref_clk); standby_req = 1'b0;
    e_rel_sb = n_ref;
    @(posedge en); e_en_on = n_ref;
    check(!run && !inj, "wake: EN first");
    held_ok = 1'b1;
    while (!dut.run_q) begin @(posedge ref_clk); #0.1; if (dac != dac_held || band != band_held) held_ok = 1'b0; end
    e_run_on = n_ref;
    check(e_run_on - e_en_on == 24 + 1, $sformatf("wake: RUN the settle count after EN (%0d edges)", e_run_on - e_en_on));
    while (!inj) begin @(posedge ref_clk or negedge ref_clk); #0.1; if (dac != dac_held || band != band_held) held_ok = 1'b0; end
    check(!ref_clk && n_ref == e_run_on + 1, "wake: INJ on the falling edge after the request, one edge after RUN");
    // acquisition: the retained code plus 2 until the capture, then the retained code until the loop closes; a
    // warm close counts no early sample into the capture run for the first ACQ_HOLD = 5 samples (the boost's way
    // through the DAC's filter: ACQ_LAG = 6 cycles from the boost at the pins to the first counted sample)
    hold_bad = 0; hold_n = 0;
    while (!dut.loop_on) begin
      @(posedge ref_clk); #0.1;
      if (!dut.loop_on && (band != band_held || (dac != dac_held && dac != dac_held + 5'd2))) held_ok = 1'b0;
      if (dut.acq_hold && dut.loop_ready) begin hold_n++; if (dut.acq_run != 0 || dut.acq_cap) hold_bad++; end
    end
    check(held_ok, "wake: open loop on the retained codes (plus the acquisition's boost) until the loop closes");
    check(hold_n == 5 && hold_bad == 0,
          $sformatf("wake: the capture run holds off for 5 samples (%0d, %0d counted)", hold_n, hold_bad));
    @(posedge ref_clk); #0.1;
    check(n_ref - (e_run_on + 1) >= LOOP_DELAY + 5 + 8 && state == 4'd5,
          $sformatf("wake: the first integrator update after the acquisition and its hold (%0d edges after the request)",
                    n_ref - e_run_on - 1));
    while (!lock && n_ref - e_rel_sb < 2000) begin @(posedge ref_clk); #0.1; end
    check(lock, "wake: lock again");
    $display("wake: REF cycles from the release: en %0d, run %0d, inj %0d, lock %0d (%.2f us)",
             e_en_on - e_rel_sb, e_run_on - e_rel_sb, e_run_on + 1 - e_rel_sb, n_ref - e_rel_sb,
             (n_ref - e_rel_sb) * T_REF / 1000.0);
    check((n_ref - e_rel_sb) < 100, $sformatf("wake: within 1 us (%0d cycles)", n_ref - e_rel_sb));
    // standby through the register, and back
    reg_write(4'h0, 8'h0A);             // nsel 2, standby
    wait_state(4'd9, 20, c2);
    check(state == 4'd9 && !en, "standby through CTRL.standby");
    reg_write(4'h0, 8'h02);
    wait_state(4'd5, 100, c2);
    check(state == 4'd5, "wake through CTRL.standby");
    standby_test = 1'b0;
    while (!lock) begin @(posedge ref_clk); #0.1; end

    // ---------------- reference loss: REF stops high (after a rising edge), then low
    for (int stop_low = 0; stop_low < 2; stop_low++) begin
      tick(100);
      check(lock && state == 4'd5, "before the loss: locked");
      band_held = band;
      if (stop_low) @(negedge ref_clk); else @(posedge ref_clk);
      #0.3 ref_on = 1'b0;
      @(posedge ref_lost); t_lost = $realtime;
      lat = (t_lost - (stop_low ? t_last_fall : t_last_rise)) / T_REF;
      $display("reference loss (REF stopped %s): ref_lost %.2f reference periods after the last edge",
               stop_low ? "low" : "high", lat);
      check(lat <= 4.0, $sformatf("ref_lost within 4 reference periods (%.2f)", lat));
      #0.05;
      check(!inj && !lock, "ref_lost: INJ and lock fall with it");
      dac_held = dac;
      held_ok = 1'b1;
      repeat (2000) begin #1; if (dac != dac_held || band != band_held || inj) held_ok = 1'b0; end
      check(held_ok, $sformatf("holdover: DAC %0d and band %0d held static, INJ = 0, over 2 us", dac_held, band_held));
      check(dac_held == dut.acc_round || dac_held == dut.hold_code, "holdover: the held code is the integrator rounded");
      // REF returns
      ref_on = 1'b1;
      e0 = n_ref;
      wait_state(4'd6, 20, c2);
      check(state == 4'd6, "REF back: HOLD");
      while (ref_lost && n_ref - e0 < 50) begin @(posedge ref_clk); #0.1; end
      check(!ref_lost, $sformatf("REF back: ref_lost clears (%0d REF cycles)", n_ref - e0));
      e_run_on = n_ref - e0;
      @(posedge inj);
      e_inj_off = n_ref - e0;
      wait_state(4'd5, 50, c2);
      check(state == 4'd5, "REF back: the loop re-closes");
      e_en_on = n_ref - e0;
      while (!lock && n_ref - e0 < 2000) begin @(posedge ref_clk); #0.1; end
      check(lock, "REF back: lock again");
      $display("reference return: REF cycles from REF's first edge: ref_lost clear %0d, INJ %0d, loop closed %0d, lock %0d",
               e_run_on, e_inj_off, e_en_on, n_ref - e0);
    end
    check(bad_inj_lost == 0, $sformatf("INJ never high while ref_lost (%0d)", bad_inj_lost));
    check(bad_en_low == 0, "EN never fell outside standby");

    // ---------------- failed calibrations, then recalibration
    f0 = 1000.0;                           // band 0 too fast for N = 8
    cold_start_fail(8);
    f0 = 150.0;                            // band 31 too slow for N = 10
    cold_start_fail(10);
    f0 = 600.0;
    reg_write(4'h0, 8'h12);                // nsel 2, recal
    wait_state(4'd5, 3000, c2);
    while (!lock && c2 < 3000) begin @(posedge ref_clk); #0.1; c2++; end
    check(lock && !cal_fail, "CTRL.recal after a failed calibration: lock");

    // ---------------- manual mode from the straps
    strap_manual = 1'b1; strap_band = 5'd12; strap_code = 5'd17; strap_settle = 8'd2; strap_nsel = 2'd1;
    nmul = 9;
    rst_n = 1'b0;
    #0.5;
    check(known_outputs() && dac == 5'd17 && band == 5'd12 && n0 && !n1 && en && !run,
          "manual mode in reset: DAC and band from the straps, N = 9");
    tick(3);
    rst_n = 1'b1;
    e0 = n_ref;
    c2 = 0;
    while (!dut.run_q && c2 < 50) begin @(posedge ref_clk); #0.1; c2++; end
    check(n_ref - e0 == 2 + 2 + 1 && state == 4'd3, $sformatf("manual: run 5 edges after the release, no search (%0d)", n_ref - e0));
    wait_state(4'd5, 20, c2);
    check(band == 5'd12, "manual: the strap band kept");
    while (!lock && c2 < 2000) begin @(posedge ref_clk); #0.1; c2++; end
    check(lock, "manual: lock");

    // ---------------- the kick (test input): one REF cycle of the modulator's code plus KICK.amount
    reg_read(4'h6, rd);
    check(rd == 8'd4, $sformatf("KICK resets to 4 (%0d)", rd));
    kick_test(4);
    reg_write(4'h6, 8'd31);
    reg_read(4'h6, rd);
    check(rd == 8'd31, "KICK written and read back");
    kick_test(31);                       // saturates at 31
    reg_write(4'h6, 8'd4);
    // a kick while the loop is open does nothing: in standby the DAC holds its code
    reg_write(4'h0, 8'h0D);              // nsel 1, manual (as the straps), standby
    standby_test = 1'b1;
    wait_state(4'd9, 20, c2);
    dac_held = dac;
    held_ok = (state == 4'd9);
    @(negedge ref_clk); kick = 1'b1;
    repeat (6) begin @(posedge ref_clk); #0.1; if (dac != dac_held) held_ok = 1'b0; end
    kick = 1'b0;
    check(held_ok, $sformatf("kick in standby (loop open): the DAC holds code %0d (%0d, state %0d)", dac_held, dac, state));
    reg_write(4'h0, 8'h05);              // nsel 1, manual, release
    wait_state(4'd5, 100, c2);
    standby_test = 1'b0;
    check(state == 4'd5, "after standby: TRACK again");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_ctrl: %0d failed", n_fail);
    $finish;
  end

  // kick: raised at a falling REF edge and held for 8 cycles; exactly one REF cycle, from the second
  // rising edge on, has the DAC at the delta-sigma's code (the output register's) plus `amount` (saturating at 31)
  task automatic kick_test(input int amount);
    int e_rise, n_kicked, at, c;
    bit value_ok, mid_ok;
    logic [4:0] want;
    while (!(state == 4'd5 && dut.loop_on)) begin @(posedge ref_clk); #0.1; end
    @(negedge ref_clk); kick = 1'b1; e_rise = n_ref;
    n_kicked = 0; at = -1; value_ok = 1'b1; mid_ok = 1'b1;
    for (c = 0; c < 8; c++) begin
      @(posedge ref_clk); #0.1;
      want = (int'(dut.dac_q) + amount > 31) ? 5'd31 : 5'(int'(dut.dac_q) + amount);
      if (dac != dut.dac_q) begin
        n_kicked++;
        at = n_ref - e_rise;
        if (dac != want) value_ok = 1'b0;
        @(negedge ref_clk);
        if (dac != want) mid_ok = 1'b0;     // steady through the cycle
      end
    end
    kick = 1'b0;
    check(n_kicked == 1 && at == 2, $sformatf("kick %0d: one kicked REF cycle (%0d), at the second rising edge (%0d)",
          amount, n_kicked, at));
    check(value_ok && mid_ok, $sformatf("kick %0d: the DAC at the modulator's code plus %0d, saturating at 31", amount, amount));
    tick(4);
  endtask

  task automatic cold_start_fail(input int n);
    int c;
    nmul = n;
    strap_nsel = 2'(n - 8);
    do_reset();
    c = 0;
    while (state != 4'd11 && c < 5000) begin
      @(posedge ref_clk); #0.1; c++;
    end
    check(state == 4'd11 && cal_fail && !dut.run_q && !inj && en,
          $sformatf("N=%0d, f0 %.0f MHz: cal_fail, ring stopped, injection off (%0d cycles)", n, f0, c));
    reg_read(4'h8, rd);
    check(rd[2] == 1'b1, "STATUS.cal_fail");
  endtask

endmodule
