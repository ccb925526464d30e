
import numpy as np
import pytest

from measure.shaper import excursion_after, gate_pulse, time_above

from tests.posts import run_measurement



def trapezoid(t, start, rise, top, fall, height):
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return height * np.interp(t, corners, [0, 1, 1, 0])


def write_wrdata(path, t, *columns):
    with open(path, "w") as file:
        for row in zip(t, *columns):
            file.write("".join(f" {row[0]:.12e} {value:.12e}" for value in row[1:]) + " \n")


def run_post(folder, *arguments, vdd="1.2"):
    return run_measurement("shaper_post", folder, arguments, CORNER="slow", TEMP="-40", VDD=vdd)


def shaper_record(vdd, height, echo=0.0):
    """A trigger from 0.2 to 5.2 ns, a gate trapezoid 0.5 ns in, and an echo of the gate after the fall."""
    t = np.unique(np.round(np.concatenate([np.arange(0, 6e-9, 5e-12),
                                           np.arange(0.45e-9, 0.75e-9, 0.5e-12)]), 15))
    trig = vdd * np.interp(t, [0.2e-9, 0.25e-9, 5.2e-9, 5.25e-9], [0, 1, 1, 0])
    gate = trapezoid(t, 0.5e-9, 40e-12, 50e-12, 30e-12, height)
    gate = gate + trapezoid(t, 5.4e-9, 20e-12, 10e-12, 20e-12, echo)
    ground = 0.05 * np.sin(2 * np.pi * 1e9 * t)
    return t, trig, gate + ground, ground


# gate pulse

@pytest.mark.parametrize("rise, fall", [(40e-12, 25e-12), (25e-12, 40e-12)])
def test_width_top_and_edges_of_a_trapezoid(rise, fall):
    vdd = 1.08
    t = np.linspace(0, 1e-9, 4001)
    pulse = gate_pulse(t, trapezoid(t, 2e-10, rise, 60e-12, fall, vdd), vdd)

    assert pulse.width == pytest.approx(rise / 2 + 60e-12 + fall / 2, abs=1e-14)
    assert pulse.top == pytest.approx(vdd)
    assert pulse.rise == pytest.approx(0.8 * rise, abs=1e-14)
    assert pulse.fall == pytest.approx(0.8 * fall, abs=1e-14)


def test_width_is_taken_at_half_the_supply_not_half_the_top():
    vdd = 1.2
    t = np.linspace(0, 1e-9, 4001)
    # the top is 0.95 vdd, so vdd/2 sits 0.526 of the way up each 40 ps ramp
    pulse = gate_pulse(t, trapezoid(t, 2e-10, 40e-12, 50e-12, 40e-12, 0.95 * vdd), vdd)
    assert pulse.width == pytest.approx(130e-12 - 2 * 40e-12 * 0.5 / 0.95, abs=1e-14)


@pytest.mark.parametrize("share", [0.8, 0.89])
def test_a_pulse_below_ninety_percent_of_the_supply_has_no_width(share):
    vdd = 1.2
    t = np.linspace(0, 1e-9, 4001)
    with pytest.raises(ValueError, match="below 90%"):
        gate_pulse(t, trapezoid(t, 2e-10, 40e-12, 60e-12, 40e-12, share * vdd), vdd)


@pytest.mark.parametrize("case", ["second pulse", "no return", "flat", "nan", "no supply"])
def test_gate_pulse_rejects_what_is_not_one_pulse(case):
    vdd = 1.2
    t = np.linspace(0, 1e-9, 4001)
    v = trapezoid(t, 2e-10, 40e-12, 60e-12, 40e-12, vdd)
    if case == "second pulse":
        v = v + trapezoid(t, 6e-10, 40e-12, 60e-12, 40e-12, vdd)
    elif case == "no return":
        v = trapezoid(t, 2e-10, 40e-12, 2e-9, 40e-12, vdd)
    elif case == "flat":
        v = np.full_like(t, 0.4)
    elif case == "nan":
        v[100] = np.nan
    else:
        vdd = 0.0
    with pytest.raises(ValueError):
        gate_pulse(t, v, vdd)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_excursion_takes_the_largest_value_after_the_start(first, second):
    t = np.linspace(0, 1e-9, 1001)
    v = (trapezoid(t, 1e-10, 10e-12, 10e-12, 10e-12, 1.0)
         + trapezoid(t, 4e-10, 10e-12, 10e-12, 10e-12, first)
         + trapezoid(t, 7e-10, 10e-12, 10e-12, 10e-12, second))
    assert excursion_after(t, v, 3e-10) == pytest.approx(0.3)


