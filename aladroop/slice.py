"""Comparator 1 alone in the top level's networks, its threshold bisected inside one transient."""

import hashlib
import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit, settle
from .levels import bit
from .quantizer import ROOT, SAMPLE_DELAY, SPAN, VSET, clock, edge, sources, stopped_on_timestep
from .search import BracketError
from .spice import SimulationError, run

COMPARATOR = 1
OUTPUT = "q"
SUPPLIES = ("vdd", "vss")
CLOCKS = ("ck", "ckb")
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
CAPACITOR = "cap_cmim"

CELLS = ROOT / "cells"
# wide enough for the systematic offset of the slice alone, whose lines are not kicked by
# the other 14 slices as in the whole quantizer
HALF_WIDTH = 0.200
ROUNDS = 10
MARGIN = 0.020
WARMUP = 2
CHANGE = 1.6e-9
READ_LATE = 50e-12
# a 50 ps step limit read the same thresholds as 10 ps within one resolution step, at a
# third of the time, which keeps 30 samples at four corners within the offset bench's budget
TSTEP = "50p"
# worst-case passives with fast devices stopped a run on 'timestep too small' at vrail; such a
# run is repeated once at 20 ps, which finished there, while 100 ps misread the bracket ends
RETRY_TSTEP = "20p"


def ideal(span_range="fine", comparator=COMPARATOR):
    return (14 - 2 * comparator) / 14 * SPAN[span_range]


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """name -> (ports, instance lines split into words)"""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            if head.startswith("."):
                raise ValueError(f"{current}: unexpected {words[0]} inside a subcircuit")
            found[current][1].append(words)
    return found


def devices(name, cells, mapping, path=""):
    """Kit devices and capacitors of a subcircuit, as (path, kind, nets, model, params), nets resolved to ports."""
    ports, body = cells[name]
    for words in body:
        instance = words[0]
        nets = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        local = lambda net: mapping.get(net, None)
        if instance[0] in "cC":
            yield path + instance, "c", [local(n) for n in nets[:2]], None, [nets[2]]
            continue
        if instance[0] not in "xX":
            raise ValueError(f"{name}: {instance} is neither a subcircuit nor a capacitor")
        model = nets.pop()
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nets):
                raise ValueError(f"{name}: {instance} has {len(nets)} nets for {len(inner_ports)} ports of {model}")
            inner = {port: local(net) for port, net in zip(inner_ports, nets) if local(net)}
            yield from devices(model, cells, inner, f"{path}{instance}.")
        elif MOS.match(model) or model == CAPACITOR:
            yield path + instance, "x", [local(n) for n in nets], model, params
        else:
            raise ValueError(f"{name}: {instance} uses {model}, which is neither a cell nor a kit device")


def refuse_multiplier(what, params):
    """The benches multiply devices by their counts, so a device of the cells must have no m= of its own."""
    if any(p.lower().startswith("m=") for p in params):
        raise ValueError(f"{what} {list(params)}: a multiplier in the cells is not expected")


def quiet_clocks(nets):
    """Nets of a load between a gate line and a clock, with the clock end on vss.

    A neutralizer of another slice answers that slice's kick, which this bench does not have,
    so driven from the clock it would put back fourteen kicks that never came.
    """
    nets = tuple(nets)
    if any(net in CLOCKS for net in nets) and any(net not in CLOCKS and net not in SUPPLIES for net in nets):
        return tuple("vss" if net in CLOCKS else net for net in nets)
    return nets


