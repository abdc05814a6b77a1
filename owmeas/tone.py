"""Tone, gain and fire measurements"""
import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _check_series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasurementError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 4:
        raise MeasurementError(f"only {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def dft_phasor(samples, sample_rate, freq):
    """Complex amplitude at freq of uniform samples that span whole cycles, x ~ |a| cos(wt + arg a)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise MeasurementError("need at least four samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not a number")
    cycles = samples.size * freq / sample_rate
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasurementError(f"the record holds {cycles:.6f} cycles of {freq:g} Hz, not a whole number")
    phase = 2j * np.pi * freq / sample_rate * np.arange(samples.size)
    return 2.0 * np.sum(samples * np.exp(-phase)) / samples.size


def dft_amplitude(samples, sample_rate, freq):
    """Peak amplitude at freq of uniform samples that span whole cycles."""
    return abs(dft_phasor(samples, sample_rate, freq))


def waveform_amplitude(t, v, freq, t_start, cycles, points_per_cycle=512):
    """Peak amplitude at freq of a simulated waveform over whole cycles from t_start."""
    return abs(waveform_phasor(t, v, freq, t_start, cycles, points_per_cycle))


def waveform_phasor(t, v, freq, t_start, cycles, points_per_cycle=512):
    """Complex amplitude at freq over whole cycles from t_start, with its phase taken at t_start."""
    t, v = _check_series(t, v)
    t_stop = t_start + cycles / freq
    # Allow a thousandth of a cycle for times printed to six digits.
    slack = 1e-3 / freq
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"the window {t_start:.6g} to {t_stop:.6g} s lies outside the record "
            f"({t[0]:.6g} to {t[-1]:.6g} s); the waveform is truncated")
    count = int(round(cycles)) * points_per_cycle
    grid = np.clip(t_start + np.arange(count) / (points_per_cycle * freq), t[0], t[-1])
    return dft_phasor(np.interp(grid, t, v), points_per_cycle * freq, freq)


def gain(t, vout, vin, freq, t_start, cycles, times, sample_rate):
    """vout sampled at uniform times over the vin component from t_start, at one frequency."""
    out = dft_amplitude(sample_at(t, vout, times), sample_rate, freq)
    inp = waveform_amplitude(t, vin, freq, t_start, cycles)
    if inp <= 0:
        raise MeasurementError(f"no input at {freq:g} Hz")
    return out / inp


def db(ratio):
    return 20.0 * np.log10(ratio)


def filter_gain(k1, k2, freq, fc):
    """Gain of one path's recursion for a tone at freq."""
    return k1 / np.sqrt(1 + k2 ** 2 - 2 * k2 * np.cos(2 * np.pi * (freq - fc) / fc))


def sample_at(t, v, times):
    """Waveform values at given times, which must lie inside the record."""
    t, v = _check_series(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError("a sample time lies outside the record; the waveform is truncated")
    return np.interp(times, t, v)


def window_average(t, v, start, stop):
    """Time average of the piecewise-linear waveform from start to stop, which must lie inside the record."""
    t, v = _check_series(t, v)
    if not stop > start:
        raise MeasurementError(f"the averaging window {start:.6g} to {stop:.6g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"the averaging window {start:.6g} to {stop:.6g} s lies outside the record "
            f"({t[0]:.6g} to {t[-1]:.6g} s); the waveform is truncated")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
