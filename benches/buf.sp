* bench buf: mdll_buf from a ring-like 1 GHz source into the serializer's clock load
* IN: a 1 GHz pulse through 1 kOhm into a kit inv_1 (the ring-like driver, real edges).
* OUT: four kit dfxtp_1 CLK pins plus 30 fF of wire. The buffer has its own supply (vddb) so its
* current is visible.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 60p 60p 440p 1n)
rsrc src srci 1k
xdrv srci 0 0 vdd vdd in sky130_fd_sc_hd__inv_1
cw_in in 0 2f
xbuf vddb 0 in out mdll_buf
* serializer clock input: four flip-flop CLK pins and 30 fF of wire
cw_out out 0 30f
xf0 out df 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xf1 out df 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xf2 out df 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xf3 out df 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
vdf df 0 0
.control
tran 1p 20n 0 2p
meas tran vdd_fin find v(vdd) at=19n
let vh = vdd_fin/2
let v20 = vdd_fin*0.2
let v80 = vdd_fin*0.8
* delay IN -> OUT at VDD/2, both edges, after 10 cycles
meas tran tdr trig v(in) val=$&vh rise=12 targ v(out) val=$&vh rise=12
meas tran tdf trig v(in) val=$&vh fall=12 targ v(out) val=$&vh fall=12
* OUT edges 20-80%
meas tran trr trig v(out) val=$&v20 rise=12 targ v(out) val=$&v80 rise=12
meas tran tff trig v(out) val=$&v80 fall=12 targ v(out) val=$&v20 fall=12
* duty at IN and OUT over 5 cycles
meas tran ir1 when v(in)=$&vh rise=12
meas tran if1 when v(in)=$&vh fall=13
meas tran ir2 when v(in)=$&vh rise=17
meas tran or1 when v(out)=$&vh rise=12
meas tran of1 when v(out)=$&vh fall=13
meas tran or2 when v(out)=$&vh rise=17
meas tran ibuf avg i(vddb) from=10n to=19n
let delay_rise_ps = tdr*1e12
let delay_fall_ps = tdf*1e12
let delay_ps = (tdr+tdf)/2*1e12
let t_rise_ps = trr*1e12
let t_fall_ps = tff*1e12
let per_in = (ir2-ir1)/5
let duty_in_pct = (if1-ir1)/per_in*100
let per_out = (or2-or1)/5
let duty_out_pct = (of1-or1)/per_out*100
let duty_shift_pct = duty_out_pct - duty_in_pct
let freq_mhz = 1e-6/per_out
let i_supply_ua = -ibuf*1e6
let p_uw = i_supply_ua*vdd_fin
echo delay_ps = $&delay_ps
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo t_rise_ps = $&t_rise_ps
echo t_fall_ps = $&t_fall_ps
echo duty_in_pct = $&duty_in_pct
echo duty_out_pct = $&duty_out_pct
echo duty_shift_pct = $&duty_shift_pct
echo freq_mhz = $&freq_mhz
echo i_supply_ua = $&i_supply_ua
echo p_uw = $&p_uw
.endc
.end
