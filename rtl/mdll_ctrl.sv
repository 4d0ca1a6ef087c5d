// mdll_ctrl: logic top of the MDLL (first cut): start-up sequencer, integrator, delta-sigma to the DAC.
//
// Function
//   Sequencer (REF domain), REF rising edges counted from the first one after rst_n rises (e1):
//     reset              en = 1 (bias and DAC on from power-up); dac = preset_code, band =
//                        preset_band and n1 n0 from nsel straight from the inputs, so the core's
//                        operating point starts at the preset codes and voltages. The integrator is
//                        held at its preset {preset_code, 1/2 LSB} until the loop closes.
//     e(1+settle)        run = 1 (ring starts with a clean first edge), cnt_rstb = 1 (counter released)
//     e(2+settle) = k    inj requested; INJ = 1 at the pin from REF's falling edge after k (it gates the
//                        counter's SEL window: injection from edge k+1 on)
//     k + LOOP_DELAY     first integrator update (loop closed; preset load released one edge before)
//   Why LOOP_DELAY = 3 (first update at k+3, using the sample taken at k+2): the sampler (mdll_tspc)
//   compares REF with the ring's own feedback edge, the one an injection replaces. INJ reaches the pins
//   after edge k, so the first injection that is sure to happen is at k+1; the sample taken at k+1 still
//   measures the free-running ring since RUN, and the sample at k+2 is the first one whose ring edge
//   followed an injection (N-1 free cycles). The logic sees a sample one REF cycle after it is taken
//   (the sampler is clocked by the same REF edge), so that sample is used at k+3. LOOP_DELAY = 2 would
//   use the sample taken at k+1 (when INJ was already high, but before any sure injection).
//   band = preset_band (the band search comes later). {n1, n0} from nsel: 0 -> 00 (N = 8),
//   1 -> 01 (N = 9), 2 -> 10 (N = 10), 3 (not a valid N) -> 00 (N = 8).
//   locked_hint = 1 once the loop is closed and the integrator's step is the final step.
//   DIV domain: a 4-bit counter of DIV rising edges, saturating at 15, on div_count (status only: it
//   tells the ring and counter are running, and keeps the DIV clock pin in the netlist).
//
// Ports
//   ref_clk      REF (100 MHz), clocks everything but div_count
//   div_clk      DIV = RING/N from mdll_count, clocks div_count only
//   rst_n        active-low asynchronous reset; every output defined while low (en = 1, run = inj = 0,
//                dac, band, n1 n0 from the presets)
//   early        sampler output, 1 = ring early (too fast)
//   nsel[1:0]    N select (0, 1, 2 -> N = 8, 9, 10)
//   preset_band  band code while the band search is absent
//   preset_code  integrator's start code
//   gain_final   final integrator step exponent (step = 2^gain_final/256 LSB; the default is 3)
//   settle[3:0]  REF cycles from en to run (bias/DAC settling; 0..15)
//   dac[4:0]     DAC code: the preset until the loop closes, then the delta-sigma output (registered)
//   band[3:0]    ring band code (the preset)
//   en           bias and DAC enable
//   run          ring run (0 stops it at a fixed phase)
//   inj          injection enable (gates SEL)
//   cnt_rstb     counter reset, active low (released with run)
//   n0, n1       counter's N select
//   locked_hint  1 once the integrator's step reached its final value with the loop closed
//   div_count    DIV-domain cycle counter (status)
module mdll_ctrl #(
    parameter int LOOP_DELAY = 3   // REF edges from inj rising to the first integrator update (>= 1)
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [1:0] nsel,
    input  logic [3:0] preset_band,
    input  logic [4:0] preset_code,
    input  logic [2:0] gain_final,
    input  logic [3:0] settle,
    output logic [4:0] dac,
    output logic [3:0] band,
    output logic       en,
    output logic       run,
    output logic       inj,
    output logic       cnt_rstb,
    output logic       n0,
    output logic       n1,
    output logic       locked_hint,
    output logic [3:0] div_count
);
  // ---------------------------------------------------------------- sequencer (REF)
  logic [3:0]          settle_cnt;  // REF cycles since en rose, up to settle
  logic                loop_on;     // integrator enabled: inj delayed by LOOP_DELAY-1 cycles
  logic                inj_r;       // injection request, REF rising edge

  // INJ reaches the pin on REF's falling edge, half a reference period after the request: in lock the
  // SEL windows sit around REF's rising edges, so injection starts between windows and the first window
  // that it opens is a whole one, around the next rising edge (a request on the rising edge itself
  // would open the window that is already around that edge, part of the way through).
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) inj <= 1'b0;
    else        inj <= inj_r;
  end

  // en is the complement of a sleep register that resets to 0 (standby sets it, later): the bias and
  // DAC are on from power-up, also before the first reset edge reaches the registers, so the loop
  // starts from its preset codes and voltages.
  logic sleep;
  assign en = !sleep;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep      <= 1'b0;
      run        <= 1'b0;
      inj_r      <= 1'b0;
      settle_cnt <= 4'd0;
    end else begin
      sleep <= 1'b0;
      if (!run) begin
        if (settle_cnt >= settle) run <= 1'b1;
        else                      settle_cnt <= settle_cnt + 4'd1;
      end
      inj_r <= run;
    end
  end

  if (LOOP_DELAY == 1) begin : g_no_pipe
    assign loop_on = inj_r;
  end else begin : g_pipe
    logic [LOOP_DELAY-2:0] inj_pipe;  // inj_pipe[i] = inj delayed by i+1 REF cycles
    always_ff @(posedge ref_clk or negedge rst_n) begin
      if (!rst_n) inj_pipe <= '0;
      else begin
        inj_pipe[0] <= inj_r;
        for (int i = 1; i < LOOP_DELAY - 1; i++) inj_pipe[i] <= inj_pipe[i-1];
      end
    end
    assign loop_on = inj_pipe[LOOP_DELAY-2];
  end

  assign cnt_rstb = run;

  // ---------------------------------------------------------------- static codes
  // The preset band and the N select reach the pins as they are (no band search yet), from reset on,
  // so that the analog core's operating point at power-up already has them.
  assign band = preset_band;
  assign n0   = (nsel == 2'd1);
  assign n1   = (nsel == 2'd2);

  // ---------------------------------------------------------------- integrator and delta-sigma (REF)
  logic [12:0] acc;
  logic        at_final;

  mdll_integrator u_integrator (
      .clk        (ref_clk),
      .rst_n      (rst_n),
      .load       (!loop_on),
      .preset_code(preset_code),
      .freeze     (1'b0),
      .en         (loop_on),
      .early      (early),
      .gain_final (gain_final),
      .acc        (acc),
      /* verilator lint_off PINCONNECTEMPTY */
      .shift      (),  // step exponent: status for the register block, later
      /* verilator lint_on PINCONNECTEMPTY */
      .at_final   (at_final)
  );

  logic [4:0] dsm_code;

  mdll_dsm u_dsm (
      .clk   (ref_clk),
      .rst_n (rst_n),
      .freeze(1'b0),
      .x     (acc),
      .code  (dsm_code)
  );

  // Until the loop closes the DAC holds the preset code itself, from reset on: the DAC's filter then
  // starts settled at the preset voltage, and the modulator takes over when the integrator does.
  assign dac = loop_on ? dsm_code : preset_code;

  assign locked_hint = loop_on && at_final;

  // ---------------------------------------------------------------- DIV-domain status counter
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)                 div_count <= 4'd0;
    else if (div_count != 4'hF) div_count <= div_count + 4'd1;
  end

endmodule
