#!/usr/bin/env python3
# ============================================================================
# post.py             figures from the regulator benches' waveforms
# ============================================================================

import os
import sys

import numpy as np

import measure
from measure import MeasureError

GATES = [f"v(xdut.g{index})" for index in range(16)]

# reg profile, s
RAMP_END = 2e-6
STEP_UP = 6e-6
STEP_DOWN = 8e-6
STEP_LIGHT = 10.5e-6
RUN_END = 12e-6

# a start-up that never settles prints this, above any limit
NOT_SETTLED_US = 999.0

# VIN above which the gates and the clear are read as logic levels
GATE_VIN_FLOOR = 0.6
LOGIC_VIN_FLOOR = 0.4


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# reg
# ----------------------------------------------------------------------------

def reg_figures(waves):
    time = measure.column(waves, "time")
    vout = measure.column(waves, "v(vout)")
    vref = float(measure.column(waves, "v(refin)")[-1])
    supply = measure.column(waves, "i(vsup)")
    gates = [measure.column(waves, name) for name in GATES]
    vin = measure.column(waves, "v(vin)")

    figures = {}

    start = measure.settle_time(time, vout, vref, 2.0, STEP_UP)
    figures["startup_us"] = NOT_SETTLED_US if start is None else start * 1e6
    figures["startup_overshoot_pct"] = measure.overshoot_pct(time, vout, vref, STEP_UP)

    # ngspice gives a source's current flowing into its positive node
    figures["iq_ua"] = -measure.mean(time, supply, 4.5e-6, STEP_UP) * 1e6
    figures["noload_error_pct"] = measure.error_pct(measure.mean(time, vout, 4.5e-6, STEP_UP), vref)

    figures["droop_mv"] = measure.droop(time, vout, STEP_UP, 5.5e-6, STEP_DOWN) * 1e3

    plateaus = {
        "error_15ma_pct": (STEP_DOWN - 0.5e-6, STEP_DOWN),
        "error_5ma_pct": (STEP_LIGHT - 0.5e-6, STEP_LIGHT),
        "error_0p5ma_pct": (RUN_END - 0.5e-6, RUN_END),
    }
    for name, (begin, end) in plateaus.items():
        figures[name] = measure.error_pct(measure.mean(time, vout, begin, end), vref)
    figures["vout_error_pct"] = max(figures[name] for name in plateaus)

    # steady windows start 1 us after each step, where the handover has settled
    figures["ripple_mv"] = measure.peak_to_peak(time, vout, STEP_DOWN + 1e-6, STEP_LIGHT) * 1e3
    figures["steady_switchings"] = measure.switchings(time, gates, vin, STEP_DOWN + 1e-6, STEP_LIGHT)
    figures["ripple_15ma_mv"] = measure.peak_to_peak(time, vout, STEP_UP + 1e-6, STEP_DOWN) * 1e3
    figures["switchings_15ma"] = measure.switchings(time, gates, vin, STEP_UP + 1e-6, STEP_DOWN)

    level_5ma = measure.mean(time, vout, STEP_LIGHT - 0.5e-6, STEP_LIGHT)
    figures["overshoot_mv"] = (measure.maximum(time, vout, STEP_DOWN, STEP_DOWN + 1e-6) - level_5ma) * 1e3

    figures["units_15ma"] = measure.units_on([gate[time <= STEP_DOWN] for gate in gates],
                                             vin[time <= STEP_DOWN])
    figures["units_5ma"] = measure.units_on([gate[time <= STEP_LIGHT] for gate in gates],
                                            vin[time <= STEP_LIGHT])
    return figures


# ----------------------------------------------------------------------------
# powerup and powerup_slow
# ----------------------------------------------------------------------------

def powerup_figures(waves):
    time = measure.column(waves, "time")
    vin = measure.column(waves, "v(vin)")
    clear = measure.column(waves, "v(xdut.clr)")
    gates = [measure.column(waves, name) for name in GATES]

    figures = {}
    count, margin = measure.units_ever_on(time, gates, vin, GATE_VIN_FLOOR)
    figures["units_on"] = count
    figures["gate_margin_v"] = margin

    release = measure.release(time, clear, vin, LOGIC_VIN_FLOOR)
    figures["release_vin_v"] = float(vin[release])
    figures["release_us"] = float(time[release] * 1e6)
    return figures


