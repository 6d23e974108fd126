"""Datasheet plots (ramp transfer and threshold error), drawn from the benches of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .ramp_post import FIRST_EDGE, PERIOD  # noqa: E402

LINE = re.compile(r"comparator\s+(\d+): ideal\s+([-+\d.]+) mV, from above\s+([-+\d.]+), from below\s+([-+\d.]+)")
RANGES = ["fine", "coarse"]
ALL_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]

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
    # the first two cycles follow power-up, not the input
    for corner, style in zip(ALL_CORNERS, ["-", ":", "-.", "--"]):
        codes = read_codes(spec / "ramp" / corner / "post.log")[2:]
        axis.step([ramp_input_mv(cycle + 2) for cycle in range(len(codes))], codes, style, where="post",
                  label=corner)
    ideal = [-168 + 24 * k for k in range(15)]
    axis.step([-200] + ideal + [200], list(range(16)) + [15], where="post", color="grey", linewidth=0.8,
              label="ideal thresholds")
    axis.set_xlabel("rail - set at the clock edge (mV)")
    axis.set_ylabel("code")
    axis.set_title(f"ramp, fine range, 400 MS/s, schematic, {label}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"wrote {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="what run made the folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec = Path(args.run)
    transfer(spec, args.label, Path(args.out) / "ramp.png")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, span in zip(axes, RANGES):
        drawn = 0
        for corner, colour in zip(ALL_CORNERS, ["tab:blue", "tab:green", "tab:orange", "tab:red"]):
            # a corner whose search stopped on a bracket end has no thresholds to draw
            try:
                rows = read(spec / f"thresholds_{span}" / corner / "command.log")
            except SystemExit as missing:
                print(f"{span} range, {corner} left out: {missing}", file=sys.stderr)
                continue
            drawn += 1
            index = [row[0] for row in rows]
            axis.plot(index, [row[2] - row[1] for row in rows], "v-", color=colour, label=f"{corner}, from above")
            axis.plot(index, [row[3] - row[1] for row in rows], "^--", color=colour, label=f"{corner}, from below")
        if not drawn:
            raise SystemExit(f"no corner of the {span} range has thresholds")
        for limit in (-6, 6):
            axis.axhline(limit, color="grey", linewidth=0.8)
        axis.set_title(f"{span} range")
        axis.set_xlabel("comparator")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold error (mV)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"schematic, {args.label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(args.out) / "thresholds.png", dpi=80)
    print(f"wrote {Path(args.out) / 'thresholds.png'}", file=sys.stderr)


if __name__ == "__main__":
    main()