def gate_loads(texts, exclude):
    """Instance lines that load every line as the gates of the slices other than exclude do."""
    cells = {}
    for text in texts:
        cells.update(subckts(text))
    slices = sorted(name for name in cells if re.fullmatch(r"aladroop_slice_\d\d", name))
    others = [name for name in slices if name != exclude]
    if exclude not in slices or not others:
        raise ValueError(f"{exclude} and the other slices must all be given, found {slices}")

    groups = Counter()
    for name in others:
        ports = cells[name][0]
        if OUTPUT not in ports:
            raise ValueError(f"{name} has no port {OUTPUT}")
        lines = [port for port in ports if port not in SUPPLIES and port != OUTPUT]
        for path, kind, nets, model, params in devices(name, cells, {port: port for port in ports}):
            touched = [net for net in nets if net in lines]
            if not touched:
                continue
            if kind == "c" or model == CAPACITOR:
                if any(net is None for net in nets[:2]):
                    raise ValueError(f"{name}.{path}: a capacitor from a line to an inner net is not a gate load")
                groups[kind, quiet_clocks(nets[:2]), model, tuple(params)] += 1
                continue
            drain, gate, source, body = nets
            if all(net in lines or net in SUPPLIES for net in nets):
                # a device between lines alone, such as a mos capacitor, is copied as it is
                groups["x", quiet_clocks(nets), model, tuple(params)] += 1
                continue
            if gate not in lines or drain in lines or source in lines or body in lines:
                raise ValueError(f"{name}.{path}: its channel or body is on a line, which is not a gate load")
            supply = body if body in SUPPLIES else ("vss" if "nmos" in model else "vdd")
            drain = drain if drain in SUPPLIES else supply
            source = source if source in SUPPLIES else supply
            groups["x", (drain, gate, source, supply), model, tuple(params)] += 1

    lines = []
    for index, ((kind, nets, model, params), count) in enumerate(sorted(groups.items(), key=str)):
        if kind == "c":
            lines += [f"cload{index}_{k} {' '.join(nets)} {params[0]}" for k in range(count)]
        elif model == CAPACITOR:
            lines += [f"xcload{index}_{k} {' '.join(nets)} {model} {' '.join(params)}" for k in range(count)]
        else:
            refuse_multiplier(model, params)
            lines.append(f"xload{index} {' '.join(nets)} {model} {' '.join(params)} m={count}")
    return lines


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitance(text):
    """A capacitor value as the cells write it, such as 6f or 1.5e-15."""
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"capacitor value {text!r} is not a number with an optional f, p, n, u or m")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def scaled_copy(name, cells, count):
    """A subcircuit with every device multiplied count times, named NAME_xCOUNT."""
    ports, body = cells[name]
    lines = [f".subckt {name}_x{count} {' '.join(ports)}"]
    for words in body:
        params = [word for word in words[1:] if "=" in word]
        if words[0][0] in "cC":
            if len(words) != 4 or params:
                raise ValueError(f"{name}: {words[0]} is not a plain capacitor")
            lines.append(f"{' '.join(words[:3])} {count * capacitance(words[3]):.6g}")
            continue
        if words[0][0] not in "xX" or not (MOS.match(words[-len(params) - 1]) or words[-len(params) - 1] == CAPACITOR):
            raise ValueError(f"{name}: {words[0]} is not a kit device, which a scaled copy needs")
        refuse_multiplier(f"{name}: {words[0]}", params)
        lines.append(f"{' '.join(words)} m={count}")
    lines.append(f".ends {name}_x{count}")
    return lines


def lumped_slices(texts, exclude):
    """The slices other than exclude as two lumped slices, for the kick of their footer edges.

    The slices above exclude (whose thresholds lie higher, so they decide 0 where it decides)
    become one slice and those below it another, each with the summed elements and capacitors
    of its members and a core and output latch scaled by their count, on the same lines and
    clocks. Every footer edge then kicks the lines, and every neutralizer answers from ck, as in
    the whole quantizer, while the bench simulates two cores in place of fourteen.
    Returns the scaled subcircuits and the instance lines.
    """
    cells = {}
    for text in texts:
        cells.update(subckts(text))
    slices = sorted(name for name in cells if re.fullmatch(r"aladroop_slice_\d\d", name))
    if exclude not in slices or len(slices) < 2:
        raise ValueError(f"{exclude} and the other slices must all be given, found {slices}")
    position = slices.index(exclude)
    groups = {"above": slices[:position], "below": slices[position + 1:]}

    definitions, lines = [], []
    for group, members in groups.items():
        counted = Counter()
        for name in members:
            ports, body = cells[name]
            outer = [port for port in ports if port != OUTPUT]
            for words in body:
                nets = [word for word in words[1:] if "=" not in word]
                params = tuple(word for word in words[1:] if "=" in word)
                value = nets.pop()
                inner = tuple(net if net in outer else f"{group}_{net}" for net in nets)
                if words[0][0] in "cC":
                    if len(nets) != 2 or params:
                        raise ValueError(f"{name}: {words[0]} is not a plain capacitor")
                    counted["c", inner, value, ()] += 1
                elif words[0][0] in "xX" and (value in cells or MOS.match(value) or value == CAPACITOR):
                    counted["x", inner, value, params] += 1
                else:
                    raise ValueError(f"{name}: {words[0]} uses {value}, which is neither a cell nor a kit device")
        for index, ((kind, nets, value, params), count) in enumerate(sorted(counted.items(), key=str)):
            label = f"{group}{index}"
            if kind == "c":
                lines.append(f"c{label} {' '.join(nets)} {count * capacitance(value):.6g}")
            elif value in cells:
                if params:
                    raise ValueError(f"{value}: a cell instance with parameters {params} is not expected")
                copy = scaled_copy(value, cells, count)
                if copy[0] not in definitions:
                    definitions += copy
                lines.append(f"x{label} {' '.join(nets)} {value}_x{count}")
            else:
                refuse_multiplier(value, params)
                lines.append(f"x{label} {' '.join(nets)} {value} {' '.join(params)} m={count}")
    return definitions, lines


