"""Writes the specification rows of a sign-off run into the datasheet, with each row's figure at every corner."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import toggle

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/aladroop.toml", "signoff/aladroop_slice_01.toml"]
BEGIN = "<!-- specification rows: written by python3 -m aladroop.datasheet -->"
END = "<!-- end of specification rows -->"
LOGS = ["command.log", "post.log", "run.log"]
LONGEST = 110

# benches whose figures come from neither a netlist nor a layout extraction
VIEWS = {"rules": "drawn", "encoder": "RTL", "flow": "routed"}

NUMBER_WORDS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]

# the levels that a row's figures hold at, where the specification's wording reaches further
CONDITIONS = {
    "toggle.cycles": "The cycle counts hold at the toggle bench's four levels of rail - set ("
    + ", ".join(f"{1e3 * level:+.0f} mV switched to {after}" for level, _, after in toggle.CASES)
    + "). At other mid-code levels the codes can stay wrong after a range change because of the "
    "threshold error, as they do at tt with rail - set at +180 mV switched to the coarse range.",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DatasheetError(Exception):
    pass


# configurations

def load(path, root=ROOT):
    """A configuration with its included files merged in."""
    path = Path(root) / path
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        part = load(name, root)
        for key in merged:
            merged[key] += part.get(key, [])
        for key, value in part.items():
            merged.setdefault(key, value)
    for key, value in config.items():
        if key in merged and isinstance(value, list):
            merged[key] += value
        elif key != "include":
            merged[key] = value
    merged["name"] = config.get("name", path.stem)
    return merged


def view(spec, config):
    bench, figure = spec["figure"].split(".", 1)
    if figure.startswith("model_"):
        return "model"
    if bench in VIEWS:
        return VIEWS[bench]
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    if config.get("kind") == "analog" or spec.get("cell") in drawn:
        return "extracted"
    if drawn:
        return "schematic, " + ", ".join(name.replace("aladroop_", "").replace("_", " ") for name in drawn) + " extracted"
    return "schematic"


# logs

def figures(folder, name, prefixes):
    """Every value printed under name in a run folder's logs, and the line that explains a missing one.

    A command or post script that stops prints its own name and the reason as its last line, and
    signoff then takes no figure from the run, even one printed before.
    """
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no log ({', '.join(LOGS)})")
    values, errors, last = [], [], []
    for log in logs:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if not lines:
            raise DatasheetError(f"{log}: empty")
        if log.name == "run.log":
            errors += [line for line in lines if re.search(r"\berror\b", line, re.I)]
        elif any(lines[-1].startswith(f"{prefix}: ") for prefix in prefixes):
            errors.append(lines[-1])
        else:
            last.append(lines[-1])
        for line in lines:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                if not NUMBER.match(match.group(2)):
                    raise DatasheetError(f"{log}: unreadable figure line {line!r}")
                values.append(float(match.group(2)))
    if errors:
        return [], errors[0]
    if values:
        return values, None
    ended = [line for line in last if not (FIGURE_LINE.match(line) and NUMBER.match(FIGURE_LINE.match(line).group(2)))]
    return [], ended[0] if ended else f"no {name} printed"


def script_name(bench):
    """The module or script name that a bench's command or post script prints before its failure line."""
    command = bench.get("command") or bench.get("post") or ""
    words = command.split()
    if "-m" in words[:-1]:
        return words[words.index("-m") + 1].rsplit(".", 1)[-1]
    scripts = [word for word in words if word.endswith(".py")]
    return Path(scripts[0]).stem if scripts else None


def shorten(line, corner=None):
    """The failure line without the bench's prefix and the sample's place, cut at a word."""
    line = re.sub(r"^[a-z_]+: ", "", line.strip())
    line = re.sub(r"^sample \d+ at \w+: ", "", line)
    if len(line) > LONGEST:
        line = line[:LONGEST].rsplit(" ", 1)[0].rstrip(",;:") + " ..."
    return line.replace("|", "/")


def worst(values, spec):
    return max(values) if "max" in spec else min(values)


def statistic(values, spec):
    kind = spec.get("statistic")
    values = np.asarray(values, dtype=float)
    if kind is None:
        return worst(list(values), spec)
    if len(values) < 2:
        raise DatasheetError(f"{spec['name']}: a {kind} needs two samples, found {len(values)}")
    sigma, mean = values.std(ddof=1), values.mean()
    return {"sigma": sigma, "mean": mean, "3sigma": 3 * sigma, "sigma/mean": sigma / mean}[kind]


def number(value):
    return f"{value:.4g}"


def about(spec):
    text, condition = spec.get("about", ""), CONDITIONS.get(spec["figure"])
    return f"{text}. {condition}" if condition else text


def figure_text(spec, value):
    """A figure, or words where the number would read as a result that the bench did not see."""
    # toggle prints one cycle more than it observes when a case is never right
    if spec["figure"] == "toggle.cycles" and value > toggle.OBSERVE:
        return f"never right within the {NUMBER_WORDS[toggle.OBSERVE]} observed cycles"
    return number(value)


