* bench dac: mdll_dac levels, DNL, filter time constant, LSB-dither ripple, standby hold
* VBP comes from an mdll_bias instance (its EN tied to the DAC's EN, as in the core).
* D0..D4 and EN come from kit buf_2 cells driven by sources through 1 kOhm.
* VCTRL is loaded with 50 fF (the ring's VCTRL gates); VBN is loaded by a ring-like mirror.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}

* code and enable sources (DC for the level sweep, PWL for the transient)
* transient: code 16 with D0 toggling at 50 MHz from 0.4 us to 1.4 us (codes 16/17),
* step 16 -> 30 at 2 us, EN falls at 3 us, rises at 6 us
vs0 s0 0 dc 0 pulse(0 {vdd} 0.4u 100p 100p 9.9n 20n 50)
vs1 s1 0 dc 0 pwl(0 0 2u 0 2.0001u {vdd})
vs2 s2 0 dc 0 pwl(0 0 2u 0 2.0001u {vdd})
vs3 s3 0 dc 0 pwl(0 0 2u 0 2.0001u {vdd})
vs4 s4 0 dc 0 pwl(0 {vdd} 1 {vdd})
vsen sen 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.0002u 0 6u 0 6.0002u {vdd})
.param rsrc=1k
rs0 s0 i0 {rsrc}
rs1 s1 i1 {rsrc}
rs2 s2 i2 {rsrc}
rs3 s3 i3 {rsrc}
rs4 s4 i4 {rsrc}
rsen sen ien {rsrc}
xb0 i0 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
xb1 i1 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
xb2 i2 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
xb3 i3 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
xb4 i4 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
xben ien 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* bias and DAC (DAC on its own supply so its current is visible)
xbias vdd 0 en vbn vbp mdll_bias
xdac vdda 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac
* loads: ring VCTRL gates, a ring-like VBN mirror, wire
cl_vctrl vctrl 0 50f
xlvbn dvbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlvbn vdd dvbn 0
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f

.control
* ---- static levels, every code (op at each code through the buffers)
let vc = vector(32)
let istr = vector(1)
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let v0 = b0*1.8
  alter vs0 dc = $&v0
  let v1 = b1*1.8
  alter vs1 dc = $&v1
  let v2 = b2*1.8
  alter vs2 dc = $&v2
  let v3 = b3*1.8
  alter vs3 dc = $&v3
  let v4 = b4*1.8
  alter vs4 dc = $&v4
  op
  let vc[code] = v(vctrl)
  if code = 16
    let istr[0] = -i(vdda)
  end
  let code = code + 1
end
let lsb = (vc[31]-vc[0])/31
let dnlmax = 0
let dnlmin = 0
let k = 1
while k < 32
  let d = (vc[k]-vc[k-1])/lsb - 1
  if d > dnlmax
    let dnlmax = d
  end
  if d < dnlmin
    let dnlmin = d
  end
  let k = k + 1
end
let vctrl_c0 = vc[0]
let vctrl_c1 = vc[1]
let vctrl_c15 = vc[15]
let vctrl_c16 = vc[16]
let vctrl_c30 = vc[30]
let vctrl_c31 = vc[31]
let lsb_mv = lsb*1e3
let dnl_max_lsb = dnlmax
let dnl_min_lsb = dnlmin
let i_string_ua = istr*1e6
echo vctrl_c0 = $&vctrl_c0
echo vctrl_c1 = $&vctrl_c1
echo vctrl_c15 = $&vctrl_c15
echo vctrl_c16 = $&vctrl_c16
echo vctrl_c30 = $&vctrl_c30
echo vctrl_c31 = $&vctrl_c31
echo lsb_mv = $&lsb_mv
echo dnl_max_lsb = $&dnl_max_lsb
echo dnl_min_lsb = $&dnl_min_lsb
echo i_string_ua = $&i_string_ua
* ---- transient (sources back to their t=0 values: code 16, EN=1)
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 1.8
tran 0.1n 7.5u 0 0.5n
* ripple at VCTRL while D0 toggles at 50 MHz (codes 16/17), after settling
meas tran rip_pp pp v(vctrl) from=1.2u to=1.4u
meas tran rip_avg avg v(vctrl) from=1.2u to=1.4u
* step response, code 16 -> 30 at 2 us (D0 is 0 after the toggling)
meas tran v16 find v(vctrl) at=1.99u
meas tran v30 find v(vctrl) at=2.95u
let l10 = v16 + 0.1*(v30-v16)
let l63 = v16 + 0.632*(v30-v16)
let l90 = v16 + 0.9*(v30-v16)
meas tran t10 when v(vctrl)=$&l10 rise=1 from=2u
meas tran t63 when v(vctrl)=$&l63 rise=1 from=2u
meas tran t90 when v(vctrl)=$&l90 rise=1 from=2u
* standby from 3 us to 6 us: entry step and droop; wake deviation from the final value
meas tran vpre find v(vctrl) at=2.99u
meas tran vent find v(vctrl) at=3.1u
meas tran vend find v(vctrl) at=5.99u
meas tran istb avg i(vdda) from=4u to=5.9u
meas tran vfin find v(vctrl) at=7.45u
meas tran wmax max v(vctrl) from=6u to=7.45u
meas tran wmin min v(vctrl) from=6u to=7.45u
let ripple_mv = rip_pp*1e3
let ripple_avg_v = rip_avg
let tau_63_ns = (t63-2u)*1e9
let tau_1090_ns = (t90-t10)/ln(9)*1e9
let pole_mhz = 1e3/(2*pi*tau_1090_ns)
let stby_entry_mv = (vent-vpre)*1e3
let droop_3us_mv = (vend-vent)*1e3
let istby_dac_na = -istb*1e9
let wake_dev_hi_mv = (wmax-vfin)*1e3
let wake_dev_lo_mv = (vfin-wmin)*1e3
let wake_err_mv = (vfin-vend)*1e3
echo ripple_mv = $&ripple_mv
echo ripple_avg_v = $&ripple_avg_v
echo tau_63_ns = $&tau_63_ns
echo tau_1090_ns = $&tau_1090_ns
echo pole_mhz = $&pole_mhz
echo stby_entry_mv = $&stby_entry_mv
echo droop_3us_mv = $&droop_3us_mv
echo istby_dac_na = $&istby_dac_na
echo wake_dev_hi_mv = $&wake_dev_hi_mv
echo wake_dev_lo_mv = $&wake_dev_lo_mv
echo wake_err_mv = $&wake_err_mv
.endc
.end
