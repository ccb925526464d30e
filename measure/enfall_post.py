import sys

from measure.post import read, run, setting
from measure.shaper import time_above
from measure.waveform import rising_edges, window


def measure():
    t, (enable, trig, gate, drain, middle, ground) = read("enfall.dat", 6)
    vdd = setting("VDD")

    # the enable's fall is the last rising edge of its inverse
    fall = rising_edges(t, vdd - enable)[-1]
    times, level = window(t, gate - ground, fall, t[-1])
    return {
        "gate_on_ps": 1e12 * time_above(times, level, vdd / 2),
        "trig_delay_ps": 1e12 * (rising_edges(t, trig)[-1] - fall),
        "vds_lv_max_v": float((middle - ground).max()),
        "vds_hv_max_v": float((drain - middle).max()),
    }


if __name__ == "__main__":
    sys.exit(run(measure))
