import sys

from measure.post import read, run, setting
from measure.shaper import gate_pulse


def measure():
    t, (early, gate, ground) = read("core.dat", 3)
    pulse = gate_pulse(t, gate - ground, setting("VDD"))
    return {
        "width_ps": 1e12 * pulse.width,
        "top_v": pulse.top,
        "rise_ps": 1e12 * pulse.rise,
        "fall_ps": 1e12 * pulse.fall,
    }


if __name__ == "__main__":
    sys.exit(run(measure))
