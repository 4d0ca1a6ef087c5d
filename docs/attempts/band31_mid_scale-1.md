# band31_mid_scale, attempt 1: the stages' inverter pfets at l=0.15

Aim: band 31 at DAC code 16 (the DAC's mid-scale) at least 1000 MHz at ss, -40 and 125 C, on the drawn ring,
extracted, while range_low holds (band 0 at code 0 at most 800 MHz at ff -40 C). On the drawn ring of commit
036cd14 the band bench read 943.9 MHz at ss -40 C (f_b31_c16_mhz; docs/bands.md, A trial on the drawn ring), and
its code 31 1004.9 MHz.

## Where the period goes (extracted, before the change)

Every figure below is from the drawn ring's merged extraction (`make extracted`: layout/ring.py, Magic,
scripts/merge_parallel.py), run in a short deck that is not in the project: benches/ring_alone.sp as
`signoff sim signoff/ring.toml ring --corner ss` wrote it (its run.sp, the extracted ring in its cells.spice),
with the DAC copy's code and the band code changed, the corner's model files and supply set for ff, and six edge
delays read at VDD/2 in the first ring cycle after 30 ns (each ring node's edge from the edge of the node before
it). VCTRL, VBN and VBP come from the unloaded bias and DAC copies at that code, as in the ring bench. One ngspice
thread a run; wall and CPU seconds of each run in the tables. At ss -40 C band 31 code 16 this deck reads 941.8
MHz against the band bench's 943.9.

| run (commit 036cd14, unchanged) | MHz | mux fall | stage 2 rise | stage 3 fall | mux rise | stage 2 fall | stage 3 rise | wall / CPU s |
|---|---|---|---|---|---|---|---|---|
| ss -40 C, band 31, code 16 | 941.8 | 122.5 | 212.5 | 114.0 | 286.4 | 137.0 | 189.4 | 70.5 / 70.1 |
| ss 125 C, band 31, code 16 | 955.7 | 155.5 | 187.8 | 132.6 | 243.5 | 157.1 | 169.7 | 64.9 / 64.8 |
| ff -40 C, band 0, code 0 | 652.6 | 187.8 | 404.7 | 119.4 | 363.2 | 249.8 | 207.3 | 78.2 / 77.8 |

(delays in ps; the stage 3 rise at ss 125 C from a second run of the same deck, 49.1 s, the same 955.7 MHz.)

