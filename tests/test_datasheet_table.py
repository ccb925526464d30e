import json

import pytest

from scripts.datasheet_table import (BEGIN, CORNERS, END, Configuration, DatasheetError, Spec, characteristics,
                                     core_kind, limits_text, read_values, replace_block, sample_condition, unmet)

HEADER = "row,where,value,unit,netlist\n"

CONFIG = """
include = "{limits}"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[bench]]
name = "shaper"
deck = "benches/shaper.sp"

[[spec]]
name = "fall_quiet"
figure = "shaper.fall_excursion_over_vdd"
max = 0.25
about = "gate excursion after TRIG falls"
"""

LIMITS = """
[[spec]]
name = "vpp"
figure = "pulse.vpp_v"
min = 1.6
unit = "V"
about = "peak-to-peak into 50 ohm"

[[spec]]
name = "vpp_stretch"
figure = "pulse.vpp_v"
min = 2.4
unit = "V"
stretch = true
corners = ["tt"]
about = "stretch goal"

[[spec]]
name = "width_mismatch"
figure = "shaper.width_ps"
min = 75
max = 105
unit = "ps"
samples = 2
about = "width with mismatch"
"""

EXTRACTED = """.subckt tx_pa_core VDD VSS EARLY LATE VGC VSN D X OUT
X1 D VSS cap_cmim l=6u w=6u
C7 D VSS 1.2e-15
.ends
"""

SCHEMATIC = """.subckt tx_pa_core VDD VSS EARLY LATE VGC VSN D X OUT
xc1_1 D VSS cap_cmim w=6.27u l=6.27u
.ends tx_pa_core
.subckt other a b
c1 a b 1p
.ends other
"""


SAMPLES = {
    "tt_temp_-40_vdd_1.08_sample_1": "width_ps = 124.7\ntop_v = 1.08\n",
    "tt_temp_-40_vdd_1.08_sample_2": "shaper_post: the pulse tops out at 0.970 V\n",
    "tt_temp_85_vdd_1.32_sample_1": "width_ps = 104.8\n",
    "tt_temp_85_vdd_1.32_sample_2": "width_ps = 85.3\n",
}


def write_run(folder, rows):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + rows)
    for bench, netlist in (("pulse", EXTRACTED), ("shaper", EXTRACTED)):
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        (folder / "spec" / bench / "tt" / "cells.spice").write_text(netlist)
    (folder / "spec" / "pulse" / "tt" / "run.sp").write_text("* pulse\nxpa vdd 0 e l g n d x out tx_pa_core\n")
    (folder / "spec" / "shaper" / "tt" / "run.sp").write_text("* shaper\nxsh vdd 0 t e vcn vcp a b tx_shaper\n")
    for name, log in SAMPLES.items():
        (folder / "spec" / "shaper" / name).mkdir()
        (folder / "spec" / "shaper" / name / "post.log").write_text(log)
    return folder / "spec" / "values.csv"


def config(folder):
    (folder / "rieta.limits.toml").write_text(LIMITS)
    (folder / "rieta.toml").write_text(CONFIG.format(limits=folder / "rieta.limits.toml"))
    return Configuration.load(folder / "rieta.toml")


def table_lines(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith("|")]


def test_table_known_answer(tmp_path):
    rows = ("vpp,tt,2.44177,V,schematic\nvpp,slow,2.1706,V,schematic\nvpp,fast,1.5,V,schematic\n"
            "vpp_stretch,tt,2.44177,V,schematic\nfall_quiet,tt,1e-05,,schematic\n")
    path = write_run(tmp_path / "run", rows)
    text = characteristics(tmp_path / "run", config(tmp_path), read_values(path))
    lines = table_lines(text)

    assert lines[2] == ["peak-to-peak into 50 ohm", "at least 1.6, stretch goal at least 2.4 at tt",
                        "2.442", "2.171", "not run", "1.5", "V", "extracted", "pulse.vpp_v"]
    assert "(shaper bench, schematic, 2 samples at each condition, limit 75 to 105 ps)" in text
    assert ["1.08 V, -40 C", "2", "1", "124.7", "124.7"] in lines
    assert ["1.32 V, 85 C", "2", "0", "85.3", "104.8"] in lines
    assert lines[-1] == ["gate excursion after TRIG falls", "at most 0.25", "1e-05", "not run", "not run", "not run",
                         "", "schematic", "shaper.fall_excursion_over_vdd"]


def test_row_left_out_of_values_is_read_from_logs(tmp_path):
    path = write_run(tmp_path / "run", "vpp_stretch,tt,2.44177,V,schematic\nfall_quiet,tt,1e-05,,schematic\n")
    for corner, log in (("tt", "vpp_v = 2.44\n"), ("slow", "pulse_post: no trigger edge\n")):
        (tmp_path / "run" / "spec" / "pulse" / corner).mkdir(exist_ok=True)
        (tmp_path / "run" / "spec" / "pulse" / corner / "post.log").write_text(log)
    lines = table_lines(characteristics(tmp_path / "run", config(tmp_path), read_values(path)))
    assert lines[2][2:6] == ["2.44", "no value", "not run", "not run"]


