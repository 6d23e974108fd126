"""Energy of slice 01 node by node, the loads of ck and ckb, and the kick of the footer edge."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from . import slice as bench_cells
from .crossings import netlist_stamp
from .levels import InvalidLevel, bit
from .quantizer import OUTPUTS, PERIOD, SAMPLE_DELAY, VSET, clock, edge, sources
from .spice import SimulationError, read_wrdata, run, scan_log
from .waves import crossing

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "energy"
ENERGY_DOC = ROOT / "doc" / "energy.rst"
KICK_DOC = ROOT / "doc" / "curves" / "kick.md"
RAMP = ROOT / "build" / "ramp_tt"

SLICE = "aladroop_slice_01"
CLOCKS = ("ck", "ckb")
LINES = ("rail", "set", "setref", "refp", "refn")
CAPACITOR = "cap_cmim"
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")

# rail - set, fine range, halfway between the thresholds of comparators 7 and 6
LEVEL = 0.012
CODE = 8
MEASURED = 6
KICK_SETTLE = 8
KICK_MEASURED = 4
KICK_WINDOW = 200e-12
KICK_CORNERS = ("tt", "slow_cold")
# the footer's gate is taken to start its edge at 10 % of vdd, before any charge moves
EDGE_START = 0.1
RESET_READ = 20e-12
AC_FREQUENCY = 1e6
# cycles of the settled run may differ in supply charge by no more than this
SPREAD = 0.02
# the node table must explain the slice's measured supply charge within this fraction
AGREEMENT = 0.25
LIMIT_MW = 3.6
TSTEP = "5p"


class EnergyError(Exception):
    pass


# flattening

@dataclass(frozen=True)
class Device:
    instance: str
    model: str
    nets: tuple
    local: tuple
    params: tuple
    cell: str

    def line(self, nets=None):
        nets = nets or self.nets
        if self.model == "c":
            return f"{self.instance} {' '.join(nets)} {self.params[0]}"
        return f"{self.instance} {' '.join(nets)} {self.model} {' '.join(self.params)}".rstrip()


def flatten(cells, name, mapping, prefix):
    """Kit devices and capacitors of a cell, inner nets named prefix + path, ports taken from mapping."""
    ports, body = cells[name]
    missing = [port for port in ports if port not in mapping]
    if missing:
        raise EnergyError(f"{name}: ports {missing} are not mapped")
    found = []
    for words in body:
        instance = words[0]
        nets = [word for word in words[1:] if "=" not in word]
        params = tuple(word for word in words[1:] if "=" in word)
        if instance[0] in "cC":
            if len(nets) != 3 or params:
                raise EnergyError(f"{name}: {instance} is not a plain capacitor")
            local = tuple(nets[:2])
            flat = tuple(mapping.get(net, prefix + net) for net in local)
            found.append(Device(f"c{prefix}{instance}", "c", flat, local, (nets[2],), name))
            continue
        if instance[0] not in "xX":
            raise EnergyError(f"{name}: {instance} is neither a subcircuit nor a capacitor")
        model = nets.pop()
        local = tuple(nets)
        flat = tuple(mapping.get(net, prefix + net) for net in local)
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(flat):
                raise EnergyError(f"{name}: {instance} has {len(flat)} nets for {len(inner_ports)} ports of {model}")
            found += flatten(cells, model, dict(zip(inner_ports, flat)), f"{prefix}{instance}_")
        elif MOS.match(model) or model == CAPACITOR:
            bench_cells.refuse_multiplier(f"{name}: {instance}", params)
            found.append(Device(f"x{prefix}{instance}", model, flat, local, params, name))
        else:
            raise EnergyError(f"{name}: {instance} uses {model}, which is neither a cell nor a kit device")
    return found


# clock loads by kind

KINDS = {
    "footer": ("footers", "ck"),
    "precharge": ("precharge PMOS", "ck"),
    "eqout": ("output equalizer", "ck"),
    "eqlatch": ("equalizer below the latch", "ck"),
    "neutral": ("neutralizers", "ck"),
    "reset": ("reset switches", "ckb"),
    "driver": ("ck driver gates", "ckb"),
    "wire": ("wire", None),
}


def clock_terminal(device):
    """Index of the terminal by which a device loads ck or ckb, or None."""
    if device.model in ("c", CAPACITOR):
        on = [i for i, net in enumerate(device.local) if net in CLOCKS]
        if len(on) > 1:
            raise EnergyError(f"{device.instance}: a capacitor between both clocks")
        return on[0] if on else None
    return 1 if device.local[1] in CLOCKS else None


def clock_kind(device):
    """The kind of clock load a device is, from its nets in its own cell."""
    index = clock_terminal(device)
    if index is None:
        return None
    clock = device.local[index]
    if device.model in ("c", CAPACITOR):
        other = device.local[1 - index]
        if other == "vss" and device.model == "c":
            return "wire"
        if other in LINES and device.model == CAPACITOR:
            return "neutral"
        raise EnergyError(f"{device.instance}: a capacitor from {clock} to {other} is no known clock load")
    drain, _, source, _ = device.local
    channel = {drain, source}
    polarity = "pmos" if device.model.endswith("pmos") else "nmos"
    rules = [
        ("ck", "nmos", lambda: channel == {"tail", "vss"}, "footer"),
        ("ck", "pmos", lambda: "vdd" in channel and len(channel & {"outl", "outr"}) == 1, "precharge"),
        ("ck", "pmos", lambda: channel == {"outl", "outr"}, "eqout"),
        ("ck", "pmos", lambda: channel == {"nl", "nr"}, "eqlatch"),
        ("ckb", "nmos", lambda: channel == {"bankl", "bankr"}, "reset"),
        ("ckb", "nmos", lambda: channel == {"ck", "vss"}, "driver"),
        ("ckb", "pmos", lambda: channel == {"ck", "vdd"}, "driver"),
    ]
    for net, kind_polarity, test, kind in rules:
        if clock == net and polarity == kind_polarity and test():
            return kind
    raise EnergyError(f"{device.instance}: {polarity} with its gate on {clock} and channel {sorted(channel)} "
                      "is no known clock load")


def split_clocks(devices):
    """Device lines with every clock load on a net of its kind, and the 0 V sources that feed those nets."""
    lines, feeds = [], {}
    for device in devices:
        kind = clock_kind(device)
        if kind is None:
            lines.append(device.line())
            continue
        index = clock_terminal(device)
        clock = device.nets[index]
        if clock not in CLOCKS:
            raise EnergyError(f"{device.instance}: its clock terminal is on {clock}")
        net = f"{clock}_{kind}"
        nets = list(device.nets)
        nets[index] = net
        lines.append(device.line(nets))
        feeds[net] = f"vl_{net} {clock} {net} 0"
    return lines, [feeds[net] for net in sorted(feeds)]


def count_kinds(cells, names):
    """Clock loads by (kind, clock) over the given cells, each flattened on its own."""
    counts = {}
    for name in names:
        ports = cells[name][0]
        for device in flatten(cells, name, {port: port for port in ports}, "i_"):
            kind = clock_kind(device)
            if kind:
                key = (kind, device.local[clock_terminal(device)])
                counts[key] = counts.get(key, 0) + 1
    return counts


# netlist text

def read_cells(folder=None):
    folder = Path(folder or bench_cells.CELLS)
    names = [f"aladroop_slice_{n:02d}" for n in range(15)] + [
        "aladroop_core", "aladroop_srlatch", "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias", "aladroop"]
    texts = {name: (folder / f"{name}.sp").read_text() for name in names}
    cells = {}
    for text in texts.values():
        cells.update(bench_cells.subckts(text))
    return texts, cells


def instance_nets(words):
    """Net positions of an instance line: two for a capacitor, all but the model for a subcircuit."""
    if words[0][0] in "cC":
        return [1, 2]
    plain = [i for i, word in enumerate(words) if i and "=" not in word]
    return plain[:-1]


def rename(line, table):
    words = line.split()
    for i in instance_nets(words):
        words[i] = table.get(words[i], words[i])
    return " ".join(words)


def slice_bench(cells, supplies):
    """Top-level lines of the slice-alone bench with slice 01 and the clock buffer flattened.

    The other slices are lumped into two, so that ck carries every slice's load and rail and set
    are kicked by every footer edge. Each block draws vdd through its own net in supplies.
    """
    text = bench_cells.bench_subckt(1, others="lumped")
    definitions, _, rest = text.partition(".subckt aladroop_slice_bench")
    body = rest.split("\n")[1:]
    if not body or not any(line.startswith(".ends aladroop_slice_bench") for line in body):
        raise EnergyError("the slice bench has no body")
    body = body[:[i for i, line in enumerate(body) if line.startswith(".ends aladroop_slice_bench")][0]]

    lines, feeds = [], []
    seen = set()
    for raw in body:
        words = raw.split()
        if not words or words[0].startswith("*"):
            lines.append(raw)
            continue
        head = words[0]
        if head == "xslice01":
            ports = cells[SLICE][0]
            mapping = dict(zip(ports, words[1:-1]))
            mapping["vdd"] = supplies["slice"]
            device_lines, slice_feeds = split_clocks(flatten(cells, SLICE, mapping, "s_"))
            lines += device_lines
            feeds += slice_feeds
        elif head == "xclkbuf":
            ports = cells["aladroop_clkbuf"][0]
            mapping = dict(zip(ports, words[1:-1]))
            mapping["vdd"] = supplies["clock"]
            device_lines, clock_feeds = split_clocks(flatten(cells, "aladroop_clkbuf", mapping, "b_"))
            lines += device_lines
            feeds += clock_feeds
        elif head in ("xbias", "xrefsel"):
            lines.append(rename(raw, {"vdd": supplies[head[1:]]}))
        elif re.fullmatch(r"[xc](above|below)\d+", head):
            lines.append(rename(raw, {"vdd": supplies["lumped"], "ck": "ck_lumped", "ckb": "ckb_lumped"}))
        else:
            lines.append(raw)
            continue
        seen.add(head if not re.fullmatch(r"[xc](above|below)\d+", head) else "lumped")
    wanted = {"xslice01", "xclkbuf", "xbias", "xrefsel", "lumped"}
    if seen != wanted:
        raise EnergyError(f"the slice bench lacks {sorted(wanted - seen)}")
    feeds += ["vl_ck_lumped ck ck_lumped 0", "vl_ckb_lumped ckb ckb_lumped 0"]
    feeds += [f"vs_{block} vdd {net} 0" for block, net in supplies.items()]
    return definitions, lines, feeds


# reading a run

def cycle_charge(time, current, edges):
    """Charge through a source in each cycle from one edge to the next, trapezoidal, interpolated ends."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise EnergyError("time and current must be equal-length 1-d arrays")
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if not time[0] <= start < stop <= time[-1]:
            raise EnergyError(f"cycle {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
        charges.append(window_charge(time, current, start, stop))
    return np.array(charges)


def window_charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def cycle_swing(time, wave, edges):
    """Highest less lowest level of a node in each cycle."""
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= stop)
        if window.sum() < 2:
            raise EnergyError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
        swings.append(float(wave[window].max() - wave[window].min()))
    return np.array(swings)


