* bench duty (row duty, stretch): the output duty cycle of the free-running ring through the output buffer
* The ring (mux, stages, band bank, current generator) runs free: RUN = 1, SEL = 0 (injection off), EN = 1, REF held
* high. Its VBN, VBP and VCTRL come from the IP's own mdll_bias and mdll_dac, wired to it as in the core and the
* band bench (no ideal level between the blocks); the DAC code is 16, the middle of its range, where the
* generator's DAC part is zero (vref is the DAC's code-16 level). All logic levels through kit buffers.
* RING drives mdll_buf into the serializer's clock input as the core's benches load CKOUT (one kit dfxtp_1 clock
* pin and 36 fF: its wire and three further clock pins), and carries its other loads as in the core: the select
* counter's clock buffer (ickb/ickp of mdll_count with about 6 fF and 15 fF of what they drive there), the
* quantizer mdll_tspc (CLK = REF, D = RING, EARLY into a kit buffer) and the core's 6 fF of wire.
* Band: near 1.0 GHz at code 16 at this corner and sample. Two probes (bands 31, then 15) give the period's line
* over the band code; the band is the integer next to the line's 1.0 GHz point whose predicted frequency is
* nearer, within 0..31 (at ss 125 C band 31 is below 1.0 GHz at code 16: band 31). Each probe reads one period from
* 2.5 ns and runs only until that period is complete (band 31 to 5.6 ns, band 15 to a bound from band 31's
* period), or again to 12 ns when its run holds fewer than two rises after 2.5 ns.
* Start: every run from RUN = 0 through the operating point, the ring stopped at its fixed phase and the mux's
* latches released, held by an .ic (a unique DC state; the generator is enabled by EN and settled), RUN rising at
* 1 ns. A new band is set by a new operating point, never in a running ring (the generator then takes some 20 ns).
* Measure: from 9 ns (tmeas: 8 ns and some 8 cycles after the start), over 20 whole cycles at VDD/2: the high time
* of each cycle (its rise to the next fall) summed, over the time of the 20 cycles (rise 1 to rise 21); the edges
* must alternate, or no figure is printed. (From 10 ns before: the figure moved by at most 0.007 % at tt, a third
* of the 18 ps step's own error; from 7 ns it moved by up to 0.027 %, more than that error: docs/duty.md.)
* Time step: at most 18 ps in the duty run (55 a cycle at 1 GHz; parameter tmax_ps), 10 ps in the probes (50 a
* cycle up to 2 GHz: they read a frequency to pick the band); against 5 ps the 18 ps step reads the figure 0.011-
* 0.022 % low (tt, samples 1-4: docs/duty.md, Time step). The run's own time points in each cycle read are counted:
* steps_per_cycle_min, the least over the 20 cycles of CKOUT and RING, and probe_steps_per_cycle_min, the least
* over the probes' read periods; under 50 (the step rule) either one prints no figure.
* Prints: duty_pct (the row's figure, CKOUT), duty_ring_pct (RING, the buffer's input, same window), the buffer's
* share duty_shift_pct, duty_drift_pct (the last 10 cycles' duty less the first 10's), freq_mhz (CKOUT over
* the window), band, tmax_ps, steps_per_cycle_min, probe_steps_per_cycle_min; the probes' frequencies and the
* levels at the start in the log.
* Mismatch: signoff supplies the kit's models with their mismatch and a seed for each sample; a sample keeps its
* mismatch across the runs of one deck (alter).
* Run: signoff sim signoff/mdll.toml duty --corner tt --samples 20 -j 2   (make duty; CORNER=ss for another)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* the select counter's clock buffer cell (mdll_count_inv) for its clock-input load on RING
.include $ROOT/circuits/mdll_count.sp
.option method=trap klu srcsteps=0

* the IP's supply and the bench's own (sources' buffers, loads)
vip vdd 0 {vdd}
vbench vddb 0 {vdd}
* REF held high: a DC level behind the source's 50 ohm, squared by a kit inverter
vrefsrc refsrc 0 0
rrefsrc refsrc refin 50
xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2
* logic levels through kit buffers: EN = 1, SEL = 0, DAC code 16 (D4 = 1), the band code set by the script (alter)
* the duty run's largest time step in ps (18: 55 a cycle at 1 GHz, 52 at the band's 1.05 GHz at most); --at
* tmax_ps=5 for the step check
.param tmax_ps=18
.csparam tmax_ps_c = {tmax_ps}
* the supply's value for the script (the band sources' levels; alter takes numbers), without an operating point
.csparam vdd_c = {vdd}
v_en en_l 0 {vdd}
xbuf_en en_l 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
v_sel sel_l 0 0
xbuf_sel sel_l 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
v_d0 d0_l 0 0
xbuf_d0 d0_l 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
v_d1 d1_l 0 0
xbuf_d1 d1_l 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
v_d2 d2_l 0 0
xbuf_d2 d2_l 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
v_d3 d3_l 0 0
xbuf_d3 d3_l 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
v_d4 d4_l 0 {vdd}
xbuf_d4 d4_l 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
v_b0 b0_l 0 0
xbuf_b0 b0_l 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
v_b1 b1_l 0 0
xbuf_b1 b1_l 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
v_b2 b2_l 0 0
xbuf_b2 b2_l 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
v_b3 b3_l 0 0
xbuf_b3 b3_l 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
v_b4 b4_l 0 0
xbuf_b4 b4_l 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
* RUN: 0 through the operating point, rising at 1 ns (50 ps edge) through its kit buffer
v_run run_l 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_run run_l 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* the IP's blocks
xbias vdd 0 en vbn vbp mdll_bias
xdac vdd 0 en d0 d1 d2 d3 d4 vbp vctrl mdll_dac
xring vdd 0 ref sel run en vctrl vbn vbp b0 b1 b2 b3 b4 ring mdll_ring
xbuf vdd 0 ring ckout mdll_buf
* RING's other loads as in the core: the counter's clock buffer with what it drives there, the quantizer
xck1 vdd 0 ring ckb mdll_count_inv wn=1.2 wp=2.4
xck2 vdd 0 ckb ckp mdll_count_inv wn=1.5 wp=3.0
cl_ckb ckb 0 6f
cl_ckp ckp 0 15f
xtspc vdd 0 ref ring early mdll_tspc
xbuf_early early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2
* the core's wire loads on the nets between blocks
cw_ring ring 0 6f
cw_vctrl vctrl 0 4f
cw_vbn vbn 0 3f
cw_vbp vbp 0 3f
cw_sel sel 0 2f
* CKOUT into the serializer's clock input: one kit flip-flop's clock pin and 36 fF (its wire, three more pins)
cwire_ckout ckout 0 36f
xload0 ckout 0 0 0 vddb vddb qload0 sky130_fd_sc_hd__dfxtp_1

