"""Bench figures from ngspice records"""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from . import clock as clocks
from . import tone, wrdata
from .tone import MeasurementError

PHASE_NAMES = [f"ph{k}" for k in range(clocks.PHASES)]

# Average thresholds over one carrier cycle, so every path is read once.
WINDOW_PERIODS = 8

# vmid must move less than this over a threshold window, in volts.
VMID_SETTLED = 0.1e-3

# A tone settles for 40 carrier cycles before a gain window opens and before the 50 mV row counts.
SETTLE_CYCLES = 40
COUNTED_CYCLES = 8

# Wake tone windows, in carrier cycles
TONE_CYCLES = 8

# Distance of each tone's peak at the decisions from the nearest one, and its tolerance, in degrees
PEAK_20MV_DEG = 0.0
PEAK_50MV_DEG = 22.5
PEAK_TOLERANCE_DEG = 1.0


class Plan(dict):
    """Bench timing written by a deck, one name and value a line."""

    def __init__(self, path):
        super().__init__()
        self.path = path
        if not path.is_file():
            raise MeasurementError(f"{path}: no bench plan; the deck did not finish")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                value = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: '{fields[0]}' is not a number")
            if fields[0] in self:
                raise MeasurementError(f"{path}:{number}: '{fields[0]}' is given twice")
            self[fields[0]] = value

    def __missing__(self, key):
        raise MeasurementError(f"{self.path}: the bench plan has no '{key}'")


def read_plan(folder, name="plan.txt"):
    return Plan(pathlib.Path(folder) / name)


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def count_phase_errors(folder, plan, suffix=""):
    clock = clocks.Clock(plan)
    wave = wrdata.read(pathlib.Path(folder) / f"phases{suffix}.txt", PHASE_NAMES)
    phases = np.array([wave[name] for name in PHASE_NAMES])
    errors, periods = clocks.phase_errors(wave["time"], phases, clock, plan["t_reset"], plan["t_stop"])
    print(f"checked the phase order over {periods} clock periods{suffix and ' at ' + suffix + ' kHz'}")
    return errors


def check_phases(folder, plans):
    """Print phase_errors; True when the records are sound and the other figures may follow."""
    errors = sum(count_phase_errors(folder, plan, suffix) for suffix, plan in plans.items())
    report("phase_errors", errors)
    return errors == 0


def trim_done_rise(t, done, level, after):
    late = t > after
    rising = np.flatnonzero(late & (done > level))
    if rising.size == 0:
        raise MeasurementError("trim_done never rises")
    start = rising[0]
    if np.any(done[start:] <= level):
        raise MeasurementError(f"trim_done falls again after rising at {t[start]:.6g} s")
    return t[start]


def quiet_levels(wave, clock, first):
    """vmid drift over WINDOW_PERIODS clock periods, and vth - vmid and vout - vmid at their decisions."""
    t = wave["time"]
    start, stop = clock.edge(first), clock.edge(first + WINDOW_PERIODS)
    head = tone.window_average(t, wave["vmid"], start, start + clock.tclk)
    tail = tone.window_average(t, wave["vmid"], stop - clock.tclk, stop)
    times = clock.sample(np.arange(first, first + WINDOW_PERIODS))
    threshold = np.mean(tone.sample_at(t, wave["vth"] - wave["vmid"], times))
    output = np.mean(tone.sample_at(t, wave["vout"] - wave["vmid"], times))
    drift = abs(tail - head)
    if drift > VMID_SETTLED:
        raise MeasurementError(
            f"vmid still moves by {1e3 * drift:.3f} mV over the window {start:.6g} to {stop:.6g} s; "
            "it has not settled")
    return drift, threshold, output


def latched_decisions(t, wake, clock, periods, level, what):
    times = clock.latched(periods)
    if times.size and times.max() > t[-1]:
        late = periods[np.argmax(times > t[-1])]
        raise MeasurementError(
            f"the record ends at {t[-1]:.6g} s, before the latched decision of period {late} "
            f"({what}); the waveform is truncated")
    return tone.sample_at(t, wake, times) > level


