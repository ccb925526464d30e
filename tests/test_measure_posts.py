import math

import numpy as np
import pytest
from scipy.stats import norm

from tests.posts import run_measurement


SIGMA = 75e-12
F0 = 6.85e9


def uneven_grid(*pieces):
    t = np.concatenate([np.arange(start, stop, step) for start, stop, step in pieces])
    return np.unique(np.round(t, 15))


def write_wrdata(path, t, *columns):
    with open(path, "w") as file:
        for row in zip(t, *columns):
            file.write("".join(f" {row[0]:.12e} {value:.12e}" for value in row[1:]) + " \n")


def bump(t, center, width):
    return np.exp(-((t - center) ** 2) / (2 * width**2))


def write_dc(folder, vgc=1.65, vdrv=1.2, vcn=0.5, bias_en=1.2, en=1.2):
    """The awake operating point as the decks print it."""
    levels = {"en": en, "vgc": vgc, "vdrv": vdrv, "vcn": vcn, "bias_en": bias_en}
    (folder / "awake_dc.txt").write_text("".join(f"{node} = {value:.15e}\n" for node, value in levels.items()))


def ready_at(t, rise, fall=None, vdd=1.2):
    ready = vdd * np.interp(t, [rise - 1e-9, rise + 1e-9], [0, 1])
    if fall is not None:
        ready = ready * np.interp(t, [fall - 1e-9, fall + 1e-9], [1, 0])
    return ready


def run_post(name, folder, **settings):
    return run_measurement(name, folder, **{"CORNER": "tt", "TEMP": "27", "VCAS": "1.8", **settings})


# pulse

def pulse_record(first_amplitude, last_amplitude, early_bumps, late_bumps):
    """Two triggers at 1 and 4 ns, each followed by a cosine burst 1 ns later.

    The middle node rests at 0.7 V and ramps to 0.9 V over the 0.5 ns before the
    second trigger; early_bumps and late_bumps are (middle, drain - middle) peaks
    added near 1.9 ns and 5.2 ns. The inner ground bounces with the late peak.
    vgc sits at 1.62 V, vdrv at 1.17 V and vcn at 0.55 V before the second trigger,
    and RDY rises at 0.5 ns.
    """
    t = uneven_grid((0, 3e-9, 1e-11), (3e-9, 8e-9, 0.5e-12))
    trig = 1.2 * (np.interp(t, [0.975e-9, 1.025e-9, 2.5e-9, 2.55e-9, 3.975e-9, 4.025e-9],
                            [0, 1, 1, 0, 0, 1]))
    out = (first_amplitude * bump(t, 2e-9, SIGMA) * np.cos(2 * np.pi * F0 * (t - 2e-9))
           + last_amplitude * bump(t, 5e-9, SIGMA) * np.cos(2 * np.pi * F0 * (t - 5e-9)))
    ground = 0.02 + 0.2 * bump(t, 5.2e-9, 50e-12)
    rest = np.interp(t, [3.5e-9, 4e-9], [0.7, 0.9])
    middle = ground + rest + early_bumps[0] * bump(t, 1.9e-9, 50e-12) + late_bumps[0] * bump(t, 5.2e-9, 50e-12)
    drain = middle + 1.2 + early_bumps[1] * bump(t, 1.9e-9, 50e-12) + late_bumps[1] * bump(t, 5.2e-9, 50e-12)
    cascode = ground + 1.6 - 0.09 * bump(t, 1.9e-9, 50e-12) - 0.07 * bump(t, 5.05e-9, 50e-12)
    supply = 1.17 - 0.05 * bump(t, 5.1e-9, 50e-12)
    bias = np.full_like(t, 0.55)
    ready = ready_at(t, 0.5e-9)
    return t, trig, out, drain, middle, ground, cascode, supply, bias, ready


