"""Figures of the ramp bench, read from the waves that benches/ramp.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from .ramp import average_power_mw, distinct_codes, missing_codes, sample_codes
from .spice import SimulationError, read_wrdata

OUTPUTS = [f"therm{k}" for k in range(15)]
SIGNALS = OUTPUTS + ["supply", "bankl", "vrail", "vth"]
PERIOD = 2.5e-9
FIRST_EDGE = 1.25e-9
SAMPLE_DELAY = 2.4e-9
REFN_FINE = 0.950 - 0.168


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
    missing = missing_codes(codes)

    # reset-phase operating point of comparator 1, 50 ps before each edge
    before = [edge - 50e-12 for edge in edges[2:]]
    vds1 = np.array([value("bankl", t) for t in before])
    branch = np.array([-value("supply", t) for t in before]) / 30
    gate_low = np.array([min(value("vrail", t), REFN_FINE) for t in before])
    vdsat = gate_low - np.array([value("vth", t) for t in before])
    if np.any(vdsat <= 0):
        raise SimulationError("the lowest element gate lies below the replica threshold")

    print(f"codes = {distinct_codes(codes)}")
    print(f"missing_codes = {len(missing)}")
    if missing:
        print("missing:", " ".join(map(str, missing)), file=sys.stderr)
    print(f"power_mw = {average_power_mw(time, waves['supply'], vdd, edges[2], edges[-1]):.4f}")
    print(f"vds1_mv = {1e3 * vds1.mean():.2f}")
    print(f"branch_ua = {1e6 * branch.mean():.2f}")
    print(f"vds_over_vdsat = {np.max(vds1 / vdsat):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        sys.exit(f"ramp: {error}")