# slice-alone bench

OTHERS = ("gates", "lumped")


def bench_subckt(comparator=COMPARATOR, cells=None, others="gates"):
    """The top level with one slice; the others are gate loads, or lumped slices that kick."""
    if others not in OTHERS:
        raise ValueError(f"others must be one of {OTHERS}, not {others!r}")
    cells = Path(cells or CELLS)
    top = (cells / "aladroop.sp").read_text()
    name = f"aladroop_slice_{comparator:02d}"
    texts = [(cells / f"aladroop_slice_{n:02d}.sp").read_text() for n in range(15)]
    texts += [(cells / "aladroop_core.sp").read_text(), (cells / "aladroop_srlatch.sp").read_text()]
    if others == "gates":
        definitions = []
        loads = ["* gate loads of the other 14 slices, counted from their netlists",
                 "* inner nets of a load are tied to its body, which keeps an on channel's gate capacitance"]
        loads += gate_loads(texts, name)
    else:
        definitions, lumped = lumped_slices(texts, name)
        loads = ["* the other 14 slices as two lumped slices, those above this one and those below,",
                 "* counted from their netlists"] + lumped

    lines = []
    inside = False
    kept = 0
    for raw in top.splitlines():
        words = raw.split()
        if words[:2] == [".subckt", "aladroop"]:
            inside = True
            ports = [word for word in words[2:] if not re.fullmatch(r"therm\d+", word)]
            ports.insert(ports.index("clk") + 1, "q")
            lines.append(".subckt aladroop_slice_bench " + " ".join(ports))
            continue
        if not inside:
            continue
        if words and words[0] == ".ends":
            lines += [""] + loads
            lines.append(".ends aladroop_slice_bench")
            break
        if words and re.fullmatch(r"xslice\d\d", words[0]):
            if words[-1] != name:
                continue
            words[-4] = "q"
            kept += 1
            raw = " ".join(words)
        lines.append(raw)
    if not inside or kept != 1 or lines[-1] != ".ends aladroop_slice_bench":
        raise ValueError(f"cells/aladroop.sp: no top level with exactly one {name} found")
    return "\n".join(definitions + lines) + "\n"


@dataclass(frozen=True)
class Trial:
    direction: str
    kind: str


def plan(rounds):
    trials = [Trial("above", "top"), Trial("below", "bottom"), Trial("above", "bottom"), Trial("below", "top")]
    for _ in range(rounds):
        trials += [Trial("above", "mid"), Trial("below", "mid")]
    return trials


def cycles(index):
    """Lead-in cycle, first and second cycle of a trial; the second one is read."""
    lead = WARMUP - 1 + 3 * index
    return lead, lead + 1, lead + 2


class Brackets:
    def __init__(self, center, half_width):
        self.bottom, self.top = center - half_width, center + half_width
        self.low = {"above": self.bottom, "below": self.bottom}
        self.high = {"above": self.top, "below": self.top}

    def lead(self, trial):
        if trial.direction == "above":
            return self.high["above"] + MARGIN
        return self.low["below"] - MARGIN

    def level(self, trial):
        if trial.kind == "top":
            return self.top
        if trial.kind == "bottom":
            return self.bottom
        return (self.low[trial.direction] + self.high[trial.direction]) / 2

    def narrow(self, trial, level, decision):
        if trial.kind != "mid":
            return
        if decision:
            self.high[trial.direction] = level
        else:
            self.low[trial.direction] = level

    def threshold(self, direction):
        return (self.low[direction] + self.high[direction]) / 2