@pytest.mark.parametrize("first, last, early, late, lv_max, hv_max", [
    (1.6, 1.1, (0.5, 1.9), (0.2, 1.2), 1.2, 3.1),
    (1.1, 1.6, (0.3, 1.2), (0.3, 1.9), 1.2, 3.1),
    (1.1, 1.6, (0.1, 0.4), (0.4, 1.1), 1.3, 2.3),
    (1.6, 1.1, (0.8, 1.0), (0.1, 1.6), 1.5, 2.8),
])
def test_pulse_post_measures_the_last_pulse(tmp_path, first, last, early, late, lv_max, hv_max):
    t, *columns = pulse_record(first, last, early, late)
    write_wrdata(tmp_path / "pulse.dat", t, *columns)
    write_dc(tmp_path, bias_en=1.08, en=1.08)

    status, figures = run_post("pulse_post", tmp_path, VDD="1.08")

    fine = np.linspace(4.5e-9, 5.5e-9, 200001)
    swing = last * np.ptp(bump(fine, 5e-9, SIGMA) * np.cos(2 * np.pi * F0 * (fine - 5e-9)))
    spread = 1 / (2 * math.sqrt(2) * math.pi * SIGMA)
    inband = norm.cdf((10.6e9 - F0) / spread) - norm.cdf((3.1e9 - F0) / spread)

    assert status == 0
    assert figures["vpp_v"] == pytest.approx(swing, rel=1e-3)
    assert figures["vpp_over_vdd"] == pytest.approx(swing / 1.08, rel=1e-3)
    assert figures["inband_pct"] == pytest.approx(100 * inband, abs=0.1)
    assert figures["duration_ns"] == pytest.approx(2e9 * SIGMA * math.sqrt(2 * math.log(10)), abs=0.002)
    assert figures["vds_lv_max_v"] == pytest.approx(lv_max, abs=2e-3)
    assert figures["vds_hv_max_v"] == pytest.approx(hv_max, abs=2e-3)
    assert figures["mid_rest_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["vgc_dip_v"] == pytest.approx(0.07, abs=2e-3)


@pytest.mark.parametrize("vgc, vdrv, vcn", [(1.65, 1.2, 0.5), (1.6, 1.3, 0.6)])
def test_pulse_post_measures_the_bias_against_its_dc_level(tmp_path, vgc, vdrv, vcn):
    t, *columns = pulse_record(1.0, 1.0, (0.1, 0.1), (0.1, 0.1))
    write_wrdata(tmp_path / "pulse.dat", t, *columns)
    write_dc(tmp_path, vgc=vgc, vdrv=vdrv, vcn=vcn)

    status, figures = run_post("pulse_post", tmp_path, VDD="1.2")

    assert status == 0
    assert figures["vgc_v"] == pytest.approx(1.62, abs=1e-6)
    assert figures["vgc_dc_pct"] == pytest.approx(100 * abs(1.62 - vgc) / vgc, abs=1e-4)
    assert figures["vdrv_dc_pct"] == pytest.approx(100 * abs(1.17 - vdrv) / vdrv, abs=1e-4)
    assert figures["vcn_dc_pct"] == pytest.approx(100 * abs(0.55 - vcn) / vcn, abs=1e-4)


@pytest.mark.parametrize("case", ["no file", "no vdd", "eight columns", "nan", "no trigger", "short lead",
                                  "no dc file", "failed op", "garbled dc", "dc twice", "asleep", "sweep short",
                                  "unknown node", "ready late", "ready falls", "ready always high"])
def test_pulse_post_fails_on_bad_input(tmp_path, case):
    t, *columns = pulse_record(1.0, 1.0, (0.1, 0.1), (0.1, 0.1))
    vdd = "1.2"
    if case == "no vdd":
        vdd = None
    elif case == "eight columns":
        columns = columns[:8]
    elif case == "nan":
        columns[1][4000] = np.nan
    elif case == "no trigger":
        columns[0] = np.zeros_like(t)
    elif case == "short lead":
        columns[8] = ready_at(t, 3.75e-9)
        keep = t > 3.7e-9
        t, columns = t[keep], [column[keep] for column in columns]
    elif case == "ready late":
        columns[8] = ready_at(t, 4.5e-9)
    elif case == "ready falls":
        columns[8] = ready_at(t, 0.5e-9, fall=6e-9)
    elif case == "ready always high":
        columns[8] = np.full_like(t, 1.2)
    if case != "no file":
        write_wrdata(tmp_path / "pulse.dat", t, *columns)
    write_dc(tmp_path, bias_en=0.0 if case == "asleep" else 1.2, en=0.96 if case == "sweep short" else 1.2)
    dc = tmp_path / "awake_dc.txt"
    if case == "no dc file":
        dc.unlink()
    elif case == "failed op":
        dc.write_text("")
    elif case == "garbled dc":
        dc.write_text(dc.read_text().replace("vdrv = 1.2", "vdrv = 1.2x"))
    elif case == "dc twice":
        dc.write_text(dc.read_text() + "vgc = 1.7\n")
    elif case == "unknown node":
        dc.write_text(dc.read_text() + "vcp = 0.7\n")

    status, _ = run_post("pulse_post", tmp_path, VDD=vdd)
    assert status != 0


# energy

ENERGY_EDGES = [20e-9 + 100e-9 * k for k in range(6)]


def energy_record(edges, stop, gate_steps=(0.0, 0.0, 0.0, 0.0)):
    """Triggers at `edges`; VDD carries 10 MHz and 30 MHz current tones against a 10 MHz ripple.

    The trigger ramps take 2 ns, so the sub-ns steps resolve them. A 2 mA start-up
    current flows before 200 ns, which the window must leave out. vgc lies 30 mV low
    at the first of the last five edges and gate_steps off 1.6 V before each of the four
    counted ones; vdrv rests at 1.19 V, vcn at 0.54 V, and RDY rises at 10 ns.
    """
    t = uneven_grid((0, stop, 0.3e-9), (0.15e-9, stop, 0.7e-9))
    trig = np.zeros_like(t)
    for edge in edges:
        trig = np.maximum(trig, np.interp(t, [edge - 1e-9, edge + 1e-9, edge + 20e-9, edge + 22e-9],
                                          [0, 1.2, 1.2, 0], left=0, right=0))
    omega = 2 * np.pi * 10e6
    vdd = 1.2 + 0.05 * np.sin(omega * t)
    idd = -(1e-3 + 0.4e-3 * np.sin(omega * t) + 0.3e-3 * np.sin(3 * omega * t)
            + np.interp(t, [190e-9, 200e-9], [2e-3, 0]))
    vcas, icas = np.full_like(t, 1.8), np.full_like(t, -5e-6)
    vref, iref = np.full_like(t, 1.2), np.full_like(t, 10e-6)
    ready = ready_at(t, 10e-9)
    levels = [1.57, *(1.6 + np.array(gate_steps))]
    knots = [(edge + offset, level) for edge, level in zip(edges[-5:], levels) for offset in (-10e-9, 5e-9)]
    cascode = np.interp(t, *zip(*knots))
    supply, bias = np.full_like(t, 1.19), np.full_like(t, 0.54)
    return t, trig, vdd, idd, vcas, icas, vref, iref, ready, cascode, supply, bias


@pytest.mark.parametrize("gate_steps, worst", [
    ((0.0, 0.008, -0.016, 0.004), 0.016),
    ((0.004, -0.016, 0.008, 0.0), 0.016),
    ((-0.004, 0.0, 0.0, 0.012), 0.012),
    ((0.012, 0.0, 0.0, -0.004), 0.012),
])
def test_energy_post_averages_the_last_four_periods(tmp_path, gate_steps, worst):
    write_wrdata(tmp_path / "energy.dat", *energy_record(ENERGY_EDGES, 630e-9, gate_steps))
    write_dc(tmp_path, vgc=1.6)

    status, figures = run_post("energy_post", tmp_path, VDD="1.2")

    per_pulse = (1.2 * 1e-3 + 0.05 * 0.4e-3 / 2 + 1.8 * 5e-6 + 1.2 * 10e-6) * 100e-9
    assert status == 0
    assert figures["pulse_pj"] == pytest.approx(1e12 * per_pulse, rel=1e-5)
    assert figures["vgc_dc_pct"] == pytest.approx(100 * worst / 1.6, abs=1e-4)
    assert figures["vdrv_dc_pct"] == pytest.approx(100 * 0.01 / 1.2, abs=1e-4)
    assert figures["vcn_dc_pct"] == pytest.approx(100 * 0.04 / 0.5, abs=1e-4)


@pytest.mark.parametrize("case", ["four edges", "short record", "uneven edges", "no file", "ten columns",
                                  "no dc file", "failed op", "ready late", "ready falls"])
def test_energy_post_fails_on_bad_input(tmp_path, case):
    edges = list(ENERGY_EDGES)
    stop = 630e-9
    if case == "four edges":
        edges = edges[2:]
    elif case == "short record":
        stop = 600e-9
    elif case == "uneven edges":
        edges[3] += 5e-9
    t, *columns = energy_record(edges, stop)
    if case == "ten columns":
        columns = columns[:10]
    elif case == "ready late":
        columns[7] = ready_at(t, 150e-9)
    elif case == "ready falls":
        columns[7] = ready_at(t, 10e-9, fall=450e-9)
    if case != "no file":
        write_wrdata(tmp_path / "energy.dat", t, *columns)
    if case != "no dc file":
        write_dc(tmp_path)
    if case == "failed op":
        (tmp_path / "awake_dc.txt").write_text("")

    status, _ = run_post("energy_post", tmp_path, VDD="1.2")
    assert status != 0


# wakeup

BURSTS = (150e-9, 250e-9, 350e-9)
CARRIER = 5e9


def gate_ramp(t):
    """vgc from 1.4 V at the start to 1.6 V at 300 ns, and flat after."""
    return np.interp(t, [0, 300e-9], [1.4, 1.6])


def wakeup_record(amplitudes, starts=BURSTS):
    """EN rises through half height at 10.5 ns; each burst is four whole cycles of a 5 GHz sine.

    RDY rises at 140 ns, vdrv rests at 1.17 V and vcn at 0.45 V.
    """
    pieces = [(0, 400e-9, 1e-9)] + [(start - 1e-9, start + 2e-9, 1e-12) for start in starts]
    t = uneven_grid(*pieces)
    enable = np.interp(t, [10e-9, 11e-9], [0, 1.2])
    out = np.zeros_like(t)
    for start, amplitude in zip(starts, amplitudes):
        inside = (t >= start) & (t <= start + 4 / CARRIER)
        out[inside] = amplitude * np.sin(2 * np.pi * CARRIER * (t[inside] - start))
    ready = ready_at(t, 140e-9)
    return t, enable, out, ready, gate_ramp(t), np.full_like(t, 1.17), np.full_like(t, 0.45)


def burst_start(index, amplitudes):
    level = 0.2 * max(amplitudes) / amplitudes[index]
    return BURSTS[index] + math.asin(level) / (2 * math.pi * CARRIER)


def run_wakeup(folder):
    return run_post("wakeup_post", folder, VDD="1.2")


@pytest.mark.parametrize("amplitudes, settled_burst", [
    ((0.5, 0.95, 1.0), 1),
    ((1.25, 1.05, 1.0), 1),
    ((1.0, 0.5, 1.0), 0),
    ((1.0, 1.0, 0.5), 2),
])
def test_wakeup_post_finds_the_first_settled_burst(tmp_path, amplitudes, settled_burst):
    write_wrdata(tmp_path / "wakeup.dat", *wakeup_record(amplitudes))
    write_dc(tmp_path)

    status, figures = run_wakeup(tmp_path)

    first, reference = burst_start(0, amplitudes) - 1e-9, burst_start(2, amplitudes) - 1e-9
    assert status == 0
    assert figures["t_wake_ns"] == pytest.approx(1e9 * (burst_start(settled_burst, amplitudes) - 10.5e-9),
                                                 abs=1e-3)
    assert figures["vpp_first_over_ref"] == pytest.approx(amplitudes[0] / amplitudes[2], rel=1e-3)
    assert figures["vgc_first_v"] == pytest.approx(gate_ramp(first), abs=1e-5)
    assert figures["vgc_ref_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["vgc_dc_pct"] == pytest.approx(100 * 0.05 / 1.65, abs=1e-4)
    assert figures["vdrv_dc_pct"] == pytest.approx(100 * 0.03 / 1.2, abs=1e-4)
    assert figures["vcn_dc_pct"] == pytest.approx(100 * 0.05 / 0.5, abs=1e-4)


def test_wakeup_post_counts_from_the_last_rise_of_en(tmp_path):
    t, enable, *columns = wakeup_record((1.0, 1.0, 1.0))
    enable = enable - np.interp(t, [60e-9, 61e-9, 75e-9, 76e-9], [0, 1.2, 1.2, 0])
    write_wrdata(tmp_path / "wakeup.dat", t, enable, *columns)
    write_dc(tmp_path)

    status, figures = run_wakeup(tmp_path)

    start = BURSTS[0] + math.asin(0.2) / (2 * math.pi * CARRIER)
    assert status == 0
    assert figures["t_wake_ns"] == pytest.approx(1e9 * (start - 75.5e-9), abs=1e-3)


@pytest.mark.parametrize("case", ["one burst", "burst before en", "no file", "nan", "five columns",
                                  "no dc file", "failed op", "asleep", "ready late", "ready falls"])
def test_wakeup_post_fails_on_bad_input(tmp_path, case):
    if case == "one burst":
        columns = list(wakeup_record((1.0,), starts=(150e-9,)))
    elif case == "burst before en":
        columns = list(wakeup_record((1.0, 1.0), starts=(5e-9, 150e-9)))
    else:
        columns = list(wakeup_record((1.0, 1.0, 1.0)))
    if case == "nan":
        columns[2][10] = np.nan
    elif case == "five columns":
        columns = columns[:6]
    elif case == "ready late":
        columns[3] = ready_at(columns[0], 360e-9)
    elif case == "ready falls":
        columns[3] = ready_at(columns[0], 140e-9, fall=300e-9)
    if case != "no file":
        write_wrdata(tmp_path / "wakeup.dat", *columns)
    if case != "no dc file":
        write_dc(tmp_path, bias_en=0.3 if case == "asleep" else 1.2)
    if case == "failed op":
        (tmp_path / "awake_dc.txt").write_text("")

    status, _ = run_wakeup(tmp_path)
    assert status != 0


# sleep

def sleep_record(stop, inner_peak, outer_peak):
    """Supply currents as ngspice reports them, negative when delivered, and the pin current
    through a series source, positive into the pin. Start-up current ends at 150 ns."""
    t = uneven_grid((0, stop, 0.37e-9), (0.1e-9, stop, 1.3e-9))
    idd = -(2e-6 + np.interp(t, [140e-9, 150e-9], [5e-6, 0]) + 1e-6 * np.sin(2 * np.pi * 40e6 * t))
    icas = np.full_like(t, -0.3e-6)
    iref = np.full_like(t, 0.05e-6)
    pin = 1.2 + inner_peak * bump(t, stop - 50e-9, 2e-9) + outer_peak * bump(t, 100e-9, 2e-9)
    return t, idd, icas, iref, pin


@pytest.mark.parametrize("inner_peak, outer_peak", [(0.05, 0.1), (0.1, 0.05)])
def test_sleep_post_averages_the_last_100_ns(tmp_path, inner_peak, outer_peak):
    write_wrdata(tmp_path / "sleep.dat", *sleep_record(300e-9, inner_peak, outer_peak))

    status, figures = run_post("sleep_post", tmp_path)

    assert status == 0
    assert figures["idd_vdd_ua"] == pytest.approx(2.0, abs=2e-4)
    assert figures["idd_vcas_ua"] == pytest.approx(0.3, abs=1e-6)
    assert figures["iref_ua"] == pytest.approx(0.05, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(2.35, abs=2e-4)
    assert figures["iref_pin_v"] == pytest.approx(1.2 + inner_peak, abs=1e-3)


@pytest.mark.parametrize("case", ["short record", "no file", "three columns", "text"])
def test_sleep_post_fails_on_bad_input(tmp_path, case):
    columns = sleep_record(80e-9 if case == "short record" else 300e-9, 0.0, 0.0)
    if case == "three columns":
        columns = columns[:4]
    if case == "text":
        (tmp_path / "sleep.dat").write_text(" 0 a 0 b 0 c 0 d\n 1 a 1 b 1 c 1 d\n")
    elif case != "no file":
        write_wrdata(tmp_path / "sleep.dat", *columns)

    status, _ = run_post("sleep_post", tmp_path)
    assert status != 0
