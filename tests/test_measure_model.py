import numpy as np
import pytest

from measure.model import fit_stack, gate_timing, ramp_capacitance, stack_current, vpp_error_pct

VDD = 1.2
TRUE = {"g": 0.9, "isat": 0.3, "vth": 0.5, "alpha": 1.3}


def sweep(values=TRUE, shares=(0.4, 0.55, 0.7, 0.85, 1.0)):
    drain = np.tile(np.arange(0, 1.5, 0.02), len(shares))
    gate = np.repeat([share * VDD for share in shares], drain.size // len(shares))
    return drain, gate, stack_current(drain, gate, VDD, **values)


def trapezoid(t, start, rise, top, fall, height):
    corners = [start, start + rise, start + rise + top, start + rise + top + fall]
    return height * np.interp(t, corners, [0, 1, 1, 0])


def record(edges=(1e-9,), gate_start=1.6e-9, height=VDD):
    t = np.arange(0, 3e-9, 0.5e-12)
    trig = np.zeros_like(t)
    for edge in edges:
        trig = np.maximum(trig, VDD * np.interp(t, [edge, edge + 50e-12], [0, 1]) * (t < edge + 0.3e-9))
    gate = trapezoid(t, gate_start, 40e-12, 60e-12, 30e-12, height)
    return t, trig, gate


# stack current and fit

def test_stack_current_at_full_gate():
    current = stack_current(np.array([1e-3, 0.3, 100.0]), VDD, VDD, 0.9, 0.3, 0.5, 1.3)
    assert current[0] == pytest.approx(0.9e-3, rel=1e-3)
    assert current[1] == pytest.approx(0.27 / np.sqrt(1 + 0.81), rel=1e-9)
    assert current[2] == pytest.approx(0.3, rel=1e-4)


def test_stack_current_falls_with_the_gate():
    low, high = stack_current(1.0, [0.6, VDD], VDD, 0.9, 0.3, 0.5, 1.3)
    assert high == pytest.approx(0.3 / np.sqrt(1 + (0.3 / 0.9) ** 2), rel=1e-6)
    assert 0.0 < low < 0.3 * high


def test_fit_recovers_the_equation():
    fit = fit_stack(*sweep(), VDD)
    assert fit.g == pytest.approx(TRUE["g"], rel=1e-3)
    assert fit.isat == pytest.approx(TRUE["isat"], rel=1e-3)
    assert fit.vth == pytest.approx(TRUE["vth"], abs=2e-3)
    assert fit.alpha == pytest.approx(TRUE["alpha"], abs=1e-2)
    assert fit.rms < 1e-4


@pytest.mark.parametrize("g, isat", [(0.45, 0.6), (1.8, 0.15)])
def test_fit_tells_conductance_from_limit(g, isat):
    fit = fit_stack(*sweep(dict(TRUE, g=g, isat=isat)), VDD)
    assert fit.g == pytest.approx(g, rel=1e-2)
    assert fit.isat == pytest.approx(isat, rel=1e-2)


def test_fit_of_a_cascode_on_its_own_gate_scale():
    vgc = 1.65
    values = {"g": 1.3, "isat": 0.5, "vth": 0.8, "alpha": 1.7}
    middle = np.repeat([0.0, 0.2, 0.4, 0.55, 0.7], 60)
    across = np.tile(np.arange(0, 1.2, 0.02), 5)
    current = stack_current(across, vgc - middle, vgc, **values)
    fit = fit_stack(across, vgc - middle, current, vgc)
    assert fit.g == pytest.approx(1.3, rel=1e-3)
    assert fit.vth == pytest.approx(0.8, abs=2e-3)


@pytest.mark.parametrize("case", ["nan", "short", "one level", "bad scale", "no current", "reversed", "noise",
                                  "lengths"])
def test_fit_rejects_bad_sweeps(case):
    drain, gate, current = sweep()
    arguments = {"full_gate": VDD}
    if case == "nan":
        current[7] = np.nan
    elif case == "short":
        drain, gate, current = drain[:5], gate[:5], current[:5]
    elif case == "one level":
        gate = np.full_like(gate, VDD)
    elif case == "bad scale":
        arguments = {"full_gate": 0.0}
    elif case == "no current":
        current = np.zeros_like(current)
    elif case == "reversed":
        current = -current
    elif case == "noise":
        current = np.abs(np.random.default_rng(1).normal(0, 0.1, current.size))
    else:
        current = current[:-1]
    with pytest.raises(ValueError):
        fit_stack(drain, gate, current, **arguments)


# gate timing

def test_timing_of_a_trapezoid():
    timing = gate_timing(*record(), VDD)
    assert timing.delay == pytest.approx(1.6e-9 + 20e-12 - 1.025e-9, abs=0.5e-12)
    assert timing.window == pytest.approx(60e-12 + 20e-12 + 15e-12, abs=0.5e-12)
    assert timing.rise == pytest.approx(32e-12, abs=0.5e-12)
    assert timing.fall == pytest.approx(24e-12, abs=0.5e-12)
    assert timing.top == pytest.approx(VDD)


@pytest.mark.parametrize("edges", [(0.2e-9, 1e-9), (1e-9, 2.5e-9)])
def test_timing_takes_the_last_trigger_before_the_gate(edges):
    timing = gate_timing(*record(edges), VDD)
    assert timing.delay == pytest.approx(1.6e-9 + 20e-12 - 1.025e-9, abs=0.5e-12)


def test_timing_of_a_short_gate_pulse_fails():
    with pytest.raises(ValueError, match="no width"):
        gate_timing(*record(height=0.85 * VDD), VDD)


@pytest.mark.parametrize("case", ["no trigger", "late trigger", "nan", "lengths"])
def test_timing_rejects_bad_records(case):
    t, trig, gate = record()
    if case == "no trigger":
        trig = np.zeros_like(trig)
    elif case == "late trigger":
        t, trig, gate = record(edges=(2e-9,))
    elif case == "nan":
        gate[100] = np.nan
    else:
        trig = trig[:-1]
    with pytest.raises(ValueError):
        gate_timing(t, trig, gate, VDD)


# capacitance from a rise

def charged(capacitances=(6e-12, 2e-12), knee=0.6, current=0.15, step=0.1e-12):
    """A node charged by a constant current, its capacitance changing at the knee."""
    below, above = capacitances
    t_knee = below * knee / current
    t = np.arange(0, t_knee + above * 2.0 / current, step)
    v = np.where(t < t_knee, current * t / below, knee + current * (t - t_knee) / above)
    return t, v


@pytest.mark.parametrize("capacitances", [(6e-12, 2e-12), (2e-12, 6e-12)])
def test_capacitance_on_each_side_of_the_knee(capacitances):
    t, v = charged(capacitances)
    assert ramp_capacitance(t, v, 0.15, 0.1, 0.5) == pytest.approx(capacitances[0], rel=1e-3)
    assert ramp_capacitance(t, v, 0.15, 1.2, 2.4) == pytest.approx(capacitances[1], rel=1e-3)
    assert ramp_capacitance(t, v, 0.15, 0.3, 0.9) == pytest.approx(
        (0.3 * capacitances[0] + 0.3 * capacitances[1]) / 0.6, rel=1e-3)


def test_capacitance_from_a_current_record():
    t = np.arange(0, 400e-12, 0.5e-12)
    v = np.interp(t, [100e-12, 300e-12], [0, 2.4])
    current = np.where((t > 100e-12) & (t < 300e-12), 60e-15 * 2.4 / 200e-12, 0.0)
    assert ramp_capacitance(t, v, current, 0.3, 2.1) == pytest.approx(60e-15, rel=1e-3)


def test_capacitance_takes_the_last_start_before_the_top():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = np.interp(t, [0, 100e-12, 200e-12, 300e-12, 400e-12, 500e-12, 600e-12],
                  [0, 0.8, 0.0, 0.0, 2.0, 0.0, 2.0])
    assert ramp_capacitance(t, v, 0.1, 0.5, 1.5) == pytest.approx(0.1 * 50e-12, rel=1e-3)


@pytest.mark.parametrize("case", ["no rise", "starts high", "reversed levels", "no current", "nan", "lengths"])
def test_capacitance_rejects_bad_input(case):
    t, v = charged()
    current, low, high = 0.15, 0.1, 0.5
    if case == "no rise":
        high = 5.0
    elif case == "starts high":
        v = v + 1.0
    elif case == "reversed levels":
        low, high = high, low
    elif case == "no current":
        current = 0.0
    elif case == "nan":
        v[50] = np.nan
    else:
        current = np.full(t.size - 1, 0.15)
    with pytest.raises(ValueError):
        ramp_capacitance(t, v, current, low, high)


# vpp error

@pytest.mark.parametrize("model, transistors", [(2.2, 2.0), (1.8, 2.0)])
def test_vpp_error_is_a_magnitude(model, transistors):
    assert vpp_error_pct(model, transistors) == pytest.approx(10.0)


def test_vpp_error_is_against_the_transistors():
    assert vpp_error_pct(3.0, 2.0) == pytest.approx(50.0)
    assert vpp_error_pct(2.0, 3.0) == pytest.approx(100 / 3)


@pytest.mark.parametrize("model, transistors", [(2.0, 0.0), (float("nan"), 2.0), (2.0, -1.0)])
def test_vpp_error_rejects_bad_values(model, transistors):
    with pytest.raises(ValueError):
        vpp_error_pct(model, transistors)
