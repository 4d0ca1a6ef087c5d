# bands: ngspice's device bypass reads the bands high and triples the settling drift

**Seen** (band bench, schematic, tt -40 C, the bench of 106261b with `bypass=1` added to its deck's `.option`
line; docs/bands.md, "Tried and not taken: cuts of the step, of the tolerances and ngspice's device bypass"):
22 % less CPU (464 against 594 s, the same 288k Newton iterations, matrix load 305 against 435 s), but the bands
read up to 0.29 % high (code 0: mostly +0.1 to +0.28 % from band 2 on; code 31 up to +0.22 %), the overlap of
bands 20 and 21 moved by 0.20 points, and the settling drift went from -0.053 % to -0.155 %. The bench's own
accuracy, measured by the same bench at 80 points a cycle throughout, is about 0.16 %.
**Runs:** `signoff sim signoff/mdll.toml bands --corner tt --at temp=-40 --out build/signoff/h4_bypass_tt_m40`
(and h4_cut_tt_m40, h4_cut2_tt_m40, h4_cut3_tt_m40 for the tolerances below), in a worktree of a674551 (the band
bench, circuits and deck of 106261b) with only the `.option` line of benches/bands.py changed; the unchanged bench
h4_base_tt_m40 in a worktree of 106261b.
**Cause:** the bypass keeps a MOSFET's last evaluation while its voltages and currents move by less than reltol
of their size (plus vntol, abstol). At ngspice's reltol of 1e-3 that holds ring and generator devices that are
still moving, by up to 1.8 mV at the rail, with their charges from the last evaluation: an error of one sign on
every cycle. The saving is those held devices: the static ones (the DAC at its code, the bias, the static logic
buffers, some half of the 468 MOSFETs) are a small part of it. With reltol 1e-4 and trtol 70 (the same
truncation control, trtol x reltol) the matrix load fell by 7 % an iteration while the iterations rose 4 %
(613 CPU s), and the bands still moved by up to 0.26 %; with abstol 1e-13 as well the matrix load an iteration
did not fall at all (686 s; likely the off devices, whose leakage moves by more than 1e-13 A, no longer pass the
bypass's current test); with vntol 1e-4 as well, 600 s and up to 0.31 % (drift -0.207 %).
**Fix (bench):** none: the band deck keeps ngspice's tolerances and no bypass. The shared toolchain notes had
found the same on the loop deck (edges moved by up to 24 ps).
**Open:** whether a bypass limited to the static devices (which ngspice's options cannot select) would keep the
figures; decks cut to bands 0-7 had shown 25-39 % less CPU with reltol 1e-4, which the full runs did not
(it was not found whether the slow bands bypass more or the pairs of cut decks met unequal load).
