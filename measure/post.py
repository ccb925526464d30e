import math
import os
import sys
from pathlib import Path

from measure.waveform import read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(name, count):
    return read_wrdata(run_folder() / name, count)


def setting(name):
    """A corner setting such as SIGNOFF_VDD, as a number."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise ValueError(f"SIGNOFF_{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"SIGNOFF_{name} is not finite")
    return value


def run(measure):
    """Print the figures that measure() returns as "name = value" lines; return the exit status."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except ValueError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
