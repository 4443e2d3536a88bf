# ----------------------------------------------------------------------------
# test_measure.py    Known answers and refusals of the measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import efficiency, forced_codes, pd_toggle, powerup, rectifier, safe_state, stress, timing, wake
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = rectifier.PERIOD


def grid(cycles, points=2000):
    return np.linspace(0.0, cycles * PERIOD, cycles * points + 1)


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r_load", [500.0, 250.0])
def test_efficiency_known_answer(r_load):
    time = grid(8)
    phase = 2 * math.pi * time / PERIOD
    v_dc = np.full_like(time, 3.3)
    p_load = 3.3 ** 2 / r_load
    amplitude_v, amplitude_a = 4.0, 2 * p_load / 4.0 / 0.8
    result = rectifier.efficiency_pct(time, amplitude_v * np.sin(phase), 0 * time, amplitude_a * np.sin(phase),
                                      v_dc, v_dc / r_load, 2 * PERIOD, 6 * PERIOD)
    assert result == pytest.approx(80.0, abs=0.05)


def test_efficiency_counts_reservoir_charge_on_the_load_side():
    time = grid(8)
    phase = 2 * math.pi * time / PERIOD
    start, stop = 2 * PERIOD, 6 * PERIOD
    v_dc = 3.3 + 0.05 * np.clip((time - start) / (stop - start), 0, 1)
    p_in = 0.5 * 4.0 * 0.01
    expected_load = np.mean(v_dc[(time >= start) & (time <= stop)] ** 2) / 800
    expected_load += 0.5 * 4.7e-9 * (3.35 ** 2 - 3.3 ** 2) / (stop - start)
    result = rectifier.efficiency_pct(time, 4.0 * np.sin(phase), 0 * time, 0.01 * np.sin(phase), v_dc, v_dc / 800,
                                      start, stop)
    assert result == pytest.approx(100 * expected_load / p_in, rel=2e-3)
    assert result > 100 * 3.3 ** 2 / 800 / p_in + 5


def test_efficiency_refuses_more_than_the_input():
    time = grid(8)
    phase = 2 * math.pi * time / PERIOD
    v_dc = np.full_like(time, 3.3)
    with pytest.raises(MeasureError):
        rectifier.efficiency_pct(time, 4.0 * np.sin(phase), 0 * time, 0.01 * np.sin(phase), v_dc, v_dc / 100,
                                 2 * PERIOD, 6 * PERIOD)


def test_efficiency_refuses_a_window_outside_the_run():
    time = grid(4)
    with pytest.raises(MeasureError):
        rectifier.efficiency_pct(time, time, time, time, time + 3.3, time, 2 * PERIOD, 6 * PERIOD)


def test_overhead_subtracts_the_external_load():
    time = grid(4)
    assert rectifier.overhead_ma(time, np.full_like(time, 0.4e-3), 0.05e-3, PERIOD, 3 * PERIOD) == \
        pytest.approx(0.35, rel=1e-6)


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


def test_reverse_ignores_current_outside_conduction():
    time, current, node, gate = one_side((0.02, 0.02))
    phase = (time / PERIOD) % 1.0
    high = phase < 0.5
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD)]
    # Current out of the pin while the node is high and the gate off is not forward charge
    leaking_out = np.where(high, -0.03 * np.sin(2 * math.pi * phase), current)
    assert rectifier.reverse_pct(time, leaking_out, node, gate, 3.3, cycles) == pytest.approx(2.0, rel=0.02)
    # Current into the pin while the gate is off is not reverse charge
    flowing_in = np.where(high, 0.03 * np.sin(2 * math.pi * phase), current)
    assert rectifier.reverse_pct(time, flowing_in, node, gate, 3.3, cycles) == pytest.approx(2.0, rel=0.02)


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


