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
