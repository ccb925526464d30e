
import numpy as np
import pytest

from tests.posts import run_measurement


WAKE = 200e-9
SLEEP = 1.2e-6
END = 1.4e-6


def write_wrdata(path, t, *columns):
    with open(path, "w") as file:
        for row in zip(t, *columns):
            file.write("".join(f" {row[0]:.12e} {value:.12e}" for value in row[1:]) + " \n")


def write_operating_point(path, gate=1.5, middle=0.95):
    path.write_text(f" 1.2e+00 {gate:.12e} 1.2e+00 {middle:.12e} \n")


def run_post(folder, gate_dc=1.5):
    if gate_dc is not None:
        write_operating_point(folder / "bias_op.dat", gate_dc)
    return run_measurement("bias_post", folder, CORNER="tt", VDD="1.2")


def bias_record(settled=1.5, overshoot=0.3, tau=40e-9, sleep_before=(2e-9, 1e-9), sleep_after=(3e-9, 5e-9)):
    """vgc overshoots to settled + overshoot at the wake-up and decays with tau; the bias lags bias_en's fall by 5 ns.

    sleep_before and sleep_after are the (vdd, vcas) currents drawn asleep, in A.
    Awake the bias draws 20 uA from vdd and 4 uA from vcas.
    """
    t = np.unique(np.round(np.concatenate([np.arange(0, END, 0.5e-9), [END]]), 15))
    enable = 1.2 * np.interp(t, [WAKE - 0.1e-9, WAKE + 0.1e-9, SLEEP - 0.1e-9, SLEEP + 0.1e-9], [0, 1, 1, 0])
    awake = (t > WAKE) & (t < SLEEP + 5e-9)
    since = np.clip(t - WAKE, 0, None)
    gate = np.where(awake, settled + overshoot * np.exp(-since / tau), 0.0)
    middle = np.where(awake, 0.95, 0.0)
    pin = np.where(awake, 0.55, 1.2)
    vcn = np.where(awake, 0.45, 0.0)
    before = t <= WAKE
    vdd = -np.where(awake, 20e-6, np.where(before, sleep_before[0], sleep_after[0]))
    vcas = -np.where(awake, 4e-6, np.where(before, sleep_before[1], sleep_after[1]))
    return t, enable, gate, middle, pin, vcn, vdd, vcas


def test_bias_post_known_record(tmp_path):
    write_wrdata(tmp_path / "bias.dat", *bias_record())

    status, figures = run_post(tmp_path)

    assert status == 0
    assert figures["vgc_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["vgc_50ns_pct"] == pytest.approx(100 * 0.3 * np.exp(-50 / 40) / 1.5, rel=1e-3)
    assert figures["vgc_150ns_pct"] == pytest.approx(100 * 0.3 * np.exp(-150 / 40) / 1.5, rel=1e-3)
    assert figures["mid_rest_v"] == pytest.approx(0.95, abs=1e-6)
    assert figures["iref_vcn_v"] == pytest.approx(0.10, abs=1e-6)
    assert figures["idd_on_ua"] == pytest.approx(20, abs=1e-3)
    assert figures["icas_on_ua"] == pytest.approx(4, abs=1e-3)


@pytest.mark.parametrize("before, after, vdd_worst, vcas_worst", [
    ((2e-9, 1e-9), (3e-9, 5e-9), 3e-3, 5e-3),
    ((3e-9, 5e-9), (2e-9, 1e-9), 3e-3, 5e-3),
    ((7e-9, 1e-9), (3e-9, 6e-9), 7e-3, 6e-3),
])
def test_bias_post_takes_the_larger_sleep_current(tmp_path, before, after, vdd_worst, vcas_worst):
    write_wrdata(tmp_path / "bias.dat", *bias_record(sleep_before=before, sleep_after=after))

    status, figures = run_post(tmp_path)

    assert status == 0
    assert figures["idd_off_ua"] == pytest.approx(vdd_worst, rel=1e-3)
    assert figures["icas_off_ua"] == pytest.approx(vcas_worst, rel=1e-3)


@pytest.mark.parametrize("gate_dc", [1.6, 1.4])
def test_bias_post_judges_vgc_against_its_dc_value(tmp_path, gate_dc):
    write_wrdata(tmp_path / "bias.dat", *bias_record())

    status, figures = run_post(tmp_path, gate_dc)

    assert status == 0
    assert figures["vgc_v"] == pytest.approx(gate_dc, abs=1e-9)
    late = 1.5 + 0.3 * np.exp(-150 / 40)
    assert figures["vgc_150ns_pct"] == pytest.approx(100 * abs(late - gate_dc) / gate_dc, rel=1e-3)


def test_bias_post_leaves_the_enable_edge_out_of_the_sleep_span(tmp_path):
    t, enable, gate, middle, pin, vcn, vdd, vcas = bias_record()
    edge = (t > WAKE - 0.5e-9) & (t < WAKE)
    vcas = np.where(edge, -50e-6, vcas)
    write_wrdata(tmp_path / "bias.dat", t, enable, gate, middle, pin, vcn, vdd, vcas)

    status, figures = run_post(tmp_path)

    assert status == 0
    assert figures["icas_off_ua"] == pytest.approx(5e-3, rel=1e-3)


def test_bias_post_needs_the_record(tmp_path):
    status, _ = run_post(tmp_path)
    assert status != 0


def test_bias_post_needs_the_operating_point(tmp_path):
    write_wrdata(tmp_path / "bias.dat", *bias_record())
    status, _ = run_post(tmp_path, gate_dc=None)
    assert status != 0


def test_bias_post_rejects_a_garbled_operating_point(tmp_path):
    write_wrdata(tmp_path / "bias.dat", *bias_record())
    (tmp_path / "bias_op.dat").write_text(" 1.2 1.5 1.2 0.95\n 1.2 1.5 1.2 0.95\n")
    status, _ = run_measurement("bias_post", tmp_path, CORNER="tt", VDD="1.2")
    assert status != 0


def test_bias_post_rejects_a_garbled_record(tmp_path):
    t, *columns = bias_record()
    write_wrdata(tmp_path / "bias.dat", t, *columns[:-1])
    status, _ = run_post(tmp_path)
    assert status != 0


def test_bias_post_rejects_an_enable_that_never_switches(tmp_path):
    t, enable, *rest = bias_record()
    write_wrdata(tmp_path / "bias.dat", t, np.zeros_like(enable), *rest)
    status, _ = run_post(tmp_path)
    assert status != 0