# post

@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_post_prints_the_gate_figures_above_the_inner_ground(tmp_path, vdd):
    t, trig, gate, ground = shaper_record(vdd, vdd, echo=0.2 * vdd)
    write_wrdata(tmp_path / "shaper.dat", t, trig, gate, ground)

    status, figures = run_post(tmp_path, vdd=str(vdd))

    assert status == 0
    assert figures["width_ps"] == pytest.approx(20 + 50 + 15, abs=1e-3)
    assert figures["top_v"] == pytest.approx(vdd)
    assert figures["rise_ps"] == pytest.approx(32, abs=1e-3)
    assert figures["fall_ps"] == pytest.approx(24, abs=1e-3)
    assert figures["fall_excursion_over_vdd"] == pytest.approx(0.2, abs=1e-6)


def test_post_reads_the_file_it_is_given(tmp_path):
    t, trig, gate, ground = shaper_record(1.2, 1.2)
    write_wrdata(tmp_path / "trig_edge.dat", t, trig, gate, ground)
    status, figures = run_post(tmp_path, "trig_edge.dat")
    assert status == 0
    assert figures["width_ps"] == pytest.approx(85, abs=1e-3)


@pytest.mark.parametrize("case", ["no file", "no supply", "two columns", "no trigger fall"])
def test_post_fails_without_a_whole_record(tmp_path, case):
    vdd = 1.2
    t, trig, gate, ground = shaper_record(vdd, vdd)
    if case == "no trigger fall":
        trig = vdd * np.interp(t, [0.2e-9, 0.25e-9], [0, 1])
    columns = [trig, gate] if case == "two columns" else [trig, gate, ground]
    if case != "no file":
        write_wrdata(tmp_path / "shaper.dat", t, *columns)

    status, figures = run_post(tmp_path, vdd=None if case == "no supply" else str(vdd))

    assert status != 0
    assert figures == {}


def test_post_gives_no_gate_figures_for_a_low_top(tmp_path):
    vdd = 1.2
    t, trig, gate, ground = shaper_record(vdd, 0.8 * vdd, echo=0.1 * vdd)
    write_wrdata(tmp_path / "shaper.dat", t, trig, gate, ground)

    status, figures = run_post(tmp_path)

    assert status == 0
    assert figures == {"fall_excursion_over_vdd": pytest.approx(0.1, abs=1e-6)}


def test_post_reports_a_gate_that_follows_the_trigger(tmp_path):
    vdd = 1.2
    t, trig, _, ground = shaper_record(vdd, vdd)
    gate = vdd * np.interp(t, [1.0e-9, 1.04e-9, 5.3e-9, 5.33e-9], [0, 1, 1, 0]) + ground
    write_wrdata(tmp_path / "shaper.dat", t, trig, gate, ground)

    status, figures = run_post(tmp_path)

    assert status == 0
    assert figures == {"fall_excursion_over_vdd": pytest.approx(1.0, abs=1e-6)}


# time above a level

def test_time_above_trapezoid():
    t = np.array([0.0, 10e-12, 50e-12, 150e-12, 190e-12, 300e-12])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    # half height is crossed 20 ps into each 40 ps ramp, at 30 ps and 170 ps
    assert time_above(t, v, 0.6) == pytest.approx(140e-12, rel=1e-9)


def test_time_above_two_pulses_add():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where((t > 100e-12) & (t < 200e-12), 1.0, 0.0) + np.where((t > 500e-12) & (t < 800e-12), 1.0, 0.0)
    assert time_above(t, v, 0.5) == pytest.approx(400e-12, abs=3e-12)


def test_time_above_counts_a_pulse_still_high_at_the_end():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t > 900e-12, 1.0, 0.0)
    assert time_above(t, v, 0.5) == pytest.approx(100e-12, abs=2e-12)


def test_time_above_is_zero_below_the_level():
    t = np.linspace(0, 1e-9, 11)
    assert time_above(t, np.full(11, 0.2), 0.5) == 0.0


def test_time_above_rejects_nan():
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros(11)
    v[3] = np.nan
    with pytest.raises(ValueError):
        time_above(t, v, 0.5)
