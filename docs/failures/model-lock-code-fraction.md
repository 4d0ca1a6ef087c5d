# model: the cold start falls off a cliff when the lock code lies near a whole DAC code

**Seen:** the model bench with its code-16 tune decks at a step that follows each band (`signoff sim
signoff/mdll.toml model --corner ss --out build/signoff/h3_model_ss_after`, a worktree of commit 7fd333f, whose
model, logic and model bench are commit 106261b's, with the steps of docs/model.md, "The block simulations' time
steps"; schematic blocks, model): N = 9 did not lock
within the 30 us run (cold_start_bound_us = 30, no wake measured at N = 9), where the same bench with 10 ps decks
(`--out build/signoff/h3_model_ss_before`, a worktree of commit 0f0d94d: 106261b's model, logic and benches) gave 7.06 us (cold_start_us 9.41 at N = 10,
met). The coarser step moved the code-16 periods by +0.023 to +0.103 % (mean +0.055 %); every other parameter
within 0.14 uV and 0.5 ps. An earlier try of the same steps (cf5610c) gave 29.84 us at N = 9.

The model on the 10 ps run's own parameter file (its params.json), every ring frequency scaled by a factor
(model/rtl_loop.py's case key `scale`; the RTL of commit 106261b through cocotb, the bench's own cold-start and
wake cases), without any block simulation:

| ring frequency x | 0.9993 | 0.9997 | 1 | 1.0003 | 1.0007 |
|---|---|---|---|---|---|
| ss, N = 8: cold start (us) | 7.32 | 7.11 | 7.07 | 7.01 | 29.57 |
| ss, N = 9: cold start (us) | none in 30 us | 29.81 | 7.06 | 7.21 | 6.98 |
| ss, N = 9: integrator at the end (LSB), mean and range | 10.955, 10.80-11.11 | 10.930, 10.80-11.06 | 10.917, 10.86-10.97 | 10.897, 10.84-10.95 | 10.875, 10.84-10.91 |
| ss, N = 9: injected-cycle error, last 300 cycles (ps) | -22.6 to +24.1 | -19.1 to +8.1 | -12.6 to +8.8 | -12.4 to +10.7 | -8.9 to +10.0 |
| tt (tests/cases/model_params_tt.json), N = 10: wake (us) | 0.648 | 0.618 | 0.698 | 0.798 | none in 4 us |

Over 0.997 to 1.003 in steps of 0.001 (N = 8, 9, 10), 5 of the 21 cold starts at ss and 3 of 21 at tt never met
the 15 ps criterion for good (no lock, or a lock only in the run's last 0.3 us); 4 of the 21 wakes at ss and 1 at
tt did not lock within 4 us, and 1 and 2 more took 3.76 to 3.90 us.

**Cause:** neither the band search nor the acquisition. In every case the band search chose the same band (31 at
ss), the loop closed and the lock flag rose; the code search's trials near their threshold (up to 128 cycles each)
move the lock by up to 1.2 us, a bounded step. What moves by a whole 20 us is the settled loop: the lock code (the
integrator's value the loop settles about) moves by about 0.07 LSB with a 0.07 % period change (one LSB is about
1 % of the frequency), and when it comes within about 0.1 LSB of a whole code the first-order delta-sigma's LSB
toggles are isolated (one reference period at the next code every 10 to 30 periods). One such period's charge
into the DAC's RC filter (46.6 ns at ss, 18.1 mV LSB) moves VCTRL by some 0.2 LSB for the next reference periods,
and over the ring's N - 1 free-running cycles (band 31 at ss: about 9.4 MHz a LSB, 85 to 100 ps a LSB at the
quantizer at N = 10 to 8) the injected cycle's error by -19 ps (ss, N = 9: e.g. -8.2 ps, -19.1 ps, -13.8 ps in
the three cycles after a toggle to code 10 at acc 10.875), past the 15 ps lock tolerance. The criterion (within
15 ps from that cycle to the end of the record, scripts/measure.py lock_time) is then met only at the record's end
or never. Near a whole code the quantizer also loses its dither, and the bang-bang limit cycle widens to
+-0.13 LSB, so the toggles keep coming. Away from a whole code the toggles come every cycle or two and the filter
averages them. The model is not at fault: the transistor loop shows the same isolated excursions (+18 to +27 ps
every 5 to 7 cycles at tt, docs/model.md, the agreement bench's Results).

**Fix tried (not taken):** in the logic: the delta-sigma steps on both REF edges (rtl/mdll_dsm.sv: two half-period steps a
reference period, one residue for each edge, a dual-edge output register code = q_r ^ q_f), so that an isolated
toggle lasts half a reference period and its kick is halved (about 8 ps at ss). Figures of the model alone with that
delta-sigma, on the parameter files above, through model/rtl_loop.py (no block simulation), the ring's frequency
scaled 0.997 to 1.003 in steps of 0.001, N = 8, 9, 10:

| logic | parameters | cold starts locked | cold start (us) | wakes within 4 us |
|---|---|---|---|---|
| 106261b | ss, 10 ps decks | 16 of 21 | 6.62-9.55 where locked | 17 of 21 |
| 106261b, both-edge delta-sigma | ss, 10 ps decks | 19 of 21 (the two others with the lock code within 0.005 LSB of a whole code: +17.2, +15.3 ps) | 6.40-9.46 | 21 of 21 |
| 106261b, both-edge delta-sigma | tt, tests/cases/model_params_tt.json | 21 of 21 | 7.86-9.70 | 21 of 21 (0.52-0.65 us) |
| a674551 | ss, the step that follows each band | 15 of 21 (N = 9 at x1 among the misses) | | 18 of 21 |
| a674551, both-edge delta-sigma | ss, the step that follows each band | 21 of 21 | 6.38-9.52 | 21 of 21 |
| a674551, both-edge delta-sigma | tt, the step that follows each band | 21 of 21 | 7.87-9.87 | 21 of 21 (0.53-0.68 us) |

At x1 with a674551's logic and the both-edge delta-sigma the cold start is 9.21 us at ss (N = 10) and 9.29 us at tt
on the new step's parameters, 9.41 and 9.43 us on the 10 ps ones. The wake at ss, N = 10, scatters over 1.2-2.4 us
with either delta-sigma (already over its 1 us limit). With the both-edge delta-sigma on commit a674551 the logic
bench (`signoff sim signoff/mdll.toml logic`, a worktree with rtl/mdll_dsm.sv and tests/rtl/tb_integ_dsm.sv so
changed) passed 22 of 22 cases, reset_unknown 0, and the RTL tests, Verilator's lint and Yosys passed. The final integrator step at 1/128 LSB as well (register
GAIN's gain_final reset value 1) made every ss cold start lock on the 10 ps parameters (worst error 14.7 ps) but
slowed the ss wake at N = 10 to 2.4-2.8 us; the final step alone, without the both-edge delta-sigma, does not help
(4 of 25 ss cold starts at N = 9 over +-0.6 % still fail). A MASH 1-1 on both edges makes the ripple the same at
every fraction but larger (+-12 to 15 ps). rtl/mdll_dsm.sv at a674551 still steps once a reference period: until
it steps on both edges the model bench's cold start at ss stays on the cliff. The model bench prints each cold
start's last 2 us (integrator mean and range, injected-cycle error range: `loop.settled`), so a lock code near a
whole code shows in its log.

**Not taken:** with the delta-sigma on both edges the stock flow missed setup (-3.67 ns through the kick's adder,
-2.03 ns with the kick's sum moved before the registers: a code launched on REF's falling edge has half a period,
less the DAC pins' 2 ns output delay and the clock tree's 1.3 ns, to reach the pins; docs/failures/logic-dsm-kick-adder.md),
so rtl/mdll_dsm.sv steps once a reference period as before, and the model bench's code-16 decks keep 10 ps, on which
the cold start is met at every corner (9.41 us at ss). The cliff stays in the logic, printed in the model bench's log
(each cold start's last 2 us), until the delta-sigma's timing is redesigned with the pins' timing for a code on both
edges.
