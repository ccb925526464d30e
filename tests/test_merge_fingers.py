import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """.subckt core D G S VSS
xa D G S VSS sg13_hv_nmos w=10u l=0.45u ng=2
xb D G S VSS sg13_hv_nmos w=15u l=0.45u ng=3
xc S G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends core
"""


def extracted(fingers):
    lines = [".subckt core D G S VSS", "Cw0 D S 1.5e-15"]
    for k in range(fingers):
        drain, source = ("D", "S") if k % 2 else ("S", "D")
        lines.append(f"X{k} {drain} G {source} VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=0.45u "
                     "pre_layout=0")
    lines += ["X99 S G VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u", ".ends"]
    return "\n".join(lines) + "\n"


def merge(tmp_path, extraction, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extraction)
    (tmp_path / "s.sp").write_text(schematic)
    result = subprocess.run([sys.executable, "scripts/merge_fingers.py", str(tmp_path / "x.spice"),
                             str(tmp_path / "s.sp"), str(tmp_path / "out.spice")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, (tmp_path / "out.spice").read_text() if result.returncode == 0 else ""


def devices(text, model):
    found = []
    for line in text.splitlines():
        if f" {model} " in line:
            found.append({key: value for key, value in re.findall(r"(\w+)=(\S+)", line)})
    return found


def test_fingers_join_into_the_schematics_instances(tmp_path):
    status, text = merge(tmp_path, extracted(5))

    assert status == 0
    cascode = devices(text, "sg13_hv_nmos")
    assert sorted(int(d["ng"]) for d in cascode) == [2, 3]
    assert sorted(float(d["w"]) for d in cascode) == pytest.approx([10e-6, 15e-6])
    assert sum(float(d["ad"]) for d in cascode) == pytest.approx(2.5e-12)
    assert len(devices(text, "sg13_lv_nmos")) == 1
    assert "Cw0 D S 1.5e-15" in text


def test_other_finger_counts_split_into_as_many_instances(tmp_path):
    status, text = merge(tmp_path, extracted(7))

    assert status == 0
    assert sorted(int(d["ng"]) for d in devices(text, "sg13_hv_nmos")) == [3, 4]


@pytest.mark.parametrize("case", ["no schematic match", "no ends", "multi-finger line", "garbled width"])
def test_bad_input_fails(tmp_path, case):
    extraction, schematic = extracted(5), SCHEMATIC
    if case == "no schematic match":
        schematic = schematic.replace("xc S G VSS VSS", "xc D G VSS VSS")
    elif case == "no ends":
        extraction = extraction.replace(".ends\n", "")
    elif case == "multi-finger line":
        extraction = extraction.replace("w=5u l=0.45u", "w=5u l=0.45u ng=2", 1)
    elif case == "garbled width":
        extraction = extraction.replace("w=5u", "w=five", 1)

    status, _ = merge(tmp_path, extraction, schematic)
    assert status != 0