def powerup_slow_figures(waves, load_time):
    time = measure.column(waves, "time")
    vin = measure.column(waves, "v(vin)")
    vout = measure.column(waves, "v(vout)")
    vref = float(measure.column(waves, "v(refin)")[-1])
    clear = measure.column(waves, "v(xdut.clr)")
    gates = [measure.column(waves, name) for name in GATES]

    figures = {}
    release = measure.release(time, clear, vin, LOGIC_VIN_FLOOR)
    if time[release] >= load_time:
        raise MeasureError(f"the clear releases at {time[release]} s, after the load at {load_time} s")
    figures["release_vin_v"] = float(vin[release])
    figures["release_us"] = float(time[release] * 1e6)

    # units on while the clear holds, read where the gates are logic levels
    # At hot corners the clear can release below GATE_VIN_FLOOR, and then no unit can be on before it.
    held = (vin > GATE_VIN_FLOOR) & (time <= time[release])
    if np.count_nonzero(held) >= 2:
        figures["units_on"], _ = measure.units_ever_on(time, gates, vin, GATE_VIN_FLOOR, stop=time[release])
    else:
        figures["units_on"] = 0

    figures["overshoot_pct"] = measure.overshoot_pct(time, vout, vref, time[-1])
    figures["units_at_load"] = measure.units_on([gate[time <= load_time] for gate in gates],
                                                vin[time <= load_time])
    figures["units_after_load"] = measure.units_on(gates, vin)
    figures["loaded_error_pct"] = measure.error_pct(
        measure.mean(time, vout, time[-1] - 1e-6, time[-1]), vref)
    return figures


# ----------------------------------------------------------------------------
# step
# ----------------------------------------------------------------------------

def step_figures(waves, step_time):
    time = measure.column(waves, "time")
    vin = measure.column(waves, "v(vin)")
    enable = measure.column(waves, "v(xdut.en)")
    gates = [measure.column(waves, name) for name in GATES]

    vout = measure.column(waves, "v(vout)")
    vref = float(measure.column(waves, "v(refin)")[-1])
    clear = measure.column(waves, "v(xdut.clr)")

    figures = {}

    # start-up under the base load
    figures["start_excursion_pct"] = measure.excursion_pct(time, vout, vref, 2.0, step_time)
    release = measure.release(time, clear, vin, LOGIC_VIN_FLOOR)
    if time[release] >= step_time:
        raise MeasureError(f"the clear releases at {time[release]} s, after the step at {step_time} s")
    figures["release_us"] = float(time[release] * 1e6)
    figures["start_turn_offs"] = measure.turn_offs(time, gates, vin, time[release], step_time)

    before = [gate[time <= step_time] for gate in gates]
    count_before = measure.units_on(before, vin[time <= step_time])
    count_after = measure.units_on(gates, vin)
    figures["units_before"] = count_before
    figures["units_moved"] = count_after - count_before

    # a unit switched off after the step is a reverse step
    reverse = 0
    forward_edge = None
    for gate in gates:
        on = measure.first_time(time, gate - 0.5 * vin, 0.0, rising=False, start=step_time)
        if on is not None:
            forward_edge = on if forward_edge is None else min(forward_edge, on)
            off = measure.first_time(time, gate - 0.5 * vin, 0.0, rising=True, start=on)
            if off is not None:
                reverse += 1
    figures["reverse_steps"] = reverse

    if forward_edge is None:
        raise MeasureError("no unit switched on after the step")
    fall = measure.first_time(time, enable - 0.5 * vin, 0.0, rising=False, start=forward_edge)
    if fall is None:
        raise MeasureError("en never fell after the unit switched")
    figures["loop_latency_ns"] = (fall - forward_edge) * 1e9
    return figures


# ----------------------------------------------------------------------------
# loop and park
# ----------------------------------------------------------------------------

# a state whose VOUT sits further than this from VREF has lost its operating point
OP_ERROR_MV = 20.0


