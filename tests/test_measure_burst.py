import numpy as np
import pytest

from tests.posts import run_measurement

SIGMA = 75e-12
F0 = 6.85e9
PERIOD = 100e-9
FIRST = 130e-9
COUNT = 30
VDD = 1.2
VCAS = 1.8
VREF = 1.25
IDD = 50e-6
ICAS = 5e-6
IREF = 10e-6

# the first pulses low, one high, then settled at 2.4 V; 2.34, 2.46 and lower are more than 2% off
AMPLITUDES = [2.0, 2.46, 2.3, 2.34, 2.36] + [2.4] * 25
CHARGES = [20e-12 * (1 + 0.01 * k) for k in range(COUNT)]

# (first, second) bump heights of the middle node and of the drain over it; pulses 3, 7 and 8 exceed the first
LOW_SIDE = [(0.6, 1.0), (0.5, 0.99), (0.4, 1.02)] + [(0.5, 0.99)] * 27
HIGH_SIDE = [(1.7, 1.2)] + [(1.6, 1.3)] * 5 + [(1.2, 1.75), (1.71, 1.0)] + [(1.6, 1.3)] * 22


def bump(t, center, width):
    return np.exp(-((t - center) ** 2) / (2 * width**2))


def pulse_shape(t):
    return bump(t, 0, SIGMA) * np.cos(2 * np.pi * F0 * t)


def burst_record(amplitudes=AMPLITUDES, low_side=LOW_SIDE, high_side=HIGH_SIDE, edges=None,
                 ready_drop=None, end=None):
    """Trigger edges 100 ns apart from 130 ns, each followed by a pulse 1 ns later.

    Every period holds two bumps on the middle node (0.9 and 1.3 ns after its edge) and two on the drain
    over it, a charge on VDD around the pulse, and a 10 mV ground bounce under the second bumps.
    """
    if edges is None:
        edges = FIRST + PERIOD * np.arange(len(amplitudes))
    end = edges[-1] + PERIOD + 2e-9 if end is None else end
    offsets = np.arange(-0.3e-9, 2.0e-9, 4e-12)
    t = np.unique(np.round(np.concatenate([np.arange(0, end, 1e-9), *(edge + offsets for edge in edges)]), 16))
    t = t[t <= end]

    trig = np.zeros_like(t)
    out = np.zeros_like(t)
    middle = np.full_like(t, 0.3)
    over = np.full_like(t, 0.6)
    idd = np.full_like(t, IDD)
    ground = np.full_like(t, 0.01)
    for edge, amplitude, low, high, charge in zip(edges, amplitudes, low_side, high_side, CHARGES):
        trig = np.maximum(trig, VDD * np.interp(t, [edge - 25e-12, edge + 25e-12, edge + 20e-9, edge + 20.05e-9],
                                                [0, 1, 1, 0], left=0, right=0))
        out += amplitude * pulse_shape(t - edge - 1e-9)
        ground += 0.01 * bump(t, edge + 1.3e-9, 30e-12)
        middle += low[0] * bump(t, edge + 0.9e-9, 30e-12) + low[1] * bump(t, edge + 1.3e-9, 30e-12)
        over += high[0] * bump(t, edge + 0.9e-9, 30e-12) + high[1] * bump(t, edge + 1.3e-9, 30e-12)
        idd += charge * bump(t, edge + 1e-9, 0.2e-9) / (0.2e-9 * np.sqrt(2 * np.pi))
    middle += ground
    drain = middle + over

    ready = VDD * np.interp(t, [125e-9, 125.1e-9], [0, 1])
    if ready_drop is not None:
        ready *= 1 - np.interp(t, [ready_drop, ready_drop + 0.1e-9], [0, 1])
    cascode = ground + 1.65 - 0.2 * np.exp(-(t - 125e-9) / 1e-6)
    return [t, trig, ready, out, drain, middle, ground, cascode,
            np.full_like(t, VDD), -idd, np.full_like(t, VCAS), np.full_like(t, -ICAS),
            np.full_like(t, VREF), np.full_like(t, IREF)]


def write_wrdata(path, t, *columns):
    data = np.empty((t.size, 2 * len(columns)))
    data[:, 0::2] = t[:, None]
    data[:, 1::2] = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.12e")


def run_post(folder):
    return run_measurement("burst_post", folder, CORNER="tt", VDD=str(VDD), TEMP="27", VCAS=str(VCAS))