def control(center, half_width, rounds, vdd, tstep=None):
    """ngspice commands that step rail - set from the decisions as the transient runs."""
    trials = plan(rounds)
    middle = vdd / 2
    events = []
    for index, trial in enumerate(trials):
        lead, first, second = cycles(index)
        d = "a" if trial.direction == "above" else "b"
        lead_value = f"hia + {MARGIN}" if trial.direction == "above" else f"lob - {MARGIN}"
        if trial.kind == "top":
            value = "top"
        elif trial.kind == "bottom":
            value = "bottom"
        else:
            value = f"(lo{d} + hi{d}) / 2"
        if index:
            events.append((edge(lead - 1) + CHANGE, [f"let level = {lead_value}", *apply(lead)]))
        events.append((edge(lead) + CHANGE, [f"let t{d} = {value}", f"let level = t{d}", *apply(first)]))
        events.append((edge(lead) + SAMPLE_DELAY, read(lead)))
        update = []
        if trial.kind == "mid":
            update = [f"if qv > {middle:.6f}", f"let hi{d} = t{d}", "else", f"let lo{d} = t{d}", "end"]
        events.append((edge(second) + SAMPLE_DELAY, read(second) + update))
    events.sort(key=lambda event: event[0])
    tstop = events[-1][0] + READ_LATE

    lines = [f"let top = {center + half_width:.6f}", f"let bottom = {center - half_width:.6f}",
             "let loa = bottom", "let hia = top", "let lob = bottom", "let hib = top"]
    for number, (t, actions) in enumerate(events):
        lines += ["delete all", f"stop when time > {t:.6e}"]
        lines.append(f"tran {tstep or TSTEP} {tstop:.6e}" if number == 0 else "resume")
        lines += actions
    lines += ["delete all", "resume"]
    return lines, tstop


# the record goes to a file of its own, because ngspice's messages on stderr can split stdout lines

def apply(cycle):
    return [f"let rail_level = {VSET} + level", "alter vrailsrc dc = $&rail_level",
            f"echo slice_level {cycle} $&level >> {{NAME}}.search"]


def read(cycle):
    return ["let k = length(time) - 1", "let now = time[k]", "let qv = v(q)[k]",
            f"echo slice_read {cycle} $&now $&qv >> {{NAME}}.search"]


def deck(header, netlist, vdd, span_range, start, control_lines, comparator=COMPARATOR, others="gates",
         vb_step=None):
    """The search run; with vb_step, vb starts that step from its operating point."""
    range_level = vdd if span_range == "coarse" else 0
    initial, signals = "", "q"
    if vb_step is not None:
        initial = "\n".join(settle.initial_lines())
        # the search's vectors go back to the const plot, which every later plot can read
        control_lines = settle.start_lines(vb_step) + ["setplot const"] + list(control_lines)
        signals = f"q {settle.NODE}"
    body = "\n".join(control_lines)
    return f"""aladroop slice-alone threshold of comparator {comparator}
.include {header}
.include {netlist}
.option num_threads=1

{bench_subckt(comparator, others=others)}
* supply and inputs, each through its own source impedance
{sources(vdd, f"{VSET + start:.6f}")}
vrange rangesrc 0 {range_level}
rrange rangesrc range 1k
{clock(vdd)}

xdut vrail vset vrefp_f vrefn_f vrefp_c vrefn_c range clk q vdd 0 aladroop_slice_bench
cload q 0 5f
{initial}
.control
set num_threads=1
save {signals}
{body}
wrdata {{NAME}}.dat {signals}
.endc
.end
"""