def state_lines(path, fields):
    """Rows of a state list that the bench writes: a header, then one row per state.

    Rows that start with "failure" are returned apart, as the bench's own
    reports of a state it could not set up.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != fields:
        raise MeasureError(f"{path}: header is not {' '.join(fields)}")
    rows, failures = [], []
    for line in lines[1:]:
        if line[0] == "failure":
            failures.append(" ".join(line))
            continue
        if len(line) != len(fields):
            raise MeasureError(f"{path}: row {' '.join(line)} has {len(line)} fields")
        row = {fields[0]: line[0]}
        try:
            row.update({name: float(text) for name, text in zip(fields[1:], line[1:])})
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed row {' '.join(line)}") from error
        rows.append(row)
    return rows, failures


def loop_figures(folder):
    fields = ["state", "count", "load_a", "residue_units", "vout_error_mv"]
    rows, failures = state_lines(os.path.join(folder, "loop_states.txt"), fields)
    for failure in failures:
        print(f"post.py: {failure}", file=sys.stderr)

    loaded = [row for row in rows if row["state"] != "loop_noload.dat"]
    noload = [row for row in rows if row["state"] == "loop_noload.dat"]
    if not loaded or len(noload) != 1:
        raise MeasureError("the bench wrote no loaded state or not one no-load state")

    problems = len(failures)
    for row in rows:
        waves = measure.read_wrdata(os.path.join(folder, row["state"]), scale="frequency")
        row["pm_deg"], row["crossover"] = measure.phase_margin(measure.column(waves, "frequency"),
                                                               measure.column(waves, "loop"))
        if row["crossover"] is None or abs(row["vout_error_mv"]) > OP_ERROR_MV:
            problems += 1
            print(f"post.py: {row['state']}: no margin or operating point lost "
                  f"(VOUT error {row['vout_error_mv']:.2f} mV)", file=sys.stderr)
            row["pm_deg"] = 0.0
    worst = min(loaded, key=lambda row: row["pm_deg"])

    figures = {
        "loop_cases": len(loaded),
        "op_failures": problems,
        "pm_deg": 0.0 if problems else worst["pm_deg"],
        "crossover_mhz": (worst["crossover"] or 0.0) / 1e6,
        "pm_worst_units_on": worst["count"],
        "pm_worst_residue_units": worst["residue_units"],
        "pm_worst_load_ma": worst["load_a"] * 1e3,
        "pm_noload_deg": 0.0 if problems else noload[0]["pm_deg"],
    }
    return figures


def park_figures(folder):
    fields = ["state", "count", "vref_v", "threshold_v"]
    rows, failures = state_lines(os.path.join(folder, "park_states.txt"), fields)
    for failure in failures:
        print(f"post.py: {failure}", file=sys.stderr)
    if not rows:
        raise MeasureError("the bench wrote no parked state")

    problems = len(failures)
    points = 0
    worst = None
    for row in rows:
        waves = measure.read_wrdata(os.path.join(folder, row["state"]), scale="i-sweep")
        load = measure.column(waves, "i-sweep")
        residue = measure.column(waves, "i(vres)") / measure.column(waves, "i(vunit)")
        found = measure.parked_error_pct(measure.column(waves, "v(vout)"), measure.column(waves, "v(up)"),
                                         row["vref_v"], row["threshold_v"])
        if found is None:
            problems += 1
            print(f"post.py: {row['state']}: up is set at the lowest load", file=sys.stderr)
            continue
        error, index = found
        above = np.nonzero(measure.column(waves, "v(up)") > row["threshold_v"])[0]
        points += int(above[0]) if above.size else load.size
        if worst is None or error > worst[0]:
            worst = (error, row["count"], float(residue[index]), float(load[index]))

    if worst is None:
        raise MeasureError("no parked state holds")
    return {
        "park_points": points,
        "park_failures": problems,
        "error_pct": 100.0 if problems else worst[0],
        "error_units_on": worst[1],
        "error_residue_units": worst[2],
        "error_load_ma": worst[3] * 1e3,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) < 2 or argv[1] not in ("reg", "powerup", "powerup_slow", "step", "loop", "park"):
        print("usage: post.py reg|powerup|powerup_slow|step|loop|park [option=value]", file=sys.stderr)
        return 2

    bench = argv[1]
    options = dict(item.split("=", 1) for item in argv[2:])
    if bench in ("loop", "park"):
        figures = loop_figures(run_dir()) if bench == "loop" else park_figures(run_dir())
        for name, value in figures.items():
            emit(name, value)
        return 0

    waves = measure.read_wrdata(os.path.join(run_dir(), options.get("file", f"{bench}.dat")))

    if bench == "reg":
        figures = reg_figures(waves)
    elif bench == "powerup":
        figures = powerup_figures(waves)
    elif bench == "powerup_slow":
        figures = powerup_slow_figures(waves, float(options["load"]))
    else:
        figures = step_figures(waves, float(options["step"]))

    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        sys.exit(1)
