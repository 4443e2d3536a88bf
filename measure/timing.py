# ----------------------------------------------------------------------------
# timing.py    Simulation time per carrier cycle from an ngspice log
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .waves import MeasureError, report


def figures(log, cycles):
    """Cost of the cycles between the last two resource reports of a run."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    total = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", text)
    iterations = re.findall(r"(?m)^Transient iterations = (\d+)", text)
    if min(len(total), len(points), len(iterations)) < 2:
        raise MeasureError(f"{path}: no resource report before and after the timed cycles (run 'rusage everything')")
    return {
        "cpu_s_per_cycle": (float(total[-1]) - float(total[-2])) / cycles,
        "points_per_cycle": (int(points[-1]) - int(points[-2])) / cycles,
        "iterations_per_cycle": (int(iterations[-1]) - int(iterations[-2])) / cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation time per carrier cycle")
    parser.add_argument("log", help="ngspice log of the run")
    parser.add_argument("--cycles", type=int, required=True, help="carrier cycles between the two reports")
    arguments = parser.parse_args(argv)
    return report("timing", lambda: figures(arguments.log, arguments.cycles))


if __name__ == "__main__":
    sys.exit(main())
