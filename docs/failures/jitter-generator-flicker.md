# jitter: the ring's current generator sets the jitter estimate, 27 ps against 8 ps

Seen (model/jitter.py, `signoff sim signoff/mdll.toml jitter --corner tt`, commit 911f5b9, schematic, an
estimate from charge-kick ISF and frozen-phase .noise, docs/jitter.md): 27.3 ps rms from 100 kHz to 50 MHz at
1.0 GHz (band 10, code 15), of which 25.8 ps from the ring's current generator, 6.5 ps from the bias and
5.4 ps from the delta-sigma's quantization; the ring's own stages and starving mirrors give about 2.5 ps. The
free ring's L(1 MHz) is -64 dBc/Hz.

Cause: every stage mirrors VCN, so the generator's low-frequency noise is frequency noise of the whole ring
(5.2 MHz per 0.5 uA into VCN). At 1 MHz about 86% of VCN's noise current is the flicker of the V-to-I diodes
xda and xdb (nfet w=2 l=1, a few uA each), which xma and xmb copy 24 times into VCP1 and the band legs copy
again into VCN; the quarter-unit VBP sources xiba and xibb (pfet w=1 l=1), feeding the same diodes, and the
bias's VBP give most of the rest. A gain of 24 from small devices multiplies their noise power by some 600.
The injection high-passes the ring's noise (about f_ref / 2 pi) but what the ring gathers over one reference
period stays: 27 ps.

Fix: not made here (the ring's redesign owns the generator). What the estimate says would move it: the
V-to-I's gain taken in area instead of in mirror ratio (diodes of the copies' size, 1:1 copies, the resistors
lowered for the same current: noise power down about 24 times for the same transconductance), longer and wider
diodes and quarter-unit sources (flicker falls with W*L), a filter capacitor on VCP1 or VCN well below the
band (the lines' poles are now near 32 and 63 MHz), and the delta-sigma term shrinks with the frequency step
per code (10.7 MHz per LSB here). Each can be checked by rerunning the bench; its per-source printout names
the source.
