import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK = "ihp-sg13g2"
TIMEOUT = 60


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temperature: float


CORNERS = [
    Corner("tt", "mos_tt", 1.2, 27),
    Corner("slow_cold", "mos_ss", 1.08, 0),
    Corner("slow_hot", "mos_ss", 1.08, 105),
    Corner("fast_hot", "mos_ff", 1.32, 105),
]

# gm/ID sweep
LENGTHS = [0.13, 0.2, 0.5]
VGS_POINTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
VGS_SWEEP = (0.25, 0.95, 0.005)

# triode element of the input banks
ELEMENT_WIDTH = 0.3
ELEMENT_LENGTH = 2.3
ELEMENT_VDS = [0.03, 0.1, 0.2, 0.3]
ELEMENT_VG = [0.73, 0.95, 1.17]
CURVATURE_VDS = 0.1
VG_STEP = 0.005
VG_SWEEP = (0.72, 1.18, VG_STEP)

# inverter chain
FANOUTS = [4, 15]
EDGE = 50e-12
RISE_START = 100e-12
HIGH_TIME = 950e-12
TSTOP = 2.2e-9

ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)


class TableError(Exception):
    pass


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def deck(corner):
    vdd = corner.vdd
    half = vdd / 2
    lines = [
        f"aladroop device tables, corner {corner.name}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".temp {corner.temperature:g}",
        ".option num_threads=1",
        "",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* gm/ID devices, pmos gate follows vdd - v(gn)",
        "vgs gn 0 0.6",
        "egp gp 0 vdd gn 1",
    ]
    for index, length in enumerate(LENGTHS):
        lines += [
            f"vdn{index} dn{index} 0 {half:g}",
            f"xmn{index} dn{index} gn 0 0 sg13_lv_nmos w=1u l={length:g}u",
            f"vdp{index} dp{index} 0 {half:g}",
            f"xmp{index} dp{index} gp vdd vdd sg13_lv_pmos w=1u l={length:g}u",
        ]

    lines += ["", "* triode element", "vge ge 0 0.95"]
    for index, vds in enumerate(ELEMENT_VDS):
        lines += [
            f"vde{index} de{index} 0 {vds:g}",
            f"xme{index} de{index} ge 0 0 sg13_lv_nmos "
            f"w={ELEMENT_WIDTH:g}u l={ELEMENT_LENGTH:g}u",
        ]

    lines += [
        "",
        "* inverters",
        ".subckt inverter a y vdd",
        "xn y a 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u",
        ".ends",
        f"vin in 0 pulse(0 {vdd:g} {RISE_START:g} {EDGE:g} {EDGE:g} {HIGH_TIME:g} 10n)",
    ]
    for fanout in FANOUTS:
        lines.append(f"xdut{fanout} in fo{fanout} vdd inverter")
        lines += [f"xload{fanout}_{copy} fo{fanout} nc{fanout}_{copy} vdd inverter"
                  for copy in range(fanout)]

    nmos = " ".join(f"i(vdn{index})" for index in range(len(LENGTHS)))
    pmos = " ".join(f"i(vdp{index})" for index in range(len(LENGTHS)))
    element = " ".join(f"i(vde{index})" for index in range(len(ELEMENT_VDS)))
    outputs = " ".join(f"v(fo{fanout})" for fanout in FANOUTS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "dc vgs {:g} {:g} {:g}".format(*VGS_SWEEP),
        f"wrdata gmid.dat {nmos} {pmos}",
        "dc vge {:g} {:g} {:g}".format(*VG_SWEEP),
        f"wrdata element.dat {element}",
        f"tran 1p {TSTOP:g} 0 1p",
        f"wrdata delay.dat v(in) {outputs}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, folder, environment):
    deck_path = folder / f"{corner.name}.sp"
    deck_path.write_text(deck(corner))
    try:
        process = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            timeout=TIMEOUT)
    except FileNotFoundError:
        raise TableError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise TableError(f"{corner.name}: ngspice took longer than {TIMEOUT} s")
    log = process.stdout.decode(errors="replace")
    (folder / f"{corner.name}.log").write_text(log)

    if process.returncode != 0:
        tail = "\n".join(log.splitlines()[-20:])
        raise TableError(f"{corner.name}: ngspice exited with {process.returncode}\n{tail}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise TableError(f"{corner.name}: ngspice reported errors\n" + "\n".join(errors))

    return {
        "gmid": read_pairs(folder / "gmid.dat", 2 * len(LENGTHS), corner.name),
        "element": read_pairs(folder / "element.dat", len(ELEMENT_VDS), corner.name),
        "delay": read_pairs(folder / "delay.dat", 1 + len(FANOUTS), corner.name),
    }


def read_pairs(path, count, corner_name):
    # the file is removed once read, so a deck that writes nothing cannot
    # pass off the previous corner's data as its own
    label = f"{corner_name}: {path.name}"
    if not path.is_file():
        raise TableError(f"{label} missing, the deck wrote no data")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != 2 * count or not all(map(math.isfinite, row)):
            raise TableError(f"{label} line {number}: expected {2 * count} finite numbers, got {line!r}")
        if any(row[column] != row[0] for column in range(2, 2 * count, 2)):
            raise TableError(f"{label} line {number}: x columns disagree")
        rows.append(row)
    path.unlink()
    if len(rows) < 3:
        raise TableError(f"{label} holds {len(rows)} rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1::2].T


def index_of(x, value, label):
    index = int(np.argmin(np.abs(x - value)))
    if abs(x[index] - value) > 1e-6:
        raise TableError(f"{label}: no sweep point at {value:g} V")
    return index


def check_finite(values, label):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{label}: result is not finite")
    return values


def gmid_table(corner, data):
    x, currents = data
    expected = sweep_points(*VGS_SWEEP)
    if len(x) != expected:
        raise TableError(f"{corner.name}: gm/ID sweep has {len(x)} points, expected {expected}")

    # nmos current flows out of the drain source, pmos current into it
    tables = {}
    for device, sign, offset in (("sg13_lv_nmos", -1, 0), ("sg13_lv_pmos", 1, len(LENGTHS))):
        entries = {}
        for column, length in enumerate(LENGTHS):
            current = sign * currents[offset + column]
            label = f"{corner.name} {device} L={length:g}um"
            gm = np.gradient(current, x)
            for vgs in VGS_POINTS:
                index = index_of(x, vgs, label)
                if current[index] <= 0:
                    raise TableError(f"{label}: drain current at {vgs:g} V is not positive")
                ratio = gm[index] / current[index]
                entries[vgs, length] = check_finite((current[index] * 1e6, ratio), label)
        tables[device] = entries
    return tables


def element_table(corner, data):
    x, currents = data
    expected = sweep_points(*VG_SWEEP)
    if len(x) != expected:
        raise TableError(f"{corner.name}: element sweep has {len(x)} points, expected {expected}")

    entries = {}
    curvature = {}
    for column, vds in enumerate(ELEMENT_VDS):
        current = -currents[column]
        label = f"{corner.name} element Vds={vds:g}V"
        for vg in ELEMENT_VG:
            index = index_of(x, vg, label)
            below, centre, above = current[index - 1:index + 2]
            step = (x[index + 1] - x[index - 1]) / 2
            if abs(step - VG_STEP) > 1e-7:
                raise TableError(f"{label}: sweep step {step:g} V around {vg:g} V")
            slope = (above - below) / (2 * step)
            bend = (above - 2 * centre + below) / step ** 2
            if centre <= 0 or slope <= 0:
                raise TableError(f"{label}: current or slope at {vg:g} V is not positive")
            entries[vg, vds] = check_finite((centre * 1e6, slope * 1e6), label)
            if vds == CURVATURE_VDS:
                curvature[vg] = float(check_finite(-bend / (2 * slope), label))
    return entries, curvature


def crossing(time_points, wave, level, after, rising, label):
    above = wave > level
    start = int(np.searchsorted(time_points, after))
    for index in range(max(start, 1), len(wave)):
        if above[index] != above[index - 1] and above[index] == rising:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time_points[index - 1] + fraction * (time_points[index] - time_points[index - 1])
    raise TableError(f"{label}: no {'rising' if rising else 'falling'} crossing after {after:g} s")


def delay_table(corner, data):
    time_points, waves = data
    if time_points[-1] < TSTOP * (1 - 1e-6):
        raise TableError(f"{corner.name}: transient stopped at {time_points[-1]:g} s")
    half = corner.vdd / 2
    stimulus = waves[0]

    input_rise = crossing(time_points, stimulus, half, 0, True, f"{corner.name} input")
    input_fall = crossing(time_points, stimulus, half, input_rise, False, f"{corner.name} input")
    delays = {}
    for column, fanout in enumerate(FANOUTS, 1):
        label = f"{corner.name} fan-out {fanout}"
        output = waves[column]

        # both edges must start from a settled rail
        for moment, settled_high in ((input_rise, True), (input_fall, False)):
            level = float(np.interp(moment, time_points, output))
            if (level < 0.9 * corner.vdd) if settled_high else (level > 0.1 * corner.vdd):
                raise TableError(f"{label}: output at {level:.3g} V has not settled by {moment:g} s")

        fall = crossing(time_points, output, half, input_rise, False, label) - input_rise
        rise = crossing(time_points, output, half, input_fall, True, label) - input_fall
        delays[fanout] = check_finite((rise * 1e12, fall * 1e12), label)
    return delays


def ngspice_version(environment):
    try:
        text = subprocess.run(["ngspice", "-v"], env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, timeout=TIMEOUT).stdout.decode(errors="replace")
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise TableError(f"cannot run ngspice -v: {exc}")
    match = re.search(r"ngspice-(\d+)", text)
    if not match:
        raise TableError("ngspice -v printed no version")
    return match.group(1)


def current_text(value):
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    if value >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def corner_text(corner):
    return f"{corner.name} ({corner.models}, {corner.vdd:g} V, {corner.temperature:g} C)"


def document(results, version):
    lines = [
        "<!-- generated by aladroop/tables.py (python3 -m aladroop.tables), do not edit -->",
        "# Device tables",
        "",
        "The comparator's first-cut sizes are taken from these tables. They are simulated "
        f"in ngspice {version} with the PSP models of the IHP SG13G2 PDK (cornerMOSlv.lib), "
        "one deck per corner, with fixed inputs only.",
        "",
        "| Corner | Models | vdd (V) | Temperature (C) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {corner.name} | {corner.models} | {corner.vdd:g} | {corner.temperature:g} |"
              for corner in CORNERS]

    lines += [
        "",
        "## Drain current and gm/ID",
        "",
        "Each device is 1 um wide with its source and bulk on the rail and its drain at vdd/2. "
        "Every entry gives the drain current per um of width (uA/um) followed by gm/ID (1/V). "
        "The gate is swept in 5 mV steps and gm is the numerical derivative of that sweep.",
    ]
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for corner in CORNERS:
            entries = results[corner.name]["gmid"][device]
            lines += [
                "",
                f"### {device}, {corner_text(corner)}",
                "",
                "| abs(Vgs) (V) | " + " | ".join(f"L = {length:g} um" for length in LENGTHS) + " |",
                "|---|" + "---|" * len(LENGTHS),
            ]
            for vgs in VGS_POINTS:
                cells = [f"{current_text(entries[vgs, length][0])}, {entries[vgs, length][1]:.1f}"
                         for length in LENGTHS]
                lines.append(f"| {vgs:.1f} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Triode element",
        "",
        f"The input and reference banks are built from sg13_lv_nmos elements with W = "
        f"{ELEMENT_WIDTH:g} um and L = {ELEMENT_LENGTH:g} um, source and bulk at 0. "
        "Every entry gives the drain current (uA) followed by its gate sensitivity dI/dVg (uS). "
        "The curvature k = -(d2I/dVg2)/(2 dI/dVg) is taken at Vds = "
        f"{CURVATURE_VDS:g} V. Both derivatives are central differences of "
        f"{VG_STEP * 1e3:g} mV.",
    ]
    for corner in CORNERS:
        entries, curvature = results[corner.name]["element"]
        lines += [
            "",
            f"### {corner_text(corner)}",
            "",
            "| Vg (V) | " + " | ".join(f"Vds = {vds:g} V" for vds in ELEMENT_VDS)
            + f" | k at {CURVATURE_VDS:g} V (1/V) |",
            "|---|" + "---|" * (len(ELEMENT_VDS) + 1),
        ]
        for vg in ELEMENT_VG:
            cells = [f"{entries[vg, vds][0]:.3f}, {entries[vg, vds][1]:.2f}" for vds in ELEMENT_VDS]
            lines.append(f"| {vg:.2f} | " + " | ".join(cells) + f" | {curvature[vg]:.3f} |")

    lines += [
        "",
        "## Inverter delay",
        "",
        "The inverter has an nmos of W = 1 um and a pmos of W = 2 um, both at L = 0.13 um. "
        f"It is driven by {EDGE * 1e12:g} ps edges and loads its output with 4 or 15 copies of "
        "itself, the latter being the clock load of the 15 slices. The outputs of the load "
        "copies are left open. Delays run from the input to the output crossing of vdd/2, "
        "and rise and fall refer to the output edge.",
        "",
        "| Corner | " + " | ".join(f"FO{fanout} rise (ps) | FO{fanout} fall (ps)"
                                   for fanout in FANOUTS) + " |",
        "|---|" + "---|" * (2 * len(FANOUTS)),
    ]
    for corner in CORNERS:
        delays = results[corner.name]["delay"]
        cells = [f"{delays[fanout][0]:.1f} | {delays[fanout][1]:.1f}" for fanout in FANOUTS]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aladroop.tables")
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    environment = dict(os.environ, PDK=PDK)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(environment["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit"

    try:
        if not spiceinit.is_file():
            raise TableError(f"{spiceinit} not found, check PDK_ROOT")
        version = ngspice_version(environment)
        results = {}
        with tempfile.TemporaryDirectory(prefix="aladroop_tables_", dir="/tmp") as name:
            folder = Path(name)
            shutil.copy(spiceinit, folder / ".spiceinit")
            for corner in CORNERS:
                data = simulate(corner, folder, environment)
                results[corner.name] = {
                    "gmid": gmid_table(corner, data["gmid"]),
                    "element": element_table(corner, data["element"]),
                    "delay": delay_table(corner, data["delay"]),
                }
    except TableError as exc:
        print(f"tables: {exc}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(document(results, version))
    print(f"wrote {arguments.out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