@pytest.mark.parametrize("name, condition", [
    ("tt_temp_-40_vdd_1.08_sample_12", "1.08 V, -40 C"),
    ("slow_hot_vdd_1.32_sample_3", "1.32 V"),
    ("tt_sample_1", "tt"),
])
def test_sample_condition(name, condition):
    assert sample_condition(name) == condition


@pytest.mark.parametrize("name", ["tt", "tt_temp_-40", "nokit_vdd_1.08_sample_1", "tt_temp_x_sample_1"])
def test_sample_condition_garbled(name):
    with pytest.raises(DatasheetError):
        sample_condition(name)


FULL_ROWS = "vpp,tt,2.4,V,schematic\nvpp_stretch,tt,2.4,V,schematic\nfall_quiet,tt,1e-05,,schematic\n"


def test_sample_without_log_fails(tmp_path):
    path = write_run(tmp_path / "run", FULL_ROWS)
    (tmp_path / "run" / "spec" / "shaper" / "tt_temp_85_vdd_1.32_sample_2" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="sample_2 holds neither"):
        characteristics(tmp_path / "run", config(tmp_path), read_values(path))


def test_sample_stopped_by_simulator_gives_no_value(tmp_path):
    path = write_run(tmp_path / "run", FULL_ROWS)
    folder = tmp_path / "run" / "spec" / "shaper" / "tt_temp_85_vdd_1.32_sample_2"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    lines = table_lines(characteristics(tmp_path / "run", config(tmp_path), read_values(path)))
    assert ["1.32 V, 85 C", "2", "1", "104.8", "104.8"] in lines


def test_sample_with_clean_run_log_and_no_post_log_fails(tmp_path):
    path = write_run(tmp_path / "run", FULL_ROWS)
    folder = tmp_path / "run" / "spec" / "shaper" / "tt_temp_85_vdd_1.32_sample_2"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    with pytest.raises(DatasheetError, match="sample_2 holds neither"):
        characteristics(tmp_path / "run", config(tmp_path), read_values(path))


def test_core_kind(tmp_path):
    extracted, schematic = tmp_path / "extracted.spice", tmp_path / "schematic.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    assert core_kind(extracted) == "extracted"
    assert core_kind(schematic) == "schematic"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\nvpp,tt,2.4,V\n",
    "row,where,value,netlist,unit\nvpp,tt,2.4,schematic,V\n",
    HEADER + "vpp,tt,2.4x,V,schematic\n",
    HEADER + "vpp,tt,2.4,V\n",
    HEADER + "vpp,tt,nan,V,schematic\n",
    HEADER + "vpp,tt,,V,schematic\n",
    HEADER + "vpp,tt,2.4,V,extracted\n",
    HEADER,
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_missing_bench_run_fails(tmp_path):
    path = write_run(tmp_path / "run", "vpp,tt,2.4,V,schematic\n")
    (tmp_path / "run" / "spec" / "pulse" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError):
        characteristics(tmp_path / "run", config(tmp_path), read_values(path))


def test_replace_block(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{BEGIN}\nold\n{END}\n\ntail\n")
    replace_block(document, BEGIN, END, "new\nlines")
    assert document.read_text() == f"# Title\n\n{BEGIN}\nnew\nlines\n{END}\n\ntail\n"

    document.write_text(f"# Title\n\n{BEGIN}\nold\n")
    with pytest.raises(DatasheetError):
        replace_block(document, BEGIN, END, "new")


def test_limits_of_one_figure_in_both_orders(tmp_path):
    everywhere = Spec("function", "pulse", "vpp_over_vdd", 1.0, None, "", "", CORNERS, False, 0)
    typical = everywhere._replace(name="function_tt", corners=("tt",))
    stretch = everywhere._replace(name="goal", minimum=2.0, corners=("tt",), stretch=True)
    assert limits_text([typical, everywhere, stretch]) == "at least 1, stretch goal at least 2 at tt"
    assert limits_text([stretch, everywhere, typical]) == "stretch goal at least 2 at tt, at least 1"
    assert limits_text([typical]) == "at least 1 at tt"


def test_unmet_items(tmp_path):
    report = {"verdict": "OPEN", "checks": {
        "spec": {"items": [
            {"name": "vpp", "status": "pass", "text": "2.4 V"},
            {"name": "fall_quiet", "status": "fail", "text": "0.3 (at most 0.25) at fast; see build/x", "pending": "r"},
        ]},
        "faults": {"items": [{"name": "gate_via", "status": "fail", "text": "caught nothing | twice"}]},
    }}
    (tmp_path / "report.json").write_text(json.dumps(report))
    text = unmet(tmp_path, config(tmp_path))
    assert table_lines(text)[2] == ["spec", "fall_quiet", "gate excursion after TRIG falls",
                                    "0.3 (at most 0.25) at fast", "yes"]
    assert text.splitlines()[-1] == "| faults | gate_via |  | caught nothing \\| twice | no |"
    assert "SIGNOFF OPEN" in text


@pytest.mark.parametrize("text", ["", "{", '{"checks": {"spec": {}}}', '{"checks": {"spec": {"items": [{}]}}}'])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        unmet(tmp_path, config(tmp_path))
