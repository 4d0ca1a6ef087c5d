# The loop bench's presets put the lock code 1.3-1.45 LSB above the loop's settled code

**Seen:** the loop bench at tt on this tree (`signoff sim signoff/mdll.toml loop --corner tt --at nsel=8` and
`nsel=10`, drawn ring extracted; the same figures as the clean-clone CI run of 2016c78): lock code 14.18 and 15.44
from the presets, against a mean code of 12.75 and 14.15 over the 20 cycles before standby
(preset_minus_final_code 2.25 and 1.85, where the preset's rule, the lock code rounded down plus one, puts 0..1).

**Cause:** mostly the presets' reading. The lock code came from a straight line between two settled points, code 16
and code 0 (or 31), and the band's tuning curve bends: at band 26 the line puts code 14 at 987.2 MHz where the ring
runs at 992.2 MHz, some 0.5 LSB. The points were also read over 22-30 ns: 5 ns of REF high, where the reference's
pull slows the ring by 0.7 %, and 3 ns of REF low, so the read came out 0.1 % below the whole periods after it.
What is left belongs to the closed loop: the loop settles where the quantizer flips, and the injected cycle's error
there is -17 and -38 ps on average, so its free cycles run 0.20 and 0.42 % slow. On top of that the ring keeps
creeping up for hundreds of ns after its start (+0.13 % from 20-40 ns to some 290 ns after it). The loop deck's
free ring before its first injection reads 0.8 % fast only because it is read 5-15 ns after the start, in the
start-up transient: held at a fixed code, the loop deck runs the ring at the open-loop deck's frequency from 25 ns
after the start (docs/model.md, The loop bench's presets against the loop's settled code).

**Fix (in part):** benches/loop.py refine_lock_code. In the chosen band, the lock code is read again between the
two whole codes about it, each point read over two whole reference periods (20-40 ns): 13.46 and 15.15 at N = 8 and
10, 0.71 and 1.00 LSB above the settled code where they were 1.43 and 1.29. The loop's own bias and the creep are
not removed: a preset within 0.5 LSB of the settled code would need the injected cycle's error at the loop's flip.
