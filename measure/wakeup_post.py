import sys

from measure.post import read, run
from measure.pulse import bursts, vpp
from measure.waveform import rising_edges

SETTLED = 0.1


def measure():
    t, (enable, out) = read("wakeup.dat", 2)
    # a short low pulse on EN restarts the count, so the wake-up runs from the last rise
    edge = rising_edges(t, enable)[-1]

    spans = bursts(t, out)
    if len(spans) < 2:
        raise ValueError(f"only {len(spans)} output bursts found, at least 2 are needed")
    if spans[0][0] < edge:
        raise ValueError(f"the output pulses at {spans[0][0]:.6g} s, before EN rises")

    swings = [vpp(t, out, start, end) for start, end in spans]
    settled = swings[-1]
    first = next(start for (start, _), swing in zip(spans, swings)
                 if abs(swing - settled) <= SETTLED * settled)
    return {"t_wake_ns": 1e9 * (first - edge)}


if __name__ == "__main__":
    sys.exit(run(measure))
