"""Datasheet sweeps run outside CI: decision time of slice 01 against overdrive, and power against supply."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from . import slice as bench_cells
from .crossings import netlist_stamp
from .levels import InvalidLevel
from .quantizer import SAMPLE_DELAY, edge, staircase
from .search import BracketError
from .slice import measure
from .slice_decision import DecisionError, delays, deck, expected, levels, netlist, worse
from .spice import SimulationError, parse_measures, run, scan_log

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "datasheet"
CURVES = ROOT / "doc" / "curves"
EXTRACTED = FOLDER / "extract" / "netlists" / "aladroop_slice_01.spice"
OVERDRIVES_MV = [1, 3, 6, 12, 24, 48]
DECISION_CORNERS = ["tt", "slow_cold"]
SUPPLIES = [1.08, 1.2, 1.32]
TOP_CELLS = (["aladroop_core", "aladroop_srlatch", "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]
             + [f"aladroop_slice_{n:02d}" for n in range(15)])


class SweepError(Exception):
    pass


def extracted_slice(path):
    """The extracted netlist of slice 01, which must define that subcircuit exactly once."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: extract slice 01 first (make curves does)")
    text = path.read_text()
    found = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
    if [name.lower() for name in found].count("aladroop_slice_01") != 1:
        raise SweepError(f"{path} defines aladroop_slice_01 {found.count('aladroop_slice_01')} times, not once")
    return text


# decision time against overdrive

def decision_curve(corner, extracted, folder):
    folder = Path(folder).resolve()
    kit.spiceinit(folder)
    header, vdd = kit.corner_header(corner)
    (folder / "header.sp").write_text(header)
    settings = {"vdd": vdd, "header": str(folder / "header.sp"), "netlist": str(netlist(folder, extracted)),
                "folder": folder}

    rows = []
    try:
        threshold = measure(settings, "threshold", label=f"slice 01 at {corner}").threshold
    except (SimulationError, BracketError, InvalidLevel) as error:
        return [(corner, overdrive, "", "", "", "", short(error)) for overdrive in OVERDRIVES_MV]

    for overdrive in OVERDRIVES_MV:
        steps = levels(threshold, overdrive * 1e-3)
        bits = expected([(level, threshold) for level in steps])
        tstop = edge(len(steps) - 1) + SAMPLE_DELAY + 20e-12
        name = f"decision_{overdrive}mv"
        text = deck(settings["header"], settings["netlist"], vdd, staircase(steps), tstop, name)
        title = f"aladroop slice 01 alone, {overdrive} mV about its own threshold"
        text = title + "\n" + text.split("\n", 1)[1]
        try:
            result = run(text, folder, name, tstop, ["clk", "q"])
            found = delays(result.time, result.waves["clk"], result.waves["q"], vdd, bits)
            direction, worst = worse(found)
            rows.append((corner, overdrive, f"{1e3 * threshold:.2f}", f"{1e9 * max(found['rise']):.4f}",
                         f"{1e9 * max(found['fall']):.4f}", f"{1e9 * worst:.4f}", ""))
        except (SimulationError, DecisionError, InvalidLevel) as error:
            rows.append((corner, overdrive, f"{1e3 * threshold:.2f}", "", "", "", short(error)))
    return rows


def short(error):
    return str(error).strip().splitlines()[0].replace(",", ";")


# power against supply

def top_netlist(folder, extracted_text):
    """Every cell below the top level, slice 01 taken from its extracted netlist."""
    parts = []
    for cell in TOP_CELLS:
        if cell == "aladroop_slice_01":
            parts.append(extracted_text)
        else:
            parts.append((bench_cells.CELLS / f"{cell}.sp").read_text())
    path = Path(folder) / "netlist.sp"
    path.write_text("\n".join(parts))
    return path


def ramp_deck(deck_text, header, cells):
    """The ramp bench with its models and cells from the run folder, as signoff supplies them."""
    title, _, body = deck_text.partition("\n")
    if not title.startswith("aladroop ramp"):
        raise SweepError(f"the ramp bench begins with {title!r}, not its title line")
    body = body.replace("$ROOT/cells/", f"{bench_cells.CELLS}/").replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {cells}\n{body}"


