# Integrated jitter: an estimate from device noise and impulse sensitivities

The specification's row jitter holds the integrated rms jitter from 100 kHz to 50 MHz at 1.0 GHz, at
typical, to at most 8 ps, as an estimate from device noise (.noise and impulse-sensitivity runs), not a
noise simulation. ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure on this page is an **estimate** computed from simulated sensitivities and device noise of the
transistor netlists; none is a noise simulation, and the jitter of a noiseless transient (the loop bench's
dj_pp_ps) is never used as random jitter. Since commit 036cd14 the ring in every run is the drawn layout's merged
extraction (build/extracted/mdll_ring.merged.spice, capacitance only) beside the other blocks' schematics: those
figures are in "Results on the drawn ring" below. Every other figure on this page is of the **schematics**
(circuits/ with estimated wire loads).

Code: model/jitter.py (the API and the arithmetic), model/jitter_decks.py (the decks), tests/test_jitter.py.
API: `estimate(corner_env, folder) -> dict` (corner_env a mapping like os.environ holding SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER; folder the run folder) returns jitter_ps,
sources_ps (per source), the offsets f and L(f) per source at the output and of the free ring (L_out,
L_free, dBc/Hz), the ISF samples, the starving lines' sensitivities, the operating point (band, code,
f_ring_hz, hz_per_lsb), beta, loop_bandwidth_hz and seconds. `analyse(folder)` recomputes the figures from
a finished run's data. Alone: `signoff sim signoff/mdll.toml jitter --corner tt` (bench `jitter`,
command `python3 -m model.jitter`), which prints jitter_ps, jitter_<source>_ps, the step rules' figures
jitter_freq_steps_per_cycle_min and jitter_isf_steps_per_cycle_min, and draws phase_noise.png into its run
folder. The model bench (benches/modelbench.py), which runs the same estimate at tt beside its block
simulations, prints the estimate's log after them, and with it the same two figures.

## Method

