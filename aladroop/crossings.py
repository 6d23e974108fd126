"""Shortest bench of each block at the corner crossings that the specification's ranges allow."""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from .levels import InvalidLevel
from .search import BracketError
from . import slice as bench_cells
from .slice import measure, own_settings
from .spice import SimulationError, parse_measures, scan_log

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "h3" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
ALL_CELLS = (["aladroop_core", "aladroop_srlatch", "aladroop_clkbuf", "aladroop_refsel", "aladroop_bias"]
             + [f"aladroop_slice_{n:02d}" for n in range(15)])

# name: mos, passives, vdd, temp, what it crosses
CROSSINGS = {
    "ff_1v08_105c": ("ff", "bcs", 1.08, 105, "fast devices at low supply and hot"),
    "ss_1v32_0c": ("ss", "wcs", 1.32, 0, "slow devices at high supply and cold"),
    "tt_passives_wcs_mos_ff": ("ff", "wcs", 1.2, 27, "worst-case passives with fast devices"),
    "tt_passives_bcs_mos_ss": ("ss", "bcs", 1.2, 27, "best-case passives with slow devices"),
}

# block, bench, how it runs, the figures it prints
BENCHES = [
    ("slice", "offset threshold, nominal sample", "slice", ["threshold_mv"]),
    ("slice", "python3 -m aladroop.slice_decision", "command", ["time_ns"]),
    ("clock buffer and bias", "benches/bias.sp", "deck", ["vb_settle_ns", "vb_mv"]),
    ("whole quantizer", "python3 -m aladroop.toggle", "command", ["cycles"]),
]


def header_text(crossing):
    mos, passives, vdd, temp, _ = CROSSINGS[crossing]
    return f"* crossing {crossing}\n" + kit.header(mos, passives, temp) + f".param vdd={vdd}\n", vdd


def prepare(crossing, bench, cells):
    """Run folder with the kit's .spiceinit, the header and the cells that the bench does not include itself."""
    folder = FOLDER / crossing / re.sub(r"\W+", "_", bench).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    header, vdd = header_text(crossing)
    (folder / "header.sp").write_text(header)
    (folder / "netlist.sp").write_text("\n".join((bench_cells.CELLS / f"{cell}.sp").read_text() for cell in cells))
    return folder, vdd


def run_deck(crossing, bench):
    deck = (ROOT / bench).read_text()
    included = set(re.findall(r"^\.include \$ROOT/cells/(\w+)\.sp", deck, flags=re.M))
    folder, vdd = prepare(crossing, bench, [cell for cell in ALL_CELLS if cell not in included])

    # the deck's models and cells come from the run folder, as signoff supplies them
    title, _, body = deck.partition("\n")
    body = body.replace("$ROOT/cells/", f"{bench_cells.CELLS}/").replace("$ROOT", str(ROOT))
    text = f"{title}\n.include {folder / 'header.sp'}\n.include {folder / 'netlist.sp'}\n{body}"
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, timeout=3600)
    log = (folder / "run.log").read_text(errors="replace")
    errors, _ = scan_log(log)
    if process.returncode or errors:
        raise SimulationError(f"ngspice exited with {process.returncode}: " + "; ".join(errors[:3]))
    return parse_measures(log), folder


def run_command(crossing, bench):
    folder, vdd = prepare(crossing, bench, ALL_CELLS)
    mos, passives, _, temp, _ = CROSSINGS[crossing]
    env = os.environ | {
        "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": mos, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_HEADER": str(folder / "header.sp"), "SIGNOFF_NETLIST": str(folder / "netlist.sp"),
        "SIGNOFF_DIR": str(folder),
    }
    process = subprocess.run(bench.split(), cwd=ROOT, env=env, capture_output=True, text=True, timeout=7200)
    (folder / "command.log").write_text(process.stdout + process.stderr)
    if process.returncode:
        raise SimulationError((process.stderr.strip().splitlines() or ["no message"])[-1])
    return parse_measures(process.stdout), folder


def run_slice(crossing):
    header = header_text(crossing)
    settings = own_settings(FOLDER / crossing / "offset", crossing, header=header)
    found = measure(settings, "offset", label=f"nominal sample at {crossing}")
    return {"threshold_mv": 1e3 * found.threshold}, settings["folder"]


def one(job):
    crossing, (block, bench, kind, figures) = job
    try:
        if kind == "slice":
            values, folder = run_slice(crossing)
        elif kind == "deck":
            values, folder = run_deck(crossing, bench)
        else:
            values, folder = run_command(crossing, bench)
        found = ", ".join(f"{name} = {values[name]:.4g}" for name in figures if name in values)
        missing = [name for name in figures if name not in values]
        if missing:
            return "failed", f"no {', '.join(missing)} printed ({folder.relative_to(ROOT)}){'; ' + found if found else ''}"
        return "ran", found
    except (SimulationError, BracketError, InvalidLevel, ValueError, subprocess.TimeoutExpired) as error:
        return "failed", str(error).splitlines()[0]


def netlist_stamp(digest):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT, capture_output=True, text=True)
    state = "with uncommitted changes in cells/" if changed.stdout.strip() else "as committed"
    return f"commit {commit.stdout.strip() or 'unknown'} {state}, cells sha256 {digest}"


def record(results, jobs, digest):
    lines = [
        "# Corner crossings",
        "",
        "The shortest bench of each block was run once at the crossings of process, supply, "
        "temperature and passives that the specification's ranges allow and that CI does not run. "
        "The schematic was simulated. `make crossings` writes this file, and a block that fails "
        "here is listed, not mended.",
        "",
        "| crossing | models | supply | temperature |",
        "|---|---|---|---|",
    ]
    for name, (mos, passives, vdd, temp, about) in CROSSINGS.items():
        lines.append(f"| {name} ({about}) | mos_{mos}, res and cap {passives} | {vdd} V | {temp} C |")
    lines += ["", f"Run on {datetime.date.today().isoformat()}, netlist {netlist_stamp(digest)}.", "",
              "| crossing | block | bench | result | figures or failure |", "|---|---|---|---|---|"]
    for (crossing, (block, bench, _, _)), (status, text) in zip(jobs, results):
        lines.append(f"| {crossing} | {block} | {bench} | {status} | {text.replace('|', '/')} |")
    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    args = parser.parse_args()

    digest = bench_cells.snapshot(FOLDER)
    jobs = [(crossing, bench) for crossing in args.crossings for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))
    for (crossing, (block, bench, _, _)), (status, text) in zip(jobs, results):
        print(f"{crossing}: {block}, {bench}: {status}: {text}")
    record(results, jobs, digest)
    if any(status != "ran" for status, _ in results):
        sys.exit("crossings: some benches failed, see doc/crossings.md")


if __name__ == "__main__":
    main()