def test_thresholds_take_the_last_fall_edge():
    time = grid(2, points=20000)
    phase = (time / PERIOD) % 1.0
    node = 1.0 - 1.1 * phase
    rise_out = np.where(phase > 0.5, 1.8, 0.0)
    # A glitch of the fall output early in conduction, then the deciding edge
    fall_out = np.where(((phase > 0.55) & (phase < 0.6)) | ((phase > 0.62) & (phase < 0.8)), 1.8, 0.0)
    gate = np.where((phase > 0.52) & (phase < 0.82), 3.3, 0.0)
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD)]
    _, fall_mv = rectifier.thresholds_mv(time, node, gate, rise_out, fall_out, 3.3, cycles)
    assert fall_mv == pytest.approx(1e3 * (1.0 - 1.1 * 0.8), abs=2)


def test_junction_time_before_and_after():
    time = grid(3, points=20000)
    phase = (time / PERIOD) % 1.0
    # 2 ns on the junction before turn-on, 5 ns after turn-off
    before = (phase >= 0.5) & (phase < 0.5 + 2e-9 / PERIOD)
    on = (phase >= 0.5 + 2e-9 / PERIOD) & (phase < 0.9)
    after = (phase >= 0.9) & (phase < 0.9 + 5e-9 / PERIOD)
    node = np.where(before | after, -0.6, np.where(on, -0.05, 3.3))
    gate = np.where(on, 3.3, 0.0)
    cycles = [(0.0, PERIOD), (PERIOD, 2 * PERIOD), (2 * PERIOD, 3 * PERIOD)]
    on_ns, off_ns = rectifier.junction_ns(time, node, gate, 3.3, cycles)
    assert on_ns == pytest.approx(2.0, abs=0.05)
    assert off_ns == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("run_cycles", [6, 9])
def test_side_cycles_follow_the_node_within_the_window(run_cycles):
    time = grid(run_cycles)
    phase = (time / PERIOD) % 1.0
    node = np.where((phase > 0.25) & (phase < 0.75), -0.05, 3.3)
    cycles = rectifier.side_cycles(time, node, 3.3, PERIOD, 5 * PERIOD)
    assert len(cycles) == 4
    assert cycles[0][0] == pytest.approx(1.75 * PERIOD, rel=1e-3)
    assert cycles[-1][1] == pytest.approx(5.75 * PERIOD, rel=1e-3)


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
# Whole figures from a synthetic run
# ----------------------------------------------------------------------------

