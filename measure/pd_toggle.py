# ----------------------------------------------------------------------------
# pd_toggle.py    Figures of the power-down pulse testbench
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import powerup, rectifier
from .waves import MeasureError, crossings, mean, read_table, report

COLUMNS = ["v(ac1)", "v(ac2)", "v(vdc)", "v(vdd18)", "v(xrect.g1)", "v(xrect.g2)", "v(rst_n)", "v(en_hv)", "v(pd)",
           "fall_code1", "rise_code1", "fall_code2", "rise_code2", "v(track1)", "v(track2)"]
CODES = ["fall_code1", "rise_code1", "fall_code2", "rise_code2"]


def pd_rising(time, wave):
    """Time at which PD last rises through VDC/2 with VDC above 1 V."""
    rises = crossings(time, wave["v(pd)"] - 0.5 * wave["v(vdc)"], 0.0, rising=True)
    rises = rises[np.interp(rises, time, wave["v(vdc)"]) > 1.0]
    if rises.size == 0:
        raise MeasureError("PD never rises after it has fallen")
    return float(rises[-1])


def takeback_time(time, wave, start, stop):
    """Time by which both EN_HV and RST_N have fallen, between start and stop."""
    hv = crossings(time, wave["v(en_hv)"] - np.maximum(0.5 * wave["v(vdc)"], powerup.SWITCH_ON_V), 0.0,
                   rising=False)
    logic = crossings(time, wave["v(rst_n)"], rectifier.LOGIC_HIGH, rising=False)
    hv = hv[(hv >= start) & (hv < stop)]
    logic = logic[(logic >= start) & (logic < stop)]
    if hv.size == 0 or logic.size == 0:
        raise MeasureError("EN_HV or RST_N is not taken back while PD is high")
    return max(float(hv[0]), float(logic[0]))


def after(time, wave, start):
    """The part of a run from a time on."""
    keep = time >= start
    return time[keep], {name: values[keep] for name, values in wave.items()}


def acquisition_end(time, wave, start):
    """First time after start at which either side is tracking."""
    ends = [edge for side in ("1", "2") for edge in [rectifier.first_high(time, wave[f"v(track{side})"], start)]
            if edge is not None]
    if not ends:
        raise MeasureError("neither side ends acquisition after PD falls again")
    return min(ends)


def codes_at(time, wave, moment):
    return {name: float(np.interp(moment, time, wave[name])) for name in CODES}


def figures(path, window_cycles):
    time, wave = read_table(path, COLUMNS)
    toggled = pd_rising(time, wave)
    woken = powerup.pd_falling(time, wave)
    if woken <= toggled:
        raise MeasureError("PD does not fall again after it rises")
    taken = takeback_time(time, wave, toggled, woken)

    # Second wake
    late_time, late_wave = after(time, wave, toggled)
    released = powerup.release_time(*after(late_time, late_wave, woken))
    acquired = acquisition_end(time, wave, woken)
    first = int(acquired / rectifier.PERIOD) + 1
    start, stop = rectifier.window(first, first + window_cycles)
    if stop > time[-1]:
        raise MeasureError(f"the run ends {1e9 * (stop - time[-1]):.0f} ns before the window after acquisition")
    vdc = mean(time, wave["v(vdc)"], start, stop)

    cycles_by_side = [rectifier.side_cycles(time, wave[f"v(ac{side})"], vdc, start, stop) for side in ("1", "2")]

    # A gate that rises between the PD edge and the takeback belongs to a
    # pulse already under way, so stray pulses are counted from the takeback.
    # takeback_ns bounds that gap.
    down_time, down_wave = after(time, wave, taken)
    stray = sum(powerup.gate_pulses(down_time, down_wave[f"v(xrect.g{side})"], down_wave["v(vdc)"], released)
                for side in ("1", "2"))

    at_toggle = codes_at(time, wave, toggled)
    at_wake = codes_at(time, wave, woken)
    found = {
        "toggle_cycle": toggled / rectifier.PERIOD,
        "takeback_ns": 1e9 * (taken - toggled),
        "wake_vdd18_v": float(np.interp(woken, time, wave["v(vdd18)"])),
        "wake_code_max": max(at_wake.values()),
        "release_cycle": (released - woken) / rectifier.PERIOD,
        "release_vdd18_v": float(np.interp(released, time, wave["v(vdd18)"])),
        "early_releases": float(powerup.early_releases(late_time, late_wave)),
        "pulses_before_release": float(stray),
        "vdd18_min_v": float(np.min(late_wave["v(vdd18)"])),
        "acquisition_cycles": (acquired - woken) / rectifier.PERIOD,
        "single_pulse_cycles": float(rectifier.active_cycles(time, [wave["v(xrect.g1)"], wave["v(xrect.g2)"]],
                                                             None, vdc, cycles_by_side)),
        "vdc_v": vdc,
    }
    for name in CODES:
        found[f"toggle_{name}"] = at_toggle[name]
    found["toggle_tracking"] = float(sum(np.interp(toggled, time, wave[f"v(track{side})"]) > rectifier.LOGIC_HIGH
                                         for side in ("1", "2")))
    for name in CODES:
        found[name] = float(round(wave[name][-1]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the power-down pulse testbench")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--window", type=int, required=True, metavar="CYCLES",
                        help="length of the window that follows the end of acquisition after the second wake")
    arguments = parser.parse_args(argv)
    return report("pd_toggle", lambda: figures(arguments.waves, arguments.window))


if __name__ == "__main__":
    sys.exit(main())