READ_LINE = re.compile(r"^slice_read\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
LEVEL_LINE = re.compile(r"^slice_level\s+(\d+)\s+(\S+)\s*$")


def parse(log):
    """Decisions and levels that a run wrote to its own file."""
    reads, levels = {}, {}
    for line in log.splitlines():
        line = line.strip()
        for pattern, store in ((READ_LINE, reads), (LEVEL_LINE, levels)):
            match = pattern.match(line)
            if match:
                cycle = int(match.group(1))
                try:
                    values = tuple(float(text) for text in match.groups()[1:])
                except ValueError:
                    raise SimulationError(f"unreadable line {line!r}") from None
                if cycle in store:
                    raise SimulationError(f"cycle {cycle} printed twice")
                store[cycle] = values
    return reads, levels


@dataclass(frozen=True)
class Measured:
    above: float
    below: float

    @property
    def threshold(self):
        return (self.above + self.below) / 2

    @property
    def hysteresis(self):
        return self.above - self.below


def judge(log, center, half_width, rounds, vdd, label):
    """Replays the bisection from the printed decisions and checks every step of the run."""
    reads, levels = parse(log)
    brackets = Brackets(center, half_width)
    for index, trial in enumerate(plan(rounds)):
        lead, first, second = cycles(index)
        for cycle in (lead, second):
            if cycle not in reads:
                raise SimulationError(f"{label}: no decision printed for cycle {cycle}")
            t = reads[cycle][0] - edge(cycle) - SAMPLE_DELAY
            # the run prints times to five digits, so a read can show up to 5 ps early
            if not -5e-12 <= t <= READ_LATE:
                raise SimulationError(f"{label}: cycle {cycle} read {1e12 * t:.0f} ps after its read time")
        level = brackets.level(trial)
        if first not in levels or abs(levels[first][0] - level) > 1e-6:
            raise SimulationError(f"{label}: cycle {first} ran {levels.get(first)} V, the bisection gives {level:.6f} V")
        if index and (lead not in levels or abs(levels[lead][0] - brackets.lead(trial)) > 1e-6):
            raise SimulationError(f"{label}: lead-in of cycle {lead} ran {levels.get(lead)} V")

        bit(reads[lead][1], vdd)
        decision = bit(reads[second][1], vdd)
        if trial.kind != "mid":
            wanted = 1 if trial.kind == "top" else 0
            if decision != wanted:
                raise BracketError(f"{label}: the {trial.kind} end {1e3 * level:+.2f} mV read {decision} from "
                                   f"{trial.direction}, so the threshold lies outside "
                                   f"{1e3 * brackets.bottom:+.2f} to {1e3 * brackets.top:+.2f} mV")
        brackets.narrow(trial, level, decision)
    return Measured(brackets.threshold("above"), brackets.threshold("below"))


def measure(settings, name, span_range="fine", rounds=ROUNDS, half_width=HALF_WIDTH, center=None, label=None,
            comparator=COMPARATOR, others="gates"):
    """Threshold of one comparator, by default comparator 1, from above and below, in one transient."""
    vdd = settings["vdd"]
    center = ideal(span_range, comparator) if center is None else center
    label = label or name
    start = center + half_width + MARGIN
    search = Path(settings["folder"]) / f"{name}.search"
    for tstep in (TSTEP, RETRY_TSTEP):
        lines, tstop = control(center, half_width, rounds, vdd, tstep)
        text = deck(settings["header"], settings["netlist"], vdd, span_range, start, lines, comparator, others,
                    settings.get("slice_vb_step"))
        text = text.replace("{NAME}", name)
        search.unlink(missing_ok=True)
        try:
            signals = ["q"] if settings.get("slice_vb_step") is None else ["q", settle.NODE]
            result = run(text, settings["folder"], name, tstop, signals)
            if len(signals) > 1:
                settle.check_run(result.time, result.waves[settle.NODE], settings["slice_vb_lead"], label)
            break
        except SimulationError:
            if tstep == RETRY_TSTEP or not stopped_on_timestep(settings["folder"], name):
                raise
    if not search.is_file():
        raise SimulationError(f"{label}: the run wrote no {search.name}")
    return judge(search.read_text(), center, half_width, rounds, vdd, label)


def resolution(rounds=ROUNDS, half_width=HALF_WIDTH):
    return 2 * half_width / 2 ** rounds


NETLIST_CELLS = ["aladroop_core", "aladroop_srlatch", f"aladroop_slice_{COMPARATOR:02d}",
                 "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]


def write_netlist(folder, edit=None, cells=None):
    """The slice bench's cells in one file, as signoff's netlist holds them; edit may rewrite the text."""
    text = "\n".join((Path(cells or CELLS) / f"{cell}.sp").read_text() for cell in NETLIST_CELLS)
    if edit:
        text = edit(text)
    path = Path(folder) / "netlist.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def own_settings(folder, corner, seed=None, edit=None, header=None):
    """Settings of a run outside signoff, at one of the kit corners or with a given header text."""
    folder = Path(folder).resolve()
    if header is None:
        header, vdd = kit.corner_header(corner, seed)
    else:
        header, vdd = header
    kit.spiceinit(folder)
    (folder / "header.sp").write_text(header)
    return {"vdd": vdd, "header": str(folder / "header.sp"), "netlist": str(write_netlist(folder, edit)),
            "folder": folder}


def snapshot(folder, commit=None):
    """Copies the cells for a batch of runs, so that an edit in cells/ cannot split the batch.

    With a commit, the cells are read from that commit of the repository instead.
    """
    global CELLS
    target = Path(folder).resolve() / "cells"
    target.mkdir(parents=True, exist_ok=True)
    for stale in target.glob("*.sp"):
        stale.unlink()
    if commit:
        listing = subprocess.run(["git", "ls-tree", "--name-only", commit, "cells/"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split()
        for name in listing:
            if name.endswith(".sp"):
                text = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT, capture_output=True,
                                      text=True, check=True).stdout
                (target / Path(name).name).write_text(text)
    else:
        for path in sorted((ROOT / "cells").glob("*.sp")):
            (target / path.name).write_text(path.read_text())
    CELLS = target
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in sorted(target.glob("*.sp"))))
    return digest.hexdigest()[:12]