def synthetic_run(path, cycles=20, reverse=(0.01, 0.04), en_hv_dip=None):
    """A two-sided rectifier run with square nodes, half-sine conduction and a reverse pulse at each turn-off."""
    time = grid(cycles, points=800)
    phase = (time / PERIOD) % 1.0
    columns = {}
    for side, shift, fraction in ((1, 0.0, reverse[0]), (2, 0.5, reverse[1])):
        local = (phase + shift) % 1.0
        low = local >= 0.5
        junction = low & ((local < 0.52) | (local >= 0.98))
        on = low & ~junction
        columns[f"v(ac{side})"] = np.where(junction, -0.5, np.where(on, -0.05, 3.35))
        columns[f"v(xrect.g{side})"] = np.where(on, 3.3, 0.0)
        forward = np.where(low, -0.03 * np.sin(2 * math.pi * (local - 0.5)), 0.0)
        out_charge = 0.03 * PERIOD / math.pi
        pulse = on & (local >= 0.98 - 1e-9 / PERIOD)
        columns[f"i(vpin{side})"] = np.where(pulse, fraction * out_charge / 1e-9, forward)
        columns[f"v(xctl.rise{side})"] = np.where(low & (local < 0.97), 1.8, 0.0)
        columns[f"v(xctl.fall{side})"] = np.where(low & (local > 0.53) & (local < 0.96), 1.8, 0.0)
        columns[f"fall_code{side}"] = np.full_like(time, 6.0)
        columns[f"rise_code{side}"] = np.full_like(time, 3.0)
        acquired = (4 + side) * PERIOD
        columns[f"v(track{side})"] = np.where(time >= acquired, 1.8, 0.0)
        columns[f"v(widen{side})"] = np.where((time >= acquired + PERIOD) & (time < acquired + 2 * PERIOD), 1.8, 0.0)
    columns["v(vdc)"] = np.where((time > 1.5 * PERIOD) & (time < 1.6 * PERIOD), 3.1, 3.3)
    columns["v(vdd18)"] = np.clip((time - PERIOD) / PERIOD, -0.02, 1) * 1.8
    columns["i(vsense1)"] = np.where(time < 2 * PERIOD, 0.4e-3, 1e-5)
    columns["i(vsense2)"] = np.where((time > 3 * PERIOD) & (time < 4 * PERIOD), -0.7e-3, 1e-5)
    columns["i(v.xlink.vload)"] = np.full_like(time, 3.3 / 500)
    p_in = 3.3 * 3.3 / 500 / 0.8
    columns["i(l.xlink.lcoil)"] = p_in / (columns["v(ac1)"] - columns["v(ac2)"])
    columns["i(vsupply)"] = np.full_like(time, 0.4e-3)
    columns["v(rst_n)"] = np.where(time >= 5 * PERIOD, 1.8, 0.0)
    en_hv = time >= 5 * PERIOD
    if en_hv_dip is not None:
        en_hv &= ~((time >= en_hv_dip * PERIOD) & (time < (en_hv_dip + 0.5) * PERIOD))
    columns["v(en_hv)"] = np.where(en_hv, 3.3, 0.0)
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")
    return path


@pytest.mark.parametrize("reverse", [(0.01, 0.04), (0.04, 0.01)])
def test_efficiency_figures_take_the_worse_side(tmp_path, reverse):
    found = efficiency.figures(synthetic_run(tmp_path / "waves.txt", reverse=reverse), 1, 10, 0.05e-3)
    assert found["reverse_pct"] == pytest.approx(4.0, rel=0.05)
    assert found["efficiency_pct"] == pytest.approx(80.0, abs=0.2)
    assert found["overhead_ma"] == pytest.approx(0.35, rel=1e-3)
    assert found["active_cycles"] == 10
    assert found["widen_in_window"] == 1
    assert found["widen_delay_cycles"] == pytest.approx(1.0, abs=0.01)
    assert found["vdc_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert efficiency.figures(synthetic_run(tmp_path / "waves.txt", reverse=reverse), 1, 10, 0.05e-3,
                              3.0)["vdc_error_pct"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("reverse", [(0.01, 0.04), (0.04, 0.01)])
def test_wake_figures_take_the_worse_side(tmp_path, reverse):
    found = wake.figures(synthetic_run(tmp_path / "waves.txt", reverse=reverse), 1, 8, 14, (15, 18))
    assert found["reverse_pct"] == pytest.approx(4.0, rel=0.05)
    assert found["reset_events"] == 0
    assert found["vdd18_min_v"] == pytest.approx(-0.036, abs=1e-6)
    assert found["vdc_min_wake_v"] == pytest.approx(3.1, abs=1e-6)
    assert found["good_cycle"] == pytest.approx(0.95, abs=0.01)
    assert found["sense_passive_ma"] == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("reverse", [(0.01, 0.04), (0.04, 0.01)])
def test_forced_code_figures_take_the_worse_side(tmp_path, reverse):
    found = forced_codes.figures(synthetic_run(tmp_path / "waves.txt", reverse=reverse), 1, 10, 0.05e-3)
    assert found["reverse_pct"] == pytest.approx(4.0, rel=0.05)
    assert found["efficiency_pct"] == pytest.approx(80.0, abs=0.2)
    assert found["overhead_ma"] == pytest.approx(0.35, rel=1e-3)
    assert found["single_pulse_cycles"] == 9
    assert found["junction_on_ns"] == pytest.approx(0.02 * PERIOD * 1e9, abs=0.1)
    assert found["junction_off_ns"] == pytest.approx(0.02 * PERIOD * 1e9, abs=0.1)


def test_wake_counts_a_driver_release_taken_back(tmp_path):
    found = wake.figures(synthetic_run(tmp_path / "waves.txt", en_hv_dip=16), 1, 8, 14, (15, 18))
    assert found["reset_events"] == 1


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_row.txt", "missing_column.txt", "time_backwards.txt", "nan_value.txt",
                                  "absent.txt"])
