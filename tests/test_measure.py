import math

import numpy as np
import pytest
from scipy.stats import norm

from measure.energy import mean_current, supply_energy
from measure.fano import fractional_bandwidth, gamma_min
from measure.psd import psd_lines_dbm_per_mhz
from measure.pulse import bursts, duration, inband_fraction, vpp
from measure.sweep import optimum_load
from measure.waveform import crossings, mean, read_operating_point, read_wrdata, uniform, window

SIGMA = 75e-12
F0 = 6.85e9
# spread of the energy spectral density of a Gaussian envelope of SIGMA
SPREAD = 1 / (2 * math.sqrt(2) * math.pi * SIGMA)


def uneven_grid(*pieces):
    """Union of uniform pieces (start, stop, step), as an uneven time axis."""
    t = np.concatenate([np.arange(start, stop, step) for start, stop, step in pieces])
    return np.unique(np.round(t, 15))


def gaussian_burst(t, center, amplitude=1.0, carrier=F0):
    return amplitude * np.exp(-((t - center) ** 2) / (2 * SIGMA**2)) * np.cos(2 * np.pi * carrier * (t - center))


def write_wrdata(path, t, *columns):
    with open(path, "w") as file:
        for row in zip(t, *columns):
            file.write("".join(f" {row[0]:.12e} {value:.12e}" for value in row[1:]) + " \n")


# waveform files

def test_read_operating_point_returns_the_values(tmp_path):
    (tmp_path / "op.dat").write_text(" 0.0e+00 1.65e+00 0.0e+00 9.5e-01 \n")
    assert read_operating_point(tmp_path / "op.dat", 2) == [1.65, 0.95]


@pytest.mark.parametrize("text", ["", " 0 1.65 0 0.95\n 0 1.6 0 0.9\n", " 0 1.65\n", " 0 1.65 0 nan\n", " 0 a 0 b\n"])
def test_read_operating_point_rejects_a_bad_file(tmp_path, text):
    (tmp_path / "op.dat").write_text(text)
    with pytest.raises(ValueError):
        read_operating_point(tmp_path / "op.dat", 2)


def test_read_operating_point_needs_the_file(tmp_path):
    with pytest.raises(ValueError):
        read_operating_point(tmp_path / "missing.dat", 1)


def test_read_wrdata_returns_time_and_columns(tmp_path):
    t = uneven_grid((0, 1e-9, 1e-11), (1e-9, 2e-9, 1e-12))
    a, b = np.sin(1e9 * t), 1.2 - 1e8 * t
    write_wrdata(tmp_path / "x.dat", t, a, b)

    times, (first, second) = read_wrdata(tmp_path / "x.dat", 2)

    assert np.allclose(times, t, rtol=1e-11, atol=0)
    assert np.allclose(first, a, rtol=1e-11, atol=1e-20)
    assert np.allclose(second, b, rtol=1e-11, atol=0)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 0 1 0 2\n", "one row"),
    (" 0 1 0 2\n 1 1 1 2\n", "two vectors read as three"),
    (" 0 1 0 2 0 3\n 1 1 1 2\n", "ragged rows"),
    (" 0 1 0 2 0 3\n 1 1 1 2 1 x\n", "text"),
    (" 0 1 0 2 0 3\n 1 1 1 nan 1 3\n", "not a number"),
    (" 0 1 0 2 0 3\n 1 inf 1 2 1 3\n", "infinite"),
    (" 0 1 0 2 0 3\n 1 1 2 2 1 3\n", "time columns disagree"),
    (" 0 1 0 2 0 3\n 1 1 1 2 1 3\n 0.5 1 0.5 2 0.5 3\n", "time goes back"),
    (" 0 1 0 2 0 3\n 1 1 1 2 1 3\n 1 1 1 2 1 3\n", "time repeats"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, reason):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, 3)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.dat", 1)


def test_uniform_interpolates_on_a_regular_grid():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 6.0, 4.0])

    grid, values = uniform(t, y, 0.5)

    assert np.allclose(grid, np.arange(0, 4.01, 0.5))
    assert np.allclose(values, [0, 1, 2, 3, 4, 5, 6, 5, 4])


@pytest.mark.parametrize("step", [0.0, -1.0, float("nan"), 10.0])
def test_uniform_rejects_bad_steps(step):
    with pytest.raises(ValueError):
        uniform([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], step)


@pytest.mark.parametrize("t, y", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_uniform_rejects_bad_waveforms(t, y):
    with pytest.raises(ValueError):
        uniform(t, y, 0.1)


def test_window_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    times, values = window(t, 10 * t, 0.25, 2.5)
    assert np.allclose(times, [0.25, 1, 2, 2.5])
    assert np.allclose(values, [2.5, 10, 20, 25])


def test_window_must_lie_in_the_record():
    with pytest.raises(ValueError):
        window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 2.5)
    with pytest.raises(ValueError):
        window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.5, 1.5)