* the stopped state over the operating point (the ring at its fixed phase, the mux's latches released); the mux's
* nets as the drawn ring's extraction names them (xmux_NAME), the netlist every run simulates (under signoff sim
* --schematic ngspice warns of those names and starts the latches from the operating point)
.ic v(xring.n1)={vdd} v(xring.n2)=0 v(ring)={vdd} v(xring.xmux_sm)=0 v(xring.xmux_hb)={vdd} v(xring.xmux_smx)=0
+ v(xring.xmux_smi)={vdd} v(xring.xmux_smbx)={vdd} v(xring.xmux_smbr)=0 v(xring.xmux_rune)=0
+ v(xring.xmux_runeb)={vdd} v(xring.xmux_st)=0 v(xring.xmux_stb)={vdd} v(xring.xmux_outb)=0

.control
set num_threads=1
option numdgt=9
* every vector the script keeps is made here, in the const plot, before the first analysis (a vector first made
* after one lives in that analysis's plot and is gone with it)
let vs = 0
let target = 1e9
let pband = vector(2)
let pband[0] = 15
let pband[1] = 31
let pper = vector(2)*0
let ip = 0
let x = 0
let vb0 = 0
let vb1 = 0
let vb2 = 0
let vb3 = 0
let vb4 = 0
let fmhz = 0
let slope = 0
let breal = 0
let blo = 0
let bhi = 0
let flo = 0
let fhi = 0
let band = 0
let fpred = 0
let tstop = 0
let fpred_mhz = 0
let pstop = 0
let ptry = 0
* ---- duty measurement, vectors: begin (tests/test_duty_measure.py runs this block and the one below on known edges)
let vh = 0
let tmeas = 9e-9
let ok = 1
let ni = 0
let hsum = 0
let hhalf = 0
let rprev = 0
let r1v = 0
let r11v = 0
let fkv = 0
let rnv = 0
let r21v = 0
let dnode = 0
let dfirst = 0
let dlast = 0
let duty_ckout = 0
let duty_ring = 0
let drift_ckout = 0
let per_ckout = 0
let freq_mhz = 0
let shift = 0
let smin = 1e9
let npts = 0
let pread = 2.5e-9
let pstop31 = 5.6e-9
let pratio = 2.3
let plong = 12e-9
let prises = 0
let pr1v = 0
let tps_v = 0
let pnp = 0
let psmin = 1e9
* ---- duty measurement, vectors: end
let vc0 = 0
let vcn0 = 0
let tmaxv = tmax_ps_c*1e-12
let tstepv = tmaxv/4
let vs = vdd_c
let vh = vs/2
* ---- the band: the ring's period at code 16 is linear in the band code (the band bank adds equal MIM units on
* n1 and n2 for each step down; 43.6 and 44.4 ps a band over bands 15-23 and 23-27 at tt), so two probes, bands 31
* and 15, each a run from the stopped ring read over one period from 2.5 ns (pread; the generator is settled by EN
* before RUN rises: that period is within 1% of the settled one), at most 10 ps steps, give the line; the band is
* the one of the two integers around the line's 1.0 GHz point whose predicted frequency is nearer 1.0 GHz, within
* 0..31. A band is set by a new operating point: the generator takes some 20 ns to settle after a band change in
* a running ring, so the search does not step the band of a running ring. Each probe runs only until its read
* period is complete: band 31 to pstop31 (5.6 ns: two rises after 2.5 ns for a period up to 1.4 ns, the slowest
* band 31 seen under mismatch, 716 MHz at ss), band 15 to 2.5 ns + 2 pratio (2.3) band 31's period + 0.3 ns (band
* 15's period is 1.78-1.93 times band 31's at tt); a probe whose run holds fewer than two rises after 2.5 ns is run
* again to plong (12 ns) from its operating point, the same run further (the read is the same either way).
foreach ipr 1 0
  let ip = $ipr
  let x = pband[ip]
  let vb0 = (x - 2*floor(x/2))*vs
  let x = floor(x/2)
  let vb1 = (x - 2*floor(x/2))*vs
  let x = floor(x/2)
  let vb2 = (x - 2*floor(x/2))*vs
  let x = floor(x/2)
  let vb3 = (x - 2*floor(x/2))*vs
  let vb4 = floor(x/2)*vs
  alter v_b0 dc = $&vb0
  alter v_b1 dc = $&vb1
  alter v_b2 dc = $&vb2
  alter v_b3 dc = $&vb3
  alter v_b4 dc = $&vb4
  let pstop = pstop31
  if ip = 0
    let pstop = pread + 2*pratio*pper[1] + 0.3e-9
  end
  let ptry = 0
  while ptry < 2
    tran 5p $&pstop 0 10p