def test_bad_tables_are_refused(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["v(ac1)", "v(vdc)"])


@pytest.mark.parametrize("tool", [efficiency, wake, safe_state, forced_codes])
def test_command_fails_and_prints_no_figure(tool, capsys):
    arguments = {
        efficiency: ["--pd-cycle", "30", "--window", "64"],
        wake: ["--pd-cycle", "30", "--window", "2", "4", "--step", "2", "4"],
        safe_state: ["--window", "2", "4"],
        forced_codes: ["--window", "2", "4"],
    }[tool]
    arguments = [str(CASES / "missing_column.txt")] + arguments
    assert tool.main(arguments) != 0
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Simulation time
# ----------------------------------------------------------------------------

def test_timing_takes_the_cycles_between_reports():
    found = timing.figures(CASES / "timing_log.txt", 20)
    assert found["cpu_s_per_cycle"] == pytest.approx(2.5)
    assert found["points_per_cycle"] == pytest.approx(200)
    assert found["iterations_per_cycle"] == pytest.approx(450)


@pytest.mark.parametrize("name", ["timing_log_cut.txt", "timing_log_one_report.txt", "absent.txt"])
def test_timing_refuses_a_log_without_totals(name):
    with pytest.raises(MeasureError):
        timing.figures(CASES / name, 20)


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

STRESS_NETLIST = CASES / "stress_cell.spice"


def stress_table(path, first_mid, second_out):
    """Top nets A, Y, VDD and the inner nets of two stacked leaves, with one peak each."""
    time = np.linspace(0.0, 10e-9, 11)
    columns = {
        "v(a)": np.zeros_like(time),
        "v(vdd)": np.full_like(time, 1.8),
        "v(xdut.mid)": np.where(np.isclose(time, 3e-9, rtol=0, atol=1e-13), first_mid, 1.8),
        "y": np.where(np.isclose(time, 7e-9, rtol=0, atol=1e-13), second_out, 0.0),
        "v(xdut.xfirst.high)": np.full_like(time, 3.3),
        "v(xdut.xsecond.high)": np.full_like(time, 3.3),
    }
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    return path


@pytest.mark.parametrize("first_mid, second_out, expected", [(-0.5, 2.1, 2.3), (-0.5, 1.0, 2.3), (0.5, 2.4, 2.4)])
def test_stress_takes_the_worst_device(tmp_path, first_mid, second_out, expected):
    table = stress_table(tmp_path / "nodes.txt", first_mid, second_out)
    found = stress.figures(table, [STRESS_NETLIST], "stress_top", "xdut", ["A", "Y", "VDD", "0"])
    assert found["worst_thin_v"] == pytest.approx(expected, abs=1e-9)
    assert found["thin_devices"] == 4


def test_stress_skips_the_time_before_the_start(tmp_path):
    table = stress_table(tmp_path / "nodes.txt", -0.5, 2.4)
    found = stress.figures(table, [STRESS_NETLIST], "stress_top", "xdut", ["A", "Y", "VDD", "0"], start=5e-9)
    assert found["worst_thin_v"] == pytest.approx(2.4, abs=1e-9)
    found = stress.figures(table, [STRESS_NETLIST], "stress_top", "xdut", ["A", "Y", "VDD", "0"], start=8e-9)
    assert found["worst_thin_v"] == pytest.approx(1.8, abs=1e-9)


