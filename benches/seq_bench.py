"""rieta_seq in Icarus under d_cosim, driving the Verilog-A model into the passive network and 50 ohm."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from measure.seq import crossings, expected_pulses, match, pulse_events, releases
from measure.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_VERILOG = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CAP_LIBRARY = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
OSDI = ROOT / "build/rieta_tx.osdi"
CONFIG = ROOT / "signoff/rieta.toml"

VDD = 1.2
CLOCK_START = 10e-9
PERIOD = 25e-9
EDGE = 100e-12
CLEARANCE = 2e-9

# logic edges may lag their cause by the bridges and d_cosim's 10 ps, never lead it
LOGIC_EARLY = 0.2e-9
LOGIC_LATE = 1e-9
PULSE_EARLY = 0.0
PULSE_LATE = 5e-9

# a pulse is an excursion of OUT beyond a tenth of vdd. one below half of vdd is neither a pulse nor silence.
THRESHOLD_OVER_VDD = 0.1
WEAK_OVER_VDD = 0.5
PULSE_GAP = 5e-9

SIGNALS = ("en", "trig", "trig_en", "rdy", "bias_en", "out")


class BenchError(RuntimeError):
    pass


def ns(*times):
    return [time * 1e-9 for time in times]


def clock_edges(stop):
    count = int((stop - CLOCK_START) / PERIOD) + 1
    return [CLOCK_START + k * PERIOD + EDGE / 2 for k in range(count)]


def en_fall_every_count():
    """EN falls before the first gated edge, and after each of the five edges in either clock phase."""
    en, trig = [], [20e-9]
    edge = 2
    for count in range(6):
        for phase_delay in ((4e-9,) if count == 0 else (5e-9, 18e-9)):
            first = CLOCK_START + edge * PERIOD
            rise = first - 7e-9
            fall = rise + phase_delay if count == 0 else first + (count - 1) * PERIOD + phase_delay
            en += [rise, fall]
            trig += [fall + 10e-9, fall + 30e-9]
            edge = int((fall + 60e-9 - CLOCK_START) / PERIOD) + 1
    return {"en": en, "trig": trig, "stop": CLOCK_START + edge * PERIOD}


CASES = {
    "trigger_before_release": {"en": ns(20), "trig": ns(5, 8, 40, 50, 100, 105, 200, 230), "stop": 260e-9},
    "trigger_held_at_release": {"en": ns(20), "trig": ns(60, 200), "stop": 250e-9},
    "short_en_low": {"en": ns(20, 170, 180, 240, 252, 405, 413, 463, 468, 600, 601), "trig": ns(150),
                     "stop": 740e-9},
    "en_fall_every_count": en_fall_every_count(),
    "second_wake": {"en": ns(20, 200, 520), "trig": ns(50, 300, 400), "stop": 680e-9},
}


def pwl(toggles, stop):
    points, level = ["0 0"], 0.0
    for time in toggles:
        points.append(f"{time:.4e} {level:g}")
        level = VDD - level
        points.append(f"{time + EDGE:.4e} {level:g}")
    points.append(f"{stop:.4e} {level:g}")
    return "pwl(" + " ".join(points) + ")"


def check_clearance(name, case):
    edges = clock_edges(case["stop"])
    for time in case["en"]:
        if min(abs(time - edge) for edge in edges) < CLEARANCE:
            raise BenchError(f"{name}: EN toggles at {time * 1e9:.1f} ns, within {CLEARANCE * 1e9:g} ns of a clock edge")


def instance_lines(path, pattern):
    """Instance lines of a circuit file whose names match pattern, end-of-line comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0], re.I):
            lines.append(line.split(";")[0].rstrip())
    return lines


def network():
    """Coils, leads, L1's decoupling and C1 to C3, as the circuit files hold them."""
    coils = instance_lines(ROOT / "circuits/rieta_tx.sp", r"xl[123]|xlead_\w+")
    decap = [line for line in instance_lines(ROOT / "circuits/tx_decap.sp", r"xcv\d+") if "cap_cmim" in line]
    capacitors = instance_lines(ROOT / "circuits/tx_pa_core.sp", r"xc[123]_\d+")
    for what, lines, least in (("coils and leads", coils, 11), ("decoupling", decap, 1), ("c1 to c3", capacitors, 3)):
        if len(lines) < least:
            raise BenchError(f"found {len(lines)} lines of {what} in the circuits, expected at least {least}")
    return [
        ".subckt seq_network VDD VSS d OUT params: lead=1",
        *coils,
        "xdecap vl1d VSS seq_decap",
        *capacitors,
        ".ends seq_network",
        "",
        ".subckt seq_decap VDD VSS",
        *decap,
        ".ends seq_decap",
    ]


def solver_options():
    """The sign-off configuration's solver options; the model's trigger lags stall the default trapezoidal rule."""
    try:
        with open(CONFIG, "rb") as handle:
            options = tomllib.load(handle)["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no solver options in {CONFIG}: {error}")
    return options


