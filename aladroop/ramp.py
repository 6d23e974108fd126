import numpy as np

from .levels import InvalidLevel, bit


def sample_codes(result_or_callable, edges, delay, signals, vdd):
    if hasattr(result_or_callable, "value"):
        value = result_or_callable.value
    elif callable(result_or_callable):
        value = result_or_callable
    else:
        raise TypeError("expected a simulation result or a value(signal, t) function")
    if not signals:
        raise ValueError("no output signals named")

    codes = []
    for edge in edges:
        t = edge + delay
        ones = 0
        for signal in signals:
            try:
                ones += bit(value(signal, t), vdd)
            except InvalidLevel as exc:
                raise InvalidLevel(f"{signal} at {t:.6g} s: {exc}") from exc
        codes.append(ones)
    return codes


def settled(codes, skip):
    kept = list(codes)[skip:]
    if not kept:
        raise ValueError(f"no cycles left after skipping {skip} of {len(codes)}")
    return kept


def distinct_codes(codes, skip=2):
    return len(set(settled(codes, skip)))


def missing_codes(codes, nbits=4, skip=2):
    seen = set(settled(codes, skip))
    outside = sorted(code for code in seen if not 0 <= code < 2 ** nbits)
    if outside:
        raise ValueError(f"codes {outside} do not fit in {nbits} bits")
    return [code for code in range(2 ** nbits) if code not in seen]


def average_power_mw(time, supply_current, vdd, t0, t1):
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and current must be equal-length 1-d arrays")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(
            f"window {t0:.6g} to {t1:.6g} s is not inside {time[0]:.6g} to {time[-1]:.6g} s")

    # window with interpolated ends
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    i = np.interp(t, time, current)

    # ngspice gives the current into the supply's positive node, negative when delivering
    power = -i * vdd
    energy = np.sum((power[1:] + power[:-1]) * np.diff(t)) / 2
    return float(energy / (t1 - t0) * 1e3)



def nonmonotonic_steps(codes, skip=2):
    """Cycles whose code lies below the one before, on a rising ramp."""
    kept = settled(codes, skip)
    return [skip + k for k in range(1, len(kept)) if kept[k] < kept[k - 1]]


def sparkles(codes, skip=2):
    """Cycles whose code differs from both neighbours by more than one."""
    kept = settled(codes, skip)
    return [skip + k for k in range(1, len(kept) - 1)
            if abs(kept[k] - kept[k - 1]) > 1 and abs(kept[k] - kept[k + 1]) > 1]
