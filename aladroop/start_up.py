"""Start-up of the whole quantizer from the supply rising, and the lead that a settled start needs."""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, settle
from .levels import InvalidLevel, bit
from .quantizer import OUTPUTS, PERIOD, ROOT, SAMPLE_DELAY, SPAN, deck, edge, find_start, staircase
from .spice import Result, SimulationError, read_wrdata, run

VB = "xdut.vb"
SLICE = "xdut.xslice01"
# the supply rises over the first 10 ns while the clock runs at full swing
RAMP = 10e-9
# 50 ps, as the threshold searches, because the default 10 ps made a 500 ns run take over half an hour
MAX_STEP = 50e-12
TOLERANCE = 1e-3
WHOLE_CELLS = [f"aladroop_slice_{n:02d}" for n in range(15)]
WHOLE_CELLS += ["aladroop_core", "aladroop_srlatch", "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]
HELD_LEVEL = 0.114
HELD_CYCLES = 200
LEAD_CYCLES = 12
LEAD_NODES = ["bankl", "bankr", "tail", "outl", "outr"]


class StartUpError(Exception):
    pass


def triangle(cycles, span=SPAN["fine"]):
    """Mid-code levels one code a cycle, up from code 0 to 15 and back, with the code of each."""
    step = span / 7
    codes = list(range(16)) + list(range(14, 0, -1))
    picked = [codes[k % len(codes)] for k in range(cycles)]
    return [(code - 7.5) * step for code in picked], picked


def start_up_cycle(codes, expected):
    """First cycle from which every code is the expected one, or None; an undecided code is None."""
    if len(codes) != len(expected) or not codes:
        raise StartUpError(f"{len(codes)} codes for {len(expected)} cycles")
    first = len(codes)
    while first > 0 and codes[first - 1] is not None and codes[first - 1] == expected[first - 1]:
        first -= 1
    return None if first == len(codes) else first


def settled_from(values, tolerance=TOLERANCE, final=4):
    """First index from which every value lies within tolerance of the mean of the last final ones."""
    values = np.asarray(values, dtype=float)
    if values.size < final + 1 or not np.all(np.isfinite(values)):
        raise StartUpError(f"{values.size} samples are too few or not finite")
    last = values[-final:]
    if last.max() - last.min() > tolerance:
        raise StartUpError(f"the last {final} samples still span {1e3 * (last.max() - last.min()):.2f} mV")
    outside = np.flatnonzero(np.abs(values - last.mean()) > tolerance)
    return 0 if not outside.size else int(outside[-1]) + 1


def read_codes(result, cycles, vdd):
    codes = []
    for cycle in range(cycles):
        try:
            codes.append(sum(bit(result.value(signal, edge(cycle) + SAMPLE_DELAY), vdd) for signal in OUTPUTS))
        except InvalidLevel:
            codes.append(None)
    return codes


def whole_settings(folder, corner):
    """Settings of a whole-quantizer run outside signoff, on the schematic."""
    folder = Path(folder).resolve()
    header, vdd = kit.corner_header(corner)
    kit.spiceinit(folder)
    (folder / "header.sp").write_text(header)
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in WHOLE_CELLS))
    return {"corner": corner, "vdd": vdd, "header": str(folder / "header.sp"), "netlist": str(netlist),
            "folder": folder}


def power_up(settings, name, levels, saves):
    """A run whose supply rises from 0 with the clock already running."""
    vdd = settings["vdd"]
    text = deck(f"aladroop {name}: supply rising from 0 in {1e9 * RAMP:.0f} ns", staircase(levels), [(0.0, 0.0)],
                vdd, settings["header"], settings["netlist"], saves, max_step=MAX_STEP)
    supply = f"vdd vdd 0 {vdd}\n"
    if text.count(supply) != 1:
        raise StartUpError("the deck's supply line was not found exactly once")
    text = text.replace(supply, f"vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})\n")
    tstop = edge(len(levels) - 1) + SAMPLE_DELAY + 20e-12
    text = text.replace("{TSTOP}", f"{tstop:.5e}").replace("{NAME}", name)
    return run(text, settings["folder"], name, tstop, OUTPUTS + saves, timeout=6 * 3600)


