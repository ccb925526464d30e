"""Parameters of the Verilog-A model from block runs, and its pulse against the transistors' at the same corner."""

import re
import sys
from pathlib import Path

import numpy as np

from benches.fano import drain_capacitors
from benches.sweep import STDCELLS, BenchError, environment, run_ngspice
from measure.model import fit_stack, gate_timing, ramp_capacitance, vpp_error_pct
from measure.psd import psd_lines_dbm_per_mhz
from measure.pulse import vpp
from measure.pulse_post import LEAD
from measure.waveform import read_wrdata, rising_edges, window

ROOT = Path(__file__).resolve().parents[1]
PULSE_DECK = ROOT / "benches/pulse.sp"
TOP_LEVEL = ROOT / "circuits/rieta_tx.sp"

# gate levels of the dc sweep as shares of vdd, and the drain's range
GATE_SHARES = (0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
DRAIN_TOP_SHARE = 2.0
DRAIN_STEP_V = 0.02

# turn-off into a share of the full-gate stack's largest dc current
TURNOFF_LATE_S = 200e-12
TURNOFF_STOP_S = 700e-12
TURNOFF_STEP_S = 0.5e-12
EDGE_S = 30e-12
LATE_DRIVERS = 4
RAMP_S = (100e-12, 300e-12)
LOW_SWING_SHARES = (0.3, 0.5)
TURNOFF_SHARE = 0.5

MODEL_TRIGGER_S = 1e-9
MODEL_STEP_S = 1e-12

PASSIVES = ("rieta_ind", "rieta_lead", "tx_decap")
CORE_NETWORK_NODES = {"D", "X", "OUT", "VSS"}
SAVED_TRANSISTORS = "v(trig_pin) v(out) v(vss_pin) v(xdut.xpa.g) v(xdut.vgc)"
SAVED_MODEL = "v(trig_pin) v(out) v(vss) v(nstack#gate)"

REFERENCE_MIRROR = [
    "vref ref 0 {vdd}",
    "iref_leg ref_diode 0 {iref}",
    "xmref_diode ref_diode ref_diode ref ref sg13_lv_pmos w=8u l=2u",
    "xmref_out iref ref_diode ref ref sg13_lv_pmos w=8u l=2u",
]


def simulate(env, name, deck, count, stop):
    """Run a deck that writes NAME.dat, and read it back; a record that ends early is a failed run."""
    run_ngspice(env["dir"], name, deck)
    t, columns = read_wrdata(env["dir"] / f"{name}.dat", count)
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the {name} run ends at {t[-1]:.4g}, short of {stop:.4g}")
    return t, columns


def header_parameters(path):
    """Names that the corner's header sets with .param."""
    names = set()
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def pulse_bench(header):
    """The pulse bench's circuit and sources, with its own saves, analysis and corner values taken out.

    Returns the lines, its parameters that the header leaves to the deck, and its .tran line.
    """
    lines, parameters, tran = [], {}, None
    inside_control = False
    given = header_parameters(header)
    for line in PULSE_DECK.read_text().splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside_control = True
        if inside_control:
            inside_control = word != ".endc"
            continue
        if word == ".include":
            lines.append(f".include {(PULSE_DECK.parent / line.split()[1]).resolve()}")
        elif word == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name.lower() not in given:
                    parameters[name] = value
        elif word == ".tran":
            tran = line
        elif word not in (".save", ".end"):
            lines.append(line)
    if tran is None:
        raise BenchError(f"{PULSE_DECK.name} has no .tran line")
    if "iref" not in parameters:
        raise BenchError(f"{PULSE_DECK.name} sets no iref")
    return lines, parameters, tran


def parameter_line(parameters):
    return ".param " + " ".join(f"{name}={value}" for name, value in parameters.items())


def awake_bias(vgc):
    """Supplies and tx_bias awake for the sink, with the cascode gate held at vgc."""
    return [
        "vvdd vdd 0 {vdd}",
        "vvcas vcas 0 {vcas}",
        "vbias_en bias_en 0 {vdd}",
        *REFERENCE_MIRROR,
        "xbias vdd vcas 0 iref bias_en vcn vcp vgc_bias vsn tx_bias",
        f"vvgc vgc 0 {vgc:.6g}",
    ]


def stack_dc_deck(env, parameters, vgc):
    """The core's own stage 5 and inverter 6 hold the gate at the level of their supply, the drain swept.

    tx_bias sets the sink, and the cascode gate is held at vgc, the level that the transmitter's own
    cascode gate has when the pulse bench's trigger comes.
    """
    vdd = env["vdd"]
    lines = [
        "* stack dc sweep",
        f".include {env['header']}",
        f".include {env['netlist']}",
        parameter_line(parameters),
        "",
        *awake_bias(vgc),
        "",
        "* early and late tied to the gate supply, so the switch is on",
        "vgate gate_supply 0 {vdd}",
        "xpa gate_supply 0 gate_supply gate_supply vgc vsn d 0 0 tx_pa_core",
        "vdrain d 0 0",
        "",
        ".control",
        "set num_threads=1",
        "save i(vdrain) v(xpa.g) v(xpa.mid)",
    ]
    for index, share in enumerate(GATE_SHARES):
        lines += [
            f"alter vgate = {share * vdd:.5f}",
            f"dc vdrain 0 {DRAIN_TOP_SHARE * vdd:.4f} {DRAIN_STEP_V}",
            f"wrdata dc{index}.dat -i(vdrain) v(xpa.g) v(xpa.mid)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stack_dc(env, vgc):
    """Switch and cascode fitted on their own from the dc sweep, with the middle node read across the stack."""
    columns = [[], [], [], []]
    top = DRAIN_TOP_SHARE * env["vdd"]
    for index in range(len(GATE_SHARES)):
        drain, values = read_wrdata(env["dir"] / f"dc{index}.dat", 3)
        if drain[-1] < top - DRAIN_STEP_V:
            raise BenchError(f"the dc sweep {index} stops at {drain[-1]:.3f} V, short of {top:.3f} V")
        for column, value in zip(columns, (drain, *values)):
            column.extend(value)
    drain, current, gate, middle = (np.array(column) for column in columns)
    switch = fit_stack(middle, gate, current, env["vdd"])
    cascode = fit_stack(drain - middle, vgc - middle, current, vgc)
    return switch, cascode, float(current[gate >= 0.99 * gate.max()].max())


def turnoff_deck(env, parameters, current, c1_units, vgc):
    """The switch turned off by its own stage 5 and inverter 6 while a constant current flows into the drain."""
    late = TURNOFF_LATE_S
    lines = [
        "* stack turn-off into a constant drain current",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        parameter_line(parameters),
        "",
        *awake_bias(vgc),
        "xdecap vdd 0 vgc tx_decap",
        "",
        "* late falls through kit inverters with early held high",
        f"vlate_in late_in 0 pwl(0 0 {late:.6g} 0 {late + EDGE_S:.6g} {{vdd}})",
        *[f"xlate{k} late late_in vdd 0 sg13g2_inv_16" for k in range(1, LATE_DRIVERS + 1)],
        "xpa vdd 0 vdd late vgc vsn d 0 0 tx_pa_core",
        f"idrain 0 d {current:.6g}",
        "",
        "* the clamp stays off below three times vdd and only ends the rise",
        "vclamp clamp 0 {3*vdd}",
        "dclamp d clamp clamp_diode",
        ".model clamp_diode d",
        "",
        "* c1 alone, on a ramp",
        f"vcopy c1 0 pwl(0 0 {RAMP_S[0]:.6g} 0 {RAMP_S[1]:.6g} {{2*vdd}})",
        *[f"xcopy{k} c1 0 cap_cmim w={w} l={l}" for k, (w, l) in enumerate(c1_units)],
        "",
        ".control",
        "set num_threads=1",
        "save v(d) v(xpa.g) v(c1) i(vcopy)",
        f"tran {TURNOFF_STEP_S:.3g} {TURNOFF_STOP_S:.6g} 0 {2 * TURNOFF_STEP_S:.3g}",
        "wrdata turnoff.dat v(d) v(xpa.g) v(c1) i(vcopy)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def turnoff_capacitances(env, parameters, netlist_text, current, vgc):
    """cd above the cascode's cut-off and cmid, what the drain adds below it, with c1 taken out of both."""
    units = drain_capacitors(netlist_text)
    if not units:
        raise BenchError("no cap_cmim between D and VSS in tx_pa_core, so c1 cannot be separated")
    t, (drain, _, copy, copy_current) = simulate(env, "turnoff", turnoff_deck(env, parameters, current, units, vgc), 4,
                                                 TURNOFF_STOP_S)
    vdd = env["vdd"]
    c1 = ramp_capacitance(t, copy, -copy_current, 0.25 * vdd, 1.75 * vdd)
    high = ramp_capacitance(t, drain, current, vdd, 2 * vdd) - c1
    low = ramp_capacitance(t, drain, current, *(share * vdd for share in LOW_SWING_SHARES)) - c1
    if not 0 < high < low:
        raise BenchError(f"drain capacitance {high:.3e} F above the cut-off and {low:.3e} F below make no sense")
    return high, low - high, c1


def transistor_deck(env, circuit, parameters, tran):
    lines = [
        "* whole transmitter, transistors, as the pulse bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        parameter_line(parameters),
        *circuit,
        f".save {SAVED_TRANSISTORS}",
        tran,
        ".control",
        "set num_threads=1",
        # the trigger comes microseconds into the run, where ten digits merge its shortest steps into one time
        "set numdgt=15",
        "run",
        f"wrdata transistors.dat {SAVED_TRANSISTORS}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def passive_lines(top_text, netlist_text):
    """Coils, leads and tx_decap of rieta_tx, and the capacitors of tx_pa_core on D, X and OUT."""
    match = re.search(r"^\.subckt\s+rieta_tx\s.*?$(.*?)^\.ends", top_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("rieta_tx is not in the top-level netlist")
    lines = []
    for line in match.group(1).splitlines():
        fields = line.split(";")[0].split()
        words = [field for field in fields if "=" not in field]
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] in PASSIVES:
            lines.append(" ".join(fields))
    names = {line.split()[0] for line in lines}
    if not {"xl1", "xl2", "xl3", "xlead_feed", "xdecap"} <= names:
        raise BenchError(f"the coils, leads or decoupling of rieta_tx are incomplete: {sorted(names)}")

    match = re.search(r"^\.subckt\s+tx_pa_core\s.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("tx_pa_core is not in the netlist")
    found = 0
    for line in match.group(1).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 4:
            continue
        nodes = {fields[1].upper(), fields[2].upper()}
        mim = fields[0].lower().startswith("x") and fields[3].lower() == "cap_cmim" and nodes <= CORE_NETWORK_NODES
        # the drain's own wiring is part of cd
        wire = fields[0].lower().startswith("c") and nodes <= CORE_NETWORK_NODES - {"D"}
        if mim or wire:
            lines.append(f"{fields[0]}_core {' '.join(fields[1:])}")
            found += mim
    if found == 0:
        raise BenchError("tx_pa_core holds no cap_cmim on D, X or OUT")
    return lines


def shifted_trigger(circuit, start):
    """The pulse bench's trigger source moved so that its rising edge starts at `start`, and the shift."""
    line = next((line for line in circuit if line.lower().startswith("vtrig ")), None)
    if line is None:
        raise BenchError(f"{PULSE_DECK.name} has no vtrig source")
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.I)
    if not match:
        raise BenchError(f"the trigger source is not a pwl: {line}")
    words = match.group(1).split()
    times, levels = words[0::2], words[1::2]
    seconds = [spice_number(word) for word in times]
    rise = next((k for k in range(1, len(seconds)) if levels[k] != levels[k - 1]), None)
    if rise is None:
        raise BenchError("the trigger source has no edge")
    offset = start - seconds[rise - 1]
    points = [f"0 {levels[0]}"] + [f"{seconds[k] + offset:.6g} {levels[k]}" for k in range(rise - 1, len(seconds))]
    return f"{line[:match.start()]}pwl({' '.join(points)}){line[match.end():]}", offset


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)s?", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a time")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def model_deck(env, parameters, passives, trigger, card, stop):
    lines = [
        "* model pulse on the transistors' network and load",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        parameter_line(parameters),
        "",
        "* bench supply and ground through 0.2 ohm and 1 nH, as the pulse bench",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_bond 0.2",
        "lvdd vdd_bond VDD 1n",
        "rvss 0 vss_bond 0.2",
        "lvss vss_bond VSS 1n",
        "vlogic logic_src 0 {vdd}",
        trigger,
        "venable enable_in 0 {vdd}",
        "xbuf_trig trig_pin trig_in logic_src 0 sg13g2_buf_4",
        "xbuf_enable trig_en enable_in logic_src 0 sg13g2_buf_4",
        "",
        "nstack VDD VSS trig_pin trig_en d rieta_stack",
        card,
        "",
        "* network, decoupling and load as at the top level, with tx_decap's cascode-gate side held at vcas",
        "vvgc vgc VSS {vcas}",
        *passives,
        "rload OUT VSS 50",
        "",
        ".control",
        "set num_threads=1",
        f"save {SAVED_MODEL}",
        f"tran {MODEL_STEP_S} {stop:.6g} 0 {2 * MODEL_STEP_S}",
        f"wrdata model.dat {SAVED_MODEL}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_card(values):
    return ".model rieta_stack rieta_tx_va " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def pulse_figures(t, columns, vdd):
    """Vpp and the pulse's window from the trigger edge to the record's end, and the gate's timing."""
    trig, out, ground, gate = columns
    timing = gate_timing(t, trig, gate - ground, vdd)
    edge = rising_edges(t, trig)[-1]
    start, end = edge - LEAD, t[-1]
    return vpp(t, out, start, end), window(t, out, start, end), timing


def cascode_gate_at_trigger(t, trig, cascode_gate):
    """The cascode gate just ahead of the last trigger edge, before the pulse draws on it."""
    edge = rising_edges(t, trig)[-1]
    # rounded as the decks print it, so the fit and the held source agree
    level = float(f"{np.interp(edge - LEAD, t, cascode_gate):.6g}")
    if not level > 0:
        raise BenchError(f"the cascode gate is at {level:.4g} V when the trigger comes")
    return level


def main():
    try:
        env = environment()
        env["dir"].mkdir(parents=True, exist_ok=True)
        netlist_text = Path(env["netlist"]).read_text()
        circuit, parameters, tran = pulse_bench(env["header"])

        stop = spice_number(tran.split()[2])
        t, columns = simulate(env, "transistors", transistor_deck(env, circuit, parameters, tran), 5, stop)
        vpp_transistors, _, timing = pulse_figures(t, columns[:4], env["vdd"])
        vgc = cascode_gate_at_trigger(t, columns[0], columns[4] - columns[2])

        run_ngspice(env["dir"], "stack_dc", stack_dc_deck(env, parameters, vgc))
        switch, cascode, largest = stack_dc(env, vgc)
        cd, cmid, c1 = turnoff_capacitances(env, parameters, netlist_text, TURNOFF_SHARE * largest, vgc)

        values = {
            "g": switch.g, "isat": switch.isat, "vth": switch.vth, "alpha": switch.alpha,
            "vgc": vgc, "g_cascode": cascode.g, "isat_cascode": cascode.isat,
            "vth_cascode": cascode.vth, "alpha_cascode": cascode.alpha,
            "cd": cd, "cmid": cmid,
            "t_delay": timing.delay, "t_window": timing.window, "t_rise": timing.rise, "t_fall": timing.fall,
        }
        passives = passive_lines(TOP_LEVEL.read_text(), netlist_text)
        trigger, shift = shifted_trigger(circuit, MODEL_TRIGGER_S)
        stop += shift
        t, columns = simulate(env, "model", model_deck(env, parameters, passives, trigger, model_card(values), stop), 4,
                              stop)
        vpp_model, (times, pulse), model_timing = pulse_figures(t, columns, env["vdd"])
        _, _, psd_max = psd_lines_dbm_per_mhz(times, pulse)
        error = vpp_error_pct(vpp_model, vpp_transistors)
    except (BenchError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    figures = {
        "model_vpp_v": vpp_model,
        "transistor_vpp_v": vpp_transistors,
        "vpp_error_pct": error,
        "psd_max_dbm_mhz": psd_max,
        "g_s": switch.g,
        "isat_ma": 1e3 * switch.isat,
        "vth_v": switch.vth,
        "alpha": switch.alpha,
        "fit_rms_pct": 100 * switch.rms,
        "vgc_v": vgc,
        "g_cascode_s": cascode.g,
        "isat_cascode_ma": 1e3 * cascode.isat,
        "vth_cascode_v": cascode.vth,
        "alpha_cascode": cascode.alpha,
        "fit_cascode_rms_pct": 100 * cascode.rms,
        "cd_ff": 1e15 * cd,
        "cmid_ff": 1e15 * cmid,
        "c1_ff": 1e15 * c1,
        "t_delay_ps": 1e12 * timing.delay,
        "t_window_ps": 1e12 * timing.window,
        "t_rise_ps": 1e12 * timing.rise,
        "t_fall_ps": 1e12 * timing.fall,
        "gate_top_v": timing.top,
        "model_delay_ps": 1e12 * model_timing.delay,
        "model_window_ps": 1e12 * model_timing.window,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
