tspc bench: sampling offset, clock-to-Q and hold of the phase quantizer mdll_tspc
* CLK = REF at 100 MHz and D = RING at 1 GHz, each from a pulse source (60-80 ps edges) through a kit
* inverter (the real source impedance). Q of each DUT drives a kit buf_2 (the logic's input buffer).
*
* xdut1: D is a 1 GHz square wave that starts at about 4 ns; its rising edge sits at offset `off` from
*   the CLK rising edges at 12 ns and 22 ns (the same phase at both, 10 periods apart). The CLK edge
*   at 2 ns samples D low (Q = 0, a known start). Q at 21.5 ns tells the decision at 12 ns; Q is
*   watched from 12.5 ns to 21.9 ns while D keeps toggling (hold, 125 C at ss).
*   The .control loop sweeps off from -40 ps to +40 ps in 10 ps steps, then bisects the flip point
*   with a fixed count of 6 steps; the offset is reported as measured at the DUT pins (50 % crossings).
* xdut2: D2 is high from about 4 ns to 17 ns: Q rises at the 12 ns edge and falls at the 22 ns edge
*   (clock-to-Q both ways; the 22 ns edge also shows the quantizer with D far from the edge).
* Figures: tspc_off_flip_ps (D edge minus CLK edge, at the pins, where Q flips; Q = 1 for D earlier),
*   tcq_rise_ps, tcq_fall_ps, q1_hold_min_v (Q = 1 held through the period, lowest), q0_hold_max_v
*   (Q = 0 held through the period, highest, glitches at the CLK edges included), i_vdd_ua.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param off = -40e-12
.param tr = 60e-12

vdd vdd 0 {vdd}
* the DUTs' own supply, to read their current alone
vdq vddq 0 {vdd}

* CLK: the source falls at 2 ns, 12 ns, 22 ns; the kit inverter turns that into CLK rising edges
vclk clks 0 pulse({vdd} 0 2n 80p 80p 5n 10n)
xiclk1 clks 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xiclk2 clks 0 0 vdd vdd clk2 sky130_fd_sc_hd__inv_2
* D: 1 GHz, inverted at the source; first D rising edge at about 4 ns + off
vd ds 0 pulse({vdd} 0 {4n+off} {tr} {tr} {0.5n-tr} 1n)
xid ds 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_2
* D2: one wide pulse, high from about 4 ns to 17 ns
vd2 d2s 0 pulse({vdd} 0 4n {tr} {tr} 13n 100n)
xid2 d2s 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_2

xdut1 vddq 0 clk1 d1 q1 mdll_tspc
xdut2 vdd 0 clk2 d2 q2 mdll_tspc

* next stage: the logic's kit buf_2, its output on a short wire
xb1 q1 0 0 vdd vdd q1b sky130_fd_sc_hd__buf_2
xb2 q2 0 0 vdd vdd q2b sky130_fd_sc_hd__buf_2
cq1b q1b 0 2f
cq2b q2b 0 2f
* estimated wire loads of the bench nets (REF and RING routing at the quantizer)
cw_clk1 clk1 0 3f
cw_clk2 clk2 0 3f
cw_d1 d1 0 6f
cw_d2 d2 0 6f
cw_q1 q1 0 1f
cw_q2 q2 0 1f

.option method=trap

.control
let vh = 0.5*@vdd[dc]
* --- coarse sweep, -40 ps to +40 ps
let offs = vector(9)*10e-12 - 40e-12
let qv = vector(9)
let pinoff = vector(9)
* working vectors live in the const plot (made before the first tran), so every run sees them
let k = 0
let n = 0
let o = 0
let lo = -40e-12
let hi = 40e-12
let po = 0
let ops = 0
let flip = 0
let tcqr = 0
let tcqf = 0
let iua = 0
while k < 9
  let o = offs[k]
  alterparam off = $&o
  reset
  tran 1p 23n 0 5p
  meas tran tq1 find v(q1) at=21.5n
  meas tran tclk when v(clk1)=$&vh rise=2
  meas tran td when v(d1)=$&vh rise=1 from=11.5n to=12.5n
  let qv[k] = tq1
  let pinoff[k] = td - tclk
  let po = pinoff[k]*1e12
  let ops = o*1e12
  echo "sweep source_off_ps $&ops pin_off_ps $&po q $&tq1"
  let k = k + 1
end
* --- bracket the flip: last offset with Q = 1 and first with Q = 0
let lo = -40e-12
let hi = 40e-12
let k = 0
while k < 9
  if qv[k] > vh
    let lo = offs[k]
  end
  let k = k + 1
end
let k = 8
while k >= 0
  if qv[k] < vh
    let hi = offs[k]
  end
  let k = k - 1
end
echo "bracket lo = $&lo hi = $&hi"
* --- fixed-count bisection (6 steps: 10 ps / 64)
let n = 0
while n < 6
  let o = (lo + hi)/2
  alterparam off = $&o
  reset
  tran 1p 23n 0 5p
  meas tran tq1 find v(q1) at=21.5n
  if tq1 > vh
    let lo = o
  else
    let hi = o
  end
  let n = n + 1
end
* --- final run at the flip point: pin offset and figures
let o = (lo + hi)/2
alterparam off = $&o
reset
tran 1p 23n 0 5p
meas tran tclk when v(clk1)=$&vh rise=2
meas tran td when v(d1)=$&vh rise=1 from=11.5n to=12.5n
let flip = (td - tclk)*1e12
echo "tspc_off_flip_ps = $&flip"
* clock-to-Q of xdut2
meas tran tc2 when v(clk2)=$&vh rise=2
meas tran tq2r when v(q2)=$&vh rise=1 from=11n
meas tran tc3 when v(clk2)=$&vh rise=3
meas tran tq2f when v(q2)=$&vh fall=1 from=21n
let tcqr = (tq2r - tc2)*1e12
let tcqf = (tq2f - tc3)*1e12
echo "tcq_rise_ps = $&tcqr"
echo "tcq_fall_ps = $&tcqf"
* --- hold: Q = 1 (D 40 ps early) and Q = 0 (D 40 ps late) through the period, D toggling
alterparam off = -40e-12
reset
tran 1p 23n 0 5p
meas tran q1min min v(q1) from=12.5n to=21.9n
meas tran ivdd avg i(vdq) from=2n to=22n
let iua = -ivdd*1e6
echo "q1_hold_min_v = $&q1min"
echo "i_vdd_ua = $&iua"
alterparam off = 40e-12
reset
tran 1p 23n 0 5p
meas tran q0max max v(q1) from=3n to=23n
echo "q0_hold_max_v = $&q0max"
.endc

.end