def steady(values, what, spread=SPREAD, floor=0.0):
    """The mean of per-cycle figures, which must agree within spread of their mean (or within floor)."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise EnergyError(f"{what}: no figures or a non-finite figure")
    mean = float(values.mean())
    worst = float(np.abs(values - mean).max())
    if worst > max(spread * abs(mean), floor):
        raise EnergyError(f"{what}: cycles differ by up to {worst:.4g} about {mean:.4g}, the run has not settled")
    return mean


# slice-alone transient

SLICE_NODES = [
    ("outl", "s_outl"), ("outr", "s_outr"), ("nl", "s_xcore_nl"), ("nr", "s_xcore_nr"),
    ("bankl", "s_bankl"), ("bankr", "s_bankr"), ("tail", "s_tail"),
    ("set", "s_xsr_set"), ("reset", "s_xsr_reset"), ("setb", "s_xsr_setb"), ("q", "q"), ("qb", "s_xsr_qb"),
]
SUPPLY_NETS = {"slice": "vdd_slice", "clock": "vdd_clock", "bias": "vdd_bias", "refsel": "vdd_refsel",
               "lumped": "vdd_lumped"}


def initial(vb):
    return "" if vb is None else f".ic v(vb)={vb:.6f}"


def transient_deck(header, netlist, vdd, cells, cycles, vb=None, name="energy"):
    definitions, lines, feeds = slice_bench(cells, SUPPLY_NETS)
    nodes = [net for _, net in SLICE_NODES] + ["ck", "ckb", "clk", "vb"] + list(LINES)
    currents = sorted(feed.split()[0] for feed in feeds)
    signals = nodes + [f"i({name})" for name in currents]
    tstop = edge(cycles)
    text = f"""aladroop energy: slice 01 alone, the other slices lumped, rail - set {1e3 * LEVEL:+.0f} mV
.include {header}
.include {netlist}
.option num_threads=1
{definitions}
{chr(10).join(lines)}

* supplies of each block, and the feeds of each kind of clock load
{chr(10).join(feeds)}
vvss vss 0 0

* supply and inputs, each through its own source impedance
{sources(vdd, f"{VSET + LEVEL:.6f}")}
vrange rangesrc 0 0
rrange rangesrc range 1k
{clock(vdd)}
cload q 0 5f
{initial(vb)}

