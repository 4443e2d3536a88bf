# ----------------------------------------------------------------------------
# wake.py    Figures of the wake-up and load-step testbench
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import rectifier
from .waves import MeasureError, crossings, mean, read_table, report

COLUMNS = ["v(ac1)", "v(ac2)", "i(vpin1)", "i(vpin2)", "v(vdc)", "v(vdd18)", "v(xrect.g1)", "v(xrect.g2)",
           "v(rst_n)", "v(en_hv)", "i(vsense1)", "i(vsense2)"]
NOMINAL_V = 1.8


def vdd18_error_pct(time, vdd18, cycles):
    """Worst per-cycle mean of VDD18 against 1.8 V, in percent."""
    return max(100.0 * abs(mean(time, vdd18, begin, end) - NOMINAL_V) / NOMINAL_V for begin, end in cycles)


def peak_to_peak_mv(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the load-step window lies outside the run")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate((signal[inside], np.interp([start, stop], time, signal)))
    return 1e3 * float(samples.max() - samples.min())


def reset_events(time, signal, level):
    """Falling edges of a release signal after its first release, and the time of that release."""
    rises = crossings(time, signal, level, rising=True)
    if rises.size == 0:
        raise MeasureError("the signal is never released")
    falls = crossings(time, signal, level, rising=False)
    return int(np.sum(falls > rises[0])), float(rises[0])


def wake_supply(time, vdd18, vdc, pd_time):
    """Lowest VDC from PD falling until VDD18 is first good, and the time VDD18 gets there."""
    good = crossings(time, vdd18, rectifier.VDD18_GOOD_V, rising=True)
    good = good[good > pd_time]
    if good.size == 0:
        raise MeasureError("VDD18 never becomes good after PD falls")
    inside = (time >= pd_time) & (time <= good[0])
    return float(np.min(vdc[inside])), float(good[0])


def passive_sense_ma(time, currents, start, stop):
    """Largest current through either comparator input while the arrays are cut."""
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasureError("no passive phase before the release")
    return 1e3 * max(float(np.max(np.abs(current[inside]))) for current in currents)


def figures(path, pd_cycle, first_cycle, last_cycle, step_cycles):
    time, wave = read_table(path, COLUMNS)
    start, stop = rectifier.window(first_cycle, last_cycle)
    vdc = mean(time, wave["v(vdc)"], start, stop)

    reverse = []
    for side in ("1", "2"):
        node, gate = wave[f"v(ac{side})"], wave[f"v(xrect.g{side})"]
        cycles = rectifier.side_cycles(time, node, vdc, start, stop)
        reverse.append(rectifier.reverse_pct(time, wave[f"i(vpin{side})"], node, gate, vdc, cycles))

    step_start, step_stop = rectifier.window(*step_cycles)
    resets_hv, release_hv = reset_events(time, wave["v(en_hv)"], 0.5 * vdc)
    resets_logic, _ = reset_events(time, wave["v(rst_n)"], rectifier.LOGIC_HIGH)
    pd_time = pd_cycle * rectifier.PERIOD
    vdc_min, good_time = wake_supply(time, wave["v(vdd18)"], wave["v(vdc)"], pd_time)
    return {
        "vdd18_error_pct": vdd18_error_pct(time, wave["v(vdd18)"], rectifier.side_cycles(
            time, wave["v(ac1)"], vdc, start, stop)),
        "reverse_pct": max(reverse),
        "step_pp_mv": peak_to_peak_mv(time, wave["v(vdd18)"], step_start, step_stop),
        "reset_events": float(resets_hv + resets_logic),
        "release_cycle": release_hv / rectifier.PERIOD - pd_cycle,
        "good_cycle": good_time / rectifier.PERIOD - pd_cycle,
        "vdd18_min_v": float(np.min(wave["v(vdd18)"])),
        "vdc_min_wake_v": vdc_min,
        "sense_passive_ma": passive_sense_ma(time, [wave["i(vsense1)"], wave["i(vsense2)"]], 2 * rectifier.PERIOD,
                                             release_hv),
        "vdc_v": vdc,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the wake-up testbench")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--pd-cycle", type=int, required=True, help="carrier cycle at which PD falls")
    parser.add_argument("--window", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="carrier cycles of the VDD18 and reverse-charge window")
    parser.add_argument("--step", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="carrier cycles that hold the load pulse and its settling")
    arguments = parser.parse_args(argv)
    return report("wake", lambda: figures(arguments.waves, arguments.pd_cycle, *arguments.window, arguments.step))


if __name__ == "__main__":
    sys.exit(main())
