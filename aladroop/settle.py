"""Settled start of the benches.

vb sits on 10 pF that the replica's mirror alone charges. At tt its level at the rising edges
of a clocked run lies about 55 mV above its operating point, and from the operating point it
climbs only 5 mV in the first 15 ns, against runs of 10 to 100 ns. Every run therefore starts
vb with an initial condition a step above its operating point. The step is found by secant
steps over short clocked runs. It is about 100 mV at tt, because a start above the clocked
level falls most of the way back within two cycles, and the lead cycles cover that fall and
the settling of the slices' own nodes.
"""

import re

import numpy as np

from .spice import SimulationError

NODE = "xdut.vb"
# cycles from the start to the first judged one, and the window in which a short run reads the drift
LEAD = 3
DRIFT_FROM = 3
DRIFT_TO = 9
TRIAL = 0.030
TRIALS = 3
TOLERANCE = 1e-3
# the lead may hold another code than the run that checked the start
LEAD_TOLERANCE = 2e-3
STEP_LINE = re.compile(r"^\s*vb_start_step\s*=\s*(\S+)\s*$", re.M)


class SettleError(SimulationError):
    pass


def edge(cycle):
    # imported here, because the quantizer's decks import this module
    from .quantizer import edge as pin_edge
    return pin_edge(cycle)


def initial_lines():
    return [".param vbstart=0", f".ic v({NODE})={{vbstart}}"]


def start_lines(step):
    """Control lines that start vb the given step from its operating point."""
    return ["op", f"let vb_start = v({NODE}) + {step:.6e}", "alterparam vbstart = $&vb_start", "reset"]


def secant_lines(tstep="10p", max_step=None, trials=TRIALS):
    """Control lines that find the step by short runs, print it and leave vb started there.

    The first two runs start vb at its operating point and TRIAL above it, and every later one
    where the secant through the two runs before it puts zero drift. Each run reads vb at the
    rising pin edges of cycles DRIFT_FROM and DRIFT_TO. A start well above the clocked level
    falls most of the way within the first two cycles, so the drift is linear in the start only
    near it, hence the third run. Values are kept in variables, because each tran makes a new plot.
    """
    if trials < 2:
        raise ValueError("the secant needs two runs")
    limit = f" 0 {max_step:.4g}" if max_step else ""
    stop = edge(DRIFT_TO) + 1e-12
    lines = ["op", f"let vb_point = v({NODE})", "set vb_point = $&vb_point", "set vb_s0 = 0",
             f"set vb_s1 = {TRIAL:.6e}"]
    for trial in range(trials):
        if trial > 1:
            lines += [f"let vb_next = $vb_s{trial - 1} - $vb_d{trial - 1} * ($vb_s{trial - 1} - $vb_s{trial - 2})"
                      f" / ($vb_d{trial - 1} - $vb_d{trial - 2})", f"set vb_s{trial} = $&vb_next"]
        lines += [f"let vb_start = $vb_point + $vb_s{trial}", "alterparam vbstart = $&vb_start", "reset",
                  f"tran {tstep} {stop:.6e}{limit}",
                  f"meas tran vb_early{trial} find v({NODE}) at={edge(DRIFT_FROM):.6e}",
                  f"meas tran vb_late{trial} find v({NODE}) at={edge(DRIFT_TO):.6e}",
                  f"let vb_drift = vb_late{trial} - vb_early{trial}", f"set vb_d{trial} = $&vb_drift"]
    last, before = trials - 1, trials - 2
    lines += [f"let vb_step = $vb_s{last} - $vb_d{last} * ($vb_s{last} - $vb_s{before}) / ($vb_d{last} - $vb_d{before})",
              "echo vb_start_step = $&vb_step",
              "let vb_start = $vb_point + vb_step", "alterparam vbstart = $&vb_start", "reset"]
    return lines


def step_from_log(text):
    """The step that the secant printed; exactly one must be there."""
    found = STEP_LINE.findall(text)
    if len(found) != 1:
        raise SettleError(f"{len(found)} vb_start_step lines in the log, one expected")
    try:
        step = float(found[0])
    except ValueError:
        raise SettleError(f"vb_start_step {found[0]!r} is not a number") from None
    if not np.isfinite(step) or abs(step) > 0.3:
        raise SettleError(f"vb_start_step {step} V is not a plausible step")
    return step


def drift(time, vb, first, last):
    """vb at the rising pin edge of cycle last less that of cycle first."""
    time, vb = np.asarray(time, dtype=float), np.asarray(vb, dtype=float)
    if time.shape != vb.shape or time.size < 2 or not np.all(np.isfinite(vb)):
        raise SettleError("vb is empty, uneven or not finite")
    if not first < last or not (time[0] <= edge(first) and edge(last) <= time[-1]):
        raise SettleError(f"cycles {first} to {last} do not lie inside the run")
    return float(np.interp(edge(last), time, vb) - np.interp(edge(first), time, vb))


def at_edge(time, vb, cycle):
    time, vb = np.asarray(time, dtype=float), np.asarray(vb, dtype=float)
    if time.shape != vb.shape or time.size < 2 or not np.all(np.isfinite(vb)):
        raise SettleError("vb is empty, uneven or not finite")
    if not time[0] <= edge(cycle) <= time[-1]:
        raise SettleError(f"cycle {cycle} does not lie inside the run")
    return float(np.interp(edge(cycle), time, vb))


def check_run(time, vb, lead_level, label, tolerance=LEAD_TOLERANCE):
    """Fails unless vb at the end of the lead lies within tolerance of lead_level, the level that
    the run which checked the step had there.

    Later cycles are not held to it, because vb follows the code: it moved 1.3 mV in the cycle
    after a full-scale cycle at tt.
    """
    found = at_edge(time, vb, LEAD)
    if not abs(found - lead_level) < tolerance:
        raise SettleError(f"{label}: vb is {1e3 * found:.2f} mV after the lead, against {1e3 * lead_level:.2f} mV "
                          f"in the run that checked its start, so the run is not settled")
    return found


def check_settled(time, vb, first, last, label, tolerance=TOLERANCE):
    """Fails unless vb moves less than tolerance over the judged cycles of a run."""
    moved = drift(time, vb, first, last)
    if not abs(moved) < tolerance:
        raise SettleError(f"{label}: vb moves {1e3 * moved:+.2f} mV from cycle {first} to {last}, "
                          f"so the run is not settled")
    return moved
