"""Threshold of comparator 1 alone, bisected from above and from below in one transient."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .levels import InvalidLevel
from .quantizer import corner
from .search import BracketError
from .slice import HALF_WIDTH, ROUNDS, ideal, measure, own_settings, resolution, snapshot
from .slice_decision import find_start
from .spice import SimulationError


def main():
    # the row runs the defaults; a wider or moved bracket is for design runs only
    parser = argparse.ArgumentParser()
    parser.add_argument("--center-mv", type=float, default=1e3 * ideal())
    parser.add_argument("--half-width-mv", type=float, default=1e3 * HALF_WIDTH)
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    parser.add_argument("--sweep", metavar="CORNER", help="run the samples here, outside signoff")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--commit", help="with --sweep, read the cells from this commit instead of cells/")
    args = parser.parse_args()
    center, half_width = args.center_mv / 1e3, args.half_width_mv / 1e3
    if args.sweep:
        return sweep(args.sweep, args.samples, center, half_width, args.rounds, args.jobs, args.commit)

    settings = corner()
    sample = os.environ.get("SIGNOFF_SEED", "nominal")
    label = f"sample {sample} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    settings["slice_vb_step"], settings["slice_vb_lead"] = find_start(settings, center)
    found = measure(settings, "offset", label=label, center=center, half_width=half_width, rounds=args.rounds)
    print(f"{label}: from above {1e3 * found.above:+.3f} mV, from below {1e3 * found.below:+.3f} mV, "
          f"bracket {1e3 * center:+.1f} ± {1e3 * half_width:.1f} mV in {args.rounds} rounds "
          f"({1e3 * resolution(args.rounds, half_width):.3f} mV)", file=sys.stderr)
    print(f"threshold_mv = {1e3 * found.threshold:.3f}")


def sweep(name, samples, center, half_width, rounds, jobs, commit=None):
    folder = Path("build") / "h3" / "offset" / name
    stamp = snapshot(folder, commit)

    def one(seed):
        settings = own_settings(folder / f"sample_{seed}", name, seed=seed)
        try:
            return measure(settings, "offset", label=f"sample {seed} at {name}", center=center,
                           half_width=half_width, rounds=rounds).threshold, None
        except BracketError as error:
            return None, str(error)
        except InvalidLevel as error:
            return None, f"sample {seed} at {name}: q undecided at a read, {error}"

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, range(1, samples + 1)))
    inside = np.array([value for value, _ in results if value is not None])
    for seed, (value, error) in enumerate(results, 1):
        print(f"sample {seed}: " + (f"{1e3 * value:+.3f} mV" if error is None else error), file=sys.stderr)
    undecided = sum(1 for _, error in results if error and "undecided" in error)
    print(f"{name}: {len(inside)} of {samples} inside {1e3 * (center - half_width):+.1f} to "
          f"{1e3 * (center + half_width):+.1f} mV ({1e3 * resolution(rounds, half_width):.3f} mV resolution, "
          f"cells sha256 {stamp}), {undecided} undecided at a read")
    if len(inside) > 1:
        print(f"{name}: mean {1e3 * inside.mean():+.2f} mV, sigma {1e3 * inside.std(ddof=1):.2f} mV, "
              f"range {1e3 * inside.min():+.2f} to {1e3 * inside.max():+.2f} mV")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel, ValueError) as error:
        sys.exit(f"offset: {error}")
