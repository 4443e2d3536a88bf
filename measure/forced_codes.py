# ----------------------------------------------------------------------------
# forced_codes.py    Figures of the forced-codes testbench
# ----------------------------------------------------------------------------

import argparse
import sys

from . import rectifier
from .waves import mean, read_table, report

COLUMNS = [
    "v(ac1)", "v(ac2)", "i(vpin1)", "i(vpin2)", "i(l.xlink.lcoil)", "v(vdc)", "i(v.xlink.vload)", "i(vsupply)",
    "v(xrect.g1)", "v(xrect.g2)",
]


def figures(path, first_cycle, last_cycle, external_a):
    time, wave = read_table(path, COLUMNS)
    start, stop = rectifier.window(first_cycle, last_cycle)
    vdc = mean(time, wave["v(vdc)"], start, stop)

    gates, cycles_by_side, reverse, before, after = [], [], [], [], []
    for side in ("1", "2"):
        node, gate = wave[f"v(ac{side})"], wave[f"v(xrect.g{side})"]
        cycles = rectifier.side_cycles(time, node, vdc, start, stop)
        gates.append(gate)
        cycles_by_side.append(cycles)
        reverse.append(rectifier.reverse_pct(time, wave[f"i(vpin{side})"], node, gate, vdc, cycles))
        on_ns, off_ns = rectifier.junction_ns(time, node, gate, vdc, cycles)
        before.append(on_ns)
        after.append(off_ns)

    return {
        "efficiency_pct": rectifier.efficiency_pct(time, wave["v(ac1)"], wave["v(ac2)"], wave["i(l.xlink.lcoil)"],
                                                   wave["v(vdc)"], wave["i(v.xlink.vload)"], start, stop),
        "reverse_pct": max(reverse),
        "single_pulse_cycles": rectifier.active_cycles(time, gates, None, vdc, cycles_by_side),
        "junction_on_ns": max(before),
        "junction_off_ns": max(after),
        "overhead_ma": rectifier.overhead_ma(time, wave["i(vsupply)"], external_a, start, stop),
        "vdc_v": vdc,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the forced-codes testbench")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--window", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="carrier cycles of the window")
    parser.add_argument("--external-ma", type=float, default=0.05, help="VDD18 load outside the macro")
    arguments = parser.parse_args(argv)
    return report("forced_codes", lambda: figures(arguments.waves, *arguments.window, arguments.external_ma * 1e-3))


if __name__ == "__main__":
    sys.exit(main())
