import numpy as np

from measure.pulse import F_HI, F_LO, grid_step
from measure.waveform import uniform


def psd_lines_dbm_per_mhz(t, v, prf=1e6, r_load=50, f_lo=F_LO, f_hi=F_HI):
    """Power of every spectral line k PRF in [f_lo, f_hi] of a train of the pulse v, in dBm.

    Returns (frequencies, powers, largest power). A 1 MHz resolution bandwidth holds
    one line at a PRF of 1 MHz or more, so the line power is the PSD in dBm/MHz.
    """
    for name, value in (("prf", prf), ("r_load", r_load), ("f_hi", f_hi)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if not 0 <= f_lo < f_hi:
        raise ValueError(f"band {f_lo:.6g} Hz to {f_hi:.6g} Hz is empty")

    # one period on 2^n points puts every FFT bin exactly on a spectral line
    size = 1 << int(np.ceil(np.log2(1 / (prf * grid_step(t, f_hi)))))
    step = 1 / (prf * size)
    _, samples = uniform(t, v, step)
    if samples.size > size:
        raise ValueError("the pulse lasts longer than one period of the train")
    if not np.any(samples):
        raise ValueError("the pulse is zero throughout")

    spectrum = step * np.fft.rfft(samples, size)
    lines = np.arange(int(np.ceil(f_lo / prf - 1e-9)), int(np.floor(f_hi / prf + 1e-9)) + 1)
    if lines.size == 0:
        raise ValueError("no spectral line falls inside the band")

    power = 2 * np.abs(spectrum[lines]) ** 2 * prf ** 2 / r_load
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(power / 1e-3)
    return lines * prf, dbm, float(dbm.max())
