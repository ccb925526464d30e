import sys

import numpy as np

from measure.awake import check_release, dc_distances, read_dc
from measure.post import read, run, setting
from measure.pulse import bursts, vpp
from measure.waveform import rising_edges

SETTLED = 0.1

# the bias is read this long before a burst crosses its threshold, ahead of the switch gate's edge
LEAD = 1e-9


def measure():
    t, (enable, out, ready, cascode, supply, bias) = read("wakeup.dat", 6)
    vdd = setting("VDD")
    dc = read_dc(vdd)

    # a short low pulse on EN restarts the count, so the wake-up runs from the last rise
    edge = rising_edges(t, enable)[-1]

    spans = bursts(t, out)
    if len(spans) < 2:
        raise ValueError(f"only {len(spans)} output bursts found, at least 2 are needed")
    if spans[0][0] < edge:
        raise ValueError(f"the output pulses at {spans[0][0]:.6g} s, before EN rises")
    first, reference = spans[0][0] - LEAD, spans[-1][0] - LEAD
    check_release(t, ready, vdd, reference)

    swings = [vpp(t, out, start, end) for start, end in spans]
    settled = swings[-1]
    woken = next(start for (start, _), swing in zip(spans, swings)
                 if abs(swing - settled) <= SETTLED * settled)
    return {
        "t_wake_ns": 1e9 * (woken - edge),
        "vpp_first_over_ref": swings[0] / settled,
        "vgc_first_v": float(np.interp(first, t, cascode)),
        "vgc_ref_v": float(np.interp(reference, t, cascode)),
        **dc_distances(t, {"vgc": cascode, "vdrv": supply, "vcn": bias}, reference, dc),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
