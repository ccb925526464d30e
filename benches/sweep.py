"""Optimum load of the switch stack: energy per pulse into a resistor behind an RF choke."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.sweep import optimum_load

LOADS_OHM = (2, 3, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60)
GATE_WIDTH_PS = 90.0
RAMP_PS = 40.0
START_PS = 100.0
STOP_PS = 1500.0
CALIBRATION_LOAD_OHM = 10
CALIBRATION_STEPS = 9
INPUT_WIDTH_RANGE_PS = (50.0, 250.0)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff")


def prepare(folder):
    """ngspice reads the kit's OSDI models from a .spiceinit in its working folder."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")


def stack_deck(env, input_width_ps, loads_ohm, title):
    """The stack driven from a 90 ps trapezoid through a kit inverter, its drain on a resistor behind a choke."""
    vdd = env["vdd"]
    fall_start = START_PS + input_width_ps
    # inverted trapezoid, since the kit inverter turns it into the positive pulse at IN
    source = (f"0 {vdd} {START_PS}p {vdd} {START_PS + RAMP_PS}p 0 "
              f"{fall_start}p 0 {fall_start + RAMP_PS}p {vdd}")
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "",
        "vdd vdd 0 {vdd}",
        "vgc vgc 0 {vcas}",
        f"vtrap trap 0 pwl({source})",
        "",
        "* four kit inverters in parallel drive the core's own inverters",
    ]
    lines += [f"xinv{k} in trap vdd 0 sg13g2_inv_16" for k in range(1, 5)]
    lines += [
        "",
        "xstack vdd 0 in vgc d 0 0 tx_pa_core",
        "",
        "* rf choke and dc block, far outside the band",
        "lchoke vdd d 100n",
        "cblock d load 10n",
        f"rload load 0 {loads_ohm[0]}",
        "",
        ".control",
        "set num_threads=1",
    ]
    half = vdd / 2
    for load in loads_ohm:
        lines += [
            f"alter rload = {load}",
            f"tran 1p {STOP_PS}p",
            "let tend = time[length(time) - 1]",
            f"let power = v(load) * v(load) / {load}",
            f"meas tran energy integ power from=0 to={STOP_PS}p",
            f"meas tran gate_width trig v(xstack.g) val={half} rise=1 targ v(xstack.g) val={half} fall=1",
            f'echo "result {load} tend=$&tend energy=$&energy width=$&gate_width"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    body = log.read_text(errors="replace")
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode} on {deck}")
    return body


def parse_results(body, loads_ohm):
    """End time, energy and gate width at each load; a failed measure leaves None."""
    results = {}
    for line in re.findall(r"^result .*$", body, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        load = float(line.split()[1])
        values = {}
        for key in ("tend", "energy", "width"):
            try:
                values[key] = float(fields[key])
            except (KeyError, ValueError):
                values[key] = None
        if values["tend"] is None or values["tend"] < STOP_PS * 1e-12 * (1 - 1e-6):
            raise BenchError(f"the transient at {load:g} ohm did not reach {STOP_PS} ps")
        results[load] = (values["energy"], values["width"])
    missing = [load for load in loads_ohm if float(load) not in results]
    if missing:
        raise BenchError(f"no result for loads {missing}")
    return results


def gate_width_ps(env, input_width_ps, index):
    body = run_ngspice(env["dir"], f"calibrate{index}",
                       stack_deck(env, input_width_ps, (CALIBRATION_LOAD_OHM,), "switch gate width"))
    energy, width = parse_results(body, (CALIBRATION_LOAD_OHM,))[float(CALIBRATION_LOAD_OHM)]
    # no gate width means the pulse died on the way to the switch gate
    return width * 1e12 if width else 0.0


def calibrate(env):
    """Input width that gives 90 ps at the switch gate, by bisection; the gate width rises with the input width."""
    low, high = INPUT_WIDTH_RANGE_PS
    if gate_width_ps(env, high, 0) < GATE_WIDTH_PS:
        raise BenchError(f"even {high} ps at the input gives less than {GATE_WIDTH_PS} ps at the switch gate")
    for step in range(1, CALIBRATION_STEPS + 1):
        middle = 0.5 * (low + high)
        if gate_width_ps(env, middle, step) < GATE_WIDTH_PS:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sweep(env):
    """Energy per pulse in joules at each load, and the switch gate width at each load in seconds."""
    prepare(env["dir"])
    input_width_ps = calibrate(env)
    body = run_ngspice(env["dir"], "sweep", stack_deck(env, input_width_ps, LOADS_OHM, "optimum-load sweep"))
    results = parse_results(body, LOADS_OHM)
    energies = [results[float(load)][0] for load in LOADS_OHM]
    widths = [results[float(load)][1] for load in LOADS_OHM]
    if any(value is None or value <= 0 for value in energies + widths):
        raise BenchError("an energy or gate width measure failed")
    return input_width_ps, energies, widths


def main():
    try:
        env = environment()
        input_width_ps, energies, widths = sweep(env)
        ropt = optimum_load(LOADS_OHM, energies)
    except (BenchError, ValueError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"input_width_ps = {input_width_ps:.1f}")
    print(f"gate_width_ps = {widths[LOADS_OHM.index(CALIBRATION_LOAD_OHM)] * 1e12:.1f}")
    for load, energy in zip(LOADS_OHM, energies):
        print(f"e_pj_r{load} = {energy * 1e12:.4f}")
    print(f"e_max_pj = {max(energies) * 1e12:.4f}")
    print(f"ropt_ohm = {ropt:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
