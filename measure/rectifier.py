# ----------------------------------------------------------------------------
# rectifier.py    Efficiency, reverse charge and tuning figures
# ----------------------------------------------------------------------------

import math

import numpy as np

from .waves import MeasureError, crossings, integral, mean

CARRIER_HZ = 13.56e6
PERIOD = 1 / CARRIER_HZ
LOGIC_HIGH = 0.9
JUNCTION_V = -0.3
VDD18_GOOD_V = 1.71


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

def side_phase(time, node, vdc, start, stop, period=PERIOD):
    """Phase at which a switch node rises through VDC/2, so each side cycle holds one whole low half."""
    rises = crossings(time, node, 0.5 * vdc, rising=True)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise MeasureError("the switch node never rises through VDC/2 in the window")
    angles = 2 * math.pi * ((rises - start) % period) / period
    angle = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (angle % (2 * math.pi)) / (2 * math.pi) * period


def side_cycles(time, node, vdc, start, stop, period=PERIOD):
    """Whole carrier periods of one side, each from its node rising to the next, starting in the window."""
    offset = side_phase(time, node, vdc, start, stop, period)
    count = int(round((stop - start) / period))
    edges = [start + offset + index * period for index in range(count + 1)]
    # The last period ends past the window by the phase offset, so the run must reach it.
    return [(begin, end) for begin, end in zip(edges[:-1], edges[1:]) if begin >= time[0] and end <= time[-1]]


def window(first_cycle, last_cycle, period=PERIOD):
    if last_cycle <= first_cycle:
        raise MeasureError(f"window of cycles {first_cycle} to {last_cycle} is empty")
    return first_cycle * period, last_cycle * period


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def efficiency_pct(time, v_ac1, v_ac2, i_coil, v_dc, i_load, start, stop, c_reservoir=4.7e-9):
    """Load power, with the reservoir's energy change, over the coil terminals' power."""
    p_in = mean(time, (v_ac1 - v_ac2) * i_coil, start, stop)
    if p_in <= 0:
        raise MeasureError(f"the coil delivers no power ({p_in:.3g} W)")
    p_load = mean(time, v_dc * i_load, start, stop)
    v_start, v_stop = np.interp([start, stop], time, v_dc)
    p_load += 0.5 * c_reservoir * (v_stop ** 2 - v_start ** 2) / (stop - start)
    efficiency = 100.0 * p_load / p_in
    if not 0.0 < efficiency <= 100.0:
        raise MeasureError(f"an efficiency of {efficiency:.1f}% is not physical")
    return efficiency


def overhead_ma(time, i_supply, i_external, start, stop):
    return 1e3 * (mean(time, i_supply, start, stop) - i_external)


# ----------------------------------------------------------------------------
# Conduction of one side
# ----------------------------------------------------------------------------

def reverse_pct(time, i_pin, node, gate, vdc, cycles):
    """Worst cycle's reverse charge into the pin over its forward charge out of it, in percent."""
    gate_on = gate > 0.5 * vdc
    reverse = np.where(gate_on & (i_pin > 0), i_pin, 0.0)
    forward = np.where((gate_on | (node < 0)) & (i_pin < 0), -i_pin, 0.0)
    worst = 0.0
    for begin, end in cycles:
        charge_in = integral(time, reverse, begin, end)
        charge_out = integral(time, forward, begin, end)
        if charge_out <= 0:
            raise MeasureError(f"no forward charge in the cycle from {begin * 1e9:.1f} ns")
        worst = max(worst, 100.0 * charge_in / charge_out)
    return worst


def gate_edges(time, gate, vdc, begin, end):
    rises = crossings(time, gate, 0.5 * vdc, rising=True)
    falls = crossings(time, gate, 0.5 * vdc, rising=False)
    return rises[(rises >= begin) & (rises < end)], falls[(falls >= begin) & (falls < end)]


def active_cycles(time, gates, codes, vdc, cycles_by_side):
    """Cycles in which every gate rose exactly once and every fall code, where given, has left its start value."""
    count = 0
    for index in range(min(len(cycles) for cycles in cycles_by_side)):
        good = True
        for side, (gate, cycles) in enumerate(zip(gates, cycles_by_side)):
            begin, end = cycles[index]
            rises, _ = gate_edges(time, gate, vdc, begin, end)
            good = good and rises.size == 1
            if codes is not None:
                good = good and np.interp(0.5 * (begin + end), time, codes[side]) > 1.5
        count += good
    return count


def thresholds_mv(time, node, gate, rise_out, fall_out, vdc, cycles):
    """Switch-node voltages at the deciding edges of the rise and fall outputs before each turn-on and turn-off."""
    rise_levels, fall_levels = [], []
    rise_edges = crossings(time, rise_out, LOGIC_HIGH, rising=True)
    fall_edges = crossings(time, fall_out, LOGIC_HIGH, rising=False)
    for begin, end in cycles:
        rises, falls = gate_edges(time, gate, vdc, begin, end)
        if rises.size != 1:
            continue
        before = rise_edges[(rise_edges >= begin) & (rise_edges < rises[0])]
        if before.size:
            rise_levels.append(np.interp(before[-1], time, node))
        falls = falls[falls > rises[0]]
        if falls.size:
            during = fall_edges[(fall_edges > rises[0]) & (fall_edges < falls[0])]
            if during.size:
                fall_levels.append(np.interp(during[-1], time, node))
    if not rise_levels or not fall_levels:
        raise MeasureError("no deciding comparator edge before a gate edge in the window")
    return 1e3 * float(np.mean(rise_levels)), 1e3 * float(np.mean(fall_levels))


def junction_ns(time, node, gate, vdc, cycles):
    """Mean time per cycle that the drain junction conducts before turn-on and after turn-off."""
    conducting = (node < JUNCTION_V).astype(float)
    before, after = [], []
    for begin, end in cycles:
        rises, falls = gate_edges(time, gate, vdc, begin, end)
        if rises.size != 1:
            continue
        falls = falls[falls > rises[0]]
        before.append(integral(time, conducting, begin, rises[0]))
        if falls.size:
            after.append(integral(time, conducting, falls[0], end))
    if not before or not after:
        raise MeasureError("no complete drive pulse in the window")
    return 1e9 * float(np.mean(before)), 1e9 * float(np.mean(after))


def first_high(time, signal, after=0.0):
    """Time of the first rising edge of a logic signal after a given time, or None."""
    edges = crossings(time, signal, LOGIC_HIGH, rising=True)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None
