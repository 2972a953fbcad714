# ============================================================================
# test_measure.py     known answers for the waveform figures
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_wrdata_columns():
    waves = measure.read_wrdata(os.path.join(CASES, "wrdata_ok.dat"))
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(a)"][2] == pytest.approx(0.02)


@pytest.mark.parametrize("name", ["wrdata_ragged.dat", "wrdata_text.dat", "wrdata_empty.dat",
                                  "wrdata_notime.dat", "missing.dat"])
def test_read_wrdata_garbled_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def test_mean_of_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.mean(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0, 2e-6)


def test_peak_to_peak_of_sine():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.9 + 0.005 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.peak_to_peak(time, value, 0, 1e-6) == pytest.approx(0.010, rel=1e-3)


# ----------------------------------------------------------------------------
# Regulator figures
# ----------------------------------------------------------------------------

def test_error_pct():
    assert measure.error_pct(0.882, 0.9) == pytest.approx(2.0)
    assert measure.error_pct(0.918, 0.9) == pytest.approx(2.0)


def _dip(depth):
    time = np.linspace(0, 4e-6, 4001)
    vout = np.full_like(time, 0.9)
    vout -= depth * np.exp(-((time - 2.2e-6) / 50e-9) ** 2)
    return time, vout


def test_droop_known_depth():
    time, vout = _dip(0.050)
    assert measure.droop(time, vout, 2e-6, 1e-6, 4e-6) == pytest.approx(0.050, rel=1e-3)


def test_droop_sign_of_bump():
    time, vout = _dip(-0.030)
    assert measure.droop(time, vout, 2e-6, 1e-6, 4e-6) == pytest.approx(0.0, abs=1e-9)
    time, vout = _dip(0.030)
    assert measure.droop(time, vout, 2e-6, 1e-6, 4e-6) > 0


def test_droop_reads_a_dip_between_grid_points():
    # simulator points: a 1 ns grid with three points packed into a 0.2 ns dip
    grid = np.arange(0, 4e-6 + 0.5e-9, 1e-9)
    dip = np.array([2.2001e-6, 2.2002e-6, 2.2003e-6])
    time = np.sort(np.concatenate([grid, dip]))
    vout = np.full_like(time, 0.9)
    vout[np.isin(time, dip)] = [0.86, 0.84, 0.87]
    assert measure.droop(time, vout, 2e-6, 1e-6, 4e-6) == pytest.approx(0.060, rel=1e-6)
    # the same run read on the grid alone misses it
    assert measure.droop(grid, np.interp(grid, time, vout), 2e-6, 1e-6, 4e-6) == pytest.approx(0.0, abs=1e-9)


def test_settle_time_of_exponential():
    time = np.linspace(0, 6e-6, 6001)
    vout = 0.9 * (1 - np.exp(-time / 1e-6))
    # inside 2 % once exp(-t/tau) <= 0.02, t = tau * ln 50
    expected = 1e-6 * np.log(50)
    assert measure.settle_time(time, vout, 0.9, 2.0, 6e-6) == pytest.approx(expected, abs=2e-9)


def test_settle_time_left_again_is_none():
    time = np.linspace(0, 6e-6, 6001)
    vout = np.where(time < 5e-6, 0.9, 0.8)
    assert measure.settle_time(time, vout, 0.9, 2.0, 6e-6) is None


def test_settle_time_never_entered_is_none():
    time = np.linspace(0, 6e-6, 6001)
    assert measure.settle_time(time, np.full_like(time, 0.5), 0.9, 2.0, 6e-6) is None


def test_overshoot_of_damped_ring():
    time = np.linspace(0, 6e-6, 6001)
    vout = 0.6 * (1 - np.exp(-time / 0.2e-6) * np.cos(2 * np.pi * time / 1e-6))
    # first peak where tan(wt) = -1/(w tau)
    omega, tau = 2 * np.pi / 1e-6, 0.2e-6
    angle = np.pi - np.arctan(1 / (omega * tau))
    expected = -100.0 * np.exp(-angle / omega / tau) * np.cos(angle)
    assert measure.overshoot_pct(time, vout, 0.6, 6e-6) == pytest.approx(expected, rel=0.02)


def test_overshoot_ignores_peak_after_stop_and_never_negative():
    time = np.linspace(0, 8e-6, 8001)
    vout = np.where(time > 6.5e-6, 0.7, 0.55)
    assert measure.overshoot_pct(time, vout, 0.6, 6e-6) == 0.0
    assert measure.overshoot_pct(time, vout, 0.6, 8e-6) == pytest.approx(100 * 0.1 / 0.6)


def test_overshoot_bad_reference_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, time, 0.0, 1e-6)