def edge_samples(result, node, cycles):
    return [result.value(node, edge(cycle)) for cycle in range(cycles)]


def start_up(corner, cycles, folder):
    settings = whole_settings(Path(folder) / corner, corner)
    vdd = settings["vdd"]
    levels, expected = triangle(cycles)
    result = power_up(settings, "start_up", levels, [VB])
    codes = read_codes(result, cycles, vdd)
    first = start_up_cycle(codes, expected)
    vb = edge_samples(result, VB, cycles)
    try:
        vb_from = settled_from(vb)
    except StartUpError:
        vb_from = None
    wrong = [cycle for cycle in range(cycles) if codes[cycle] != expected[cycle]]
    print(f"{corner}: codes " + " ".join("x" if c is None else str(c) for c in codes), file=sys.stderr)
    return {"corner": corner, "cycles": cycles, "first": first, "wrong": len(wrong),
            "last_wrong": wrong[-1] if wrong else None, "vb": vb[-1], "vb_from": vb_from,
            "vb_rate": (vb[-1] - vb[-11]) / 10}


def lead(corner, folder):
    """Each of comparator 1's reset nodes at the pin edges of a run from the settled start."""
    settings = whole_settings(Path(folder) / f"{corner}_lead", corner)
    step, level = find_start(settings, HELD_LEVEL, max_step=MAX_STEP)
    nodes = [f"{SLICE}.{node}" for node in LEAD_NODES] + [VB]
    levels = [HELD_LEVEL] * LEAD_CYCLES
    text = deck("aladroop lead", staircase(levels), [(0.0, 0.0)], settings["vdd"], settings["header"],
                settings["netlist"], nodes, max_step=MAX_STEP, start=step)
    tstop = edge(LEAD_CYCLES - 1) + SAMPLE_DELAY + 20e-12
    text = text.replace("{TSTOP}", f"{tstop:.5e}").replace("{NAME}", "lead")
    result = run(text, settings["folder"], "lead", tstop, OUTPUTS + nodes)
    found = {}
    for node in nodes:
        values = edge_samples(result, node, LEAD_CYCLES)
        found[node.split(".")[-1]] = settled_from(values)
        print(f"{corner}: {node} at each edge (mV): " + " ".join(f"{1e3 * v:.2f}" for v in values), file=sys.stderr)
    return {"corner": corner, "step": step, "level": level, "settled": found}


def regenerated(time, outl, outr, vdd, cycles):
    """For each cycle, the side whose output comparator 1's latch pulled down, where the outputs
    lie more than vdd/2 apart at 0.9 of the high phase ("l" for a 1, "r" for a 0), or None."""
    found = []
    for cycle in range(cycles):
        t = edge(cycle) + 0.9 * PERIOD / 2
        if not time[0] <= t <= time[-1]:
            raise StartUpError(f"cycle {cycle} lies outside the run")
        apart = float(np.interp(t, time, outr)) - float(np.interp(t, time, outl))
        found.append("l" if apart > vdd / 2 else "r" if apart < -vdd / 2 else None)
    return found


HELD_NODES = [f"{SLICE}.{node}" for node in ("bankl", "bankr", "outl", "outr")] + [VB]


