* bench bias: mdll_bias unit current, start-up and standby current
* Three instances, one transient with uic (every node starts at 0 V):
*   xb1: supply vdd1 ramps in 20 ns; EN (kit buf_2 from a pulse) is low until 1 us, then rises:
*        standby current at 0.9 us, settling from EN rising.
*   xb2: power-up: vdd2 ramps 0 -> VDD in 20 ns with EN tied high through a kit buf_2 on the
*        same ramp: settling from the start of the ramp.
*   xb3: VDD present from t=0 (1 ps ramp), EN high through a kit buf_2, every node at 0 V.
* Loads (the consumers): an nfet w=2 l=1 at VBN sinking from a pfet diode (w=4 l=1), and a pfet
* w=4 l=1 at VBP sourcing into an nfet diode (w=2 l=1): the unit current as the ring and DAC
* mirror it. Load supplies are separate sources so the bias's own supply current is visible.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* supplies
vdd1 vdd1 0 pwl(0 0 20n {vdd})
vdd1l vdd1l 0 pwl(0 0 20n {vdd})
vdd2 vdd2 0 pwl(0 0 20n {vdd})
vdd2l vdd2l 0 pwl(0 0 20n {vdd})
vdd3 vdd3 0 pwl(0 0 1p {vdd})
vdd3l vdd3l 0 pwl(0 0 1p {vdd})
vdig vdig 0 pwl(0 0 20n {vdd})

* EN drivers: kit buf_2 through a source resistance
ven1 en1s 0 pulse(0 {vdd} 1u 200p 200p 10u 20u)
ren1 en1s en1i 1k
xben1 en1i 0 0 vdig vdig en1 sky130_fd_sc_hd__buf_2
ren2 vdd2 en2i 1k
xben2 en2i 0 0 vdd2 vdd2 en2 sky130_fd_sc_hd__buf_2
ren3 vdd3 en3i 1k
xben3 en3i 0 0 vdd3 vdd3 en3 sky130_fd_sc_hd__buf_2

* devices under test
xb1 vdd1 0 en1 vbn1 vbp1 mdll_bias
xb2 vdd2 0 en2 vbn2 vbp2 mdll_bias
xb3 vdd3 0 en3 vbn3 vbp3 mdll_bias

* consumer loads: nfet mirror into pfet diode, pfet mirror into nfet diode
xln1 dn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin1 dn1a dn1 0
xld1 dn1a dn1a vdd1l vdd1l sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1 dp1 vbp1 vdd1l vdd1l sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vip1 dp1 dp1a 0
xle1 dp1a dp1a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 dn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin2 dn2a dn2 0
xld2 dn2a dn2a vdd2l vdd2l sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln3 dn3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin3 dn3a dn3 0
xld3 dn3a dn3a vdd3l vdd3l sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire loads on the bias lines
cw_vbn1 vbn1 0 20f
cw_vbp1 vbp1 0 20f
cw_vbn2 vbn2 0 20f
cw_vbp2 vbp2 0 20f
cw_vbn3 vbn3 0 20f
cw_vbp3 vbp3 0 20f

.control
tran 0.2n 2u 0 0.5n uic
* unit current (nfet mirror sinking, pfet mirror sourcing) at the end of the run
meas tran iu_n avg i(vin1) from=1.5u to=1.99u
meas tran iu_p avg i(vip1) from=1.5u to=1.99u
meas tran vbn_v find v(vbn1) at=1.99u
meas tran vbp_v find v(vbp1) at=1.99u
meas tran irun avg i(vdd1) from=1.5u to=1.99u
* standby (EN=0): supply current of the bias alone, clamped levels
meas tran istby avg i(vdd1) from=0.7u to=0.95u
meas tran vbn_stby_v find v(vbn1) at=0.95u
meas tran vbp_stby_v find v(vbp1) at=0.95u
* settling from EN rising (EN at VDD/2): unit current within 2% of its final value, last crossing
meas tran vdd_fin find v(vdd1) at=1.99u
let vh = vdd_fin/2
meas tran t_en50 when v(en1)=$&vh rise=1
let lev1 = 0.98*iu_n
meas tran t_in98 when i(vin1)=$&lev1 cross=last
* power-up (xb2, ramp from t=0) and cold start with VDD present (xb3)
meas tran iu2 find i(vin2) at=1.99u
let lev2 = 0.98*iu2
meas tran t_pu98 when i(vin2)=$&lev2 cross=last
meas tran iu3 find i(vin3) at=1.99u
let lev3 = 0.98*iu3
meas tran t_c98 when i(vin3)=$&lev3 cross=last
let iu_n_ua = iu_n*1e6
let iu_p_ua = iu_p*1e6
let irun_ua = -irun*1e6
let istby_na = -istby*1e9
let vbn_stby_mv = vbn_stby_v*1e3
let t_settle_en_ns = (t_in98-t_en50)*1e9
let t_settle_pu_ns = t_pu98*1e9
let t_settle_cold_ns = t_c98*1e9
let iu_pu_ua = iu2*1e6
let iu_cold_ua = iu3*1e6
echo iu_n_ua = $&iu_n_ua
echo iu_p_ua = $&iu_p_ua
echo vbn_v = $&vbn_v
echo vbp_v = $&vbp_v
echo irun_ua = $&irun_ua
echo istby_na = $&istby_na
echo vbn_stby_mv = $&vbn_stby_mv
echo vbp_stby_v = $&vbp_stby_v
echo t_settle_en_ns = $&t_settle_en_ns
echo t_settle_pu_ns = $&t_settle_pu_ns
echo t_settle_cold_ns = $&t_settle_cold_ns
echo iu_pu_ua = $&iu_pu_ua
echo iu_cold_ua = $&iu_cold_ua
.endc
.end