.control
set num_threads=1
save {' '.join(nodes)} {' '.join(f'{name}#branch' for name in currents)}
tran {TSTEP} {tstop:.6e}
wrdata {name}.dat {' '.join(signals)}
.endc
.end
"""
    return text, signals, tstop


def reset_levels(time, wave, cycles):
    """A node's level just before each rising clk edge, cycles 1 to cycles - 1."""
    return np.array([float(np.interp(edge(k) - RESET_READ, time, wave)) for k in range(1, cycles)])


def judge_slice(time, waves, vdd, cycles):
    """Slice 01 must decide 0 in every cycle after the two that are discarded."""
    for k in range(2, cycles):
        if bit(float(np.interp(edge(k) + SAMPLE_DELAY, time, waves["q"])), vdd) != 0:
            raise EnergyError(f"cycle {k}: slice 01 decided 1 at {1e3 * LEVEL:+.0f} mV, below its threshold")


@dataclass
class Transient:
    vdd: float
    charge: dict
    clock_charge: dict
    swing: dict
    reset_level: dict
    vb_drift: float


def read_transient(time, waves, vdd, cycles, measured):
    """Figures of the last measured cycles, each of which must agree with the others."""
    if not 2 <= measured <= cycles - 2:
        raise EnergyError(f"{measured} measured cycles do not fit in {cycles}")
    if time[-1] < edge(cycles) * (1 - 1e-6):
        raise EnergyError(f"the run stopped at {time[-1]:.4g} s, before {edge(cycles):.4g} s")
    judge_slice(time, waves, vdd, cycles)
    first = cycles - measured
    edges = [edge(k) for k in range(first, cycles + 1)]

    # supply charges, positive into the block
    charge = {block: steady(cycle_charge(time, waves[f"i(vs_{block})"], edges), f"{block} supply charge",
                            floor=2e-15)
              for block in SUPPLY_NETS}

    # clock loads: charge in the high phase and in the low phase
    clock_charge = {}
    for name in waves:
        match = re.fullmatch(r"i\(vl_(ckb?)_(\w+)\)", name)
        if match:
            high = [window_charge(time, waves[name], start, start + PERIOD / 2) for start in edges[:-1]]
            low = [window_charge(time, waves[name], start + PERIOD / 2, start + PERIOD) for start in edges[:-1]]
            clock_charge[match.group(1), match.group(2)] = (
                steady(high, f"{name} in the high phase", floor=2e-16),
                steady(low, f"{name} in the low phase", floor=2e-16))
    if not clock_charge:
        raise EnergyError("the run holds no clock feed")

    swing = {label: steady(cycle_swing(time, waves[net], edges), f"swing of {label}", floor=2e-3)
             for label, net in SLICE_NODES}
    for net in CLOCKS:
        swing[net] = steady(cycle_swing(time, waves[net], edges), f"swing of {net}", floor=2e-3)

    reset_level = {}
    for net in [net for _, net in SLICE_NODES] + ["ck", "ckb", "vb"] + list(LINES):
        values = reset_levels(time, waves[net], cycles)[first - 1:]
        reset_level[net] = steady(values, f"reset level of {net}", floor=1e-3)
    vb = reset_levels(time, waves["vb"], cycles)[first - 1:]
    return Transient(vdd, charge, clock_charge, swing, reset_level, float(vb[-1] - vb[0]))


def window_average(time, waves, cycles, first, last):
    """Supply charge a cycle of each block, averaged from edge first to edge last, as the ramp bench averages."""
    if time[-1] < edge(last) * (1 - 1e-6) or not 0 <= first < last <= cycles:
        raise EnergyError(f"edges {first} to {last} do not lie inside the run")
    return {block: window_charge(time, waves[f"i(vs_{block})"], edge(first), edge(last)) / (last - first)
            for block in SUPPLY_NETS}


def extrapolate(levels, spacing):
    """Final level of an exponential settling from three levels spacing cycles apart."""
    if len(levels) < 2 * spacing + 1:
        raise EnergyError(f"{len(levels)} levels are too few for three points {spacing} cycles apart")
    v0, v1, v2 = levels[-2 * spacing - 1], levels[-spacing - 1], levels[-1]
    d1, d2 = v1 - v0, v2 - v1
    if d1 == 0 or not 0 < d2 / d1 < 1:
        # not a settling exponential; take the last level one step further
        return v2 + d2
    ratio = d2 / d1
    return v2 + d2 * ratio / (1 - ratio)


VB_CYCLES = 30
VB_SPACING = 10
VB_ROUNDS = 5
VB_DRIFT = 0.5e-3
RAMP_CYCLES = 38


def settle(corner, texts, cells):
    """Runs the slice bench until vb holds, each round starting vb from the last round's extrapolated level.

    The first round starts from the operating point and runs as long as the ramp bench, so that
    its averages can be set beside the ramp's power. Returns that round, the settled round and vb.
    """
    folder, header, netlist, vdd = prepare(FOLDER / corner / "slice", corner, cell_text(texts))
    vb, rounds = None, []
    for index in range(VB_ROUNDS):
        cycles = RAMP_CYCLES if index == 0 else VB_CYCLES
        deck, signals, tstop = transient_deck(header, netlist, vdd, cells, cycles, vb, f"energy{index}")
        result = run(deck, folder, f"energy{index}", tstop, signals)
        judge_slice(result.time, result.waves, vdd, cycles)
        levels = reset_levels(result.time, result.waves["vb"], cycles)
        drift = levels[-1] - levels[-VB_SPACING - 1]
        rounds.append((vb, float(levels[-1]), float(drift)))
        print(f"energy: {corner} round {index}: vb from {'the operating point' if vb is None else f'{vb:.4f} V'}, "
              f"{levels[-1]:.4f} V after {cycles} cycles, {1e3 * drift:+.2f} mV over the last {VB_SPACING}",
              file=sys.stderr)
        if index == 0:
            first = (result, cycles)
        elif abs(drift) < VB_DRIFT:
            return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "first": first,
                    "settled": (result, cycles), "vb": vb, "rounds": rounds}
        # the clocked reset level sits below the level that the run starts from, by a step that
        # the first cycles take, so the next start keeps that step above the extrapolated level
        step = float(result.waves["vb"][0]) - float(levels[1])
        vb = extrapolate(levels, VB_SPACING) + step
    raise EnergyError(f"{corner}: vb still drifts after {VB_ROUNDS} rounds: {rounds}")


# capacitance at the reset operating point

