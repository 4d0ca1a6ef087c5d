// tb_units: self-checking Icarus test of the logic's small modules: mdll_sync, mdll_rst_sync,
// mdll_graycnt, mdll_lockdet (hysteresis, the DIV count, the code range, a limit cycle of three blocks, the
// count's reach on DIVs that slip at 14 rates),
// mdll_watchdog (timing in reference periods, no false flag, the acknowledged clear), mdll_bandsearch
// (its band decision and its DAC code search on made-up DIV clocks) and mdll_winwatch (two misses in a row, a
// single miss ignored, the restart count and its give-up).
//   iverilog -g2012 -Wall -Wno-timescale -o build/rtl_tests/tb_units tests/rtl/tb_units.sv rtl/mdll_*.sv
//   vvp -n build/rtl_tests/tb_units
// Prints "N passed, M failed" and ends with $fatal on any failure; also prints the watchdog's flag
// times, the lock detector's reach (cycles flagged at each slip rate) and the band search's cycle counts it
// measured.
`timescale 1ns / 1ps
module tb_units;
  int n_pass = 0, n_fail = 0;

  task automatic check(input bit cond, input string what);
    if (cond) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  // the logic's latencies that the timings below carry: the binary count's register after the synchroniser
  // (mdll_ctrl's div_cnt, here ld_count and bs_count), the band search's registered decision, the lock detector's decision one
  // cycle after the block's end
  localparam int CNT_LAT = 1, BS_DEC_LAT = 1, LD_DEC_LAT = 1;

  // ------------------------------------------------------------------ REF: 100 MHz, stoppable
  localparam real T_REF = 10.0;
  logic ref_clk = 1'b0;
  bit   ref_on = 1'b1;
  real  t_ref_last_rise = 0.0, t_ref_last_fall = 0.0;
  initial forever begin
    #(T_REF / 2);
    if (ref_on) begin
      ref_clk = ~ref_clk;
      if (ref_clk) t_ref_last_rise = $realtime; else t_ref_last_fall = $realtime;
    end
  end
  logic rst_n = 1'b1;
  initial #0.5 rst_n = 1'b0;

  // ------------------------------------------------------------------ mdll_sync, mdll_rst_sync
  logic s_d = 1'b0, s_q;
  mdll_sync #(.W(1)) u_sync (.clk(ref_clk), .rst_n(rst_n), .d(s_d), .q(s_q));
  logic rs_arst_n = 1'b1, rs_q;
  mdll_rst_sync u_rsync (.clk(ref_clk), .arst_n(rs_arst_n), .rst_n(rs_q));

  // ------------------------------------------------------------------ mdll_graycnt
  logic       g_clk = 1'b0;
  logic [9:0] g_gray;
  mdll_graycnt #(.W(10)) u_gray (.clk(g_clk), .rst_n(rst_n), .gray(g_gray));

  // ------------------------------------------------------------------ mdll_lockdet
  logic ld_en = 1'b0, ld_early = 1'b0, ld_final = 1'b0, ld_lock;
  logic ld_div = 1'b0;
  logic [9:0] ld_gray, ld_gray_s, ld_count;
  bit   ld_slip = 1'b0;          // DIV free-running at ld_ratio x REF's period (a ring that slips), else locked to REF
  real  ld_ratio = 1.03;         // DIV's period over REF's while ld_slip (1.03: 3% slow)
  mdll_graycnt #(.W(10)) u_ld_cnt (.clk(ld_div), .rst_n(rst_n), .gray(ld_gray));
  mdll_sync #(.W(10)) u_ld_sync (.clk(ref_clk), .rst_n(rst_n), .d(ld_gray), .q(ld_gray_s));
  // the synchronised gray count to binary in a register, as mdll_ctrl does it (div_cnt)
  logic [9:0] ld_bin;
  for (genvar i = 0; i < 10; i++) begin : g_ld_bin
    assign ld_bin[i] = ^ld_gray_s[9:i];
  end
  always_ff @(posedge ref_clk or negedge rst_n) ld_count <= !rst_n ? 10'd0 : ld_bin;
  mdll_lockdet u_ld (.clk(ref_clk), .rst_n(rst_n), .en(ld_en), .count_en(ld_en), .early(ld_early), .at_final(ld_final),
                     .count(ld_count), .lock(ld_lock));
  // DIV for the lock detector: rising 0.6 T after each REF rising edge (injection-locked), or period 10.3 ns
  initial forever begin
    if (!ld_slip) begin
      @(posedge ref_clk);
      #(0.6 * T_REF) ld_div = 1'b1;
      #(0.2 * T_REF) ld_div = 1'b0;
    end else begin
      #(ld_ratio * T_REF / 2) ld_div = ~ld_div;
    end
  end

  // ------------------------------------------------------------------ mdll_watchdog with its REF toggles
  logic [3:0] cnt_r, cnt_f;
  mdll_graycnt #(.W(4), .NEG(1'b0)) u_cnt_r (.clk(ref_clk), .rst_n(rst_n), .gray(cnt_r));
  mdll_graycnt #(.W(4), .NEG(1'b1)) u_cnt_f (.clk(ref_clk), .rst_n(rst_n), .gray(cnt_f));
  logic wd_div = 1'b0, wd_rst_n = 1'b1, wd_tight = 1'b1, wd_ack = 1'b0, wd_lost, wd_armed;
  mdll_watchdog u_wd (.clk(wd_div), .rst_n(wd_rst_n), .cnt_r(cnt_r), .cnt_f(cnt_f), .tight(wd_tight),
                      .ack(wd_ack), .lost(wd_lost), .armed(wd_armed));
  // DIV for the watchdog: period wd_T, its rising edges at wd_phase after REF's rising edges while
  // wd_locked (the ring injection-locked), else free-running
  real wd_T = 10.0;
  bit  wd_run = 1'b0;
  initial forever begin
    if (!wd_run) wait (wd_run);
    else begin #(wd_T / 2) wd_div = ~wd_div; end
  end

  // ------------------------------------------------------------------ mdll_bandsearch on a made-up ring
  logic       bs_div = 1'b0, bs_start = 1'b0, bs_restart = 1'b0, bs_cs = 1'b0, bs_coding;
  logic [9:0] bs_gray, bs_gray_s, bs_count;
  logic [4:0] bs_band, bs_code;
  logic       bs_busy, bs_done, bs_fail;
  mdll_graycnt #(.W(10)) u_bs_cnt (.clk(bs_div), .rst_n(rst_n), .gray(bs_gray));
  mdll_sync #(.W(10)) u_bs_sync (.clk(ref_clk), .rst_n(rst_n), .d(bs_gray), .q(bs_gray_s));
  logic [9:0] bs_bin;        // as ld_bin
  for (genvar i = 0; i < 10; i++) begin : g_bs_bin
    assign bs_bin[i] = ^bs_gray_s[9:i];
  end
  always_ff @(posedge ref_clk or negedge rst_n) bs_count <= !rst_n ? 10'd0 : bs_bin;
  mdll_bandsearch #(.CNT_LAT(CNT_LAT)) u_bs (.clk(ref_clk), .rst_n(rst_n), .start(bs_start), .restart(bs_restart),
                        .code_search(bs_cs), .count(bs_count), .band(bs_band), .code(bs_code),
                        .busy(bs_busy), .coding(bs_coding), .done(bs_done), .fail(bs_fail));
  // ring model: f(k, code) = f0 * step^k * (1 + span * code / 31); rho = f / (N f_REF)
  real bs_f0 = 600.0, bs_step = 1.03, bs_span = 0.085, bs_target = 1000.0;
  function automatic real ring_mhz(input int k, input int code);
    return bs_f0 * (bs_step ** k) * (1.0 + bs_span * code / 31.0);
  endfunction
  initial forever begin
    #(T_REF * bs_target / ring_mhz(bs_band, bs_code) / 2.0) bs_div = ~bs_div;
  end

  // ------------------------------------------------------------------ mdll_winwatch
  logic ww_en = 1'b0, ww_hit = 1'b1, ww_closed = 1'b0, ww_lost, ww_give_up;
  mdll_winwatch u_ww (.clk(ref_clk), .rst_n(rst_n), .en(ww_en), .hit(ww_hit), .closed(ww_closed), .lost(ww_lost),
                      .give_up(ww_give_up));

  // ------------------------------------------------------------------ helpers
  task automatic tick(input int n = 1);
    repeat (n) @(negedge ref_clk);
  endtask

  // one mdll_winwatch sample: hit set after a falling edge, lost and give_up read as the next rising edge takes them
  task automatic ww_sample(input bit h, output bit l, output bit g);
    ww_hit = h;
    #0.1 l = ww_lost;
    g = ww_give_up;
    tick(1);
  endtask

  real wd_phases[7] = '{0.05, 0.25, 0.5, 0.56, 0.62, 0.67, 0.95};
  real wd_ratios[8] = '{0.1, 0.25, 0.5, 0.8, 0.97, 1.0, 1.03, 1.9};

  // band-search cases: name, band 0's frequency at code 0 (MHz), band step, DAC span, target (MHz)
  string bs_name[9] = '{"N=8 typical", "N=9 typical", "N=10 typical", "N=10 slow ring", "N=8 fast ring",
                        "N=10 2% steps", "band 31 (top check)", "fail low (reference under band 0)",
                        "fail high (reference over band 31)"};
  real bs_c_f0[9]     = '{600.0, 600.0, 600.0, 450.0, 760.0, 600.0, 380.0, 850.0, 200.0};
  real bs_c_step[9]   = '{1.03, 1.03, 1.03, 1.03, 1.03, 1.02, 1.03, 1.03, 1.03};
  real bs_c_span[9]   = '{0.085, 0.085, 0.085, 0.085, 0.085, 0.07, 0.085, 0.085, 0.085};
  real bs_c_target[9] = '{800.0, 900.0, 1000.0, 1000.0, 800.0, 1000.0, 1000.0, 800.0, 1000.0};

  real t_flag, lat, lat_max;
  int  k, cyc, exp_band;
  // the lock detector's reach: DIV periods over REF's (slow, then fast), and what each gave
  real ld_sweep[14] = '{1.01, 1.015, 1.017, 1.019, 1.020, 1.021, 1.022, 1.025, 1.05, 0.99, 0.979, 0.978, 0.95, 0.90};
  int  ld_flagged[14], ld_decl[14];
  bit  ld_was = 1'b0;
  int  ld_run, ld_runmax;
  real ld_slips;
  real rho0, thr;

  // expected band of the model: the highest k with rho(k, 0) < 125/128 (the decision's own margin)
  function automatic int model_band();
    int b = -1;
    for (int i = 0; i < 32; i++) if (ring_mhz(i, 0) / bs_target < 125.0 / 128.0) b = i;
    return b;
  endfunction

  task automatic run_search(output int cycles);
    @(negedge ref_clk); bs_start = 1'b1; @(negedge ref_clk); bs_start = 1'b0;
    cycles = 1;
    while (bs_busy && cycles < 10000) begin @(negedge ref_clk); cycles++; end
  endtask

  task automatic check_choice(input string name);
    int b, c;
    real lo, hi;
    run_search(c);
    b = model_band();
    if (b < 0 || (b == 31 && ring_mhz(31, 31) / bs_target < 131.0 / 128.0)) begin
      check(bs_fail && !bs_done, $sformatf("%s: fail flagged (band %0d)", name, bs_band));
      $display("band search %s: fail after %0d REF cycles", name, c);
    end else begin
      lo = bs_target / ring_mhz(bs_band, 0) - 1.0;       // bottom margin
      hi = ring_mhz(bs_band, 31) / bs_target - 1.0;      // top margin
      check(bs_done && !bs_fail && (bs_band == b || bs_band == b - 1 || bs_band == b + 1),
            $sformatf("%s: chose band %0d, model %0d", name, bs_band, b));
      check(lo > 0.015 && hi > 0.015, $sformatf("%s: margins %.2f%% %.2f%%", name, 100 * lo, 100 * hi));
      $display("band search %s: band %0d after %0d REF cycles, margins %.2f%% (bottom) %.2f%% (top)",
               name, bs_band, c, 100 * lo, 100 * hi);
    end
    check(c < 1000, $sformatf("%s: search within 1000 REF cycles (%0d)", name, c));
  endtask

  initial begin
    #1;
    tick(2);
    rst_n = 1'b1;
    tick(1);

    // ---------------- mdll_sync: two edges
    s_d = 1'b1;
    @(posedge ref_clk); #0.1 check(s_q == 1'b0, "sync: not after one edge");
    @(posedge ref_clk); #0.1 check(s_q == 1'b1, "sync: after two edges");
    // ---------------- mdll_rst_sync: asynchronous assertion, release on the second edge
    tick(3);
    #1 rs_arst_n = 1'b0; #0.1 check(rs_q == 1'b0, "rst_sync: asserts at once");
    #1 rs_arst_n = 1'b1;
    @(posedge ref_clk); #0.1 check(rs_q == 1'b0, "rst_sync: held after one edge");
    @(posedge ref_clk); #0.1 check(rs_q == 1'b1, "rst_sync: released on the second edge");

    // ---------------- mdll_graycnt: one bit a step, the count decodes
    begin : graytest
      logic [9:0] prev, bin, diff;
      int bad, ones;
      bad = 0;
      prev = g_gray;
      for (int i = 1; i <= 1100; i++) begin
        #1 g_clk = 1'b1; #1 g_clk = 1'b0;
        diff = g_gray ^ prev;
        ones = 0;
        for (int b = 0; b < 10; b++) ones += int'(diff[b]);
        if (ones != 1) bad++;
        bin[9] = g_gray[9];
        for (int b = 8; b >= 0; b--) bin[b] = bin[b+1] ^ g_gray[b];
        if (bin != 10'(i)) bad++;
        prev = g_gray;
      end
      check(bad == 0, $sformatf("graycnt: one bit per edge and the count decodes over a wrap (%0d bad)", bad));
    end

    // ---------------- mdll_lockdet (BAL 8, UNBAL 16, RANGE 16; DIV locked to REF unless ld_slip)
    tick(1);
    ld_en = 1'b1; ld_final = 1'b0;
    for (k = 0; k < 128; k++) begin ld_early = k[0]; tick(1); end
    check(!ld_lock, "lockdet: no lock while the step is not final");
    ld_final = 1'b1;
    cyc = 0;
    while (!ld_lock && cyc < 200) begin ld_early = cyc[0]; tick(1); cyc++; end
    check(ld_lock && cyc >= 32 + LD_DEC_LAT && cyc <= 48 + LD_DEC_LAT,
          $sformatf("lockdet: lock after two balanced blocks (%0d cycles)", cyc));
    // imbalance 6, 10 and 14 per block (11, 13, 15 early of 16): under UNBAL = 16: lock holds
    for (k = 0; k < 16 * 4; k++) begin ld_early = ((k % 16) < 11); tick(1); end
    check(ld_lock, "lockdet: hysteresis: imbalance 6 keeps lock");
    for (k = 0; k < 16 * 2; k++) begin ld_early = ((k % 16) < 13); tick(1); end
    check(ld_lock, "lockdet: hysteresis: imbalance 10 keeps lock");
    for (k = 0; k < 16 * 2; k++) begin ld_early = ((k % 16) < 15); tick(1); end
    check(ld_lock, "lockdet: hysteresis: imbalance 14 keeps lock");
    // a whole block of one sign (imbalance 16): lock drops at the end of the block
    for (k = 0; k < 16 * 2; k++) begin ld_early = 1'b1; tick(1); end
    check(!ld_lock, "lockdet: imbalance 16 drops lock");
    // imbalance 10 does not declare lock (needs <= 8)
    for (k = 0; k < 16 * 4; k++) begin ld_early = ((k % 16) < 13); tick(1); end
    check(!ld_lock, "lockdet: imbalance 10 does not declare lock");
    // imbalance 8 in every block but a slew inside the window: runs of 12 early then 4 late, so the walk
    // over two blocks spans 20 steps (> RANGE 16): not declared
    for (k = 0; k < 16 * 6; k++) begin ld_early = ((k % 16) < 12); tick(1); end
    check(!ld_lock, "lockdet: imbalance 8 with a code range of 20 steps does not declare lock");
    // the 48-cycle limit cycle of three blocks with imbalances 0, 6, 6 (alternating; 11 early then 5 late;
    // 5 early then 11 late): two blocks in a row at or under BAL, the range 11 steps: declared
    cyc = 0;
    while (!ld_lock && cyc < 48 * 4) begin
      case ((cyc / 16) % 3)
        0: ld_early = cyc[0];
        1: ld_early = ((cyc % 16) < 11);
        default: ld_early = ((cyc % 16) < 5);
      endcase
      tick(1); cyc++;
    end
    check(ld_lock && cyc <= 64 + LD_DEC_LAT, $sformatf("lockdet: a limit cycle of blocks 0, 6, 6 is declared (%0d cycles)", cyc));
    // balanced decisions of a ring that slips (DIV 3% slow, a count short every 34 cycles): lock drops at the
    // first short block and is not declared again
    ld_slip = 1'b1;
    cyc = 0;
    while (ld_lock && cyc < 100) begin ld_early = cyc[0]; tick(1); cyc++; end
    check(!ld_lock && cyc <= 70 + LD_DEC_LAT, $sformatf("lockdet: a slip (DIV count off) drops lock (%0d cycles)", cyc));
    for (k = 0; k < 16 * 12; k++) begin ld_early = k[0]; tick(1); if (ld_lock) break; end
    check(!ld_lock, "lockdet: balanced decisions on a slipping ring do not declare lock");
    ld_slip = 1'b0;
    // balanced again on a locked DIV: lock once the count has been exact for 48 cycles (CSPAN), then
    // en = 0 clears at once
    cyc = 0;
    while (!ld_lock && cyc < 200) begin ld_early = cyc[0]; tick(1); cyc++; end
    check(ld_lock && cyc >= 48 && cyc <= 48 + 32 + LD_DEC_LAT,
          $sformatf("lockdet: balanced again on a locked DIV: lock (%0d cycles)", cyc));
    ld_en = 1'b0; tick(1);
    check(!ld_lock, "lockdet: en = 0 clears lock");
    // the count's reach: balanced decisions at the final step on a DIV that slips (free-running at ld_ratio x
    // REF's period: one edge every 1 / |ld_ratio - 1| cycles), 1024 cycles each; the cycles in which lock is
    // flagged are counted. A ring that slips at least once in every CSPAN = 48 cycles is never flagged; one that
    // slips more rarely is flagged between its slips, and each slip drops the flag.
    for (int i = 0; i < 14; i++) begin
      ld_ratio = ld_sweep[i];
      ld_slip = 1'b1;
      ld_en = 1'b0; tick(2); ld_en = 1'b1;
      ld_flagged[i] = 0; ld_decl[i] = 0; ld_run = 0; ld_runmax = 0;
      for (k = 0; k < 1024; k++) begin
        ld_early = k[0]; tick(1);
        if (ld_lock) ld_flagged[i]++;
        if (ld_lock && !ld_was) ld_decl[i]++;
        ld_run = ld_lock ? ld_run + 1 : 0;
        if (ld_run > ld_runmax) ld_runmax = ld_run;
        ld_was = ld_lock;
      end
      ld_was = 1'b0;
      ld_slips = 1.0 / ((ld_ratio > 1.0) ? ld_ratio - 1.0 : 1.0 - ld_ratio);
      $display("lockdet reach: DIV period %.4f x REF (a slip every %.1f cycles): flagged in %0d of 1024 cycles, declared %0d times, longest flag %0d cycles",
               ld_ratio, ld_slips, ld_flagged[i], ld_decl[i], ld_runmax);
      // each slip drops a flag: none outlasts the cycles between two slips
      check(real'(ld_runmax) <= ld_slips, $sformatf("lockdet: a slip every %.1f cycles drops the flag (longest %0d)",
                                                    ld_slips, ld_runmax));
      if (1.0 / ((ld_ratio > 1.0) ? ld_ratio - 1.0 : 1.0 - ld_ratio) < 47.0)
        check(ld_flagged[i] == 0, $sformatf("lockdet: a ring that slips every %.1f cycles is never flagged",
                                           1.0 / ((ld_ratio > 1.0) ? ld_ratio - 1.0 : 1.0 - ld_ratio)));
    end
    ld_slip = 1'b0; ld_ratio = 1.03;
    ld_en = 1'b0; tick(1);

    // ---------------- mdll_watchdog: the flag's time after the last REF edge, in reference periods
    // DIV locked to REF at phase ph (DIV rising edge ph after REF's rising edge), REF stops high
    // (after a rising edge) or low (after a falling edge).
    lat_max = 0.0;
    foreach (wd_phases[i]) begin
      for (int stop_low = 0; stop_low < 2; stop_low++) begin
        wd_measure(wd_phases[i], stop_low, 10.0, lat);
        $display("watchdog: DIV phase %.2f T, REF stopped %s: flagged %.2f reference periods after the last edge",
                 wd_phases[i], stop_low ? "low " : "high", lat);
        if (wd_phases[i] >= 0.55 && wd_phases[i] <= 0.70) begin
          check(lat <= 4.0, $sformatf("watchdog: flag within 4 periods at the lock phase %.2f (%.2f)", wd_phases[i], lat));
          if (lat > lat_max) lat_max = lat;
        end
        check(lat <= 4.0 + 0.01, $sformatf("watchdog: flag within 4 DIV periods at any phase (%.2f)", lat));
      end
    end
    // holdover: DIV 3% slow (the ring free-running on frozen codes), the lock phase
    wd_measure(0.62, 0, 10.3, lat);
    $display("watchdog: DIV 3%% slow, phase 0.62 T, REF stopped high: %.2f reference periods", lat);
    check(lat <= 4.0, $sformatf("watchdog: 3%% slow DIV at the lock phase within 4 periods (%.2f)", lat));
    // no false flag with REF running: DIV from 0.5x to 1.9x REF, tight
    foreach (wd_ratios[i]) begin
      wd_free(wd_ratios[i], 1'b1, 400, k);
      check(k == 0, $sformatf("watchdog: no false flag, tight, DIV %.2f x REF (%0d)", wd_ratios[i], k));
    end
    // loose (band search): DIV at 2.5 x REF: no false flag, but a real loss is flagged
    wd_free(2.5, 1'b0, 400, k);
    check(k == 0, $sformatf("watchdog: no false flag, loose, DIV 2.5 x REF (%0d)", k));
    check(u_wd.armed, "watchdog: armed after REF was seen");
    @(posedge ref_clk); #0.2 ref_on = 1'b0;
    #(T_REF * 4);
    check(wd_lost, "watchdog: loose: a real loss is flagged");
    // clear: REF back, no ack: stays; ack: clears
    ref_on = 1'b1;
    #(T_REF * 10);
    check(wd_lost, "watchdog: no clear without the REF domain's ack");
    wd_ack = 1'b1;
    #(T_REF * 4);
    check(!wd_lost, "watchdog: clears after ack and REF seen");
    wd_ack = 1'b0;
    wd_run = 1'b0;

    // ---------------- mdll_bandsearch
    tick(2);
    check(!bs_busy && bs_band == 0 && bs_code == 0 && !bs_done && !bs_fail, "bandsearch: idle at reset");
    // N = 8, 9, 10 on a typical ring (band 0 at 600 MHz, 3% steps, 8.5% span), then a slow and a fast ring
    for (int i = 0; i < 9; i++) begin
      bs_f0 = bs_c_f0[i]; bs_step = bs_c_step[i]; bs_span = bs_c_span[i]; bs_target = bs_c_target[i];
      check_choice(bs_name[i]);
    end
    // the code search in the chosen band (code_search = 1): the start code s is the first code at or over
    // the target within the count's 1/128: rho(s) >= 1 - 1/128 and rho(s - 1) < 1 + 1/128, and its trials
    // cost at most 5 x (16 + CNT_LAT + 128 + 2 + BS_DEC_LAT) cycles more than the band search
    bs_cs = 1'b1;
    for (int i = 0; i < 7; i++) begin
      int cb, cc;
      real r_s, r_m;
      bs_f0 = bs_c_f0[i]; bs_step = bs_c_step[i]; bs_span = bs_c_span[i]; bs_target = bs_c_target[i];
      bs_cs = 1'b0;
      run_search(cb);
      bs_cs = 1'b1;
      run_search(cc);
      r_s = ring_mhz(bs_band, bs_code) / bs_target;
      r_m = (bs_code == 0) ? 0.0 : ring_mhz(bs_band, bs_code - 1) / bs_target;
      check(bs_done && !bs_fail && !bs_coding, $sformatf("codesearch %s: done", bs_name[i]));
      check(r_s >= 1.0 - 1.0 / 128 && r_m < 1.0 + 1.0 / 128,
            $sformatf("codesearch %s: code %0d at %.4f, code - 1 at %.4f", bs_name[i], bs_code, r_s, r_m));
      check(cc - cb <= 5 * (16 + CNT_LAT + 128 + 2 + BS_DEC_LAT), $sformatf("codesearch %s: %0d cycles", bs_name[i], cc - cb));
      $display("code search %s: band %0d code %0d (rho %.4f, code - 1 %.4f) after %0d REF cycles more",
               bs_name[i], bs_band, bs_code, r_s, r_m, cc - cb);
    end
    // a fail stays a fail with the code search on (no code is searched)
    bs_f0 = bs_c_f0[7]; bs_step = bs_c_step[7]; bs_span = bs_c_span[7]; bs_target = bs_c_target[7];
    run_search(cyc);
    check(bs_fail && !bs_done && bs_code == 0, "codesearch: a reference under band 0 still fails");
    bs_cs = 1'b0;
    // restart (reference loss) during a measurement: measured again, the same choice
    bs_f0 = 600.0; bs_step = 1.03; bs_span = 0.085; bs_target = 900.0;
    @(negedge ref_clk); bs_start = 1'b1; @(negedge ref_clk); bs_start = 1'b0;
    tick(40);
    bs_restart = 1'b1; tick(6); bs_restart = 1'b0;
    cyc = 0;
    while (bs_busy && cyc < 10000) begin tick(1); cyc++; end
    check(bs_done && bs_band == model_band(), $sformatf("bandsearch: restart keeps the choice (band %0d)", bs_band));

    // ---------------- mdll_winwatch (a sample's inputs set after REF's falling edge; lost and give_up read then, as
    // the sequencer takes them at the next rising edge)
    begin : winwatch
      int fired;
      bit l, g;
      ww_en = 1'b1; ww_closed = 1'b1;
      fired = 0;
      repeat (8) begin ww_sample(1'b1, l, g); fired += l; end
      check(fired == 0, "winwatch: no loss while every sample hits");
      repeat (4) begin ww_sample(1'b0, l, g); fired += l; ww_sample(1'b1, l, g); fired += l; end
      check(fired == 0, "winwatch: single misses between hits do not fire");
      // two misses in a row while the loop is closed: lost at the second, no give-up
      ww_sample(1'b0, l, g); check(!l, "winwatch: not lost at the first miss");
      ww_sample(1'b0, l, g); check(l && !g, "winwatch: lost at the second miss in a row, no give-up (closed)");
      // the loop not closed since: the next losses are the second restart and the give-up
      ww_closed = 1'b0;
      ww_sample(1'b0, l, g); check(!l, "winwatch: the run starts again after a loss");
      ww_sample(1'b0, l, g); check(l && !g, "winwatch: the second restart");
      ww_sample(1'b0, l, g); ww_sample(1'b0, l, g); check(l && g, "winwatch: the third loss without a close gives up");
      ww_sample(1'b0, l, g); ww_sample(1'b0, l, g);
      check(l && !g, "winwatch: after the give-up the restarts count from 0");
      // en = 0 clears the run of misses
      ww_sample(1'b0, l, g);
      ww_en = 1'b0; ww_sample(1'b0, l, g); check(!l, "winwatch: no loss while en = 0");
      ww_en = 1'b1; ww_sample(1'b0, l, g); check(!l, "winwatch: en = 0 cleared the run");
      ww_sample(1'b0, l, g); check(l, "winwatch: lost two misses after en returns");
      // a close clears the restart count: two restarts, then the give-up at the third loss
      ww_closed = 1'b1; ww_sample(1'b1, l, g); ww_sample(1'b1, l, g); ww_closed = 1'b0;
      fired = 0;
      repeat (4) begin ww_sample(1'b0, l, g); fired += g; end
      check(fired == 0, "winwatch: a close clears the restart count (two restarts, no give-up)");
      ww_sample(1'b0, l, g); ww_sample(1'b0, l, g); check(l && g, "winwatch: the give-up at the third loss after the close");
      ww_en = 1'b0; ww_hit = 1'b1;
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_units: %0d failed", n_fail);
    $finish;
  end

  // DIV locked to REF at phase ph, period t_div after REF stops; returns the flag's time after the last
  // REF edge in reference periods
  task automatic wd_measure(input real ph, input int stop_low, input real t_div, output real latency);
    real t_last, t_stop;
    wd_run = 1'b0; wd_rst_n = 1'b0; wd_tight = 1'b1; wd_ack = 1'b0;
    ref_on = 1'b1;
    #(T_REF * 2);
    @(posedge ref_clk);
    #0.5 wd_rst_n = 1'b1;
    // DIV locked: rising edges ph * T after REF's rising edges (period T while REF runs)
    @(posedge ref_clk);
    #(ph * T_REF);
    wd_T = T_REF;
    wd_div = 1'b1;
    wd_run = 1'b1;
    #(T_REF * 12);
    check(wd_armed === 1'b1 && wd_lost === 1'b0,
          $sformatf("watchdog: armed (%b), no flag (%b) while REF runs", wd_armed, wd_lost));
    // stop REF after the edge that is to be the last one; DIV goes on at period t_div from its phase
    if (stop_low) @(negedge ref_clk); else @(posedge ref_clk);
    #0.2 ref_on = 1'b0;
    t_last = stop_low ? t_ref_last_fall : t_ref_last_rise;
    wd_T = t_div;
    t_stop = $realtime;
    fork
      @(posedge wd_lost);
      #(T_REF * 20);
    join_any
    disable fork;
    latency = ($realtime - t_last) / T_REF;
    wd_run = 1'b0;
    ref_on = 1'b1;
  endtask

  // DIV free-running at ratio x REF with REF running; counts flags over n DIV periods
  task automatic wd_free(input real ratio, input bit tight, input int n, output int flags);
    wd_rst_n = 1'b0; wd_tight = tight; wd_ack = 1'b0; ref_on = 1'b1;
    wd_T = T_REF / ratio;
    #3.3 wd_rst_n = 1'b1;
    wd_run = 1'b1;
    flags = 0;
    repeat (n) begin
      @(posedge wd_div);
      if (wd_lost) flags++;
    end
  endtask

endmodule
