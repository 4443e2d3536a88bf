# ----------------------------------------------------------------------------
# efficiency.py    Figures of the efficiency testbench
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import rectifier
from .waves import MeasureError, mean, read_table, report

COLUMNS = [
    "v(ac1)", "v(ac2)", "i(vpin1)", "i(vpin2)", "i(l.xlink.lcoil)", "v(vdc)", "i(v.xlink.vload)", "i(vsupply)",
    "v(xrect.g1)", "v(xrect.g2)", "v(xctl.rise1)", "v(xctl.fall1)", "v(xctl.rise2)", "v(xctl.fall2)",
    "fall_code1", "rise_code1", "fall_code2", "rise_code2", "v(widen1)", "v(widen2)", "v(track1)", "v(track2)",
]


def acquisition_window(time, wave, length):
    """Whole cycles from the one after the first side ends acquisition, when the transmitter is frozen."""
    ends = [edge for side in ("1", "2") for edge in [rectifier.first_high(time, wave[f"v(track{side})"])]
            if edge is not None]
    if not ends:
        raise MeasureError("neither side ends acquisition in the run")
    first = int(min(ends) / rectifier.PERIOD) + 1
    return min(ends), first, first + length


def figures(path, pd_cycle, window_cycles, external_a, vdc_target=3.3):
    time, wave = read_table(path, COLUMNS)
    acquired, first_cycle, last_cycle = acquisition_window(time, wave, window_cycles)
    start, stop = rectifier.window(first_cycle, last_cycle)
    vdc = mean(time, wave["v(vdc)"], start, stop)

    sides = []
    for side in ("1", "2"):
        node, gate = wave[f"v(ac{side})"], wave[f"v(xrect.g{side})"]
        cycles = rectifier.side_cycles(time, node, vdc, start, stop)
        sides.append((side, node, gate, cycles))

    found = {
        "efficiency_pct": rectifier.efficiency_pct(time, wave["v(ac1)"], wave["v(ac2)"], wave["i(l.xlink.lcoil)"],
                                                   wave["v(vdc)"], wave["i(v.xlink.vload)"], start, stop),
        "reverse_pct": max(rectifier.reverse_pct(time, wave[f"i(vpin{side})"], node, gate, vdc, cycles)
                           for side, node, gate, cycles in sides),
        "active_cycles": rectifier.active_cycles(time, [gate for _, _, gate, _ in sides],
                                                 [wave[f"fall_code{side}"] for side, *_ in sides], vdc,
                                                 [cycles for *_, cycles in sides]),
        "overhead_ma": rectifier.overhead_ma(time, wave["i(vsupply)"], external_a, start, stop),
        "vdc_v": vdc,
        "vdc_start_v": float(np.interp(start, time, wave["v(vdc)"])),
        "vdc_stop_v": float(np.interp(stop, time, wave["v(vdc)"])),
        "vdc_error_pct": 100.0 * float(np.max(np.abs(wave["v(vdc)"][(time >= start) & (time <= stop)] - vdc_target)))
        / vdc_target,
        "acquisition_cycles": acquired / rectifier.PERIOD - pd_cycle,
        "window_cycle": float(first_cycle - pd_cycle),
    }

    rise_levels, fall_levels, before, after = [], [], [], []
    for side, node, gate, cycles in sides:
        rise_mv, fall_mv = rectifier.thresholds_mv(time, node, gate, wave[f"v(xctl.rise{side})"],
                                                   wave[f"v(xctl.fall{side})"], vdc, cycles)
        on_ns, off_ns = rectifier.junction_ns(time, node, gate, vdc, cycles)
        rise_levels.append(rise_mv)
        fall_levels.append(fall_mv)
        before.append(on_ns)
        after.append(off_ns)
        found[f"fall_code{side}"] = float(round(wave[f"fall_code{side}"][-1]))
        found[f"rise_code{side}"] = float(round(wave[f"rise_code{side}"][-1]))
    found["rise_offset_mv"] = sum(rise_levels) / len(rise_levels)
    found["fall_offset_mv"] = sum(fall_levels) / len(fall_levels)
    found["junction_on_ns"] = max(before)
    found["junction_off_ns"] = max(after)

    # Widening pulses from the logic's status outputs
    widenings = [edge for side in ("1", "2")
                 for edge in [rectifier.first_high(time, wave[f"v(widen{side})"])] if edge is not None]
    if not widenings:
        raise MeasureError("no widening in the run")
    found["first_widen_cycle"] = float(int(min(widenings) / rectifier.PERIOD) - pd_cycle)
    found["widen_delay_cycles"] = (min(widenings) - acquired) / rectifier.PERIOD
    found["widen_in_window"] = float(any(start <= edge < stop for side in ("1", "2")
                                         for edge in rectifier.crossings(time, wave[f"v(widen{side})"],
                                                                         rectifier.LOGIC_HIGH)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the efficiency testbench")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--pd-cycle", type=int, required=True, help="carrier cycle at which PD falls")
    parser.add_argument("--window", type=int, required=True, metavar="CYCLES",
                        help="length of the window that follows the end of acquisition")
    parser.add_argument("--external-ma", type=float, default=0.05, help="VDD18 load outside the macro")
    parser.add_argument("--vdc", type=float, default=3.3, help="VDC that the transmitter holds")
    arguments = parser.parse_args(argv)
    return report("efficiency", lambda: figures(arguments.waves, arguments.pd_cycle, arguments.window,
                                                       arguments.external_ma * 1e-3, arguments.vdc))


if __name__ == "__main__":
    sys.exit(main())
