import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_measurement(module, folder, arguments=(), **settings):
    """Run measure.MODULE on a run folder with SIGNOFF_ settings; return its status and figures."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env.update({f"SIGNOFF_{key}": value for key, value in settings.items() if value is not None})
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            key, value = line.split(" = ")
            figures[key] = float(value)
    return result.returncode, figures