def power_point(vdd, extracted_text):
    folder = (FOLDER / "power" / f"vdd_{vdd:.2f}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    process_name, passives, _, temp = kit.CORNERS["tt"]
    header = folder / "header.sp"
    header.write_text(kit.header(process_name, passives, temp) + f".param vdd={vdd}\n")
    cells = top_netlist(folder, extracted_text)
    (folder / "run.sp").write_text(ramp_deck((ROOT / "benches" / "ramp.sp").read_text(), header, cells))
    (folder / "ramp.dat").unlink(missing_ok=True)

    try:
        with open(folder / "run.log", "w") as log:
            simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, timeout=3600)
        errors, _ = scan_log((folder / "run.log").read_text(errors="replace"))
        if simulation.returncode or errors:
            return (f"{vdd:.2f}", "", "", f"ngspice exited with {simulation.returncode}; " + "; ".join(errors[:2]))
        env = os.environ | {"SIGNOFF_VDD": str(vdd), "SIGNOFF_DIR": str(folder)}
        post = subprocess.run([sys.executable, "-m", "aladroop.ramp_post"], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        return (f"{vdd:.2f}", "", "", short(error))
    (folder / "post.log").write_text(post.stdout + post.stderr)
    values = parse_measures(post.stdout)
    if post.returncode or "power_mw" not in values or "codes" not in values:
        message = (post.stderr.strip().splitlines() or ["no message"])[-1]
        return (f"{vdd:.2f}", "", "", short(message))
    return (f"{vdd:.2f}", f"{values['power_mw']:.4f}", f"{values['codes']:.0f}", "")


# records

def write_curve(path, command, stamp, minutes, columns, rows):
    lines = [f"# made by `{command}` on {datetime.date.today().isoformat()}, {stamp}",
             f"# {minutes:.1f} minutes on two cores; an empty figure has its failure in the last column",
             ",".join(columns)]
    lines += [",".join(str(value) for value in row) for row in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", file=sys.stderr)


def read_curve(path, columns):
    """Rows of a recorded sweep as dictionaries, numbers as floats and an empty figure as None.

    A row without a figure must carry its failure, and every other field must be a number.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing: run make curves-decision and make curves-power")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != columns:
        raise SweepError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise SweepError(f"{path}: {len(fields)} fields in {line!r}")
        row = dict(zip(columns, fields))
        for key in columns[1:-1]:
            if row[key] == "" and row["failure"]:
                row[key] = None
                continue
            try:
                row[key] = float(row[key])
            except ValueError:
                raise SweepError(f"{path}: {key} {row[key]!r} in {line!r} is not a number") from None
        rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


DECISION_COLUMNS = ["corner", "overdrive_mv", "threshold_mv", "rise_ns", "fall_ns", "worse_ns", "failure"]
POWER_COLUMNS = ["vdd_v", "power_mw", "codes", "failure"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["decision", "power"])
    parser.add_argument("--extracted", default=str(EXTRACTED), help="extracted netlist of slice 01")
    parser.add_argument("--out", default=str(CURVES))
    args = parser.parse_args()

    started = clock_time.monotonic()
    try:
        extracted_text = extracted_slice(args.extracted)
    except SweepError as error:
        sys.exit(f"sweeps: {error}")
    digest = bench_cells.snapshot(FOLDER / args.sweep)
    stamp = netlist_stamp(digest) + ", slice 01 extracted for capacitance"

    if args.sweep == "decision":
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(decision_curve, corner, args.extracted, FOLDER / "decision" / corner)
                    for corner in DECISION_CORNERS]
            rows = [row for job in jobs for row in job.result()]
        columns = DECISION_COLUMNS
        path = Path(args.out) / "decision_time.csv"
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            rows = list(pool.map(lambda vdd: power_point(vdd, extracted_text), SUPPLIES))
        columns = POWER_COLUMNS
        path = Path(args.out) / "power.csv"

    minutes = (clock_time.monotonic() - started) / 60
    write_curve(path, f"make curves-{args.sweep}", stamp, minutes, columns, rows)
    for row in rows:
        print(", ".join(map(str, row)))
    if any(row[-1] for row in rows):
        sys.exit(f"sweeps: some points failed, see {path}")


if __name__ == "__main__":
    main()