* ---- duty measurement, probe rises: begin
* RING's rising crossings of vh after pread in the run, counted from samples (a crossing whose sample before it
* lies at or after pread: never more than the probe's measures find), so that no measure is run that must fail
    let pab = v(ring) ge vh
    let pn1 = length(pab) - 1
    let pn2 = length(pab) - 2
    let pup = (pab[1,$&pn1] - pab[0,$&pn2]) gt 0
    let pafter = time[0,$&pn2] ge pread
    let prises = floor(mean(pup and pafter)*length(pup) + 0.5)
* ---- duty measurement, probe rises: end
    let ptry = ptry + 1
    if prises > 1
      let ptry = 2
    else
      if ptry < 2
        let x = pband[ip]
        echo probe band $&x: $&prises rises after 2.5 ns by $&pstop s: run again to $&plong s
        let pstop = plong
        destroy all
      end
    end
  end
* ---- duty measurement, probe read: begin
* one period of RING from its first rise after pread, and the run's own time points in it (the step rule: psmin is
* the least over the probes, probe_steps_per_cycle_min; under 50 no figure is printed)
  let tps = -1
  let pr1 = -1
  meas tran tps trig v(ring) val=$&vh td=$&pread rise=1 targ v(ring) val=$&vh td=$&pread rise=2
  meas tran pr1 when v(ring)=$&vh rise=1 td=$&pread
  let tps_v = tps
  let pr1v = pr1
  let inw = (time ge pr1v) and (time lt pr1v + tps_v)
  let pnp = floor(mean(inw)*length(inw) + 0.5)
  if pnp < psmin
    let psmin = pnp
  end
* ---- duty measurement, probe read: end
  let pper[ip] = tps_v
  let fmhz = 1e-6/tps_v
  let x = pband[ip]
  echo probe band $&x at code 16: $&fmhz MHz
  destroy all
end
echo probe_steps_per_cycle_min = $&psmin
let slope = (pper[1] - pper[0])/(pband[1] - pband[0])
let breal = pband[0] + (1/target - pper[0])/slope
let blo = floor(breal)
if blo < 0
  let blo = 0
