// tb_integ_dsm: self-checking Icarus test of mdll_integrator and mdll_dsm (the sequencer around them is
// tested in tb_ctrl.sv).
//   iverilog -g2012 -Wall -o build/rtl_tests/tb_integ_dsm tests/rtl/tb_integ_dsm.sv \
//       rtl/mdll_integrator.sv rtl/mdll_dsm.sv
//   vvp -n build/rtl_tests/tb_integ_dsm
// Prints "N passed, M failed" and ends with $fatal on any failure.
`timescale 1ns / 1ps
module tb_integ_dsm;
  int n_pass = 0, n_fail = 0;

  task automatic check(input bit cond, input string what);
    if (cond) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: %s (t = %0t)", what, $time);
    end
  endtask

  // ------------------------------------------------------------------ clock and stimulus
  logic clk = 1'b0;
  always #5 clk = ~clk;            // 100 MHz REF
  logic rst_n = 1'b1;
  initial #0.5 rst_n = 1'b0;      // a real falling edge for the asynchronous resets

  // integrator under test
  logic        load, freeze, en, early, regear;
  logic [2:0]  regear_shift;
  logic [4:0]  preset_code;
  logic [2:0]  gain_final;
  logic [12:0] acc, step;
  logic [2:0]  nx;
  logic [2:0]  shift;
  logic        at_final;
  mdll_integrator dut_i (.clk(clk), .rst_n(rst_n), .load(load), .preset_code(preset_code),
                         .regear(regear), .regear_shift(regear_shift), .freeze(freeze), .en(en), .early(early), .gain_final(gain_final),
                         .acc(acc), .step_o(step), .nx(nx), .shift(shift), .at_final(at_final));

  // delta-sigma on the integrator's next value (as in mdll_ctrl), its code into an output register as mdll_ctrl's
  // DAC register: code_i changes at the edge of the integrator's update
  logic [4:0] code_i, code_i_d;
  mdll_dsm dut_di (.clk(clk), .rst_n(rst_n), .freeze(1'b0), .acc(acc), .step(step), .nx(nx),
                   .ext(acc[12:8]), .code_d(code_i_d));
  always_ff @(posedge clk or negedge rst_n) code_i <= !rst_n ? 5'd0 : code_i_d;

  // the reference: the modulator as first written (a residue and a code register behind the integrator's value),
  // on the integrator's value after each edge, evaluated at that edge: the code at the pins must equal it at every
  // edge (no register between the integrator and the code)
  logic [7:0] ref_res;
  logic [4:0] ref_code;
  int         ref_bad = 0, ref_seen = 0;
  logic [2:0] nx_was;
  logic [4:0] ext_was;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_res <= 8'd0;
    else begin
      nx_was = nx;                   // the form this edge takes (before the update)
      ext_was = acc[12:8];           // the ext this bench gives: the integer part before the edge
      #0.01;                         // after the edge: acc holds its new value
      ref_code = (acc[12:8] == 5'd31) ? 5'd31 : acc[12:8] + 5'((9'(acc[7:0]) + 9'(ref_res)) >> 8);
      ref_res  = acc[7:0] + ref_res;
      // while the integrator accumulates the code is the modulator's; holding or loading it passes ext
      if (nx_was >= 3'd2 && nx_was <= 3'd5) begin
        ref_seen++;
        if (code_i !== ref_code) ref_bad++;
      end else if (code_i !== ext_was) ref_bad++;
    end
  end

  // delta-sigma driven directly (an accumulating integrator with a zero step: nx = up, step 0), its code registered
  logic [12:0] x;
  logic        dfreeze;
  logic [4:0]  code_d, code_dd;
  mdll_dsm dut_d (.clk(clk), .rst_n(rst_n), .freeze(dfreeze), .acc(x), .step(13'd0), .nx(3'd2),
                  .ext(5'd0), .code_d(code_dd));
  always_ff @(posedge clk or negedge rst_n) code_d <= !rst_n ? 5'd0 : code_dd;

  // Inputs change on the falling edge, the design samples on the rising edge.
  task automatic tick(input int n = 1);
    repeat (n) @(negedge clk);
  endtask

  function automatic bit no_x_all();
    // XOR reduction is X when any bit is X or Z ($isunknown of a long concatenation misreports in
    // this Icarus build: see docs/failures/rtl-icarus-isunknown.md)
    return (^{acc, shift, at_final, code_i, code_d}) !== 1'bx;
  endfunction

  // ------------------------------------------------------------------ tests
  int   sum, k;
  logic [12:0] prev_acc;
  int   steps[$];
  logic [12:0] xs [6] = '{13'h0340, 13'h1180, 13'h0000, 13'h0A0A, 13'h1EFF, 13'h0001};

  initial begin
    load = 0; freeze = 0; en = 0; early = 0; preset_code = 5'd16; gain_final = 3'd3;
    regear = 0; regear_shift = 3'd5;
    x = '0; dfreeze = 0;

    // --- reset: every output defined
    #1;
    check(no_x_all(), "no X on any output during reset");
    check(acc == 13'h0080 && code_i == 0 && code_d == 0, "reset values");
    tick(2);
    rst_n = 1'b1;                  // released between edges (at a falling edge)
    tick(1);
    check(no_x_all(), "no X on any output after reset");

    // --- load preset
    load = 1; tick(1); load = 0;
    check(acc == {5'd16, 8'h80}, "load presets {code, 8'h80}");
    check(shift == 3'd6 && !at_final, "gear starts at 64/256 LSB");

    // --- constant EARLY = 0: step stays 64 (no sign change), acc rises
    en = 1; early = 0;
    prev_acc = acc; tick(1);
    check(acc == prev_acc + 64, "first step is +64/256");
    prev_acc = acc; tick(1);
    check(acc == prev_acc + 64 && shift == 6, "no halving without a sign change");
    // --- EARLY alternates: the step halves on a sign change, at most every third sample (DWELL = 2),
    //     and stops at 2^gain_final
    steps.delete();
    for (k = 0; k < 8; k++) begin
      early = ~early;
      prev_acc = acc; tick(1);
      steps.push_back(early ? int'(prev_acc) - int'(acc) : int'(acc) - int'(prev_acc));
    end
    check(steps[0] == 32 && steps[1] == 32 && steps[2] == 32 && steps[3] == 16 && steps[5] == 16 &&
          steps[6] == 8 && steps[7] == 8,
          $sformatf("steps 32 32 32 16 16 16 8 8 (got %0d %0d %0d %0d %0d %0d %0d %0d)", steps[0], steps[1],
                    steps[2], steps[3], steps[4], steps[5], steps[6], steps[7]));
    check(at_final && shift == 3, "at_final at gain_final 3");
    // the same run with gain_final = 5 stops at 32
    load = 1; gain_final = 3'd5; tick(1); load = 0;
    steps.delete();
    for (k = 0; k < 6; k++) begin
      early = ~early;
      prev_acc = acc; tick(1);
      steps.push_back(early ? int'(prev_acc) - int'(acc) : int'(acc) - int'(prev_acc));
    end
    // the first sample after a load has no history: full step 64
    check(steps[0] == 64 && steps[1] == 32 && steps[2] == 32 && steps[5] == 32,
          $sformatf("gain_final 5: 64 then 32 (got %0d %0d %0d .. %0d)", steps[0], steps[1], steps[2], steps[5]));
    gain_final = 3'd3;

    // --- the end of a slew: a sign change after a run of at least 4 samples of one sign halves the step and
    //     steps back 4 of the old steps at once; a sign change after a shorter run only halves
    load = 1; gain_final = 3'd2; tick(1); load = 0;
    early = 0;
    repeat (5) tick(1);            // a slew of 5 samples at +64
    early = 1; prev_acc = acc; tick(1);
    check(int'(prev_acc) - int'(acc) == 256 && shift == 3'd5,
          $sformatf("end of a slew: back 4 x 64 = 256, gear 32 (got %0d, shift %0d)", int'(prev_acc) - int'(acc), shift));
    prev_acc = acc; tick(1);
    check(int'(prev_acc) - int'(acc) == 32, "after the step-back: the halved step 32");
    early = 0; prev_acc = acc; tick(1);   // run of 2 (early = 1 twice) and the dwell: no halving, no step-back
    check(int'(acc) - int'(prev_acc) == 32 && shift == 3'd5, "a sign change inside the dwell: step 32, gear kept");
    repeat (4) tick(1);            // a run of 5 samples at +32
    early = 1; prev_acc = acc; tick(1);
    check(int'(prev_acc) - int'(acc) == 128 && shift == 3'd4, "end of the second slew: back 4 x 32 = 128, gear 16");
    early = 0; tick(3); early = 1; prev_acc = acc; tick(1);   // a run of 3 only, dwell over: halve, no step-back
    check(int'(prev_acc) - int'(acc) == 8 && shift == 3'd3, "a run of 3 then a sign change: halved to 8, no step-back");
    // at the final step a run's end only keeps the step (no halving, so no step-back)
    early = 1; tick(3); repeat (6) begin early = ~early; tick(1); end
    early = 0; repeat (6) tick(1); early = 1; prev_acc = acc; tick(1);
    check(at_final && shift == 3'd2 && int'(prev_acc) - int'(acc) == 4, "at the final step: a run's end steps 4, no step-back");
    gain_final = 3'd3;

    // --- freeze holds
    freeze = 1; prev_acc = acc; early = ~early; tick(3);
    check(acc == prev_acc, "freeze holds the accumulator");
    freeze = 0;

    // --- regear: the gear goes to regear_shift, the accumulator holds, the history is cleared
    regear = 1; regear_shift = 3'd5; prev_acc = acc; early = ~early; tick(2);
    check(acc == prev_acc && shift == 3'd5 && !at_final, "regear sets shift 5 and holds acc");
    regear = 0; early = 0;
    prev_acc = acc; tick(1);
    check(acc == prev_acc + 32, "after regear: step 32/256 (no history, no halving)");
    early = 1; prev_acc = acc; tick(1);
    check(int'(prev_acc) - int'(acc) == 16, "after regear: a sign change halves to 16/256");
    regear = 1; regear_shift = 3'd1; tick(1); regear = 0;
    check(shift == 3'd3 && at_final, "regear below gain_final: the effective step is the final one");

    // --- saturation at all-ones and 31
    load = 1; preset_code = 5'd30; tick(1); load = 0;
    early = 0; tick(20);           // 30.5 + 20 x 1/4 > 31.99
    check(acc == 13'h1FFF, "saturates at all-ones");
    tick(2);
    check(code_i == 5'd31, "delta-sigma output 31 at the top");
    // --- saturation at 0
    load = 1; preset_code = 5'd1; tick(1); load = 0;
    early = 1; tick(12);           // 1.5 - 12 x 1/4 < 0
    check(acc == 13'd0, "saturates at 0");
    tick(2);
    check(code_i == 5'd0, "delta-sigma output 0 at the bottom");
    en = 0;

    // --- delta-sigma mean over 256 cycles equals x within 1/256 LSB: |sum - x| <= 1 (x in 1/256 LSB)
    // 3.25, 17.5, 0, 10 + 10/256, 30 + 255/256, 1/256
    for (int i = 0; i < 6; i++) begin
      x = xs[i];
      tick(2);                     // let the registered output follow
      sum = 0;
      for (k = 0; k < 256; k++) begin
        tick(1);
        sum += code_d;
      end
      check((sum - int'(x)) <= 1 && (int'(x) - sum) <= 1,
            $sformatf("mean of code for x = %0d/256: sum %0d over 256 cycles", x, sum));
    end
    // the dither: x = 3.25 toggles between 3 and 4 only
    x = 13'h0340; tick(2);
    k = 1;
    repeat (16) begin tick(1); if (code_d != 3 && code_d != 4) k = 0; end
    check(k == 1, "3.25 gives codes 3 and 4 only");
    // saturation of the output: x = 31.5 gives 31 always
    x = 13'h1F80; tick(2);
    k = 1;
    repeat (16) begin tick(1); if (code_d != 31) k = 0; end
    check(k == 1, "31.5 gives 31 (no wrap to 0)");
    // freeze of the delta-sigma
    x = 13'h0A80; tick(3); dfreeze = 1; tick(1); k = code_d; tick(4);
    check(code_d == k, "delta-sigma freeze holds the code");
    dfreeze = 0;

    // the code followed the integrator's value at the same edge all along (the reference above)
    check(ref_seen > 80 && ref_bad == 0,
          $sformatf("the code is the modulator of the integrator's value at the same edge (%0d differ; %0d accumulating edges)", ref_bad,
                    ref_seen));

    check(no_x_all(), "no X at the end");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_integ_dsm: %0d failed", n_fail);
    $finish;
  end
endmodule