def held(corner, folder, plot, reread=False):
    """Comparator 1 at a level held below its threshold from the supply rising, with its waves
    plotted; reread takes the waves of the last such run instead of simulating."""
    settings = whole_settings(Path(folder) / f"{corner}_held", corner)
    vdd = settings["vdd"]
    if reread:
        time, waves = read_wrdata(Path(settings["folder"]) / "held.dat", OUTPUTS + HELD_NODES)
        result = Result(time, waves)
    else:
        result = power_up(settings, "held", [HELD_LEVEL] * HELD_CYCLES, HELD_NODES)
    decisions = []
    for cycle in range(HELD_CYCLES):
        try:
            decisions.append(bit(result.value("therm13", edge(cycle) + SAMPLE_DELAY), vdd))
        except InvalidLevel:
            decisions.append(None)
    sides = regenerated(result.time, result.waves[f"{SLICE}.outl"], result.waves[f"{SLICE}.outr"], vdd,
                        HELD_CYCLES)
    full = [cycle for cycle, side in enumerate(sides) if side is not None]
    if plot:
        draw(result, HELD_NODES, corner, plot, full[0] if full else HELD_CYCLES // 2)
    return {"corner": corner, "ones": decisions.count(1), "undecided": decisions.count(None),
            "first_zero": decisions.index(0) if 0 in decisions else None, "cycles": HELD_CYCLES,
            "first_full": full[0] if full else None, "full": len(full), "full_ones": sides.count("l"),
            "vb": result.value(VB, edge(HELD_CYCLES - 1))}


def draw(result, nodes, corner, path, middle):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    windows = [(0, 5), (middle - 1, middle + 2), (HELD_CYCLES - 3, HELD_CYCLES)]
    figure, axes = pyplot.subplots(1, 3, figsize=(8, 2.6), sharey=True)
    for axis, (first, last) in zip(axes, windows):
        window = (result.time >= edge(first)) & (result.time <= edge(last))
        for node, style in zip(nodes[:4], ("C0-", "C1-", "C0--", "C1--")):
            axis.plot(1e9 * result.time[window], result.waves[node][window], style, linewidth=0.8,
                      label=node.split(".")[-1])
        axis.set_xlabel("time (ns)", fontsize=7)
        axis.set_title(f"cycles {first} to {last - 1}", fontsize=7)
        axis.tick_params(labelsize=6)
    axes[0].set_ylabel("V", fontsize=7)
    axes[0].legend(fontsize=6, loc="center right")
    figure.suptitle(f"comparator 1, rail - set held at +{1e3 * HELD_LEVEL:.0f} mV from the supply rising, "
                    f"{corner}, schematic", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        raise StartUpError("no git commit to name")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(runs, leads, helds, command, stamp):
    lines = ["# Start-up", "",
             f"Written by `{command}` at commit {stamp}, on the schematic of the whole quantizer "
             f"(aladroop/start_up.py), where a run below names no run of its own. The supply rises from 0 "
             f"to vdd in {1e9 * RAMP:.0f} ns with the clock "
             "running, and rail - set steps one code a cycle through mid-code levels of the fine range, up "
             "from code 0 to 15 and back. A code is within its limits where it is the code of its level, "
             "which lies 12 mV from the nearest threshold.", "",
             "| corner | start-up (ns) | start-up (cycles) | wrong codes | vb at the end (mV) | vb within 1 mV from (ns) |",
             "|---|---|---|---|---|---|"]
    for found in runs:
        if found["vb_from"] is None:
            vb_from = f"not by the end, still moving {1e3 * found['vb_rate']:+.2f} mV a cycle"
        else:
            vb_from = f"{1e9 * edge(found['vb_from']):.1f}"
        if found["first"] is None:
            start = f"not within {found['cycles']} cycles"
            cycles = "none"
        else:
            start = f"{1e9 * edge(found['first']):.1f}"
            cycles = str(found["first"])
        lines.append(f"| {found['corner']} | {start} | {cycles} | {found['wrong']} of {found['cycles']} | "
                     f"{1e3 * found['vb']:.1f} | {vb_from} |")
    if leads:
        lines += ["", "## Settled start", "",
                  "Every bench starts vb at its clocked level, found from the operating point by secant steps "
                  f"over {settle.TRIALS} short runs (aladroop/settle.py), and then runs a lead of "
                  f"{settle.LEAD} cycles that it does not judge. The lead covers the cycles that comparator 1's "
                  f"reset nodes take from that start to come within 1 mV of their clocked levels, at "
                  f"rail - set = +{1e3 * HELD_LEVEL:.0f} mV.", "",
                  "| corner | vb step from the operating point (mV) | vb after the lead (mV) | " + " | ".join(
                      f"{node} settled from cycle" for node in LEAD_NODES) + " |",
                  "|---|---|---|" + "---|" * len(LEAD_NODES)]
        for found in leads:
            lines.append(f"| {found['corner']} | {1e3 * found['step']:+.2f} | {1e3 * found['level']:.1f} | " +
                         " | ".join(str(found["settled"][node]) for node in LEAD_NODES) + " |")
    for found in helds:
        first = "never" if found["first_zero"] is None else f"from cycle {found['first_zero']}"
        full = "in no cycle" if found["first_full"] is None else f"from cycle {found['first_full']} on"
        run = f" Run: `{found['command']}` at commit {found['commit']}." if "command" in found else ""
        if "simulated" in found:
            run = (f" Simulated by {found['simulated']}, and its waves read again by `{found['command']}` at "
                   f"commit {found['commit']}.")
        lines += ["", f"## Comparator 1 at +{1e3 * HELD_LEVEL:.0f} mV, {found['corner']}", "",
                  f"With rail - set held at +{1e3 * HELD_LEVEL:.0f} mV, below comparator 1's threshold, from the "
                  f"supply rising, therm13 read 1 in {found['ones']} and was undecided in {found['undecided']} "
                  f"of {found['cycles']} cycles, and read 0 {first}. Comparator 1's outputs lay more than vdd/2 "
                  f"apart at 0.9 of the high phase {full}, in {found['full']} cycles, {found['full_ones']} of "
                  f"them for a 1. vb was {1e3 * found['vb']:.1f} mV at the last "
                  f"edge.{run} The plot shows the first cycles, the first ones whose outputs part so far, "
                  "and the last.", "",
                  f"![comparator 1 from a cold start at {found['corner']}](start_up_{found['corner']}.png)"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", choices=kit.CORNERS, default=["tt", "fast_hot"])
    parser.add_argument("--cycles", type=int, default=240)
    parser.add_argument("--held", nargs="*", choices=kit.CORNERS, default=["fast_hot"])
    parser.add_argument("--lead", nargs="*", choices=kit.CORNERS, default=["tt", "fast_hot"])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", default="build/start_up")
    parser.add_argument("--out", default="doc/curves/start_up.md")
    parser.add_argument("--from-results", action="store_true", help="write the page from the last results")
    parser.add_argument("--merge", action="store_true", help="replace only these runs in the last results")
    parser.add_argument("--reread", action="store_true", help="held runs read the waves of the last run")
    args = parser.parse_args()
    out = Path(args.out)
    stamp = commit()
    command = "python3 -m aladroop.start_up " + " ".join(sys.argv[1:])
    results = Path(args.folder) / "results.json"

    if args.from_results:
        saved = json.loads(results.read_text())
    else:
        tasks = [("start_up", corner) for corner in args.corners] + [("held", corner) for corner in args.held]
        tasks += [("lead", corner) for corner in args.lead]

        def one(task):
            kind, corner = task
            try:
                if kind == "lead":
                    return kind, lead(corner, args.folder)
                if kind == "held":
                    return kind, held(corner, args.folder, out.parent / f"start_up_{corner}.png", args.reread)
                return kind, start_up(corner, args.cycles, args.folder)
            except (SimulationError, StartUpError, InvalidLevel) as error:
                return "failed", {"corner": corner, "kind": kind, "error": str(error)}

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(one, tasks))
        if args.merge:
            saved = json.loads(results.read_text())
            keep = {(kind, value.get("corner")) for kind, value in done}
            if args.reread:
                for kind, value in saved["done"]:
                    if kind == "held" and (kind, value.get("corner")) in keep:
                        simulated = value.get("simulated") or f"`{value.get('command')}` at commit {value.get('commit')}"
                        for each, new in done:
                            if each == "held" and new["corner"] == value["corner"]:
                                new["simulated"] = simulated
            saved["done"] = [each for each in saved["done"] if (each[0], each[1].get("corner")) not in keep]
            for kind, value in done:
                value.update({"command": command.strip(), "commit": stamp})
            saved["done"] += done
        else:
            saved = {"command": command.strip(), "commit": stamp, "done": done}
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        results.write_text(json.dumps(saved, indent=1))

    found = {kind: [value for each, value in saved["done"] if each == kind]
             for kind in ("start_up", "lead", "held", "failed")}
    text = report(found["start_up"], found["lead"], found["held"], saved["command"].strip(), saved["commit"])
    for failure in found["failed"]:
        text += f"\nThe {failure['kind']} run at {failure['corner']} failed: {failure['error']}\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    if found["failed"]:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StartUpError, settle.SettleError, InvalidLevel) as error:
        sys.exit(f"start_up: {error}")
