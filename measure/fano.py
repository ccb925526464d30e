import math
import numbers


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def gamma_min(r_ohm, c_farad, f_lo, f_hi):
    """Smallest flat in-band reflection that a parallel R C load allows over [f_lo, f_hi] (Bode-Fano)."""
    _positive(r_ohm=r_ohm, c_farad=c_farad, f_lo=f_lo, f_hi=f_hi)
    if f_hi <= f_lo:
        raise ValueError("f_hi must lie above f_lo")
    bandwidth = 2 * math.pi * (f_hi - f_lo)
    return math.exp(-math.pi / (bandwidth * r_ohm * c_farad))


def fractional_bandwidth(r_ohm, c_farad, gamma, f_center):
    """Widest band, as a share of the centre frequency, over which the reflection can stay at gamma."""
    _positive(r_ohm=r_ohm, c_farad=c_farad, f_center=f_center)
    if not (isinstance(gamma, numbers.Real) and 0 < gamma < 1):
        raise ValueError(f"gamma must lie between 0 and 1, not {gamma!r}")
    return math.pi / (r_ohm * c_farad * math.log(1 / gamma) * 2 * math.pi * f_center)
