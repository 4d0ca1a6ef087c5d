"""Decks of the integrated-jitter estimate (model/jitter.py): open-loop sweeps, charge kicks and frozen .noise.

Every deck simulates the whole analog core in transistors (circuits/mdll_core.sp over the six leaf cells of
$SIGNOFF_NETLIST) at the corner of $SIGNOFF_HEADER, open loop (INJ = 0, N = 10 so that the counter loads
the ring as in use), with the reference held high by its kit inverter (static: the ring restarted with REF
low would wait for a rising edge): the ISF and the device noise are the free-running ring's, without the
reference's deterministic kick at its edges.

The ring's nodes are inner nets of mdll_ring. The decks reach them through copies of mdll_ring and
mdll_core that only list more ports (mdll_ring_x, mdll_core_x: the same bodies, the ring's nodes, its
starving lines and VCTRL brought out); no element is added to or removed from the IP. The copies are made
from the netlists the run is given, so they follow the ring's port list (its band bits, B0..B3 now) and its
node names: the ring's nodes are the outputs of its mdll_mux and mdll_stage instances, in loop order, and
its starving lines are the nets on their VCN and VCP ports.

Bench elements (not part of the IP) in these decks: the supplies, the reference's pulse source behind
50 ohm (held at one level), the static logic levels through kit buffers, and, for the analyses only, the
charge kicks (current pulses of a fixed charge, zero between kicks), a small DC current into a starving
line (its frequency sensitivity), the DC sources that hold the ring's nodes at one phase of its cycle for
.noise (their current is the nodes' short-circuit noise current, read through noiseless current-controlled
sources), an AC current probe at VCTRL (the DAC filter's impedance) and, in the kicked and free runs, a
step pacer (pacer: two B sources on their own 1 pF capacitors, connected to nothing else, that set ngspice's
step where the ISF is read).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE_FILE = ROOT / "circuits" / "mdll_core.sp"

OP_CONTROL = "optran 1 0 0 1n 100n 0"   # as benches/mdllbench.py: plain Newton, then a short pseudo-transient


class DeckError(RuntimeError):
    """A netlist the decks cannot be built from (missing subcircuit, unknown port, garbled line)."""


# ---------------------------------------------------------------- netlist parsing

@dataclass
class Subckt:
    name: str
    ports: list
    body: list          # element lines, continuations joined, comments dropped
    params: str = ""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: str


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments (* and ;) dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise DeckError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse_subckts(text):
    """{lower-case name: Subckt} of every .subckt in `text`."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise DeckError(f".subckt {words[1] if len(words) > 1 else '?'} inside .subckt {current.name}")
            if len(words) < 2:
                raise DeckError(f"garbled .subckt line: {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            params = " ".join(word for word in words[2:] if "=" in word)
            current = Subckt(words[1], ports, [], params)
        elif head == ".ends":
            if current is None:
                raise DeckError(".ends without .subckt")
            result[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise DeckError(f".subckt {current.name} has no .ends")
    return result


def instances(subckt, known):
    """The X instances of `subckt` whose model is one of `known` (lower-case subckt names)."""
    found = []
    for line in subckt.body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = " ".join(word for word in words[1:] if "=" in word)
        if not plain:
            raise DeckError(f"garbled instance line in {subckt.name}: {line!r}")
        model = plain[-1]
        if model.lower() in known:
            found.append(Instance(words[0], plain[:-1], model, params))
    return found


def port_net(instance, subckt, port):
    """The net of `instance` (of model `subckt`) on the port named `port` (case-insensitive)."""
    names = [name.lower() for name in subckt.ports]
    if port.lower() not in names:
        raise DeckError(f"{subckt.name} has no port {port}")
    if len(instance.nodes) != len(subckt.ports):
        raise DeckError(f"{instance.name} has {len(instance.nodes)} nets, {subckt.name} {len(subckt.ports)} ports")
    return instance.nodes[names.index(port.lower())]


# ---------------------------------------------------------------- the ring's structure

@dataclass
class RingInfo:
    ring: Subckt
    core: Subckt
    nodes: list               # the ring's nodes inside mdll_ring, loop order, the RING port last
    lines: list               # the starving lines inside mdll_ring (VCN first, then VCP)
    band_pins: list           # the core's band pins, LSB first (B0, B1, ...)
    code_pins: list           # the core's DAC code pins, LSB first (D0, ...)
    ring_core_net: str        # the core's net on the ring's RING port
    vctrl_core_net: str       # the core's net on the ring's VCTRL port
    starve_devices: dict = field(default_factory=dict)   # {stage model: set of device names on VCN/VCP}
    stage_instances: list = field(default_factory=list)  # names of the mux and stage instances
    dac_filter_resistors: list = field(default_factory=list)  # DAC resistors on its VCTRL port
    device_groups: dict = field(default_factory=dict)   # flat ring only: {device: noise source group}


def bit_pins(ports, letter):
    """Ports named LETTER<k> (k = 0, 1, ...), sorted by k; they must run 0..n-1 without a gap."""
    found = {}
    for port in ports:
        match = re.fullmatch(letter + r"(\d+)", port, flags=re.IGNORECASE)
        if match:
            found[int(match.group(1))] = port
    if not found or sorted(found) != list(range(len(found))):
        raise DeckError(f"the core's {letter} pins {sorted(found)} do not run 0..n-1")
    return [found[index] for index in range(len(found))]


SCHEMATIC_RING = [ROOT / "circuits" / name for name in ("mdll_mux.sp", "mdll_stage.sp", "mdll_band.sp", "mdll_ring.sp")]


def ring_is_flat(cells):
    """True when the cells' mdll_ring is a flat extraction (the drawn ring, every run of signoff/mdll.toml): no
    subcircuit mdll_mux and no instance of it in mdll_ring (as benches/mdllbench.py ring_flat)."""
    if "mdll_ring" not in cells:
        raise DeckError("the cells' netlist has no subcircuit mdll_ring")
    return "mdll_mux" not in cells and not instances(cells["mdll_ring"], {"mdll_mux"})


def element_nets(line):
    """The nets of an X element line (the words before its model, without parameters)."""
    plain = [word for word in line.split()[1:] if "=" not in word]
    return plain[:-1]


def flat_groups(ring, stage_instances, lines):
    """{device (lower case): noise source group} of a flat mdll_ring (the drawn ring's extraction), by the nets
    the extraction names after the schematic's hierarchy (an inner net NET of instance xs2 is xs2_NET): a device
    on a net of the band bank (xband_*) is the band bank's; one on a net of the mux or a stage (xmux_*, xs2_*,
    ...) is a stage device, a starving mirror when its gate is on a starving line; every other device is the
    current generator's (its diodes, copies, band legs, resistors and switches, on nets of mdll_ring itself)."""
    prefixes = tuple(f"{name.lower()}_" for name in stage_instances)
    line_nets = {net.lower() for net in lines}
    groups = {}
    for element in ring.body:
        name = element.split()[0].lower()
        if not name.startswith("x"):
            continue                            # the extraction's wire capacitors (C): no noise
        nets = [net.lower() for net in element_nets(element)]
        if any(net.startswith("xband_") for net in nets):
            groups[name] = "band bank"
        elif any(net.startswith(prefixes) for net in nets):
            model = [word for word in element.split()[1:] if "=" not in word][-1].lower()
            mosfet = "fet" in model
            groups[name] = "starving mirrors" if mosfet and len(nets) == 4 and nets[1] in line_nets else "stage devices"
        else:
            groups[name] = "current generator"
    return groups


def ring_info(cells_text, core_text, schematic_text=None):
    """The ring's nodes, starving lines, band and code pins, from the netlists this run simulates.

    The drawn ring's flat extraction (ring_is_flat) has no mux or stage instances to follow: its loop, lines and
    stage instances are read from the schematic (schematic_text, default circuits/ SCHEMATIC_RING, the netlist the
    layout is matched to: make layout-check), every one of those nets must be in the extraction, and its devices
    are grouped by their nets (flat_groups)."""
    cells = parse_subckts(cells_text)
    core_cells = parse_subckts(core_text)
    if ring_is_flat(cells):
        if schematic_text is None:
            schematic_text = "\n".join(path.read_text() for path in SCHEMATIC_RING)
        schematic = parse_subckts(schematic_text)
        if "mdll_dac" not in cells:
            raise DeckError("the cells' netlist has no subcircuit mdll_dac")
        if ring_is_flat(schematic):
            raise DeckError("the schematic's mdll_ring is flat too: no loop to follow")
        info = ring_info(schematic_text + "\n" + cells_text.replace(".subckt mdll_ring ", ".subckt mdll_ring_drawn ")
                         .replace(".subckt MDLL_RING ", ".subckt mdll_ring_drawn "), core_text)
        flat = cells["mdll_ring"]
        if [port.lower() for port in flat.ports] != [port.lower() for port in info.ring.ports]:
            raise DeckError(f"the drawn mdll_ring's ports {flat.ports} are not the schematic's {info.ring.ports}")
        known = {port.lower() for port in flat.ports}
        for element in flat.body:
            if element.split()[0].lower().startswith(("x", "c", "r", "m")):
                known |= {net.lower() for net in element_nets(element)}
        missing = [net for net in info.nodes + info.lines if net.lower() not in known]
        if missing:
            raise DeckError(f"the drawn mdll_ring has no net {', '.join(missing)} (the schematic's ring nodes and lines)")
        info.ring = flat
        info.device_groups = flat_groups(flat, info.stage_instances, info.lines)
        return info
    for name in ("mdll_ring", "mdll_mux", "mdll_stage", "mdll_dac"):
        if name not in cells:
            raise DeckError(f"the cells' netlist has no subcircuit {name}")
    if "mdll_core" not in core_cells:
        raise DeckError("circuits/mdll_core.sp has no subcircuit mdll_core")
    ring, mux, stage, core = cells["mdll_ring"], cells["mdll_mux"], cells["mdll_stage"], core_cells["mdll_core"]
    muxes = instances(ring, {"mdll_mux"})
    stages = instances(ring, {"mdll_stage"})
    if len(muxes) != 1 or not stages:
        raise DeckError(f"mdll_ring has {len(muxes)} mux and {len(stages)} stage instances (one mux, at least one stage)")
    # loop order: the mux's output, then each stage whose input is the previous node, back to the mux's FB
    nodes = [port_net(muxes[0], mux, "OUT")]
    by_input = {port_net(inst, stage, "IN").lower(): inst for inst in stages}
    used = []
    while nodes[-1].lower() in by_input:
        inst = by_input.pop(nodes[-1].lower())
        used.append(inst)
        nodes.append(port_net(inst, stage, "OUT"))
        if len(nodes) > len(stages) + 1:
            raise DeckError("the ring's stages do not form a chain")
    feedback = port_net(muxes[0], mux, "FB")
    if by_input or nodes[-1].lower() != feedback.lower():
        raise DeckError(f"the ring's chain {nodes} does not close on the mux's FB ({feedback})")
    ring_port = next((port for port in ring.ports if port.lower() == nodes[-1].lower()), None)
    if ring_port is None:
        raise DeckError(f"the ring's last node {nodes[-1]} is not its port RING")
    lines = []
    for port in ("VCN", "VCP"):
        nets = {port_net(inst, stage, port).lower() for inst in stages} | {port_net(muxes[0], mux, port).lower()}
        if len(nets) != 1:
            raise DeckError(f"the ring's stages are not on one {port} line: {sorted(nets)}")
        lines.append(port_net(stages[0], stage, port))
    # the starving devices of the stage and the mux: devices whose gate is on VCN or VCP
    starve = {}
    for cell in (mux, stage):
        names = set()
        for line in cell.body:
            words = line.split()
            if words[0].lower().startswith("x") and len(words) > 3 and words[2].lower() in ("vcn", "vcp"):
                names.add(words[0].lower())
        if not names:
            raise DeckError(f"{cell.name} has no device with its gate on VCN or VCP")
        starve[cell.name.lower()] = names
    rings_in_core = instances(core, {"mdll_ring"})
    if len(rings_in_core) != 1:
        raise DeckError(f"mdll_core has {len(rings_in_core)} mdll_ring instances")
    ring_core_net = port_net(rings_in_core[0], ring, ring_port)
    vctrl_core_net = port_net(rings_in_core[0], ring, "VCTRL")
    dac = cells["mdll_dac"]
    dac_filter = []
    for line in dac.body:
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 3 and "res_" in words[-1].lower() + " ".join(words).lower():
            if any(word.lower() == "vctrl" for word in words[1:3]):
                dac_filter.append(words[0].lower())
    if not dac_filter:
        raise DeckError("mdll_dac has no resistor on its VCTRL port (the filter resistor)")
    return RingInfo(ring, core, nodes, lines, bit_pins(core.ports, "B"), bit_pins(core.ports, "D"),
                    ring_core_net, vctrl_core_net, starve, [muxes[0].name.lower()] + [inst.name.lower() for inst in used],
                    dac_filter)


def exposed_subckts(info):
    """Text of mdll_ring_x and mdll_core_x: the same bodies with the ring's nodes, lines and VCTRL as ports."""
    ring = info.ring
    ring_ports_lower = [port.lower() for port in ring.ports]
    extra_ring = [net for net in info.nodes + info.lines if net.lower() not in ring_ports_lower]
    text = [f".subckt mdll_ring_x {' '.join(ring.ports + extra_ring)} {ring.params}".rstrip()]
    text += ring.body + [".ends mdll_ring_x"]
    core = info.core
    core_body = []
    extra_core = []
    for line in core.body:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and plain and plain[-1].lower() == "mdll_ring":
            new_nets = [f"jx_{net.lower()}" for net in extra_ring]
            extra_core += new_nets
            params = [word for word in words[1:] if "=" in word]
            line = " ".join([words[0]] + plain[:-1] + new_nets + ["mdll_ring_x"] + params)
        core_body.append(line)
    core_ports_lower = [port.lower() for port in core.ports]
    for net in (info.ring_core_net, info.vctrl_core_net):
        if net.lower() not in core_ports_lower:
            extra_core.append(net)
    text += [f".subckt mdll_core_x {' '.join(core.ports + extra_core)} {core.params}".rstrip()]
    text += core_body + [".ends mdll_core_x"]
    return "\n".join(text), extra_ring, extra_core


@dataclass
class Probes:
    """Top-level nets of the decks: the ring's nodes (loop order), starving lines and VCTRL."""
    nodes: list
    lines: list
    vctrl: str


# ---------------------------------------------------------------- deck pieces

STDCELLS_REL = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE_INPUT_NAMES = ("EN", "RUN", "INJ", "RSTB", "N0", "N1")


def top(info, corner, stdcells, levels, run_step, title, options="method=trap klu"):
    """Deck head, supplies, the static reference, the core's inputs through kit buffers, its loads.

    levels: {core input port (upper case): 0/1}; the band and code pins come from levels too.
    run_step: RUN rises at 1 ns from the stopped ring (True), or is held high (False).
    Returns (lines, probes).
    """
    vdd = corner.vdd
    text, extra_ring, extra_core = exposed_subckts(info)
    lines = [f"* {title} at {corner.name}, {vdd} V, {corner.temp} C (model/jitter.py; an estimate's sensitivity run)",
             f".include {corner.header}", f".include {corner.netlist}", f".include {stdcells}", text,
             f".option {options}",
             f"vip vdd 0 {vdd}", f"vbench vddb 0 {vdd}",
             # the reference held high: its source held low behind 50 ohm into the kit inverter. High, not low:
             # the ring restarted with REF low waits for REF's next rising edge (circuits/mdll_mux.sp), which a
             # static reference never gives; with REF high RUN starts it at once
             f"vrefsrc refsrc 0 0", "rrefsrc refsrc refin 50", "xrefinv refin 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2"]
    nets = []
    inputs = set(CORE_INPUT_NAMES) | {pin.upper() for pin in info.band_pins + info.code_pins}
    ring_net_of = {f"jx_{net.lower()}": f"t_{net.lower()}" for net in extra_ring}
    for port in info.core.ports:
        upper = port.upper()
        if upper == "VDD":
            nets.append("vdd")
        elif upper == "VSS":
            nets.append("0")
        elif upper == "REF":
            nets.append("ref")
        elif upper in ("CKOUT", "EARLY", "DIV", "HIT"):
            nets.append(upper.lower())
        elif upper in inputs:
            if upper not in levels:
                raise DeckError(f"no level given for the core's input {port}")
            level = levels[upper]
            if upper == "RUN" and run_step:
                lines.append(f"v_run run_l 0 pulse(0 {vdd} 1e-9 50p 50p 1 2)")
            else:
                if level not in (0, 1):
                    raise DeckError(f"{port} must be 0 or 1, not {level!r}")
                lines.append(f"v_{upper.lower()} {upper.lower()}_l 0 {vdd if level else 0}")
            lines.append(f"xbuf_{upper.lower()} {upper.lower()}_l 0 0 vdd vdd {upper.lower()} sky130_fd_sc_hd__buf_2")
            nets.append(upper.lower())
        else:
            raise DeckError(f"the core's port {port} is not one the jitter decks know")
    probe_of = dict(ring_net_of)
    probe_of[info.ring_core_net.lower()] = "t_ring"
    probe_of[info.vctrl_core_net.lower()] = "t_vctrl"
    for net in extra_core:
        nets.append(probe_of.get(net.lower(), f"t_{net.lower()}"))
    lines.append("xcore " + " ".join(nets) + " mdll_core_x")
    # loads: the serializer's clock input on CKOUT, the logic's buffers on EARLY, DIV and HIT (when the core has it)
    lines += ["cwire_ckout ckout 0 30f"]
    lines += [f"xload{k} ckout 0 0 0 vddb vddb qload{k} sky130_fd_sc_hd__dfxtp_1" for k in range(4)]
    lines += ["xbuf_early early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_2",
              "xbuf_div div 0 0 vdd vdd div_l sky130_fd_sc_hd__buf_2"]
    if any(port.upper() == "HIT" for port in info.core.ports):
        lines += ["xbuf_hit hit 0 0 vdd vdd hit_l sky130_fd_sc_hd__buf_2"]

    def top_net(ring_net):
        if ring_net.lower() == info.nodes[-1].lower():
            return "t_ring"
        return f"t_{ring_net.lower()}"
    probes = Probes([top_net(net) for net in info.nodes], [top_net(net) for net in info.lines], "t_vctrl")
    return lines, probes


def levels_for(info, band, code, n=10):
    """The core's input levels: enabled, running, injection off, counter out of reset at N = n."""
    if n not in (8, 9, 10):
        raise DeckError(f"N must be 8, 9 or 10, not {n}")
    if not 0 <= band < 2 ** len(info.band_pins) or not 0 <= code < 2 ** len(info.code_pins):
        raise DeckError(f"band {band} or code {code} out of range")
    levels = {"EN": 1, "RUN": 1, "INJ": 0, "RSTB": 1, "N0": (n - 8) & 1, "N1": (n - 8) >> 1 & 1}
    for index, pin in enumerate(info.band_pins):
        levels[pin.upper()] = band >> index & 1
    for index, pin in enumerate(info.code_pins):
        levels[pin.upper()] = code >> index & 1
    return levels


def alter_codes(info, vdd, band, code):
    """.control lines that set the band and code sources."""
    out = []
    for index, pin in enumerate(info.band_pins):
        out.append(f"alter v_{pin.lower()} dc = {vdd if band >> index & 1 else 0}")
    for index, pin in enumerate(info.code_pins):
        out.append(f"alter v_{pin.lower()} dc = {vdd if code >> index & 1 else 0}")
    return out


def sweep_deck(info, corner, stdcells, runs, t_stop, t_max, prefix, impedance_nets=()):
    """Open-loop runs from the stopped ring: runs = [(tag, band, code, {net: dc current into it})].

    Each run writes `prefix`{tag}.txt with the ring's nodes, lines and VCTRL (DC current sources named
    idc_<net>, at 0 unless a run sets them). For each of `impedance_nets` (which must carry such a
    source), an AC analysis at the first run's operating point (the ring stopped) writes the net's
    impedance to ground into `prefix`z_{net}.txt (columns zr, zi).
    """
    band0, code0 = runs[0][1], runs[0][2]
    lines, probes = top(info, corner, stdcells, levels_for(info, band0, code0), True, "open-loop sweep")
    currents = sorted({net for run in runs for net in run[3]})
    for net in currents:
        lines.append(f"idc_{net} 0 {net} dc 0 ac 0")
    vectors = " ".join(f"v({net})" for net in probes.nodes + probes.lines + [probes.vctrl])
    control = [".control", "set num_threads=1", OP_CONTROL, "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for net in impedance_nets:
        if net not in currents:
            raise DeckError(f"no current source on {net} for its impedance")
        control += [f"alter @idc_{net}[acmag] = 1", "ac dec 10 1e5 1e10", f"let zr = real(v({net}))",
                    f"let zi = imag(v({net}))", f"wrdata {prefix}z_{net}.txt zr zi", f"alter @idc_{net}[acmag] = 0",
                    "destroy all"]
    for tag, band, code, injected in runs:
        control += alter_codes(info, corner.vdd, band, code)
        for net in currents:
            control.append(f"alter idc_{net} dc = {injected.get(net, 0.0):.6e}")
        control += [f"tran 5p {t_stop:.4e} 0 {t_max:.3e}", f"wrdata {prefix}{tag}.txt {vectors}", "destroy all"]
    return lines + control + ["quit", ".endc"], probes


PACER_STEP = 0.125          # a pacer's mean step over its period, measured (ngspice 45, trap, trtol 7; 0.139 at most)


def pacer(t_step, quiet_from, quiet_to, edge=0.05e-9, name="pace"):
    """Bench elements that hold ngspice's step to about t_step outside [quiet_from, quiet_to] and leave it to
    the deck's tmax inside: a pair of B sources g(t) sin(2 pi fp t) and g(t) cos(2 pi fp t), each across its
    own 1 pF to ground and connected to nothing else, g a tanh window that is 1 outside the quiet span, and a
    PWL source with a corner 1 ps before quiet_to (into its own resistor), so that ngspice's step restarts
    small there and its error control sees g rise. That control on the capacitors' charge then takes steps
    of 0.125/fp on average, 0.139/fp at most (a toy deck, trap, trtol 7: an RC, tmax 20 ns, fp 1 GHz; in the
    free ring run at tt, 4.04 ps steps for fp = 0.139/4.545 ps), so fp = PACER_STEP / t_step gives t_step on
    average: a ring cycle of period T then holds about T / t_step time points."""
    fp = PACER_STEP / t_step
    gate = f"(1 - 0.5 * (tanh((time - ({quiet_from:.6e})) / {edge:.3e}) - tanh((time - ({quiet_to:.6e})) / {edge:.3e})))"
    corner = quiet_to - 1e-12
    return [f"b{name}_s {name}_s 0 v = {gate} * sin({2 * math.pi * fp:.9e} * time)", f"c{name}_s {name}_s 0 1p",
            f"b{name}_c {name}_c 0 v = {gate} * cos({2 * math.pi * fp:.9e} * time)", f"c{name}_c {name}_c 0 1p",
            f"v{name}_b {name}_b 0 pwl(0 0 {corner:.6e} 0 {corner + 1e-12:.6e} 1)", f"r{name}_b {name}_b 0 1k"]


def kick_source(name, net, kicks, width=6e-12, edge=2e-12):
    """A current pulse train into `net`: kicks = [(time, charge in C)], trapezoids of flat `width`."""
    points = ["0 0"]
    last = 0.0
    for time, charge in kicks:
        if time < last + 2 * edge + width:
            raise DeckError(f"kicks on {net} overlap at {time:.4e} s")
        peak = charge / (width + edge)
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {peak:.6e}", f"{time + edge + width:.6e} {peak:.6e}",
                   f"{time + 2 * edge + width:.6e} 0"]
        last = time + 2 * edge + width
    return f"{name} 0 {net} pwl({' '.join(points)})"


def kick_deck(info, corner, stdcells, band, code, kicks_by_node, t_stop, t_max, data, nets, fine=None):
    """One open-loop run from the stopped ring with charge kicks: kicks_by_node = {top net: [(t, q)]}
    (none: the same run unkicked). Writes the top-level `nets` into `data`. fine = (t_from, t_step): the step
    t_max until t_from, then about t_step (a pacer), the same in the kicked and the free run."""
    lines, probes = top(info, corner, stdcells, levels_for(info, band, code), True, "charge-kick ISF run")
    if fine is not None:
        lines += pacer(fine[1], -1e-9, fine[0])
    for index, (net, kicks) in enumerate(sorted(kicks_by_node.items())):
        if kicks:
            lines.append(kick_source(f"ikick{index}", net, kicks))
    control = [".control", "set num_threads=1", OP_CONTROL, "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"tran 2p {t_stop:.4e} 0 {t_max:.3e}", f"wrdata {data} {' '.join(f'v({net})' for net in nets)}",
               "quit", ".endc"]
    return lines + control, probes


def merged_deck(first, second):
    """One deck of two decks of the same circuit (both from top() at the same levels): the elements of both
    (the second's that the first lacks added after the first's), the first's analyses, then the second's
    (after its control preamble), so that the kit's models are read once. Raises if the circuits differ
    in more than added elements or if either deck is not of the form top() + .control ... quit .endc."""
    def split(deck):
        if ".control" not in deck or deck[-2:] != ["quit", ".endc"]:
            raise DeckError("a deck to merge must end in .control ... quit .endc")
        at = deck.index(".control")
        return deck[:at], deck[at + 1:-2]
    head1, control1 = split(first)
    head2, control2 = split(second)
    known = set(head1[1:])
    missing = [line for line in head1[1:] if line not in set(head2)]
    extra = [line for line in head2[1:] if line not in known]
    if any(not line.split()[0].lower().startswith(("ikick", "bpace", "cpace", "vpace", "rpace")) for line in missing):
        raise DeckError(f"the decks to merge are not of the same circuit: {missing[:3]}")
    common = 0
    while common < min(len(control1), len(control2)) and control1[common] == control2[common]:
        common += 1
    if common == 0:
        raise DeckError("the decks to merge share no control preamble")
    return head1 + extra + [".control"] + control1 + ["destroy all"] + control2[common:] + ["quit", ".endc"]


def noise_deck(info, corner, stdcells, band, code, phases, data_prefix, freqs=(2, 1e3, 3e10)):
    """.noise of the ring frozen at phases of its cycle.

    phases = [(index, {top net: volts})] for the ring's nodes and starving lines; the starving lines'
    noise and the AC analysis are run at the phase of index 0 only (if it is among them). Each net is held by a DC source
    vf_<net>; hs_<net> (a noiseless current-controlled source, 1 V/A) gives that source's current, the
    node's short-circuit noise current, as the output of one .noise each. The first phase also gets an AC
    analysis with a 1 A probe into VCTRL (the DAC filter's impedance). Writes `data_prefix`<j>_<net>.raw
    (binary: every device's contribution) and `data_prefix`zv.txt.
    """
    per_decade, f_start, f_stop = freqs
    lines, probes = top(info, corner, stdcells, levels_for(info, band, code), False, "frozen-ring .noise",
                        options="method=trap sparse")
    held = probes.nodes + probes.lines
    first = phases[0][1]
    for net in held:
        if net not in first:
            raise DeckError(f"no voltage for {net} in the frozen phases")
        lines.append(f"vf_{net} {net} 0 dc {first[net]:.6f} ac 0")
        lines.append(f"hs_{net} s_{net} 0 vf_{net} 1")
    lines.append(f"iprobe 0 {probes.vctrl} dc 0 ac 0")
    control = [".control", "set num_threads=1", OP_CONTROL, "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "set filetype=binary"]
    for index, phase in phases:
        for net in held:
            control.append(f"alter vf_{net} dc = {phase[net]:.6f}")
        for net in held:
            if index > 0 and net in probes.lines:
                continue    # the starving lines' noise does not depend on the ring's phase: first phase only
            control += [f"noise v(s_{net}) vf_{net} dec {per_decade} {f_start:.3e} {f_stop:.3e} 1",
                        "setplot previous", f"write {data_prefix}{index}_{net}.raw", "destroy all"]
        if index == 0:
            control += ["alter @iprobe[acmag] = 1", "ac dec 10 1e4 1e9", f"let zr = real(v({probes.vctrl}))",
                        f"let zi = imag(v({probes.vctrl}))", f"let tr = real(v(s_{probes.lines[0]}))",
                        f"let ti = imag(v(s_{probes.lines[0]}))", f"wrdata {data_prefix}zv.txt zr zi tr ti",
                        "alter @iprobe[acmag] = 0", "destroy all"]
    return lines + control + ["quit", ".endc"], probes