def deck(name, case):
    stop = case["stop"]
    half = VDD / 2
    return "\n".join([
        f"rieta seq_bench {name}",
        f".param vdd={VDD} lead=1",
        f".option {solver_options()}",
        f".lib {CAP_LIBRARY} cap_typ",
        f".include {ROOT / 'circuits/inductors.lib'}",
        "",
        *network(),
        "",
        "* bench supply through 0.2 ohm and 1 nH",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_bond 0.2",
        "lvdd vdd_bond vdd 1n",
        "",
        "nstack vdd 0 trig trig_en d rieta_tx",
        ".model rieta_tx rieta_tx_va",
        "xnetwork vdd 0 d out seq_network lead={lead}",
        "rload out 0 50",
        "",
        "* stimulus",
        f"vclk clk 0 pulse(0 {VDD} {CLOCK_START:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "vrst rst_n 0 {vdd}",
        f"ven en 0 {pwl(case['en'], stop)}",
        f"vtrig trig 0 {pwl(case['trig'], stop)}",
        "",
        "* sequencer rtl in icarus",
        "ain [clk rst_n en] [clk_d rst_n_d en_d] logic_in",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        "aseq [clk_d rst_n_d en_d] [bias_en_d trig_en_d rdy_d] rieta_seq_rtl",
        '.model rieta_seq_rtl d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"] delay=10p',
        "aout [bias_en_d trig_en_d rdy_d] [bias_en trig_en rdy] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={VDD} t_rise=50p t_fall=50p)",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        f"tran 10p {stop:.4e} 0 100p",
        f"wrdata {name}.dat " + " ".join(f"v({signal})" for signal in SIGNALS),
        ".endc",
        ".end",
        "",
    ])


def compile_rtl(folder):
    sources = [ROOT / "benches/seq_cosim.sv", ROOT / "rtl/rieta_seq.sv",
               CELL_VERILOG / "sg13g2_stdcell.v", CELL_VERILOG / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    log = folder / "iverilog.log"
    with open(log, "w") as out:
        status = subprocess.run(["iverilog", "-g2012", "-s", "seq_cosim", "-o", "seq_cosim.vvp", *map(str, sources)],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise BenchError(f"iverilog exited with {status.returncode}, see {log}")


def simulate(folder, name, case):
    (folder / f"{name}.sp").write_text(deck(name, case))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode} on {name}, see {log}")
    # a d_cosim that loads no design only warns and leaves its outputs low
    if re.search(r"^\s*error|unable to open|could not|mismatched xspice/co-simulator", text, re.I | re.M):
        raise BenchError(f"ngspice or d_cosim reported a problem on {name}, see {log}")
    t, columns = read_wrdata(folder / f"{name}.dat", len(SIGNALS))
    if t[-1] < case["stop"] * 0.999:
        raise BenchError(f"{name} stopped at {t[-1] * 1e9:.1f} ns of {case['stop'] * 1e9:.1f} ns")
    return t, dict(zip(SIGNALS, columns))


def judge(t, waves, stop):
    """Failures of one run against what the stimulus asks of the sequencer and the model."""
    half = VDD / 2
    en_rising, en_falling = crossings(t, waves["en"], half)
    trig_rising, trig_falling = crossings(t, waves["trig"], half)
    windows = releases(en_rising, en_falling, clock_edges(stop), stop)
    released = [release for release, _ in windows]
    ended = [end for _, end in windows if end < stop]

    failures = []
    measured = crossings(t, waves["trig_en"], half)[0]
    for signal in ("trig_en", "rdy"):
        rising, falling = crossings(t, waves[signal], half)
        failures += match(f"{signal} rise", rising, released, LOGIC_EARLY, LOGIC_LATE)
        failures += match(f"{signal} fall", falling, ended, LOGIC_EARLY, LOGIC_LATE)
    rising, falling = crossings(t, waves["bias_en"], half)
    failures += match("bias_en rise", rising, en_rising, LOGIC_EARLY, LOGIC_LATE)
    failures += match("bias_en fall", falling, en_falling, LOGIC_EARLY, LOGIC_LATE)

    events = pulse_events(t, waves["out"], THRESHOLD_OVER_VDD * VDD, PULSE_GAP)
    failures += [f"weak pulse at {start * 1e9:.2f} ns, {vpp:.3f} V" for start, vpp in events
                 if vpp < WEAK_OVER_VDD * VDD]
    expected = expected_pulses(windows, trig_rising, trig_falling, waves["trig"][0] > half)
    failures += match("pulse", [start for start, _ in events], expected, PULSE_EARLY, PULSE_LATE)
    details = {
        "releases": measured,
        "pulses": [(start, vpp) for start, vpp in events],
    }
    return failures, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("cases", nargs="*", default=list(CASES))
    args = parser.parse_args()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing; build the model with make model")
        unknown = set(args.cases) - set(CASES)
        if unknown:
            raise BenchError(f"unknown cases {sorted(unknown)}")
        compile_rtl(folder)
        for name in args.cases:
            check_clearance(name, CASES[name])
            t, waves = simulate(folder, name, CASES[name])
            failures, details = judge(t, waves, CASES[name]["stop"])
            total += len(failures)
            releases_ns = " ".join(f"{time * 1e9:.2f}" for time in details["releases"]) or "none"
            pulses = " ".join(f"{start * 1e9:.2f} ({vpp:.2f} V)" for start, vpp in details["pulses"]) or "none"
            print(f"{name}: {len(failures)} failures; releases at {releases_ns} ns; pulses at {pulses} ns")
            for failure in failures:
                print(f"  {failure}")
    except (BenchError, ValueError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
