"""Optimum load of the switch stack: energy per pulse into a resistor behind an RF choke."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.sweep import load_energy, optimum_load
from measure.waveform import read_wrdata

# about 1.6 between neighbours, and 50 ohm because the energy at slow is flat from 40 to 60 ohm
LOADS_OHM = (2, 4, 6, 10, 16, 25, 40, 50, 60)
GATE_WIDTH_PS = 90.0
EDGE_PS = 30.0
START_PS = 100.0
STOP_PS = 1500.0  # the choke's current decays into 60 ohm over about 2 ns
CALIBRATION_LOAD_OHM = 10
CALIBRATION_STOP_PS = 1000.0  # the late edge crosses the taper by about 600 ps at slow with the widest spacing
CALIBRATION_STEPS = 7
FULL_TOP = 0.9
SPACING_RANGE_PS = (40.0, 250.0)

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


def stack_deck(env, spacing_ps, loads_ohm, title, stop_ps=STOP_PS):
    """The core driven by early and late steps through kit inverters, its drain on a resistor behind a choke."""
    vdd = env["vdd"]
    early = START_PS
    late = START_PS + spacing_ps
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "",
        "* an ideal supply here collapses the time step once the switch turns off",
        "vdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_bond 0.2",
        "lvdd vdd_bond vdd 1n",
        "vgc vgc 0 {vcas}",
        f"vearly early_in 0 pwl(0 {vdd} {early}p {vdd} {early + EDGE_PS}p 0)",
        f"vlate late_in 0 pwl(0 0 {late}p 0 {late + EDGE_PS}p {vdd})",
        "",
        "* early rises and late falls, each through a kit inverter and the transmitter's own taper",
        "xearly early_step early_in vdd 0 sg13g2_inv_4",
        "xlate late_step late_in vdd 0 sg13g2_inv_4",
        "xtaper vdrv 0 early_step late_step early late tx_driver",
        "",
        "* the taper, combiner and inverter 6 on the transmitter's own switched and decoupled supply",
        "xsupply vdd 0 vdd vdrv tx_supply",
    ]
    lines += [
        "",
        "* sink off, c2 and c3 shorted",
        "xstack vdrv 0 early late vgc 0 d 0 0 tx_pa_core",
        "",
        "* rf choke and dc block, far outside the band",
        "* A block of 10 nF at tt, or 1 nF at slow_hot, holds the time step near 0.1 ps from the operating point on,",
        "* so it is 300 pF, which keeps its corner at 270 MHz even at 2 ohm.",
        "lchoke vdd d 100n",
        "cblock d load 300p",
        f"rload load 0 {loads_ohm[0]}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(load) v(xstack.g)",
    ]
    half = vdd / 2
    for load in loads_ohm:
        lines += [
            f"alter rload = {load}",
            f"tran 1p {stop_ps}p 0 2p",
            "let tend = time[length(time) - 1]",
            "let top = maximum(v(xstack.g))",
            f"meas tran gate_width trig v(xstack.g) val={half} rise=1 targ v(xstack.g) val={half} fall=1",
            f"wrdata load{load}.dat v(load)",
            f'echo "result {load} tend=$&tend width=$&gate_width top=$&top"',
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


def parse_results(body, loads_ohm, stop_ps=STOP_PS):
    """End time, gate width and gate top at each load; a failed measure leaves None."""
    results = {}
    for line in re.findall(r"^result .*$", body, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        load = float(line.split()[1])
        values = {}
        for key in ("tend", "width", "top"):
            try:
                values[key] = float(fields[key])
            except (KeyError, ValueError):
                values[key] = None
        if values["tend"] is None or values["tend"] < stop_ps * 1e-12 * (1 - 1e-6):
            raise BenchError(f"the transient at {load:g} ohm did not reach {stop_ps} ps")
        results[load] = (values["width"], values["top"])
    missing = [load for load in loads_ohm if float(load) not in results]
    if missing:
        raise BenchError(f"no result for loads {missing}")
    return results


def gate_pulse(env, spacing_ps, index):
    """Width in ps and top in volts of the switch gate pulse; a pulse that died on the way has width 0."""
    deck = stack_deck(env, spacing_ps, (CALIBRATION_LOAD_OHM,), "switch gate width", CALIBRATION_STOP_PS)
    body = run_ngspice(env["dir"], f"calibrate{index}", deck)
    width, top = parse_results(body, (CALIBRATION_LOAD_OHM,), CALIBRATION_STOP_PS)[float(CALIBRATION_LOAD_OHM)]
    if top is None:
        raise BenchError(f"the gate top measure failed at {spacing_ps:.1f} ps between the steps")
    return (width * 1e12 if width else 0.0), top


def calibrate(env):
    """Narrowest step spacing whose gate pulse is whole (top at 90 % of VDD) and at least 90 ps wide.

    At the slow corners the combiner and inverter 6 need more than 90 ps to bring the gate to its top,
    as they do in the transmitter, so there the top and not the width sets the spacing.
    """
    floor = FULL_TOP * env["vdd"]

    def whole(width, top):
        return width >= GATE_WIDTH_PS and top >= floor

    low, high = SPACING_RANGE_PS
    width_low, top_low = 0.0, 0.0
    width_high, top_high = gate_pulse(env, high, 0)
    if not whole(width_high, top_high):
        raise BenchError(f"even {high} ps between the steps gives no whole {GATE_WIDTH_PS} ps pulse at the switch gate")
    for step in range(1, CALIBRATION_STEPS + 1):
        middle = 0.5 * (low + high)
        width, top = gate_pulse(env, middle, step)
        if whole(width, top):
            high, width_high = middle, width
        else:
            low, width_low, top_low = middle, width, top

    # interpolate only where the width alone bounds the bracket
    if width_low <= 0 or top_low < floor:
        return high
    return low + (high - low) * (GATE_WIDTH_PS - width_low) / (width_high - width_low)


def sweep(env):
    """Whole and in-band energy per pulse at each load in joules, and the gate's width and top at the calibration load."""
    prepare(env["dir"])
    spacing = calibrate(env)
    body = run_ngspice(env["dir"], "sweep", stack_deck(env, spacing, LOADS_OHM, "optimum-load sweep"))
    results = parse_results(body, LOADS_OHM)
    energies, inband = [], []
    for load in LOADS_OHM:
        t, (volts,) = read_wrdata(env["dir"] / f"load{load}.dat", 1)
        whole, part = load_energy(t, volts, load)
        energies.append(whole)
        inband.append(part)
    width, top = results[float(CALIBRATION_LOAD_OHM)]
    if width is None or width <= 0 or top is None:
        raise BenchError("the gate width or top measure failed")
    return spacing, energies, inband, width, top


def main():
    try:
        env = environment()
        spacing, energies, inband, width, top = sweep(env)
        ropt = optimum_load(LOADS_OHM, energies)
    except (BenchError, ValueError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"spacing_ps = {spacing:.1f}")
    print(f"gate_width_ps = {width * 1e12:.1f}")
    print(f"gate_top_v = {top:.3f}")
    for load, whole, part in zip(LOADS_OHM, energies, inband):
        print(f"e_pj_r{load} = {whole * 1e12:.4f}")
        print(f"e_inband_pj_r{load} = {part * 1e12:.4f}")
        print(f"inband_pct_r{load} = {100 * part / whole:.2f}")
    print(f"e_max_pj = {max(energies) * 1e12:.4f}")
    print(f"e_inband_max_pj = {max(inband) * 1e12:.4f}")
    print(f"ropt_ohm = {ropt:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
