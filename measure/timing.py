# ----------------------------------------------------------------------------
# timing.py    Simulation time per carrier cycle from an ngspice log
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .waves import MeasureError, report


def figures(log, cycles):
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    total = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", text)
    if not total or not points:
        raise MeasureError(f"{path}: no analysis time or time-point count (run 'rusage everything')")
    return {
        "cpu_s_per_cycle": float(total[-1]) / cycles,
        "points_per_cycle": int(points[-1]) / cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation time per carrier cycle")
    parser.add_argument("log", help="ngspice log of the run")
    parser.add_argument("--cycles", type=int, required=True, help="carrier cycles simulated")
    arguments = parser.parse_args(argv)
    return report("timing", lambda: figures(arguments.log, arguments.cycles))


if __name__ == "__main__":
    sys.exit(main())
