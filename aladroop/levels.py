import math


class InvalidLevel(Exception):
    pass


def bit(v, vdd):
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    if math.isfinite(v):
        if v < 0.2 * vdd:
            return 0
        if v > 0.8 * vdd:
            return 1
    raise InvalidLevel(f"{v:.4g} V is neither below {0.2 * vdd:.4g} V nor above {0.8 * vdd:.4g} V")
