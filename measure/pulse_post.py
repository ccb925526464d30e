import sys

import numpy as np

from measure.awake import check_release, dc_distances, read_dc
from measure.post import read, run, setting
from measure.pulse import duration, inband_fraction, vpp
from measure.waveform import mean, rising_edges, window

LEAD = 0.2e-9
REST = 0.5e-9
# vectors that benches/pulse.sp writes into pulse.dat
PULSE_VECTORS = 9


def vgc_dip(t, cascode, edge):
    """Fall of the cascode gate below its level at the trigger edge, after the edge."""
    _, after = window(t, cascode, edge, t[-1])
    return float(after[0] - after.min())


def measure():
    t, (trig, out, drain, middle, ground, cascode, supply, bias, ready) = read("pulse.dat", PULSE_VECTORS)
    vdd = setting("VDD")
    dc = read_dc(vdd)

    edge = rising_edges(t, trig)[-1]
    check_release(t, ready, vdd, edge)
    start, end = edge - LEAD, t[-1]
    times, pulse = window(t, out, start, end)
    swing = vpp(t, out, start, end)

    return {
        "vpp_v": swing,
        "vpp_over_vdd": swing / vdd,
        "inband_pct": 100 * inband_fraction(times, pulse),
        "duration_ns": 1e9 * duration(times, pulse),
        "vds_lv_max_v": float((middle - ground).max()),
        "vds_hv_max_v": float((drain - middle).max()),
        "mid_rest_v": mean(t, middle - ground, edge - REST, edge),
        "vgc_dip_v": vgc_dip(t, cascode - ground, edge),
        "vgc_v": float(np.interp(start, t, cascode)),
        **dc_distances(t, {"vgc": cascode, "vdrv": supply, "vcn": bias}, start, dc),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
