* ring bench: mdll_ring alone. Frequency of every band at both VCTRL ends, ring current near 1 GHz,
* RUN stop and restart, and injection (SEL pulsed around a REF edge: the ring's phase follows REF).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vctl=0.55 pb0=0 pb1=0 pb2=0 pb3=0 trun=1 tref=20n tsel=1
.option method=trap

vdd vdd 0 {vdd}
* the ring has its own supply source so that its current is read alone
vddr vddr 0 {vdd}
* bias contract: 10 uA into nfet w=2 l=1 diode (VBN), mirrored into pfet w=4 l=1 diode (VBP)
ibias vdd vbn dc 10u
xbd1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VCTRL: DC through a source resistor (the DAC's filter output impedance)
vctl vcs 0 dc {vctl}
rctl vcs vctrl 10k
* band bits through kit inverters (each source holds the complement)
vb0 b0s 0 dc {(1-pb0)*vdd}
vb1 b1s 0 dc {(1-pb1)*vdd}
vb2 b2s 0 dc {(1-pb2)*vdd}
vb3 b3s 0 dc {(1-pb3)*vdd}
xib0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xib3 b3s 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
* REF 100 MHz (rising edge at tref), SEL window around it, RUN: 80 ps edges through kit buffers
vref refs 0 pulse(0 {vdd} {tref-10n} 80p 80p 4.92n 10n)
xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vsel sels 0 pulse(0 {tsel*vdd} 19.6n 80p 80p 0.72n 1)
xbsel sels 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
* RUN rises at 1 ns; with trun=0 it falls at 20 ns and rises again at 30 ns
vrun runs 0 pwl(0 0 1n 0 1.08n {vdd} 20n {vdd} 20.08n {trun*vdd} 30n {trun*vdd} 30.08n {vdd})
xbrun runs 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xring vddr 0 ref sel run vctrl vbn vbp b0 b1 b2 b3 ring mdll_ring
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
* ---- 1. every band at both VCTRL ends (SEL low, RUN high); 2 periods after 12 ns
alterparam tsel = 0
let fl = vector(16)
let fh = vector(16)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x = $b
  let c0 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c1 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c2 = x - 2*floor(x/2)
  let c3 = floor(x/2)
  alterparam pb0 = $&c0
  alterparam pb1 = $&c1
  alterparam pb2 = $&c2
  alterparam pb3 = $&c3
  foreach v 0.55 1.05
    alterparam vctl = $v
    reset
    tran 20p 40n
    meas tran tp trig v(ring) val=0.9 td=12n rise=1 targ v(ring) val=0.9 td=12n rise=3
    let f = 2/tp/1e6
    if $v < 0.8
      let fl[$b] = f
      echo f_lo_mhz_b$b = $&f
    else
      let fh[$b] = f
      echo f_hi_mhz_b$b = $&f
    end
  end
end
let ovmin = 1000
let kmin = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let o = 100*(fh[$k] - fl[$k+1])/fl[$k+1]
  if o < ovmin
    let ovmin = o
    let kmin = $k
  end
end
echo "overlap_min_pct = $&ovmin"
echo "overlap_min_band = $&kmin"
let flow = fl[0]
let fhigh = fh[15]
echo "f_low_mhz = $&flow"
echo "f_high_mhz = $&fhigh"
* period change per DAC LSB (span/31) in the fastest and slowest bands
let lsb15 = (1/fl[15] - 1/fh[15])*1e6/31
let lsb0 = (1/fl[0] - 1/fh[0])*1e6/31
echo "lsb_b15_ps = $&lsb15"
echo "lsb_b0_ps = $&lsb0"

* ---- 2. ring current and duty near 1 GHz: bands 9 and 12 at mid VCTRL
foreach b 9 12
  let x = $b
  let c0 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c1 = x - 2*floor(x/2)
  let x = floor(x/2)
  let c2 = x - 2*floor(x/2)
  let c3 = floor(x/2)
  alterparam pb0 = $&c0
  alterparam pb1 = $&c1
  alterparam pb2 = $&c2
  alterparam pb3 = $&c3
  alterparam vctl = 0.8
  reset
  tran 20p 40n
  meas tran tp trig v(ring) val=0.9 td=12n rise=1 targ v(ring) val=0.9 td=12n rise=11
  meas tran tr1 when v(ring)=0.9 td=12n rise=1
  meas tran tf1 when v(ring)=0.9 td=12n fall=1
  meas tran ir avg i(vddr) from=15n to=35n
  meas tran vsup avg v(vddr) from=15n to=35n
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
  let pmw = -ir*vsup*1e3
  echo f_mid_mhz_b$b = $&f
  echo i_ring_ua_b$b = $&iua
  echo p_ring_mw_b$b = $&pmw
  echo duty_pct_b$b = $&duty
  echo swing_lo_v_b$b = $&vlo
  echo swing_hi_v_b$b = $&vhi
end

* ---- 3. RUN stop and restart (band 12, VCTRL 0.8 V): RUN low 20..30 ns
alterparam trun = 0
reset
tran 20p 45n
meas tran vstop avg v(ring) from=24n to=30n
meas tran vstop_n1 avg v(xring.n1) from=24n to=30n
meas tran trun_r when v(run)=0.9 rise=2
meas tran tfirst when v(ring)=0.9 td=30n fall=1
meas tran tp1 trig v(ring) val=0.9 td=30n fall=1 targ v(ring) val=0.9 td=30n fall=2
meas tran tpss trig v(ring) val=0.9 td=37n fall=1 targ v(ring) val=0.9 td=37n fall=2
let restart_ps = (tfirst - trun_r)*1e12
let first_period_err_pct = 100*(tp1 - tpss)/tpss
echo "stop_ring_v = $&vstop"
echo "stop_n1_v = $&vstop_n1"
echo "restart_delay_ps = $&restart_ps"
echo "first_period_err_pct = $&first_period_err_pct"
alterparam trun = 1

* ---- 4. injection (band 12, VCTRL 0.8 V): SEL high 19.6..20.4 ns (source times) around REF's rising edge.
* REF's rising edge at the mux takes the place of RING's rising edge, so RING falls three stage delays after it.
* Two REF phases 200 ps apart: that delay, and the edge three cycles on, must move with REF.
alterparam tsel = 1
alterparam tref = 20n
reset
tran 20p 30n
meas tran tra when v(ref)=0.9 td=19n rise=1
meas tran tga when v(ring)=0.9 td=20.25n fall=1
meas tran tga3 when v(ring)=0.9 td=20.25n fall=4
let da = (tga - tra)*1e12
let da3 = (tga3 - tra)*1e12
echo inj_delay_ps_a = $&da
set da_s = "$&da"
set da3_s = "$&da3"
alterparam tref = 19.8n
reset
tran 20p 30n
meas tran trb when v(ref)=0.9 td=19n rise=1
meas tran tgb when v(ring)=0.9 td=20.05n fall=1
meas tran tgb3 when v(ring)=0.9 td=20.05n fall=4
let db = (tgb - trb)*1e12
let db3 = (tgb3 - trb)*1e12
echo inj_delay_ps_b = $&db
let e1 = db - $da_s
let e3 = db3 - $da3_s
echo inj_follow_err_ps = $&e1
echo inj_follow_err_3cyc_ps = $&e3
.endc
.end