def decision_rate(plan, clock):
    """Decisions per second, eight a carrier cycle, checked against the plan's tclk."""
    # Take the rate from fc, not from tclk as printed, whose rounding leaks vout's DC into the DFT.
    rate = clocks.PHASES * plan["fc"]
    if abs(rate * clock.tclk - 1) > 1e-5:
        raise MeasurementError(
            f"tclk = {clock.tclk:.6g} s is not an eighth of a cycle of fc = {plan['fc']:.6g} Hz")
    return rate


def wake_tone(wave, clock, rate, fc, start, what):
    """Peaks at vin and at the decisions from start, and the distance in degrees of the latter from a decision."""
    t, vmid = wave["time"], wave["vmid"]
    try:
        vin = tone.waveform_amplitude(t, wave["vin"] - vmid, fc, start, TONE_CYCLES)
        periods = clock.decisions_between(start, start + TONE_CYCLES / fc)
        samples = tone.sample_at(t, wave["vout"] - vmid, clock.sample(periods))
        phasor = tone.dft_phasor(samples, rate, fc)
    except MeasurementError as error:
        raise MeasurementError(f"{what} window: {error}") from None

    # Place each sample on its decision, not SAMPLE_LEAD before it
    fraction = (-np.angle(phasor) / (2 * np.pi) * rate / fc) % 1.0
    return vin, abs(phasor), 360.0 / clocks.PHASES * min(fraction, 1.0 - fraction)


def wake(folder):
    plan = read_plan(folder)
    if not check_phases(folder, {"": plan}):
        return
    clock = clocks.Clock(plan)
    rate = decision_rate(plan, clock)
    fc, level = plan["fc"], 0.5 * plan["vdd"]
    t_reset, t_tone20, t_end20 = plan["t_reset"], plan["t_tone20"], plan["t_end20"]
    t_tone50, t_stop = plan["t_tone50"], plan["t_stop"]
    if not t_reset < t_tone20 < t_end20 <= t_tone50 < t_stop:
        raise MeasurementError("the plan's times are out of order")
    wave = wrdata.read(pathlib.Path(folder) / "wave.txt", ["vin", "vmid", "wake", "vth", "vout", "trim_done"])
    t = wave["time"]

    # Read thresholds while rst_n is low and after trim_done
    print("measuring thresholds")
    release = clock.last_edge(t_reset)
    if release - WINDOW_PERIODS < 0:
        raise MeasurementError("fewer than eight clock periods before the release of rst_n")
    drift_before, before, _ = quiet_levels(wave, clock, release - WINDOW_PERIODS)
    done = trim_done_rise(t, wave["trim_done"], level, t_reset)
    first = clock.first_edge(done)
    if clock.edge(first + WINDOW_PERIODS) > t_tone20 + clocks.SLACK * clock.tclk:
        raise MeasurementError(
            f"trim_done rises at {done:.6g} s, too late for {WINDOW_PERIODS} quiet clock periods "
            f"before the first tone at {t_tone20:.6g} s")
    drift_after, after, trip = quiet_levels(wave, clock, first)

    # Count decisions from the release to the first tone, and during the 20 mV tone
    print("counting wakes")
    quiet = latched_decisions(t, wave["wake"], clock, clock.decisions_between(t_reset, t_tone20),
                              level, "before the first tone")
    weak = latched_decisions(t, wave["wake"], clock, clock.decisions_between(t_tone20, t_tone50),
                             level, "20 mV tone")

    # Count fires in each whole carrier cycle of the 50 mV tone
    cycles = int(np.floor((t_stop - t_tone50) * fc + clocks.SLACK))
    if cycles < SETTLE_CYCLES + COUNTED_CYCLES:
        raise MeasurementError(
            f"the plan holds {cycles} whole cycles of the 50 mV tone; the row needs "
            f"{SETTLE_CYCLES} to settle and at least {COUNTED_CYCLES} to count")
    strong = []
    for cycle in range(cycles):
        periods = clock.decisions_between(t_tone50 + cycle / fc, t_tone50 + (cycle + 1) / fc)
        if periods.size != clocks.PHASES:
            raise MeasurementError(f"cycle {cycle + 1} of the 50 mV tone holds {periods.size} decisions")
        fired = latched_decisions(t, wave["wake"], clock, periods, level, f"cycle {cycle + 1} of the 50 mV tone")
        strong.append(int(np.sum(fired)))
    strong = np.array(strong)

    # Measure each tone over its last whole cycles, at vin and at the decisions
    print("measuring tones at vin and at the decisions")
    weak_vin, weak_out, weak_phase = wake_tone(wave, clock, rate, fc, t_end20 - TONE_CYCLES / fc, "20 mV tone")
    strong_vin, strong_out, strong_phase = wake_tone(
        wave, clock, rate, fc, t_tone50 + (cycles - TONE_CYCLES) / fc, "50 mV tone")
    for name, phase, target in (("20 mV", weak_phase, PEAK_20MV_DEG), ("50 mV", strong_phase, PEAK_50MV_DEG)):
        if abs(phase - target) > PEAK_TOLERANCE_DEG:
            raise MeasurementError(
                f"the {name} tone peaks {phase:.2f} deg from the nearest decision at vout, "
                f"not {target:g} deg; the tone is not at its worst phase")

    report("vth_before_trim_mv", 1e3 * before)
    report("vth_after_trim_mv", 1e3 * after)
    # The trip point is the quiet follower output after trim, vout - vmid at the decisions.
    # It holds the path pedestal and the follower offset, not the comparator's own offset.
    report("trip_point_mv", 1e3 * trip)
    report("vth_before_trim_above_trip_mv", 1e3 * (before - trip))
    report("vth_after_trim_above_trip_mv", 1e3 * (after - trip))
    report("vmid_drift_before_mv", 1e3 * drift_before)
    report("vmid_drift_after_mv", 1e3 * drift_after)
    report("false_wakes", int(np.sum(quiet)))
    report("fires_20mv", int(np.sum(weak)))
    report("missed_cycles_50mv", int(np.sum(strong[SETTLE_CYCLES:] == 0)))
    report("vin_20mv_peak_mv", 1e3 * weak_vin)
    report("vin_50mv_peak_mv", 1e3 * strong_vin)
    report("out_20mv_peak_mv", 1e3 * weak_out)
    report("out_50mv_peak_mv", 1e3 * strong_out)
    report("tone_phase_20mv_deg", weak_phase)
    report("tone_phase_50mv_deg", strong_phase)


