"""Match of the network seen from the drain, with the switch on and off, against the optimum load."""

import math
import re
import sys
from pathlib import Path

from benches.sweep import LOADS_OHM, BenchError, environment, prepare, run_ngspice, sweep
from measure.match import worst_gamma
from measure.sweep import optimum_load
from measure.waveform import read_wrdata

TOP_LEVEL = Path("circuits/rieta_tx.sp")
F_LOW_HZ = 3.1e9
F_HIGH_HZ = 10.6e9
POINTS_PER_DECADE = 200
NETWORK_NODES = {"VDD": "vdd", "VSS": "0", "OUT": "out"}


def network_lines(text):
    """Coil and lead instances of rieta_tx, with its ports renamed to the bench's nodes."""
    match = re.search(r"^\.subckt\s+rieta_tx\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("rieta_tx is not in the top-level netlist")
    lines = []
    for line in match.group(1).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 4 or fields[3] not in ("rieta_ind", "rieta_lead"):
            continue
        fields[1:3] = [NETWORK_NODES.get(node, node) for node in fields[1:3]]
        lines.append(" ".join(fields))
    names = {line.split()[0] for line in lines}
    if not {"xl1", "xl2", "xl3", "xlead_feed", "xlead_decap"} <= names:
        raise BenchError(f"the coils or leads of rieta_tx are incomplete: {sorted(names)}")
    return lines


def match_deck(env, network, state):
    """AC current into the drain, the stack held on (gate at VDD) or off (gate at VSS) by its early and late inputs."""
    early = "{vdd}" if state == "on" else "0"
    lines = [
        f"* drain impedance, switch {state}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".param lead=1",
        "",
        "vvdd vdd 0 {vdd}",
        "vgc vgc 0 {vcas}",
        f"vearly early 0 {early}",
        "vlate late 0 {vdd}",
        "xstack vdd 0 early late vgc 0 d x out tx_pa_core",
        "xdecap vl1d 0 vgc tx_decap",
        *network,
        "rload out 0 50",
        "iprobe 0 d dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        f"ac dec {POINTS_PER_DECADE} 1e9 2e10",
        f"wrdata {state}.dat real(v(d)) imag(v(d))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def impedance(folder, state):
    frequency, (real, imaginary) = read_wrdata(folder / f"{state}.dat", 2)
    return frequency, real + 1j * imaginary


def main():
    try:
        env = environment()
        prepare(env["dir"])
        network = network_lines(TOP_LEVEL.read_text())
        _, energies, _, _, _ = sweep(env)
        ropt = optimum_load(LOADS_OHM, energies)
        figures = {"ropt_ohm": ropt}
        for state in ("on", "off"):
            run_ngspice(env["dir"], f"match_{state}", match_deck(env, network, state))
            frequency, z = impedance(env["dir"], state)
            gamma, where = worst_gamma(frequency, z, ropt, F_LOW_HZ, F_HIGH_HZ)
            figures[f"gamma_{state}"] = gamma
            figures[f"return_loss_{state}_db"] = -20 * math.log10(gamma)
            figures[f"worst_{state}_ghz"] = where / 1e9
    except (BenchError, ValueError, OSError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