def corner_cell(spec, corner, bench_folder, recorded, prefixes):
    """Figure of one row at one corner, from values.csv where signoff wrote it, else from the logs."""
    name = spec["figure"].split(".", 1)[1]
    if (spec["name"], corner) in recorded:
        return figure_text(spec, recorded[spec["name"], corner])

    samples = spec.get("samples")
    if not samples:
        folder = bench_folder / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing")
        values, line = figures(folder, name, prefixes)
        return figure_text(spec, worst(values, spec)) if values else shorten(line)

    values, failed = sample_values(bench_folder, corner, samples, name, prefixes, spec)
    if len(values) < 2 and failed:
        return shorten(failed[0][1])
    text = number(statistic(values, spec))
    if failed:
        sample, line = failed[0]
        text += f" over {len(values)} of {samples} samples (sample {sample}: {shorten(line)})"
    return text


def sample_values(bench_folder, corner, samples, name, prefixes, spec=None):
    """Figure of every sample that gave one, and (sample, failure line) of every other."""
    values, failed = [], []
    for sample in range(1, samples + 1):
        folder = Path(bench_folder) / f"{corner}_sample_{sample}"
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing")
        found, line = figures(folder, name, prefixes)
        if found:
            values.append(worst(found, spec or {"max": None}))
        else:
            failed.append((sample, line))
    return values, failed


def widest(sigmas):
    """The corner of the greatest spread, from a mapping of corner to sigma."""
    if not sigmas:
        raise DatasheetError("no corner has two samples with a value")
    return max(sigmas, key=lambda corner: sigmas[corner])


def recorded_values(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: no header line 'row,where,value,...'")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3 or not NUMBER.match(fields[2]):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        found[fields[0], fields[1]] = float(fields[2])
    return found


def report_items(run_folder):
    """Sign-off's status of each row and the text of a row that has no bench, where the run left a report."""
    path = run_folder / "report.json"
    if not path.is_file():
        return None
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from None
    return {item["name"]: item for item in items}


def status(spec, items):
    if spec.get("stretch"):
        return "stretch"
    if items is None:
        return "no report"
    item = items.get(spec["name"])
    if item is None:
        return "not in the report"
    if item["status"] == "pass":
        return "met"
    return "open, pending" if item.get("pending") else "failed"


def rows(run, configs=CONFIGS, root=ROOT):
    """Table rows of every configuration, in the order of its specification."""
    run = Path(run)
    table, corners = [], []
    for path in configs:
        config = load(path, root)
        names = [corner["name"] for corner in config["corner"]]
        corners += [name for name in names if name not in corners]
        run_folder = run / config["name"]
        spec_folder = run_folder / "spec"
        if not spec_folder.is_dir():
            raise DatasheetError(f"{spec_folder} is missing")
        recorded = recorded_values(spec_folder)
        items = report_items(run_folder)
        benches = {bench["name"]: script_name(bench) for bench in config["bench"]}

        for spec in config["spec"]:
            bench = spec["figure"].split(".", 1)[0]
            cells = {}
            for corner in spec.get("corners", names):
                if (spec_folder / bench).is_dir():
                    cells[corner] = corner_cell(spec, corner, spec_folder / bench, recorded,
                                                 {bench, benches.get(bench)} - {None})
                elif items is not None and spec["name"] in items:
                    cells[corner] = shorten(items[spec["name"]]["text"])
                elif bench not in benches:
                    cells[corner] = f"no bench {bench} yet"
                else:
                    raise DatasheetError(f"{spec_folder / bench} is missing, though the configuration has that bench")
            limit = (f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}")
            table.append({"row": spec["name"], "about": about(spec), "limit": limit,
                          "unit": spec.get("unit", ""), "cells": cells, "view": view(spec, config),
                          "bench": f"{bench} ({config['name']})", "status": status(spec, items)})
    return table, corners


def markdown(table, corners, label):
    lines = [f"Figures of {label}, read from its sign-off folders by `make datasheet`. A corner at which a row "
             "is not specified is left empty, and a corner whose bench gave no value shows the bench's own "
             "failure line.", "",
             "| row | limit | unit | " + " | ".join(corners) + " | view | bench | sign-off |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in table:
        cells = [row["cells"].get(corner, "") for corner in corners]
        lines.append(f"| {row['row']}: {row['about']} | {row['limit']} | {row['unit']} | " + " | ".join(cells)
                     + f" | {row['view']} | {row['bench']} | {row['status']} |")
    return "\n".join(lines)


def insert(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise DatasheetError("the datasheet must hold each marker line once, in order")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder that holds a sign-off run of each configuration, e.g. build/signoff")
    parser.add_argument("--label", required=True, help="what run made the folders")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()
    if not args.label.strip():
        sys.exit("datasheet: --label must name the run")
    try:
        table, corners = rows(args.run)
        out = Path(args.out)
        out.write_text(insert(out.read_text(), markdown(table, corners, args.label)))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {len(table)} rows into {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
