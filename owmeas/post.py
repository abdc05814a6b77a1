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

# The 50 mV row counts the cycles after the 40th.
SETTLE_CYCLES = 40
COUNTED_CYCLES = 8

# Tone windows at vin, in carrier cycles
TONE_CYCLES = 8

# Distance of each tone's vin peak from the nearest decision, and its tolerance, in degrees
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
    """vmid drift, vth - vmid and vout - vmid averaged over WINDOW_PERIODS whole clock periods."""
    t = wave["time"]
    start, stop = clock.edge(first), clock.edge(first + WINDOW_PERIODS)
    head = tone.window_average(t, wave["vmid"], start, start + clock.tclk)
    tail = tone.window_average(t, wave["vmid"], stop - clock.tclk, stop)
    threshold = tone.window_average(t, wave["vth"] - wave["vmid"], start, stop)
    output = tone.window_average(t, wave["vout"] - wave["vmid"], start, stop)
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


def peak_offset_deg(t, v, fc, clock, start, what):
    """Distance of the tone's peak from the nearest decision, in degrees of the carrier."""
    try:
        phasor = tone.waveform_phasor(t, v, fc, start, TONE_CYCLES)
    except MeasurementError as error:
        raise MeasurementError(f"{what} window: {error}") from None
    peak = start - np.angle(phasor) / (2 * np.pi * fc)
    fraction = ((peak - clock.decision(0)) / clock.tclk) % 1.0
    return abs(phasor), 360.0 / clocks.PHASES * min(fraction, 1.0 - fraction)


def wake(folder):
    plan = read_plan(folder)
    if not check_phases(folder, {"": plan}):
        return
    clock = clocks.Clock(plan)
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

    # Measure each tone at vin over its last whole cycles
    print("measuring tones at vin")
    vin = wave["vin"] - wave["vmid"]
    weak_amplitude, weak_phase = peak_offset_deg(t, vin, fc, clock, t_end20 - TONE_CYCLES / fc, "20 mV tone")
    strong_amplitude, strong_phase = peak_offset_deg(
        t, vin, fc, clock, t_tone50 + (cycles - TONE_CYCLES) / fc, "50 mV tone")
    for name, phase, target in (("20 mV", weak_phase, PEAK_20MV_DEG), ("50 mV", strong_phase, PEAK_50MV_DEG)):
        if abs(phase - target) > PEAK_TOLERANCE_DEG:
            raise MeasurementError(
                f"the {name} tone peaks {phase:.2f} deg from the nearest decision at vin, "
                f"not {target:g} deg; the tone is not at its worst phase")

    report("vth_before_trim_mv", 1e3 * before)
    report("vth_after_trim_mv", 1e3 * after)
    # The trip point is the quiet follower output after trim, vout - vmid averaged over
    # whole clock periods; it holds the path pedestal and the follower offset, not the
    # comparator's own offset.
    report("trip_point_mv", 1e3 * trip)
    report("vth_before_trim_above_trip_mv", 1e3 * (before - trip))
    report("vth_after_trim_above_trip_mv", 1e3 * (after - trip))
    report("vmid_drift_before_mv", 1e3 * drift_before)
    report("vmid_drift_after_mv", 1e3 * drift_after)
    report("false_wakes", int(np.sum(quiet)))
    report("fires_20mv", int(np.sum(weak)))
    report("missed_cycles_50mv", int(np.sum(strong[SETTLE_CYCLES:] == 0)))
    report("vin_20mv_peak_mv", 1e3 * weak_amplitude)
    report("vin_50mv_peak_mv", 1e3 * strong_amplitude)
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


def centre_and_side(folder, suffix):
    wave = wrdata.read(pathlib.Path(folder) / f"wave{suffix}.txt", ["vin", "vmid", "vout"])
    return wave["time"], wave["vout"], wave["vin"] - wave["vmid"]


def filter_rejection(folder, plan):
    fc, start = plan["fc"], plan["t_window"]
    cycles = window_cycles(plan, 4)
    t, vout, vin = centre_and_side(folder, "")
    print(f"measuring gains at fc and 1.25 fc over {cycles} cycles of fc")
    centre = tone.gain(t, vout, vin, fc, start, cycles)
    side = tone.gain(t, vout, vin, 1.25 * fc, start, 1.25 * cycles)
    report("gain_fc_db", tone.db(centre))
    report("gain_side_db", tone.db(side))
    report("vin_fc_peak_mv", 1e3 * tone.waveform_amplitude(t, vin, fc, start, cycles))
    report("vin_side_peak_mv", 1e3 * tone.waveform_amplitude(t, vin, 1.25 * fc, start, 1.25 * cycles))
    report("rejection_db", tone.db(centre / side))


def rejection(folder):
    plan = read_plan(folder)
    if check_phases(folder, {"": plan}):
        filter_rejection(folder, plan)


def path_array(folder):
    filter_rejection(folder, read_plan(folder))


def centre_gain(folder):
    plans = {suffix: read_plan(folder, f"plan{suffix}.txt") for suffix in ("90", "10")}
    if not check_phases(folder, plans):
        return
    gains = {}
    for suffix, plan in plans.items():
        cycles = window_cycles(plan, 1)
        t, vout, vin = centre_and_side(folder, suffix)
        print(f"measuring centre gain at {suffix} kHz")
        gains[suffix] = tone.gain(t, vout, vin, plan["fc"], plan["t_window"], cycles)
        report(f"gain_{suffix}k_db", tone.db(gains[suffix]))
        report(f"vin_{suffix}k_peak_mv",
               1e3 * tone.waveform_amplitude(t, vin, plan["fc"], plan["t_window"], cycles))
    report("gain_spread_db", abs(tone.db(gains["90"] / gains["10"])))


def supply(folder):
    plan = read_plan(folder)
    if not check_phases(folder, {"": plan}):
        return
    clock = clocks.Clock(plan)
    wave = wrdata.read(pathlib.Path(folder) / "wave.txt", ["current", "trim_done"])
    t = wave["time"]

    # Average over whole clock periods from the first edge after trim_done
    print("measuring supply current")
    done = trim_done_rise(t, wave["trim_done"], 0.5 * plan["vdd"], plan["t_reset"])
    first = clock.first_edge(done)
    last = clock.last_edge(min(plan["t_stop"], t[-1]))
    if last - first < WINDOW_PERIODS:
        raise MeasurementError(
            f"only {max(last - first, 0)} whole clock periods follow trim_done; "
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