def pinned_deck(header, netlist, cells, levels, vdd):
    """Slice 01 alone with every net held by a source at its reset level, and one .ac run a node.

    With every other net held, the current of a node's source at a low frequency is its whole
    capacitance to the rest of the circuit.
    """
    ports = cells[SLICE][0]
    mapping = {port: port for port in ports}
    mapping.update({"vdd": "vdd", "vss": "0"})
    lines, _ = split_clocks(flatten(cells, SLICE, mapping, "s_"))
    nets = sorted({line.split()[i] for line in lines for i in instance_nets(line.split())} - {"0"})
    held = []
    for net in nets:
        clock_net = re.fullmatch(r"(ckb?)_\w+", net)
        if net == "vdd":
            level = vdd
        elif net in levels:
            level = levels[net]
        elif clock_net and clock_net.group(1) in levels:
            level = levels[clock_net.group(1)]
        else:
            raise EnergyError(f"no reset level for {net}")
        held.append((net, level))
    wanted = [net for _, net in SLICE_NODES] + [net for net in nets if re.fullmatch(r"ckb?_\w+", net)]
    control = ["set num_threads=1"]
    for net in wanted:
        control += [f"alter @vh_{net}[acmag] = 1",
                    f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let c = -imag(vh_{net}#branch) / (2 * pi * {AC_FREQUENCY:g})",
                    f"echo capacitance {net} $&c >> capacitance.txt",
                    f"alter @vh_{net}[acmag] = 0"]
    text = f"""aladroop energy: slice 01 held at its reset levels
.include {header}
.include {netlist}
.option num_threads=1

{chr(10).join(lines)}

{chr(10).join(f"vh_{net} {net} 0 dc {level:.6f} ac 0" for net, level in held)}
cload q 0 5f

.control
{chr(10).join(control)}
.endc
.end
"""
    return text, wanted


CAPACITANCE_LINE = re.compile(r"^capacitance\s+(\S+)\s+(\S+)$")


def parse_capacitance(text, wanted):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CAPACITANCE_LINE.match(line.strip())
        if not match:
            raise EnergyError(f"unreadable line {line!r}")
        net, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise EnergyError(f"unreadable capacitance in {line!r}") from None
        if net in found:
            raise EnergyError(f"{net} printed twice")
        if not math.isfinite(value) or value <= 0:
            raise EnergyError(f"{net}: capacitance {value} is not positive")
        found[net] = value
    missing = [net for net in wanted if net not in found]
    if missing:
        raise EnergyError(f"no capacitance printed for {', '.join(missing)}")
    return found


# whole quantizer: clock delays and the kick of the footer edge

KICK_PROBES = ["xslice01.tail", "xslice01.bankl", "xslice01.bankr"]


def line_gates(cells):
    """Element gates on each line over the 15 slices."""
    gates = {net: 0 for net in LINES}
    for n in range(15):
        name = f"aladroop_slice_{n:02d}"
        ports = cells[name][0]
        for device in flatten(cells, name, {port: port for port in ports}, "i_"):
            if MOS.match(device.model) and device.nets[1] in LINES:
                gates[device.nets[1]] += 1
    return gates


def without_neutralizers(text, cells):
    """The netlist text less every capacitor from a gate line to ck, and how many went."""
    dropped = set()
    for name, (ports, _) in cells.items():
        if not re.fullmatch(r"aladroop_slice_\d\d", name):
            continue
        for device in flatten(cells, name, {port: port for port in ports}, "i_"):
            if device.cell == name and clock_kind(device) == "neutral":
                dropped.add(device.instance[len("xi_"):].lower())
    kept, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in dropped and CAPACITOR in words:
            count += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", count


def quantizer_body(cells):
    """The top level's body on the deck's own nets, with an ammeter between each line and the slices."""
    ports, body = cells["aladroop"]
    lines = []
    for words in body:
        line = " ".join(words)
        if re.fullmatch(r"xslice\d\d", words[0]):
            line = rename(line, {net: f"{net}_k" for net in LINES})
        lines.append(line)
    lines += [f"vk_{net} {net} {net}_k 0" for net in LINES]
    return ports, lines


def kick_deck(header, netlist, vdd, cells, cycles, title, vb):
    ports, body = quantizer_body(cells)
    expected = ["vrail", "vset", "vrefp_f", "vrefn_f", "vrefp_c", "vrefn_c", "range", "clk"] + OUTPUTS + ["vdd", "vss"]
    if ports != expected:
        raise EnergyError(f"the top level's ports are {ports}, not {expected}")
    nodes = ["clk", "ck", "ckb", "vb"] + list(LINES) + KICK_PROBES + OUTPUTS
    currents = [f"vk_{net}" for net in LINES]
    signals = nodes + [f"i({name})" for name in currents]
    tstop = edge(cycles)
    loads = "\n".join(f"cl{k} therm{k} 0 5f" for k in range(15))
    text = f"""aladroop kick: {title}
.include {header}
.include {netlist}
.option num_threads=1

{chr(10).join(body)}
vvss vss 0 0

* supply and inputs, each through its own source impedance
{sources(vdd, f"{VSET + LEVEL:.6f}")}
vrange rangesrc 0 0
rrange rangesrc range 1k
{clock(vdd)}

* encoder input load
{loads}
{initial(vb)}

.control
set num_threads=1
save {' '.join(nodes)} {' '.join(f'{name}#branch' for name in currents)}
tran {TSTEP} {tstop:.6e}
wrdata kick.dat {' '.join(signals)}
.endc
.end
"""
    return text, signals, tstop


@dataclass
class Kick:
    charge: dict
    levels: dict
    clk_to_ck: float
    tail_before: float
    vb_drift: float
    threshold: float = math.nan
    clk_to_on: float = math.nan


def rise(time, wave, level, k):
    found = crossing(time, wave, level, edge(k) - 0.1e-9, edge(k) + 0.8e-9, direction=1)
    if found is None:
        raise EnergyError(f"cycle {k}: the wave does not rise through {level:.4g} V")
    return found


def read_kick(time, waves, vdd, cycles, measured):
    """Charge into each line after each footer edge, and the bank nodes before and after it."""
    if not 2 <= measured <= cycles - 2:
        raise EnergyError(f"{measured} measured cycles do not fit in {cycles}")
    if time[-1] < edge(cycles) * (1 - 1e-6):
        raise EnergyError(f"the run stopped at {time[-1]:.4g} s, before {edge(cycles):.4g} s")
    for k in range(2, cycles):
        code = sum(bit(float(np.interp(edge(k) + SAMPLE_DELAY, time, waves[name])), vdd) for name in OUTPUTS)
        if code != CODE:
            raise EnergyError(f"cycle {k}: code {code} at {1e3 * LEVEL:+.0f} mV, not {CODE}")

    charges = {net: [] for net in LINES}
    levels = {probe: ([], []) for probe in KICK_PROBES + list(LINES)}
    delays = []
    for k in range(cycles - measured, cycles):
        clk = rise(time, waves["clk"], vdd / 2, k)
        delays.append(rise(time, waves["ck"], vdd / 2, k) - clk)
        start = rise(time, waves["ck"], EDGE_START * vdd, k)
        for net in LINES:
            # the ammeter carries current from the line into the slices
            charges[net].append(-window_charge(time, waves[f"i(vk_{net})"], start, start + KICK_WINDOW))
        for probe in KICK_PROBES + list(LINES):
            levels[probe][0].append(float(np.interp(start, time, waves[probe])))
            levels[probe][1].append(float(np.interp(start + KICK_WINDOW, time, waves[probe])))
    charge = {net: steady(values, f"kick on {net}", spread=0.05, floor=2e-15) for net, values in charges.items()}
    held = {probe: (steady(before, f"{probe} before the edge", floor=2e-3),
                    steady(after, f"{probe} after the edge", floor=2e-3))
            for probe, (before, after) in levels.items()}
    vb = reset_levels(time, waves["vb"], cycles)[cycles - measured - 1:]
    return Kick(charge, held, steady(delays, "clk to ck", floor=1e-12), held["xslice01.tail"][0],
                float(vb[-1] - vb[0]))


def threshold_deck(header, model, params, drain, vdd):
    """A footer alone, its gate swept at a given drain voltage."""
    return f"""aladroop footer threshold
.include {header}
.option num_threads=1
xfooter d g 0 0 {model} {' '.join(params)}
vd d 0 {drain:.6f}
vg g 0 0
.control
set num_threads=1
dc vg 0 {vdd:.4f} 1m
wrdata threshold.dat i(vd)
.endc
.end
"""


def constant_current_threshold(gate, current, width, length):
    """Gate voltage at which the drain carries 100 nA times W/L."""
    target = 100e-9 * width / length
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    above = np.nonzero(current >= target)[0]
    if not len(above) or above[0] == 0:
        raise EnergyError(f"the drain current does not cross {target:.3g} A inside the sweep")
    i = above[0]
    low, high = max(current[i - 1], 1e-30), current[i]
    return float(np.interp(np.log(target), [np.log(low), np.log(high)], gate[i - 1:i + 1]))


def length_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([um]?)", text.lower())
    if not match:
        raise EnergyError(f"{text!r} is not a length")
    return float(match.group(1)) * {"u": 1e-6, "m": 1e-3, "": 1.0}[match.group(2)]


def footer(cells):
    """Model and parameters of slice 01's footer, which must be exactly one device."""
    ports = cells[SLICE][0]
    found = [device for device in flatten(cells, SLICE, {port: port for port in ports}, "i_")
             if clock_kind(device) == "footer"]
    if len(found) != 1:
        raise EnergyError(f"slice 01 has {len(found)} footers, not one")
    params = dict(param.split("=", 1) for param in found[0].params)
    return found[0].model, found[0].params, length_value(params["w"]), length_value(params["l"])


# runs

def prepare(folder, corner, netlist_text):
    folder = Path(folder).resolve()
    kit.spiceinit(folder)
    header, vdd = kit.corner_header(corner)
    (folder / "header.sp").write_text(header)
    (folder / "netlist.sp").write_text(netlist_text)
    return folder, folder / "header.sp", folder / "netlist.sp", vdd


def run_plain(text, folder, name, timeout=600):
    """A deck that writes no waves of its own name; its log must be clean."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, timeout=timeout)
    log = (folder / f"{name}.log").read_text(errors="replace")
    errors, _ = scan_log(log)
    if process.returncode or errors:
        raise SimulationError(f"{name}: ngspice exited with {process.returncode}: " + "; ".join(errors[:3]))
    return log


def cell_text(texts, edit=None):
    text = "\n".join(texts[name] for name in texts if name != "aladroop")
    return edit(text) if edit else text


def energy_run(texts, cells):
    settled = settle("tt", texts, cells)
    folder, header, netlist, vdd = (settled[key] for key in ("folder", "header", "netlist", "vdd"))
    result, cycles = settled["first"]
    as_ramp = window_average(result.time, result.waves, cycles, 2, cycles - 1)
    early_tail = float(reset_levels(result.time, result.waves["s_tail"], cycles)[-1])
    result, cycles = settled["settled"]
    transient = read_transient(result.time, result.waves, vdd, cycles, MEASURED)

    deck, wanted = pinned_deck(header, netlist, cells, transient.reset_level, vdd)
    output = folder / "capacitance.txt"
    output.unlink(missing_ok=True)
    run_plain(deck, folder, "capacitance")
    if not output.is_file():
        raise EnergyError("the held run wrote no capacitance.txt")
    return {"transient": transient, "capacitance": parse_capacitance(output.read_text(), wanted),
            "as_ramp": as_ramp, "early_tail": early_tail, "vb": settled["vb"], "rounds": settled["rounds"], "folder": folder}


def kick_run(texts, cells, corner, neutralizers, vb):
    edit = None
    if not neutralizers:
        def edit(text):
            edited, count = without_neutralizers(text, cells)
            if count != 30:
                raise EnergyError(f"{count} neutralizers taken out, not 30")
            return edited
    variant = "in" if neutralizers else "out"
    folder, header, netlist, vdd = prepare(FOLDER / corner / f"kick_{variant}", corner, cell_text(texts, edit))
    cycles = KICK_SETTLE + KICK_MEASURED
    deck, signals, tstop = kick_deck(header, netlist, vdd, cells, cycles, f"{corner}, neutralizers {variant}", vb)
    result = run(deck, folder, "kick", tstop, signals)
    kick = read_kick(result.time, result.waves, vdd, cycles, KICK_MEASURED)
    if abs(kick.vb_drift) > 2 * VB_DRIFT:
        raise EnergyError(f"{corner}: vb drifts {1e3 * kick.vb_drift:+.2f} mV over the measured cycles")

    if not neutralizers:
        return kick

    model, params, width, length = footer(cells)
    run_plain(threshold_deck(header, model, params, kick.tail_before, vdd), folder, "threshold")
    gate, waves = read_wrdata(folder / "threshold.dat", ["i(vd)"])
    kick.threshold = constant_current_threshold(gate, waves["i(vd)"], width, length)
    delays = [rise(result.time, result.waves["ck"], kick.threshold, k) - rise(result.time, result.waves["clk"], vdd / 2, k)
              for k in range(cycles - KICK_MEASURED, cycles)]
    kick.clk_to_on = steady(delays, "clk to footer on", floor=1e-12)
    return kick


# ramp

def ramp_power(folder):
    """power_mw of a ramp run of signoff sim at tt, which must have simulated slice 01 from its schematic."""
    folder = Path(folder)
    post = folder / "spec" / "ramp" / "tt" / "post.log"
    if not post.is_file():
        raise EnergyError(f"{post} is missing: run signoff sim signoff/aladroop.toml ramp --corner tt --schematic --out {folder}")
    if not (folder / "netlists" / f"{SLICE}.schematic.spice").is_file():
        raise EnergyError(f"{folder} did not simulate slice 01 from its schematic")
    values = re.findall(r"^power_mw = (\S+)$", post.read_text(), flags=re.M)
    if len(values) != 1:
        raise EnergyError(f"{post} holds {len(values)} power_mw lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise EnergyError(f"{post}: power_mw {values[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise EnergyError(f"{post}: power_mw {value} is not positive")
    return value


# tables

NODE_TEXT = {
    "outl": "outl, latch output", "outr": "outr, latch output",
    "nl": "nl, below the latch NMOS", "nr": "nr, below the latch NMOS",
    "bankl": "bankl, bank drain", "bankr": "bankr, bank drain", "tail": "tail, element sources",
    "set": "set, output inverter", "reset": "reset, output inverter", "setb": "setb, driver gate",
    "q": "q, output, with 5 fF of encoder input", "qb": "qb, keeper",
}
ORDER = ["footer", "precharge", "eqout", "eqlatch", "neutral", "reset", "driver", "wire"]


def node_rows(transient, capacitance):
    """(label, capacitance, swing, energy, supply) for every switched node of slice 01."""
    vdd = transient.vdd
    rows = []
    for label, net in SLICE_NODES:
        c, swing = capacitance[net], transient.swing[label]
        rows.append((NODE_TEXT[label], c, swing, c * swing * vdd, "slice"))
    for clock_net in CLOCKS:
        nets = sorted(net for net in capacitance if re.fullmatch(rf"{clock_net}_\w+", net))
        if not nets:
            raise EnergyError(f"no gate of slice 01 on {clock_net}")
        kinds = ", ".join(KINDS[net.split("_", 1)[1]][0] for net in nets)
        c, swing = sum(capacitance[net] for net in nets), transient.swing[clock_net]
        rows.append((f"gates on {clock_net} ({kinds})", c, swing, c * swing * vdd, "clock"))
    return rows


def clock_loads(transient, capacitance, cells):
    """Load of ck and ckb by kind: slice 01 measured, and the quantizer from the devices' counts."""
    vdd = transient.vdd
    own = count_kinds(cells, [SLICE])
    every = count_kinds(cells, [f"aladroop_slice_{n:02d}" for n in range(15)] + ["aladroop_clkbuf"])
    rows = []
    for clock_net in CLOCKS:
        for kind in ORDER:
            key = (clock_net, kind)
            if key not in transient.clock_charge:
                if (kind, clock_net) in every:
                    raise EnergyError(f"{kind} on {clock_net} has no feed in the run")
                continue
            high, low = transient.clock_charge[key]
            charge = (high - low) / 2 if clock_net == "ck" else (low - high) / 2
            if charge <= 0:
                raise EnergyError(f"{kind} on {clock_net} draws no charge from its clock ({high:.3g}, {low:.3g} C)")
            if abs(high + low) > 0.05 * charge + 1e-16:
                raise EnergyError(f"{kind} on {clock_net}: {high:.4g} C in and {low:.4g} C out in a cycle")
            in_slice = own.get((kind, clock_net), 0)
            total = every.get((kind, clock_net), 0)
            if in_slice:
                quantizer = charge / in_slice * total / vdd
                held = capacitance.get(f"{clock_net}_{kind}")
            else:
                quantizer = charge / vdd
                held = None
            rows.append({"clock": clock_net, "kind": kind, "in_slice": in_slice, "total": total,
                         "held": held, "charge": charge if in_slice else None, "load": quantizer})
    measured = {}
    for clock_net in CLOCKS:
        high, low = transient.clock_charge[clock_net, "lumped"]
        others = ((high - low) / 2 if clock_net == "ck" else (low - high) / 2) / vdd
        own_load = sum(row["charge"] for row in rows if row["clock"] == clock_net and row["in_slice"]) / vdd
        fixed = sum(row["load"] for row in rows if row["clock"] == clock_net and not row["in_slice"])
        measured[clock_net] = own_load + others + fixed
    return rows, measured


def fmt(value, digits=1):
    if value is None:
        return ""
    return f"{0.0 if round(value, digits) == 0 else value:.{digits}f}"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def energy_doc(found, ramp_mw, stamp, command):
    transient, capacitance = found["transient"], found["capacitance"]
    vdd = transient.vdd
    rows = node_rows(transient, capacitance)
    own_sum = sum(row[3] for row in rows if row[4] == "slice")
    clock_sum = sum(row[3] for row in rows if row[4] == "clock")
    slice_energy = transient.charge["slice"] * vdd
    ratio = own_sum / slice_energy
    parts = [("slice 01", "slice"), ("clock buffer, with the clock loads of 15 slices", "clock"),
             ("replica bias", "bias"), ("reference selector", "refsel")]
    settled = {block: transient.charge[block] * vdd for block in SUPPLY_NETS}
    as_ramp = {block: found["as_ramp"][block] * vdd for block in SUPPLY_NETS}

    def total(energies, scale_slice):
        return (scale_slice * energies["slice"] + energies["clock"] + energies["bias"] + energies["refsel"])

    def bench_total(energies):
        return energies["slice"] + energies["lumped"] + energies["clock"] + energies["bias"] + energies["refsel"]

    mw = lambda energy: energy / PERIOD * 1e3
    largest = sorted((row for row in rows if row[4] == "slice"), key=lambda row: -row[3])[:3]
    lines = [
        "Energy of a slice",
        "=================",
        "",
        "A slice draws no current in reset once its nodes have settled, so its energy is the charge that",
        "vdd puts back each cycle into the nodes that the decision moved. The precharge PMOS refill the",
        "latch outputs, and through the latch NMOS, which are on while the outputs sit at vdd, the nodes",
        "below the latch, the bank drains and the element sources, which float up under the open footer.",
        "The gates of the footer, the precharge PMOS, both equalizers, the neutralizers and the reset",
        "switch are charged from ck and ckb, so their energy is drawn through the clock buffer.",
        "",
        "Node by node",
        "------------",
        "",
        "The table lists every node of slice 01 (comparator 1) that moves in a cycle. The capacitance",
        "of a node is its small-signal value at the reset operating point, with every other net of the",
        "slice held at its own reset level, so that it contains every capacitance from that node to the",
        "rest of the circuit. The swing is the highest less the lowest level of the node within a cycle,",
        "and the energy is the capacitance times the swing times vdd.",
        "",
    ]
    lines += rst_table(
        ["node", "capacitance (fF)", "swing each cycle (V)", "energy (fJ)", "drawn from"],
        [[label, fmt(1e15 * c), f"{swing:.3f}", fmt(1e15 * energy), "slice supply" if supply == "slice" else "clock buffer"]
         for label, c, swing, energy, supply in rows]
        + [["sum of the nodes on the slice supply", "", "", fmt(1e15 * own_sum), "slice supply"],
           ["slice supply, measured through its own source", "", "", fmt(1e15 * slice_energy), "slice supply"],
           ["sum of the slice's gates on ck and ckb", "", "", fmt(1e15 * clock_sum), "clock buffer"]])
    lines += [
        "",
        f"The nodes explain {100 * ratio:.0f} % of the charge that the slice's own supply source carried.",
        f"The largest are {', '.join(row[0].split(',')[0] for row in largest)}. The sum is an estimate, because "
        "a capacitance taken at the reset level",
        "changes over a swing of several hundred millivolts, and because coupling between two nodes that move",
        "together is counted at both. The latch and the output inverters also carry some current straight",
        "from vdd to vss while they switch, which no node's swing shows.",
        "",
        "Power at tt",
        "-----------",
        "",
        "Each block of the bench draws vdd through a source of its own. The clock buffer drives the clock",
        "loads of all 15 slices, because the 14 other slices are lumped into two in this bench, so its",
        "charge is that of the whole quantizer. The settled column is the design in steady state. The",
        "second column starts from the operating point and averages the same edges as the ramp bench",
        "(edges 2 to 37), while vb is still settling.",
        "",
    ]
    power_rows = []
    for text, block in parts:
        power_rows.append([text, fmt(1e15 * settled[block]), fmt(mw(settled[block]), 3),
                           fmt(1e15 * as_ramp[block]), fmt(mw(as_ramp[block]), 3)])
    power_rows.append(["15 slices and the shared blocks, from slice 01",
                       fmt(1e15 * total(settled, 15)), fmt(mw(total(settled, 15)), 3),
                       fmt(1e15 * total(as_ramp, 15)), fmt(mw(total(as_ramp, 15)), 3)])
    power_rows.append(["the bench's own total (slice 01, the two lumped slices and the shared blocks)",
                       fmt(1e15 * bench_total(settled)), fmt(mw(bench_total(settled)), 3),
                       fmt(1e15 * bench_total(as_ramp)), fmt(mw(bench_total(as_ramp)), 3)])
    power_rows.append(["ramp bench, power_mw", "", "", fmt(ramp_mw * 1e-3 * PERIOD * 1e15), f"{ramp_mw:.3f}"])
    lines += rst_table(["part", "settled, energy a cycle (fJ)", "settled (mW)",
                        "from the operating point (fJ)", "from the operating point (mW)"], power_rows)
    bias_ua = settled["bias"] / vdd / PERIOD * 1e6
    lines += [
        "",
        f"The replica bias draws {bias_ua:.1f} uA. From the operating point, fifteen times slice 01 with the "
        f"shared blocks comes to {mw(total(as_ramp, 15)):.3f} mW",
        f"and the bench's own total to {mw(bench_total(as_ramp)):.3f} mW, against {ramp_mw:.3f} mW in the ramp "
        "bench, whose comparators decide both ways as the",
        "rail passes through the range while slice 01 decides 0 here in every cycle. Settled, the bench's own",
        f"total is {mw(bench_total(settled)):.3f} mW, "
        + ("above" if mw(bench_total(settled)) > LIMIT_MW else "within")
        + f" the {LIMIT_MW} mW that the specification allows at tt. With vb at its clocked level the bank",
        "drains and element sources float higher in reset, the element sources to "
        f"{transient.reset_level['s_tail']:.3f} V against {found['early_tail']:.3f} V",
        f"at the end of the run from the operating point, and the ramp bench does not reach that state in its {RAMP_CYCLES} "
        "cycles.",
        "",
        "Run",
        "---",
        "",
        f"The figures were made by ``{command}`` on {datetime.date.today().isoformat()}, {stamp}, on the "
        "schematic at tt (1.2 V, 27 C).",
        "The bench is comparator 1 alone in the top level's input and reference networks, with the 14",
        f"other slices lumped into two, in the fine range with rail - set held at {1e3 * LEVEL:+.0f} mV (code {CODE}),",
        "so that slice 01 decides 0 in every cycle. vb settles slowly, so each run started it from",
        f"the level that the run before it settled towards, and the last of {len(found['rounds'])} runs "
        f"({found['vb']:.4f} V at the start) held",
        f"its level at the end of the low phase at {found['rounds'][-1][1]:.4f} V "
        f"({1e3 * found['rounds'][-1][2]:+.2f} mV over its last {VB_SPACING} cycles). The table takes "
        f"the last {MEASURED} cycles",
        f"of that run. The run from the operating point ended at {found['rounds'][0][1]:.4f} V after "
        f"{RAMP_CYCLES} cycles, still rising {1e3 * found['rounds'][0][2]:.2f} mV",
        f"in {VB_SPACING} cycles. The ramp bench's figure comes from "
        "``signoff sim signoff/aladroop.toml ramp --corner tt --schematic --out build/ramp_tt``,",
        "which simulates slice 01 from its schematic.",
        "",
    ]
    return "\n".join(lines), ratio


def kick_doc(found, kicks, cells, stamp, command):
    transient, capacitance = found["transient"], found["capacitance"]
    rows, measured = clock_loads(transient, capacitance, cells)
    lines = [
        "# Clock loads and the kick of the footer edge",
        "",
        f"`{command}` wrote this file on {datetime.date.today().isoformat()}, {stamp}. Every figure is from "
        "the schematic.",
        "",
        "## Loads of ck and ckb",
        "",
        "Each kind of clock load in slice 01 hangs on a net of its own, fed from its clock through a 0 V source, "
        "in the slice-alone bench at tt with the other slices lumped. The charge is what a kind draws from "
        "its clock in the edge that charges it, averaged over the settled cycles, and the quantizer's load is "
        "that charge per device times the devices counted in the netlists, over vdd. The capacitance at "
        "ck low is the small-signal value at the reset operating point.",
        "",
        "| clock | load | devices in slice 01 | devices in the quantizer | at ck low, slice 01 (fF) "
        "| charge an edge, slice 01 (fC) | load of the quantizer (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['clock']} | {KINDS[row['kind']][0]} | {row['in_slice']} | {row['total']} "
                     f"| {fmt(None if row['held'] is None else 1e15 * row['held'])} "
                     f"| {fmt(None if row['charge'] is None else 1e15 * row['charge'])} | {fmt(1e15 * row['load'])} |")
    for clock_net in CLOCKS:
        summed = sum(row["load"] for row in rows if row["clock"] == clock_net)
        lines.append(f"| {clock_net} | sum | | | | | {fmt(1e15 * summed)} |")
        lines.append(f"| {clock_net} | measured, slice 01 and the two lumped slices | | | | "
                     f"| {fmt(1e15 * measured[clock_net])} |")
    clock_energy = transient.charge["clock"] * transient.vdd
    lines += [
        "",
        f"The clock buffer's own supply carries {1e15 * transient.charge['clock']:.0f} fC a cycle "
        f"({1e15 * clock_energy:.0f} fJ). The ck driver's drain junctions are not in the table.",
        "",
        "## Clock delays",
        "",
        "Read off whole-quantizer transients, fine range, from 50 % of clk. In the schematic the footer's "
        "gate is ck itself. The footer's threshold is the "
        "gate voltage at which it carries 100 nA times W/L with its drain at the level that the element "
        "sources reach in reset, from a sweep of the footer alone at the same corner.",
        "",
        "| corner | clk to ck at 50 % (ps) | footer threshold (V) | clk to ck at the footer's threshold (ps) |",
        "|---|---|---|---|",
    ]
    for corner in KICK_CORNERS:
        kick = kicks[corner, True]
        lines.append(f"| {corner} | {1e12 * kick.clk_to_ck:.1f} | {kick.threshold:.3f} | {1e12 * kick.clk_to_on:.1f} |")
    lines += [
        "",
        "## Kick of the footer edge",
        "",
        f"The charge that each line receives from the 15 slices in the first {1e12 * KICK_WINDOW:.0f} ps after "
        f"ck crosses {100 * EDGE_START:.0f} % of vdd, measured by a 0 V source between the line and the slices, "
        "so that it contains the neutralizers where they are in. A negative charge pulls the line down. "
        "Without neutralizers is an edited copy of the netlist in the run folder, with the 30 capacitors "
        "from rail and set to ck taken out.",
        "",
        "| corner | neutralizers | " + " | ".join(f"{net} (fC)" for net in LINES) + " |",
        "|---|---|" + "---|" * len(LINES),
    ]
    for corner in KICK_CORNERS:
        for neutralizers in (True, False):
            kick = kicks[corner, neutralizers]
            lines.append(f"| {corner} | {'in' if neutralizers else 'out'} | "
                         + " | ".join(f"{1e15 * kick.charge[net]:+.1f}" for net in LINES) + " |")
    gates = line_gates(cells)
    lines += [
        "",
        "The same charge for each element gate on the line, and how far the line moved over the window. "
        "Rail and set carry no decoupling of their own and follow the kick, so they take less charge "
        "for each gate than the decoupled reference lines.",
        "",
        "| corner | neutralizers | " + " | ".join(f"{net}, {gates[net]} gates" for net in LINES) + " |",
        "|---|---|" + "---|" * len(LINES),
    ]
    for corner in KICK_CORNERS:
        for neutralizers in (True, False):
            kick = kicks[corner, neutralizers]
            cells_text = []
            for net in LINES:
                before, after = kick.levels[net]
                cells_text.append(f"{1e18 * kick.charge[net] / gates[net]:+.0f} aF, {1e3 * (after - before):+.1f} mV")
            lines.append(f"| {corner} | {'in' if neutralizers else 'out'} | " + " | ".join(cells_text) + " |")
    lines += [
        "",
        "The element sources (tail) and bank drains of slice 01 at the start of the same window and at its end:",
        "",
        "| corner | neutralizers | tail (mV) | bankl (mV) | bankr (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner in KICK_CORNERS:
        for neutralizers in (True, False):
            kick = kicks[corner, neutralizers]
            cells_text = []
            for probe in KICK_PROBES:
                before, after = kick.levels[probe]
                cells_text.append(f"{1e3 * before:.0f} to {1e3 * after:.0f} ({1e3 * (after - before):+.0f})")
            lines.append(f"| {corner} | {'in' if neutralizers else 'out'} | " + " | ".join(cells_text) + " |")
    lines += [
        "",
        "## Runs",
        "",
        f"Each whole-quantizer run holds rail - set at {1e3 * LEVEL:+.0f} mV (code {CODE}) for "
        f"{KICK_SETTLE + KICK_MEASURED} cycles, starts vb from the level that the slice bench settled towards "
        f"at its corner, checks the code in every cycle after the first two and reads the last {KICK_MEASURED}.",
        "",
        "| corner | neutralizers | vb at the start (V) | vb moved over the read cycles (mV) |",
        "|---|---|---|---|",
    ]
    for corner in KICK_CORNERS:
        for neutralizers in (True, False):
            kick = kicks[corner, neutralizers]
            lines.append(f"| {corner} | {'in' if neutralizers else 'out'} | {kick.vb:.4f} | {1e3 * kick.vb_drift:+.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", default=str(RAMP), help="signoff sim run folder of the ramp bench at tt")
    args = parser.parse_args()
    started = clock_time.monotonic()

    try:
        ramp_mw = ramp_power(args.ramp)
        digest = bench_cells.snapshot(FOLDER)
        stamp = netlist_stamp(digest)
        texts, cells = read_cells()

        # settled vb at each corner first, then the four whole-quantizer runs, two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            tt_job = pool.submit(energy_run, texts, cells)
            cold_job = pool.submit(settle, "slow_cold", texts, cells)
            found = tt_job.result()
            cold = cold_job.result()
            starts = {"tt": found["vb"], "slow_cold": cold["vb"]}
            jobs = {(corner, neutralizers): pool.submit(kick_run, texts, cells, corner, neutralizers, starts[corner])
                    for corner in KICK_CORNERS for neutralizers in (True, False)}
            kicks = {key: job.result() for key, job in jobs.items()}
        for key, kick in kicks.items():
            kick.vb = starts[key[0]]

        command = "make energy"
        text, ratio = energy_doc(found, ramp_mw, stamp, command)
        ENERGY_DOC.write_text(text)
        KICK_DOC.parent.mkdir(parents=True, exist_ok=True)
        KICK_DOC.write_text(kick_doc(found, kicks, cells, stamp, command))
    except (EnergyError, SimulationError, InvalidLevel, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"energy: {error}")

    print(f"wrote {ENERGY_DOC.relative_to(ROOT)} and {KICK_DOC.relative_to(ROOT)} in "
          f"{(clock_time.monotonic() - started) / 60:.1f} minutes", file=sys.stderr)
    if abs(ratio - 1) > AGREEMENT:
        sys.exit(f"energy: the node table gives {100 * ratio:.0f} % of the slice's measured supply charge, "
                 f"outside {100 * (1 - AGREEMENT):.0f} to {100 * (1 + AGREEMENT):.0f} %")


if __name__ == "__main__":
    main()