def window_cycles(plan, per):
    """Whole cycles from t_window to t_stop, a multiple of per."""
    cycles = (plan["t_stop"] - plan["t_window"]) * plan["fc"]
    whole = round(cycles)
    if abs(cycles - whole) > clocks.SLACK or whole < per or whole % per:
        raise MeasurementError(
            f"t_window to t_stop spans {cycles:.4f} cycles of fc, not a whole multiple of {per}")
    return whole


def two_tones(folder, plan, suffix, ratio):
    """Gains at fc and at ratio * fc, vout at the window's decisions against vin, and vin's peaks."""
    clock = clocks.Clock(plan)
    rate = decision_rate(plan, clock)
    fc, start = plan["fc"], plan["t_window"]

    # Check the window against the tone's start and the decisions
    cycles = window_cycles(plan, 4)
    settled = (start - plan["t_tone"]) * fc
    if settled < SETTLE_CYCLES - clocks.SLACK:
        raise MeasurementError(
            f"the gain window opens {settled:.3f} cycles of fc after the tone starts; "
            f"the tone needs {SETTLE_CYCLES} to settle")
    periods = clock.decisions_between(start, plan["t_stop"])
    if periods.size != clocks.PHASES * cycles:
        raise MeasurementError(
            f"t_window to t_stop holds {periods.size} decisions, not {clocks.PHASES * cycles}")

    wave = wrdata.read(pathlib.Path(folder) / f"wave{suffix}.txt", ["vin", "vmid", "vout"])
    t, vin = wave["time"], wave["vin"] - wave["vmid"]
    gains, peaks = [], []
    for freq, span in ((fc, cycles), (ratio * fc, ratio * cycles)):
        gains.append(tone.gain(t, wave["vout"], vin, freq, start, span, clock.sample(periods), rate))
        peaks.append(tone.waveform_amplitude(t, vin, freq, start, span))
    return gains, peaks


