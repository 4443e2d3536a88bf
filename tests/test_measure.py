# ----------------------------------------------------------------------------
# test_measure.py    Known answers and refusals of the measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import efficiency, rectifier, safe_state, timing, wake
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = rectifier.PERIOD


def grid(cycles, points=2000):
    return np.linspace(0.0, cycles * PERIOD, cycles * points + 1)


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def test_efficiency_known_answer():
    time = grid(8)
    phase = 2 * math.pi * time / PERIOD
    v_dc = np.full_like(time, 3.3)
    p_load = 3.3 ** 2 / 500
    amplitude_v, amplitude_a = 4.0, 2 * p_load / 4.0 / 0.8
    result = rectifier.efficiency_pct(time, amplitude_v * np.sin(phase), 0 * time, amplitude_a * np.sin(phase),
                                      v_dc, 2 * PERIOD, 6 * PERIOD)
    assert result == pytest.approx(80.0, abs=0.05)


def test_efficiency_counts_reservoir_charge_on_the_load_side():
    time = grid(8)
    phase = 2 * math.pi * time / PERIOD
    start, stop = 2 * PERIOD, 6 * PERIOD
    v_dc = 3.3 + 0.05 * np.clip((time - start) / (stop - start), 0, 1)
    p_in = 0.5 * 4.0 * 0.01
    expected_load = np.mean(v_dc[(time >= start) & (time <= stop)] ** 2) / 500
    expected_load += 0.5 * 4.7e-9 * (3.35 ** 2 - 3.3 ** 2) / (stop - start)
    result = rectifier.efficiency_pct(time, 4.0 * np.sin(phase), 0 * time, 0.01 * np.sin(phase), v_dc, start, stop)
    assert result == pytest.approx(100 * expected_load / p_in, rel=2e-3)
    assert result > 100 * 3.3 ** 2 / 500 / p_in + 5


def test_efficiency_refuses_a_window_outside_the_run():
    time = grid(4)
    with pytest.raises(MeasureError):
        rectifier.efficiency_pct(time, time, time, time, time + 3.3, 2 * PERIOD, 6 * PERIOD)


# ----------------------------------------------------------------------------
# Reverse charge
# ----------------------------------------------------------------------------

def one_side(reverse_fractions, points=4000):
    """A side whose node is low in the second half of each cycle, conducting a half sine out of the pin."""
    cycles = len(reverse_fractions)
    time = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    phase = (time / PERIOD) % 1.0
    low = phase >= 0.5
    node = np.where(low, -0.05, 3.3)
    forward = np.where(low, -0.03 * np.sin(2 * math.pi * (phase - 0.5)), 0.0)
    gate = np.where(low, 3.3, 0.0)
    current = forward.copy()
    # Reverse current: a 1 ns pulse into the pin at the end of each conduction
    for index, fraction in enumerate(reverse_fractions):
        out_charge = 0.03 * PERIOD / math.pi
        pulse = (time >= (index + 1) * PERIOD - 1e-9) & (time < (index + 1) * PERIOD)
        current = np.where(pulse, fraction * out_charge / 1e-9, current)
    return time, current, node, gate


@pytest.mark.parametrize("fractions", [(0.02, 0.05), (0.05, 0.02)])
def test_reverse_takes_the_worst_cycle_in_either_order(fractions):
    time, current, node, gate = one_side(fractions)
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD)]
    assert rectifier.reverse_pct(time, current, node, gate, 3.3, cycles) == pytest.approx(5.0, rel=0.02)


def test_reverse_sign_of_current_matters():
    time, current, node, gate = one_side((0.02, 0.02))
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD)]
    assert rectifier.reverse_pct(time, current, node, gate, 3.3, cycles) == pytest.approx(2.0, rel=0.02)
    assert rectifier.reverse_pct(time, -current, node, gate, 3.3, cycles) > 100


# ----------------------------------------------------------------------------
# Gate pulses and thresholds
# ----------------------------------------------------------------------------

def pulses(time, starts, width):
    gate = np.zeros_like(time)
    for start in starts:
        gate = np.where((time >= start) & (time < start + width), 3.3, gate)
    return gate


