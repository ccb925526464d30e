"""Coordinate search of the stack width and the six network values on the short stack bench."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from benches.stack import DESIGN

CORNERS = ("tt", "slow", "slow_hot", "fast")
VPP_CORNERS = ("slow_hot", "slow")
INBAND_MIN_PCT = 77.0
ENERGY_MAX_PJ = 17.0
VDS_LV_MAX_V = 1.2
# the bench has no sink, so M1's peak is judged as its kick above a middle node resting where the replica holds it
MID_REST_V = 0.95
VDS_HV_MAX_V = 3.0

# "level" widens the stack by the step and lowers the drain side's impedance by the same factor
FIRST_STEP = {"level": 1.3, "w1": 1.3, "l1": 1.3, "c1": 1.5, "l2": 1.3, "c2": 1.4, "c3": 1.3, "l3": 1.4}
LIMITS = {"w1": (400, 2400), "l1": (0.08, 0.6), "c1": (60, 2000), "l2": (0.1, 1.5),
          "c2": (60, 1200), "c3": (150, 2500), "l3": (0.5, 6.0)}
ROUNDS = 4
MAX_CANDIDATES = 64
# an excess of 1 pJ at tt outweighs any gain in Vpp that it could buy
ENERGY_PENALTY_V_PER_PJ = 0.5

LINE = re.compile(r"^stack (\w+)[^:]*: (.*)$", re.M)


def run_candidate(design, folder, config):
    command = ["signoff", "sim", config, "stack", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", "2", "--schematic", "--out", str(folder)]
    for name, value in design.items():
        command += ["--at", f"{name}={value:.5g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for corner, fields in LINE.findall(result.stdout):
        figures[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", fields)}
    missing = [corner for corner in CORNERS if "vpp_v" not in figures.get(corner, {})]
    if missing:
        raise RuntimeError(f"no figures at {missing}; see {folder}\n{result.stdout}{result.stderr}")
    return figures


def lv_peak(figures):
    return MID_REST_V + figures["vds_lv_max_v"] - figures["mid_rest_v"]


def score(figures):
    """Worst Vpp at the slow corners, less penalties for every target missed."""
    vpp = min(figures[corner]["vpp_v"] for corner in VPP_CORNERS)
    inband = min(figures[corner]["inband_pct"] for corner in CORNERS)
    energy = figures["tt"]["e_l1_pj"]
    vds_lv = max(lv_peak(figures[corner]) for corner in CORNERS)
    vds_hv = max(figures[corner]["vds_hv_max_v"] for corner in CORNERS)
    penalty = (0.05 * max(0.0, INBAND_MIN_PCT - inband) + ENERGY_PENALTY_V_PER_PJ * max(0.0, energy - ENERGY_MAX_PJ)
               + 2.0 * max(0.0, vds_lv - VDS_LV_MAX_V) + 2.0 * max(0.0, vds_hv - VDS_HV_MAX_V))
    return vpp - penalty


def summary(design, figures):
    values = " ".join(f"{name}={value:.4g}" for name, value in design.items())
    vpp = " ".join(f"{corner}={figures[corner]['vpp_v']:.3f}" for corner in CORNERS)
    inband = min(figures[corner]["inband_pct"] for corner in CORNERS)
    vds_lv = max(lv_peak(figures[corner]) for corner in CORNERS)
    vds_hv = max(figures[corner]["vds_hv_max_v"] for corner in CORNERS)
    return (f"{values} | vpp {vpp} | inband_min={inband:.1f} e_tt={figures['tt']['e_l1_pj']:.2f} "
            f"share_tt={figures['tt']['share_pct']:.1f} vds_lv={vds_lv:.3f} vds_hv={vds_hv:.3f} "
            f"sag_slow_hot={figures['slow_hot']['vdd_sag_v']:.3f}")


def clamp(name, value):
    low, high = LIMITS[name]
    return min(high, max(low, value))


def moved(design, name, factor):
    trial = dict(design)
    if name != "level":
        trial[name] = clamp(name, design[name] * factor)
        return trial
    for key, power in (("w1", 1), ("l1", -1), ("c1", 1), ("l2", -1), ("c2", 1)):
        trial[key] = clamp(key, design[key] * factor**power)
    return trial


def search(start, folder, config, held):
    count = 0

    def evaluate(design):
        nonlocal count
        count += 1
        figures = run_candidate(design, folder / f"run{count:03d}", config)
        value = score(figures)
        print(f"{count:3d} score={value:.4f} {summary(design, figures)}", flush=True)
        return value, figures

    best = dict(start)
    best_score, best_figures = evaluate(best)
    steps = {name: step for name, step in FIRST_STEP.items() if name not in held}
    if "w1" in held:
        steps.pop("level", None)
    for _ in range(ROUNDS):
        for name in steps:
            for direction in (1, -1):
                if count >= MAX_CANDIDATES:
                    return best, best_figures, count
                trial = moved(best, name, steps[name] ** direction)
                if trial == best:
                    continue
                value, figures = evaluate(trial)
                if value > best_score:
                    best, best_score, best_figures = trial, value, figures
                    break
        steps = {name: math.sqrt(step) for name, step in steps.items()}
    return best, best_figures, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/rieta.toml")
    parser.add_argument("--out", default="build/search")
    parser.add_argument("--start", nargs="*", default=[], metavar="NAME=VALUE")
    parser.add_argument("--hold", nargs="*", default=[], metavar="NAME", help="values left as they start")
    arguments = parser.parse_args()

    start = dict(DESIGN)
    unknown = [name for name in arguments.hold if name not in start]
    if unknown:
        parser.error(f"unknown design values {unknown}")
    for item in arguments.start:
        name, _, value = item.partition("=")
        if name not in start:
            parser.error(f"unknown design value {name}")
        start[name] = float(value)

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    best, figures, count = search(start, folder, arguments.config, set(arguments.hold))
    print(f"best after {count} candidates: {summary(best, figures)}")
    for corner in CORNERS:
        fields = ", ".join(f"{name}={value:.4g}" for name, value in figures[corner].items())
        print(f"{corner}: {fields}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
