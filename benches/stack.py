"""Short bench of the switch stack and network, the switch gate driven by a trapezoid through kit inverters."""

import math
import os
import sys

from benches.sweep import STDCELLS, BenchError, prepare, run_ngspice
from benches.sweep import environment as sweep_environment
from measure.stack import stack_figures
from measure.waveform import read_wrdata

# design values: M1 width in um, coils in nH, capacitors in fF
DESIGN = {"w1": 1225.0, "l1": 0.2392, "c1": 60.0, "l2": 0.5762, "c2": 278.8, "c3": 806.0, "l3": 3.411}

M2_RATIO = 3.0
M1_PIECE_UM = 100.0
M2_PIECE_UM = 150.0
CAP_UNIT_FF = 250.0
CAP_AREA_F_PER_UM2 = 1.5e-15
CAP_EDGE_F_PER_UM = 0.16e-15  # sidewall of a square unit, 40 aF/um on four sides

# the core's own stage 5 and inverter 6 reach only 0.83 V at 96 ps at slow_hot, so the gate is driven
# from banks of kit inverters that scale with M1
LAST_BANK_PER_UM = 48 / 800

# trapezoid width at the source for 95 ps at VDD/2 on the switch gate, and the gate's change per ps of it
GATE_WIDTH_PS = 95.0
GATE_TOLERANCE_PS = 3.0
WIDTH_PS = {"tt": 50.5, "slow": 62.0, "slow_hot": 63.0, "fast": 48.0}
WIDTH_SLOPE = {"tt": 2.5, "slow": 3.1, "slow_hot": 2.7, "fast": 1.5}
VGC_BELOW_VCAS = {"tt": 0.15, "fast": 0.15}

START_PS = 100.0
EDGE_PS = 30.0
STOP_PS = 1500.0
VGC_DECAP_UNITS = 11

# drain wiring of the drawn core from its extraction at 3675 um of cascode (to vgc, mid and VSS), absent from
# the schematic
DRAIN_WIRING_FF = {"vgc": 277.0, "mid": 265.0, "0": 54.0}


def design_from_environment():
    design = dict(DESIGN)
    for name in design:
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is not None:
            try:
                design[name] = float(text)
            except ValueError:
                raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    for name, value in design.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} must be positive, not {value}")
    return design


def pieces(total, largest):
    """Equal instances of at most `largest`, as (count, width)."""
    count = max(1, math.ceil(total / largest - 1e-9))
    return count, total / count


def cap_units(total_ff):
    """Identical square cap_cmim units making `total_ff` at typical, as (count, side in um)."""
    count = max(1, round(total_ff / CAP_UNIT_FF))
    unit = total_ff * 1e-15 / count
    a, b = CAP_AREA_F_PER_UM2, CAP_EDGE_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a)
    return count, round(side, 2)


def fingers(width, finger_um):
    return max(1, round(width / finger_um))


def stack_lines(design, drain="d", cascode_gate="vgc", ground="0"):
    """M1 under M2, split into instances, as netlist lines."""
    count, width = pieces(design["w1"], M1_PIECE_UM)
    lines = [f"xm1_{k + 1} mid g {ground} {ground} sg13_lv_nmos w={width:.4g}u l=0.13u ng={fingers(width, 2.5)}"
             for k in range(count)]
    count, width = pieces(M2_RATIO * design["w1"], M2_PIECE_UM)
    lines += [f"xm2_{k + 1:02d} {drain} {cascode_gate} mid {ground} sg13_hv_nmos w={width:.4g}u l=0.45u "
              f"ng={fingers(width, 5.0)}" for k in range(count)]
    return lines


def capacitor_lines(name, plus, minus, total_ff):
    count, side = cap_units(total_ff)
    return [f"x{name}_{k + 1} {plus} {minus} cap_cmim w={side}u l={side}u" for k in range(count)]