def test_switchings_of_square_wave():
    time = np.linspace(0, 1e-6, 10001)
    vin = np.full_like(time, 1.2)
    gate = np.where(np.sin(2 * np.pi * 5e6 * time + 0.1) > 0, 1.2, 0.0)
    quiet = np.full_like(time, 1.2)
    # five periods, two crossings each, less the edge that falls outside the window
    count = measure.switchings(time, [gate, quiet], vin, 0, 1e-6)
    assert count in (9, 10)
    assert measure.switchings(time, [quiet], vin, 0, 1e-6) == 0


def test_units_ever_on_and_margin():
    time = np.linspace(0, 2e-6, 2001)
    vin = np.linspace(0, 1.2, 2001)
    high = vin.copy()
    glitch = vin.copy()
    glitch[1500] = 0.1
    count, margin = measure.units_ever_on(time, [high, glitch, high], vin, 0.6)
    assert count == 1
    assert margin == pytest.approx(0.1 - 0.5 * vin[1500])
    count, margin = measure.units_ever_on(time, [high, high], vin, 0.6)
    assert count == 0
    assert margin == pytest.approx(0.5 * 0.6, abs=1e-3)


def _clear_run(release_at):
    time = np.linspace(0, 20e-6, 2001)
    vin = np.minimum(time / 20e-6, 1.0) * 1.2
    clear = np.where(time < release_at, vin, 0.0)
    return time, vin, clear


def test_release_found_at_low_input():
    time, vin, clear = _clear_run(8.5e-6)
    index = measure.release(time, clear, vin, 0.4)
    assert time[index] == pytest.approx(8.5e-6, abs=1e-8)
    assert vin[index] == pytest.approx(0.51, abs=1e-3)


def test_release_after_a_glitch_is_the_last_one():
    time, vin, clear = _clear_run(15e-6)
    clear[(time > 9e-6) & (time < 10e-6)] = 0.0
    assert time[measure.release(time, clear, vin, 0.4)] == pytest.approx(15e-6, abs=1e-8)


@pytest.mark.parametrize("case", ["never_released", "never_asserted"])
def test_release_not_found_fails(case):
    time, vin, clear = _clear_run(30e-6 if case == "never_released" else 0.0)
    with pytest.raises(MeasureError):
        measure.release(time, clear, vin, 0.4)


def test_excursion_from_first_entry():
    time = np.linspace(0, 5e-6, 5001)
    vout = np.minimum(time / 2e-6, 1.0) * 0.6
    # a 40 mV bump after the entry, a 0.6 V climb before it
    vout[(time > 3e-6) & (time < 3.1e-6)] += 0.040
    assert measure.excursion_pct(time, vout, 0.6, 2.0, 5e-6) == pytest.approx(100 * 0.040 / 0.6)
    vout[(time > 3e-6) & (time < 3.1e-6)] -= 0.080
    assert measure.excursion_pct(time, vout, 0.6, 2.0, 5e-6) == pytest.approx(100 * 0.040 / 0.6)


def test_excursion_never_entered_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasureError):
        measure.excursion_pct(time, np.full_like(time, 0.3), 0.6, 2.0, 5e-6)


def test_turn_offs_count_rising_gates_only():
    time = np.linspace(0, 1e-6, 1001)
    vin = np.full_like(time, 1.2)
    on_then_off = np.where((time > 0.2e-6) & (time < 0.5e-6), 0.0, 1.2)
    stays_on = np.where(time > 0.3e-6, 0.0, 1.2)
    assert measure.turn_offs(time, [on_then_off, stays_on], vin, 0, 1e-6) == 1
    assert measure.turn_offs(time, [on_then_off], vin, 0, 0.4e-6) == 0