def test_mean_of_a_ramp_over_part_of_the_record():
    t = uneven_grid((0, 10, 0.3))
    assert mean(t, 3 * t + 1, 2.0, 6.0) == pytest.approx(13.0, rel=1e-12)


def test_crossings_in_each_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, y, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(crossings(t, y, 0.25, rising=False), [1.75, 3.75])


# pulse

@pytest.mark.parametrize("high_first", [True, False])
def test_vpp_takes_the_window_only(high_first):
    t = np.linspace(0, 10, 1001)
    first, second = (1.0, -0.5) if high_first else (-0.5, 1.0)
    v = np.interp(t, [0, 3, 4, 5, 6, 8, 9, 10], [0, first, 0, second, 0, 0, 3, 0])

    assert vpp(t, v, 2.0, 7.0) == pytest.approx(1.5, abs=1e-12)
    assert vpp(t, v, 0.0, 10.0) == pytest.approx(3.5, abs=1e-12)


def test_vpp_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert vpp(t, v, 1.5, 2.75) == pytest.approx(0.75, abs=1e-12)


def test_vpp_of_a_gaussian_burst():
    t = uneven_grid((0, 1.5e-9, 1e-11), (1.5e-9, 4e-9, 0.25e-12))
    v = gaussian_burst(t, 2e-9, amplitude=1.3)
    fine = np.linspace(1.5e-9, 2.5e-9, 400001)
    expected = np.ptp(gaussian_burst(fine, 2e-9, amplitude=1.3))
    assert vpp(t, v, 0.0, t[-1]) == pytest.approx(expected, rel=1e-4)


def test_vpp_rejects_a_window_outside_the_record():
    with pytest.raises(ValueError):
        vpp([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], -1.0, 1.0)


def gaussian_share(f_lo, f_hi, center=F0):
    return norm.cdf((f_hi - center) / SPREAD) - norm.cdf((f_lo - center) / SPREAD)


def test_inband_fraction_of_a_gaussian_burst():
    t = np.arange(0, 4e-9, 1e-12)
    v = gaussian_burst(t, 2e-9)
    assert inband_fraction(t, v) == pytest.approx(gaussian_share(3.1e9, 10.6e9), abs=2e-4)


def test_inband_fraction_is_one_sided():
    t = np.arange(0, 4e-9, 1e-12)
    v = gaussian_burst(t, 2e-9)
    assert inband_fraction(t, v, F0, F0 + 20 * SPREAD) == pytest.approx(0.5, abs=2e-3)


def test_inband_fraction_of_a_baseband_pulse():
    t = np.arange(0, 4e-9, 1e-12)
    v = gaussian_burst(t, 2e-9, carrier=0.0)
    expected = 2 * gaussian_share(3.1e9, 10.6e9, center=0.0)
    assert inband_fraction(t, v) == pytest.approx(expected, rel=0.01)


def test_inband_fraction_on_uneven_steps():
    t = uneven_grid((0, 1.5e-9, 5e-12), (1.5e-9, 2.5e-9, 0.7e-12), (2.5e-9, 4e-9, 3e-12))
    v = gaussian_burst(t, 2e-9)
    assert inband_fraction(t, v) == pytest.approx(gaussian_share(3.1e9, 10.6e9), abs=1e-3)


@pytest.mark.parametrize("t, v, band", [
    (np.arange(0, 1e-9, 1e-12), np.zeros(1000), (3.1e9, 10.6e9)),
    (np.arange(0, 1e-9, 1e-12), np.ones(1000), (10.6e9, 3.1e9)),
    (np.arange(0, 1e-9, 1e-12), np.full(1000, np.nan), (3.1e9, 10.6e9)),
])
def test_inband_fraction_rejects_bad_input(t, v, band):
    with pytest.raises(ValueError):
        inband_fraction(t, v, *band)


@pytest.mark.parametrize("fraction", [0.1, 0.5])
def test_duration_of_a_gaussian_envelope(fraction):
    t = uneven_grid((0, 1.5e-9, 4e-12), (1.5e-9, 2.5e-9, 1e-12), (2.5e-9, 4e-9, 4e-12))
    v = gaussian_burst(t, 2e-9)
    expected = 2 * SIGMA * math.sqrt(2 * math.log(1 / fraction))
    assert duration(t, v, fraction) == pytest.approx(expected, abs=1e-12)


def test_duration_rejects_a_pulse_cut_by_the_record():
    t = np.arange(0, 2.1e-9, 1e-12)
    with pytest.raises(ValueError):
        duration(t, gaussian_burst(t, 2e-9))


def test_duration_rejects_a_silent_record():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        duration(t, np.zeros_like(t))


