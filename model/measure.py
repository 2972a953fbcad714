# ============================================================================
# measure.py          waveform figures of the regulator benches
# ============================================================================

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector comes as two columns under one name, real then imaginary,
    and is returned as one complex column.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first column is not {scale}")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged rows")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears apart from its pair")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no column {name}")
    return waves[name]


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def _span(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run ({time[0]} to {time[-1]})")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop}")
    return mask


def mean(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    mask = _span(time, start, stop)
    t, v = time[mask], value[mask]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def peak_to_peak(time, value, start, stop):
    mask = _span(time, start, stop)
    return float(np.max(value[mask]) - np.min(value[mask]))


def minimum(time, value, start, stop):
    return float(np.min(value[_span(time, start, stop)]))


def maximum(time, value, start, stop):
    return float(np.max(value[_span(time, start, stop)]))


# ----------------------------------------------------------------------------
# Regulator figures
# ----------------------------------------------------------------------------

def error_pct(level, vref):
    if vref <= 0:
        raise MeasureError(f"reference {vref} V is not positive")
    return 100.0 * abs(level - vref) / vref


def droop(time, vout, step_time, before, after_stop):
    """Mean level before the step less the lowest VOUT from the step to after_stop."""
    level = mean(time, vout, before, step_time)
    return level - minimum(time, vout, step_time, after_stop)


def overshoot_pct(time, vout, vref, stop):
    """Highest VOUT above VREF from the start to stop, in percent of VREF, never below zero."""
    if vref <= 0:
        raise MeasureError(f"reference {vref} V is not positive")
    peak = maximum(time, vout, time[0], stop)
    return max(0.0, 100.0 * (peak - vref) / vref)


def settle_time(time, vout, vref, band_pct, deadline):
    """Last entry into the band before the deadline.

    Returns None when VOUT is outside the band at the deadline, either because it
    never entered or because it left again.
    """
    mask = time <= deadline
    if np.count_nonzero(mask) < 2 or time[-1] < deadline:
        raise MeasureError(f"run ends before the deadline {deadline}")
    t, v = time[mask], vout[mask]
    inside = np.abs(v - vref) <= band_pct / 100.0 * vref
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    return float(t[last + 1])


def crossings(time, value, threshold, start, stop):
    """Number of times value crosses threshold within the window."""
    mask = _span(time, start, stop)
    side = value[mask] > threshold[mask] if np.ndim(threshold) else value[mask] > threshold
    return int(np.count_nonzero(side[1:] != side[:-1]))


def switchings(time, gates, vin, start, stop):
    """Pass-unit gate crossings of VIN/2, summed over every gate."""
    half = 0.5 * vin
    return sum(crossings(time, gate, half, start, stop) for gate in gates)


def units_on(gates, vin):
    """Count of units whose gate is below VIN/2 at the last sample."""
    return int(sum(1 for gate in gates if gate[-1] < 0.5 * vin[-1]))


def units_ever_on(time, gates, vin, vin_floor, start=None, stop=None):
    """Gates that go below VIN/2 at any time while VIN is above vin_floor.

    Also returns the least gate voltage over VIN/2 in that time (a margin in V,
    negative when a unit turns on).
    """
    mask = vin > vin_floor
    if start is not None:
        mask &= time >= start
    if stop is not None:
        mask &= time <= stop
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"VIN never exceeds {vin_floor} V in the window")
    margins = [np.min(gate[mask] - 0.5 * vin[mask]) for gate in gates]
    count = int(sum(1 for margin in margins if margin < 0))
    return count, float(min(margins))


def release(time, clear, vin, vin_floor):
    """Index of the sample at which the clear releases for good.

    The clear must have been asserted (above VIN/2 with VIN above vin_floor)
    before it falls below VIN/2 and stays there to the end of the run.
    """
    low = clear < 0.5 * vin
    asserted = ~low & (vin > vin_floor)
    if not np.any(asserted):
        raise MeasureError(f"the clear is never asserted with VIN above {vin_floor} V")
    if not low[-1]:
        raise MeasureError("the clear is still asserted at the end of the run")
    last_high = int(np.nonzero(~low)[0][-1])
    if last_high < int(np.nonzero(asserted)[0][0]):
        raise MeasureError("the clear never releases after it is asserted")
    return last_high + 1


def excursion_pct(time, vout, vref, band_pct, stop):
    """Largest |VOUT - VREF| from the first entry into the band to stop, in percent of VREF."""
    if vref <= 0:
        raise MeasureError(f"reference {vref} V is not positive")
    mask = time <= stop
    if np.count_nonzero(mask) < 2 or time[-1] < stop:
        raise MeasureError(f"run ends before {stop}")
    t, v = time[mask], vout[mask]
    inside = np.nonzero(np.abs(v - vref) <= band_pct / 100.0 * vref)[0]
    if inside.size == 0:
        raise MeasureError(f"VOUT never enters the {band_pct} % band before {stop}")
    return float(100.0 * np.max(np.abs(v[inside[0]:] - vref)) / vref)


def turn_offs(time, gates, vin, start, stop):
    """Units switched off (gate rising through VIN/2) from start to stop, summed over every gate."""
    mask = _span(time, start, stop)
    count = 0
    for gate in gates:
        on = gate[mask] < 0.5 * vin[mask]
        count += int(np.count_nonzero(on[:-1] & ~on[1:]))
    return count


def first_time(time, value, threshold, rising=True, start=None):
    """First crossing of threshold after start, linearly interpolated, or None."""
    begin = 0 if start is None else int(np.searchsorted(time, start))
    v = value[begin:] - threshold
    t = time[begin:]
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


# ----------------------------------------------------------------------------
# Loop gain and parked states
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop):
    """Least distance of the loop gain from -1, in degrees, over every unity-gain crossing.

    Returns the margin and the frequency of that crossing. A loop below unity
    gain at the lowest frequency, or one that is positive there (phase beyond
    90 degrees), has no margin and returns 0 with no frequency. Magnitude is
    interpolated on a log scale between the simulator's points.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise MeasureError("loop gain needs three or more points, one per frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("loop gain not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency does not increase from above zero")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at a point")

    if magnitude[0] < 1 or abs(np.degrees(np.angle(loop[0]))) > 90:
        return 0.0, None
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain still {magnitude[-1]:.3g} at the highest frequency")

    level = np.log(magnitude)
    hits = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    best = None
    for k in hits:
        share = level[k] / (level[k] - level[k + 1])
        point = loop[k] * (1 - share) + loop[k + 1] * share
        margin = 180.0 - abs(np.degrees(np.angle(point)))
        cross = float(np.exp(np.log(frequency[k]) * (1 - share) + np.log(frequency[k + 1]) * share))
        if best is None or margin < best[0]:
            best = (float(margin), cross)
    return best


def parked_error_pct(vout, up, vref, threshold):
    """Largest |VOUT - VREF| in percent of VREF over the points before up first rises.

    Returns the error and its index, or None when up is already set at the
    first point.
    """
    vout = np.asarray(vout, dtype=float)
    up = np.asarray(up, dtype=float)
    if vout.shape != up.shape or vout.size == 0:
        raise MeasureError("VOUT and up need one value each per point")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(up))):
        raise MeasureError("parked values not finite")
    if vref <= 0:
        raise MeasureError(f"reference {vref} V is not positive")
    above = np.nonzero(up > threshold)[0]
    held = above[0] if above.size else up.size
    if held == 0:
        return None
    errors = 100.0 * np.abs(vout[:held] - vref) / vref
    index = int(np.argmax(errors))
    return float(errors[index]), index