def rejection(folder):
    plan = read_plan(folder)
    if not check_phases(folder, {"": plan}):
        return
    print("measuring gains at fc and 1.25 fc at the decisions")
    (centre, side), (vin_centre, vin_side) = two_tones(folder, plan, "", 1.25)
    report("gain_fc_db", tone.db(centre))
    report("gain_side_db", tone.db(side))
    report("vin_fc_peak_mv", 1e3 * vin_centre)
    report("vin_side_peak_mv", 1e3 * vin_side)
    report("rejection_db", tone.db(centre / side))


def path_array(folder):
    plan, plan_low = read_plan(folder), read_plan(folder, "plan_low.txt")
    print("measuring gains at fc and 1.25 fc at the decisions")
    (centre, side), (vin_centre, vin_side) = two_tones(folder, plan, "", 1.25)
    print("measuring gains at fc and 0.75 fc at the decisions")
    (centre_low, low), _ = two_tones(folder, plan_low, "_low", 0.75)
    upper, lower = tone.db(centre / side), tone.db(centre_low / low)
    report("gain_fc_db", tone.db(centre))
    report("gain_side_db", tone.db(side))
    report("vin_fc_peak_mv", 1e3 * vin_centre)
    report("vin_side_peak_mv", 1e3 * vin_side)
    report("rejection_db", upper)
    report("gain_low_db", tone.db(low))
    report("rejection_low_db", lower)
    report("side_difference_db", upper - lower)


def centre_gain(folder):
    plans = {suffix: read_plan(folder, f"plan{suffix}.txt") for suffix in ("90", "10")}
    if not check_phases(folder, plans):
        return
    gains, peaks = {}, {}
    for suffix, plan in plans.items():
        print(f"measuring gains at fc and 0.75 fc at {suffix} kHz at the decisions")
        gains[suffix], peaks[suffix] = two_tones(folder, plan, suffix, 0.75)
    rejections = {suffix: tone.db(centre / low) for suffix, (centre, low) in gains.items()}
    for suffix, (centre, _) in gains.items():
        report(f"gain_{suffix}k_db", tone.db(centre))
        report(f"vin_{suffix}k_peak_mv", 1e3 * peaks[suffix][0])
        report(f"rejection_low_{suffix}k_db", rejections[suffix])
    report("gain_spread_db", abs(tone.db(gains["90"][0] / gains["10"][0])))
    report("rejection_low_db", min(rejections.values()))


def supply(folder):
    plan = read_plan(folder)
    if not check_phases(folder, {"": plan}):
        return
    clock = clocks.Clock(plan)
    wave = wrdata.read(pathlib.Path(folder) / "wave.txt", ["current"])
    t = wave["time"]

    # Average over whole clock periods from t_measure
    print("measuring supply current")
    if not plan["t_reset"] < plan["t_measure"] < plan["t_stop"]:
        raise MeasurementError("the plan's times are out of order")
    first = clock.first_edge(plan["t_measure"])
    last = clock.last_edge(min(plan["t_stop"], t[-1]))
    if last - first < WINDOW_PERIODS:
        raise MeasurementError(
            f"only {max(last - first, 0)} whole clock periods follow t_measure; "
            f"the current needs {WINDOW_PERIODS}")
    current = -tone.window_average(t, wave["current"], clock.edge(first), clock.edge(last))
    if not current > 0:
        raise MeasurementError(f"the supply delivers {1e6 * current:.3f} uA, not a positive current")
    report("idd_ua", 1e6 * current)


PATH_FIGURES = ("pedestal_mv", "injection_mv", "leak_pa", "strobe_lead_ns")


def path_transient(folder):
    plans = {suffix: read_plan(folder, f"plan{suffix}.txt") for suffix in ("90", "10")}
    figures = {suffix: read_plan(folder, f"figures{suffix}.txt") for suffix in ("90", "10")}
    values = {}
    for suffix in ("90", "10"):
        for name in PATH_FIGURES:
            quantity, unit = name.rsplit("_", 1)
            values[f"{quantity}_{suffix}k_{unit}"] = figures[suffix][name]
    if check_phases(folder, plans):
        for name, value in values.items():
            report(name, value)


BENCHES = {"wake": wake, "rejection": rejection, "centre_gain": centre_gain, "supply": supply,
           "path_array": path_array, "path_transient": path_transient}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](pathlib.Path(args.folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
