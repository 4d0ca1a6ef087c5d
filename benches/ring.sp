* ring bench: mdll_ring with the real bias (mdll_bias) and DAC (mdll_dac) of circuits/, their files included.
* 1. tuning curves: bands 18, 21 and 24 (near 800, 900 and 1000 MHz at tt) at every even DAC code (lines "B band C code F MHz VC vctrl VR vref SW lo hi",
*    with "GEN" lines of the generator's nodes and the ring current), from which the period change per LSB
*    (T(c-4) - T(c+4))/8 is read around a lock code; other temperatures with --at temp=-40 or temp=125.
* 2. ring current near 1 GHz (band 24, code 16), 3. RUN stop and restart, 4. injection (SEL pulsed around a
*    REF edge: the ring's phase follows REF).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/mdll_bias.sp
.include $ROOT/circuits/mdll_dac.sp
.param pb0=0 pb1=0 pb2=0 pb3=0 pb4=0 pd0=0 pd1=0 pd2=0 pd3=0 pd4=0 trun=1 tref=20n tsel=1
.option method=trap

vdd vdd 0 {vdd}
* the ring has its own supply source so that its current is read alone
vddr vddr 0 {vdd}
* bias and DAC, enabled
xbias vdd 0 en vbn vbp mdll_bias
xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac
ven ens 0 dc 0
xien ens 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
* DAC code and band bits through kit inverters (each source holds the complement)
vd0 d0s 0 dc {(1-pd0)*vdd}
vd1 d1s 0 dc {(1-pd1)*vdd}
vd2 d2s 0 dc {(1-pd2)*vdd}
vd3 d3s 0 dc {(1-pd3)*vdd}
vd4 d4s 0 dc {(1-pd4)*vdd}
xid0 d0s 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
xid1 d1s 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid2 d2s 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
xid3 d3s 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
xid4 d4s 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
vb0 b0s 0 dc {(1-pb0)*vdd}
vb1 b1s 0 dc {(1-pb1)*vdd}
vb2 b2s 0 dc {(1-pb2)*vdd}
vb3 b3s 0 dc {(1-pb3)*vdd}
vb4 b4s 0 dc {(1-pb4)*vdd}
xib0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xib3 b3s 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
xib4 b4s 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_1
* REF 100 MHz (rising edge at tref), SEL window around it, RUN: 80 ps edges through kit buffers
vref refs 0 pulse(0 {vdd} {tref-10n} 80p 80p 4.92n 10n)
xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vsel sels 0 pulse(0 {tsel*vdd} 19.6n 80p 80p 0.72n 1)
xbsel sels 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
* RUN rises at 1 ns; with trun=0 it falls at 20 ns and rises again at 30 ns
vrun runs 0 pwl(0 0 1n 0 1.08n {vdd} 20n {vdd} 20.08n {trun*vdd} 30n {trun*vdd} 30.08n {vdd})
xbrun runs 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xring vddr 0 ref sel run en vctrl vbn vbp b0 b1 b2 b3 b4 ring mdll_ring
* faithful RING load: counter clock (inv_1), TSPC D (inv_1), output buffer (inv_2), wire
xl1 ring 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 ring 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 ring 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_2
* estimated wire loads: RING's route to its three loads, and the load gates' outputs
cw_ring ring 0 10f
cw_l1 l1 0 2f
cw_l2 l2 0 2f
cw_l3 l3 0 2f

.control
set num_threads=1
alterparam tsel = 0
* ---- 1. tuning curves: bands x codes, 4 periods from 25 ns (RUN rises at 1 ns; the generator starts from zero
* current then and its VCP1 node settles with a time constant of about 3 ns, docs/failures/bands-settling.md)
foreach b 18 21 24
  let x = $b
  let c0 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c1 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c2 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c3 = x - 2*floor(x/2)
  let c4 = floor(x/2)
  alterparam pb0 = $&c0
  alterparam pb1 = $&c1
  alterparam pb2 = $&c2
  alterparam pb3 = $&c3
  alterparam pb4 = $&c4
  foreach code 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30
    let x = $code
    let e0 = x - 2*floor(x/2)
    let x = floor(x/2)
    let e1 = x - 2*floor(x/2)
    let x = floor(x/2)
    let e2 = x - 2*floor(x/2)
    let x = floor(x/2)
    let e3 = x - 2*floor(x/2)
    let e4 = floor(x/2)
    alterparam pd0 = $&e0
    alterparam pd1 = $&e1
    alterparam pd2 = $&e2
    alterparam pd3 = $&e3
    alterparam pd4 = $&e4
    reset
    tran 10p 40n
    let vh = v(vdd)[0]/2
    meas tran tp trig v(ring) val=$&vh td=25n rise=1 targ v(ring) val=$&vh td=25n rise=5
    meas tran vc avg v(vctrl) from=2n to=20n
    meas tran vr avg v(xring.vref) from=2n to=20n
    meas tran vlo min v(ring) from=25n to=38n
    meas tran vhi max v(ring) from=25n to=38n
    meas tran vs1 avg v(xring.na) from=2n to=20n
    meas tran vs2 avg v(xring.nb) from=2n to=20n
    meas tran vp1 avg v(xring.vcp1) from=2n to=20n
    meas tran vcq avg v(xring.vcq) from=2n to=20n
    meas tran vcn avg v(xring.vcn) from=2n to=20n
    meas tran iring avg i(vddr) from=25n to=38n
    let f = 4/tp/1e6
    let dsv = vs1 - vs2
    let iua = -iring*1e6
    echo GEN $&dsv $&vp1 $&vcn $&vs1 VCQ $&vcq I $&iua
    echo B $b C $code F $&f VC $&vc VR $&vr SW $&vlo $&vhi
  end
end

* ---- 2. ring current (its own supply) and duty at band 24, code 16 (near 1 GHz at tt)
alterparam pb0 = 0
alterparam pb1 = 0
alterparam pb2 = 0
alterparam pb3 = 1
alterparam pb4 = 1
alterparam pd0 = 0
alterparam pd1 = 0
alterparam pd2 = 0
alterparam pd3 = 0
alterparam pd4 = 1
reset
tran 10p 40n
let vh = v(vdd)[0]/2
meas tran tp trig v(ring) val=$&vh td=12n rise=1 targ v(ring) val=$&vh td=12n rise=11
meas tran tr1 when v(ring)=$&vh td=12n rise=1
meas tran tf1 when v(ring)=$&vh td=12n fall=1
meas tran ir avg i(vddr) from=15n to=35n
meas tran vlo min v(ring) from=15n to=35n
meas tran vhi max v(ring) from=15n to=35n
let t1 = tp/10
let th = tf1 - tr1
if th < 0
  let th = th + t1
end
let f = 1/t1/1e6
let duty = 100*th/t1
let iua = -ir*1e6
let pmw = -ir*v(vdd)[0]*1e3
echo f_mid_mhz_b24 = $&f
echo i_ring_ua_b24 = $&iua
echo p_ring_mw_b24 = $&pmw
echo duty_pct_b24 = $&duty
echo swing_lo_v_b24 = $&vlo
echo swing_hi_v_b24 = $&vhi

* ---- 3. RUN stop and restart (band 24, code 16): RUN low 20..30 ns
alterparam trun = 0
reset
tran 10p 45n
let vh = v(vdd)[0]/2
meas tran vstop avg v(ring) from=24n to=30n
meas tran vstop_n1 avg v(xring.n1) from=24n to=30n
meas tran trun_r when v(run)=$&vh rise=2
meas tran tfirst when v(ring)=$&vh td=30n fall=1
meas tran tp1 trig v(ring) val=$&vh td=30n fall=1 targ v(ring) val=$&vh td=30n fall=2
meas tran tpss trig v(ring) val=$&vh td=37n fall=1 targ v(ring) val=$&vh td=37n fall=2
let restart_ps = (tfirst - trun_r)*1e12
let first_period_err_pct = 100*(tp1 - tpss)/tpss
echo "stop_ring_v = $&vstop"
echo "stop_n1_v = $&vstop_n1"
echo "restart_delay_ps = $&restart_ps"
echo "first_period_err_pct = $&first_period_err_pct"
alterparam trun = 1

* ---- 4. injection (band 24, code 16): SEL high 19.6..20.4 ns (source times) around REF's rising edge.
* REF's rising edge at the mux takes the place of RING's rising edge, so RING falls three stage delays after it.
* Two REF phases 150 ps apart: that delay, and the edge three cycles on, must move with REF (errors near 0).
alterparam tsel = 1
alterparam tref = 20n
reset
tran 10p 30n
let vh = v(vdd)[0]/2
meas tran tra when v(ref)=$&vh td=19n rise=1
meas tran tga when v(ring)=$&vh td=20.25n fall=1
meas tran tga3 when v(ring)=$&vh td=20.25n fall=4
let da = (tga - tra)*1e12
let da3 = (tga3 - tra)*1e12
echo inj_delay_ps_a = $&da
set da_s = "$&da"
set da3_s = "$&da3"
alterparam tref = 20.15n
reset
tran 10p 30n
let vh = v(vdd)[0]/2
meas tran trb when v(ref)=$&vh td=19n rise=1
meas tran tgb when v(ring)=$&vh td=20.4n fall=1
meas tran tgb3 when v(ring)=$&vh td=20.4n fall=4
let db = (tgb - trb)*1e12
let db3 = (tgb3 - trb)*1e12
echo inj_delay_ps_b = $&db
let e1 = db - $da_s
let e3 = db3 - $da3_s
echo inj_follow_err_ps = $&e1
echo inj_follow_err_3cyc_ps = $&e3
.endc
.end
