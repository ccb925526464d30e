import sys

from measure.post import read, run, setting
from measure.shaper import width_at_half


def measure():
    t, (early, gate, ground) = read("core.dat", 3)
    shape = width_at_half(t, gate - ground)
    return {"width_ps": 1e12 * shape.width, "rise_ps": 1e12 * shape.rise, "fall_ps": 1e12 * shape.fall}


if __name__ == "__main__":
    sys.exit(run(measure))