def gate_drive_lines(design, width, vdd):
    """A trapezoid through two banks of kit inverters, the last one scaled with M1."""
    last = max(2, round(LAST_BANK_PER_UM * design["w1"]))
    first = max(1, round(last / 3))
    rise, fall = START_PS + EDGE_PS, START_PS + EDGE_PS + width
    lines = [f"vtrap trap 0 pwl(0 0 {START_PS}p 0 {rise}p {vdd} {fall}p {vdd} {fall + EDGE_PS}p 0)"]
    lines += [f"xfirst{k + 1} gb trap vdd 0 sg13g2_inv_16" for k in range(first)]
    lines += [f"xlast{k + 1} g gb vdd 0 sg13g2_inv_16" for k in range(last)]
    return lines


def network_lines(design):
    """Coils and leads as in rieta_tx, capacitors as in tx_pa_core, 50 ohm at OUT."""
    return [
        "xlead_feed vdd vl1 rieta_lead l=66p r=0.11",
        "xlead_decap vl1 vl1d rieta_lead l=13p r=0.022",
        "xlead_l1s vl1 l1a rieta_lead l=26p r=0.044",
        f"xl1 l1a l1b rieta_ind l={design['l1']:.4g}n",
        "xlead_l1d l1b d rieta_lead l=26p r=0.044",
        "xlead_l2d d l2a rieta_lead l=26p r=0.044",
        f"xl2 l2a l2b rieta_ind l={design['l2']:.4g}n",
        "xlead_l2x l2b x rieta_lead l=26p r=0.044",
        "xlead_l3o out l3a rieta_lead l=26p r=0.044",
        f"xl3 l3a l3b rieta_ind l={design['l3']:.4g}n",
        "xlead_l3s l3b 0 rieta_lead l=26p r=0.044",
        *capacitor_lines("c1", "d", "0", design["c1"]),
        *capacitor_lines("c2", "x", "0", design["c2"]),
        *capacitor_lines("c3", "x", "out", design["c3"]),
        "rload out 0 50",
    ]


SAVED = "v(g) v(d) v(mid) v(out) v(vl1) i(l.xlead_l1s.llead) v(vgc)"


def width_ps(corner):
    if corner not in WIDTH_PS:
        raise BenchError(f"no trapezoid width is known for corner {corner}")
    return WIDTH_PS[corner]


def stack_deck(env, design, corner, width):
    vdd = env["vdd"]
    vgc = env["vcas"] - VGC_BELOW_VCAS.get(corner, 0.0)
    lines = [
        "* stack and network, short bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "",
        "* supplies through 0.2 ohm and 1 nH",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_bond 0.2",
        "lvdd vdd_bond vdd 1n",
        f"vvgc vgc_src 0 {vgc:.4f}",
        "rvgc vgc_src vgc_bond 0.2",
        "lvgc vgc_bond vgc 1n",
        "",
        *gate_drive_lines(design, width, vdd),
        *stack_lines(design),
        "",
        "* drain wiring, estimated",
        *[f"cwire_{node if node != '0' else 'vss'} d {node} {value:g}f" for node, value in DRAIN_WIRING_FF.items()],
        "",
        *network_lines(design),
        "xdecap vl1d 0 vgc tx_decap",
        "",
        "* cascode gate strap, together with tx_decap at least 80 pF",
        *[f"xcgc{k + 1} vgc 0 cap_cmim w=50u l=50u" for k in range(VGC_DECAP_UNITS)],
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"save {SAVED}",
        f"tran 1p {STOP_PS}p 0 2p",
        f"wrdata stack.dat {SAVED}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def environment():
    env = sweep_environment()
    try:
        env.update(vcas=float(os.environ["SIGNOFF_VCAS"]), corner=os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff")
    return env


def main():
    try:
        env = environment()
        design = design_from_environment()
        prepare(env["dir"])
        corner = env["corner"]
        width = width_ps(corner)
        # one correction of the source width when the stack's load moves the gate width
        for _ in range(2):
            run_ngspice(env["dir"], "stack", stack_deck(env, design, corner, width))
            t, columns = read_wrdata(env["dir"] / "stack.dat", 7)
            figures = stack_figures(t, *columns, vdd=env["vdd"], start=START_PS * 1e-12)
            short_by = GATE_WIDTH_PS - figures["gate_width_ps"]
            if abs(short_by) <= GATE_TOLERANCE_PS:
                break
            width += short_by / WIDTH_SLOPE[corner]
    except (BenchError, ValueError, OSError) as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
