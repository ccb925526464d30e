import numpy as np

MAX_POINTS = 1 << 24


def checked(t, *columns):
    """Return the time and columns as float arrays after checking them, or raise ValueError."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds a non-finite value")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time does not increase strictly")

    arrays = []
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != t.shape:
            raise ValueError(f"a column has {column.size} samples against {t.size} times")
        if not np.all(np.isfinite(column)):
            raise ValueError("a column holds a non-finite value")
        arrays.append(column)
    return (t, *arrays)


def split_rows(path):
    """The non-blank lines of a text file, each split into fields."""
    try:
        with open(path) as file:
            return [line.split() for line in file if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error


def read_wrdata(path, count):
    """Read `count` vectors written by `wrdata`, whose rows are "t a t b ...", as (t, [a, b, ...])."""
    if count < 1:
        raise ValueError("at least one vector must be read")
    rows = split_rows(path)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    widths = sorted({len(row) for row in rows})
    if widths != [2 * count]:
        raise ValueError(f"{path}: expected {2 * count} fields in every row, found {widths}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error

    times = data[:, 0::2]
    t = times[:, 0]
    if not np.allclose(times, t[:, None], rtol=1e-9, atol=0):
        raise ValueError(f"{path}: the time columns disagree")
    try:
        t, *columns = checked(t, *data[:, 1::2].T)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return t, columns


def read_operating_point(path, count):
    """Read `count` values that `wrdata` wrote after an `op`, one row of "x a x b ...", as [a, b, ...]."""
    rows = split_rows(path)
    if len(rows) != 1 or len(rows[0]) != 2 * count:
        raise ValueError(f"{path}: expected one row of {2 * count} fields")
    try:
        values = [float(field) for field in rows[0][1::2]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return values


def uniform(t, y, step):
    """Resample y onto t[0] + k step by linear interpolation; return (grid, values)."""
    t, y = checked(t, y)
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"resampling step {step!r} is not a positive number")
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError("resampling step is longer than the record")
    if count > MAX_POINTS:
        raise ValueError(f"resampling would take {count} points")
    grid = t[0] + step * np.arange(count)
    return grid, np.interp(grid, t, y)


def window(t, y, t0, t1):
    """Samples of y inside [t0, t1], with interpolated samples placed at both ends."""
    t, y = checked(t, y)
    if not (np.isfinite(t0) and np.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:.6g} s to {t1:.6g} s is not inside the record "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def mean(t, y, t0, t1):
    """Time average of y over [t0, t1]."""
    times, values = window(t, y, t0, t1)
    return float(np.trapezoid(values, times) / (t1 - t0))


def crossings(t, y, level, rising=True):
    """Interpolated times at which y passes through level in one direction."""
    t, y = checked(t, y)
    if rising:
        index = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        index = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    share = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + share * (t[index + 1] - t[index])


def rising_edges(t, v):
    """Rising crossings of half the signal's maximum, as a logic input's edges."""
    t, v = checked(t, v)
    top = v.max()
    if top <= 0:
        raise ValueError("a logic signal never rises above zero")
    edges = crossings(t, v, 0.5 * top, rising=True)
    if edges.size == 0:
        raise ValueError("a logic signal has no rising edge")
    return edges
