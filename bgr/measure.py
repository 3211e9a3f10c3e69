"""Figures that the benches compute from ngspice's output."""

import math

import numpy as np


class MeasureError(ValueError):
    """Data that no figure can be taken from."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: needs at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def box_tc_ppm(temps, vref, vref_27):
    """Box TC, (max - min) / (VREF at 27 C * temperature span), in ppm/C."""
    temps, vref = _finite("temperatures", temps), _finite("VREF", vref)
    if temps.size != vref.size:
        raise MeasureError("temperatures and VREF differ in length")
    if not math.isfinite(vref_27) or vref_27 <= 0:
        raise MeasureError(f"VREF at 27 C: {vref_27!r} is no positive voltage")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    return (vref.max() - vref.min()) / (vref_27 * span) * 1e6


def start_time(time, value, final, t0, band=0.01):
    """max(0, last time the waveform leaves final*(1 +- band)) - t0), in seconds."""
    time, value = _finite("time", time), _finite("waveform", value)
    if time.size != value.size or np.any(np.diff(time) < 0):
        raise MeasureError("time is not rising or differs in length from the waveform")
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final!r} can't set a band")
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside the run")
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        return math.inf
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # crossing of the band edge between the last point outside and the next one
    edge = final + math.copysign(band * abs(final), value[last] - final)
    t_a, t_b, v_a, v_b = time[last], time[last + 1], value[last], value[last + 1]
    crossing = t_a if v_b == v_a else t_a + (edge - v_a) * (t_b - t_a) / (v_b - v_a)
    return max(0.0, crossing - t0)


def settle_error_pct(time, value, final, start, stop):
    """Largest |value - final| / final from start to stop, in percent."""
    time, value = _finite("time", time), _finite("waveform", value)
    if time.size != value.size:
        raise MeasureError("time and waveform differ in length")
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final!r} is no reference")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.max(np.abs(window - final)) / abs(final) * 100)


def window_mean(time, wave, start, stop=None):
    """Time average of the waveform from start to stop (the end of the run if None), ends interpolated."""
    time, wave = _finite("time", time), _finite("waveform", wave)
    if time.size != wave.size:
        raise MeasureError("time and waveform differ in length")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"mean: window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, times) / (stop - start))


def read_wave(path, names):
    """A file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header line, then
    time and one column a vector. Returns time and a dict of the named columns."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected time and {len(names)} columns ({', '.join(names)}) on two or more lines")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return rows[:, 0], dict(zip(names, rows[:, 1:].T))


def read_columns(path, names):
    """A file that ngspice's wrdata wrote: pairs of (scale, value) columns, one pair a vector."""
    try:
        rows = [line.split() for line in open(path, encoding="ascii") if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path}: is empty")
    if rows[0] and not _is_number(rows[0][0]):
        rows = rows[1:]
    width = 2 * len(names)
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path}: holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    columns = {"scale": data[:, 0]}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
