import math

import numpy as np
import pytest

from measure.match import worst_gamma
from measure.stack import gate_width, stack_figures
from measure.sweep import load_energy

from tests.posts import run_measurement

SIGMA = 75e-12
F0 = 6.85e9


def burst(t, center, amplitude=1.0, carrier=F0):
    return amplitude * np.exp(-((t - center) ** 2) / (2 * SIGMA**2)) * np.cos(2 * np.pi * carrier * (t - center))


def write_wrdata(path, t, *columns):
    with open(path, "w") as file:
        for row in zip(t, *columns):
            file.write("".join(f" {row[0]:.12e} {value:.12e}" for value in row[1:]) + " \n")


# short stack bench

def bench_record(rise=200e-12, fall=295e-12):
    t = np.arange(0, 1.5e-9, 0.5e-12)
    gate = 1.2 * np.interp(t, [rise - 20e-12, rise + 20e-12, fall - 20e-12, fall + 20e-12], [0, 1, 1, 0])
    middle = 0.9 - 0.8 * np.interp(t, [rise, rise + 20e-12, fall, fall + 30e-12], [0, 1, 1, 0]) \
        + 0.25 * np.exp(-((t - 330e-12) ** 2) / (2 * (10e-12) ** 2))
    drain = 1.2 + 1.5 * np.exp(-((t - 340e-12) ** 2) / (2 * (30e-12) ** 2))
    out = burst(t, 500e-12, amplitude=1.0)
    feed = 1.2 - 0.15 * np.exp(-((t - 320e-12) ** 2) / (2 * (40e-12) ** 2))
    current = 0.1 * np.exp(-((t - 300e-12) ** 2) / (2 * (50e-12) ** 2))
    cascode_gate = 1.65 - 0.04 * np.exp(-((t - 280e-12) ** 2) / (2 * (30e-12) ** 2))
    return t, gate, drain, middle, out, feed, current, cascode_gate


def test_stack_figures_of_a_known_pulse():
    figures = stack_figures(*bench_record(), vdd=1.2, start=100e-12)

    spread = math.hypot(40e-12, 50e-12)
    overlap = math.sqrt(2 * math.pi) * 40e-12 * 50e-12 / spread * math.exp(-(20e-12) ** 2 / (2 * spread**2))
    drawn = 1.2 * 0.1 * 50e-12 * math.sqrt(2 * math.pi) - 0.15 * 0.1 * overlap
    delivered = SIGMA * math.sqrt(math.pi) / 2 / 50
    assert figures["gate_width_ps"] == pytest.approx(95, abs=0.5)
    assert figures["e_l1_pj"] == pytest.approx(1e12 * drawn, rel=1e-3)
    assert figures["e_load_pj"] == pytest.approx(1e12 * delivered, rel=2e-2)
    assert figures["share_pct"] == pytest.approx(100 * delivered / drawn, rel=2e-2)
    half_period = 1 / (2 * F0)
    assert figures["vpp_v"] == pytest.approx(1 + math.exp(-half_period**2 / (2 * SIGMA**2)), rel=2.5e-2)
    assert figures["inband_pct"] > 97
    assert figures["mid_rest_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vds_lv_max_v"] == pytest.approx(1.15, abs=0.01)
    assert figures["vgc_dip_v"] == pytest.approx(0.04, abs=1e-3)
    assert figures["vdd_sag_v"] == pytest.approx(0.15, abs=1e-3)


def test_gate_width_takes_the_first_pulse_in_order():
    t = np.arange(0, 1e-9, 1e-12)
    gate = np.interp(t, [100e-12, 110e-12, 190e-12, 200e-12, 500e-12, 510e-12, 700e-12, 710e-12],
                     [0, 1, 1, 0, 0, 1, 1, 0])
    assert gate_width(t, gate, 0.5) == pytest.approx(90e-12, rel=1e-6)
    assert gate_width(t, gate[::-1], 0.5) == pytest.approx(200e-12, rel=1e-6)


@pytest.mark.parametrize("case", ["no pulse", "never falls", "no energy drawn", "start outside", "nan"])
def test_stack_figures_reject_bad_records(case):
    t, gate, drain, middle, out, feed, current, cascode_gate = bench_record()
    start = 100e-12
    if case == "no pulse":
        gate = np.zeros_like(t)
    elif case == "never falls":
        gate = 1.2 * (t > 200e-12)
    elif case == "no energy drawn":
        current = -current
    elif case == "start outside":
        start = 2e-9
    elif case == "nan":
        out = out.copy()
        out[10] = np.nan
    with pytest.raises(ValueError):
        stack_figures(t, gate, drain, middle, out, feed, current, cascode_gate, vdd=1.2, start=start)


# match

def test_worst_gamma_of_a_series_rc_against_its_resistance():
    f = np.linspace(1e9, 20e9, 2001)
    z = 10 + 1 / (1j * 2 * np.pi * f * 5e-12)
    gamma, where = worst_gamma(f, z, 10, 3.1e9, 10.6e9)
    assert where == pytest.approx(3.1e9, rel=1e-2)
    x = 1 / (2 * np.pi * where * 5e-12)
    assert gamma == pytest.approx(abs(-1j * x / (20 - 1j * x)), rel=1e-3)