Every deck is the whole analog core in transistors (mdll_core over the six leaf cells of
$SIGNOFF_NETLIST), open loop (INJ = 0; N = 10 so that the counter loads the ring as in use), with the
reference held high by its kit inverter (static; not low, since the ring restarted with REF low waits for
REF's next rising edge, which a static reference never gives), so that the ISF and the noise are the
free-running ring's. The
ring's inner nodes are reached through copies of mdll_ring and mdll_core that only list more ports
(mdll_ring_x, mdll_core_x, written from the netlists of the run: the ring's nodes are the outputs of its
mdll_mux and mdll_stage instances in loop order, the starving lines the nets on their VCN and VCP ports,
the band and code pins the core's B<k> and D<k> ports, so 32 bands on B0..B4 need no change). No element
of the IP is added, removed or replaced; the analysis elements are bench elements (listed in the header of
model/jitter_decks.py).

**The drawn ring.** Its extraction is flat: no mdll_mux or mdll_stage instance to follow (model/jitter_decks.py
`ring_is_flat`: no subcircuit mdll_mux and no instance of it, as benches/mdllbench.py `ring_flat`). The loop order,
the starving lines and the instance names are then read from the schematic the layout is matched to
(circuits/mdll_mux.sp, mdll_stage.sp, mdll_band.sp, mdll_ring.sp: nodes n1, n2, RING, lines VCN, VCP, instances
xmux, xs2, xs3), every one of those nets must be in the extraction (else the estimate fails), and the copy
mdll_ring_x is made of the extraction's own body. Its devices have no hierarchy (X0 ... X303), so each is put in
its noise source group by the nets the extraction names after the schematic's instances (`flat_groups`): a device
on a net xband_* is the band bank's; one on a net xmux_*, xs2_* or xs3_* is a stage device, a starving mirror when
it is a MOSFET with its gate on VCN or VCP; every other device (on nets of mdll_ring itself: the V-to-I, its copies,
the band legs, the resistor strings) is the current generator's. Grouped so, the drawn ring's MOSFET widths (w
times m) per group equal the schematic's: current generator 647.76 um, stage devices and starving mirrors 635.43
um (251.43 + 384.0), band bank 43.5 um, in the extractions of 20:30, 20:57 and 21:16 UTC on 21 December. A device
of the ring that is in no group fails the estimate. tests/test_jitter.py holds a small flat ring with a device of
each group, one missing net and one missing port.

1. **Operating point.** Short open-loop runs from the stopped ring (RUN rises at 1 ns) at code 16, read 6
   to 10 ns after the start (SEEK_FROM..SEEK_STOP) (the ring's period is then within some 0.1 % of its settled value), bracket the
   band whose frequency lies nearest 1.0 GHz: the bands at a third and two thirds first, then the two bands
   around the linear interpolation of the period in the band (the band's legs add current, so the period
   falls about linearly with the band), the bands of a round in one deck, until two neighbouring bands
   bracket 1.0 GHz (model/jitter.py band_search, next_bands). A band search run with fewer than three rising
   edges in its window (a band under 750 MHz may hold two in 6..10 ns) is run again alone to 14 ns and read over
   6..14 ns (SEEK_LONG_STOP; docs/failures/jitter-drawn-ring-slow-seek-band.md). Codes 16, 8 and 24 in that band, read 18 to
   24 ns after the start (docs/failures/ring-start-settling.md), in one deck, then give the code nearest
   1.0 GHz by piecewise-linear interpolation and the frequency step per code (hz_per_lsb; code_for).
2. **ISF.** Two transients of about 73 ring cycles from the same stopped ring at that point: one with 30
   charge kicks (current pulses of 1 fC, 2 ps edges and 6 ps flat, alternately +q and -q) from 9 ns on, 10
   on each ring node, one node after the other, 2.1 cycles apart so that each node's kicks step through
   the cycle by 0.1 cycle; one without. Both start alike, so their rising edges of RING pair up; kick k
   shifts the edges by
   D_k = d[j_(k+1) - 1] - d[j_k - 1], d = kicked - free, read on the edge just before the next kick (the
   first edge after a kick is its amplitude transient). Then
       gamma(x) = -2 pi D / (T q)            (rad/C; Hajimiri's Gamma(x)/q_max),
   x the kick's phase in cycles after RING's rising crossing. The starving lines VCN and VCP, which all
   stages share, are slow nodes (poles near 63 and 32 MHz): their sensitivity is the quasi-static
   gamma_line = 2 pi df/dI from a 0.5 uA DC current into each (a short run each, against the free run's
   same window), with the line's own pole |Z(f)/Z(0)| from an AC analysis at the stopped ring's operating
   point.
3. **Device noise.** The free run's last (settled) cycle is sampled at 16 phases; for each, DC sources hold
   the ring's three nodes and the two starving lines at those voltages (the ring frozen at that phase of its
   cycle), and .noise (`.option sparse`) reads, for each held node, every device's contribution to the
   holding source's current (its short-circuit noise current, through a noiseless current-controlled
   source): white and flicker, per device. The lines' noise does not depend on the ring's phase and is read
   at one phase. Through the held VCN come the ring's current generator, the bias (VBP), the DAC's string,
   switches and filter resistor (onto VCTRL, through the generator's V-to-I) and the logic pins' buffers.
   An AC analysis with a probe current into VCTRL gives the DAC filter's impedance and the current the
   V-to-I sends into VCN per ampere into VCTRL.
4. **Free ring** (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", sections
   III-IV, with the cyclostationary extension of section V). For node k and device d, with the noise
   amplitude taken as one process modulated over the cycle, g(x, F) = gamma_k(x) sqrt(S_dk(x, F)) and
   C_n(F) its n-th Fourier coefficient over the cycle:
       S_phi(f) = [ |C_0(f)|^2 + sum_{n=1..30} 2 |C_n(n f0)|^2 ] / (2 pi f)^2      (rad^2/Hz, one-sided)
       L(f) = S_phi(f) / 2.
   The n = 0 term carries the flicker (through the ISF's dc value), the harmonics the white noise near
   n f0 (both sidebands). For a flat ISF and white noise this is the textbook
   L = Gamma_rms^2 i_n^2/df / (2 q_max^2 (2 pi f)^2) (tested). A line's device adds
   gamma_line^2 |Z(f)/Z(0)|^2 S(f) / (2 pi f)^2. Devices and sources are taken as uncorrelated (their
   powers add); a device's noise reaching two held nodes is added in power too.
5. **Delta-sigma quantization** (a quantization term, kept as a source of its own, not device noise): the
   first-order modulator's code error, taken white and uniform (1/12 LSB^2) and shaped by (1 - z^-1), held
   for a reference period by the DAC, through the DAC filter and the V-to-I (the AC transfer of step 3,
   normalised) and VCN's pole, times hz_per_lsb, is frequency noise S_f; S_phi = S_f / f^2. The dither of
   the bang-bang quantizer (its limit cycle) is deterministic and is left to the row det_jitter.
6. **MDLL.** The injection replaces the ring's edge by the reference's every reference cycle (strength beta,
   1 for a mux that passes the reference's edge: an assumption, not measured) and the loop trims the ring's
   frequency (bandwidth f_L = 2 MHz, the design figure). With w[k] the free ring's phase gathered over
   reference cycle k and u[k] the loop's correction, the phase error at the last edge before each injection
   is
       theta[k] = (1 - beta) theta[k-1] + w[k] + u[k],   u[k] = u[k-1] - K theta[k-1]
       H(z) = Theta/Phi_free = (1 - z^-1)^2 / ((1 - z^-1)(1 - (1 - beta) z^-1) + K z^-1),
   K set so that the loop factor |1 - z^-1|^2 / |1 - (1 - K) z^-1|^2 is 1/2 at f_L (K = 0.118 at 2 MHz;
   a negative K, positive feedback, is refused as unstable). With beta = 1 and no loop, |H|^2 =
   4 sin^2(pi f / f_ref): the ring's noise is high-passed at about f_ref / (2 pi). The free phase is sampled
   at the reference rate, so its aliases fold in: S_theta(f) = |H|^2 sum_{|m|<=10} S_phi(|f + m f_ref|)
   (offsets up to about 1 GHz), for 0 < f <= f_ref/2 = 50 MHz. This is the phase at the last edge before
   each injection, the cycle's largest accumulation: the other N - 1 edges gather less, so for the
   ring's own noise the figure is an upper bound of this model.
7. **Jitter**: jitter_ps = sqrt(2 * integral of L(f) over 100 kHz..50 MHz) / (2 pi f0), f0 = 1.0 GHz,
   integrated in log-log segments (exact for power laws).

## The step rules and their figures

The rules (shared notes, toolchain): trap integration; at least 50 time points a ring cycle wherever a
frequency, a period or a phase is read, and 200 where jitter is read. Each run's time points in every ring cycle
of its read window are counted (scripts/measure.py points_per_cycle), and model/jitter.py step_figures prints the
least of each kind as a figure ("name = number", the format of mdllbench.emit), then fails the estimate
(JitterError: no jitter_ps) when one is under its rule; both figures are printed before the check, so a count
under its rule is still seen:

| figure | runs | what they read | rule |
|---|---|---|---|
| jitter_freq_steps_per_cycle_min | the band search's and the codes' runs (seek_*, op_*), the free run over 6..13 ns, the two line runs | a mean frequency | 50 |
| jitter_isf_steps_per_cycle_min | the kicked and free runs, from the cycle before the first kick to their ends | each kick's phase shift (the ISF) | 50 |

The ISF runs fall under the rule of 50: they read a phase, each kick's steady shift of the ring's edges
against the free run, which the notes' rule names with a frequency and a period. The 200 is for jitter read
from a transient (a spread of its periods, as the loop bench's dj_pp_ps); no run of the estimate reads one: the
notes give the ISF from charge kicks in a transient and the noise from .noise, and jitter_ps is computed from
the two, not read from edges. Held to 200 anyway (ISF_STEPS 210, 208 points a cycle at the fewest), the same
estimate gave jitter_ps 24.4822 against 24.4809 at 99 points (docs/model.md, The block simulations' time steps).
Before, the counts were held to these rules too, but printed only as a log line in the model bench (the jitter
bench printed them as steps_per_cycle_min and isf_steps_per_cycle_min).

Run: `signoff sim signoff/mdll.toml jitter --corner tt --out build/signoff/h2_jitter`, tt (1.8 V, 27 C),
schematic, the working tree with these changes on commit 7fd333f (it printed 'commit 7fd333f (modified)'; no
commit since 106261b touches the estimate); every figure an estimate:
jitter_ps = 24.4803 (24.48 in the clean-clone run of 4a6f983; every source's part as in the table of
commit 3abe291 below, to every printed digit), jitter_freq_steps_per_cycle_min = 58 (the fewest: op_b27_c24;
seek runs 61-108, the other codes 61 and 65, the free and line runs 98-99), jitter_isf_steps_per_cycle_min = 99
(kicked and free runs). Operating point band 27, code 14. CPU 735.8 s (user + system, /usr/bin/time), wall 557 s,
on the shared machine. The model bench, which prints the same figures through its held log, was not run.

## Results on the drawn ring

Runs: the model bench at tt, which runs this estimate beside its block simulations, `signoff sim signoff/mdll.toml
model --corner tt --out build/signoff/RUN` (docs/model.md, On the drawn ring, for the trees, CPU and wall), tt (1.8 V,
27 C), the drawn ring's merged extraction with the other blocks' schematics; every figure an estimate. The sources'
parts are `analyse` on each run's jitter folder (no simulation: the figures of the run's own data, jitter_ps to
every printed digit); the schematic's column is the clean-clone CI run of 3253da9, analysed alike (the same parts as
the table of commit 3abe291 below).

| | schematic (CI of 3253da9) | drawn ring A: h6_model_tt (extraction of 20:57 UTC, stage pfets 0.2 um) | drawn ring B: h6_model_tt2 (extraction of 21:32 UTC: stage pfets 0.15 um, the mux's select latch half redrawn, uncommitted) |
|---|---|---|---|
| jitter_ps | 24.4803 | 19.3689 | 18.5939 |
| current generator | 24.0356 | 19.0561 | 18.2730 |
| bias | 3.4118 | 2.8773 | 2.8693 |
| delta-sigma quantization | 2.9904 | 1.7074 | 1.6343 |
| starving mirrors | 0.7661 | 0.6745 | 0.7154 |
| stage devices | 0.5558 | 0.5560 | 0.5990 |
| DAC string and switches | 0.2519 | 0.2029 | 0.1910 |
| DAC filter resistor | 0.1275 | 0.0953 | 0.0864 |
| bench and logic pins | 0.1057 | 0.0895 | 0.0895 |
| band bank | 0.0472 | 0.0469 | 0.0663 |
| ring loads | 0.0080 | 0.0072 | 0.0073 |
| operating point: band, code; MHz a code | 27, 14; 7.84 | 27, 18; 5.58 | 24, 20; 5.62 |
| ring at the end of the free run | 1006.27 MHz | 1001.39 MHz | 1005.78 MHz |
| starving lines VCN, VCP (rad/C) | 2.565e13, -6.316e12 | 2.178e13, -5.734e12 | 2.158e13, -6.945e12 |
| ISF gamma rms n1, n2, RING (rad/fC) | 0.00812, 0.00855, 0.00692 | 0.00711, 0.00814, 0.00692 | 0.00769, 0.00788, 0.00636 |
| jitter_freq_ / jitter_isf_steps_per_cycle_min | 58 / 99 | 59 / 99 | 61 / 99 |

The band search on the drawn ring read band 10 (548 MHz) again to 14 ns: its short run held two rising edges in 6..10
ns (docs/failures/jitter-drawn-ring-slow-seek-band.md); bands 21, 27 and 28 were read as before (in B band 10 ran at
613 MHz and held three: no run again). The row stays missed
by more than twice its 8 ps, and the current generator's flicker through VCN still sets it (19.06 of 19.37 ps in A, 18.27 of 18.59 in B):
the drawn ring's lower VCN sensitivity (-15 %) and its smaller step a code at the operating point (the DAC's
quantization term -43 %) lower the estimate, the ring's own devices are unchanged (the stage devices 0.556 ps in
the schematic and in A). Commit c4155f1's own ring (stage pfets 0.15 um with the mux as committed) has no estimate: its extraction was replaced before one ran, and signoff refuses it against the redrawn mux's schematic (docs/model.md, On the drawn ring). Not run on the drawn ring: the jitter bench alone, other corners, mismatch.

In the clean-clone CI run of f0494cc (`CI=true bash .ci/run`, make test: the model bench at tt, this estimate
beside its block simulations, on the drawn ring of commit a647119 as its merged extraction, the stages' pfets at
0.15 um and the select latch sized for its wiring, with the other blocks' schematics; docs/ci.md, The runs): jitter_ps
21.62 (signoff's 21.619, at most 8: missed), an estimate. Its sources' parts were not analysed.

## Results

Run: `signoff sim signoff/mdll.toml jitter --corner tt` at commit 911f5b9, tt (1.8 V, 27 C), schematic;
every figure an estimate. Operating point: band 10, code 15 (1002 MHz 18..24 ns after the start; 1009 MHz
at the end of the free run, 10.7 MHz per code). ISF: gamma rms 0.022, 0.031 and 0.024 rad/fC at n1, n2
and RING, dc -0.006, -0.004 and -0.005 rad/fC (nearly sinusoidal, 120 degrees apart). Starving lines:
6.6e13 rad/C (VCN, +5.2 MHz per 0.5 uA) and 2.0e13 rad/C (VCP). Free ring: L(1 MHz) = -64 dBc/Hz.

| source | rms jitter (ps), estimate |
|---|---|
| ring's current generator (its V-to-I diodes, their copies and quarter-unit sources, VCN/VCP diodes) | 25.8 |
| bias (VBP into the generator's quarter-unit sources and the replica string) | 6.5 |
| delta-sigma quantization through the DAC filter (quantization term) | 5.4 |
| starving mirrors of the stages | 2.1 |
| stage devices (inverters and the mux) | 1.3 |
| DAC string and switches | 0.44 |
| DAC filter resistor | 0.22 |
| logic pins' kit buffers | 0.14 |
| band bank | 0.10 |
| ring loads (counter, quantizer, output buffer inputs) | 0.03 |
| **total (root-sum-square)** | **27.3** |

The estimate misses the specification's 8 ps by more than three times. The ring's own devices give about
2.5 ps; the rest is the current generator's low-frequency noise, which reaches every stage at once through
VCN: at 1 MHz, about 86% of VCN's noise current comes from the V-to-I diodes xda and xdb (nfet w=2 l=1, a
few uA each, flicker), copied 24 times into VCP1 and then into the band legs, and most of the rest from the
quarter-unit VBP sources xiba and xibb (pfet w=1 l=1) and the x24 copies xma and xmb
(docs/failures/jitter-generator-flicker.md). Sensitivity on the same run's data (`analyse`): beta = 0.5
gives 40.8 ps; a loop bandwidth of 0.5 or 4 MHz gives 28.5 or 26.4 ps.

Plot: docs/plots/phase_noise_tt.png (L(f) by source at the output, the free ring's total, and the ISF).

## What is not covered

- The reference's own phase noise (the benches' reference is an ideal pulse source behind 50 ohm and a kit
  inverter), the supply's noise, and substrate coupling.
- The injected edge's own noise: the mux's REF path while SEL = 1, the INJ gate and the counter's SEL
  timing are not in the frozen ring (injection is off in every deck); nor is the output buffer's (mdll_buf)
  additive noise on CKOUT, nor the quantizer's (mdll_tspc) aperture noise, which the loop's bang-bang gain
  would scale.
- beta is assumed 1 (the mux replaces the ring's edge), not measured; the loop is taken as linear with a
  2 MHz bandwidth, not derived from the bang-bang quantizer's dithered gain.
- Deterministic terms: the quantizer's limit cycle, the delta-sigma's tones (its quantization is modelled
  as white), reference spurs (the row det_jitter holds them).
- Cyclostationary noise is taken as one process per device whose amplitude follows the cycle (sampled at
  16 phases of a settled cycle, the ring held at each phase by DC sources; the starving nodes of each stage
  settle to their DC values there); correlations between devices and between nodes are neglected; the
  lines' ISF is quasi-static (their dc value), with the line's pole measured at the stopped ring.
- The ISF is measured from 9 ns to about 73 ns after the start, the ring settled (its period 994.2 ps at
  9 ns, 993.8 ps at the end at tt); aliases beyond |m| = 10 are left out.
- Other corners and mismatch: only tt was run, on the schematic and on the drawn ring's extraction (Results on the drawn
  ring); the extraction is of capacitance only (no wire resistance).
- Wall time and CPU: see "The estimate's simulated work" below.

## The estimate's simulated work (commit 3abe291)

What changed (model/jitter.py, model/jitter_decks.py): the band search reads short runs (6..10 ns after
the start, code 16), the bands of a round in one deck, and picks its next bands around the linear
interpolation of the period in the band (4 short runs at tt instead of 6 runs of 24 ns); only the chosen
band's codes 16, 8 and 24 are read as before (18..24 ns, 16 ps, now in one deck: their data files are
byte for byte those of the run before). The kicked and free runs carry 10 kicks a node instead of 20, one
node after the other, 2.1 cycles apart (5 % slack for a ring slower than the operating point's estimate),
from 9 ns on instead of 17 ns: 73.6 ns instead of 159.7 ns. The line runs share the free run's deck and
the 16 frozen phases one noise deck. Unchanged: the 10 ps step of the kicked, free and line runs, trap
integration, the step rules and their figures, the 16 frozen phases, the API and the command line.

Runs, each `/usr/bin/time -v signoff sim signoff/mdll.toml jitter --corner tt --out build/signoff/jitterwork_NAME`
at tt (1.8 V, 27 C), schematic, alone, on the shared 8-core machine (load average about 24 during the
first, 9 to 24 during the second):

| | before: commit 8aefdff (jitterwork_base) | after: commit 3abe291 (jitterwork_c2) |
|---|---|---|
| CPU (user + system) | 1151.1 s | 720.9 s (62.6 %) |
| wall | 724 s | 567 s |
| transient time points (rows of the decks' data files) | 47734 | 25064 (52.5 %) |
| operating-point runs | 8 x 1516 | 4 x 641 (search) + 3 x 1516 (codes) |
| kicked, free run | 17054, 15922 | 7943, 7379 |
| line runs | 2 x 1315 | 2 x 1315 |
| ngspice decks | 15 | 6 |

The CPU came to 62.6 % of the run before, not the 60 % aimed at: the time points fell to 52.5 %, but the
frozen-phase .noise analyses, which were not cut, take some 150 s of CPU alone (one deck of 16 phases ran
154 s). An intermediate run of the same code with 2 noise decks and separate line runs took 720.6 s.

Figures, before and after (printed by the runs; differences against jitter_ps 24.4816 ps):

| figure | before | after | difference | of jitter_ps |
|---|---|---|---|---|
| jitter_ps | 24.4816 | 24.4803 | -0.0013 | -0.005 % |
| current generator (ps) | 24.0356 | 24.0356 | 0 | 0 |
| bias | 3.41179 | 3.41179 | 0 | 0 |
| delta-sigma quantization | 2.99044 | 2.99044 | 0 | 0 |
| starving mirrors | 0.793649 | 0.766140 | -0.0275 | -0.11 % |
| stage devices | 0.576109 | 0.555794 | -0.0203 | -0.08 % |
| DAC string and switches | 0.251892 | 0.251892 | 0 | 0 |
| DAC filter resistor | 0.127456 | 0.127456 | 0 | 0 |
| bench and logic pins | 0.105710 | 0.105710 | 0 | 0 |
| band bank | 0.049223 | 0.047237 | -0.0020 | -0.008 % |
| ring loads | 0.008459 | 0.007962 | -0.0005 | -0.002 % |
| free ring L(1 MHz) (dBc/Hz) | -63.22 | -63.2202 | | |
| operating point | band 27, code 14, 7.84 MHz per code | the same (the same three code runs) | | |
| ring at the end of the free run | 1006.66 MHz | 1006.27 MHz (its slow drift: the end is now at 73 ns) | | |
| starving lines | 2.565e13, -6.316e12 rad/C | the same (the same 6..13 ns window, byte for byte) | | |
| ISF gamma rms n1, n2, RING (rad/fC) | 0.00756, 0.00900, 0.00708 | 0.00812, 0.00855, 0.00692 | | |
| ISF dc n1, n2, RING (rad/fC) | 0.00067, 0.00229, -0.00156 | 0.00103, -0.00037, -0.00007 | | |
| steps_per_cycle_min (rule 50; now jitter_freq_steps_per_cycle_min) | 58 | 58 | | |
| isf_steps_per_cycle_min (rule 50; now jitter_isf_steps_per_cycle_min) | 99 | 99 | | |

The estimate's resolution: jitter_ps rests on the VCN line's sensitivity (24.04 of 24.48 ps), whose
frequency shift read over halves of its window (6..9.5 and 9.5..13 ns) of the run before spreads by
+-0.4 % (2.039 to 2.050 MHz): about +-0.1 ps of jitter_ps. The ISF's kicks scatter about a smooth
three-harmonic curve by 0.0007 to 0.001 rad/fC a kick (10 to 13 % of its rms) in the run before, so each
node's rms from 10 kicks is known to some +-4 % and its dc to some +-0.001 rad/fC; the +q and -q halves of
the run before gave 0.546 and 0.558 ps (stage devices) and 0.754 and 0.775 ps (starving mirrors) against
0.576 and 0.794 ps from all 20. Every difference above lies inside that: jitter_ps moved by 0.005 %, the
largest part by 0.11 % of jitter_ps (the ISF-borne parts by 3.5 % of their own value, the sparser sampling
of the ISF: re-sampling the 20-kick ISF of the run before at 10 phases gave 3 to 5 % less).

Not run then: other corners, the model bench around the estimate, the whole CI; the clean-clone CI of 4a6f983
ran the model bench with this estimate at tt afterwards: jitter_ps 24.4803, steps as above (docs/ci.md, The runs).
