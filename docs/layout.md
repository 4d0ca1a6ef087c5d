# The drawn ring (mdll_ring): floorplan and sign-off state

*Commits named here that main's history does not hold (be2bb22) are those of submissions that did not land; their work is on main as commit cf5610c, recovered whole. Their runs are cited as history, not rerun.*

`layout/ring.py` (one klayout.db script, `make layout`) draws mdll_ring flat in one cell: the injection mux,
stages 2 and 3, the five-bit MIM band bank, the current generator with its V-to-I resistors and the replica
string. Devices are drawn shapes (diffusion, poly, contacts, implants, wells; res_high_po and cap_mim_m3_1 in the
kit's layers), wires are explicit rectangles. It writes `build/gds/mdll_ring.gds` (never committed) and
`docs/plots/ring_layout.png`. `layout/ring.py --test` draws the first rule check: one stage and one MIM unit with its
switch (cell ring_test, schematic tests/cases/ring_test.sp; `signoff run layout/ring_test.toml --only drc,lvs`:
DRC clean in both decks and matched at commits 8e13920 and a143c57, the latter with the stage's starve devices
drawn beside it).

![layout](plots/ring_layout.png)

## Floorplan

Size: 752.8 x 68.0 um (x -0.125 .. 752.685, y -9.56 .. 58.43), 51,184 um² (signoff's mdll_ring.area_um2), commit
be2bb22.

- One row of devices on one baseline, in NMOS sections (p-tap and VSS rail under them) and PMOS sections (n-well,
  n-tap, VDD rail). A device's m units are m fingers on one diffusion; the mux's output stacks, the stages'
  inverters and the two largest band switches are drawn as two fingers of w/2 on a shared drain (strips S D S:
  one drain strip a device, its gate strip beside a source), and the starve devices with their VCN/VCP diodes as
  one finger of 2w for two units, every starve unit alike (the match merges parallel devices: sizes agree). A
  device with an odd number of fingers is drawn drain first, so that its gate strip never lies beside its own
  output.
- The ring core together, the slow parts outside it. Left to right: the mux's logic that no ring node drives;
  the starve devices (m = 16) of the two output stacks and of stages 2 and 3, in one NMOS and one PMOS section;
  then the core: node a's band switches (on n1) with their MIM bank above; the mux's two output stacks; the mux's
  gates on RING and n1; stage 2's inverter pair; stage 3's inverter pair; node b's band switches (on n2) with
  their MIM bank above; then the bit inverters, the current generator and the replica string (51 res_high_po
  0.35 x 1.15 um units in a serpentine).
  Reason: only n1, n2 and RING set the speed; this order keeps each between its driver and its loads and leaves
  nothing in their spans that does not load them. The starve devices carry only starve nodes (vna, vnb, vpa, vpb,
  s2.vn .. s3.vp), which no fast edge crosses, so their tracks run long (about 100 um). n1, n2 and RING span 44,
  13 and 50 um of track (83, 43 and 89 um at commit d1ccfb3).
- Wiring: one channel in which every net has one metal-2 track, as long as its strips, the lowest track 2 um
  above the baseline: the tracks run over the devices (metal 2 over their metal-1 strips). A source/drain strip
  meets its track with a via where the track crosses it, a gate strip runs up or down beside its device to its
  track, so that the ring nodes' strips hardly leave their diffusion. No two strips share an x, no two tracks a
  y, so nothing crosses. n1, n2 and RING have the lowest tracks, each with a free track beside it; then the MIM
  bottom-plate nets, the output stacks' inner nodes, the starve nodes, VCN/VCP and the rest.
- Symmetry: stages 2 and 3 are drawn alike (device order, fingers, track order), side by side; each stage's
  inverter pair is an NMOS and a PMOS section next to each other, input and output strips at their border.
- MIM bank: two banks, one a node, each over its own switches, right above the channel's lowest tracks; one
  metal-3 bottom plate a bit (2^i units of 1.65 x 1.65 um in a column), the top plates joined by a metal-4 bar at
  the columns' feet and brought down on one metal-4 lead to n1 (bank a, on the mux's side) or n2 (bank b, on stage
  3's side). Each bottom plate reaches straight down to its switch's drain track. No other metal 3 within 1.34 um
  of a MIM.
- Supplies and control: VSS is a metal-1 bus under the whole row, VDD a metal-2 bus above it fed by vias from
  every PMOS rail. The V-to-I's six res_high_po 0.35 x 203 um resistors lie horizontal under the buses, below the
  generator, their terminals (vcs, na, vref, nb) brought up on metal-3 risers. Ports are labelled in the top cell:
  VSS (metal 1) and VDD (metal 2) on the buses, the others at their tracks' left ends (metal 2); VBN, unused
  inside, on a short metal-2 piece.

## What was run and what passed

At commit be2bb22 (layout/ring.py; a143c57 changes only its --test cell), GDS from `make layout`.

| check | command | result |
|---|---|---|
| drc, kit's KLayout deck | `signoff run signoff/ring.toml` | 0 errors |
| drc, Magic's full rules | same | 0 errors |
| lvs against circuits/*.sp | same | fails before matching: the four leaf files hold 146 ideal capacitors, the estimated wire loads cw_* ("the schematic holds ideal elements, which can't be drawn") |
| lvs against the leaf files without their cw_* lines | `make layout-check ONLY=lvs` (layout/ring_drawn.toml) | match, 2 of 2 items |
| pex | `signoff run signoff/ring.toml` | passes (capacitance only, parasitics "c") |
| layout fault ring_layout_tap_missing | same (faults) | caught: drc fails on the patched copy (Magic: nwell.4 and LU.3, checked on a scratch copy at commit 3339ec8), passes on the clean branch; faults 1 of 1 |
| ring bench (ring_high) on the extracted netlist | same (spec) | missed: 834.8 and 869.4 MHz at ss -40 and 125 C against at least 1000 |
| whole run | `signoff run signoff/ring.toml` | SIGNOFF OPEN (lvs and spec open in signoff/pending; lock, drc, pex, faults pass) |
| the test cell (`layout/ring.py --test`) | `signoff run layout/ring_test.toml --only drc,lvs` (commit a143c57) | drc 0, lvs matched |

Extracted capacitance of the ring's nodes (`signoff extract signoff/ring.toml mdll_ring`, then
`python3 scripts/net_caps.py build/extracted/mdll_ring.spice NET`: every capacitor on the net, to ground and
coupling, including the MIM top plates' metal-4 straps over their own bottom plates; estimated in the leaf files:
n1 4, n2 4, RING 3 fF, bottom plates 0.3 fF a unit):

| net | d1ccfb3 (one row, first channel) | be2bb22 (compact core, low channel) |
|---|---|---|
| n1 | 57.9 fF | 37.8 fF |
| n2 | 40.0 | 26.2 |
| RING | 34.2 | 17.3 |
| bottom plate of bit 4, node a / b (16 units) | 19.9 / 22.0 | 17.2 / 15.6 |
| bottom plate of bit 0, node a (1 unit) | 5.0 | 4.2 |
| starve nodes vna, vnb, vpa, vpb | 12.1, 12.1, 17.2, 17.6 | 23.2, 26.2, 27.7, 27.8 |
| starve nodes s2.vn, s2.vp, s3.vn, s3.vp | 11.6, 15.5, 12.0, 15.8 | 30.9, 32.7, 31.6, 31.8 |

The starve nodes' tracks now run some 100 um from the starve sections to the core, so they carry about twice
their former wire (estimated 3 fF each in the leaf files). A starve node is not an edge of the ring: it holds
the charge that its stage draws at each edge, fed by its starve device, so more capacitance there loads no ring
node and may even speed the edges; how much of the gain below comes from it was not separated. The wire's
resistance is not extracted (parasitics "c"): a 100 um metal-2 track of 0.26 um is some 50 ohm, small against
a starve device.

ring_high (figure ring.f_high_mhz, fastest band, DAC's highest level, RUN = 1, SEL = 0), the bench measuring 8
periods from 25 ns (benches/ring_alone.sp since commit 3339ec8; the figures of commits d1ccfb3 and before come
from its deck with the same change, run alone):

| netlist | ss -40 C | ss 125 C | how |
|---|---|---|---|
| schematic (estimated wire loads) | 1027.2 MHz | 1060.7 MHz | `signoff sim signoff/ring.toml ring --corner ss --schematic` (commit 809c793) |
| extracted, first floorplan (commit 1b44526) | 463.9 | 490.1 | the bench's deck from that run, 8 periods |
| extracted, commit 8f24112 (band switches split by node) | 593.9 | 622.2 | same |
| extracted, commit 8e13920 (the large devices in two fingers) | 605.6 | 633.9 | same |
| extracted, commit d1ccfb3 (starve units paired) | 621.3 | 648.2 | same |
| extracted, commit 9bbdb83 (MIM bar at the columns' feet; folded devices on a shared drain) | 717.2 | 745.8 | `signoff sim signoff/ring.toml ring --corner ss` |
| extracted, commit 3039186 (starve devices out of the core) | 762.6 | 795.7 | same |
| extracted, commit 441f114 (bottom-plate tracks low; odd-finger devices drain first) | 769.0 | 801.7 | same |
| extracted, commit ab3b13d (the channel over the devices, 2 um above the baseline) | 834.8 | 869.4 | same |

The extracted ring runs at 0.81-0.82 of its schematic at ss (commit ab3b13d; d1ccfb3: 0.60-0.61).

`signoff run signoff/ring.toml` at commit be2bb22 (5 min 43 s wall, spec 327 s, the six runs side by side; the bench as
committed, on the extracted netlist): f_high_mhz 1114.3 (tt -40 C), 1091.4 (tt 125 C), 834.8 (ss -40 C), 869.4
(ss 125 C), 1445.6 (ff -40 C), 1350.2 (ff 125 C); ring supply current 1430 and 1634 uA at tt, 1068 and 1270 uA
at ss, 1914 and 2104 uA at ff. At commit d1ccfb3 the same run gave 834.9, 817.1, 1089.5 and 1016.9 MHz at tt
and ff, none at ss (the bench then measured 16 periods).

The schematic at tt and ff (`signoff sim signoff/ring.toml ring --corner tt|ff --schematic`, commit d1ccfb3,
the bench's 16 periods; at ss 8 and 16 periods read the same within 0.1 MHz): 1381.7 and 1337.0 MHz at tt -40 and
125 C, 1807.4 and 1661.8 MHz at ff -40 and 125 C. The extracted ring is 0.80-0.82 of its schematic at every
corner (commit be2bb22).

## What stays open

- lvs on signoff/ring.toml: the leaf files' estimated wire loads must go for the drawn ring to match: every line
  beginning with `cw_` in circuits/mdll_ring.sp (cw_n1 .. cw_rb38), circuits/mdll_mux.sp (in mdll_mux and in its
  gate subcircuits mdll_mux_nor2, _nand2, _nand3, _aoi21, _nand4, _oai21), circuits/mdll_stage.sp (cw_vn, cw_vp)
  and circuits/mdll_band.sp (cw_bb0..4, cw_m0a..cw_m4b). Nothing else differs: with those lines removed the layout
  matches. The loop's configuration (signoff/mdll.toml) simulates the same files, so it loses the estimates too
  unless it moves to the extracted ring.
- ring_high: the extracted ring runs at 0.81-0.82 of its schematic at ss (834.8 and 869.4 MHz against at least
  1000, commit ab3b13d). What is left: n1 37.8, n2 26.2 and RING 17.3 fF of extracted capacitance against 4, 4
  and 3 fF estimated. Of n1's and n2's, 13 fF each are the MIM top plates' metal-4 straps over their own bottom
  plates (in series with the switched-out plates, they add little); the rest are the devices' own strips and
  the tracks (n1's drain strips lie between the output stacks' inner nodes xa, xb, ya and yb: 8.5 fF). The
  switched-out bottom plates carry 4-17 fF a bit against 0.3 fF a unit estimated (bits 0 and 4 give about
  0.06 fF per um² of plate, its edge included, and 1 fF of strip and track), and they set the fastest band's
  residual. The row is now near its one-dimensional best (each ring node spans only its driver, its loads and
  its band bank's lead); the next steps are the band banks' residual (fewer, squarer plates), output stacks
  drawn on one diffusion with their inner node between the gates, or a faster schematic.
- Not checked by signoff's drawn checks: antennas, density.
