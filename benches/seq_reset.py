"""Reset test of rieta_seq in Icarus, on the RTL and on the synthesised netlist with the kit's cell models."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_VERILOG = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TESTBENCH = ROOT / "benches/seq_reset.sv"
DESIGNS = {"rtl": ROOT / "rtl/rieta_seq.sv", "netlist": ROOT / "build/rieta_seq.v"}
RESETS = ("rst_n", "en")


class ResetError(RuntimeError):
    pass


def run(command, log, folder):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode != 0:
        raise ResetError(f"{command[0]} exited with {status.returncode}, see {log}")
    return text


def compile_design(folder, name, source):
    sources = [TESTBENCH, source, CELL_VERILOG / "sg13g2_stdcell.v", CELL_VERILOG / "sg13g2_udp.v"]
    for path in sources:
        if not path.is_file():
            raise ResetError(f"{path} is missing")
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-s", "seq_reset", "-o", image, *map(str, sources)], folder / f"{name}.iverilog.log",
        folder)
    return image


def simulate(folder, image, name, reset):
    text = run(["vvp", "-n", image, f"+reset={reset}"], folder / f"{name}.{reset}.log", folder)
    summary = re.search(r"^samples (\d+) unknown (\d+)$", text, re.M)
    if not summary or int(summary.group(1)) == 0:
        raise ResetError(f"{name} with reset {reset} gave no samples")
    return text, int(summary.group(2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_reset"))
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for name, source in DESIGNS.items():
            image = compile_design(folder, name, source)

            # a run without reset must show unknowns, or the monitor sees nothing
            _, unreset = simulate(folder, image, name, "none")
            if unreset == 0:
                raise ResetError(f"{name} shows no unknown output even without a reset")

            for reset in RESETS:
                text, unknown = simulate(folder, image, name, reset)
                if "not released" in text:
                    raise ResetError(f"{name} with reset {reset} never released trig_en, see its log")
                total += unknown
                print(f"{name}, reset by {reset}: {unknown} unknown samples")
                for line in re.findall(r"^unknown at .*$", text, re.M)[:5]:
                    print(f"  {line}")
    except (ResetError, OSError) as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
