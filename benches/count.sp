count bench: division ratio, SEL window and supply current of the select counter mdll_count
* CLK (the ring's RING) comes from a pulse source (80 ps edges) through a kit inverter chain
* (inv_1 -> inv_2) onto a net that also carries the ring net's wire (6 fF). RSTB, N0 and N1 come
* from kit buf_2 cells (the logic's output buffers); INJ (the counter's injection enable, 1 here) too.
* SEL drives the mux's select latch: one NAND3 input (a kit nand3_1 stands for it) and 3 fF of wire.
* DIV drives a kit buf_2 (the logic's clock input) and its wire.
*
* The .control loop runs N = 8, 9, 10 at 800, 1000 and 1300 MHz. Figures per case (suffix
* _nN_fMHZ):
*   div_ratio     DIV period / CLK period (DIV rising edges 2 to 3 after reset release)
*   sel_ratio     SEL period / CLK period (one SEL pulse per N cycles)
*   SEL is the counter's state window (state 10000, one ring cycle); t0 = the first RING rising edge after
*   SEL rises, the edge that the reference replaces. The mux's latch opens on the RING falling edge before t0
*   and must not see SEL at the RING falling edge after t0:
*   sel_rise_after_t0m_ps   SEL rise - (t0 - T), the rising edge that starts the state
*   sel_rise_before_fall_ps the RING falling edge before t0 - SEL rise
*   sel_fall_after_t0_ps    SEL fall - t0
*   sel_fall_before_fall_ps the RING falling edge after t0 - SEL fall
*       (the two "before" margins positive; the contract asks at least ~60 ps each)
*   sel_idle_max_v          highest SEL between two pulses (glitch check)
*   i_vdd_ua                the counter's mean supply current over one DIV period
* All times are at 50 % of VDD at the counter's pins; the window is the second SEL pulse after
* the reset release at 2 ns (the first also lies in the window; it is skipped as start-up).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fck = 1e9
.param n0v = 0
.param n1v = 0
.param tr = 80e-12
* rsv = 0: RSTB low until 2 ns (the sweep); rsv = 1: RSTB high from the start (recovery run)
.param rsv = 0

vdd vdd 0 {vdd}
* the counter's own supply, to read its current alone
vdc vddc 0 {vdd}

* ring clock: pulse -> inv_1 -> inv_2 -> CLK
vck cks 0 pulse(0 {vdd} 1n {tr} {tr} {0.5/fck - tr} {1/fck})
xick1 cks 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_1
xick2 ck1 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
* reset released at 2 ns, mode levels static, each from a kit buf_2
vrs rss 0 pwl(0 {rsv*vdd} 2n {rsv*vdd} 2.1n {vdd})
xbrs rss 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
vn0 n0s 0 {n0v*vdd}
vn1 n1s 0 {n1v*vdd}
xbn0 n0s 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xbn1 n1s 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2

xdut vddc 0 clk rstb n0 n1 inj sel div mdll_count
* an illegal start state, q1..q5 = 01010, for the recovery run (the sweep's reset overrides it)
.ic v(xdut.q1b)={vdd} v(xdut.q2b)=0 v(xdut.q3b)={vdd} v(xdut.q4b)=0 v(xdut.q5b)={vdd}

* INJ from a kit buf_2 (static 1); SEL's next stage: the mux latch's NAND3 input (kit nand3_1 for it)
vinj injs 0 {vdd}
xbinj injs 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
xmuxs sel vdd vdd 0 0 vdd vdd selgb sky130_fd_sc_hd__nand3_1
cw_selw sel 0 3f
* DIV's next stage: the logic's kit buf_2
xbdiv div 0 0 vdd vdd divb sky130_fd_sc_hd__buf_2
cw_divb divb 0 2f
* estimated wire loads of the bench nets
cw_ck1 ck1 0 1f
cw_clk clk 0 6f
cw_sel sel 0 2f
cw_div div 0 3f
cw_rstb rstb 0 2f
cw_n0 n0 0 1f
cw_n1 n1 0 1f
cw_selgb selgb 0 1f
cw_inj inj 0 1f

.option method=trap

.control
let vh = 0.5*@vdd[dc]
* working vectors in the const plot (made before the first tran), visible to every run
let ns = vector(3) + 8
let fs = vector(3)
let fs[0] = 0.8e9
let fs[1] = 1.0e9
let fs[2] = 1.3e9
let nn = 0
let ff = 0
let per = 0
let tstop = 0
let tlo = 0
let thi = 0
let tr1 = 0
let tr2 = 0
let ratio = 0
let sratio = 0
let rb = 0
let ra = 0
let fa = 0
let fb = 0
let iua = 0
let fmhz = 0
let i = 0
let j = 0
let n0set = 0
let n1set = 0
while i < 3
  let nn = 8 + i
  let n0set = 0
  let n1set = 0
  if i = 1
    let n0set = 1
  end
  if i = 2
    let n1set = 1
  end
  set nl = n8
  if i = 1
    set nl = n9
  end
  if i = 2
    set nl = n10
  end
  alterparam n0v = $&n0set
  alterparam n1v = $&n1set
  let j = 0
  while j < 3
    let ff = fs[j]
    let per = 1/ff
    let fmhz = ff/1e6
    set fl = f800
    if j = 1
      set fl = f1000
    end
    if j = 2
      set fl = f1300
    end
    alterparam fck = $&ff
    reset
    let tstop = 3e-9 + 4*nn*per
    tran 1p $&tstop 0 10p
    * clock period and DIV period (DIV rising edges 2 and 3)
    meas tran tc1 when v(clk)=$&vh rise=10
    meas tran tc2 when v(clk)=$&vh rise=20
    meas tran td2 when v(div)=$&vh rise=2
    meas tran td3 when v(div)=$&vh rise=3
    let ratio = (td3 - td2)/((tc2 - tc1)/10)
    * SEL pulses 2 and 3
    meas tran ts2 when v(sel)=$&vh rise=2
    meas tran ts3 when v(sel)=$&vh rise=3
    meas tran tsf when v(sel)=$&vh fall=2
    let sratio = (ts3 - ts2)/((tc2 - tc1)/10)
    let tlo = ts2
    meas tran t0 when v(clk)=$&vh rise=1 from=$&tlo
    let tlo = t0 - per
    meas tran tfp when v(clk)=$&vh fall=1 from=$&tlo
    let tlo = t0
    meas tran tfn when v(clk)=$&vh fall=1 from=$&tlo
    let rb = (ts2 - t0 + per)*1e12
    let ra = (tfp - ts2)*1e12
    let fa = (tsf - t0)*1e12
    let fb = (tfn - tsf)*1e12
    * SEL between pulses 2 and 3, away from both
    let tlo = tsf + per
    let thi = ts3 - per
    meas tran selidle max v(sel) from=$&tlo to=$&thi
    * supply current over one DIV period
    let tlo = td2
    let thi = td3
    meas tran ivdd avg i(vdc) from=$&tlo to=$&thi
    let iua = -ivdd*1e6
    echo "div_ratio_{$nl}_{$fl} = $&ratio"
    echo "sel_ratio_{$nl}_{$fl} = $&sratio"
    echo "sel_rise_after_t0m_ps_{$nl}_{$fl} = $&rb"
    echo "sel_rise_before_fall_ps_{$nl}_{$fl} = $&ra"
    echo "sel_fall_after_t0_ps_{$nl}_{$fl} = $&fa"
    echo "sel_fall_before_fall_ps_{$nl}_{$fl} = $&fb"
    echo "sel_idle_max_v_{$nl}_{$fl} = $&selidle"
    echo "i_vdd_ua_{$nl}_{$fl} = $&iua"
    let j = j + 1
  end
  let i = i + 1
end
* --- recovery: no reset, illegal start state 01010, N = 10 at 1 GHz; the last two SEL and DIV
* periods must be N cycles (the self-correcting Johnson counter finds its legal cycle)
alterparam rsv = 1
alterparam n0v = 0
alterparam n1v = 1
alterparam fck = 1e9
reset
tran 1p 60n 0 10p
meas tran tsa when v(sel)=$&vh rise=4
meas tran tsb when v(sel)=$&vh rise=5
meas tran tda when v(div)=$&vh rise=4
meas tran tdb when v(div)=$&vh rise=5
let sratio = (tsb - tsa)/1e-9
let ratio = (tdb - tda)/1e-9
echo "recover_sel_ratio_n10_f1000 = $&sratio"
echo "recover_div_ratio_n10_f1000 = $&ratio"
.endc

.end
