import numpy as np

from measure.pulse import inband_fraction
from measure.waveform import checked, crossings

LOAD_OHM = 50.0


def gate_width(t, gate, level):
    """Time between the first rise of the gate through level and its next fall."""
    rises = crossings(t, gate, level, rising=True)
    if rises.size == 0:
        raise ValueError(f"the switch gate never rises through {level:.3g} V")
    falls = crossings(t, gate, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError("the switch gate never falls back")
    return float(falls[0] - rises[0])


def stack_figures(t, gate, drain, middle, out, feed, feed_current, cascode_gate, vdd, start):
    """Figures of one pulse of the short bench; start is the time of the early step."""
    t, gate, drain, middle, out, feed, feed_current, cascode_gate = checked(
        t, gate, drain, middle, out, feed, feed_current, cascode_gate)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive number")
    if not t[0] <= start < t[-1]:
        raise ValueError("the early step lies outside the record")

    e_l1 = float(np.trapezoid(feed * feed_current, t))
    e_load = float(np.trapezoid(out**2 / LOAD_OHM, t))
    if e_l1 <= 0:
        raise ValueError("no energy was drawn through L1")
    rest = cascode_gate[t <= start]
    supply_rest = feed[t <= start]

    inband = inband_fraction(t, out)
    return {
        "vpp_v": float(out.max() - out.min()),
        "inband_pct": 100 * inband,
        "e_l1_pj": 1e12 * e_l1,
        "e_load_pj": 1e12 * e_load,
        "e_load_inband_pj": 1e12 * e_load * inband,
        "share_pct": 100 * e_load / e_l1,
        "gate_width_ps": 1e12 * gate_width(t, gate, 0.5 * vdd),
        "gate_top_v": float(gate.max()),
        "vds_lv_max_v": float(middle.max()),
        "mid_rest_v": float(middle[t <= start].mean()),
        "vds_hv_max_v": float((drain - middle).max()),
        "vgc_dip_v": float(rest.mean() - cascode_gate.min()),
        "vdd_sag_v": float(supply_rest.mean() - feed.min()),
    }
