"""Datasheet plots, drawn from the benches of a sign-off run and from the recorded sweeps."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .datasheet import DatasheetError, sample_values, widest  # noqa: E402
from .ramp_post import FIRST_EDGE, PERIOD  # noqa: E402
from .settle import LEAD  # noqa: E402
from .sweeps import DECISION_COLUMNS, POWER_COLUMNS, SweepError, read_curve  # noqa: E402

LINE = re.compile(r"comparator\s+(\d+): ideal\s+([-+\d.]+) mV, from above\s+([-+\d.]+), from below\s+([-+\d.]+)")
RANGES = ["fine", "coarse"]
ALL_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
SAMPLES = 30
CURVES = Path("doc/curves")

# ramp of the ramp bench: -200 mV to +200 mV in 90 ns after a 5 ns lead
RAMP_START, RAMP_SPAN, RAMP_LEAD, RAMP_TIME = -200.0, 400.0, 5e-9, 90e-9


def read(log):
    rows = [LINE.match(line) for line in log.read_text().splitlines()]
    rows = [[float(value) for value in row.groups()] for row in rows if row]
    if len(rows) != 15:
        raise SystemExit(f"{log}: {len(rows)} comparator lines, expected 15")
    return rows


def ramp_input_mv(cycle):
    t = FIRST_EDGE + cycle * PERIOD
    return RAMP_START + RAMP_SPAN * min(max(t - RAMP_LEAD, 0.0), RAMP_TIME) / RAMP_TIME


def read_codes(log):
    for line in log.read_text().splitlines():
        if line.startswith("codes seen, cycle by cycle:"):
            return [int(code) for code in line.split(":", 1)[1].split()]
    raise SystemExit(f"{log}: no line of codes")


def transfer(spec, label, out):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    # the lead cycles follow the settled start, not the input
    for corner, style in zip(ALL_CORNERS, ["-", ":", "-.", "--"]):
        codes = read_codes(spec / "ramp" / corner / "post.log")[LEAD:]
        axis.step([ramp_input_mv(cycle + LEAD) for cycle in range(len(codes))], codes, style, where="post",
                  label=corner)
    ideal = [-168 + 24 * k for k in range(15)]
    axis.step([-200] + ideal + [200], list(range(16)) + [15], where="post", color="grey", linewidth=0.8,
              label="ideal thresholds")
    axis.set_xlabel("rail - set at the clock edge (mV)")
    axis.set_ylabel("code")
    axis.set_title(f"ramp, fine range, 400 MS/s, schematic with slice 01 extracted, {label}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"wrote {out}", file=sys.stderr)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"wrote {out}", file=sys.stderr)


def offset_histogram(spec, label, out):
    thresholds, outside = {}, {}
    for corner in ALL_CORNERS:
        values, failed = sample_values(spec / "offset", corner, SAMPLES, "threshold_mv", {"offset"})
        thresholds[corner], outside[corner] = values, len(failed)
    sigmas = {corner: np.std(values, ddof=1) for corner, values in thresholds.items() if len(values) > 1}
    corner = widest(sigmas)
    values = thresholds[corner]

    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axis.axvline(144, color="grey", linewidth=0.8, label="ideal +144 mV")
    axis.set_xlabel("threshold of comparator 1 (mV)")
    axis.set_ylabel("samples")
    note = f", {outside[corner]} outside the bracket" if outside[corner] else ""
    axis.set_title(f"{corner}: sigma {sigmas[corner]:.1f} mV over {len(values)} of {SAMPLES} samples{note}\n"
                   f"extracted slice 01, {label}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out)


def decision_curve(curves, out):
    rows = read_curve(curves / "decision_time.csv", DECISION_COLUMNS)
    stamp = made_by(curves / "decision_time.csv")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner, colour in zip(ALL_CORNERS, ["tab:blue", "tab:green", "tab:orange", "tab:red"]):
        timed = [row for row in rows if row["corner"] == corner and row["worse_ns"] is not None]
        missed = [row for row in rows if row["corner"] == corner and row["worse_ns"] is None]
        if not timed and not missed:
            continue
        axis.plot([row["overdrive_mv"] for row in timed], [row["rise_ns"] for row in timed], "^-", color=colour,
                  label=f"{corner}, q rising")
        axis.plot([row["overdrive_mv"] for row in timed], [row["fall_ns"] for row in timed], "v--", color=colour,
                  label=f"{corner}, q falling")
        if missed:
            axis.plot([row["overdrive_mv"] for row in missed], [0.55] * len(missed), "x", color=colour,
                      label=f"{corner}, wrong decision")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_ylim(0.5, None)
    axis.set_xlabel("overdrive about the slice's own threshold (mV)")
    axis.set_ylabel("clock edge to q (ns)")
    axis.set_title(f"slice 01 alone, extracted\n{stamp}", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    save(figure, out)


def power_curve(curves, out):
    rows = read_curve(curves / "power.csv", POWER_COLUMNS)
    stamp = made_by(curves / "power.csv")
    powered = [row for row in rows if row["power_mw"] is not None]
    if not powered:
        raise SystemExit(f"{curves / 'power.csv'}: no supply gave a power")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot([row["vdd_v"] for row in powered], [row["power_mw"] for row in powered], "o-", label="tt, 27 C")
    axis.axhline(3.6, color="grey", linewidth=0.8, label="limit, tt at 1.2 V")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("power at 400 MS/s (mW)")
    axis.set_title(f"whole quantizer at tt, slice 01 extracted\n{stamp}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out)


def spectrum(spec, label, out):
    path = spec / "thresholds_fine" / "tt" / "model_spectrum.csv"
    if not path.is_file():
        print(f"model spectrum not drawn: {path} is not there yet", file=sys.stderr)
        return
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 8 or not np.all(np.isfinite(data["power_dbfs"])):
        raise SystemExit(f"{path}: too short or not finite")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(data["frequency_mhz"][1:], data["power_dbfs"][1:], linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"model, fine range, near-full-scale sine, tt, {label}", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out)


def made_by(path):
    first = Path(path).read_text().splitlines()[0]
    match = re.search(r"made by `([^`]+)` on \d{4}-\d\d-\d\d, commit (\w+)", first)
    if not match:
        raise SystemExit(f"{path}: the first line does not say what made it, when and on what commit")
    return f"{match.group(1)} on commit {match.group(2)}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="what run made the folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--curves", default=str(CURVES), help="the recorded sweeps")
    args = parser.parse_args()
    spec = Path(args.run)
    transfer(spec, args.label, Path(args.out) / "ramp.png")

    missing = []  # ranges with no threshold at any corner
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, span in zip(axes, RANGES):
        drawn = 0
        for corner, colour in zip(ALL_CORNERS, ["tab:blue", "tab:green", "tab:orange", "tab:red"]):
            # a corner whose search stopped on a bracket end has no thresholds to draw
            try:
                rows = read(spec / f"thresholds_{span}" / corner / "command.log")
            except SystemExit as why:
                print(f"{span} range, {corner} left out: {why}", file=sys.stderr)
                continue
            drawn += 1
            index = [row[0] for row in rows]
            axis.plot(index, [row[2] - row[1] for row in rows], "v-", color=colour, label=f"{corner}, from above")
            axis.plot(index, [row[3] - row[1] for row in rows], "^--", color=colour, label=f"{corner}, from below")
        if not drawn:
            missing.append(f"no corner of the {span} range has thresholds")
        for limit in (-6, 6):
            axis.axhline(limit, color="grey", linewidth=0.8)
        axis.set_title(f"{span} range")
        axis.set_xlabel("comparator")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold error (mV)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"schematic with slice 01 extracted, {args.label}", fontsize=8)
    if missing:
        # the other curves are still drawn; the run still ends in failure below
        plt.close(figure)
        print("thresholds.png not drawn: " + "; ".join(missing), file=sys.stderr)
    else:
        save(figure, Path(args.out) / "thresholds.png")

    try:
        offset_histogram(spec, args.label, Path(args.out) / "offset.png")
        decision_curve(Path(args.curves), Path(args.out) / "decision.png")
        power_curve(Path(args.curves), Path(args.out) / "power.png")
    except (DatasheetError, SweepError) as error:
        raise SystemExit(f"plots: {error}") from None
    spectrum(spec, args.label, Path(args.out) / "spectrum.png")
    if missing:
        raise SystemExit("plots: " + "; ".join(missing))


if __name__ == "__main__":
    main()
