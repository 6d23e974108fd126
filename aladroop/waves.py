import numpy as np


def crossing(time, wave, level, start, stop, direction=0):
    """First time in start to stop at which wave crosses level, or None.

    direction 1 takes rising crossings only, -1 falling ones, 0 either.
    """
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window] - level
    change = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    if direction:
        change = change[np.sign(v[change + 1] - v[change]) == direction]
    if not len(change):
        return None
    i = change[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def window_mean(time, wave, t0, t1):
    """Time average of wave from t0 to t1, trapezoidal, with interpolated ends."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and wave must be equal-length 1-d arrays")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(
            f"window {t0:.6g} to {t1:.6g} s is not inside {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.interp(t, time, wave)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t1 - t0))


def split_time(time, left, right, apart, start, stop):
    """First time after start at which two latch outputs are apart by at least apart volts, or None."""
    return crossing(time, np.abs(np.asarray(left) - np.asarray(right)), apart, start, stop, direction=1)