def test_bursts_are_split_by_gaps_of_five_ns():
    step = 1e-12
    t = uneven_grid((0, 60e-9, step))
    v = np.zeros_like(t)
    blocks = [(5e-9, 6e-9), (10.9e-9, 12e-9), (17.01e-9, 18e-9), (22.99e-9, 24e-9), (40e-9, 41e-9)]
    for start, stop in blocks:
        v[(t > start - step / 2) & (t < stop - step / 2)] = 1.0

    spans = bursts(t, v)

    # the gaps between 20% crossings are 4.899, 5.009, 4.989 and 15.999 ns
    def start(index):
        return blocks[index][0] - 0.8 * step

    def end(index):
        return blocks[index][1] - 0.2 * step

    expected = [(start(0), end(1)), (start(2), end(3)), (start(4), end(4))]
    assert np.allclose(spans, expected, rtol=0, atol=1e-15)


def test_bursts_split_at_exactly_the_gap():
    # quarter-unit steps and a half-height level keep every crossing exact in binary
    t = np.arange(0, 60, 0.25)
    v = np.zeros_like(t)
    for start, stop in ((5, 6), (11, 12), (17.25, 18)):
        v[(t >= start) & (t <= stop)] = 1.0

    spans = bursts(t, v, fraction=0.5, gap=5.0)

    assert spans == [(4.875, 12.125), (17.125, 18.125)]


def test_bursts_use_the_magnitude():
    t = np.linspace(0, 100e-9, 10001)
    v = -np.exp(-((t - 20e-9) ** 2) / 1e-18) + 0.5 * np.exp(-((t - 70e-9) ** 2) / 1e-18)
    assert len(bursts(t, v)) == 2


# energy

def test_supply_energy_of_two_tones():
    # 10 MHz and 30 MHz current tones against a 10 MHz ripple, over whole periods
    t = uneven_grid((0, 600e-9, 0.3e-9), (0.15e-9, 600e-9, 0.7e-9))
    omega = 2 * np.pi * 10e6
    v1 = 1.2 + 0.05 * np.sin(omega * t)
    i1 = 1e-3 + 0.4e-3 * np.sin(omega * t) + 0.3e-3 * np.sin(3 * omega * t)
    v2 = np.full_like(t, 1.8)
    i2 = np.full_like(t, 5e-6)

    energy = supply_energy(t, [v1, v2], [i1, i2], 130e-9, 530e-9)

    expected = (1.2 * 1e-3 + 0.05 * 0.4e-3 / 2 + 1.8 * 5e-6) * 400e-9
    assert energy == pytest.approx(expected, rel=1e-4)


def test_supply_energy_keeps_the_sign_of_v_times_i():
    t = np.linspace(0, 1e-6, 101)
    energy = supply_energy(t, [np.full_like(t, 1.2)], [np.full_like(t, -1e-3)], 0.0, 1e-6)
    assert energy == pytest.approx(-1.2e-9, rel=1e-12)


def test_supply_energy_with_window_ends_between_steps():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    energy = supply_energy(t, [np.ones(4)], [t.copy()], 0.5, 2.5)
    assert energy == pytest.approx((2.5**2 - 0.5**2) / 2, rel=1e-12)


@pytest.mark.parametrize("volts, currents", [([], []), ([np.ones(3)], []), ([np.ones(3)], [np.ones(2)]),
                                             ([np.ones(3)], [np.array([1.0, np.nan, 1.0])])])
def test_supply_energy_rejects_bad_supplies(volts, currents):
    with pytest.raises(ValueError):
        supply_energy([0.0, 1.0, 2.0], volts, currents, 0.0, 2.0)


def test_mean_current_over_whole_periods():
    t = uneven_grid((0, 300e-9, 0.37e-9))
    i = 2e-6 + 1e-6 * np.sin(2 * np.pi * 40e6 * t)
    assert mean_current(t, i, 100e-9, 200e-9) == pytest.approx(2e-6, rel=1e-4)


# sweep

@pytest.mark.parametrize("best", [7.0, 33.0])
def test_optimum_load_of_a_parabola_in_log_load(best):
    loads = np.array([4.0, 5.5, 8.0, 12.0, 20.0, 30.0, 45.0, 60.0])
    energies = 20e-12 - 3e-12 * (np.log(loads) - np.log(best)) ** 2
    assert optimum_load(loads, energies) == pytest.approx(best, rel=1e-9)


@pytest.mark.parametrize("loads, energies", [
    ([5, 10, 20], [3, 2, 1]),
    ([5, 10, 20], [1, 2, 3]),
    ([5, 10], [1, 2]),
    ([5, 10, 20, 40], [1, 3, 2]),
    ([5, 20, 10, 40], [1, 3, 2, 1]),
    ([5, 10, 10, 40], [1, 3, 2, 1]),
    ([0, 10, 20, 40], [1, 3, 2, 1]),
    ([5, 10, 20, 40], [1, 3, np.nan, 1]),
    ([5, 10, 20, 40], [1, 2, 2, 2]),
])
def test_optimum_load_rejects_bad_sweeps(loads, energies):
    with pytest.raises(ValueError):
        optimum_load(loads, energies)