end
if blo > 30
  let blo = 30
end
let bhi = blo + 1
let flo = 1/(pper[0] + slope*(blo - pband[0]))
let fhi = 1/(pper[0] + slope*(bhi - pband[0]))
let band = blo
let fpred = flo
if abs(fhi - target) < abs(flo - target)
  let band = bhi
  let fpred = fhi
end
let fpred_mhz = fpred/1e6
echo band chosen: $&band (predicted $&fpred_mhz MHz, the line's 1.0 GHz point at band $&breal)
* ---- the duty run at the chosen band: from the stopped ring (RUN rises at 1 ns), 9 ns to settle (tmeas), 20
* cycles and a margin, at most tmax_ps steps
let x = band
let vb0 = (x - 2*floor(x/2))*vs
let x = floor(x/2)
let vb1 = (x - 2*floor(x/2))*vs
let x = floor(x/2)
let vb2 = (x - 2*floor(x/2))*vs
let x = floor(x/2)
let vb3 = (x - 2*floor(x/2))*vs
let vb4 = floor(x/2)*vs
alter v_b0 dc = $&vb0
alter v_b1 dc = $&vb1
alter v_b2 dc = $&vb2
alter v_b3 dc = $&vb3
alter v_b4 dc = $&vb4
let tstop = tmeas + 22.5/fpred
tran $&tstepv $&tstop 0 $&tmaxv
let vc0 = v(vctrl)[0]
let vcn0 = v(xring.vcn)[0]
echo levels at the start: vctrl $&vc0 vcn $&vcn0
echo band = $&band
echo tmax_ps = $&tmax_ps_c
* ---- duty measurement, edges: begin
* 20 cycles of CKOUT and of RING, each from its first rise after tmeas, at vh (VDD/2): high time k = fall k - rise k,
* summed, over rise 21 - rise 1. Every measure must find its edge (each is preset to -1, which a failed measure
* keeps) and the edges must alternate (rise k < fall k < rise k+1), or no figure is printed. The last 10 cycles'
* duty less the first 10's is the drift.
foreach node ckout ring
  let ni = ni + 1
  let r1 = -1
  meas tran r1 when v($node)=$&vh rise=1 td=$&tmeas
  let r1v = r1
  if r1v < 0
    let ok = 0
  end
  let hsum = 0
  let rprev = r1v
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let fk = -1
    let rn = -1
    meas tran fk when v($node)=$&vh fall=$k td=$&r1v
    let fkv = fk
    meas tran rn when v($node)=$&vh rise=1 td=$&fkv
    let rnv = rn
    if fkv <= rprev
      let ok = 0
    end
    if rnv <= fkv
      let ok = 0
    end
    * the step rule: the run's own time points in this cycle (rise k to rise k+1), the least of all kept
    let inw = (time ge rprev) and (time lt rnv)
    let npts = floor(mean(inw)*length(inw) + 0.5)
    if npts < smin
      let smin = npts
    end
    let hsum = hsum + fkv - rprev
    if $k = 10
      let hhalf = hsum
      let r11v = rnv
    end
    let rprev = rnv
  end
  let r21 = -1
  meas tran r21 when v($node)=$&vh rise=21 td=$&tmeas
  let r21v = r21
  if abs(rprev - r21v) > 1e-13
    let ok = 0
  end
  if ok = 1
    let dnode = 100*hsum/(r21v - r1v)
    let dfirst = 100*hhalf/(r11v - r1v)
    let dlast = 100*(hsum - hhalf)/(r21v - r11v)
    if ni = 1
      let duty_ckout = dnode
      let drift_ckout = dlast - dfirst
      let per_ckout = (r21v - r1v)/20
    else
      let duty_ring = dnode
    end
  end
end
echo steps_per_cycle_min = $&smin
if smin < 50
  let ok = 0
  echo duty: $&smin time points in a cycle, under the 50 the step rule needs, so no figure is printed
end
if psmin < 50
  let ok = 0
  echo duty: $&psmin time points in a probe's read cycle, under the 50 the step rule needs, so no figure is printed
end
if ok = 1
  let freq_mhz = 1e-6/per_ckout
  let shift = duty_ckout - duty_ring
  echo duty_pct = $&duty_ckout
  echo duty_ring_pct = $&duty_ring
  echo duty_shift_pct = $&shift
  echo duty_drift_pct = $&drift_ckout
  echo freq_mhz = $&freq_mhz
else
  echo duty: an edge of CKOUT or RING is missing or out of turn over the window so no figure is printed
end
* ---- duty measurement, edges: end
.endc
.end
