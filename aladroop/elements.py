"""DC balance of comparator 1's banks for candidate element sizes, element mismatch alone."""

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit
from .quantizer import SPAN, VSET
from .spice import SimulationError, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "h3" / "elements"
SIZES = [("0.3u", "2.3u"), ("0.6u", "2u"), ("0.75u", "1.5u"), ("0.5u", "3u")]
DRAIN = [0.15, 0.25]
CORNERS = ["tt", "slow_cold"]
SEEDS = range(1, 31)
COMPARATOR = 1
SWEEP = (-0.060, 0.060, 0.0005)
ELEMENT_LINE = re.compile(r"^(x\w+)\s+(bankl|bankr)\s+(\w+)\s+tail\s+vss\s+sg13_lv_nmos\s+w=\S+\s+l=\S+\s*$")


def make_slices():
    spec = importlib.util.spec_from_file_location("make_slices", ROOT / "cells" / "make_slices.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wiring(text):
    """(instance, side, gate net) of every triode element in a slice's netlist."""
    elements = []
    for line in text.splitlines():
        match = ELEMENT_LINE.match(line.strip())
        if match:
            elements.append(match.groups())
    if not elements:
        raise ValueError("no triode element found in the slice netlist")
    for name, side, gate in elements:
        if gate not in ("rail", "set", "setref", "refp", "refn"):
            raise ValueError(f"{name}: gate on {gate!r}, not a bank line")
    sides = [side for _, side, _ in elements]
    if sides.count("bankl") != sides.count("bankr"):
        raise ValueError(f"{sides.count('bankl')} elements on the left, {sides.count('bankr')} on the right")
    return elements


def deck(elements, sizes, drains, header, span):
    threshold = (14 - 2 * COMPARATOR) / 14 * span
    start, stop, step = (threshold + SWEEP[0], threshold + SWEEP[1], SWEEP[2])
    lines = ["aladroop element balance of comparator 1", header.rstrip(), ".option num_threads=1", "",
             f"vrail rail 0 {VSET + threshold}", f"vset set 0 {VSET}", f"vsetref setref 0 {VSET}",
             f"vrefp refp 0 {VSET + span}", f"vrefn refn 0 {VSET - span}", f"vdrain drain 0 {drains[0]}"]
    probes = []
    for index, (width, length) in enumerate(sizes):
        lines += ["", f"* element {width}/{length}"]
        for side in ("bankl", "bankr"):
            lines.append(f"v{side}{index} drain {side}{index} 0")
            probes.append(f"i(v{side}{index})")
        for name, side, gate in elements:
            lines.append(f"{name}_{index} {side}{index} {gate} 0 0 sg13_lv_nmos w={width} l={length}")
    lines += ["", ".control", "set num_threads=1"]
    for k, drain in enumerate(drains):
        lines += [f"alter vdrain dc = {drain}",
                  f"dc vrail {VSET + start:.6f} {VSET + stop:.6f} {step:.6f}",
                  f"wrdata {{NAME}}_{k}.dat {' '.join(probes)}"]
    lines += [f"wrdata {{NAME}}.dat {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines), probes, (start, stop, step)


def balance(levels, left, right):
    """Rail level at which both banks carry the same current, by linear interpolation."""
    difference = np.asarray(left) - np.asarray(right)
    change = np.nonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))[0]
    if len(change) != 1:
        raise SimulationError(f"{len(change)} balance points in {1e3 * levels[0]:.1f} to {1e3 * levels[-1]:.1f} mV")
    i = change[0]
    return levels[i] - difference[i] * (levels[i + 1] - levels[i]) / (difference[i + 1] - difference[i])


def solve(corner, seed, elements, folder):
    header, _ = kit.corner_header(corner, seed)
    text, probes, (start, stop, step) = deck(elements, SIZES, DRAIN, header, SPAN["fine"])
    name = f"{corner}_seed{seed}"
    text = text.replace("{NAME}", name)
    count = int(round((stop - start) / step)) + 1
    folder = Path(folder)
    for k in range(len(DRAIN)):
        (folder / f"{name}_{k}.dat").unlink(missing_ok=True)
    run(text, folder, name, VSET + stop - step / 2, probes)
    levels = start + step * np.arange(count)
    found = {}
    for k, drain in enumerate(DRAIN):
        sweep, columns = read_wrdata(folder / f"{name}_{k}.dat", probes)
        if len(sweep) != count or abs(sweep[0] - VSET - start) > step / 10:
            raise SimulationError(f"{name}: {len(sweep)} points from {sweep[0]:.4f} V, expected {count}")
        for index, size in enumerate(SIZES):
            # the ammeters carry the bank current from the drain source into the bank
            left, right = columns[f"i(vbankl{index})"], columns[f"i(vbankr{index})"]
            try:
                level = balance(levels, left, right)
            except SimulationError as error:
                raise SimulationError(f"{name}, {size[0]}/{size[1]} at Vs {drain} V: {error}") from None
            found[size, drain] = (level, float(np.interp(level, levels, left)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args()

    elements = wiring(make_slices().slice_text(COMPARATOR))
    kit.spiceinit(args.folder)
    ideal = (14 - 2 * COMPARATOR) / 14 * SPAN["fine"]
    jobs = [(corner, seed) for corner in args.corners for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: solve(*job, elements, args.folder), jobs))

    print("| element | corner | Vs (V) | sigma (mV) | mean - ideal (mV) | bank current, one side (uA) |")
    print("|---|---|---|---|---|---|")
    for size in SIZES:
        for corner in args.corners:
            for drain in DRAIN:
                found = [result[size, drain] for (c, _), result in zip(jobs, results) if c == corner]
                levels = np.array([level for level, _ in found])
                current = np.mean([current for _, current in found])
                print(f"| {size[0]}/{size[1]} | {corner} | {drain:.2f} | {1e3 * np.std(levels, ddof=1):.2f} | "
                      f"{1e3 * (np.mean(levels) - ideal):+.2f} | {1e6 * current:.0f} |")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"elements: {error}")
