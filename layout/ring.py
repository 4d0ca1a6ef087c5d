"""Layout of mdll_ring (SKY130): injection mux, two ring stages, five-bit MIM band bank, current generator.

Run: $PYTHON_EXE layout/ring.py [build/gds/mdll_ring.gds] [--test]  (make layout). Writes the GDS under build/
and docs/plots/ring_layout.png. --test draws only one stage with its starve devices and one MIM unit with its
switch (cell ring_test, schematic tests/cases/ring_test.sp), the first check of the drawing rules below.

Floorplan (x to the right, y up; um; about 420 x 52 um):
  * Two device rows facing each other: the NMOS row at the bottom (its p-tap strip, VSS rail and VSS bus
    under it) and the PMOS row above it, drawn mirrored (its n-well, n-tap strip, VDD rail and VDD bus on
    top). Every block puts its NMOS in the lower row and its PMOS right above them from the same x, so a
    gate's two halves lie one over the other (one row of sections was 753 um long). A device's m units are
    m fingers on one diffusion; the stages' inverters, the band switches of bits 1-4 and the run pull-up as
    fingers on shared drains; the starve devices and their VCN/VCP diodes as one finger of 2w for two
    units; an odd number of fingers is drawn drain first, so a gate strip never lies beside its own output.
  * Three channels of horizontal metal-2 tracks, each local: the NMOS row's over the NMOS devices, the PMOS
    row's over the PMOS devices, and between the rows the ring channel, which holds only n1, n2 and RING
    (0.6 um apart). A row track is only as long as its net's strips, and nets whose spans do not meet share
    a track height (left-edge order), so a block's nets stay over that block: the latch's over the latch,
    the generator's over the generator. A net with strips in both rows is joined by one vertical metal-3
    jumper inside its span. Why: one track a net over all 753 um put some forty foreign tracks over every
    ring node's strips and ran the latch's nets 230-280 um.
  * The ring core, left to right in the order of the ring: the latch's outb gate (on n1), the reference's
    stack, the run pull-up, the feedback's stack, stage 2, stage 3, then the latch's gates on RING (ringb,
    the time-out's first inverter, the close gate). Each NMOS lies under its PMOS with the same finger
    pattern, so a node's NMOS and PMOS drain strips (and a stage's two input pads) stand at the same x and
    meet on the node's own track of the ring channel. The core's devices are raised to the rows' inner
    edges (diffusion tops at YTN, YTP), so their strips to the ring channel are 1-2 um long and the row
    tracks over the core pass under them (a check after packing: no row track crosses a ring node's strip).
    n1, n2 and RING span 14, 4 and 11 um. Each mux stack is one diffusion (chain()): S | data | I | select |
    OUT | select | I' | data | S, the inner node without a strip of its own (one contact at its foot, a
    link under the OUT strip), so no inner-node metal runs beside n1. The core's end (source) strips are
    0.45 um wide and contacted at their outer edge (SE), which keeps their metal farther from the drains.
  * Left of the core the starve devices of the four stacks and the two stages, the VCN diode (xgn), its copy
    (xgc) and the VCP diode (xgd) right beside them; then, farther left, the bit inverters, the generator
    and the replica string (51 res_high_po units in a serpentine). Right of the core the rest of the
    latch, compact beside the mux: the time-out chain from its first inverter outward, the select drivers,
    the latch's NANDs, the escape's delay chain, the start and run logic.
  * The band bank under the VSS bus, over bare substrate: a third row of NMOS (the ten band switches) hangs
    from the VSS bus, mirrored, sharing it; each bit's bottom plate (metal 3) lies right under its switch,
    square-ish (bit 4: 4 x 4 units, bit 3: 2 x 4, bit 2: 2 x 2, bit 1: 1 x 2, bit 0: one; units 1.65 x 1.65
    um, bit 1's 1.67 and bit 0's 1.71 um for their fixed bottom-plate load (circuits/mdll_band.sp), 0.84 apart,
    1.5 um between plates), with nothing drawn under it; the switch's drain rises on its
    strip to a via stack at the plate's foot. Node a's bank (n1) lies left of n1's end, node b's (n2) right
    of n2's. A bank's top plates: a 0.73 um metal-4 strap up each unit column and one along the first unit
    row of all five plates (over their own bottom plates, bare only across the gaps); one metal-4 feed
    rises straight from it to n1's or n2's track. No other metal 3 within 1.34 um of a MIM.
  * Supplies: each bus is metal 1 (2.6 um, its rail included) strapped by a via array to metal 2 (1.4 um)
    along the whole row, the VSS bus under the NMOS row, the VDD bus over the PMOS row, each with a pin at
    both ends (fed from both ends). A tap strip runs along every row, and tap columns close the core on its
    left and right in both rows (with the tap strips the core is ringed by taps on all sides but the ring
    channel's).
  * The V-to-I's six resistors (res_high_po 0.35 x RL_L um, their area as in the schematic) lie horizontal
    over the VDD bus, their right ends at the starve devices, their terminals (vcs, na, vref, nb) brought
    down on metal-3 risers to the PMOS row's tracks.
  * Ports are labelled in the top cell: VSS (metal 1) and VDD (metal 1) on their buses at both ends, RING on
    its ring-channel track, the others (VBN too) at their tracks' left ends (metal 2).
"""
import sys, os
import klayout.db as db

TEST = "--test" in sys.argv
args = [a for a in sys.argv[1:] if not a.startswith("--")]
OUT = args[0] if args else ("build/gds/ring_test.gds" if TEST else "build/gds/mdll_ring.gds")
TOP = "ring_test" if TEST else "mdll_ring"

LAY = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
           mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
           via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
           lvtn=(125, 44), rpm=(86, 20), polyres=(66, 13), m1pin=(68, 16), m2pin=(69, 16), m3pin=(70, 16),
           m4pin=(71, 16))
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(TOP)
LI = {k: ly.layer(*v) for k, v in LAY.items()}
CUR = [top]          # the cell that box() draws into


