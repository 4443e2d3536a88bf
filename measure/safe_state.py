# ----------------------------------------------------------------------------
# safe_state.py    Figures of the safe-state testbench
# ----------------------------------------------------------------------------

import argparse
import sys

from . import rectifier
from .waves import mean, read_table, report

COLUMNS = ["v(ac1)", "v(ac2)", "i(vpin1)", "i(vpin2)", "v(vdc)", "v(xrect.g1)", "v(xrect.g2)"]


def figures(path, first_cycle, last_cycle):
    time, wave = read_table(path, COLUMNS)
    start, stop = rectifier.window(first_cycle, last_cycle)
    vdc = mean(time, wave["v(vdc)"], start, stop)
    gates, cycles_by_side, reverse = [], [], []
    for side in ("1", "2"):
        node, gate = wave[f"v(ac{side})"], wave[f"v(xrect.g{side})"]
        cycles = rectifier.side_cycles(time, node, vdc, start, stop)
        gates.append(gate)
        cycles_by_side.append(cycles)
        reverse.append(rectifier.reverse_pct(time, wave[f"i(vpin{side})"], node, gate, vdc, cycles))
    return {
        "single_pulse_cycles": rectifier.active_cycles(time, gates, None, vdc, cycles_by_side),
        "reverse_pct": max(reverse),
        "vdc_v": vdc,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the safe-state testbench")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--window", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="carrier cycles of the window")
    arguments = parser.parse_args(argv)
    return report("safe_state", lambda: figures(arguments.waves, *arguments.window))


if __name__ == "__main__":
    sys.exit(main())