def test_first_time_interpolates_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.first_time(time, value, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.first_time(time, value, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.first_time(time, value, 0.5, rising=True, start=1.2) == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# Whole reg figures from a synthetic run
# ----------------------------------------------------------------------------

def _synthetic_reg(levels, vref=0.9):
    time = np.arange(0, post.RUN_END + 0.5e-9, 1e-9)
    vout = np.full_like(time, vref)
    vout[time < 2e-6] = vref * time[time < 2e-6] / 2e-6
    plateaus = ((post.STEP_UP + 0.2e-6, post.STEP_DOWN), (post.STEP_DOWN + 0.2e-6, post.STEP_LIGHT),
                (post.STEP_LIGHT + 0.2e-6, post.RUN_END + 0.1e-6))
    for (begin, end), level in zip(plateaus, levels):
        vout[(time >= begin) & (time <= end)] = level
    waves = {
        "time": time,
        "v(vout)": vout,
        "v(vin)": np.full_like(time, 1.2),
        "i(vsup)": np.full_like(time, -80e-6),
        "v(refin)": np.full_like(time, vref),
    }
    for name in post.GATES:
        waves[name] = np.full_like(time, 1.2)
    return waves


@pytest.mark.parametrize("levels, worst", [((0.891, 0.9, 0.9045), 1.0), ((0.9045, 0.9, 0.891), 1.0),
                                           ((0.9, 0.873, 0.9), 3.0)])
def test_reg_error_picks_worst_plateau(levels, worst):
    figures = post.reg_figures(_synthetic_reg(levels))
    assert figures["vout_error_pct"] == pytest.approx(worst, rel=1e-6)


def test_reg_quiescent_current_sign():
    figures = post.reg_figures(_synthetic_reg((0.9, 0.9, 0.9)))
    assert figures["iq_ua"] == pytest.approx(80.0)
    assert figures["steady_switchings"] == 0


def test_reg_missing_column_fails():
    waves = _synthetic_reg((0.9, 0.9, 0.9))
    del waves["v(xdut.g7)"]
    with pytest.raises(MeasureError):
        post.reg_figures(waves)


# ----------------------------------------------------------------------------
# Slow power-up figures from a synthetic run
# ----------------------------------------------------------------------------

def _synthetic_slow(release_at, vref=0.9):
    time = np.arange(0, 26e-6 + 5e-9, 10e-9)
    vin = np.minimum(time / 20e-6, 1.0) * 1.32
    clear = np.where(time < release_at, vin, 0.0)
    vout = np.minimum(vin, vref)
    waves = {"time": time, "v(vin)": vin, "v(vout)": vout, "v(refin)": np.full_like(time, vref),
             "v(xdut.clr)": clear}
    for name in post.GATES:
        waves[name] = vin.copy()
    return waves


def test_slow_release_below_gate_floor_counts_no_unit():
    figures = post.powerup_slow_figures(_synthetic_slow(7.97e-6), 22e-6)
    assert figures["release_vin_v"] == pytest.approx(0.526, abs=2e-3)
    assert figures["units_on"] == 0
    assert figures["overshoot_pct"] == pytest.approx(0.0)


def test_slow_unit_on_while_clear_holds_is_counted():
    waves = _synthetic_slow(15e-6)
    early = (waves["time"] > 12e-6) & (waves["time"] < 12.5e-6)
    waves["v(xdut.g3)"][early] = 0.0
    assert post.powerup_slow_figures(waves, 22e-6)["units_on"] == 1


def test_slow_clear_never_released_fails():
    with pytest.raises(MeasureError):
        post.powerup_slow_figures(_synthetic_slow(30e-6), 22e-6)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_read_wrdata_complex_pair():
    waves = measure.read_wrdata(os.path.join(CASES, "wrdata_complex.dat"), scale="frequency")
    assert list(waves) == ["frequency", "loop"]
    assert waves["loop"][1] == pytest.approx(0.99960537162 - 0.019861335591j)


@pytest.mark.parametrize("name, scale", [("wrdata_split_pair.dat", "frequency"), ("wrdata_complex.dat", "time")])
def test_read_wrdata_bad_pair_or_scale_fails(name, scale):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), scale=scale)


def _two_pole(points_per_decade=40, sign=1.0, gain=1.0):
    # 80 dB with a pole at 100 Hz, so unity gain falls at the second pole, 1 MHz
    frequency = np.logspace(1, 9, 8 * points_per_decade + 1)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 1e6
    return frequency, sign * gain * 1e4 / (1 + s / (pole / 1e4)) / (1 + s / pole)


def test_phase_margin_two_pole_known_answer():
    # |T| = 1 where x^2 (1 + x^2) = 1 with x = f / 1 MHz, so x^2 = (sqrt(5) - 1) / 2
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    margin, crossover = measure.phase_margin(*_two_pole())
    assert margin == pytest.approx(90 - np.degrees(np.arctan(x)), abs=0.2)
    assert crossover == pytest.approx(x * 1e6, rel=0.01)


def test_phase_margin_follows_gain():
    # twice the gain moves the crossover up and the margin down
    low, low_f = measure.phase_margin(*_two_pole())
    high, high_f = measure.phase_margin(*_two_pole(gain=2.0))
    assert high < low - 10
    assert high_f > 1.4 * low_f


def test_phase_margin_positive_loop_has_none():
    assert measure.phase_margin(*_two_pole(sign=-1.0)) == (0.0, None)


def test_phase_margin_takes_worst_of_several_crossings():
    frequency, loop = _two_pole()
    # a resonant bump that lifts the gain back over unity near 3 MHz, at about -170 degrees
    bump = 1 + 20 * np.exp(-(np.log(frequency / 3e6) / 0.1) ** 2) * np.exp(-1j * np.radians(10))
    margin, crossover = measure.phase_margin(frequency, loop * bump)
    assert margin < 20
    assert crossover > 2e6


def test_phase_margin_without_gain_has_none():
    assert measure.phase_margin(*_two_pole(gain=1e-6)) == (0.0, None)


