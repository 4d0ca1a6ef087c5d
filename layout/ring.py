"""Layout of mdll_ring (SKY130): injection mux, two ring stages, five-bit MIM band bank, current generator.

Run: $PYTHON_EXE layout/ring.py [build/gds/mdll_ring.gds] [--test]  (make layout). Writes the GDS under build/
and docs/plots/ring_layout.png. --test draws only one stage and one MIM unit with its switch (cell ring_test,
schematic tests/cases/ring_test.sp), the first check of the drawing rules below.

Floorplan (x to the right, y up; um; about 753 x 68 um):
  * One row of devices, all with their diffusion on one baseline and their gate bar on top, cut into
    sections: an NMOS section over a p-tap and the VSS rail, a PMOS section in its n-well over an n-tap and
    the VDD rail. A device's fingers share one diffusion (m units = m fingers; the mux's output stacks, the
    stages' inverters and the two largest band switches as two fingers of w/2 a unit on a shared drain
    (strips S D S), the starve devices and their VCN/VCP diodes as one finger of 2w for two units: all
    parallel devices, merged by the match); each source/drain strip and the gate bar end in a vertical
    metal-1 strip; a device with an odd number of fingers is drawn drain first, so that its gate strip lies
    beside a source strip and never beside its own output.
  * The ring core lies together: node a's band switches (on n1); the mux's two output stacks (NMOS, then
    PMOS; their n1 drains at the sections' right ends); the mux's gates on RING and n1; stage 2's inverter
    pair; stage 3's inverter pair; node b's band switches (on n2); each band bank's MIMs right above its
    switches. Everything slow lies outside it: left of it the mux's logic that no ring node drives and the
    starve devices (m = 16) of the two output stacks and of stages 2 and 3, in one NMOS and one PMOS
    section; right of it the five bit inverters, the current generator and the replica string (51
    res_high_po units in a serpentine); under the buses the V-to-I's resistors.
    Why: the ring's three nodes are the only nets whose wire sets the speed; this order keeps each of them
    between its driver and its loads (n1: mux output -> stage 2 and node a's MIMs; n2: stage 2 -> stage 3
    and node b's MIMs; RING: stage 3 -> the output stacks and the mux's gates) and leaves nothing in their
    span that does not load them. The starve devices carry only starve nodes (vna, vnb, vpa, vpb, s2.vn ..
    s3.vp), which no fast edge crosses: their tracks may run long. n1, n2 and RING span about 44, 13 and
    50 um (the first floorplan: 83, 43 and 89 um).
  * One channel of horizontal metal-2 tracks, its lowest track 2 um above the baseline (CHANNEL_Y0): every
    net owns one track, as long as the strips that meet it. The tracks run over the devices (metal 2 over
    their metal-1 strips): a source/drain strip meets its track with a via where the track crosses it, a
    gate strip runs up or down beside its device to its track, so that the ring nodes' strips hardly leave
    their diffusion. Strips never cross (each has its own x), tracks never cross (each has its own y). n1,
    n2 and RING have the three lowest tracks, each with a free track beside it (less coupling), then the
    MIM bottom-plate nets (the switches' drain strips short), the output stacks' inner nodes, the starve
    nodes, and the rest.
  * Stages 2 and 3 are drawn alike (the same device order, finger count and track order), side by side, so
    that n1 -> n2 and n2 -> RING have equal wires; each stage's inverter pair is an NMOS section and a PMOS
    section next to each other, their input and output strips at the border.
  * The band bank's MIM units lie in two banks right above the channel's lowest tracks, each over its own
    switches: one metal-3 bottom plate a bit (2^i units of 1.65 x 1.65 um in a column, 3.6 um apart), the
    top plates joined by a metal-4 bar at the columns' feet and one metal-4 lead down to n1 (bank a, on the
    mux's side) or n2 (bank b, on stage 3's side). Each bottom plate reaches straight down to its switch's
    drain track (short: the switched-out residual of the fastest band is the plate's own wire). No other
    metal 3 comes within 1.34 um of a MIM.
  * Supplies: VSS is a metal-1 bus under the whole row (every NMOS rail joins it), VDD a metal-2 bus just
    above it, fed by vias from every PMOS rail; a PMOS taller than 12 um would get a contacted n-tap column
    beside it (none is, since every 15 um PMOS is folded). The V-to-I's six resistors (res_high_po 0.35 x
    203 um) lie horizontal under the buses, below the generator, their four terminals (vcs, na, vref, nb)
    brought up on metal-3 risers to their tracks.
  * Ports are labelled in the top cell: VSS (metal 1) and VDD (metal 2) on their buses, the others on their
    tracks (metal 2) at the track's left end; VBN (unused inside) on a short metal-2 piece.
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


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, x, y, text):
    top.shapes(LI[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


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


# ---------------------------------------------------------------- the row's fixed heights
YB = 0.85            # diffusion bottom of every device
TAPY = (0.08, 0.52)  # tap strip
RAILY = (0.0, 0.60)  # a section's rail (metal 1)
SPLIT = 0.675        # implant border between the tap and the devices
VSSBUS = (-1.6, -1.0)
VDDBUS = (-0.8, -0.2)
W1 = 0.26            # width of every vertical metal-1 strip
TRACK_PITCH = 0.46
TRACK_W = 0.26
# the channel's lowest track, 2 um above the baseline: the tracks run over the devices (metal 2 over their
# metal-1 strips); a strip meets its track with a via wherever the track crosses it
CHANNEL_Y0 = YB + 2.0

stubs = []           # (x, y_from, net[, "sd" | "gate", y_top]): vertical metal-1 strips that meet their net's track
sections = []        # (kind, x1, x2, tallest w)
cur = dict(x=0.0, kind=None, x0=0.0, wmax=0.0)
RAIL = {"n": "VSS", "p": "VDD"}


def section(kind):
    """Start an NMOS ('n') or PMOS ('p') section at the cursor."""
    end_section()
    cur["x"] += 0.9 if sections else 0.0
    cur.update(kind=kind, x0=cur["x"], wmax=0.0)
    cur["x"] += 0.6 if kind == "p" else 0.3


def end_section():
    if cur["kind"]:
        sections.append((cur["kind"], cur["x0"], cur["x"] + (0.3 if cur["kind"] == "p" else 0.0), cur["wmax"]))
        cur["x"] = sections[-1][2]
        cur["kind"] = None


def mos(w, l, nf, s, g, d, lvt=False):
    """nf fingers of w x l sharing one diffusion at the cursor: strips S D S D ..., gate bar on top."""
    kind = cur["kind"]
    rail = RAIL[kind]
    x = cur["x"]
    sd_end, sd_in = 0.29, 0.30
    xs = []          # strip centres
    xp = []          # poly finger left edges
    xx = x + sd_end
    xs.append(x + sd_end - 0.145)
    for i in range(nf):
        xp.append(xx)
        xx += l
        last = i == nf - 1
        xs.append(xx + (sd_end - 0.145 if last else sd_in / 2))
        xx += sd_end if last else sd_in
    xr = xx          # diffusion right edge
    yt = YB + w
    box("diff", x, YB, xr, yt)
    box("nsdm" if kind == "n" else "psdm", x - 0.13, SPLIT, xr + 0.13, yt + 0.13)
    if lvt:
        box("lvtn", x - 0.18, YB - 0.18, xr + 0.18, yt + 0.18)
    # gate: fingers, bar above the diffusion, licons on the bar, li bar, the gate strip at the right end
    ybar = (yt + 0.20, yt + 0.53)
    xg = xr + 0.45
    for p in xp:
        box("poly", p, YB - 0.13, p + l, ybar[0] + 0.01)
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
    stubs.append((xg, yl[0] - 0.06, g, "gate", yl[1] + 0.06))
    # source/drain strips
    for i, c in enumerate(xs):
        net = s if i % 2 == 0 else d
        cuts("licon", c - 0.085, YB, c + 0.085, yt, 0.17, 0.17, 0.06 if w >= 0.41 else 0.0)
        box("li", c - 0.085, YB - 0.03, c + 0.085, yt + 0.03)
        cuts("mcon", c - 0.085, YB, c + 0.085, yt, 0.17, 0.19, 0.07)
        if net == rail:
            box("m1", c - W1 / 2, RAILY[1] - 0.1, c + W1 / 2, yt)
        else:
            box("m1", c - W1 / 2, YB, c + W1 / 2, yt)
            stubs.append((c, YB, net, "sd", yt))
    cur["x"] = xg + 0.135 + 0.5
    cur["wmax"] = max(cur["wmax"], w)
    if kind == "p" and w > 12:
        # a tall PMOS: an n-tap column beside it, from the tap strip up (latch-up, LU.3)
        tx = cur["x"] + 0.3
        box("tap", tx, TAPY[0], tx + 0.4, yt)
        box("nsdm", tx - 0.125, SPLIT, tx + 0.525, yt + 0.125)
        cuts("licon", tx, YB, tx + 0.4, yt, 0.17, 0.17, 0.12)
        box("li", tx + 0.03, YB - 0.1, tx + 0.37, yt)
        cur["x"] = tx + 0.4 + 0.5
    return (x, xr)


def draw_sections():
    """Taps, rails, wells and the supply buses of every section."""
    for kind, x1, x2, wmax in sections:
        tx1, tx2 = (x1 + 0.3, x2 - 0.3) if kind == "p" else (x1, x2)
        box("tap", tx1, TAPY[0], tx2, TAPY[1])
        box("psdm" if kind == "n" else "nsdm", tx1 - 0.125, TAPY[0] - 0.125, tx2 + 0.125, SPLIT)
        cuts("licon", tx1, TAPY[0], tx2, TAPY[1], 0.17, 0.17, 0.06)
        box("li", tx1, TAPY[0], tx2, TAPY[1])
        cuts("mcon", tx1, TAPY[0], tx2, TAPY[1], 0.17, 0.19, 0.06)
        if kind == "n":
            box("m1", x1, VSSBUS[0], x2, RAILY[1])
        else:
            box("m1", tx1, VDDBUS[0], tx2, RAILY[1])
            cuts("via1", tx1, VDDBUS[0], tx2, VDDBUS[1], 0.15, 0.17, 0.09)
            box("nwell", x1, TAPY[0] - 0.3, x2, YB + wmax + 0.2)
    x1 = sections[0][1]
    x2 = sections[-1][2]
    box("m1", x1, VSSBUS[0], x2, VSSBUS[1])
    box("m2", x1, VDDBUS[0], x2, VDDBUS[1])
    label("m1pin", x1 + 0.3, sum(VSSBUS) / 2, "VSS")
    box("m1pin", x1, VSSBUS[0], x1 + 0.6, VSSBUS[1])
    label("m2pin", x1 + 0.3, sum(VDDBUS) / 2, "VDD")
    box("m2pin", x1, VDDBUS[0], x1 + 0.6, VDDBUS[1])


def draw_channel(order, extra=None, ports=()):
    """Tracks: one a net, ordered by `order` first; each strip rises to its track and lands with a via."""
    extra = extra or {}
    wmax = max(s[3] for s in sections)
    y0 = CHANNEL_Y0 if CHANNEL_Y0 is not None else YB + wmax + 0.53 + 0.55
    nets = []
    slots = 0
    ty = {}
    for n in order + sorted({s[2] for s in stubs} | set(extra)):
        if n == "-":
            slots += 1
        elif n not in nets and (n in extra or any(s[2] == n for s in stubs)):
            nets.append(n)
            ty[n] = y0 + slots * TRACK_PITCH
            slots += 1
    for x, yf, n, *how in stubs:
        y = ty[n]
        if how and how[0] == "sd":            # a source/drain strip, metal 1 from YB to how[1]: up if need be
            assert y - 0.16 >= YB, (n, y)
            if y + 0.16 > how[1]:
                box("m1", x - W1 / 2, how[1] - 0.1, x + W1 / 2, y + 0.16)
        elif how and how[0] == "gate":        # a gate strip from its pad (yf .. how[1]), up or down beside the device
            assert y - 0.16 >= YB + 0.2, (n, y)
            box("m1", x - W1 / 2, min(yf, y - 0.16), x + W1 / 2, max(how[1], y + 0.16))
        else:                                 # any other strip only rises
            if y < yf:
                raise SystemExit("track of %s below its strip's foot at x %.3f" % (n, x))
            box("m1", x - W1 / 2, yf, x + W1 / 2, y + 0.075 + 0.085)
        box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for n in nets:
        xsn = [s[0] for s in stubs if s[2] == n] + extra.get(n, [])
        y = ty[n]
        box("m2", min(xsn) - 0.215, y - TRACK_W / 2, max(xsn) + 0.215, y + TRACK_W / 2)
        if n in ports:
            xl = min(xsn) - 0.215
            box("m2pin", xl, y - TRACK_W / 2, xl + 0.3, y + TRACK_W / 2)
            label("m2pin", xl + 0.15, y, n)
    return ty


# ---------------------------------------------------------------- MIM units
def mim_column(x, y, n, bottom_net_track_y, top_bar_y=None):
    """n units of 1.65 x 1.65 um on one metal-3 bottom plate in a column from (x, y); returns plate box."""
    u, sp, enc = 1.65, 0.84, 0.2
    for k in range(n):
        cy = y + enc + k * (u + sp)
        box("capm", x + enc, cy, x + enc + u, cy + u)
        cuts("via3", x + enc, cy, x + enc + u, cy + u, 0.2, 0.2, 0.3)
        box("m4", x + enc + 0.25, cy + 0.25, x + enc + u - 0.25, cy + u - 0.25)
    yt = y + 2 * enc + n * u + (n - 1) * sp
    box("m3", x, y, x + u + 2 * enc, yt)
    # the top plates' metal-4 strap up the column
    box("m4", x + enc + 0.25, y + enc + 0.25, x + enc + u - 0.25, (top_bar_y or yt) + 0.0)
    return (x, y, x + u + 2 * enc, yt)


def via_stack_2(x, y):
    """via2 between a metal-2 track and metal 3 at (x, y)."""
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via_stack_3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ---------------------------------------------------------------- the cell
def M(d, g, s, w, l, m=1, lvt=False, fold=1, pair=1):
    """One schematic device line (drain gate source, as in SPICE), its m units as fingers; fold = 2 draws
    each unit as two fingers of w / 2 on a shared drain, pair = 2 two units as one finger of 2 w (parallel
    devices either way, merged by the match). An odd number of fingers is drawn drain first, so that the
    gate strip (at the right end) lies beside a source strip, never beside the device's own output."""
    if fold > 1:
        return mos(w / fold, l, m * fold, s, g, d, lvt)
    if (m // pair) % 2:
        return mos(w * pair, l, m // pair, d, g, s, lvt)
    return mos(w * pair, l, m // pair, s, g, d, lvt)


def stage(inp, out, pre):
    """A ring stage's inverter pair (its NMOS section, then its PMOS section); its starve devices are
    drawn with the others by starves()."""
    section("n")
    M(out, inp, pre + "vn", 5, 0.2, fold=2)
    section("p")
    M(out, inp, pre + "vp", 10, 0.2, fold=2)


def starves():
    """The starve devices (m = 16) of the mux's two output stacks and of stages 2 and 3, in one NMOS and
    one PMOS section away from the ring core: their drains are starve nodes, which no edge crosses fast."""
    section("n")
    for n in ("vna", "vnb", "s2.vn", "s3.vn"):
        M(n, "VCN", "VSS", 2, 0.5, 16, pair=2)
    section("p")
    for n in ("vpa", "vpb", "s2.vp", "s3.vp"):
        M(n, "VCP", "VDD", 4, 0.5, 16, pair=2)


def resistor_unit(x, y, l):
    """A vertical res_high_po w=0.35 with its body of length l from y + 2.08; returns head boxes' x centre."""
    w, head = 0.35, 2.08
    yt = y + 2 * head + l
    box("poly", x, y, x + w, yt)
    box("polyres", x, y + head, x + w, y + head + l)
    for y1 in (y + 0.08, y + head + l):
        box("licon", x + w / 2 - 0.095, y1, x + w / 2 + 0.095, y1 + 2.0)
    for y1, y2 in ((y, y + head + 0.08), (y + head + l - 0.08, yt)):
        box("li", x, y1, x + w, y2)
        cuts("mcon", x, y1, x + w, y2, 0.17, 0.19, 0.09)
        box("m1", x + w / 2 - W1 / 2, y1 + 0.03, x + w / 2 + W1 / 2, y2 - 0.03)
    return yt


def resistor_h(x, y, l):
    """A horizontal res_high_po w=0.35, body l, from x; returns its right end."""
    w, head = 0.35, 2.08
    xr = x + 2 * head + l
    box("poly", x, y, xr, y + w)
    box("polyres", x + head, y, x + head + l, y + w)
    for x1 in (x + 0.08, x + head + l):
        box("licon", x1, y + w / 2 - 0.095, x1 + 2.0, y + w / 2 + 0.095)
    for x1, x2 in ((x, x + head + 0.08), (x + head + l - 0.08, xr)):
        box("li", x1, y, x2, y + w)
        cuts("mcon", x1, y, x2, y + w, 0.17, 0.19, 0.09)
        box("m1", x1 + 0.03, y + w / 2 - W1 / 2, x2 - 0.03, y + w / 2 + W1 / 2)
    box("npc", x - 0.095, y - 0.095, xr + 0.095, y + w + 0.095)
    box("psdm", x - 0.11, y - 0.11, xr + 0.11, y + w + 0.11)
    box("rpm", x - 0.2, y - 0.46, xr + 0.2, y + w + 0.46)
    return xr


def riser(x, y_from, net, extra):
    """metal 1 at (x, y_from) up to metal 3, and metal 3 up to net's track (drawn with the channel)."""
    box("via1", x - 0.075, y_from - 0.075, x + 0.075, y_from + 0.075)
    box("m1", x - 0.13, y_from - 0.16, x + 0.13, y_from + 0.16)
    box("m2", x - 0.16, y_from - 0.185, x + 0.16, y_from + 0.185)
    box("via2", x - 0.1, y_from - 0.1, x + 0.1, y_from + 0.1)
    extra.setdefault(net, []).append(x)
    risers.append((x, y_from, net))


risers = []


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


def place(devs):
    """The NMOS of a list of gates in one section, then their PMOS in the next."""
    for kind in "np":
        section(kind)
        for k, a in devs:
            if k == kind:
                M(*a)


def mux_logic(near):
    """mdll_mux's select, run and hold logic (its gates as in circuits/mdll_mux.sp; FB = RING, OUT = n1):
    near=False its devices that no ring node drives, near=True those gated by RING or n1."""
    g = []
    g += inv("REF", "refb", 0.42, 0.84) + inv("RING", "ringb", 0.65, 1.3) + inv("n1", "outb", 0.65, 1.3)
    g += nand4("rune", "SEL", "refb", "ringb", "sb", 1.68, 0.84, "xs.")
    t = ["RING", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "to"]
    for k in range(8):
        g += inv(t[k], t[k + 1], 0.42, 0.84, 0.5)
    g += oai21("REF", "to", "RING", "rb", 1.26, 2.5, "xr.")
    o = ["outb", "o1", "o2", "o3", "outd"]
    for k in range(4):
        g += inv(o[k], o[k + 1], 0.42, 0.84, 0.5)
    g += nand3("outd", "outb", "ringb", "eb", 0.84, 0.84, "xe.")
    g += oai21("st", "outb", "RUN", "stb", 0.84, 1.68, "xst.")
    g += inv("stb", "st", 0.42, 0.84)
    g += nand3("RUN", "refb", "stb", "sb2", 1.26, 0.84, "xs2.")
    g += nand3("eb", "rb", "sm", "hb", 1.26, 0.84, "xh.")
    g += nand3("sb2", "sb", "hb", "sm", 2.5, 2, "xq.")
    g += inv("runeb", "rd1", 0.42, 0.84) + inv("rd1", "runebd", 0.84, 1.68)
    g += nor2("sm", "runebd", "smbr", 2, 6, "xdsr.")
    g += inv("sm", "smbx", 2, 4) + inv("sm", "smi", 1.5, 3) + inv("smi", "smx", 3, 6)
    g += aoi21("outb", "rune", "RUN", "runeb", 0.84, 1.68, "xrl.")
    g += inv("runeb", "rune", 1.5, 3)
    place([dv for dv in g if (dv[1][1] in ("RING", "n1")) == near])


def mux_out():
    """mdll_mux's two output stacks (reference and feedback); their starve devices are drawn by starves()."""
    section("n")
    M("xa", "REF", "vna", 7.5, 0.2, lvt=True, fold=2)
    M("xb", "RING", "vnb", 7.5, 0.2, lvt=True, fold=2)
    M("n1", "smx", "xa", 7.5, 0.15, lvt=True, fold=2)
    M("n1", "smbr", "xb", 7.5, 0.15, lvt=True, fold=2)
    section("p")
    M("ya", "REF", "vpa", 15, 0.2, fold=2)
    M("yb", "RING", "vpb", 15, 0.2, fold=2)
    M("n1", "smbx", "ya", 15, 0.15, fold=2)
    M("n1", "smx", "yb", 15, 0.15, fold=2)
    M("n1", "rune", "VDD", 1, 0.15)


def band_devices(nd):
    """mdll_band's five switches of node nd ('a' on n1, 'b' on n2), in one NMOS section."""
    section("n")
    for i in range(5):
        M("m%d%s" % (i, nd), "bb%d" % i, "VSS", 0.6 * 2 ** i, 0.15, fold=2 if i >= 3 else 1)


def bit_inverters():
    """mdll_band's five bit inverters (B -> bb), static, outside the ring core."""
    section("n")
    for i in range(5):
        M("bb%d" % i, "B%d" % i, "VSS", 0.42, 0.15)
    section("p")
    for i in range(5):
        M("bb%d" % i, "B%d" % i, "VDD", 0.84, 0.15)


def generator():
    """mdll_ring's current generator: EN gate, V-to-I diodes and copies, band legs, mirrors, replica."""
    section("n")
    M("enb", "EN", "VSS", 0.42, 0.15)
    M("VCTRL", "EN", "vcs", 1, 0.15)
    M("na", "na", "VSS", 2, 1)
    M("nb", "nb", "VSS", 2, 1)
    M("VCP1", "na", "VSS", 2, 1, 22)
    M("VCQ", "nb", "VSS", 2, 1, 22)
    for i in range(5):
        M("ka%d" % i, "na", "VSS", 1.5, 1, 2 ** i)
        M("VCP1", "B%d" % i, "ka%d" % i, 1, 0.15)
        M("kb%d" % i, "nb", "VSS", 1.5, 1, 2 ** i)
        M("VCQ", "B%d" % i, "kb%d" % i, 1, 0.15)
    for side, mirror, out in (("a", "na", "VCP1"), ("b", "nb", "VCQ")):
        # the bands 24-31 leg of each side: 5 units through two series switches on B3 and B4
        M("k%st" % side, mirror, "VSS", 3, 1, 5)
        M("k%su" % side, "B3", "k%st" % side, 1, 0.15)
        M(out, "B4", "k%su" % side, 1, 0.15)
    M("VCP1", "EN", "VSS", 0.5, 1.0)
    M("VCN", "VCN", "VSS", 2, 0.5, 2, pair=2)
    M("VCP", "VCN", "VSS", 2, 0.5, 2, pair=2)
    section("p")
    M("enb", "EN", "VDD", 0.84, 0.15)
    M("VCTRL", "enb", "vcs", 2, 0.15)
    M("na", "VBP", "VDD", 1, 1)
    M("nb", "VBP", "VDD", 1, 1)
    M("rtop", "VBP", "VDD", 4, 1)
    M("VCQ", "VCQ", "VDD", 4, 1, 12)
    M("VCP1", "VCQ", "VDD", 4, 1, 12)
    M("VCP1", "VCP1", "VDD", 4, 1, 28)
    M("VCN", "VCP1", "VDD", 4, 1, 46)
    M("VCP", "VCP", "VDD", 4, 0.5, 2, pair=2)


def replica_string():
    """51 res_high_po units w=0.35 l=1.15 in a serpentine, rtop at unit 1, vref between units 12 and 13."""
    section("n")
    x0 = cur["x"] + 0.5
    y = YB + 0.3
    pitch = 1.0
    n = 51
    for k in range(n):
        yt = resistor_unit(x0 + k * pitch, y, 1.15)
    xr = x0 + (n - 1) * pitch + 0.35
    box("npc", x0 - 0.095, y - 0.095, xr + 0.095, yt + 0.095)
    box("psdm", x0 - 0.11, SPLIT, xr + 0.11, yt + 0.11)
    box("rpm", x0 - 0.46, y - 0.2, xr + 0.46, yt + 0.2)
    c = lambda k: x0 + (k - 1) * pitch + 0.175          # unit k (1..51) centre
    ytop, ybot = yt - 1.0, y + 1.0
    for k in range(1, n):                              # node N(k) joins units k and k+1
        yj = ybot if k % 2 else ytop
        box("m1", c(k) - W1 / 2, yj - W1 / 2, c(k + 1) + W1 / 2, yj + W1 / 2)
        if k == 12:
            stubs.append((c(k) + 0.5, yj, "vref"))
    stubs.append((c(1), ytop, "rtop"))
    box("m1", c(n) - W1 / 2, RAILY[1] - 0.1, c(n) + W1 / 2, y + 1.0)   # N(51) = VSS
    cur["x"] = xr + 0.8
    cur["wmax"] = max(cur["wmax"], yt - YB)


def vtoi_resistors(x0, extra):
    """The V-to-I's 2 x 3 res_high_po w=0.35 l=203 below the buses: vcs-la1-la2-na and vref-lb1-lb2-nb."""
    ys = [VSSBUS[0] - 1.5 - k * 1.2 for k in range(6)]
    for y in ys:
        xr = resistor_h(x0, y, 203.0)
    mid = lambda k: ys[k] + 0.175
    # jumpers: la1 right a1-a2, la2 left a2-a3, lb1 right b1-b2, lb2 left b2-b3
    for k, side in ((0, "r"), (1, "l"), (3, "r"), (4, "l")):
        xj = xr - 1.0 if side == "r" else x0 + 1.0
        box("m1", xj - W1 / 2, mid(k + 1), xj + W1 / 2, mid(k))
    riser(x0 + 0.5, mid(0), "vcs", extra)
    riser(x0 + 1.6, mid(3), "vref", extra)
    riser(xr - 0.5, mid(2), "na", extra)
    riser(xr - 1.6, mid(5), "nb", extra)
    return xr


def mim_bank(x0, y0, nd, net, xl, tracks):
    """mdll_band's MIM units of one node: a column a bit, their top plates joined by a metal-4 bar at the
    columns' feet and a metal-4 lead at xl down to the node's track."""
    cols = [mim_column(x0 + i * 3.6, y0, 2 ** i, None) for i in range(5)]
    yb1, yb2 = y0 - 1.3, y0 - 0.5                       # the bar, just under the columns' feet
    for c in cols:                                      # each column's metal-4 strap down to the bar
        box("m4", c[0] + 0.45, yb1, c[2] - 0.45, c[1] + 0.45 + 0.3)
    box("m4", min(xl, cols[0][0] + 0.45) - 0.15, yb1, max(xl, cols[-1][2] - 0.45) + 0.15, yb2)
    box("m4", xl - 0.2, tracks[net] - 0.2, xl + 0.2, yb2)
    via_stack_3(xl, tracks[net])
    via_stack_2(xl, tracks[net])
    return cols


if not TEST:
    extra = {}
    mux_logic(False)
    starves()
    band_devices("a")
    end_section()
    xa1, xa2 = sections[-1][1], sections[-1][2]
    mux_out()
    mux_logic(True)
    stage("n1", "n2", "s2.")
    stage("n2", "RING", "s3.")
    band_devices("b")
    end_section()
    xb1, xb2 = sections[-1][1], sections[-1][2]
    bit_inverters()
    end_section()
    xg0 = sections[-1][2] + 0.9
    generator()
    replica_string()
    end_section()
    draw_sections()
    xr = vtoi_resistors(xg0 + 2.0, extra)
    # MIM columns: node a's over its switches, its lead (to n1) on the side of the mux's output; node b's
    # over its switches, its lead (to n2) on the side of stage 3
    CP = 3.6
    banks = {"a": round(((xa1 + xa2) / 2 - 2.5 * CP) / 0.005) * 0.005,
             "b": round(((xb1 + xb2) / 2 - 2.5 * CP) / 0.005) * 0.005}
    leads = {"a": banks["a"] + 4 * CP + 2.05 + 1.6, "b": banks["b"] - 1.6}
    ncol = {(nd, i): banks[nd] + i * CP + 1.025 for nd in "ab" for i in range(5)}
    for (nd, i), x in ncol.items():
        extra.setdefault("m%d%s" % (i, nd), []).append(x)
    extra.setdefault("n1", []).append(leads["a"])
    extra.setdefault("n2", []).append(leads["b"])
    # the ring nodes lowest, then the bottom-plate nets (the switches' drain strips short), then the rest
    first = ["n1", "-", "n2", "-", "RING", "-"] + ["m%d%s" % (i, nd) for nd in "ab" for i in range(5)]
    first += ["xa", "xb", "ya", "yb", "vna", "vnb", "vpa", "vpb", "smx",
             "smbr", "smbx", "s2.vn", "s2.vp", "s3.vn", "s3.vp", "REF", "VCN", "VCP"]
    ports = ("REF", "SEL", "RUN", "EN", "VCTRL", "VBP", "B0", "B1", "B2", "B3", "B4", "RING")
    names = sorted({s[2] for s in stubs} | set(extra))
    ty = draw_channel(first + [n for n in names if n not in first], extra, ports)
    for x, yf, net in risers:
        box("m3", x - 0.165, yf - 0.165, x + 0.165, ty[net] + 0.165)
        via_stack_2(x, ty[net])
    ymim = max(ty[n] for n in first if n in ty) + 1.0
    for nd, net in (("a", "n1"), ("b", "n2")):
        cols = mim_bank(banks[nd], ymim, nd, net, leads[nd], ty)
        for i, c in enumerate(cols):                   # bottom plates down to their switch's track
            x = ncol[(nd, i)]
            box("m3", x - 0.3, ty["m%d%s" % (i, nd)] - 0.15, x + 0.3, c[1] + 0.5)
            via_stack_2(x, ty["m%d%s" % (i, nd)])
    # VBN: a port of the block interface that is not used inside
    yv = max(ty.values()) + 1.0
    box("m2", 0.0, yv - 0.15, 1.0, yv + 0.15)
    box("m2pin", 0.0, yv - 0.15, 1.0, yv + 0.15)
    label("m2pin", 0.5, yv, "VBN")

if TEST:
    section("n")
    M("vn", "VCN", "VSS", 2, 0.5, 16, pair=2)
    section("p")
    M("vp", "VCP", "VDD", 4, 0.5, 16, pair=2)
    stage("IN", "OUT", pre="")
    section("n")
    mos(0.6, 0.15, 1, "M", "G", "VSS")
    end_section()
    draw_sections()
    xm = [s[0] for s in stubs if s[2] == "M"][0]
    ty = draw_channel(["OUT", "IN", "vn", "vp", "VCN", "VCP", "M", "G"], extra={},
                      ports=("IN", "OUT", "VCN", "VCP", "G"))
    # one MIM unit over the switch, bottom plate down to track M, top plate to a track N via metal 4/3
    ytop = max(ty.values()) + 2.0
    pl = mim_column(xm - 1.0, ytop, 1, ty["M"])
    box("m3", xm - 0.165, ty["M"], xm + 0.165, ytop + 0.5)
    via_stack_2(xm, ty["M"])
    # top plate: its metal-4 strap, labelled N
    box("m4pin", pl[0] + 0.45, pl[3] - 0.6, pl[2] - 0.45, pl[3] - 0.2)
    label("m4pin", (pl[0] + pl[2]) / 2, pl[3] - 0.4, "N")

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
    view.save_image("docs/plots/ring_layout.png", 1600, 260)
    print("wrote docs/plots/ring_layout.png")
