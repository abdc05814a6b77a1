"""Measurement code tests"""
import numpy as np
import pytest

from owmeas import tone, wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"
K1, K2 = 1 / 8, 7 / 8
FC = 90e3


def eight_path_output(freq, amplitude=0.02, cycles=256, k1=K1, k2=K2):
    """Interleaved read-out of eight paths driven by v2[n] = K1 vin[n] + K2 v2[n-1]."""
    fs = 8 * FC
    n = np.arange(8 * cycles)
    vin = amplitude * np.cos(2 * np.pi * freq * n / fs + 0.3)
    state = np.zeros(8)
    out = np.empty_like(vin)
    for index, value in enumerate(vin):
        path = index % 8
        state[path] = k1 * value + k2 * state[path]
        out[index] = state[path]
    return out, fs


@pytest.mark.parametrize("ratio", [0.75, 0.875, 1.0, 1.0625, 1.125, 1.25])
def test_difference_equation_gain(ratio):
    print(f"difference equation at {ratio} fc")
    freq = ratio * FC
    out, fs = eight_path_output(freq)
    measured = tone.dft_amplitude(out[-8 * 64:], fs, freq) / 0.02
    expected = tone.filter_gain(K1, K2, freq, FC)
    assert abs(tone.db(measured) - tone.db(expected)) < 0.1


def test_rejection_figure_matches_ideal():
    print("ideal rejection at 1.25 fc")
    centre, fs = eight_path_output(FC)
    side, _ = eight_path_output(1.25 * FC)
    rejection = tone.db(tone.dft_amplitude(centre[-512:], fs, FC)
                        / tone.dft_amplitude(side[-512:], fs, 1.25 * FC))
    assert 20.3 < rejection < 20.7


@pytest.mark.parametrize("first, second", [(0.05, 0.01), (0.01, 0.05)])
def test_two_unequal_tones_either_order(first, second):
    print(f"two tones {first} and {second}")
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 200e-6, 20000))
    t[0], t[-1] = 0.0, 200e-6
    v = 0.9 + first * np.sin(2 * np.pi * FC * t) + second * np.cos(2 * np.pi * 1.25 * FC * t)
    assert tone.waveform_amplitude(t, v, FC, 10e-6, 16) == pytest.approx(first, rel=2e-3)
    assert tone.waveform_amplitude(t, v, 1.25 * FC, 10e-6, 20) == pytest.approx(second, rel=2e-3)


def test_gain_is_a_ratio_with_direction():
    print("gain of a doubled output, sampled eight times a cycle")
    t = np.linspace(0, 100e-6, 5001)
    vin = 0.9 + 0.01 * np.sin(2 * np.pi * FC * t)
    vout = 0.9 + 0.02 * np.sin(2 * np.pi * FC * t + 1.0)
    times = 5e-6 + np.arange(64) / (8 * FC)
    assert tone.gain(t, vout, vin, FC, 0, 8, times, 8 * FC) == pytest.approx(2.0, rel=1e-3)
    assert tone.gain(t, vin, vout, FC, 0, 8, times, 8 * FC) == pytest.approx(0.5, rel=1e-3)


def test_gain_refuses_samples_over_part_of_a_cycle():
    print("output sampled over 7.5 cycles")
    t = np.linspace(0, 100e-6, 5001)
    v = 0.9 + 0.01 * np.sin(2 * np.pi * FC * t)
    with pytest.raises(tone.MeasurementError, match="whole number"):
        tone.gain(t, v, v, FC, 0, 8, 5e-6 + np.arange(60) / (8 * FC), 8 * FC)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.gain(t, v, v, FC, 0, 8, 50e-6 + np.arange(64) / (8 * FC), 8 * FC)


@pytest.mark.parametrize("short_by", [1e-12, 5e-10, 5e-9])
def test_window_ending_a_rounding_error_past_the_record(short_by):
    print(f"record ending {short_by:g} s before the window")
    window = 8 / FC
    t = np.linspace(0, window - short_by, 4001)
    v = 0.01 * np.sin(2 * np.pi * FC * t)
    assert tone.waveform_amplitude(t, v, FC, 0, 8) == pytest.approx(0.01, rel=1e-3)
    assert tone.waveform_amplitude(t + short_by, v, FC, 0, 8) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("fraction", [0.01, 0.05, 1.0])
def test_window_ending_a_fraction_of_a_cycle_past_the_record(fraction):
    print(f"record ending {fraction} cycle before the window")
    window = 8 / FC
    t = np.linspace(0, window - fraction / FC, 4001)
    v = 0.01 * np.sin(2 * np.pi * FC * t)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.waveform_amplitude(t, v, FC, 0, 8)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.waveform_amplitude(t + fraction / FC, v, FC, 0, 8)


def test_truncated_waveform_fails():
    print("truncated waveform")
    t = np.linspace(0, 50e-6, 1000)
    v = np.sin(2 * np.pi * FC * t)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.waveform_amplitude(t, v, FC, 10e-6, 8)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.sample_at(t, v, [60e-6])


def test_garbled_waveforms_fail():
    print("garbled waveforms")
    t = np.linspace(0, 100e-6, 1000)
    v = np.sin(2 * np.pi * FC * t)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(tone.MeasurementError, match="not a number"):
        tone.waveform_amplitude(t, bad, FC, 0, 8)
    with pytest.raises(tone.MeasurementError, match="backwards"):
        tone.waveform_amplitude(t[::-1], v, FC, 0, 8)
    with pytest.raises(tone.MeasurementError, match="shape"):
        tone.waveform_amplitude(t[:-1], v, FC, 0, 8)
    with pytest.raises(tone.MeasurementError, match="whole number"):
        tone.dft_amplitude(v[:999], 1e7, FC)


@pytest.mark.parametrize("name, message", [("garbled.wrdata", "could not convert"),
                                           ("short_row.wrdata", "columns"),
                                           ("missing.wrdata", "no such")])
def test_bad_wrdata_files_fail(name, message):
    print(f"wrdata file {name}")
    with pytest.raises(tone.MeasurementError, match=message):
        wrdata.read(CASES / name, ["vin", "vout"])


def test_window_average_of_a_rippled_level():
    print("average over whole and partial clock periods")
    period = 1 / (8 * FC)
    rng = np.random.default_rng(5)
    t = np.sort(rng.uniform(0, 20 * period, 20000))
    t[0], t[-1] = 0.0, 20 * period
    v = 0.032 + 0.004 * np.sin(2 * np.pi * t / period)
    assert tone.window_average(t, v, 2 * period, 10 * period) == pytest.approx(0.032, abs=2e-6)
    assert tone.window_average(t, v, 2 * period, 2.5 * period) == pytest.approx(0.032 + 0.008 / np.pi, abs=2e-6)
    with pytest.raises(tone.MeasurementError, match="truncated"):
        tone.window_average(t, v, 15 * period, 21 * period)
