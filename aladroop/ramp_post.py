"""Figures of the ramp bench, read from the waves that benches/ramp.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import settle
from .ramp import average_power_mw, distinct_codes, missing_codes, nonmonotonic_steps, sample_codes, sparkles
from .spice import SimulationError, read_wrdata
from .waves import crossing, split_time, window_mean

OUTPUTS = [f"therm{k}" for k in range(15)]
SIGNALS = OUTPUTS + ["supply", "ck", "outl", "outr", "bankl", "bankr", "tail", "vb"]
PERIOD = 2.5e-9
FIRST_EDGE = 1.25e-9
SAMPLE_DELAY = 2.4e-9
RESET_WINDOW = 0.5e-9
APART = 0.1


def reset_current(time, supply, edges):
    """Mean supply current over the last RESET_WINDOW before each rising clock edge."""
    return np.array([-window_mean(time, supply, edge - RESET_WINDOW, edge) for edge in edges])


def bank_vds(time, waves, edges, vdd):
    """Comparator 1's bank drains less its tail when its outputs are APART of vdd apart, one value a decision."""
    values = []
    for edge in edges:
        rise = crossing(time, waves["ck"], vdd / 2, edge, edge + PERIOD / 2, direction=1)
        if rise is None:
            raise SimulationError(f"ck does not rise after the clock edge at {edge:.4g} s")
        moment = split_time(time, waves["outl"], waves["outr"], APART * vdd, rise, edge + PERIOD / 2)
        if moment is None:
            raise SimulationError(f"comparator 1 does not decide after the clock edge at {edge:.4g} s")
        drains = (np.interp(moment, time, waves["bankl"]) + np.interp(moment, time, waves["bankr"])) / 2
        values.append(drains - np.interp(moment, time, waves["tail"]))
    return np.array(values)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(folder / "ramp.dat", SIGNALS)

    def value(signal, t):
        if not time[0] <= t <= time[-1]:
            raise SimulationError(f"{signal} read at {t:.4g} s, outside the run")
        return float(np.interp(t, time, waves[signal]))

    edges = [FIRST_EDGE + k * PERIOD for k in range(int((time[-1] - FIRST_EDGE - SAMPLE_DELAY) / PERIOD) + 1)]
    codes = sample_codes(value, edges, SAMPLE_DELAY, OUTPUTS, vdd)
    print("codes seen, cycle by cycle:", " ".join(map(str, codes)), file=sys.stderr)

    # nothing is read before the settled start's lead
    lead = settle.LEAD
    # the input of these cycles is that of the short runs that found the start
    moved = settle.check_settled(time, waves["vb"], settle.DRIFT_FROM, settle.DRIFT_TO, "ramp")
    print(f"vb moves {1e3 * moved:+.3f} mV from cycle {settle.DRIFT_FROM} to {settle.DRIFT_TO}", file=sys.stderr)
    missing = missing_codes(codes, skip=lead)
    current = reset_current(time, waves["supply"], edges[lead:])
    vds = bank_vds(time, waves, edges[lead:], vdd)

    print(f"codes = {distinct_codes(codes, skip=lead)}")
    print(f"missing_codes = {len(missing)}")
    falls, spikes = nonmonotonic_steps(codes, skip=lead), sparkles(codes, skip=lead)
    print(f"nonmonotonic_steps = {len(falls)}")
    print(f"sparkles = {len(spikes)}")
    if missing:
        print("missing:", " ".join(map(str, missing)), file=sys.stderr)
    if falls:
        print("code falls in cycles:", " ".join(map(str, falls)), file=sys.stderr)
    if spikes:
        print("sparkles in cycles:", " ".join(map(str, spikes)), file=sys.stderr)
    print(f"power_mw = {average_power_mw(time, waves['supply'], vdd, edges[lead], edges[-1]):.4f}")
    print(f"reset_current_ua = {1e6 * current.mean():.2f}")
    print(f"bank_vds_mv = {1e3 * vds.mean():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        sys.exit(f"ramp: {error}")
