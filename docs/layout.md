# The drawn ring (mdll_ring): floorplan and sign-off state

*Commits named here that main's history does not hold (be2bb22) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

`layout/ring.py` (one klayout.db script, `make layout`) draws mdll_ring flat in one cell: the injection mux with
its select and run latch, stages 2 and 3, the five-bit MIM band bank, the current generator with its V-to-I
resistors and the replica string. Devices are drawn shapes (diffusion, poly, contacts, implants, wells;
res_high_po and cap_mim_m3_1 in the kit's layers), wires are explicit rectangles. It writes
`build/gds/mdll_ring.gds` (never committed) and `docs/plots/ring_layout.png`. `layout/ring.py --test` draws the
first rule check: one stage with its starve devices and one MIM unit with its switch (cell ring_test, schematic
tests/cases/ring_test.sp), with the same row, channel and bank code as the ring.

Every figure below marked "now" is from layout/ring.py as committed at 308a6d9 (GDS from `make layout`), run on the
working tree after commit f51e0f8 that held the same script; the steps before it and the older rows are history.

![layout](plots/ring_layout.png)

## Floorplan

Size: 374.7 x 51.8 um (x -0.125 .. 374.56, y -15.35 .. 36.49), 19,424 um² (`signoff run signoff/ring.toml -j 2`,
mdll_ring.area_um2, this tree: the generator of the plant's span, its V-to-I resistors 3.5x shorter; 21,770 um²
with main's generator, 51,184 um² before).

- **Two rows facing each other.** The NMOS row at the bottom, its p-tap strip, VSS rail and VSS bus under it;
  the PMOS row above it, drawn mirrored, its n-well, n-tap strip, VDD rail and VDD bus on top. Every block puts
  its NMOS in the lower row and its PMOS right above them from the same x, so a gate's two halves lie one over
  the other. A device's m units are m fingers on one diffusion; the stages' inverters, the band switches of
  bits 1-4 and the run pull-up (xmpr) as fingers on shared drains; the starve devices and the VCN/VCP diodes as
  one finger of 2w for two units; an odd number of fingers is drawn drain first.
  Reason: one row of alternating NMOS and PMOS sections was 753 um long, and every net crossed it.
- **Three local channels, no channel that every net crosses.** The NMOS row's metal-2 tracks run over the NMOS
  devices, the PMOS row's over the PMOS devices, and between the rows lies the ring channel, which holds only
  n1, n2 and RING (0.6 um apart). A row track is only as long as its net's strips; nets whose spans do not meet
  share a track height (left-edge order), so a block's nets stay over that block (the latch's over the latch,
  the generator's over the generator). A net with strips in both rows is joined by one vertical metal-3 jumper
  inside its span. Reason: one track a net over the whole row put some forty foreign tracks over every ring
  node's strips and ran the latch's ringb, outb, t1 and rb 230-280 um.
- **The ring core**, left to right in the ring's order: the latch's outb gate (on n1), the reference's stack,
  xmpr, the feedback's stack, stage 2, stage 3, then the latch's gates on RING (ringb, the time-out's first
  inverter, the close gate xr). Each NMOS lies under its PMOS with the same finger pattern, so a node's NMOS
  and PMOS drain strips, and a stage's two input pads, stand at the same x and meet on the node's own track in
  the ring channel: a node's output and its inputs are joined by vertical metal-1 strips and one short track.
  The core's devices are raised to the rows' inner edges (diffusion tops at 9.5 um in the NMOS row, 13.75 um
  in the PMOS row's frame), so their strips to the ring channel are 1-2 um long and the row tracks over the
  core pass under them: a check after packing stops the script if any row track crosses a ring node's strip.
  n1, n2 and RING span 14, 4 and 11 um (44, 13 and 50 um before).
  - Each mux stack is one diffusion, S | data | I | select | OUT | select | I' | data | S (`chain()`): the
    inner node has no strip of its own (one contact at its foot and a short link under the OUT strip join the
    two halves), so no inner-node metal runs beside n1 (n1's coupling to xa, xb, ya and yb: 8.5 fF before,
    1.0 fF now).
  - The core's source strips at the diffusion ends are 0.45 um wide and contacted at their outer edge, which
    keeps their metal 0.4 um from the drain strips' (0.24 um at 0.29).
- **The starve devices and their diodes beside each other**: left of the core the starve devices of the two
  stacks and of stages 2 and 3 (16 units each, NMOS under PMOS), with the VCN diode (xgn), its copy (xgc) and
  the VCP diode (xgd) right next to them (VCN comes in from the generator's mirror xlb, past the bit
  inverters); the starve nodes run to the core within the starve block (about 30 um). Farther left the bit
  inverters, the generator (its V-to-I diodes na, nb and their copies with the sizes and areas of the
  schematic) and the replica string (51 res_high_po units in a serpentine).
- **The select and run latch compact beside the mux**: right of the core, from the mux outward: the
  time-out chain (from its first inverter in the core, so that t1 and to stay short), the select drivers, the
  latch's NAND (sm) with the start's NAND (sb2) and the reference's inverter (refb) beside it, the hold NAND
  (hb), the set NAND (sb), the escape's NAND (eb) and its delay chain, the run latch and start flag, in both rows
  (about 85 um). The gates that drive the latch's drawn wiring are sized for it (circuits/mdll_mux.sp, Sizes;
  layout/ring.py, LATCH_SIZES), and an NMOS wider than 8 um is drawn as two fingers, so no latch device stands
  above the core's. Reason: at the schematic's near-minimum sizes each latch step took 0.15-0.4 ns on the
  drawing, the injection window opened after the ring's edge t0 and the delay chains stood still
  (docs/failures/injection-drawn-latch-slow.md); with the time-out chain at the latch's far end, t1 and to
  carried 40 and 34 fF and the chain stood still again (docs/failures/ring-layout-latch-timeout-chain-far.md).
- **The band bank over bare substrate**: a third row of NMOS, the ten band switches, hangs from the VSS bus,
  mirrored, sharing it. Each bit's bottom plate (metal 3) lies right under its switch, square-ish (bit 4: 4 x 4
  units, bit 3: 2 x 4, bit 2: 2 x 2, bit 1: 1 x 2, bit 0: one; units 1.65 x 1.65 um, bit 1's 1.67 and bit 0's
  1.71 um, sized for their plates' fixed load, 0.84 um apart, 1.5 um between plates), with nothing drawn under
  it; the switch's drain rises on its own strip to a via stack at the plate's foot. With equal units the drawn
  bank was not binary (bit 4 15 % off at tt); with the larger units of bits 0 and 1 it is within 6.6 %, and
  ring_high reads 1010.2 / 1045.8 MHz at ss -40 / 125 C against 1010.5 / 1046.2 (docs/bands.md, The drawn bank's
  bit weights; n1's, n2's and the bottom plates' extracted capacitances below read the same at their digits).
  Node a's bank (n1) lies left of n1's end, node b's (n2) right of n2's. A bank's top plates are joined by a
  0.73 um metal-4 strap up each unit column and one along the first unit row of all five plates
  (over their own bottom plates, in parallel with the MIMs; bare only across the gaps), and one metal-4 feed
  rises straight from it to n1's or n2's track (17-19 um). No other metal 3 within 1.34 um of a MIM.
- **Supplies**: each bus is metal 1 (2.6 um wide, its rail included) strapped along its whole length by a via
  array to metal 2 (1.4 um), the VSS bus under the NMOS row, the VDD bus over the PMOS row, each with a pin at
  both ends. A tap strip runs along each of the three rows; tap columns close the core on its left and right in
  both rows, so the core is ringed by taps on every side but the ring channel's.
- **The V-to-I's resistors** (6 x res_high_po 0.35 x 58 um) lie horizontal over the VDD bus, their right ends
  at the starve devices, their terminals (vcs, na, vref, nb) brought down on metal-3 risers to the PMOS row's
  tracks.
- Ports are labelled in the top cell: VSS and VDD (metal 1) on their buses at both ends, RING on its
  ring-channel track, the others (VBN too) at their tracks' left ends (metal 2).

## What was run and what passed (now)

Since commit 036cd14 the ring's leaf files hold no estimated wire loads, signoff/ring.toml's lvs matches the drawing
against them, and both configurations simulate the same extraction (`make extracted`: `signoff extract
signoff/ring.toml mdll_ring`, then scripts/merge_parallel.py). The clean-clone CI run of commit 16e4d8a
(`CI=true bash .ci/run`, docs/ci.md, The runs) ran signoff/ring.toml whole on the drawing of commit 308a6d9, with
lvs then open on the leaf files' cw_* lines: drc, pex and the layout fault passed, ring_high met (f_high_mhz 1010.53
and 1046.2 at ss -40 and 125 C, 1344.87 and 1310.86 at tt, 1739.45 and 1617.9 at ff). The drawing now (commit
a647119: the bank's bits 0 and 1 on larger units, the stages' pfets at l = 0.15, the select latch sized for its
wiring) passes `make layout-check ONLY=drc,lvs,pex` (drc 0 errors, lvs 2 of 2 matched, pex passed, 21,747 um²) and
reads ring_high 1063.7 and 1099.1 MHz at ss -40 and 125 C (ring_high, below); the whole configuration runs in the
clean-clone CI (docs/ci.md).

| check | command | result |
|---|---|---|
| drc, kit's KLayout deck and Magic's full rules (drawing of 308a6d9) | `make layout-check ONLY=drc,lvs` (then against copies of the leaf files without their cw_* lines) | 0 errors, 14 s |
| lvs (drawing of 308a6d9, the same copies) | same | match, 2 of 2 items, 5 s |
| drc, lvs, pex (drawing of a647119, signoff/ring.toml against circuits/) | `make layout-check ONLY=drc,lvs,pex` | drc 0 errors, lvs matched (2 of 2), pex passed |
| the test cell (`layout/ring.py --test`) | `signoff run layout/ring_test.toml --only drc,lvs` | drc 0 errors, lvs matched |
| layout fault ring_layout_tap_missing | on a scratch copy of the tree: `patch -p1 < tests/faults/ring_layout_tap_missing.patch`, `make -B layout`, `signoff run layout/ring_drawn.toml --only drc` (the configuration of that time) | caught: drc fails (Magic: nwell.4, 2; LU.3, 277); the patch now drops the PMOS row's tap strip and the core's n-tap columns |
| ring bench (ring_high) on the extracted netlist | `signoff sim signoff/ring.toml ring --corner ss --out build/signoff/lay_ring_ss` | met: 1010.5 and 1046.2 MHz at ss -40 and 125 C (at least 1000); 2 min 44 s wall |
| whole run, drawing of 308a6d9 | `signoff run signoff/ring.toml -j 2` (7 min 5 s wall, 13 min 48 s CPU) | SIGNOFF FAIL: lock, drc, pex and faults pass (faults 1 of 1: ring_layout_tap_missing caught); lvs open (the cw_* lines of that time); spec: ring_high met at all six runs (1344.9 / 1310.9 MHz tt -40 / 125 C, 1010.5 / 1046.2 ss, 1739.5 / 1617.9 ff), and its one failure is the pending row ring:spec:ring_high, under which nothing fails any more |

## Extracted capacitance

`signoff extract signoff/ring.toml mdll_ring`, then `python3 scripts/net_caps.py build/extracted/mdll_ring.spice
NET`: every capacitor on the net, to ground and coupling, including the MIM top plates' metal-4 straps over
their own bottom plates (in parallel with the MIMs, they add little). Estimated in the leaf files: n1 4, n2 4,
RING 3 fF, bottom plates 0.3 fF a unit.

| net | the drawing of commit f51e0f8 (one row, one channel) | now |
|---|---|---|
| n1 | 37.8 fF (13.0 to node a's bottom plates, 8.5 to the stacks' inner nodes) | 26.5 fF (11.9 to node a's bottom plates, 1.0 to the inner nodes, 5.3 to VSS) |
| n2 | 26.2 (13.1 to node b's bottom plates) | 21.5 (11.9 to node b's bottom plates, 4.2 to VSS) |
| RING | 17.3 | 9.3 |
| bottom plate of bit 4, node a / b (16 units) | 17.2 / 15.6 | 11.6 / 11.7 (of it 6.3 / 6.4 to n1 / n2) |
| bottom plate of bit 0, node a / b (1 unit) | 4.2 / 3.7 | 1.6 / 1.3 |
| latch: ringb, outb, t1, rb (the latch at near-minimum sizes; sized: The select latch on the drawing) | 75.4, 91.3, 58.2, 65.5 | 31.4, 48.2, 11.5, 27.6 |
| latch: sb, sm, hb | 68.8, 88.8, 37.3 | 13.5, 19.8, 10.4 |
| select drivers: smx, smbx, smbr | 45.2, 44.8, 53.4 | 24.1, 17.1, 16.8 |
| stacks' inner nodes xa, xb, ya, yb | 6.8, 7.0, 9.2, 9.3 | 0.5, 0.6, 0.7, 0.7 |
| starve nodes vna, vpa, s2.vn, s2.vp | 23.2, 27.7, 30.9, 32.7 | 13.0, 22.6, 14.7, 21.4 |
| VCN, VCP | 159.2, 126.5 | 79.1, 48.0 |

What is left on the ring nodes: n1's and n2's couplings to their banks' bottom plates (straps over their own
plates: parallel with the MIMs), 4-5 fF each to VSS (the metal-4 feed, the strips, the ring track, the top
plates' straps at the plates' edges), 1-1.6 fF each between neighbouring nodes and to the stages' own source
strips (s2.vp on n2, s3.vp on RING, 1.2 fF). outb (48 fF; 52 fF with the sized latch) is the latch's longest net: its gate sits at the
core's left end (on n1), its loads in the latch right of the core.

## ring_high

ring_high (figure ring.f_high_mhz, fastest band, DAC's highest level, RUN = 1, SEL = 0), the bench measuring 8
periods from 25 ns (benches/ring_alone.sp since commit 3339ec8, not in the repository; the figures of commits d1ccfb3 (not in the repository) and before come
from its deck with the same change, run alone):

| netlist | ss -40 C | ss 125 C | how |
|---|---|---|---|
| schematic (estimated wire loads) | 1027.2 MHz | 1060.7 MHz | `signoff sim signoff/ring.toml ring --corner ss --schematic` (commit 809c793, not in the repository) |
| extracted, first floorplan (commit 1b44526, not in the repository) | 463.9 | 490.1 | the bench's deck from that run, 8 periods |
| extracted, commit 8f24112, not in the repository (band switches split by node) | 593.9 | 622.2 | same |
| extracted, commit 8e13920, not in the repository (the large devices in two fingers) | 605.6 | 633.9 | same |
| extracted, commit d1ccfb3, not in the repository (starve units paired) | 621.3 | 648.2 | same |
| extracted, commit 9bbdb83, not in the repository (MIM bar at the columns' feet; folded devices on a shared drain) | 717.2 | 745.8 | `signoff sim signoff/ring.toml ring --corner ss` |
| extracted, commit 3039186, not in the repository (starve devices out of the core) | 762.6 | 795.7 | same |
| extracted, commit 441f114, not in the repository (bottom-plate tracks low; odd-finger devices drain first) | 769.0 | 801.7 | same |
| extracted, commit ab3b13d, not in the repository (the channel over the devices, 2 um above the baseline) | 834.8 | 869.4 | same |
| **extracted, now (two facing rows, local channels, the ring channel, the bank over bare substrate)** | **1010.5** | **1046.2** | `signoff sim signoff/ring.toml ring --corner ss --out build/signoff/lay_ring_ss` |
| extracted, the stages' pfets at l = 0.15 (c4155f1) and the select latch sized for its wiring (working tree after d0d6bd7) | 1063.7 | 1099.1 | `signoff sim signoff/ring.toml ring --corner ss --out build/signoff/h8_ring_ss` |

The extracted ring now runs at 0.98-0.99 of its schematic at ss (0.81-0.82 at commit ab3b13d, not in the repository). The steps on
the way, each drc-clean and matched, each `signoff sim signoff/ring.toml ring --corner ss --out
build/signoff/lay_ring_ss` on the working tree after commit f51e0f8 (ss -40 / 125 C): two facing rows with
local packed channels and the bank under the VSS bus, 883.9 / 914.5 MHz; the latch right of the core and the
starve devices left of it, the switches folded and their drains straight to their plates, 897.4 / 927.4; the
core's devices raised to the ring channel, 952.5 / 982.6; the mux stacks on one diffusion and the bank's strap
on its plates (no bar), 976.4 / 1010.6; a tighter ring channel (and a pad of its own over each end of the
stacks' outer fingers, undone in the next two steps: docs/failures/ring-layout-stack-split-pads.md), 981.5 /
1015.9; the switches of bits 1 and 2 and xmpr on shared drains, the feedback stack's bar back, 991.4 / 1026.0;
narrower top-plate straps, closer plates, the reference stack's bar back, 995.0 / 1029.5; the core lifted over
the row tracks and its source strips widened, 1005.5 / 1041.0; the same strips for xmpr and the band switches,
1009.7 / 1045.3; the latch in signal order, 1010.5 / 1046.2.

At tt and ff (now; `signoff sim signoff/ring.toml ring --corner tt|ff --out build/signoff/lay_ring_tt|ff`):
1344.9 and 1310.9 MHz at tt -40 and 125 C (2 min 39 s wall), 1739.5 and 1617.9 MHz at ff -40 and 125 C (3 min
54 s); the whole run above gave the same six figures; at commit be2bb22 the whole run gave 1114.3, 1091.4,
1445.6 and 1350.2 MHz. The schematic at tt and ff (commit d1ccfb3, not in the repository): 1381.7 and 1337.0 MHz at tt -40 and 125 C,
1807.4 and 1661.8 MHz at ff -40 and 125 C: the extracted ring runs at 0.97-0.98 of it at tt, 0.96-0.97 at ff.

## The rails

The extraction is capacitance only (parasitics "c"): the rails' resistance is not in ring_high. Drawn, each
bus is metal 1 2.6 um wide and metal 2 1.4 um wide in parallel (0.125 ohm/square each), 416.9 um (VSS) and
416.3 um (VDD) long: 0.048 and 0.089 ohm/um, 0.031 ohm/um together, 13.0 ohm from end to end. Fed at both
ends, the core (x about 319 um) sees 10.0 ohm to the left pin and 3.1 ohm to the right one, 2.35 ohm in
parallel, on each rail. What-if (a copy of the bench's deck of the run above, build/lay/whatif/rail12_m40,
2.35 ohm in series with the ring's VDD and with its VSS, all the ring's current through each, ss -40 C):
1003.5 MHz against 1010.5 without it (-0.7%); the same what-if at 2.6 ohm on the netlist of an earlier
step (1005.5 MHz) gave 997.9 (-0.76%): about -0.3% an ohm on each rail.

## The select latch on the drawing

The select latch's gates (circuits/mdll_mux.sp, Sizes in its header; layout/ring.py, LATCH_SIZES) are sized for
the wiring the drawing gives them, and drawn in a new order (Floorplan, The select and run latch). Every figure
here is from the working tree after commit d0d6bd7 (HEAD's stages, pfets at l = 0.15), `make layout extracted`,
then `python3 scripts/net_caps.py build/extracted/mdll_ring.spice NET` (wiring only: to ground and coupling, no
gate or junction capacitance), against the extraction of HEAD's drawing (latch at the schematic's near-minimum
sizes, in its older order):

| net (its driver now) | HEAD's drawing | now |
|---|---|---|
| ringb (inverter on RING, n 3.36 / p 6.72) | 31.4 fF | 36.4 fF |
| outb (inverter on n1, n 2 / p 4) | 48.3 | 52.1 |
| t1, t2, to (time-out chain, n 0.84 / p 1.68, l = 0.35) | 11.5, 8.1, 13.3 | 12.0, 7.9, 13.4 |
| o1, outd (escape chain, the same) | 5.1, 6.3 | 5.1, 6.3 |
| rb (the close, OAI21 n 5 / p 6) | 27.6 | 32.5 |
| sb (set NAND4, n 6.5 / p 2.5), sm (NAND3, n 10 / p 10), hb (n 3.36 / p 6.72) | 13.5, 19.8, 10.4 | 20.4, 33.7, 18.3 |
| refb (n 1.68 / p 3.36), sb2 (NAND3, n 2.5 / p 2.5) | 21.5, 25.5 | 14.4, 11.5 |
| REF (port) | 55.2 | 39.2 |
| smi (n 4 / p 8), smx (n 6 / p 10), smbx (n 3 / p 6), smbr (NOR2, n 3 / p 8) | 8.0, 24.1, 17.1, 16.8 | 8.7, 26.0, 18.1, 18.3 |
| eb (NAND3, n 1.68 / p 1.68) | 12.5 | 14.4 |
| rune, runebd, stb (run latch, start flag: near minimum) | 40.7, 30.5, 15.2 | 36.8, 28.2, 25.9 |
| n1, n2, RING | 26.5, 21.5, 9.3 | 26.5, 21.4, 9.6 |

The new order shortened the start's nets (refb, sb2) and REF; the set and clear nets (sb, sm, hb, rb) grew with
their larger gates and the NAND's four drivers, and are driven for it. What did not work: the time-out chain at
the latch's far end (t1 40.4 fF, to 34.1 fF; TO stood still: docs/failures/ring-layout-latch-timeout-chain-far.md).
The sm NAND's NMOS (w = 10) is drawn as two fingers of 5 um: drawn as one 10 um finger it stood above the core and
raised the ring channel (n1 27.0, n2 21.8, RING 10.1 fF).

Checks on this drawing: `make layout-check ONLY=drc,lvs,pex`: drc 0 errors, lvs matched (2 of 2), pex passed, area 21,747 um²; the injection bench at tt,
N = 10 on this extraction (`--out build/signoff/h8_inj_tt`: x = 0 injected, inj_x_min_pct -9.46,
inj_x_max_pct +50.98, dd_dx_max 1.73, x_flip_ps -9.73, e_flip_ps -4.40; docs/injection.md) and ring_high at ss,
`signoff sim signoff/ring.toml ring --corner ss --out build/signoff/h8_ring_ss` on this extraction: met, 1063.7
and 1099.1 MHz at ss -40 and 125 C (2 min wall; HEAD's drawing was not put through the ring bench in this work,
so the cost of the larger gates at ss is not measured here). The start's release (the start trace of docs/failures/loop-presets-drawn-ring-start.md rerun on this extraction,
band 31, DAC code 16, tt; scratch deck build/signoff/h8_quick/start): SM falls 0.28 ns before T1B rises (the old
drawing's -0.02, the schematic's 0.27) and the first rising edge comes at 3.17 ns (3.65 and 3.05); the delay chains
follow the running ring (TO -0.07..1.73 V, OUTD -0.01..1.97 V). The larger gates on RING and n1 slow the ring: the injection deck's free run at band 27, DAC code 18
(tt) gave 1157.3 MHz on HEAD's extraction and 1061.7 MHz with the final sizes (scratch deck
build/signoff/h8_quick/quick.py, not a bench).

## What stays open

- ring_high's margin at ss -40 C is 6.4 % (1063.7 MHz, drawing of a647119); band 31 at DAC code 16 reads 987.93 and
  995.12 MHz at ss -40 and 125 C in the band bench (docs/attempts/band31_mid_scale-2.md), 1.2 % short of the 1000 the
  design wants there. An option not taken: the band switches at half their width (0.3 um a unit, bit 0 at 0.42 um),
  their off drains' junctions on the bottom plates halved: +5.1 % at band 31 on a copy of the extraction of commit
  308a6d9 (build/lay/whatif/half12_m40, ss -40 C: 1062.4 MHz against 1010.5), at twice the switch's on-resistance
  (Ron x C about 28 ps a unit), with every band step to be measured again.
- B0's wire couples 13.4 fF into the generator's nodes (1.8 fF of it into VCQ, most of the rest into the K legs'
  drains; B1-B4 0.12-0.35 fF each into VCQ): B0's rising edge kicks VCQ by 3-6 mV and the odd bands settle more
  slowly after a band change (docs/failures/bands-drawn-ring-settling-125c.md; the band bench gives them 3 ns more).
  B0 routed away from the generator, or shielded, is not drawn.
- The rails' resistance (above) and the wires' resistance are not extracted; the stacks' inner nodes carry their
  current in the diffusion (one contact each), the MIM units' top plates have 2 x 2 via3 each.
- The guard ring around the core is open on the ring channel's side (tap strips below and above, tap columns
  left and right).
- The latch's outb (52 fF) and ringb (36 fF) still run from the core to loads 20-75 um into the latch, every
  latch net has a track in both rows and a metal-3 jumper between them (5-8 fF for the shortest), and the run
  latch and start flag lie at the latch's far end (outb, rune, runebd 27-52 fF): their drivers are sized for it
  (The select latch on the drawing, above) rather than the wiring drawn short. A latch with each gate's NMOS and
  PMOS on one poly across the rows (no tracks in both rows, no jumpers) is not drawn.
- Not checked by signoff's drawn checks: antennas, density.