At ss -40 C the three rises are 688 of the 1062 ps (65 %). VCP, the pfet starve mirrors' gate, sits at 0.28 V
(VDD 1.71 V): the starve pfets are nearly fully on, so the rises are set by the inverter pfets' own drive and
the nodes' loads, not by the starving. The ring bench (`signoff sim signoff/ring.toml ring --corner ss
--out build/signoff/h5_ring_ss_base`, 86 s wall, 162 CPU s) read ring_high 1010.5 and 1046.2 MHz at -40 and
125 C; the same deck at ff -40 C, band 31, code 31, 1739.5 MHz at 57 time points a cycle (59 s).

## Estimates on edited copies of the extraction

Device lines of the merged extraction edited (sizes only; the wiring's capacitance unchanged), same deck:

| edit | ss -40 C b31 c16 | ss 125 C b31 c16 | ff -40 C b0 c0 |
|---|---|---|---|
| none | 941.8 | 955.7 | 652.6 |
| stages' inverter pfets l 0.2 -> 0.15 | 1072.6 | 1098.4 | 753.4 |
| stages' inverter pfets l 0.2 -> 0.175 | 1005.0 | - | 687.1 |
| stage 3's inverter pfet alone l 0.15 | 1000.2 | - | 699.6 |
| the mux's two data pfets (REF, FB) l 0.2 -> 0.15 | 992.6 | - | 683.2 |
| stages' pfets l 0.15 and the mux's data pfets l 0.15 | 1135.1 | - | - |
| stages' inverter pfets w 10 -> 14 (l 0.2) | 935.9 | 946.3 | - |
| the pfet starve mirrors and the VCP diode l 0.5 -> 0.35 | 935.5 | 943.1 | - |
| the mux's feedback pull-up stack (select and data pfets) w 15 -> 20 | 933.5 | 934.1 | - |

Each run 55-73 s wall and CPU alike. Wider pfets and a wider feedback stack are slower: their gates load n1, n2
and RING more than their drive gains. A shorter pfet is faster on both counts (more drive, a quarter less gate).
l=0.175 leaves 0.5 % at ss -40 C; the mux's data pfets at l=0.15 on top of the stages' would take band 0 at ff
-40 C within a few % of 800 MHz. Taken: the stages' pfets at l=0.15, nothing else.

## The change

- circuits/mdll_stage.sp: xmp (the inverter pfet of stages 2 and 3) w=10 l=0.2 -> w=10 l=0.15 (the kit's
  minimum); its junction areas unchanged (they follow w). The nfet stays l=0.2, the starve mirrors as they were.
  The stage devices give 1.3 of the 27.3 ps jitter estimate at tt (docs/jitter.md); the generator and its V-to-I
  diodes, which set it, are unchanged.
- layout/ring.py: the two stages' pfets drawn at l=0.15, their end strips 0.05 um wider (SE_P = 0.50 um) so that
  each stage's pfet keeps its nfet's footprint: drain strip, input pad and ends at the same x, the ring core and
  everything right of it where they were. Drawn first with the old end strips, the pfet's input pad stood 0.1 um
  left of the nfet's on the same ring-channel track and the two via1 cuts merged (KLayout via.1a_b, 8 markers).

`make layout-check ONLY=drc,lvs,pex` on the working tree (commit 036cd14 with the change): drc, lvs and pex
pass (14.6 s wall, 23.8 CPU s); the extraction holds both pfets at w=5 l=0.15 m=2, 461 MOSFETs merged into 184.

## Measured on the extraction

Same deck as above on the new merged extraction:

| run | MHz | mux fall | stage 2 rise | stage 3 fall | mux rise | stage 2 fall | stage 3 rise | wall / CPU s |
|---|---|---|---|---|---|---|---|---|
| ss -40 C, band 31, code 16 | **1074.4** | 111.4 | 160.5 | 102.1 | 278.6 | 134.5 | 143.7 | 56.1 / 56.0 |
| ss 125 C, band 31, code 16 | **1100.3** | 142.9 | 133.7 | 120.7 | 229.1 | 155.1 | 127.2 | 53.2 / 53.0 |
| ff -40 C, band 0, code 0 | **753.9** | 172.9 | 286.9 | 112.4 | 352.1 | 261.0 | 141.2 | 54.8 / 54.7 |

Band 31 at code 16: +14.1 % at ss -40 C and +15.1 % at ss 125 C, 7.4 % and 10.0 % over the 1000 MHz. Band 0 at
code 0 at ff -40 C: +15.5 %, 5.8 % under the 800 MHz. The rises are 63 % of the period at ss -40 C (583 of 931
ps); the mux's rise through its three-high pfet stack (279 ps) is now the largest edge.

The ring's other figures (the ring bench, `signoff sim signoff/ring.toml ring --corner C --out
build/signoff/h5_ring_C`, both temperatures side by side):

| corner | ring_high -40 C (MHz) | ring_high 125 C (MHz) | steps a cycle (least) | ring current (uA) | wall / CPU s |
|---|---|---|---|---|---|
| ss | 1154.8 | 1200.6 | 86, 83 | 1087, 1302 | 58.3 / 106.9 |
| tt | 1557.9 | 1529.0 | 64, 65 | 1474, 1694 | 57.1 / 106.2 |
| ff | not printed: 48 time points a cycle (2054 MHz from its period) | 1914.3 | 48, 52 | 1989, 2190 | 61.3 / 107.9 |
| ff, the bench's largest step 8 ps instead of 10 (a copy, not in the project) | 2055.1 | 1915.2 | 60, 65 | 1989, 2190 | 70.8 / 129.5 |

At ff -40 C the fastest band now runs at 2.05 GHz, where the ring bench's 10 ps largest step gives 48 time points
a cycle (the step rule asks for 50), so the bench does not print f_high_mhz there and ring_high is unmeasured at
ff -40 C; with 8 ps it reads 2055.1 MHz at 60 points. Any bench with a fixed 10 ps step that reads band 31 at code
31 at ff -40 C has the same limit (benches/modelbench.py's tune decks, TUNE_TMAX = 10 ps); band 31 at code 16
there reads 1948.5 MHz at 51 points (same deck as above, 55 s), the duty bench's probes' case.

Band overlap, same deck: bands 0 and 1 at ff -40 C, band 0 at code 31 815.6 MHz and band 1 at code 0 764.5 MHz:
6.69 % (6.82 % before: 706.8 and 661.7 MHz); bands 30 and 31 at ss -40 C, band 30 at code 31 1081.7 MHz, band 31
at code 0 945.7 MHz: 14.4 %. The DAC's span in band 31 at ss -40 C: 945.7, 1074.4 and 1154.8 MHz at codes 0, 16
and 31 (the last from the ring bench).

## The same change on commit 0161d9b

Commit 0161d9b redrew the band bank (bits 0 and 1 on larger MIM units). The same change applied to it (working
tree of 0161d9b, `make layout-check ONLY=drc,lvs,pex`: drc, lvs and pex pass, 15.0 s wall, 25.0 CPU s), the same
deck on its merged extraction, before / after: band 31 at code 16 941.5 / **1074.0** MHz at ss -40 C (58.6 / 54.0
s) and 955.4 / **1099.9** MHz at ss 125 C (55.0 / 52.6 s); band 0 at code 0 651.1 / **752.2** MHz at ff -40 C
(69.3 / 66.9 s). The ring bench at ss (`signoff sim signoff/ring.toml ring --corner ss --out
build/signoff/h5_ring_ss`, 73.5 s wall, 134.6 CPU s): ring_high 1154.3 and 1200.1 MHz at -40 and 125 C, 86 and 83
time points a cycle.

## Verdict

Met on the extraction, in a short deck beside the ring bench: band 31 at code 16 1074.4 and 1100.3 MHz at ss -40
and 125 C, band 0 at code 0 753.9 MHz at ff -40 C (1074.0, 1099.9 and 752.2 MHz on commit 0161d9b). Not run: the
band bench (bands.f_b31_c16_mhz and range_low, range_high, band_overlap at every corner) on this ring, the drawn
bank bench, the duty, injection, loop and model benches. The ring bench's fixed 10 ps step no longer reaches 50
points a cycle at ff -40 C (2.05 GHz): ring_high there needs the bench's step at 8 ps (or finer) before it is
measured.
