# Plots

Each plot names the run that made it and its netlist: 'schematic' is the transistor netlists of circuits/ with
their estimated wire loads (the ring's as they stood before it was drawn); 'drawn ring' is the ring's drawn
layout, extracted (layout/ring.py, `make extracted`), with the schematics of the other blocks, the netlist of
every run since commit 036cd14; phase_noise_tt.png is an estimate computed from simulated sensitivities and
device noise (not a noise simulation).

| plot | what | run |
|---|---|---|
| lock_tt_n10.png | the loop's lock transient at tt, N = 10: the injected cycle's period error per reference cycle, the DAC code, VCTRL and the logic's controls, through standby, wake and reference loss. It does not lock: from the quarter-period start the error falls through zero at some cycle 27, overshoots to -55 ps, and settles where the quantizer flips, some 20 ps short; its largest over the last 10 cycles before standby is 25.6 ps (docs/loop.md, The clean-clone CI run of bdc31df) | the loop bench of `make test` (`CI=true bash .ci/run` on a clean clone) at commit bdc31df, tt, N = 10, drawn ring |
| bands_CORNER_TEMPC.png (tt, ss, ff at -40 and 125 C) | tuning curves of the five-bit band bank ring: every band (0..31) at DAC codes 0 and 31, with the real bias, DAC and the ring's loads | the band bench of `make test` (`CI=true bash .ci/run` on a clean clone) at commit 2016c78, each corner and temperature, drawn ring |
| phase_noise_tt.png | the jitter estimate at tt, 1.0 GHz (band 10, code 15): L(f) by noise source at the output (after the injection and the loop) with each source's rms jitter over 100 kHz..50 MHz, the free ring's total, and the charge-kick ISF of the three ring nodes (docs/jitter.md); an estimate, not a noise simulation | `signoff sim signoff/mdll.toml jitter --corner tt` at commit 911f5b9, tt, schematic |
| injection_tt.png | the injection's transfer at tt, N = 10 on the drawn ring with the select latch sized for its drawn wiring: the injected edge against the reference's position x in the window; references from -0.095 T to +0.51 T injected, the injected cycle 4.4 ps short at the quantizer's flip (docs/injection.md) | `signoff sim signoff/mdll.toml injection --corner tt --at nsel=10` on the working tree of commit a083769 with the latch's sizes and drawing that the next commit holds, drawn ring |
| injection_ss.png, injection_ff.png | the injection's transfer at ss 125 C and ff -40 C, N = 10, on the drawing as it stands (docs/injection.md) | `make injection CORNER=ss` and `CORNER=ff` at commit 25d8847, drawn ring |
| ring_layout.png | the drawn ring (layout/ring.py) | `make layout` (layout/ring.py writes it beside the GDS) |
