"""Bode-Fano limit of the drain match, from the optimum load and the stack's own drain capacitance."""

import math
import re
import sys

from benches.sweep import LOADS_OHM, BenchError, environment, prepare, run_ngspice, sweep
from measure.fano import fractional_bandwidth, gamma_min
from measure.sweep import optimum_load

F_LOW_HZ = 3.1e9
F_HIGH_HZ = 10.6e9
F_CENTER_HZ = 6.85e9
GAMMA_10DB = 0.316


def drain_capacitors(netlist_text):
    """The cap_cmim instances of tx_pa_core between its D and VSS ports, as (width, length) strings."""
    match = re.search(r"^\.subckt\s+tx_pa_core\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("tx_pa_core is not in the netlist")
    body = match.group(2)
    units = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        nodes = {fields[1].upper(), fields[2].upper()}
        if fields[3].lower() == "cap_cmim" and nodes == {"D", "VSS"}:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            units.append((sizes.get("w", "7u"), sizes.get("l", "7u")))
    return units


def drain_deck(env, c1_units):
    """Switch off (early low, late high), drain held at VDD with a unit AC source; c1 copied on a node of its own."""
    lines = [
        "* drain capacitance with the switch off",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "vgc vgc 0 {vcas}",
        "vsup vdd 0 {vdd}",
        "vdrain d 0 dc {vdd} ac 1",
        "xstack vdd 0 0 vdd vgc 0 d 0 0 tx_pa_core",
        "",
        "* c1 alone",
        "vcopy c1 0 dc {vdd} ac 1",
    ]
    lines += [f"xcopy{k} c1 0 cap_cmim w={w} l={l}" for k, (w, l) in enumerate(c1_units)]
    omega = 2 * math.pi * F_CENTER_HZ
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {F_CENTER_HZ} {F_CENTER_HZ}",
        f"let c_total = imag(-i(vdrain)) / {omega}",
        f"let c_c1 = imag(-i(vcopy)) / {omega}",
        'echo "capacitance $&c_total $&c_c1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drain_capacitance(env):
    with open(env["netlist"]) as netlist:
        units = drain_capacitors(netlist.read())
    if not units:
        raise BenchError("no cap_cmim between D and VSS in tx_pa_core, so c1 cannot be separated")
    body = run_ngspice(env["dir"], "drain", drain_deck(env, units))
    match = re.search(r"^capacitance (\S+) (\S+)\s*$", body, re.M)
    if not match:
        raise BenchError("the drain capacitance measure is missing")
    total, c1 = (float(x) for x in match.groups())
    if not 0 < c1 < total:
        raise BenchError(f"drain capacitance {total:.3e} F and c1 {c1:.3e} F make no sense")
    return total, c1


def main():
    try:
        env = environment()
        prepare(env["dir"])
        total, c1 = drain_capacitance(env)
        stack = total - c1
        _, energies, _, _, _ = sweep(env)
        ropt = optimum_load(LOADS_OHM, energies)
        gamma = gamma_min(ropt, stack, F_LOW_HZ, F_HIGH_HZ)
        bandwidth = fractional_bandwidth(ropt, stack, GAMMA_10DB, F_CENTER_HZ)
        gamma_with_c1 = gamma_min(ropt, total, F_LOW_HZ, F_HIGH_HZ)
        bandwidth_with_c1 = fractional_bandwidth(ropt, total, GAMMA_10DB, F_CENTER_HZ)
    except (BenchError, ValueError, OSError) as error:
        print(f"fano: {error}", file=sys.stderr)
        return 1
    print(f"ropt_ohm = {ropt:.2f}")
    print(f"c_drain_ff = {stack * 1e15:.1f}")
    print(f"c_c1_ff = {c1 * 1e15:.1f}")
    print(f"c_drain_total_ff = {total * 1e15:.1f}")
    print(f"gamma = {gamma:.4g}")
    print(f"return_loss_db = {-20 * math.log10(gamma):.2f}")
    print(f"fractional_bw = {bandwidth:.3f}")
    print(f"gamma_with_c1 = {gamma_with_c1:.4g}")
    print(f"return_loss_with_c1_db = {-20 * math.log10(gamma_with_c1):.2f}")
    print(f"fractional_bw_with_c1 = {bandwidth_with_c1:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