def test_phase_margin_garbled_fails():
    frequency, loop = _two_pole()
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:2], loop[:2])
    spoiled = loop.copy()
    spoiled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, spoiled)
    # a sweep that stops before the crossover cannot give a margin
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:150], loop[:150])


# ----------------------------------------------------------------------------
# Parked states
# ----------------------------------------------------------------------------

def test_parked_error_stops_at_up():
    vout = np.array([0.601, 0.598, 0.590, 0.585, 0.500])
    up = np.array([0.0, 0.0, 0.0, 1.1, 1.1])
    error, index = measure.parked_error_pct(vout, up, 0.6, 0.55)
    assert error == pytest.approx(100 * 0.010 / 0.6)
    assert index == 2


@pytest.mark.parametrize("order", [1, -1])
def test_parked_error_picks_worst_in_both_orders(order):
    vout = np.array([0.606, 0.597, 0.594])[::order]
    error, _ = measure.parked_error_pct(vout, np.zeros(3), 0.6, 0.55)
    assert error == pytest.approx(1.0)


def test_parked_error_up_set_at_first_point_is_none():
    assert measure.parked_error_pct(np.full(3, 0.6), np.full(3, 1.1), 0.6, 0.55) is None


def test_parked_error_garbled_fails():
    with pytest.raises(MeasureError):
        measure.parked_error_pct(np.full(3, 0.6), np.zeros(2), 0.6, 0.55)
    with pytest.raises(MeasureError):
        measure.parked_error_pct(np.array([0.6, np.nan]), np.zeros(2), 0.6, 0.55)
    with pytest.raises(MeasureError):
        measure.parked_error_pct(np.full(3, 0.6), np.zeros(3), 0.0, 0.55)


# ----------------------------------------------------------------------------
# Loop and park figures from written states
# ----------------------------------------------------------------------------

def _write_ac(path, frequency, loop):
    with open(path, "w") as handle:
        handle.write(" frequency loop loop\n")
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def _loop_folder(folder, gains, noload_gain=1.0, error_mv=0.5):
    lines = ["state count load_a residue_units vout_error_mv"]
    for index, gain in enumerate(gains):
        name = f"loop_n{index}_s1.dat"
        _write_ac(os.path.join(folder, name), *_two_pole(points_per_decade=8, gain=gain))
        lines.append(f"{name} {index} {1e-3 * (index + 1)} 0.5 {error_mv}")
    _write_ac(os.path.join(folder, "loop_noload.dat"), *_two_pole(points_per_decade=8, gain=noload_gain))
    lines.append("loop_noload.dat 0 0 0 0.1")
    with open(os.path.join(folder, "loop_states.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_loop_figures_worst_state(tmp_path):
    _loop_folder(str(tmp_path), [1.0, 4.0, 0.5])
    figures = post.loop_figures(str(tmp_path))
    assert figures["loop_cases"] == 3
    assert figures["op_failures"] == 0
    assert figures["pm_worst_units_on"] == 1
    assert figures["pm_deg"] == pytest.approx(measure.phase_margin(*_two_pole(8, gain=4.0))[0])
    assert figures["pm_noload_deg"] > figures["pm_deg"]


def test_loop_figures_lost_operating_point_zeroes_margin(tmp_path):
    _loop_folder(str(tmp_path), [1.0, 1.0], error_mv=35.0)
    figures = post.loop_figures(str(tmp_path))
    assert figures["op_failures"] == 2
    assert figures["pm_deg"] == 0.0


def test_loop_figures_garbled_state_list_fails(tmp_path):
    _loop_folder(str(tmp_path), [1.0])
    with open(os.path.join(str(tmp_path), "loop_states.txt"), "a") as handle:
        handle.write("loop_n9_s1.dat 9 0.001\n")
    with pytest.raises(MeasureError):
        post.loop_figures(str(tmp_path))


def test_park_figures_worst_count(tmp_path):
    folder = str(tmp_path)
    lines = ["state count vref_v threshold_v"]
    for count, sag in ((0, 0.002), (1, 0.009), (2, 0.004)):
        name = f"park_n{count}.dat"
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" i-sweep v(vout) v(up) i(vres) i(vunit)\n")
            for k in range(6):
                up = 1.1 if k >= 4 else 0.0
                handle.write(f" {1e-3 * (k + 1)} {0.6 - sag * k / 3} {up} {-1e-3 * k} {-2e-3}\n")
        lines.append(f"{name} {count} 0.6 0.55")
    with open(os.path.join(folder, "park_states.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    figures = post.park_figures(folder)
    assert figures["error_pct"] == pytest.approx(100 * 0.009 / 0.6)
    assert figures["error_units_on"] == 1
    assert figures["error_residue_units"] == pytest.approx(1.5)
    assert figures["park_points"] == 12
