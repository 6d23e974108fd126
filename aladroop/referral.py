"""Input referral of one device's threshold in comparator 1, one device stepped at a time."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from .levels import InvalidLevel
from .search import BracketError
from . import slice as bench
from .slice import COMPARATOR, ideal, measure, own_settings, subckts
from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "h3" / "referral"
STEP = 0.010
ROUNDS = 12
HALF_WIDTH = 0.200
SLICE = f"aladroop_slice_{COMPARATOR:02d}"

# role: cell, the stepped instance and the instances of its kind in one comparator
ROLES = {
    "latch NMOS": ("aladroop_core", "xm4l", ["xm4l", "xm4r"]),
    "latch PMOS": ("aladroop_core", "xm5l", ["xm5l", "xm5r"]),
    "cascode": ("aladroop_core", "xm3l", ["xm3l", "xm3r"]),
    "reset switch": ("aladroop_core", "xm6", ["xm6"]),
    "equalizer below the latch": ("aladroop_core", "xmeq", ["xmeq"]),
    "output equalizer": ("aladroop_core", "xmeo", ["xmeo"]),
    "precharge PMOS": ("aladroop_core", "xmpl", ["xmpl", "xmpr"]),
    "output inverter NMOS": ("aladroop_srlatch", "xmsn", ["xmsn", "xmrn"]),
}


def pelgrom():
    """Threshold sigma per um of the kit's lv devices, read off its mismatch library."""
    text = (kit.MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ValueError(f"no delvto mismatch figure for sg13g2_lv_{kind} in the kit")
        found[kind] = float(match.group(1))
    return found


def size(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"size {value!r} is not in um")
    return float(match.group(1))


def devices(cells_text):
    """(role, cell, instance, model, area in um2, count) of every stepped device."""
    cells = subckts(cells_text)
    found = []
    for role, (cell, instance, group) in ROLES.items():
        body = {words[0]: words for words in cells[cell][1]}
        if instance not in body:
            continue
        missing = [name for name in group if name not in body]
        if missing:
            raise ValueError(f"{cell} has {instance} but not {missing}")
        found.append((role, cell, instance, *shape(body[instance]), len(group)))

    # one element of each group, named by side and gate line
    groups = {}
    for words in cells[SLICE][1]:
        if len(words) > 5 and words[5].startswith("sg13_lv_nmos") and words[1] in ("bankl", "bankr"):
            key = (words[1], words[2])
            groups.setdefault(key, []).append(words)
    if not groups:
        raise ValueError(f"no element found in {SLICE}")
    for (side, gate), members in sorted(groups.items()):
        role = f"element, {'left' if side == 'bankl' else 'right'} on {gate}"
        found.append((role, SLICE, members[0][0], *shape(members[0]), len(members)))
    return found


def shape(words):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    model = words[5]
    if not model.startswith("sg13_lv_"):
        raise ValueError(f"{words[0]} is a {model}, not an lv MOS")
    return model, size(params["w"]) * size(params["l"])


def stepped(cell, instance, model, step):
    """Netlist edit that puts a DC source in series with one device's gate."""
    # a positive step raises the threshold magnitude, so an nmos gate is lowered and a pmos gate raised
    value = step if "nmos" in model else -step

    def edit(text):
        lines = text.splitlines()
        inside = False
        done = 0
        for index, line in enumerate(lines):
            words = line.split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0] == instance:
                gate = words[2]
                words[2] = f"{instance}_stepped"
                lines[index] = " ".join(words) + f"\nv{instance}_step {gate} {instance}_stepped {value}"
                done += 1
        if done != 1:
            raise ValueError(f"{instance} found {done} times in {cell}")
        return "\n".join(lines) + "\n"
    return edit


def threshold(corner, tag, edit, center, half_width, folder, rounds=ROUNDS):
    settings = own_settings(Path(folder) / corner / tag, corner, edit=edit)
    found = measure(settings, "referral", rounds=rounds, center=center, half_width=half_width,
                    label=f"{tag} at {corner}")
    return found.threshold


def stepped_threshold(job, nominal, folder):
    """Threshold with one device stepped, or the reason there is none."""
    corner, (role, cell, instance, model, area, count) = job
    try:
        return threshold(corner, instance, stepped(cell, instance, model, STEP), nominal[corner], HALF_WIDTH, folder)
    except BracketError as error:
        return f"outside the bracket: {error}"
    except InvalidLevel as error:
        # near the threshold a slow corner can leave q between levels at the read, and the
        # row says so instead of ending the whole table
        return f"undecided at a read: {error}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold"], choices=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--commit", help="read the cells from this commit instead of cells/")
    args = parser.parse_args()

    stamp = bench.snapshot(args.folder, args.commit)
    cells = "\n".join((bench.CELLS / f"{name}.sp").read_text()
                       for name in ("aladroop_core", "aladroop_srlatch", SLICE))
    stepped_devices = devices(cells)
    sigma = pelgrom()

    # nominal first, then each device about it
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        nominal = dict(zip(args.corners, pool.map(
            lambda corner: threshold(corner, "nominal", None, ideal(), HALF_WIDTH, args.folder), args.corners)))
        jobs = [(corner, device) for corner in args.corners for device in stepped_devices]
        moved = list(pool.map(lambda job: stepped_threshold(job, nominal, args.folder), jobs))

    print(f"resolution {1e3 * 2 * HALF_WIDTH / 2 ** ROUNDS:.3f} mV, step {1e3 * STEP:.0f} mV, schematic, "
          f"cells sha256 {stamp}", file=sys.stderr)
    print("| corner | device | instance | count | referral | sigma of one device (mV) | predicted share (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        total = 0.0
        for (c, device), value in zip(jobs, moved):
            if c != corner:
                continue
            role, _, instance, model, area, count = device
            one = sigma["nmos" if "nmos" in model else "pmos"] / math.sqrt(area)
            if isinstance(value, str):
                print(f"| {corner} | {role} | {instance} | {count} | {value.split(':')[0]} | {1e3 * one:.2f} | |")
                print(value, file=sys.stderr)
                total = math.nan
                continue
            referral = (value - nominal[corner]) / STEP
            share = abs(referral) * one * math.sqrt(count)
            total += share ** 2
            print(f"| {corner} | {role} | {instance} | {count} | {referral:+.2f} | {1e3 * one:.2f} | {1e3 * share:.2f} |")
        print(f"| {corner} | nominal threshold {1e3 * nominal[corner]:+.2f} mV | | | | | "
              f"{1e3 * math.sqrt(total):.2f} (root sum) |")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BracketError, InvalidLevel, ValueError) as error:
        sys.exit(f"referral: {error}")
