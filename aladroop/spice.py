import math
import os
import re
import signal as signals_module
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(
    rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")
FAILED_MEASURE = [
    re.compile(r"^\s*Error: measure\s+(\S+)\s"),
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*failed!?\s*$", re.IGNORECASE),
]
ERROR_LINE = re.compile(r"Error|error:")


class Measures(dict):
    """Measured values by name, with the names of measures ngspice reported as failed."""

    def __init__(self, values=(), failed=()):
        super().__init__(values)
        self.failed = frozenset(failed)


@dataclass
class Result:
    time: np.ndarray
    waves: dict
    measures: Measures = field(default_factory=Measures)
    log: str = ""

    def value(self, signal, t):
        if signal not in self.waves:
            raise SimulationError(f"no wave {signal!r} in the result")
        if not self.time[0] <= t <= self.time[-1]:
            raise SimulationError(
                f"{signal} read at {t:.6g} s, outside the simulated "
                f"{self.time[0]:.6g} to {self.time[-1]:.6g} s")
        return float(np.interp(t, self.time, self.waves[signal]))


def run(deck, workdir, name, tstop, signals, timeout=1800):
    if not name or "/" in name or os.sep in name:
        raise ValueError(f"bad simulation name {name!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    dat_path = workdir / f"{name}.dat"

    # clear old outputs
    for stale in (log_path, dat_path):
        stale.unlink(missing_ok=True)
    deck_path.write_text(deck)

    # simulate
    with open(log_path, "wb") as log:
        try:
            process = subprocess.Popen(
                ["ngspice", "-b", deck_path.name], cwd=workdir,
                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                start_new_session=True)
        except OSError as exc:
            raise SimulationError(f"{name}: cannot start ngspice: {exc}") from exc
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # ngspice runs in its own session, so its group is ours to end
            os.killpg(process.pid, signals_module.SIGKILL)
            process.wait()
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
    text = log_path.read_text(errors="replace")

    # exit status and log
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}\n{tail(text)}")
    errors, failed = scan_log(text)
    if errors:
        raise SimulationError(f"{name}: ngspice reported errors\n" + "\n".join(errors))

    # waves
    time, waves = read_wrdata(dat_path, signals)
    if time[-1] < tstop * (1 - 1e-6):
        raise SimulationError(
            f"{name}: simulation stopped at {time[-1]:.6g} s, before {tstop:.6g} s")
    return Result(time, waves, parse_measures(text, failed), text)


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def failed_measure(line):
    for pattern in FAILED_MEASURE:
        match = pattern.match(line)
        if match:
            return match.group(1)
    return None


def scan_log(text):
    """Return the error lines and the names of failed measures.

    A failed measure prints 'Error: measure NAME ...'. That line is not
    counted as an error here, because require() must be the one to reject
    the measure by name.
    """
    errors = []
    failed = set()
    for line in text.splitlines():
        name = failed_measure(line)
        if name is not None:
            failed.add(name)
        elif ERROR_LINE.search(line):
            errors.append(line.strip())
    return errors, failed


def parse_measures(text, failed=None):
    if failed is None:
        failed = scan_log(text)[1]
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))

    # ngspice keeps the old value of a failed measure and prints it again
    for name in failed:
        values.pop(name, None)
    return Measures(values, failed)


def read_wrdata(path, signals):
    path = Path(path)
    if not signals:
        raise ValueError("no signals named")
    if not path.is_file():
        raise SimulationError(f"{path.name} missing, the deck wrote no waves")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise SimulationError(f"{path.name} is empty")

    # default wrdata layout: a time and a value column per vector
    columns = 2 * len(signals)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            row = [float(text) for text in fields]
        except ValueError:
            row = None
        if row is None or len(row) != columns or not all(map(math.isfinite, row)):
            raise SimulationError(
                f"{path.name} line {number}: expected {columns} numbers, got {line!r}")
        if any(row[i] != row[0] for i in range(2, columns, 2)):
            raise SimulationError(
                f"{path.name} line {number}: time columns disagree, {line!r}")
        rows.append(row)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    waves = {signal: data[:, 2 * i + 1] for i, signal in enumerate(signals)}
    return time, waves


def require(measures, names):
    if isinstance(names, str):
        names = [names]
    failed = getattr(measures, "failed", frozenset())
    missing = []
    for name in names:
        if name in failed:
            missing.append(f"{name} (failed)")
        elif name not in measures or not math.isfinite(measures[name]):
            missing.append(name)
    if missing:
        raise SimulationError("missing measures: " + ", ".join(missing))
    return {name: measures[name] for name in names}
