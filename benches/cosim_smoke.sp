* cosim_smoke: mdll_ctrl (Verilator, through d_cosim) between kit cells, a smoke test of the wrapper.
*
* Build the library, then run the deck from build/cosim (the library path below is relative to it):
*   mkdir -p build/cosim && cd build/cosim && ngspice vlnggen ../../rtl/mdll_wrap.v \
*       ../../rtl/mdll_integrator.sv ../../rtl/mdll_dsm.sv ../../rtl/mdll_ctrl.sv
*   cd build/cosim && ngspice -b ../../benches/cosim_smoke.sp
* (The signed-off decks load it as simulation="$ROOT/build/cosim/mdll_wrap.so" instead.)
*
* Stimulus: REF 100 MHz (50 ps edges, through a kit inv_2; rising edges at 5 ns + k 10 ns);
* DIV a stand-in 100 MHz square wave; rst_n rises at 22 ns; nsel = 1 (N = 9), preset_band = 9,
* preset_code = 12 from DC levels; EARLY = 0 until 150 ns, then a 40 ns square wave starting high.
* Expected (settle = 2, LOOP_DELAY = 3, gain_final = 3, DWELL = 2): en high from t = 0 (the logic holds the
* bias and DAC on from power-up; its pin comes through an inverter from en_n), run and cnt_rstb at 45 ns, inj
* at 55 ns, first integrator update at 85 ns; 7 updates of +1/4 LSB to 14.25 LSB at 145 ns; then the step
* halves on a sign change, at most every third sample (1/8, 1/16, 1/32 LSB), and locked_hint rises at
* 235 ns. Last run: t_run 45.15 ns, t_inj 55.15 ns, t_lock 235.1 ns, mean code 305-405 ns 14.20.
* Printed: the edge times, n1 n0, band, the DAC code at a few instants, its mean over whole REF cycles.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.temp 27

vvdd vdd 0 1.8
vhi  hi  0 1.8
vlo  lo  0 0

* Every time-varying source is a smooth behavioural source, free of breakpoints: with pulse/PWL sources
* this ngspice 45 + d_cosim deck stops with "Timestep too small" at a source breakpoint (30 ns, 277 ns,
* 390 ns, ... whichever the event timing hits; see docs/failures/rtl-cosim-breakpoints.md).
* tanh(50 sin(.)) swings 0..1.8 V with ~50 ps 10-90 % edges at 100 MHz.
* REF through a kit inverter: the source falls at 5 ns + k 10 ns, so REF rises there.
brefs  refs  0 v = 0.9 - 0.9*tanh(50*sin(6.283185307e8*(time - 5n)))
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
* DIV stand-in (rising at 2 ns + k 10 ns), reset release at 22 ns,
* EARLY = 0 until 150 ns, then a 40 ns square wave starting high
bdiv   div   0 v = 0.9 + 0.9*tanh(50*sin(6.283185307e8*(time - 2n)))
brst   rstn  0 v = 0.9 + 0.9*tanh((time - 22n)/20p)
bearly early 0 v = 1.8*(0.5 + 0.5*tanh(50*sin(1.570796327e8*(time - 150n))))*(0.5 + 0.5*tanh((time - 150n)/20p))

* Into the logic: din[15:0], listed MSB first (d_cosim's first node is din[15]).
* din: [15] spare, [14:10] preset_code = 12 = 01100, [9:6] preset_band = 9 = 1001, [5:4] nsel = 01,
*      [3] early, [2] rst_n, [1] div_clk, [0] ref_clk
aadc [lo  lo hi hi lo lo  hi lo lo hi  lo hi  early rstn div ref]
+    [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

actrl [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] ctrl
* delay: the logic's output delay (d_cosim defaults to 1 ns); the kit buffers add their own.
.model ctrl d_cosim simulation="./mdll_wrap.so" delay=10p

* Out of the logic: dout[15:0], MSB first, each through a dac_bridge into a kit buf_2 (the analog pin)
* dout: [15] locked_hint, [14] n1, [13] n0, [12] cnt_rstb, [11] inj, [10] run, [9] en_n, [8:5] band, [4:0] dac
* (en_n drives the EN pin through an inverting kit cell, so EN is 1 from t = 0)
adac [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+    [b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
xo15 b15 0 0 vdd vdd lock  sky130_fd_sc_hd__buf_2
xo14 b14 0 0 vdd vdd n1    sky130_fd_sc_hd__buf_2
xo13 b13 0 0 vdd vdd n0    sky130_fd_sc_hd__buf_2
xo12 b12 0 0 vdd vdd rstb  sky130_fd_sc_hd__buf_2
xo11 b11 0 0 vdd vdd inj   sky130_fd_sc_hd__buf_2
xo10 b10 0 0 vdd vdd run   sky130_fd_sc_hd__buf_2
xo9  b9  0 0 vdd vdd en    sky130_fd_sc_hd__inv_2
xo8  b8  0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xo7  b7  0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xo6  b6  0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xo5  b5  0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xo4  b4  0 0 vdd vdd dac4  sky130_fd_sc_hd__buf_2
xo3  b3  0 0 vdd vdd dac3  sky130_fd_sc_hd__buf_2
xo2  b2  0 0 vdd vdd dac2  sky130_fd_sc_hd__buf_2
xo1  b1  0 0 vdd vdd dac1  sky130_fd_sc_hd__buf_2
xo0  b0  0 0 vdd vdd dac0  sky130_fd_sc_hd__buf_2
* a light load on each pin
.subckt pinload p
c1 p 0 5f
.ends
xl15 lock pinload
xl14 n1 pinload
xl13 n0 pinload
xl12 rstb pinload
xl11 inj pinload
xl10 run pinload
xl9 en pinload
xl8 band3 pinload
xl7 band2 pinload
xl6 band1 pinload
xl5 band0 pinload
xl4 dac4 pinload
xl3 dac3 pinload
xl2 dac2 pinload
xl1 dac1 pinload
xl0 dac0 pinload

.control
set num_threads=1
tran 5p 410n
meas tran t_ref1  when v(ref)=0.9 rise=3
meas tran t_en    find v(en) at=1n
meas tran t_run   when v(run)=0.9 rise=1
meas tran t_rstb  when v(rstb)=0.9 rise=1
meas tran t_inj   when v(inj)=0.9 rise=1
meas tran t_lock  when v(lock)=0.9 rise=1
let code = (v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4))/1.8
let bandc = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3))/1.8
meas tran band_code find bandc at=100n
meas tran n1_at_100 find v(n1) at=100n
meas tran n0_at_100 find v(n0) at=100n
meas tran code_20  find code at=20n
meas tran code_80  find code at=80n
meas tran code_150 find code at=150n
meas tran code_160 find code at=160n
meas tran code_avg_a avg code from=65.2n to=85.2n
meas tran code_avg_b avg code from=305.2n to=405.2n
echo "SMOKE t_ref3=$&t_ref1 en_at_1ns=$&t_en t_run=$&t_run t_rstb=$&t_rstb t_inj=$&t_inj t_lock=$&t_lock"
echo "SMOKE band=$&band_code n1=$&n1_at_100 n0=$&n0_at_100"
echo "SMOKE code@20n=$&code_20 code@80n=$&code_80 code@150n=$&code_150 code@160n=$&code_160"
echo "SMOKE mean code 65.2-85.2 ns=$&code_avg_a mean code 305.2-405.2 ns=$&code_avg_b"
.endc
.end