def test_active_cycles_counts_single_pulses_only():
    time = grid(4)
    starts = [0.3 * PERIOD, PERIOD + 0.3 * PERIOD, PERIOD + 0.6 * PERIOD, 3 * PERIOD + 0.3 * PERIOD]
    gate = pulses(time, starts, 10e-9)
    code = np.full_like(time, 5.0)
    cycles = [(index * PERIOD, (index + 1) * PERIOD) for index in range(4)]
    # cycle 0 one pulse, cycle 1 two, cycle 2 none, cycle 3 one
    assert rectifier.active_cycles(time, [gate], [code], 3.3, [cycles]) == 2
    assert rectifier.active_cycles(time, [gate], [np.ones_like(time)], 3.3, [cycles]) == 0


def test_thresholds_read_the_deciding_edges():
    time = grid(2, points=20000)
    phase = (time / PERIOD) % 1.0
    # node falls linearly from 1 V to -0.1 V through the cycle
    node = 1.0 - 1.1 * phase
    rise_at, fall_at = 0.5, 0.8
    rise_out = np.where((phase > rise_at), 1.8, 0.0)
    fall_out = np.where((phase > 0.55) & (phase < fall_at), 1.8, 0.0)
    gate = np.where((phase > 0.52) & (phase < fall_at + 0.02), 3.3, 0.0)
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD)]
    rise_mv, fall_mv = rectifier.thresholds_mv(time, node, gate, rise_out, fall_out, 3.3, cycles)
    assert rise_mv == pytest.approx(1e3 * (1.0 - 1.1 * rise_at), abs=2)
    assert fall_mv == pytest.approx(1e3 * (1.0 - 1.1 * fall_at), abs=2)


def test_side_cycles_follow_the_node():
    time = grid(6)
    phase = (time / PERIOD) % 1.0
    node = np.where((phase > 0.25) & (phase < 0.75), -0.05, 3.3)
    cycles = rectifier.side_cycles(time, node, 3.3, PERIOD, 5 * PERIOD)
    assert len(cycles) == 4
    assert cycles[0][0] == pytest.approx(1.75 * PERIOD, rel=1e-3)


# ----------------------------------------------------------------------------
# Wake-up figures
# ----------------------------------------------------------------------------

def test_vdd18_error_uses_the_worst_cycle():
    time = grid(3)
    vdd18 = np.where(time < PERIOD, 1.8, np.where(time < 2 * PERIOD, 1.764, 1.82))
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD), (2 * PERIOD, 3 * PERIOD)]
    assert wake.vdd18_error_pct(time, vdd18, cycles) == pytest.approx(2.0, abs=0.02)
    assert wake.vdd18_error_pct(time, vdd18[::-1].copy(), cycles) == pytest.approx(2.0, abs=0.02)


def test_peak_to_peak():
    time = grid(2)
    signal = 1.8 + 0.05 * np.sin(2 * math.pi * time / PERIOD)
    assert wake.peak_to_peak_mv(time, signal, 0, 2 * PERIOD) == pytest.approx(100.0, rel=1e-3)


def test_reset_events_after_release():
    time = grid(4)
    signal = np.where(time < PERIOD, 0.0, np.where((time > 2 * PERIOD) & (time < 2.5 * PERIOD), 0.0, 1.8))
    count, release = wake.reset_events(time, signal, 0.9)
    assert count == 1
    assert release == pytest.approx(PERIOD, abs=PERIOD / 1000)


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_row.txt", "missing_column.txt", "time_backwards.txt", "absent.txt"])
def test_bad_tables_are_refused(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["v(ac1)", "v(vdc)"])


@pytest.mark.parametrize("tool", [efficiency, wake, safe_state])
def test_command_fails_and_prints_no_figure(tool, capsys):
    arguments = {
        efficiency: ["--pd-cycle", "30", "--window", "64"],
        wake: ["--pd-cycle", "30", "--window", "2", "4", "--step", "2", "4"],
        safe_state: ["--window", "2", "4"],
    }[tool]
    arguments = [str(CASES / "missing_column.txt")] + arguments
    assert tool.main(arguments) != 0
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Simulation time
# ----------------------------------------------------------------------------

def test_timing_divides_by_cycles():
    found = timing.figures(CASES / "timing_log.txt", 20)
    assert found["cpu_s_per_cycle"] == pytest.approx(2.5)
    assert found["points_per_cycle"] == pytest.approx(200)


@pytest.mark.parametrize("name", ["timing_log_cut.txt", "absent.txt"])
def test_timing_refuses_a_log_without_totals(name):
    with pytest.raises(MeasureError):
        timing.figures(CASES / name, 20)