def test_worst_gamma_picks_the_worst_in_either_order():
    f = np.linspace(1e9, 20e9, 1901)
    low = np.where(f < 6e9, 20.0, 10.0)
    high = np.where(f < 6e9, 10.0, 30.0)
    assert worst_gamma(f, low, 10, 3.1e9, 10.6e9)[0] == pytest.approx(1 / 3, rel=1e-9)
    assert worst_gamma(f, high, 10, 3.1e9, 10.6e9)[0] == pytest.approx(0.5, rel=1e-9)


def test_worst_gamma_is_zero_at_a_match():
    f = np.linspace(1e9, 20e9, 101)
    assert worst_gamma(f, np.full(f.size, 12.0 + 0j), 12, 3.1e9, 10.6e9)[0] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("case", ["band outside", "zero reference", "short", "nan", "decreasing"])
def test_worst_gamma_rejects_bad_input(case):
    f = np.linspace(1e9, 20e9, 101)
    z = np.full(f.size, 12.0 + 0j)
    reference, band = 12.0, (3.1e9, 10.6e9)
    if case == "band outside":
        band = (3.1e9, 30e9)
    elif case == "zero reference":
        reference = 0.0
    elif case == "short":
        f, z = f[:1], z[:1]
    elif case == "nan":
        z[5] = np.nan
    elif case == "decreasing":
        f = f[::-1]
    with pytest.raises(ValueError):
        worst_gamma(f, z, reference, *band)


# sweep energy

def test_load_energy_of_a_burst_and_a_slow_tail():
    t = np.arange(0, 3e-9, 0.5e-12)
    v = burst(t, 1e-9)
    whole, inband = load_energy(t, v, 10)
    assert whole == pytest.approx(SIGMA * math.sqrt(math.pi) / 2 / 10, rel=1e-3)
    assert inband / whole > 0.97

    tail = v + 0.3 * (t > 1.5e-9)
    whole_tail, inband_tail = load_energy(t, tail, 10)
    assert whole_tail > 2 * whole
    assert inband_tail < 0.6 * whole_tail


@pytest.mark.parametrize("case", ["zero load", "silent", "nan"])
def test_load_energy_rejects_bad_input(case):
    t = np.arange(0, 3e-9, 0.5e-12)
    v, load = burst(t, 1e-9), 10.0
    if case == "zero load":
        load = 0.0
    elif case == "silent":
        v = np.zeros_like(t)
    elif case == "nan":
        v[3] = np.nan
    with pytest.raises(ValueError):
        load_energy(t, v, load)


# energy split

def energy_record(edges, stop, coil_share):
    """VDD draws 2 mA, of which coil_share flows through L1 on average, VCAS 5 uA and IREF 10 uA."""
    t = np.arange(0, stop, 0.5e-9)
    trig = np.zeros_like(t)
    for edge in edges:
        trig = np.maximum(trig, np.interp(t, [edge - 1e-9, edge + 1e-9, edge + 20e-9, edge + 22e-9],
                                          [0, 1.2, 1.2, 0], left=0, right=0))
    idd = -np.full_like(t, 2e-3)
    coil = coil_share * 2e-3 * (1 + np.sin(2 * np.pi * 10e6 * t))
    ready = 1.2 * np.interp(t, [9e-9, 11e-9], [0, 1])
    return t, (trig, np.full_like(t, 1.2), idd, np.full_like(t, 1.8), np.full_like(t, -5e-6),
               np.full_like(t, 1.1), np.full_like(t, 10e-6), ready, np.full_like(t, 1.6),
               np.full_like(t, 1.2), np.full_like(t, 0.5)), coil


def run_split(folder):
    return run_measurement("energy_split", folder)


@pytest.mark.parametrize("coil_share", [0.25, 0.75])
def test_energy_split_between_l1_and_the_rest(tmp_path, coil_share):
    edges = [20e-9 + 100e-9 * k for k in range(6)]
    t, columns, coil = energy_record(edges, 630e-9, coil_share)
    write_wrdata(tmp_path / "energy.dat", t, *columns)
    write_wrdata(tmp_path / "coil.dat", t, coil)

    status, figures = run_split(tmp_path)

    per_pulse = 1.2 * 2e-3 * 100e-9 * 1e12
    assert status == 0
    assert figures["l1_pj"] == pytest.approx(coil_share * per_pulse, rel=1e-3)
    assert figures["vdd_rest_pj"] == pytest.approx((1 - coil_share) * per_pulse, rel=1e-3)
    assert figures["vcas_pj"] == pytest.approx(1.8 * 5e-6 * 100e-9 * 1e12, rel=1e-6)
    assert figures["iref_pj"] == pytest.approx(1.1 * 10e-6 * 100e-9 * 1e12, rel=1e-6)


@pytest.mark.parametrize("case", ["no coil file", "other time steps", "four edges", "seven columns"])
def test_energy_split_fails_on_bad_input(tmp_path, case):
    edges = [20e-9 + 100e-9 * k for k in range(6)]
    if case == "four edges":
        edges = edges[2:]
    t, columns, coil = energy_record(edges, 630e-9, 0.5)
    if case == "seven columns":
        columns = columns[:7]
    write_wrdata(tmp_path / "energy.dat", t, *columns)
    if case == "other time steps":
        write_wrdata(tmp_path / "coil.dat", t[::2], coil[::2])
    elif case != "no coil file":
        write_wrdata(tmp_path / "coil.dat", t, coil)

    status, _ = run_split(tmp_path)
    assert status != 0