# bode-fano

def test_gamma_min_where_the_exponent_is_one():
    # r c times the band in rad/s equals pi
    c = 1e-12
    r = 1 / (2 * 7.5e9 * c)
    assert gamma_min(r, c, 3.1e9, 10.6e9) == pytest.approx(math.exp(-1), rel=1e-12)


def test_gamma_min_for_twenty_ohm_and_two_pf():
    # exp(-pi / (2 pi 7.5 GHz 20 ohm 2 pF)) = exp(-5/3)
    assert gamma_min(20, 2e-12, 3.1e9, 10.6e9) == pytest.approx(0.188876, rel=1e-5)


def test_fractional_bandwidth_inverts_gamma_min():
    gamma = gamma_min(20, 2e-12, 3.1e9, 10.6e9)
    assert fractional_bandwidth(20, 2e-12, gamma, 6.85e9) == pytest.approx(7.5 / 6.85, rel=1e-12)


def test_fractional_bandwidth_halves_with_twice_the_capacitance():
    assert fractional_bandwidth(20, 4e-12, 0.1, 6.85e9) == pytest.approx(
        0.5 * fractional_bandwidth(20, 2e-12, 0.1, 6.85e9), rel=1e-12)
    assert fractional_bandwidth(20, 2e-12, 0.1, 6.85e9) == pytest.approx(
        1 / (2 * 20 * 2e-12 * math.log(10) * 6.85e9), rel=1e-12)


@pytest.mark.parametrize("arguments", [(0, 1e-12, 3.1e9, 10.6e9), (20, -1e-12, 3.1e9, 10.6e9),
                                       (20, 1e-12, 10.6e9, 3.1e9), (20, float("nan"), 3.1e9, 10.6e9)])
def test_gamma_min_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        gamma_min(*arguments)


@pytest.mark.parametrize("gamma", [0.0, 1.0, 1.5, -0.2, float("nan")])
def test_fractional_bandwidth_rejects_bad_gamma(gamma):
    with pytest.raises(ValueError):
        fractional_bandwidth(20, 2e-12, gamma, 6.85e9)


# psd

def line_dbm(amplitude, prf, offset=0.0):
    """Line power of a train of cosine bursts of SIGMA, `offset` from the carrier."""
    spectrum = amplitude * SIGMA * math.sqrt(2 * math.pi) / 2 * math.exp(-2 * (math.pi * SIGMA * offset) ** 2)
    return 10 * math.log10(2 * spectrum**2 * prf**2 / 50 / 1e-3)


def test_psd_of_a_gaussian_burst_train():
    t = uneven_grid((0, 1.5e-9, 5e-12), (1.5e-9, 2.5e-9, 1e-12), (2.5e-9, 4e-9, 5e-12))
    v = gaussian_burst(t, 2e-9, amplitude=1.0)

    f, dbm, largest = psd_lines_dbm_per_mhz(t, v)

    assert f.size == 7501
    assert f[0] == pytest.approx(3.1e9) and f[-1] == pytest.approx(10.6e9)
    assert largest == pytest.approx(line_dbm(1.0, 1e6), abs=0.02)
    assert f[np.argmax(dbm)] == pytest.approx(F0)
    above = np.flatnonzero(np.isclose(f, F0 + 1e9))[0]
    assert dbm[above] == pytest.approx(line_dbm(1.0, 1e6, 1e9), abs=0.02)


def test_psd_grows_with_the_square_of_the_prf():
    t = np.arange(0, 4e-9, 1e-12)
    v = gaussian_burst(t, 2e-9, amplitude=0.5)
    f, _, largest = psd_lines_dbm_per_mhz(t, v, prf=10e6)
    assert f.size == 751
    assert largest == pytest.approx(line_dbm(0.5, 10e6), abs=0.02)


@pytest.mark.parametrize("case", ["longer than a period", "silent", "nan", "bad load"])
def test_psd_rejects_bad_input(case):
    t = np.arange(0, 4e-9, 1e-12)
    v = gaussian_burst(t, 2e-9)
    arguments = {}
    if case == "longer than a period":
        t = np.linspace(0, 2e-6, 4001)
        v = np.sin(2 * np.pi * 5e9 * t)
    elif case == "silent":
        v = np.zeros_like(t)
    elif case == "nan":
        v[5] = np.nan
    else:
        arguments = {"r_load": 0}
    with pytest.raises(ValueError):
        psd_lines_dbm_per_mhz(t, v, **arguments)