def test_burst_post_measures_every_pulse(tmp_path):
    write_wrdata(tmp_path / "burst.dat", *burst_record())
    status, figures = run_post(tmp_path)
    assert status == 0

    swing = np.ptp(pulse_shape(np.arange(-1.3e-9, 1.0e-9, 4e-12)))
    for k in range(COUNT):
        number = f"{k + 1:02d}"
        edge = FIRST + PERIOD * k
        assert figures[f"vpp_{number}"] == pytest.approx(AMPLITUDES[k] * swing, rel=2e-3)
        assert figures[f"vds_lv_{number}"] == pytest.approx(0.3 + max(LOW_SIDE[k][0], LOW_SIDE[k][1]),
                                                            abs=2e-3)
        assert figures[f"vds_hv_{number}"] == pytest.approx(0.6 + max(HIGH_SIDE[k]), abs=2e-3)
        assert figures[f"vgc_{number}"] == pytest.approx(
            1.65 - 0.2 * np.exp(-(edge - 0.2e-9 - 125e-9) / 1e-6), abs=1e-5)
        energy = VDD * (IDD * PERIOD + CHARGES[k]) + VCAS * ICAS * PERIOD + VREF * IREF * PERIOD
        assert figures[f"energy_{number}"] == pytest.approx(1e12 * energy, rel=1e-3)
    assert "vpp_31" not in figures

    assert figures["vpp_settled_v"] == pytest.approx(2.4 * swing, rel=2e-3)
    assert figures["vpp_off_count"] == 4
    assert figures["stress_over_first_count"] == 3


@pytest.mark.parametrize("low_side, high_side, count", [
    ([(1.0, 0.5)] + [(0.5, 0.99)] * 29, [(1.3, 1.7)] + [(1.6, 1.3)] * 29, 0),
    ([(0.5, 0.99)] + [(0.6, 1.0)] + [(0.5, 0.98)] * 28, [(1.6, 1.3)] + [(1.59, 1.3)] * 29, 1),
    ([(0.6, 1.0)] + [(0.6, 0.99)] * 29, [(1.3, 1.6)] + [(1.59, 1.3)] * 3 + [(1.61, 1.3)] + [(1.3, 1.59)] * 25, 1),
])
def test_burst_post_counts_stress_above_the_first_pulse(tmp_path, low_side, high_side, count):
    write_wrdata(tmp_path / "burst.dat", *burst_record(low_side=low_side, high_side=high_side))
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["stress_over_first_count"] == count
    assert figures["vds_lv_01"] == pytest.approx(0.3 + max(low_side[0]), abs=2e-3)


def test_burst_post_takes_the_settled_vpp_from_the_last_five(tmp_path):
    amplitudes = [2.4] * 25 + [2.0, 2.1, 2.2, 2.3, 2.4]
    write_wrdata(tmp_path / "burst.dat", *burst_record(amplitudes=amplitudes))
    status, figures = run_post(tmp_path)
    swing = np.ptp(pulse_shape(np.arange(-1.3e-9, 1.0e-9, 4e-12)))
    assert status == 0
    assert figures["vpp_settled_v"] == pytest.approx(2.2 * swing, rel=2e-3)
    assert figures["vpp_off_count"] == 29


def damaged(tmp_path, case):
    path = tmp_path / "burst.dat"
    if case == "missing":
        return
    if case == "short_pulse":
        columns = burst_record(amplitudes=AMPLITUDES[:11] + [0.0] + AMPLITUDES[12:])
    elif case == "low_pulse":
        columns = burst_record(amplitudes=AMPLITUDES[:11] + [0.7] + AMPLITUDES[12:])
    elif case == "few_triggers":
        columns = burst_record(amplitudes=AMPLITUDES[:29])
    elif case == "uneven":
        edges = FIRST + PERIOD * np.arange(COUNT)
        edges[10] += 5e-9
        columns = burst_record(edges=edges)
    elif case == "ready_drops":
        columns = burst_record(ready_drop=1.5e-6)
    elif case == "ready_late":
        columns = burst_record(edges=FIRST - 10e-9 + PERIOD * np.arange(COUNT))
    elif case == "record_short":
        columns = burst_record(end=FIRST + PERIOD * (COUNT - 1) + 50e-9)
    elif case == "vdd_sign":
        columns = burst_record()
        columns[9] = -columns[9]
    else:
        columns = burst_record()
    write_wrdata(path, *columns)
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "column_missing":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")


@pytest.mark.parametrize("case", ["missing", "short_pulse", "low_pulse", "few_triggers", "uneven", "ready_drops",
                                  "ready_late", "record_short", "vdd_sign", "garbled", "column_missing"])
def test_burst_post_fails_on_bad_input(tmp_path, case):
    damaged(tmp_path, case)
    status, figures = run_post(tmp_path)
    assert status != 0
    assert figures == {}
