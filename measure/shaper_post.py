import sys

from measure.post import read, run, setting
from measure.shaper import excursion_after, gate_pulse
from measure.waveform import crossings


def measure(name):
    t, (trig, gate, ground) = read(name, 3)
    vdd = setting("VDD")
    gate = gate - ground

    # the trigger is a single high pulse
    rises = crossings(t, trig, vdd / 2, rising=True)
    falls = crossings(t, trig, vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise ValueError(f"expected one trigger pulse, found {rises.size} rising and "
                         f"{falls.size} falling edges")

    figures = {"fall_excursion_over_vdd": excursion_after(t, gate, falls[0]) / vdd}

    # The gate pulse belongs to the rising edge, anything later to the fall. A gate that is not one whole
    # pulse before TRIG falls gives no gate figures, but its excursion after the fall is still reported,
    # because a gate that follows TRIG is the case that the excursion exists to show.
    before_fall = t <= falls[0]
    try:
        pulse = gate_pulse(t[before_fall], gate[before_fall], vdd)
    except ValueError as error:
        print(f"shaper_post: no gate figures: {error}", file=sys.stderr)
        return figures
    figures.update({
        "width_ps": 1e12 * pulse.width,
        "top_v": pulse.top,
        "rise_ps": 1e12 * pulse.rise,
        "fall_ps": 1e12 * pulse.fall,
    })
    return figures


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "shaper.dat"
    sys.exit(run(lambda: measure(name)))
