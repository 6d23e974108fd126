"""Settling of vb and of comparator 1's element sources after a bench starts from the operating point."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import kit
from .levels import InvalidLevel
from .quantizer import PERIOD, ROOT, edge, simulate
from .spice import SimulationError
from .waves import crossing

VB = "xdut.vb"
CK = "xdut.ck"
TAIL = "xdut.xslice01.tail"
TOLERANCE = 1e-3
# vb is compared with its own value this many cycles on; the run must reach that cycle
LATER = 4
FINAL_CYCLES = 4
WHOLE_CELLS = [f"aladroop_slice_{n:02d}" for n in range(15)]
WHOLE_CELLS += ["aladroop_core", "aladroop_srlatch", "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]


class StartUpError(Exception):
    pass


def rising_edges(time, ck, vdd, cycles):
    """Where ck rises through vdd/2 in each of the given cycles."""
    time, ck = np.asarray(time, dtype=float), np.asarray(ck, dtype=float)
    if time.shape != ck.shape or time.size < 2 or not np.all(np.isfinite(ck)):
        raise StartUpError("ck is empty, uneven or not finite")
    found = []
    for cycle in cycles:
        rise = crossing(time, ck, vdd / 2, edge(cycle), edge(cycle) + PERIOD / 2, direction=1)
        if rise is None:
            raise StartUpError(f"cycle {cycle}: ck does not rise")
        found.append(float(rise))
    return found


def edge_values(time, wave, ck, vdd, cycles):
    """A wave at the rising ck edge of each cycle."""
    wave = np.asarray(wave, dtype=float)
    if wave.shape != np.shape(time) or not np.all(np.isfinite(wave)):
        raise StartUpError("the wave is empty, uneven or not finite")
    return [float(np.interp(t, time, wave)) for t in rising_edges(time, ck, vdd, cycles)]


def settling_time(times, values, tolerance=TOLERANCE, final=FINAL_CYCLES):
    """Time of the first sample from which every later one stays within tolerance of the mean
    of the last final samples, which must themselves lie within tolerance of each other."""
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(values) < final + 1 or not np.all(np.isfinite(values)):
        raise StartUpError(f"{len(values)} samples are too few to find a periodic state")
    last = values[-final:]
    if last.max() - last.min() > tolerance:
        raise StartUpError(f"the last {final} samples still span {1e3 * (last.max() - last.min()):.2f} mV")
    outside = np.flatnonzero(np.abs(values - last.mean()) > tolerance)
    first = 0 if not outside.size else outside[-1] + 1
    return float(times[first]), float(last.mean())


def check_settled(time, vb, ck, vdd, first, later=LATER, tolerance=TOLERANCE):
    """vb at the first judged cycle's edge against its value later cycles on; returns the drift."""
    before, after = edge_values(time, vb, ck, vdd, [first, first + later])
    drift = after - before
    if not abs(drift) <= tolerance:
        raise StartUpError(f"vb moves {1e3 * drift:+.2f} mV between cycles {first} and {first + later}, "
                           f"so the bench is not settled at its first judged cycle")
    return drift


def whole_settings(folder, corner):
    """Settings of a whole-quantizer run outside signoff, on the schematic."""
    folder = Path(folder).resolve()
    header, vdd = kit.corner_header(corner)
    kit.spiceinit(folder)
    (folder / "header.sp").write_text(header)
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in WHOLE_CELLS))
    return {"vdd": vdd, "header": str(folder / "header.sp"), "netlist": str(netlist), "folder": folder}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=kit.CORNERS, required=True)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--level-mv", type=float, default=114.0)
    args = parser.parse_args()
    settings = whole_settings(Path("build") / "start_up" / args.corner, args.corner)
    vdd = settings["vdd"]

    result, bits = simulate("start_up", [args.level_mv / 1e3] * args.cycles, "fine", settings,
                            extra_save=[VB, CK, TAIL])
    cycles = range(args.cycles)
    times = rising_edges(result.time, result.waves[CK], vdd, cycles)
    for name, node in (("vb", VB), ("tail", TAIL)):
        values = edge_values(result.time, result.waves[node], result.waves[CK], vdd, cycles)
        settled, level = settling_time(times, values)
        print(f"{args.corner}: {name} from {1e3 * values[0]:.2f} mV to {1e3 * level:.2f} mV, within "
              f"{1e3 * TOLERANCE:.0f} mV from {1e9 * settled:.1f} ns")
        print(f"{name} at each edge (mV): " + " ".join(f"{1e3 * v:.2f}" for v in values), file=sys.stderr)
    ones = [cycle for cycle in cycles if bits[cycle][13]]
    print(f"{args.corner}: comparator 1 decided 1 in {len(ones)} of {args.cycles} cycles at {args.level_mv:+.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StartUpError, InvalidLevel) as error:
        sys.exit(f"start_up: {error}")
