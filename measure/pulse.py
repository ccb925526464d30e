import numpy as np
from scipy.signal import hilbert

from measure.waveform import checked, crossings, uniform, window

F_LO = 3.1e9
F_HI = 10.6e9


def grid_step(t, f_max=F_HI):
    """Resampling step: the record's median step, kept between 1/200 and 1/20 of a period at f_max."""
    t, = checked(t)
    return float(np.clip(np.median(np.diff(t)), 1 / (200 * f_max), 1 / (20 * f_max)))


def padded_size(count):
    """FFT size with at least four times the record as zeros behind it."""
    return 1 << int(np.ceil(np.log2(5 * count)))


def vpp(t, v, t0, t1):
    """Maximum minus minimum of v over [t0, t1]."""
    _, values = window(t, v, t0, t1)
    return float(values.max() - values.min())


def inband_fraction(t, v, f_lo=F_LO, f_hi=F_HI):
    """Share of the one-sided energy spectral density |V(f)|^2 that lies in [f_lo, f_hi]."""
    if not 0 <= f_lo < f_hi:
        raise ValueError(f"band {f_lo:.6g} Hz to {f_hi:.6g} Hz is empty")
    step = grid_step(t, f_hi)
    _, samples = uniform(t, v, step)
    size = padded_size(samples.size)

    density = np.abs(np.fft.rfft(samples, size)) ** 2
    density[1:-1] *= 2
    f = np.fft.rfftfreq(size, step)

    total = density.sum()
    if total == 0:
        raise ValueError("the pulse has no energy")
    band = (f >= f_lo) & (f <= f_hi)
    return float(density[band].sum() / total)


def duration(t, v, fraction=0.1):
    """Time between the first and last crossings of fraction x the peak of the Hilbert envelope."""
    if not 0 < fraction < 1:
        raise ValueError(f"fraction {fraction!r} is not between 0 and 1")
    grid, samples = uniform(t, v, grid_step(t))

    # zeros behind the record keep the transform's wrap-around off the tail
    envelope = np.abs(hilbert(samples, padded_size(samples.size)))[: samples.size]
    level = fraction * envelope.max()
    if level == 0:
        raise ValueError("the pulse has no envelope")
    if envelope[0] >= level or envelope[-1] >= level:
        raise ValueError("the envelope is above its threshold at an end of the record")

    start = crossings(grid, envelope, level, rising=True)[0]
    end = crossings(grid, envelope, level, rising=False)[-1]
    return float(end - start)


def bursts(t, v, fraction=0.2, gap=5e-9):
    """Spans (start, end) in which |v| exceeds fraction x its largest value.

    Spans closer than `gap` are joined into one burst.
    """
    t, v = checked(t, v)
    magnitude = np.abs(v)
    level = fraction * magnitude.max()
    if level == 0:
        raise ValueError("the signal is zero throughout")

    above = np.concatenate(([False], magnitude > level, [False])).astype(int)
    firsts = np.flatnonzero(np.diff(above) == 1)
    lasts = np.flatnonzero(np.diff(above) == -1) - 1

    spans = []
    for first, last in zip(firsts, lasts):
        start = t[first] if first == 0 else _cross(t, magnitude, level, first - 1)
        end = t[last] if last == t.size - 1 else _cross(t, magnitude, level, last)
        if spans and start - spans[-1][1] < gap:
            spans[-1] = (spans[-1][0], end)
        else:
            spans.append((start, end))
    return spans


def _cross(t, y, level, index):
    share = (level - y[index]) / (y[index + 1] - y[index])
    return float(t[index] + share * (t[index + 1] - t[index]))
