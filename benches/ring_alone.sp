* ring alone (bench ring of signoff/ring.toml, row ring_high): mdll_ring's highest frequency at this corner
* The ring (mux, stages, band bank, current generator) alone on its own supply source. VBN, VBP and VCTRL come
* from ideal sources set to the levels that the bias and the DAC deliver at this corner: a copy of mdll_bias and
* of mdll_dac at code 31 (the DAC's highest level), on their own nets and not connected to the ring, is solved
* first and the three sources are set to its VBN, VBP and VCTRL. That first solve is the operating point of a 10 ps
* transient, not an `op`: ngspice holds the .ic nodes (the stopped state, below) only in a transient's operating
* point, and an `op` solved the stopped ring and its latches free, which at ff -40 C on the drawn ring converged by
* neither gmin stepping and fell back to the pseudo-transient (docs/failures/ring-op-levels-free-latch.md). The DAC copy is unloaded: the ring's V-to-I
* draws up to about 1.5 uA from VCTRL in the core, which lowers VCTRL there by up to about 35 mV (the DAC's
* 20-25 kOhm output), so this VCTRL reads high by that much (under 1% in frequency: the DAC moves it by about 0.3% per 10 mV at tt).
* Band code 31 (B4..B0 = 11111, the fastest band, all MIM out), SEL = 0, EN = 1, REF held high (RUN rising with
* REF high starts the ring through its feedback at once), all through kit cells.
* RUN = 0 through the operating point (the ring stopped at its fixed phase and the mux's latches released, held by
* an .ic: a unique DC state) and 1 from 1 ns on: the frequency is measured from 25 ns, with RUN = 1.
* RING is loaded as in the core: the select counter's clock input (its clock buffer ickb/ickp as in
* mdll_count, with about 6 fF and 15 fF of the loads it drives there), the quantizer mdll_tspc (D = RING,
* CLK = REF), the output buffer mdll_buf into the serializer's clock input (about 40 fF), and the core's 6 fF
* of wire. Prints f_high_mhz (mean over 8 periods from 25 ns, in a 48 ns run: a window that the slowest
* corner fills, down to about 350 MHz), the ring's supply current and power, the levels used, and
* steps_per_cycle_min: the least number of the run's time points in any of those eight periods (the step rule
* is 50; below it f_high_mhz is not printed, so the row fails as unmeasured).
* Run: signoff sim signoff/ring.toml ring --corner tt (each corner at temp -40 and 125).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/mdll_bias.sp
.include $ROOT/circuits/mdll_dac.sp
.include $ROOT/circuits/mdll_count.sp
.include $ROOT/circuits/mdll_tspc.sp
.include $ROOT/circuits/mdll_buf.sp
.option method=trap srcsteps=0

vdd vdd 0 {vdd}
* the ring's own supply, so that its current is read alone
vddr vddr 0 {vdd}
* levels: bias and DAC copies at code 31, enabled (EN and the code through kit inverters from DC sources)
ven ens 0 0
xien ens 0 0 vdd vdd enl sky130_fd_sc_hd__inv_1
vdl dls 0 0
xidl dls 0 0 vdd vdd dl sky130_fd_sc_hd__inv_1
xbiasl vdd 0 enl vbn_l vbp_l mdll_bias
xdacl vdd 0 enl dl dl dl dl dl vbp_l vctrl_l mdll_dac
* the sources the ring sees (set from the copies' levels before the transient)
vvbn vbn 0 dc 0.8
vvbp vbp 0 dc 0.55
vvctrl vctrl 0 dc 1.0
* band code 31, SEL = 0, REF low, RUN 0 -> 1 at 1 ns: kit cells
vbs bs 0 0
xib bs 0 0 vdd vdd bh sky130_fd_sc_hd__inv_1
vss sels 0 0
xbs sels 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
vrs refs 0 {vdd}
xbr refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vrn rens 0 {vdd}
xbrn rens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vrun runs 0 pwl(0 0 1n 0 1.05n {vdd})
xbrun runs 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xring vddr 0 ref sel run en vctrl vbn vbp bh bh bh bh bh ring mdll_ring
* the stopped state over the operating point (the ring at its fixed phase, the mux's latches released); the mux's
* nets as the drawn ring's extraction names them (xmux_NAME), the netlist every run simulates (under signoff sim
* --schematic ngspice warns of those names and starts the latches from the operating point)
.ic v(xring.n1)={vdd} v(xring.n2)=0 v(ring)={vdd} v(xring.xmux_sm)=0 v(xring.xmux_hb)={vdd} v(xring.xmux_rune)=0 v(xring.xmux_runeb)={vdd} v(xring.xmux_st)=0 v(xring.xmux_stb)={vdd}
* RING's loads as in the core
xck1 vdd 0 ring ckb mdll_count_inv wn=1.2 wp=2.4
xck2 vdd 0 ckb ckp mdll_count_inv wn=1.5 wp=3.0
cl_ckb ckb 0 6f
cl_ckp ckp 0 15f
xtspc vdd 0 ref ring early mdll_tspc
xbe early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2
xbuf vdd 0 ring ckout mdll_buf
cl_ckout ckout 0 40f
* estimated wire loads: RING's route in the core, the level nets
cw_ring ring 0 6f
cw_bh bh 0 3f

.control
set num_threads=1
* the levels: the operating point of a 10 ps transient (the .ic held), read at its first time point
tran 5p 10p
let lvbn = v(vbn_l)[0]
let lvbp = v(vbp_l)[0]
let lvc = v(vctrl_l)[0]
echo levels: vbn $&lvbn vbp $&lvbp vctrl $&lvc (bias and DAC copies, code 31)
alter vvbn dc = $&lvbn
alter vvbp dc = $&lvbp
alter vvctrl dc = $&lvc
* largest step 8 ps: at least 60 points a cycle at 2.06 GHz (band 31 at code 31, ff -40 C, the drawn ring)
tran 5p 48n 0 8p
let vh = v(vdd)[0]/2
* eight periods from 25 ns (the ring settled): a figure down to about 350 MHz, so that a slow corner of the
* extracted ring reads one (sixteen needed 700 MHz and more)
meas tran tp trig v(ring) val=$&vh td=25n rise=1 targ v(ring) val=$&vh td=25n rise=9
meas tran ir avg i(vddr) from=25n to=46n
meas tran vlo min v(ring) from=25n to=46n
meas tran vhi max v(ring) from=25n to=46n
let f = 8/tp/1e6
let iua = -ir*1e6
let pmw = -ir*v(vdd)[0]*1e3
* the step rule (at least 50 time points a ring cycle where frequency is read): the run's own time points in
* each of the eight periods read, the least of them printed; below 50 the frequency is not printed
let smin = 1e9
foreach k 1 2 3 4 5 6 7 8
  let ta = -1
  let tb = -1
  meas tran ta when v(ring)=$&vh rise=$k td=25n
  let kk = $k + 1
  meas tran tb when v(ring)=$&vh rise=$&kk td=25n
  let inw = (time ge ta) and (time lt tb)
  let npts = floor(mean(inw)*length(inw) + 0.5)
  if tb <= ta
    let npts = 0
  end
  if npts < smin
    let smin = npts
  end
end
echo steps_per_cycle_min = $&smin
if smin >= 50
  echo f_high_mhz = $&f
else
  echo f_high_mhz not printed: $&smin time points in a ring period, under the 50 the step rule needs
end
echo i_ring_ua = $&iua
echo p_ring_mw = $&pmw
echo swing_lo_v = $&vlo
echo swing_hi_v = $&vhi
.endc
.end