@pytest.mark.parametrize("top, bindings", [("stress_top", ["A", "Y", "VDD"]), ("stress_short", ["A", "VDD"]),
                                           ("no_such_cell", ["A"])])
def test_stress_refuses_a_netlist_that_does_not_fit(tmp_path, top, bindings):
    table = stress_table(tmp_path / "nodes.txt", -0.5, 2.4)
    with pytest.raises(MeasureError):
        stress.figures(table, [STRESS_NETLIST], top, "xdut", bindings)


def test_stress_refuses_a_missing_node(tmp_path):
    table = stress_table(tmp_path / "nodes.txt", -0.5, 2.4)
    lines = (tmp_path / "nodes.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "y"]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "cut.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        stress.figures(tmp_path / "cut.txt", [STRESS_NETLIST], "stress_top", "xdut", ["A", "Y", "VDD", "0"])


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def powerup_run(path, release_cycle=10.0, hv_early_cycle=None, stray_pulse_cycle=None, cycles=40, pd_cycle=None):
    """VDC and VDD18 ramps, a release, then one gate pulse per side and cycle."""
    time = grid(cycles, points=800)
    phase = (time / PERIOD) % 1.0
    ramp = np.clip(time / (5 * PERIOD), 0, 1)
    released = time >= release_cycle * PERIOD
    columns = {
        "v(vdc)": 3.3 * ramp,
        "v(vdd18)": np.clip(time / (8 * PERIOD), 0, 1) * 1.8 - 0.05 * (time < PERIOD),
    }
    for side, shift in ((1, 0.0), (2, 0.5)):
        local = (phase + shift) % 1.0
        low = local >= 0.5
        columns[f"v(ac{side})"] = np.where(low, -0.05, 3.35 * ramp)
        pulse = released & low & (local > 0.55) & (local < 0.95)
        if stray_pulse_cycle is not None and side == 1:
            pulse |= (time > stray_pulse_cycle * PERIOD) & (time < (stray_pulse_cycle + 0.2) * PERIOD)
        columns[f"v(xrect.g{side})"] = np.where(pulse, 3.3, 0.0)
    hv = released.copy()
    if hv_early_cycle is not None:
        hv |= (time >= hv_early_cycle * PERIOD) & (time < (hv_early_cycle + 1) * PERIOD)
    columns["v(en_hv)"] = np.where(hv, columns["v(vdc)"], 0.0)
    columns["v(rst_n)"] = np.where(released, 1.8, 0.0)
    pd_high = np.zeros_like(time, dtype=bool) if pd_cycle is None else time < pd_cycle * PERIOD
    columns["v(pd)"] = np.where(pd_high, columns["v(vdc)"], 0.0)
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    return path


def test_powerup_known_answer(tmp_path):
    found = powerup.figures(powerup_run(tmp_path / "waves.txt", pd_cycle=2), 5, 20)
    assert found["release_us"] == pytest.approx(1e6 * 8 * PERIOD, rel=1e-3)
    assert found["release_vdd18_v"] == pytest.approx(1.8, abs=0.01)
    assert found["early_releases"] == 0
    assert found["pulses_before_release"] == 0
    assert found["single_pulse_cycles"] == 20
    assert found["vdd18_min_v"] == pytest.approx(-0.05, abs=1e-6)


def set_column(path, name, start, stop, value):
    """Holds one column of a table at a value from start to stop."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    rows = []
    for line in lines[1:]:
        values = line.split()
        if start <= float(values[0]) < stop:
            values[column] = str(value)
        rows.append(" ".join(values))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    return path


def test_powerup_ignores_a_gate_below_the_switch_threshold(tmp_path):
    path = set_column(powerup_run(tmp_path / "waves.txt"), "v(xrect.g1)", 0.5 * PERIOD, 3 * PERIOD, 0.4)
    assert powerup.figures(path, 5, 20)["pulses_before_release"] == 0


def test_powerup_ignores_an_enable_below_the_device_threshold(tmp_path):
    path = set_column(powerup_run(tmp_path / "waves.txt"), "v(en_hv)", 0.5 * PERIOD, 1.5 * PERIOD, 0.6)
    assert powerup.figures(path, 5, 20)["early_releases"] == 0


def test_powerup_counts_an_early_release_and_a_stray_pulse(tmp_path):
    found = powerup.figures(powerup_run(tmp_path / "waves.txt", hv_early_cycle=3, stray_pulse_cycle=4), 5, 20)
    assert found["release_us"] == pytest.approx(1e6 * 10 * PERIOD, rel=1e-3)
    assert found["early_releases"] == 1
    assert found["pulses_before_release"] == 1


@pytest.mark.parametrize("release_cycle, window, pd_cycle", [(100.0, 10, None), (10.0, 40, None), (10.0, 10, 12)])
def test_powerup_refuses_a_run_without_release_or_window(tmp_path, release_cycle, window, pd_cycle):
    with pytest.raises(MeasureError):
        powerup.figures(powerup_run(tmp_path / "waves.txt", release_cycle=release_cycle, pd_cycle=pd_cycle), 5,
                        window)


# ----------------------------------------------------------------------------
# Power-down pulse
# ----------------------------------------------------------------------------

def between(time, first, last):
    return (time >= first * PERIOD) & (time < last * PERIOD)


def toggle_run(path, cycles=32, hv_release=15.0, logic_release=15.0, hv_held=False, pd_wake=12.0, tracks=(18, 19),
               stuck_codes=(1.0, 1.0), stray_pulse=None, hv_early=None):
    """PD falls at cycle 1, rises at 8 and falls at pd_wake, with a release, acquisition and tracking after each wake."""
    time = grid(cycles, points=800)
    phase = (time / PERIOD) % 1.0
    first_up = between(time, 3, 8.1)
    hv = first_up | (time >= hv_release * PERIOD)
    if hv_held:
        hv |= between(time, 8, hv_release)
    if hv_early is not None:
        hv |= between(time, hv_early, hv_early + 0.5)
    columns = {
        "v(vdc)": np.full_like(time, 3.3),
        "v(vdd18)": np.interp(time / PERIOD, [0, 1, 2.5, 8.1, 8.5, 8.6, 8.7, 12, 14, cycles],
                              [0, 0, 1.8, 1.8, 0, -0.03, 0, 0, 1.8, 1.8]),
        "v(pd)": np.where((time < PERIOD) | between(time, 8, pd_wake), 3.3, 0.0),
        "v(en_hv)": np.where(hv, 3.3, 0.0),
        "v(rst_n)": np.where(first_up | (time >= logic_release * PERIOD), 1.8, 0.0),
    }
    for side, shift in ((1, 0.0), (2, 0.5)):
        local = (phase + shift) % 1.0
        low = local >= 0.5
        columns[f"v(ac{side})"] = np.where(low, -0.05, 3.35)
        pulse = hv & low & (local > 0.55) & (local < 0.95)
        if stray_pulse is not None and side == stray_pulse[0]:
            pulse |= between(time, stray_pulse[1], stray_pulse[1] + 0.2)
        columns[f"v(xrect.g{side})"] = np.where(pulse, 3.3, 0.0)
        columns[f"v(track{side})"] = np.where(between(time, 6, 8.1) | (time >= tracks[side - 1] * PERIOD), 1.8, 0.0)
    finals = {"fall_code1": 12.0, "rise_code1": 5.0, "fall_code2": 11.0, "rise_code2": 6.0}
    for name, final in finals.items():
        held = stuck_codes[0] if name == "fall_code1" else stuck_codes[1] if name == "fall_code2" else 1.0
        columns[name] = np.select([between(time, 5, 8.1), between(time, 8.1, 16), time >= 16 * PERIOD],
                                  [final / 2, held, final], 1.0)
    names = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    return path


def test_toggle_known_answer(tmp_path):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt"), 10)
    assert found["toggle_cycle"] == pytest.approx(8.0, abs=0.01)
    assert found["takeback_ns"] == pytest.approx(1e9 * 0.1 * PERIOD, abs=0.1)
    assert found["wake_vdd18_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["wake_code_max"] == 1
    assert found["release_cycle"] == pytest.approx(3.0, abs=0.01)
    assert found["release_vdd18_v"] == pytest.approx(1.8, abs=1e-6)
    assert found["early_releases"] == 0
    assert found["pulses_before_release"] == 0
    assert found["vdd18_min_v"] == pytest.approx(-0.03, abs=1e-6)
    assert found["acquisition_cycles"] == pytest.approx(6.0, abs=0.01)
    assert found["single_pulse_cycles"] == 10
    assert [found[f"toggle_{name}"] for name in pd_toggle.CODES] == [6.0, 2.5, 5.5, 3.0]
    assert found["toggle_tracking"] == 2
    assert [found[name] for name in pd_toggle.CODES] == [12.0, 5.0, 11.0, 6.0]


@pytest.mark.parametrize("hv_release, logic_release", [(15.0, 16.0), (16.0, 15.0)])
def test_toggle_release_waits_for_both(tmp_path, hv_release, logic_release):
    path = toggle_run(tmp_path / "waves.txt", hv_release=hv_release, logic_release=logic_release)
    assert pd_toggle.figures(path, 10)["release_cycle"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("tracks", [(18, 20), (20, 18)])
def test_toggle_acquisition_ends_with_the_first_side(tmp_path, tracks):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", tracks=tracks), 10)
    assert found["acquisition_cycles"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("stuck_codes", [(6.0, 4.0), (4.0, 6.0)])
def test_toggle_finds_a_code_left_over_the_power_down(tmp_path, stuck_codes):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", stuck_codes=stuck_codes), 10)
    assert found["wake_code_max"] == 6


@pytest.mark.parametrize("side", [1, 2])
def test_toggle_counts_a_pulse_while_pd_is_high(tmp_path, side):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", stray_pulse=(side, 10)), 10)
    assert found["pulses_before_release"] == 1


@pytest.mark.parametrize("cycle", [2, 8.01])
def test_toggle_ignores_pulses_before_the_takeback(tmp_path, cycle):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", stray_pulse=(1, cycle)), 10)
    assert found["pulses_before_release"] == 0


def test_toggle_counts_a_pulse_between_the_wake_and_the_release(tmp_path):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", stray_pulse=(2, 13)), 10)
    assert found["pulses_before_release"] == 1


def test_toggle_counts_a_release_while_pd_is_high(tmp_path):
    found = pd_toggle.figures(toggle_run(tmp_path / "waves.txt", hv_early=10), 10)
    assert found["early_releases"] == 1
    assert found["release_cycle"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("change", [{"hv_held": True}, {"pd_wake": 40.0}, {"tracks": (40, 40)}, {"window": 20}])
def test_toggle_refuses_a_run_without_power_down_wake_or_window(tmp_path, change):
    window = change.pop("window", 10)
    with pytest.raises(MeasureError):
        pd_toggle.figures(toggle_run(tmp_path / "waves.txt", **change), window)


def test_toggle_refuses_a_run_where_pd_never_rises_again(tmp_path):
    path = set_column(toggle_run(tmp_path / "waves.txt"), "v(pd)", 2 * PERIOD, 32 * PERIOD, 0.0)
    with pytest.raises(MeasureError):
        pd_toggle.figures(path, 10)


def test_toggle_command_fails_and_prints_no_figure(capsys):
    assert pd_toggle.main([str(CASES / "missing_column.txt"), "--window", "30"]) != 0
    assert "=" not in capsys.readouterr().out
