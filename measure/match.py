import numpy as np


def worst_gamma(frequency, impedance, r_ohm, f_lo, f_hi):
    """Largest |Gamma| of impedance against the resistance r_ohm over [f_lo, f_hi], and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise ValueError("frequency and impedance must be equal-length vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("a frequency or impedance is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequency does not increase strictly")
    if not (np.isfinite(r_ohm) and r_ohm > 0):
        raise ValueError(f"reference {r_ohm!r} is not a positive resistance")
    if not (0 < f_lo < f_hi and frequency[0] <= f_lo and f_hi <= frequency[-1]):
        raise ValueError("the band is not inside the frequency record")

    inside = (frequency >= f_lo) & (frequency <= f_hi)
    gamma = np.abs((impedance[inside] - r_ohm) / (impedance[inside] + r_ohm))
    worst = int(np.argmax(gamma))
    return float(gamma[worst]), float(frequency[inside][worst])
