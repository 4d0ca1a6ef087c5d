* cosim_smoke: mdll_ctrl (Verilator, through d_cosim) between kit cells, a smoke test of the wrapper.
*
* Build the library, then run the deck from build/cosim (the library path below is relative to it):
*   make cosim
*   cd build/cosim && ngspice -b ../../benches/cosim_smoke.sp
* (The signed-off decks load it as simulation="$ROOT/build/cosim/mdll_wrap.so" instead.)
*
* Stimulus: REF 100 MHz (50 ps edges, through a kit inv_2; rising edges at 5 ns + k 10 ns);
* DIV a stand-in 100 MHz square wave (rising at 2 ns + k 10 ns); rst_n rises at 22 ns; straps from DC
* levels: manual mode, nsel = 1 (N = 9), band 9, code 12, settle 2; no standby request; EARLY = 0 until
* 150 ns, then a 40 ns square wave starting high.
* Expected (the REF domain leaves reset on the second REF edge after rst_n, 35 ns; settle = 2,
* LOOP_DELAY = 3, BOOST = 2, kick (din[23]) held at 0): en high from t = 0 (its pin comes through an
* inverter from en_n), band 9 and code 12 and n1 n0 = 01 from the start; run and cnt_rstb at 70 ns (REF's
* falling edge), INJ at 80 ns; the state 3 (START) at 70 ns, then 4 (CLOSE): the acquisition holds the
* DAC at code 12 + BOOST = 14 until a run of 8 early samples or 96 samples. The stand-in EARLY (4 cycles
* high, 4 low) gives no run of 8, so over this run the state stays 4, the code 14, lock low; ref_lost and
* cal_fail stay 0.
* Printed: the edge times, n1 n0, band, the state, the DAC code at a few instants, its mean.
* Last run (ngspice 45, tt, 27 C, from build/cosim after make cosim, the logic with the code search, the
* acquisition, the lock detector and the kick): t_run 70.14 ns, t_inj 80.14 ns, t_lock not reached (the
* measure prints an error); band 9 and code 12 at 1 ns; n1 n0 = 01; state 3 at 70 ns, 4 at 90 and 120 ns;
* code 14 at 150 ns, mean code 505-695 ns 14; ref_lost and cal_fail stay 0. (Before the acquisition: t_run 65.15 ns,
* state 5 from 120 ns, t_lock 415.1 ns, mean code 13.74.)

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

* Into the logic: din[23:0], listed MSB first (d_cosim's first node is din[23]).
* din: [23] kick = 0, [22:18] settle = 2 = 00010, [17:13] code = 12 = 01100, [12:8] band = 9 = 01001,
*      [7] manual = 1, [6:5] nsel = 01, [4] standby_req = 0, [3] early, [2] rst_n, [1] div_clk, [0] ref_clk
aadc [lo  lo lo lo hi lo  lo hi hi lo lo  lo hi lo lo hi  hi  lo hi  lo  early rstn div ref]
+    [d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

actrl [d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] ctrl
* delay: the logic's output delay (d_cosim defaults to 1 ns); the kit buffers add their own.
.model ctrl d_cosim simulation="./mdll_wrap.so" delay=10p

* Out of the logic: dout[23:0], MSB first, each through a dac_bridge into a kit buf_2 (the analog pin)
* dout: [23] 0, [22:19] state, [18] cal_fail, [17] ref_lost, [16] lock, [15] n1, [14] n0, [13] cnt_rstb,
*       [12] inj, [11] run, [10] en_n, [9:5] band, [4:0] dac
* (en_n drives the EN pin through an inverting kit cell, so EN is 1 from t = 0)
adac [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+    [b23 b22 b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
* a light load on each pin
.subckt pinload p
c1 p 0 5f
.ends
xo23 b23 0 0 vdd vdd spare sky130_fd_sc_hd__buf_2
xo22 b22 0 0 vdd vdd st3 sky130_fd_sc_hd__buf_2
xo21 b21 0 0 vdd vdd st2 sky130_fd_sc_hd__buf_2
xo20 b20 0 0 vdd vdd st1 sky130_fd_sc_hd__buf_2
xo19 b19 0 0 vdd vdd st0 sky130_fd_sc_hd__buf_2
xo18 b18 0 0 vdd vdd calfail sky130_fd_sc_hd__buf_2
xo17 b17 0 0 vdd vdd reflost sky130_fd_sc_hd__buf_2
xo16 b16 0 0 vdd vdd lock sky130_fd_sc_hd__buf_2
xo15 b15 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xo14 b14 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xo13 b13 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xo12 b12 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
xo11 b11 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xo10 b10 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xo9 b9 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xo8 b8 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xo7 b7 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xo6 b6 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xo5 b5 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xo4 b4 0 0 vdd vdd dac4 sky130_fd_sc_hd__buf_2
xo3 b3 0 0 vdd vdd dac3 sky130_fd_sc_hd__buf_2
xo2 b2 0 0 vdd vdd dac2 sky130_fd_sc_hd__buf_2
xo1 b1 0 0 vdd vdd dac1 sky130_fd_sc_hd__buf_2
xo0 b0 0 0 vdd vdd dac0 sky130_fd_sc_hd__buf_2
xl23 spare pinload
xl22 st3 pinload
xl21 st2 pinload
xl20 st1 pinload
xl19 st0 pinload
xl18 calfail pinload
xl17 reflost pinload
xl16 lock pinload
xl15 n1 pinload
xl14 n0 pinload
xl13 rstb pinload
xl12 inj pinload
xl11 run pinload
xl10 en pinload
xl9 band4 pinload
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
tran 5p 700n
meas tran t_ref1  when v(ref)=0.9 rise=3
meas tran t_en    find v(en) at=1n
meas tran t_run   when v(run)=0.9 rise=1
meas tran t_rstb  when v(rstb)=0.9 rise=1
meas tran t_inj   when v(inj)=0.9 rise=1
meas tran t_lock  when v(lock)=0.9 rise=1
let code = (v(dac0) + 2*v(dac1) + 4*v(dac2) + 8*v(dac3) + 16*v(dac4))/1.8
let bandc = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4))/1.8
let stc = (v(st0) + 2*v(st1) + 4*v(st2) + 8*v(st3))/1.8
meas tran band_at_1 find bandc at=1n
meas tran band_code find bandc at=100n
meas tran n1_at_100 find v(n1) at=100n
meas tran n0_at_100 find v(n0) at=100n
meas tran st_30  find stc at=30n
meas tran st_70  find stc at=70n
meas tran st_90  find stc at=90n
meas tran st_120 find stc at=120n
meas tran code_1   find code at=1n
meas tran code_80  find code at=80n
meas tran code_150 find code at=150n
meas tran code_avg_b avg code from=505.2n to=695.2n
meas tran lost_max max v(reflost) from=1n to=700n
meas tran fail_max max v(calfail) from=1n to=700n
echo "SMOKE t_ref3=$&t_ref1 en_at_1ns=$&t_en t_run=$&t_run t_rstb=$&t_rstb t_inj=$&t_inj t_lock=$&t_lock"
echo "SMOKE band@1n=$&band_at_1 band@100n=$&band_code n1=$&n1_at_100 n0=$&n0_at_100"
echo "SMOKE state@30n=$&st_30 state@70n=$&st_70 state@90n=$&st_90 state@120n=$&st_120"
echo "SMOKE code@1n=$&code_1 code@80n=$&code_80 code@150n=$&code_150 mean code 505.2-695.2 ns=$&code_avg_b"
echo "SMOKE ref_lost max=$&lost_max cal_fail max=$&fail_max"
.endc
.end
