"""Clocked transients of the whole quantizer for the command benches."""

import os
from pathlib import Path

from . import settle
from .levels import InvalidLevel, bit
from .spice import SimulationError, run

PERIOD = 2.5e-9
FIRST_EDGE = 1.25e-9
EDGE = 50e-12
SAMPLE_DELAY = 2.4e-9
LEVEL_DELAY = 1.0e-9
VSET = 0.95
SPAN = {"fine": 0.168, "coarse": 0.224}
ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = [f"therm{k}" for k in range(15)]
LEAD = settle.LEAD


def corner():
    """Corner settings from signoff's environment."""
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
        }
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def staircase(levels, start=0.0):
    """PWL points of rail - set: level i holds from LEVEL_DELAY after edge i - 1 to the same point of edge i."""
    points = [(0.0, levels[0] if levels else start)]
    for cycle in range(1, len(levels)):
        # a held level adds no points, because every PWL corner is a breakpoint that costs time steps
        if levels[cycle] == levels[cycle - 1]:
            continue
        t = edge(cycle - 1) + LEVEL_DELAY
        points += [(t, levels[cycle - 1]), (t + EDGE, levels[cycle])]
    if len(points) == 1:
        points.append((edge(len(levels)), points[0][1]))
    return points


def pwl(points, offset=0.0):
    return " ".join(f"{t:.5e} {offset + v:.6f}" for t, v in points)


def sources(vdd, rail):
    """Supply, rail, set-point and both reference pairs, each behind its source impedance.

    vrail and vset carry the pin capacitance of their sources, because a node with none
    stopped the fast_hot threshold search with 'timestep too small' at the 50 ps step limit.
    """
    return f"""vdd vdd 0 {vdd}
vrailsrc railsrc 0 {rail}
rrailsrc railsrc vrail 10
cvrail vrail 0 0.2p
vsetsrc setsrc 0 {VSET}
rsetsrc setsrc vset 10
cvset vset 0 0.2p
vrefpf refpfsrc 0 {VSET + SPAN['fine']}
rrefpf refpfsrc vrefp_f 50
vrefnf refnfsrc 0 {VSET - SPAN['fine']}
rrefnf refnfsrc vrefn_f 50
vrefpc refpcsrc 0 {VSET + SPAN['coarse']}
rrefpc refpcsrc vrefp_c 50
vrefnc refncsrc 0 {VSET - SPAN['coarse']}
rrefnc refncsrc vrefn_c 50"""


def clock(vdd):
    return f"""vclk clksrc 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rclk clksrc clk 50"""


def deck(title, rail_points, range_points, vdd, header, netlist, extra_save=(), probes="", max_step=None,
         start=None):
    """A whole-quantizer run; start is a vb step from the operating point, "find" for the secant, or None."""
    therm = " ".join(OUTPUTS)
    loads = "\n".join(f"cl{k} therm{k} 0 5f" for k in range(15))
    saves = " ".join(OUTPUTS + list(extra_save))
    limit = f" 0 {max_step:.4g}" if max_step else ""
    initial, prologue = "", ""
    if start is not None:
        initial = "\n".join(settle.initial_lines())
        lines = settle.secant_lines(max_step=max_step) if start == "find" else settle.start_lines(start)
        prologue = "\n".join(lines) + "\n"
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/aladroop.sp
.option num_threads=1

* supply and inputs, each through its own source impedance
{sources(vdd, f"pwl({pwl(rail_points, VSET)})")}
vrange rangesrc 0 pwl({pwl(range_points)})
rrange rangesrc range 1k
{clock(vdd)}

xdut vrail vset vrefp_f vrefn_f vrefp_c vrefn_c range clk {therm} vdd 0 aladroop

* encoder input load
{loads}
{probes}
{initial}
.control
set num_threads=1
{prologue}save {saves}
tran 10p {{TSTOP}}{limit}
wrdata {{NAME}}.dat {saves}
.endc
.end
"""


def find_start(settings, level, span_range="fine", max_step=None):
    """The vb step from the operating point at which the clocked whole quantizer leaves vb, checked
    by a run started there, and vb at the end of that run's lead."""
    vdd = settings["vdd"]
    range_points = [(0.0, vdd if span_range == "coarse" else 0.0)]
    name = "vb_start"
    tstop = settle.edge(settle.DRIFT_TO) + 20e-12
    # the secant runs read only vb's drift, so a bench without a step limit takes 50 ps here
    text = deck(f"aladroop {name}", staircase([level]), range_points, vdd, settings["header"],
                settings["netlist"], [settle.NODE], max_step=max_step or 50e-12, start="find")
    text = text.replace("{TSTOP}", f"{tstop:.5e}").replace("{NAME}", name)
    result = run(text, settings["folder"], name, tstop, OUTPUTS + [settle.NODE])
    step = settle.step_from_log(result.log)
    settle.check_settled(result.time, result.waves[settle.NODE], settle.DRIFT_FROM, settle.DRIFT_TO,
                         f"vb started {1e3 * step:+.2f} mV from its operating point")
    return step, settle.at_edge(result.time, result.waves[settle.NODE], LEAD)


def simulate(name, levels, span_range, settings, extra_save=(), probes="", range_points=None, max_step=None,
             settled=True):
    """Runs one cycle a level and returns the run's result and the decision bits of every cycle.

    A settled run starts vb at its clocked level and fails unless vb stays there from the lead on.
    """
    vdd = settings["vdd"]
    if range_points is None:
        range_points = [(0.0, vdd if span_range == "coarse" else 0.0)]
    start = None
    saves = list(extra_save)
    if settled:
        # found once a bench, with the step limit of its first run; vb after the lead differs by
        # about 1 mV between limits, which the check's 2 mV covers
        if "vb_start" not in settings:
            settings["vb_start"] = find_start(settings, levels[0], span_range or "fine", max_step)
        start, lead_level = settings["vb_start"]
        saves += [] if settle.NODE in saves else [settle.NODE]
    tstop = edge(len(levels) - 1) + SAMPLE_DELAY + 20e-12
    text = deck(f"aladroop {name}", staircase(levels), range_points, vdd,
                settings["header"], settings["netlist"], saves, probes, max_step, start)
    text = text.replace("{TSTOP}", f"{tstop:.5e}").replace("{NAME}", name)
    try:
        result = run(text, settings["folder"], name, tstop, OUTPUTS + saves)
    except SimulationError:
        # the 50 ps step limit can stop a fast_hot run on 'timestep too small' at vrail;
        # such a run is repeated once with ngspice's own limit, any other failure stands
        if max_step is None or not stopped_on_timestep(settings["folder"], name):
            raise
        return simulate(name, levels, span_range, settings, extra_save, probes, range_points, settled=settled)
    if settled:
        settle.check_run(result.time, result.waves[settle.NODE], lead_level, name)
    bits = []
    for cycle in range(len(levels)):
        row = []
        for signal in OUTPUTS:
            try:
                row.append(bit(result.value(signal, edge(cycle) + SAMPLE_DELAY), vdd))
            except InvalidLevel as error:
                raise InvalidLevel(f"{name}: {signal} undecided in cycle {cycle} at {1e3 * levels[cycle]:+.2f} mV, "
                                   f"{error}") from None
        bits.append(row)
    return result, bits


def stopped_on_timestep(folder, name):
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "Timestep too small" in log.read_text(errors="replace")


def comparator_bits(bits):
    """Reorders therm[k] into comparator order, comparator n driving therm[14 - n]."""
    return [list(reversed(row)) for row in bits]
