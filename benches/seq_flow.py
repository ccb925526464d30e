"""rieta_seq through the kit's stock OpenROAD flow, then setup slack at slow, hold slack at fast and violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms/ihp-sg13g2"
CONFIG = ROOT / "flow/rieta_seq.mk"
SDC = ROOT / "flow/rieta_seq.sdc"
REPORT = ROOT / "flow/report.tcl"
STAGE = Path("ihp-sg13g2/rieta_seq/base")
LIBRARIES = {
    "slow": PLATFORM_DIR / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM_DIR / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if status.returncode != 0:
        raise FlowError(f"{command[0]} exited with {status.returncode}, see {log}")
    return log.read_text(errors="replace")


def last_number(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the log")
    return found[-1]


def flow(out):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    command = ["make", "-C", str(out), "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={out}", f"SEQ_ROOT={ROOT}", "NUM_CORES=2"]
    run(command, out / "flow.log")

    route_log = (out / "logs" / STAGE / "5_2_route.log").read_text(errors="replace")
    return int(last_number(r"Number of violations = (\d+)", route_log, "detailed routing violation count"))


def corner_report(out, corner, check):
    results = out / "results" / STAGE
    env = dict(os.environ, SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"),
               SEQ_LIB=str(LIBRARIES[corner]), SEQ_SDC=str(SDC), SEQ_CHECK=check)
    for name in ("SEQ_ODB", "SEQ_SPEF", "SEQ_LIB"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    text = run(["openroad", "-exit", "-no_init", "-no_splash", str(REPORT)], out / f"report_{corner}.log", env=env)
    if "Error" in text or "ERROR" in text:
        raise FlowError(f"openroad reported an error, see report_{corner}.log")
    slack = float(last_number(rf"worst slack {check} (\S+)", text, f"worst {check} slack"))
    nets = int(last_number(r"Found (\d+) net violations", text, "antenna net count"))
    pins = int(last_number(r"Found (\d+) pin violations", text, "antenna pin count"))
    return slack, nets + pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out = (args.out or (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/seq_flow")).resolve()
    try:
        routing = flow(out)
        setup, antenna = corner_report(out, "slow", "max")
        hold, _ = corner_report(out, "fast", "min")
    except (FlowError, OSError, ValueError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print(f"routing violations {routing}, antenna violations {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