def box(layer, x1, y1, x2, y2):
    CUR[0].shapes(LI[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, x, y, text):
    CUR[0].shapes(LI[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    """An array of square cuts inside (x1, y1, x2, y2), at least margin from its edges."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ox = round((x1 + x2 - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
    oy = round((y1 + y2 - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# ---------------------------------------------------------------- a row's fixed heights (its own coordinates)
YB = 0.85            # diffusion bottom of every device
TAPY = (0.08, 0.52)  # tap strip
RAILY = (0.0, 0.60)  # the row's rail (metal 1)
SPLIT = 0.675        # implant border between the tap and the devices
BUS = (-2.0, -0.6)   # the bus: metal 1 from BUS[0] to the rail's top, metal 2 from BUS[0] to BUS[1]
W1 = 0.26            # width of every vertical metal-1 strip
TRACK_PITCH = 0.46
TRACK_W = 0.26
CHANNEL_Y0 = YB + 2.0    # a row's lowest track: the tracks run over the row's devices
MID_PITCH = 0.6          # the ring channel's tracks (0.34 um apart; they overlap only over a um or two)
MIDDLE = ("IN", "OUT") if TEST else ("n1", "n2", "RING")
BUS_MID = (BUS[0] + RAILY[1]) / 2
# the core's diffusion tops (NMOS row, PMOS row's frame), next to the ring channel, and high enough that the
# row channels' tracks over the core (up to 6.1 um in the NMOS row, 6.5 um in the PMOS row) stay under
# the ring nodes' drain strips: no track crosses n1's, n2's or RING's strips (checked after packing)
YTN, YTP = 9.5, 13.75
SE = 0.45        # the core's end (source) strips: 0.45 um, contacted at their outer edge (see mos)
SE_P = SE + 0.05  # the stages' pfet end strips: their fingers (l=0.15) are 0.05 um shorter than the nfets' (0.2)


class Row:
    """A row of devices in its own cell: kind 'n' or 'p', drawn in the NMOS row's frame (tap and rail at the
    bottom); gy maps its y to the top cell's (the PMOS row and the switch row are mirrored)."""

    def __init__(self, name, kind):
        self.cell = ly.create_cell(name)
        self.kind = kind
        self.x = 0.6 if kind == "p" else 0.3
        self.stubs = []      # (x, y_from, net, how, y_top)
        self.extra = {}      # net -> extra x (jumpers, feeds, risers, ports)
        self.floor = {}      # net -> lowest track y allowed
        self.wmax = 0.0
        self.top = YB        # highest shape of a device, for the ring channel's floor
        self.xmax = 0.0
        self.ty = {}

    def gy(self, y):
        return y


RAIL = {"n": "VSS", "p": "VDD"}


def mos(row, w, l, nf, s, g, d, lvt=False, yb=YB, se=0.29):
    """nf fingers of w x l sharing one diffusion at the row's cursor: strips S D S D ..., gate bar on top.
    se: the end strips' width, their contact column at the outer edge (wider: the end strips' metal
    farther from the next strip)."""
    CUR[0] = row.cell
    kind = row.kind
    rail = RAIL[kind]
    x = row.x
    sd_end, sd_in = se, 0.30
    xs = []
    xp = []
    xx = x + sd_end
    xs.append(x + 0.145)
    for i in range(nf):
        xp.append(xx)
        xx += l
        last = i == nf - 1
        xs.append(xx + (sd_end - 0.145 if last else sd_in / 2))
        xx += sd_end if last else sd_in
    xr = xx
    yt = yb + w
    box("diff", x, yb, xr, yt)
    box("nsdm" if kind == "n" else "psdm", x - 0.13, SPLIT, xr + 0.13, yt + 0.13)
    if lvt:
        box("lvtn", x - 0.18, yb - 0.18, xr + 0.18, yt + 0.18)
    ybar = (yt + 0.20, yt + 0.53)
    xg = xr + 0.45
    for p in xp:
        box("poly", p, yb - 0.13, p + l, ybar[0] + 0.01)
    box("poly", min(xp[0], xp[0] + l / 2 - 0.135), ybar[0], xg + 0.135, ybar[1])
    yl = (ybar[0] + 0.08, ybar[0] + 0.25)
    for p in xp:
        c = p + l / 2
        box("licon", c - 0.085, yl[0], c + 0.085, yl[1])
    box("licon", xg - 0.085, yl[0], xg + 0.085, yl[1])
    box("npc", xp[0] + l / 2 - 0.185, yl[0] - 0.1, xg + 0.185, yl[1] + 0.1)
    box("li", xp[0] + l / 2 - 0.165, yl[0], xg + 0.165, yl[1])
    box("mcon", xg - 0.085, yl[0], xg + 0.085, yl[1])
    box("m1", xg - W1 / 2, yl[0] - 0.06, xg + W1 / 2, yl[1] + 0.06)
    row.stubs.append((xg, yl[0] - 0.06, g, "gate", yl[1] + 0.06))
    for i, c in enumerate(xs):
        net = s if i % 2 == 0 else d
        cuts("licon", c - 0.085, yb, c + 0.085, yt, 0.17, 0.17, 0.06 if w >= 0.41 else 0.0)
        box("li", c - 0.085, yb - 0.03, c + 0.085, yt + 0.03)
        cuts("mcon", c - 0.085, yb, c + 0.085, yt, 0.17, 0.19, 0.07)
        if net == rail:
            box("m1", c - W1 / 2, RAILY[1] - 0.1, c + W1 / 2, yt)
        else:
            box("m1", c - W1 / 2, yb, c + W1 / 2, yt)
            row.stubs.append((c, yb, net, "sd", yt))
    row.x = xg + 0.135 + 0.5
    row.wmax = max(row.wmax, yt - YB)
    row.top = max(row.top, ybar[1] + 0.1)
    row.xmax = max(row.xmax, row.x)
    return (x, xr)


def chain(row, w, lo, lin, s, go, inner, gi, d, lvt=False, top=None, bar=False):
    """A series pair folded on one diffusion: strips S | go | I | gi | D | gi | I' | go | S (fingers of w).
    The outer device (gate go, length lo) and the inner one (gate gi, length lin, its drain D) share the
    inner node I, which has no strip of its own: one contact at its foot, joined to its twin I' by a short
    metal-1 link under D's strip, so that no metal of the inner node runs beside D. gi's bar lies under the
    diffusion, its pad at the left; bar=True: go's fingers joined by a bar above the diffusion, its pad at
    the right end (both stacks: with a pad of its own over each end, n1 coupled more to REF, 1.0 against
    0.8 fF, and RING's track ran 2 um longer); bar=False: one pad over each end."""
    CUR[0] = row.cell
    kind = row.kind
    x = row.x + (0.6 if bar else 1.2)
    yb = YB if top is None else top - w
    yt = yb + w
    e, c3 = SE, 0.30
    xf = [x + e]                                   # finger left edges
    xf.append(xf[0] + lo + c3)
    xf.append(xf[1] + lin + c3)
    xf.append(xf[2] + lin + c3)
    ls = [lo, lin, lin, lo]
    xr = xf[3] + lo + e
    xs = [x + 0.145, xf[0] + lo + c3 / 2, xf[1] + lin + c3 / 2, xf[2] + lin + c3 / 2, xr - 0.145]
    box("diff", x, yb, xr, yt)
    box("nsdm" if kind == "n" else "psdm", x - 0.13, min(SPLIT, yb - 0.13), xr + 0.13, yt + 0.13)
    if lvt:
        box("lvtn", x - 0.18, yb - 0.18, xr + 0.18, yt + 0.18)
    bt = (yt + 0.36, yt + 0.69)                    # the outer gate's pads (top)
    bb = (yb - 0.69, yb - 0.36)                    # the inner gate's bar (bottom)
    xtl, xtr, xgb = x - 0.45, xr + 0.45, x - (0.45 if bar else 1.05)
    for i, (p, l) in enumerate(zip(xf, ls)):
        if i in (0, 3):
            box("poly", p, yb - 0.13, p + l, bt[0] + 0.01)
        else:
            box("poly", p, bb[1] - 0.01, p + l, yt + 0.13)
    pads = [((bb, xgb - 0.135, xf[2] + lin / 2 + 0.135), [xf[1] + lin / 2, xf[2] + lin / 2, xgb], xgb, gi)]
    if bar:      # the outer fingers joined by one bar over the diffusion, its pad at the right end
        pads.append(((bt, xf[0] + lo / 2 - 0.135, xtr + 0.135), [xf[0] + lo / 2, xf[3] + lo / 2, xtr], xtr, go))
    else:
        pads += [((bt, xtl - 0.135, xf[0] + lo), [xtl], xtl, go), ((bt, xf[3], xtr + 0.135), [xtr], xtr, go)]
    for ((y1, y2), xa, xb), lic, xg, net in pads:
        box("poly", xa, y1, xb, y2)
        yl = (y1 + 0.08, y1 + 0.25)
        for cc in lic:
            box("licon", cc - 0.085, yl[0], cc + 0.085, yl[1])
        lx = (min(lic) - 0.165, max(lic) + 0.165)
        box("npc", lx[0] - 0.02, yl[0] - 0.1, lx[1] + 0.02, yl[1] + 0.1)
        box("li", lx[0], yl[0], lx[1], yl[1])
        box("mcon", xg - 0.085, yl[0], xg + 0.085, yl[1])
        box("m1", xg - W1 / 2, yl[0] - 0.06, xg + W1 / 2, yl[1] + 0.06)
        row.stubs.append((xg, yl[0] - 0.06, net, "gate", yl[1] + 0.06))
    # outer strips (S) and the drain strip (D): contacted all along; D's metal 1 from 0.45 above its foot
    for i, net in ((0, s), (4, s), (2, d)):
        cc = xs[i]
        cuts("licon", cc - 0.085, yb, cc + 0.085, yt, 0.17, 0.17, 0.06)
        box("li", cc - 0.085, yb - 0.03, cc + 0.085, yt + 0.03)
        y0 = yb + (0.45 if i == 2 else 0.0)
        cuts("mcon", cc - 0.085, y0, cc + 0.085, yt, 0.17, 0.19, 0.07)
        box("m1", cc - W1 / 2, y0, cc + W1 / 2, yt)
        row.stubs.append((cc, y0, net, "sd", yt))
    # the inner node: one contact at the foot of I and of I', a metal-1 link under D
    for i in (1, 3):
        cc = xs[i]
        box("licon", cc - 0.085, yb + 0.06, cc + 0.085, yb + 0.23)
        box("li", cc - 0.085, yb - 0.02, cc + 0.085, yb + 0.31)
        box("mcon", cc - 0.085, yb + 0.06, cc + 0.085, yb + 0.23)
    box("m1", xs[1] - 0.115, yb + 0.0, xs[3] + 0.115, yb + 0.29)
    row.x = xtr + 0.135 + 0.5
    row.wmax = max(row.wmax, yt - YB)
    row.top = max(row.top, bt[1] + 0.1)
    row.xmax = max(row.xmax, row.x)


def M(row, d, g, s, w, l, m=1, lvt=False, fold=1, pair=1, top=None, se=0.29):
    """One schematic device line (drain gate source, as in SPICE), its m units as fingers; fold = 2 draws
    each unit as two fingers of w / 2 on a shared drain, pair = 2 two units as one finger of 2 w (parallel
    devices either way, merged by the match). An odd number of fingers is drawn drain first."""
    wf = w / fold if fold > 1 else w * pair
    yb = YB if top is None else top - wf
    if fold > 1:
        return mos(row, wf, l, m * fold, s, g, d, lvt, yb, se)
    if (m // pair) % 2:
        return mos(row, wf, l, m // pair, d, g, s, lvt, yb, se)
    return mos(row, wf, l, m // pair, s, g, d, lvt, yb, se)


def align(*rows, gap=0.0):
    x = max(r.x for r in rows) + gap
    for r in rows:
        r.x = x


def tap_column(row, x):
    """A contacted tap column from the tap strip up past the row's tallest device (the core's guard)."""
    CUR[0] = row.cell
    yt = YB + row.wmax
    box("tap", x, TAPY[0], x + 0.4, yt)
    box("nsdm" if row.kind == "p" else "psdm", x - 0.125, SPLIT - 0.2, x + 0.525, yt + 0.125)
    cuts("licon", x, YB, x + 0.4, yt, 0.17, 0.17, 0.12)
    box("li", x + 0.03, TAPY[0], x + 0.37, yt)
    cuts("mcon", x, YB, x + 0.4, yt, 0.17, 0.19, 0.12)
    box("m1", x + 0.02, RAILY[1] - 0.1, x + 0.38, yt)


def draw_rails(row, x1, x2, pins=None, bus=True):
    """The row's tap strip, rail and bus (metal 1 and metal 2, strapped), and its n-well for a PMOS row."""
    CUR[0] = row.cell
    kind = row.kind
    tx1, tx2 = (x1 + 0.3, x2 - 0.3) if kind == "p" else (x1, x2)
    box("tap", tx1, TAPY[0], tx2, TAPY[1])
    box("psdm" if kind == "n" else "nsdm", tx1 - 0.125, TAPY[0] - 0.125, tx2 + 0.125, SPLIT)
    cuts("licon", tx1, TAPY[0], tx2, TAPY[1], 0.17, 0.17, 0.06)
    box("li", tx1, TAPY[0], tx2, TAPY[1])
    cuts("mcon", tx1, TAPY[0], tx2, TAPY[1], 0.17, 0.19, 0.06)
    box("m1", tx1, BUS[0], tx2, RAILY[1])
    if bus:                  # (the switch row shares the NMOS row's bus)
        box("m2", tx1, BUS[0], tx2, BUS[1])
        cuts("via1", tx1, BUS[0], tx2, BUS[1], 0.15, 0.17, 0.09)
    if kind == "p":
        box("nwell", x1, TAPY[0] - 0.3, x2, YB + row.wmax + 0.2)
    if pins:
        for xp in (tx1, tx2 - 0.6):
            box("m1pin", xp, BUS[0], xp + 0.6, BUS[0] + 0.6)
            label("m1pin", xp + 0.3, BUS[0] + 0.3, pins)


def pack(row, prio=(), y0=CHANNEL_Y0, skip=()):
    """Tracks for the row's nets (the ring channel's excepted): left-edge order, nets whose spans (with
    0.5 um to spare) do not meet share a track height; a net never goes below its floor."""
    spans = {}
    for x, yf, n, *how in row.stubs:
        if n in MIDDLE or n in skip:
            continue
        spans.setdefault(n, []).append(x)
    for n, xs in row.extra.items():
        if n not in MIDDLE and n not in skip:
            spans.setdefault(n, []).extend(xs)
    iv = {n: (min(xs) - 0.215, max(xs) + 0.215) for n, xs in spans.items()}
    order = [n for n in prio if n in iv] + sorted((n for n in iv if n not in prio), key=lambda n: iv[n][0])
    tracks = []
    for n in order:
        a, b = iv[n]
        k = 0
        while True:
            y = y0 + k * TRACK_PITCH
            if k >= len(tracks):
                tracks.append([])
            if y >= row.floor.get(n, -1e9) and all(b + 0.5 < c or d + 0.5 < a for c, d in tracks[k]):
                tracks[k].append((a, b))
                row.ty[n] = y
                break
            k += 1
    row.iv = iv
    return max(row.ty.values()) if row.ty else YB


def draw_stubs(row, ymid):
    """Each strip to its track (ymid: the ring channel's tracks in this row's frame)."""
    CUR[0] = row.cell
    for x, yf, n, *how in row.stubs:
        y = ymid[n] if n in ymid else row.ty[n]
        if how and how[0] == "sd":
            assert y - 0.16 >= RAILY[1] + 0.2, (n, y)
            if y + 0.16 > how[1]:
                box("m1", x - W1 / 2, how[1] - 0.1, x + W1 / 2, y + 0.16)
            if y - 0.16 < yf:
                box("m1", x - W1 / 2, y - 0.16, x + W1 / 2, yf + 0.1)
        elif how and how[0] == "gate":
            assert y - 0.16 >= YB + 0.2, (n, y)
            box("m1", x - W1 / 2, min(yf, y - 0.16), x + W1 / 2, max(how[1], y + 0.16))
        else:
            if y < yf:
                raise SystemExit("track of %s below its strip's foot at x %.3f" % (n, x))
            box("m1", x - W1 / 2, yf, x + W1 / 2, y + 0.075 + 0.085)
        box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for n, y in row.ty.items():
        a, b = row.iv[n]
        box("m2", a, y - TRACK_W / 2, b, y + TRACK_W / 2)


def via_stack_2(x, y):
    """via2 between a metal-2 track and metal 3 at (x, y)."""
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via_stack_3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ---------------------------------------------------------------- MIM units
U, USP, ENC = 1.65, 0.84, 0.15
SW = 0.46            # the top-plate strap's inset in a unit: 0.73 um of metal 4 over its 2 x 2 via3 (0.065 around)


def plate_size(nc, nr, u=U):
    return (2 * ENC + nc * u + (nc - 1) * USP, 2 * ENC + nr * u + (nr - 1) * USP)


def mim_plate(x, y, nc, nr, u=U):
    """nc x nr units of u x u um (the bank's 1.65 um unless given) on one metal-3 bottom plate from (x, y)
    upward; each unit column's top plates joined by a metal-4 strap up the column (the bank's strap joins the
    columns' feet)."""
    pw, ph = plate_size(nc, nr, u)
    for i in range(nc):
        cx = x + ENC + i * (u + USP)
        for k in range(nr):
            cy = y + ENC + k * (u + USP)
            box("capm", cx, cy, cx + u, cy + u)
            cuts("via3", cx, cy, cx + u, cy + u, 0.2, 0.2, 0.5)
        box("m4", cx + SW, y + ENC + SW, cx + u - SW, y + ENC + (nr - 1) * (u + USP) + u - SW)
    box("m3", x, y, x + pw, y + ph)
    return (x, y, x + pw, y + ph)


# (bit, columns, rows, unit): bits 0 and 1 on larger units (circuits/mdll_band.sp: sized for the fixed
# bottom-plate load that every bit's switch, riser and plate edge add, a larger share of a small bit)
BANK = [(4, 4, 4, U), (3, 2, 4, U), (2, 2, 2, U), (1, 1, 2, 1.67), (0, 1, 1, 1.71)]
PLATE_GAP = 1.5


def bank_width():
    return sum(plate_size(c, r, u)[0] for _, c, r, u in BANK) + PLATE_GAP * (len(BANK) - 1)


# ---------------------------------------------------------------- gates of the latch
def inv(a, y, wn, wp, l=0.15):
    return [("n", (y, a, "VSS", wn, l)), ("p", (y, a, "VDD", wp, l))]


def nor2(a, b, y, wn, wp, p):
    return [("n", (y, a, "VSS", wn, 0.15)), ("n", (y, b, "VSS", wn, 0.15)),
            ("p", (p + "pm", a, "VDD", wp, 0.15)), ("p", (y, b, p + "pm", wp, 0.15))]


def nand3(a, b, c, y, wn, wp, p):
    return [("n", (y, c, p + "n1", wn, 0.15)), ("n", (p + "n1", b, p + "n2", wn, 0.15)),
            ("n", (p + "n2", a, "VSS", wn, 0.15))] + [("p", (y, g, "VDD", wp, 0.15)) for g in (a, b, c)]


def nand4(a, b, c, dd, y, wn, wp, p):
    return [("n", (y, dd, p + "n1", wn, 0.15)), ("n", (p + "n1", c, p + "n2", wn, 0.15)),
            ("n", (p + "n2", b, p + "n3", wn, 0.15)), ("n", (p + "n3", a, "VSS", wn, 0.15))] + \
        [("p", (y, g, "VDD", wp, 0.15)) for g in (a, b, c, dd)]


def aoi21(a1, a2, b, y, wn, wp, p):
    return [("n", (y, a1, p + "na", wn, 0.15)), ("n", (p + "na", a2, "VSS", wn, 0.15)),
            ("n", (y, b, "VSS", wn / 2, 0.15)), ("p", (p + "pm", a1, "VDD", wp, 0.15)),
            ("p", (p + "pm", a2, "VDD", wp, 0.15)), ("p", (y, b, p + "pm", wp, 0.15))]


def oai21(a1, a2, b, y, wn, wp, p):
    return [("n", (y, b, p + "nm", wn, 0.15)), ("n", (p + "nm", a1, "VSS", wn, 0.15)),
            ("n", (p + "nm", a2, "VSS", wn, 0.15)), ("p", (y, b, "VDD", wp / 2, 0.15)),
            ("p", (p + "pa", a1, "VDD", wp, 0.15)), ("p", (y, a2, p + "pa", wp, 0.15))]


def latch_gates():
    """mdll_mux's select, run and hold logic (its gates as in circuits/mdll_mux.sp; FB = RING, OUT = n1), in
    signal order from the mux outward; the four gates on RING and n1 are drawn in the core. Order: the
    time-out chain from t1 (drawn in the core) outward, so t1 and to stay short; the select drivers (their
    outputs run back to the stacks); the latch's NAND (sm) with its three set and hold inputs beside it: the
    start's NAND (sb2) with the reference's inverter (refb), the hold NAND (hb), the set NAND (sb), then the
    escape NAND (eb) and its delay chain, the start flag and the run latch. Sizes: LATCH_SIZES (the drawn
    wiring's reason in circuits/mdll_mux.sp's header)."""
    t = ["RING", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "to"]
    o = ["outb", "o1", "o2", "o3", "outd"]
    z = LATCH_SIZES
    g = []
    for k in range(1, 8):                     # the time-out chain from t1 (drawn in the core) outward
        g.append(inv(t[k], t[k + 1], *z["chain"]))
    g.append(inv("smi", "smx", *z["xds"]))
    g.append(inv("sm", "smi", *z["xdi"]))
    g.append(inv("sm", "smbx", *z["xdsb"]))
    g.append(nor2("sm", "runebd", "smbr", *z["xdsr"], "xdsr."))
    g.append(nand3("sb2", "sb", "hb", "sm", *z["xq"], "xq."))
    g.append(nand3("RUN", "refb", "stb", "sb2", *z["xs2"], "xs2."))
    g.append(inv("REF", "refb", *z["xirb"]))
    g.append(nand3("eb", "rb", "sm", "hb", *z["xh"], "xh."))
    g.append(nand4("rune", "SEL", "refb", "ringb", "sb", *z["xs"], "xs."))
    g.append(nand3("outd", "outb", "ringb", "eb", *z["xe"], "xe."))
    for k in range(3, -1, -1):                # the escape's delay chain, its output at xe
        g.append(inv(o[k], o[k + 1], *z["chain"]))
    g.append(aoi21("outb", "rune", "RUN", "runeb", 0.84, 1.68, "xrl."))
    g.append(oai21("st", "outb", "RUN", "stb", 0.84, 1.68, "xst."))
    g.append(inv("stb", "st", 0.42, 0.84))
    g.append(inv("runeb", "rune", 1.5, 3))
    g.append(inv("runeb", "rd1", 0.42, 0.84))
    g.append(inv("rd1", "runebd", 0.84, 1.68))
    return g


# the latch's gates that drive its drawn wiring (circuits/mdll_mux.sp: the same sizes, wn, wp[, l]); the core's
# three on n1 and RING: xiob (outb), xifb (ringb), xt1 (t1, the time-out chain's first)
LATCH_SIZES = {"xiob": (2, 4), "xifb": (3.36, 6.72), "xr": (5, 6), "chain": (0.84, 1.68, 0.35),
               "xds": (6, 10), "xdi": (4, 8), "xdsb": (3, 6), "xdsr": (3, 8), "xq": (10, 10), "xs2": (2.5, 2.5),
               "xirb": (1.68, 3.36), "xh": (3.36, 6.72), "xs": (6.5, 2.5), "xe": (1.68, 1.68)}


def place_gate(N, P, devs, raised=False):
    """A gate's NMOS in the NMOS row, its PMOS right above; raised: their diffusions' tops at the rows' inner
    edge (YTN, YTP), next to the ring channel, so that their strips to it are short. An NMOS wider than
    NFOLD is drawn as two fingers of half its width on a shared drain, so that no latch device stands above
    the core's (the ring channel's height)."""
    align(N, P)
    for k, a in devs:
        fold = 2 if k == "n" and a[3] > NFOLD else 1
        M(N if k == "n" else P, *a, fold=fold, top=(YTN if k == "n" else YTP) if raised else None)


NFOLD = 8.0


def replica(N):
    """51 res_high_po units w=0.35 l=1.15 in a serpentine (NMOS row), rtop at unit 1, vref between 12 and 13."""
    CUR[0] = N.cell
    x0 = N.x + 0.5
    y = YB + 0.3
    nres = 51
    w, head, lres = 0.35, 2.08, 1.15
    for k in range(nres):
        xk = x0 + k * 1.0
        yt = y + 2 * head + lres
        box("poly", xk, y, xk + w, yt)
        box("polyres", xk, y + head, xk + w, y + head + lres)
        for y1 in (y + 0.08, y + head + lres):
            box("licon", xk + w / 2 - 0.095, y1, xk + w / 2 + 0.095, y1 + 2.0)
        for y1, y2 in ((y, y + head + 0.08), (y + head + lres - 0.08, yt)):
            box("li", xk, y1, xk + w, y2)
            cuts("mcon", xk, y1, xk + w, y2, 0.17, 0.19, 0.09)
            box("m1", xk + w / 2 - W1 / 2, y1 + 0.03, xk + w / 2 + W1 / 2, y2 - 0.03)
    xr = x0 + (nres - 1) * 1.0 + 0.35
    box("npc", x0 - 0.095, y - 0.095, xr + 0.095, yt + 0.095)
    box("psdm", x0 - 0.11, SPLIT, xr + 0.11, yt + 0.11)
    box("rpm", x0 - 0.46, y - 0.2, xr + 0.46, yt + 0.2)
    c = lambda k: x0 + (k - 1) * 1.0 + 0.175
    ytop, ybot = yt - 1.0, y + 1.0
    for k in range(1, nres):
        yj = ybot if k % 2 else ytop
        box("m1", c(k) - W1 / 2, yj - W1 / 2, c(k + 1) + W1 / 2, yj + W1 / 2)
        if k == 12:
            N.stubs.append((c(k) + 0.5, yj, "vref"))
            N.floor["vref"] = yj
    N.stubs.append((c(1), ytop, "rtop"))
    N.floor["rtop"] = ytop
    box("m1", c(nres) - W1 / 2, RAILY[1] - 0.1, c(nres) + W1 / 2, y + 1.0)
    N.x = xr + 0.8
    N.top = max(N.top, yt + 0.2)
    N.xmax = max(N.xmax, N.x)


# the V-to-I's nfets, all l=0.5 (circuits/mdll_ring.sp): the diodes (w=1, DIODE_M fingers), the K0 copies (w=1,
# K0 fingers), the band legs (w LEG_WA on side a, LEG_WB on side b, m = 2^i) and the B3-and-B4 legs (TOP_M fingers
# of TOP_WA / TOP_WB); the two VBP sources (w LEG_Q, l=1: one VBP unit each at w=4); the resistors (3 a side,
# res_high_po w=0.35, length RL_L)
DIODE_M, K0 = 4, 28
LEG_WA, LEG_WB = 0.75, 0.5
TOP_WA, TOP_WB, TOP_M = 2, 2, 5
LEG_Q, RL_L = 4, 58


def generator(N, P):
    """mdll_ring's current generator: EN gate, V-to-I diodes and copies, band legs, mirrors, the replica's
    source; NMOS under PMOS."""
    M(P, "rtop", "VBP", "VDD", 4, 1)
    M(N, "enb", "EN", "VSS", 0.42, 0.15)
    M(N, "VCTRL", "EN", "vcs", 1, 0.15)
    M(P, "enb", "EN", "VDD", 0.84, 0.15)
    M(P, "VCTRL", "enb", "vcs", 2, 0.15)
    M(N, "VCP1", "EN", "VSS", 0.5, 1.0)
    M(N, "VCP1", "VBN", "VSS", 0.84, 1)
    align(N, P)
    M(N, "na", "na", "VSS", 1, 0.5, DIODE_M)
    M(N, "nb", "nb", "VSS", 1, 0.5, DIODE_M)
    M(P, "na", "VBP", "VDD", LEG_Q, 1)
    M(P, "nb", "VBP", "VDD", LEG_Q, 1)
    M(N, "VCP1", "na", "VSS", 1, 0.5, K0)
    M(N, "VCQ", "nb", "VSS", 1, 0.5, K0)
    for i in range(5):
        M(N, "ka%d" % i, "na", "VSS", LEG_WA, 0.5, 2 ** i)
        M(N, "VCP1", "B%d" % i, "ka%d" % i, 1, 0.15)
        M(N, "kb%d" % i, "nb", "VSS", LEG_WB, 0.5, 2 ** i)
        M(N, "VCQ", "B%d" % i, "kb%d" % i, 1, 0.15)
    for side, mirror, out, w in (("a", "na", "VCP1", TOP_WA), ("b", "nb", "VCQ", TOP_WB)):
        M(N, "k%st" % side, mirror, "VSS", w, 0.5, TOP_M)
        M(N, "k%su" % side, "B3", "k%st" % side, 1, 0.15)
        M(N, out, "B4", "k%su" % side, 1, 0.15)
    M(P, "VCQ", "VCQ", "VDD", 4, 1, 12)
    M(P, "VCP1", "VCQ", "VDD", 4, 1, 12)
    M(P, "VCP1", "VCP1", "VDD", 4, 1, 28)
    M(P, "VCN", "VCP1", "VDD", 4, 1, 46)


if not TEST:
    N = Row("rown", "n")
    P = Row("rowp", "p")
    S = Row("rowsw", "n")
    # left to right: the replica string, the generator, the bit inverters, the starve devices with the VCN and
    # VCP diodes, the core (guarded), the latch
    replica(N)
    align(N, P, gap=0.5)
    generator(N, P)
    align(N, P, gap=0.5)
    for i in range(5):
        M(N, "bb%d" % i, "B%d" % i, "VSS", 0.42, 0.15); M(P, "bb%d" % i, "B%d" % i, "VDD", 0.84, 0.15); align(N, P)
    align(N, P, gap=0.5)
    M(N, "VCN", "VCN", "VSS", 2, 0.5, 2, pair=2)
    M(N, "VCP", "VCN", "VSS", 2, 0.5, 2, pair=2)
    M(P, "VCP", "VCP", "VDD", 4, 0.5, 2, pair=2)
    align(N, P)
    for n, p in (("vna", "vpa"), ("s2.vn", "s2.vp"), ("s3.vn", "s3.vp"), ("vnb", "vpb")):
        M(N, n, "VCN", "VSS", 2, 0.5, 16, pair=2); M(P, p, "VCP", "VDD", 4, 0.5, 16, pair=2); align(N, P)
    align(N, P, gap=0.1)
    x_starve_end = N.x
    tap_column(N, N.x); tap_column(P, P.x)
    N.x += 1.0; P.x += 1.0
    # the core, in ring order: the latch's outb gate (on n1), the reference's stack, the run pull-up, the
    # feedback's stack (its RING fingers' pad at its right end), stage 2, stage 3, the latch's gates on RING
    place_gate(N, P, inv("n1", "outb", *LATCH_SIZES["xiob"]), raised=True); align(N, P)
    chain(N, 3.75, 0.2, 0.15, "vna", "REF", "xa", "smx", "n1", lvt=True, top=YTN, bar=True)
    chain(P, 7.5, 0.2, 0.15, "vpa", "REF", "ya", "smbx", "n1", top=YTP, bar=True); align(N, P)
    M(P, "n1", "rune", "VDD", 1, 0.15, fold=2, top=YTP, se=SE); align(N, P)
    chain(N, 3.75, 0.2, 0.15, "vnb", "RING", "xb", "smbr", "n1", lvt=True, top=YTN, bar=True)
    chain(P, 7.5, 0.2, 0.15, "vpb", "RING", "yb", "smx", "n1", top=YTP, bar=True); align(N, P)
    x_n1_feed = N.x - 0.3
    # the stages' pfets are l=0.15 against the nfets' 0.2: their end strips 0.05 wider (SE_P), so that both
    # halves keep one footprint (drain strip, input pad and ends at the same x)
    M(N, "n2", "n1", "s2.vn", 5, 0.2, fold=2, top=YTN, se=SE); M(P, "n2", "n1", "s2.vp", 10, 0.15, fold=2, top=YTP, se=SE_P)
    align(N, P)
    M(N, "RING", "n2", "s3.vn", 5, 0.2, fold=2, top=YTN, se=SE); M(P, "RING", "n2", "s3.vp", 10, 0.15, fold=2, top=YTP, se=SE_P)
    align(N, P)
    x_n2_feed = [s[0] for s in N.stubs if s[2] == "n2"][-1]
    for gdevs in (inv("RING", "ringb", *LATCH_SIZES["xifb"]), inv("RING", "t1", *LATCH_SIZES["chain"]),
                  oai21("REF", "to", "RING", "rb", *LATCH_SIZES["xr"], "xr.")):
        place_gate(N, P, gdevs, raised=True)
    align(N, P, gap=0.1)
    x_core_end = N.x
    tap_column(N, N.x); tap_column(P, P.x)
    N.x += 1.0; P.x += 1.0
    # the rest of the latch, in signal order from the mux outward
    for gdevs in latch_gates():
        place_gate(N, P, gdevs)
    xend = max(N.x, P.x) + 0.3

    # the V-to-I's resistors over the VDD bus (in the PMOS row's frame: under its bus)
    CUR[0] = P.cell
    risers = []
    ys = [BUS[0] - 1.5 - k * 1.2 for k in range(6)]
    xv = x_starve_end - 2.0 - (2 * 2.08 + RL_L)
    for yv in ys:
        w, head = 0.35, 2.08
        xrr = xv + 2 * head + RL_L
        box("poly", xv, yv, xrr, yv + w)
        box("polyres", xv + head, yv, xv + head + RL_L, yv + w)
        for x1 in (xv + 0.08, xv + head + RL_L):
            box("licon", x1, yv + w / 2 - 0.095, x1 + 2.0, yv + w / 2 + 0.095)
        for x1, x2 in ((xv, xv + head + 0.08), (xv + head + RL_L - 0.08, xrr)):
            box("li", x1, yv, x2, yv + w)
            cuts("mcon", x1, yv, x2, yv + w, 0.17, 0.19, 0.09)
            box("m1", x1 + 0.03, yv + w / 2 - W1 / 2, x2 - 0.03, yv + w / 2 + W1 / 2)
        box("npc", xv - 0.095, yv - 0.095, xrr + 0.095, yv + w + 0.095)
        box("psdm", xv - 0.11, yv - 0.11, xrr + 0.11, yv + w + 0.11)
        box("rpm", xv - 0.2, yv - 0.46, xrr + 0.2, yv + w + 0.46)
    mid = lambda k: ys[k] + 0.175
    for k, side in ((0, "r"), (1, "l"), (3, "r"), (4, "l")):
        xj = xrr - 1.0 if side == "r" else xv + 1.0
        box("m1", xj - W1 / 2, mid(k + 1), xj + W1 / 2, mid(k))
    for xq, k, net in ((xv + 0.5, 0, "vcs"), (xv + 1.6, 3, "vref"), (xrr - 0.5, 2, "na"), (xrr - 1.6, 5, "nb")):
        yq = mid(k)
        box("via1", xq - 0.075, yq - 0.075, xq + 0.075, yq + 0.075)
        box("m1", xq - 0.13, yq - 0.16, xq + 0.13, yq + 0.16)
        box("m2", xq - 0.16, yq - 0.185, xq + 0.16, yq + 0.185)
        box("via2", xq - 0.1, yq - 0.1, xq + 0.1, yq + 0.1)
        P.extra.setdefault(net, []).append(xq)
        risers.append((xq, yq, net))
    xend = max(xend, xrr + 0.5)

    # the band switches (mirrored row under the VSS bus) and their banks
    feed = {"a": x_n1_feed, "b": x_n2_feed}
    bw = bank_width()
    bank_x = {"a": feed["a"] - bw + 0.5, "b": feed["b"] + 1.0}
    if bank_x["b"] < bank_x["a"] + bw + 3.0:
        bank_x["b"] = bank_x["a"] + bw + 3.0
    plates = {}
    for nd in "ab":
        x = bank_x[nd]
        for bit, nc, nr, u in BANK:
            pw, ph = plate_size(nc, nr, u)
            plates[(nd, bit)] = (x, pw, nc, nr)
            x += pw + PLATE_GAP
    S.x = min(b for b in bank_x.values()) - 1.0
    sw_x = {}
    for nd in "ab":
        for bit, nc, nr, u in BANK:
            x, pw, _, _ = plates[(nd, bit)]
            S.x = max(S.x, x + 0.2)
            M(S, "m%d%s" % (bit, nd), "bb%d" % bit, "VSS", 0.6 * 2 ** bit, 0.15, fold={4: 4, 3: 2, 2: 2, 1: 2}.get(bit, 1),
              se=SE if bit else 0.29)
            sw_x[(nd, bit)] = [s[0] for s in S.stubs if s[2] == "m%d%s" % (bit, nd)]

    # jumpers: one metal-3 jumper for a net with strips in two rows, inside both spans when they meet
    def span(row, n):
        xs = [s[0] for s in row.stubs if s[2] == n] + row.extra.get(n, [])
        return (min(xs), max(xs)) if xs else None

    taken = [r[0] for r in risers] + [feed["a"], feed["b"]]
    taken += [x for xs in sw_x.values() for x in xs]
    jumpers = []
    pairs = [(N, P), (S, N)]
    for ra, rb in pairs:
        names = sorted({s[2] for s in ra.stubs} | set(ra.extra))
        for n in names:
            if n in MIDDLE or n in ("VSS", "VDD"):
                continue
            sa, sb = span(ra, n), span(rb, n)
            if not sa or not sb:
                continue
            lo, hi = max(sa[0], sb[0]), min(sa[1], sb[1])
            c0 = (lo + hi) / 2
            best = None
            for k in range(3000):
                for xc in (c0 + k * 0.05, c0 - k * 0.05):
                    xc = round(xc / 0.005) * 0.005
                    if all(abs(xc - t) >= 0.75 for t in taken):
                        best = xc
                        break
                if best is not None:
                    break
            if best is None:
                raise SystemExit("no jumper place for " + n)
            taken.append(best)
            ra.extra.setdefault(n, []).append(best)
            rb.extra.setdefault(n, []).append(best)
            jumpers.append((best, n, ra, rb))
    # ports at their tracks' left ends
    ports = ("REF", "SEL", "RUN", "EN", "VCTRL", "VBN", "VBP", "B0", "B1", "B2", "B3", "B4")
    # the ring channel's extra: the feeds
    mid_extra = {"n1": [feed["a"]], "n2": [feed["b"]], "RING": []}

    # ---- heights: pack the row channels, then the ring channel between the rows
    topN = max(pack(N) + TRACK_PITCH, N.top + 0.25)     # the ring channel's lowest track
    topP = max(pack(P) + TRACK_PITCH, P.top + 0.25)     # its highest, in the PMOS row's frame
    PLATE_NETS = ["m%d%s" % (b, nd) for b in range(5) for nd in "ab"]
    topS = pack(S, y0=YB + 0.4, skip=PLATE_NETS)
    yp0 = max(topS + 0.9, YB + S.wmax + 0.53 + 0.75)       # the plates' foot, beyond the switches' tracks
    ydv = yp0 - 0.45                                         # the drains' via stacks
    # no row track over the core may cross a ring node's strip
    for row in (N, P):
        for x, yf, n, *how in row.stubs:
            if n in MIDDLE and how and how[0] == "sd":
                for m, y in row.ty.items():
                    a, b = row.iv[m]
                    if a - 0.2 < x < b + 0.2 and y + 0.13 > yf - 0.05:
                        raise SystemExit("track %s crosses %s's strip at x %.2f" % (m, n, x))
    # ring channel: order so that no NMOS strip of one node passes a PMOS strip of another above its track
    import itertools
    def conflicts(order):
        y = {n: k for k, n in enumerate(order)}
        for xa, _, na, *_ in N.stubs:
            if na not in MIDDLE:
                continue
            for xb, _, nb, *_ in P.stubs:
                if nb in MIDDLE and nb != na and abs(xa - xb) < 0.45 and y[na] >= y[nb]:
                    return True
        return False
    order = next(o for o in itertools.permutations(MIDDLE) if not conflicts(o))
    ymid = {n: topN + k * MID_PITCH for k, n in enumerate(order)}
    mid_top = max(ymid.values())
    YM = (mid_top + topP) / 2            # the PMOS row's frame: y_global = 2 YM - y
    P.gy = lambda y: 2 * YM - y
    S.gy = lambda y: 2 * BUS_MID - y

    # ---- draw: rails, strips, tracks
    draw_rails(N, 0.0, xend, "VSS")
    draw_rails(P, 0.0, xend, "VDD")
    draw_rails(S, min(bank_x.values()) - 1.5, max(S.x, max(p[0] + p[1] for p in plates.values())) + 1.0, bus=False)
    draw_stubs(N, ymid)
    draw_stubs(P, {n: 2 * YM - y for n, y in ymid.items()})
    draw_stubs(S, {n: ydv for n in PLATE_NETS})
    # the ring channel's tracks (top cell)
    CUR[0] = top
    for n in MIDDLE:
        xs = [s[0] for s in N.stubs + P.stubs if s[2] == n] + mid_extra[n]
        box("m2", min(xs) - 0.215, ymid[n] - TRACK_W / 2, max(xs) + 0.215, ymid[n] + TRACK_W / 2)
        if n == "RING":
            xl = min(xs) - 0.215
            box("m2pin", xl, ymid[n] - TRACK_W / 2, xl + 0.3, ymid[n] + TRACK_W / 2)
            label("m2pin", xl + 0.15, ymid[n], "RING")
    # jumpers
    for x, n, ra, rb in jumpers:
        y1, y2 = ra.gy(ra.ty[n]), rb.gy(rb.ty[n])
        box("m3", x - 0.15, min(y1, y2), x + 0.15, max(y1, y2))
        via_stack_2(x, y1)
        via_stack_2(x, y2)
    # ports on their row tracks (NMOS row first)
    for n in ports:
        for row in (N, P):
            if n in row.ty:
                xl = row.iv[n][0]
                yy = row.gy(row.ty[n])
                box("m2pin", xl, yy - TRACK_W / 2, xl + 0.3, yy + TRACK_W / 2)
                label("m2pin", xl + 0.15, yy, n)
                break
    # V-to-I risers (PMOS row frame)
    CUR[0] = P.cell
    for x, yq, n in risers:
        box("m3", x - 0.165, yq - 0.165, x + 0.165, P.ty[n] + 0.165)
        via_stack_2(x, P.ty[n])
    # banks (switch row frame): plates beyond the switch channel, risers from the drain tracks
    CUR[0] = S.cell
    for nd in "ab":
        xs0 = []
        for bit, nc, nr, u in BANK:
            x, pw, _, _ = plates[(nd, bit)]
            pl = mim_plate(x, yp0, nc, nr, u)
            for xd in sw_x[(nd, bit)]:
                assert pl[0] + 0.2 <= xd <= pl[2] - 0.2, (nd, bit)
                via_stack_2(xd, ydv)
                box("m3", xd - 0.165, ydv - 0.165, xd + 0.165, yp0 + 0.3)
            xs0 += [pl[0], pl[2]]
        # the bank's strap: metal 4 along the first unit row of every plate (over its own plates, in
        # parallel with the MIMs), bare only across the gaps between plates; the feed lands on it
        xb1, xb2 = min(xs0) + ENC + SW, max(xs0) - ENC - SW
        box("m4", min(xb1, feed[nd] - 0.2), yp0 + ENC + SW, max(xb2, feed[nd] + 0.2), yp0 + ENC + U - SW)
    # the feeds: metal 4 from each bank's strap up to its node's track (top cell)
    CUR[0] = top
    ybar = S.gy(yp0 + ENC + U / 2)
    for nd, net in (("a", "n1"), ("b", "n2")):
        x = feed[nd]
        box("m4", x - 0.2, ybar, x + 0.2, ymid[net] + 0.2)
        via_stack_3(x, ymid[net])
        via_stack_2(x, ymid[net])
    rows = [(N, db.DCplxTrans()), (P, db.DCplxTrans(1.0, 0, True, 0, 2 * YM)),
            (S, db.DCplxTrans(1.0, 0, True, 0, 2 * BUS_MID))]

if TEST:
    N = Row("rown", "n")
    P = Row("rowp", "p")
    S = Row("rowsw", "n")
    M(N, "vn", "VCN", "VSS", 2, 0.5, 16, pair=2); M(P, "vp", "VCP", "VDD", 4, 0.5, 16, pair=2); align(N, P)
    M(N, "OUT", "IN", "vn", 5, 0.2, fold=2); M(P, "OUT", "IN", "vp", 10, 0.2, fold=2); align(N, P)
    xend = N.x + 0.3
    S.x = 2.0
    M(S, "m", "G", "VSS", 0.6, 0.15)
    xsw = [s[0] for s in S.stubs if s[2] == "m"][0]
    xgs = [s[0] for s in S.stubs if s[2] == "G"][0]
    topN = max(pack(N), N.top) + 0.4
    topP = max(pack(P), P.top) + 0.4
    S.extra["G"] = [xgs - 1.0]
    topS = pack(S, y0=YB + 0.4, skip=["m"])
    yp0 = max(topS + 0.9, YB + S.wmax + 0.53 + 0.75)
    ydv = yp0 - 0.45
    ymid = {"IN": topN + 0.5 + MID_PITCH, "OUT": topN + 0.5}
    mid_top = max(ymid.values()) + 0.5
    YM = (mid_top + topP) / 2
    P.gy = lambda y: 2 * YM - y
    S.gy = lambda y: 2 * BUS_MID - y
    draw_rails(N, 0.0, xend, "VSS")
    draw_rails(P, 0.0, xend, "VDD")
    draw_rails(S, 0.0, xend, bus=False)
    draw_stubs(N, ymid)
    draw_stubs(P, {n: 2 * YM - y for n, y in ymid.items()})
    draw_stubs(S, {"m": ydv})
    CUR[0] = top
    for n in MIDDLE:
        xs = [s[0] for s in N.stubs + P.stubs if s[2] == n]
        xl = min(xs) - 0.215
        box("m2", xl, ymid[n] - TRACK_W / 2, max(xs) + 0.215, ymid[n] + TRACK_W / 2)
        box("m2pin", xl, ymid[n] - TRACK_W / 2, xl + 0.3, ymid[n] + TRACK_W / 2)
        label("m2pin", xl + 0.15, ymid[n], n)
    for row, n in ((N, "vn"), (P, "vp"), (N, "VCN"), (P, "VCP")):
        if n in ("VCN", "VCP"):
            xl = row.iv[n][0]
            yy = row.gy(row.ty[n])
            box("m2pin", xl, yy - TRACK_W / 2, xl + 0.3, yy + TRACK_W / 2)
            label("m2pin", xl + 0.15, yy, n)
    # the switch's gate G: a port on its track
    CUR[0] = S.cell
    xl = S.iv["G"][0]
    box("m2pin", xl, S.ty["G"] - TRACK_W / 2, xl + 0.3, S.ty["G"] + TRACK_W / 2)
    label("m2pin", xl + 0.15, S.ty["G"], "G")
    pl = mim_plate(xsw - 1.0, yp0, 1, 1)
    via_stack_2(xsw, ydv)
    box("m3", xsw - 0.165, ydv - 0.165, xsw + 0.165, yp0 + 0.3)
    box("m4pin", pl[0] + ENC + SW, yp0 + ENC + SW, pl[2] - ENC - SW, yp0 + ENC + U - SW)
    label("m4pin", (pl[0] + pl[2]) / 2, yp0 + ENC + U / 2, "N")
    rows = [(N, db.DCplxTrans()), (P, db.DCplxTrans(1.0, 0, True, 0, 2 * YM)),
            (S, db.DCplxTrans(1.0, 0, True, 0, 2 * BUS_MID))]

for row, t in rows:
    top.insert(db.DCellInstArray(row.cell.cell_index(), t))
top.flatten(-1, True)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("wrote", OUT, "bbox um", top.dbbox())

# ---------------------------------------------------------------- the layout picture
if not TEST:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs("docs/plots", exist_ok=True)
    view.save_image("docs/plots/ring_layout.png", 1600, 400)
    print("wrote docs/plots/ring_layout.png")
