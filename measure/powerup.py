# ----------------------------------------------------------------------------
# powerup.py    Figures of the power-up testbenches
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import rectifier
from .waves import MeasureError, crossings, read_table, report

COLUMNS = ["v(ac1)", "v(ac2)", "v(vdc)", "v(vdd18)", "v(xrect.g1)", "v(xrect.g2)", "v(rst_n)", "v(en_hv)", "v(pd)"]
SWITCH_ON_V = 1.0


def enable_edges(time, wave):
    """Rising edges of EN_HV through VDC/2, never below the 1 V that the drivers' enable devices need."""
    return crossings(time, wave["v(en_hv)"] - np.maximum(0.5 * wave["v(vdc)"], SWITCH_ON_V), 0.0, rising=True)


def release_time(time, wave):
    """First time at which both EN_HV and RST_N (against 0.9 V) are high."""
    hv = enable_edges(time, wave)
    logic = crossings(time, wave["v(rst_n)"], rectifier.LOGIC_HIGH, rising=True)
    if hv.size == 0 or logic.size == 0:
        raise MeasureError("EN_HV or RST_N is never released")
    return max(float(hv[0]), float(logic[0]))


def early_releases(time, wave):
    """Rising edges of EN_HV or RST_N at which VDD18 is not yet good."""
    edges = np.concatenate((enable_edges(time, wave),
                            crossings(time, wave["v(rst_n)"], rectifier.LOGIC_HIGH, rising=True)))
    return int(np.sum(np.interp(edges, time, wave["v(vdd18)"]) < rectifier.VDD18_GOOD_V))


def pd_falling(time, wave):
    """Time at which PD last falls through VDC/2 with VDC above 1 V, or the start of a run with PD low."""
    falls = crossings(time, wave["v(pd)"] - 0.5 * wave["v(vdc)"], 0.0, rising=False)
    falls = falls[np.interp(falls, time, wave["v(vdc)"]) > 1.0]
    return float(falls[-1]) if falls.size else float(time[0])


def gate_pulses(time, gate, vdc, stop):
    """Rising edges of a switch gate before a time, through VDC/2 but never below the 1 V that turns a switch on."""
    edges = crossings(time, gate - np.maximum(0.5 * vdc, SWITCH_ON_V), 0.0, rising=True)
    return int(np.sum(edges < stop))


def figures(path, settle_cycles, window_cycles):
    time, wave = read_table(path, COLUMNS)
    pd_time = pd_falling(time, wave)
    released = release_time(time, wave)
    if released < pd_time:
        raise MeasureError("EN_HV and RST_N are released while PD is high")
    start = released + settle_cycles * rectifier.PERIOD
    stop = start + window_cycles * rectifier.PERIOD
    if stop > time[-1]:
        raise MeasureError(f"the run ends {1e9 * (stop - time[-1]):.0f} ns before the window after release")
    vdc = float(np.mean(wave["v(vdc)"][(time >= start) & (time <= stop)]))

    gates, cycles_by_side = [], []
    for side in ("1", "2"):
        gates.append(wave[f"v(xrect.g{side})"])
        cycles_by_side.append(rectifier.side_cycles(time, wave[f"v(ac{side})"], vdc, start, stop))
    before = sum(gate_pulses(time, gate, wave["v(vdc)"], released) for gate in gates)
    return {
        "release_us": 1e6 * (released - pd_time),
        "release_vdd18_v": float(np.interp(released, time, wave["v(vdd18)"])),
        "release_vdc_v": float(np.interp(released, time, wave["v(vdc)"])),
        "early_releases": float(early_releases(time, wave)),
        "pulses_before_release": float(before),
        "single_pulse_cycles": float(rectifier.active_cycles(time, gates, None, vdc, cycles_by_side)),
        "vdd18_min_v": float(np.min(wave["v(vdd18)"])),
        "vdc_v": vdc,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the power-up testbenches")
    parser.add_argument("waves", help="wrdata table of the run")
    parser.add_argument("--settle", type=int, required=True, help="carrier cycles from release to the window")
    parser.add_argument("--window", type=int, required=True, help="carrier cycles in which every switch pulses once")
    arguments = parser.parse_args(argv)
    return report("powerup", lambda: figures(arguments.waves, arguments.settle, arguments.window))


if __name__ == "__main__":
    sys.exit(main())
