from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from measure.shaper import gate_pulse
from measure.waveform import checked, crossings, window

# equal to drive_smooth in model/rieta_tx.va
DRIVE_SMOOTH = 0.04
ALPHA_RANGE = (1.0, 3.0)
FIT_RMS_LIMIT = 0.05


class StackFit(NamedTuple):
    g: float
    isat: float
    vth: float
    alpha: float
    rms: float


class GateTiming(NamedTuple):
    delay: float
    window: float
    rise: float
    fall: float
    top: float


def softplus(x, scale=DRIVE_SMOOTH):
    return scale * np.logaddexp(0.0, np.asarray(x, dtype=float) / scale)


def stack_current(voltage, gate, full_gate, g, isat, vth, alpha):
    """Current of the switch or the cascode in the model, I = g V / sqrt(1 + (g V / Isat)^2), with g and Isat
    scaled by the gate drive, which is one at full_gate."""
    drive = softplus(np.asarray(gate, dtype=float) - vth) / softplus(full_gate - vth)
    conductance = g * drive
    limit = isat * drive**alpha
    voltage = np.asarray(voltage, dtype=float)
    return conductance * voltage / np.sqrt(1 + (conductance * voltage / limit) ** 2)


def fit_stack(drain, gate, current, full_gate):
    """g, Isat, threshold and exponent of one device from DC points (voltage across it, gate, current).

    full_gate is the gate level of full drive. The fit fails past FIT_RMS_LIMIT, its rms error over the
    largest current.
    """
    drain, gate, current = (np.asarray(values, dtype=float) for values in (drain, gate, current))
    if drain.ndim != 1 or drain.shape != gate.shape or drain.shape != current.shape:
        raise ValueError("drain, gate and current must be lists of equal length")
    if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ValueError("a dc point holds a non-finite value")
    if drain.size < 8:
        raise ValueError(f"{drain.size} points are too few for a fit of four parameters")
    if not (np.isfinite(full_gate) and full_gate > 0):
        raise ValueError(f"full gate level {full_gate!r} is not a positive number")
    if np.ptp(gate) < 0.1 * full_gate:
        raise ValueError("the gate level spans too little of its range for the threshold to be fitted")
    scale = float(np.abs(current).max())
    if not scale > 0:
        raise ValueError("the device carries no current")
    if np.any(current[drain > 0] < -1e-3 * scale):
        raise ValueError("the current flows against a positive drain voltage")

    # start from the knee of the curve with the strongest drive
    top = gate >= gate.max() - 0.05 * full_gate
    low = top & (drain > 0) & (drain <= 0.1 * drain[top].max())
    if np.count_nonzero(low) < 2:
        raise ValueError("too few points lie near zero drain at the strongest drive")
    g_start = float(np.median(current[low] / drain[low]))
    isat_start = 1.1 * float(current[top].max())
    start = [np.log(g_start), np.log(isat_start), 0.3 * full_gate, 1.3]

    def residual(p):
        model = stack_current(drain, gate, full_gate, np.exp(p[0]), np.exp(p[1]), p[2], p[3])
        return (model - current) / scale

    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.0, ALPHA_RANGE[0]],
                                                    [np.inf, np.inf, full_gate, ALPHA_RANGE[1]]))
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if not result.success or rms > FIT_RMS_LIMIT:
        raise ValueError(f"the fit misses by {100 * rms:.1f}% rms of the largest current")
    g, isat, vth, alpha = float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2]), float(result.x[3])
    return StackFit(g, isat, vth, alpha, rms)


def gate_timing(t, trig, gate, vdd):
    """Delay from the trigger's rise through vdd/2 to the gate's, the gate's width there, and its edges.

    The trigger edge is the last one before the gate rises. A gate pulse under 90% of vdd has no timing.
    """
    t, trig, gate = checked(t, trig, gate)
    pulse = gate_pulse(t, gate, vdd)
    gate_up = crossings(t, gate, 0.5 * vdd, rising=True)[0]
    edges = crossings(t, trig, 0.5 * vdd, rising=True)
    edges = edges[edges < gate_up]
    if edges.size == 0:
        raise ValueError("no trigger edge comes before the gate pulse")
    return GateTiming(float(gate_up - edges[-1]), pulse.width, pulse.rise, pulse.fall, pulse.top)


def ramp_capacitance(t, v, current, low, high):
    """Charge into a node over its rise from low to high, divided by the swing.

    current is one number (a constant source) or a record on t. The rise is the last one
    through low before the first through high.
    """
    t, v = checked(t, v)
    if np.ndim(current) == 0:
        if not (np.isfinite(current) and current > 0):
            raise ValueError(f"current {current!r} is not a positive number")
        current = np.full_like(t, float(current))
    else:
        _, current = checked(t, current)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"levels {low!r} and {high!r} do not rise")
    tops = crossings(t, v, high, rising=True)
    if tops.size == 0:
        raise ValueError(f"the node never rises through {high:.3g} V")
    bottoms = crossings(t, v, low, rising=True)
    bottoms = bottoms[bottoms < tops[0]]
    if bottoms.size == 0:
        raise ValueError(f"the node does not rise from below {low:.3g} V")
    times, flow = window(t, current, bottoms[-1], tops[0])
    charge = float(np.trapezoid(flow, times))
    if not charge > 0:
        raise ValueError("no charge flows in over the rise")
    return charge / (high - low)


def vpp_error_pct(model, transistors):
    """Magnitude of the model's Vpp error against the transistors' Vpp, in percent."""
    for name, value in (("model", model), ("transistor", transistors)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} Vpp {value!r} is not a positive number")
    return float(100 * abs(model - transistors) / transistors)
