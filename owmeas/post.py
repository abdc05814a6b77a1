"""Bench figures from ngspice records"""
import argparse
import os
import pathlib
import sys

import numpy as np

from . import tone, wrdata
from .tone import MeasurementError


def read_plan(folder, name="plan.txt"):
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no bench plan; the deck did not finish")
    plan = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'")
        plan[fields[0]] = float(fields[1])
    return plan


def clock_samples(plan, start, stop):
    """Decision sample times: rising edges of clk_in, mid-way through each latched decision."""
    tclk = plan["tclk"]
    first = plan["t_clock"] + np.ceil((start - plan["t_clock"]) / tclk - 1e-9) * tclk
    count = int(np.floor((stop - first) / tclk + 1e-9))
    return first + 20e-9, count, tclk


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def wake(folder):
    plan = read_plan(folder)
    names = ["vin", "vmid", "wake", "vth", "trim_done"]
    wave = wrdata.read(folder / "wave.txt", names)
    t = wave["time"]
    fc = plan["fc"]
    level = 0.5 * np.max(wave["trim_done"])
    threshold = wave["vth"] - wave["vmid"]

    print("measuring thresholds")
    before = tone.sample_at(t, threshold, [plan["t_reset"] - 1e-6])[0]
    after = tone.sample_at(t, threshold, [plan["t_tone20"] - 1e-6])[0]
    done = tone.sample_at(t, wave["trim_done"], [plan["t_tone20"] - 1e-6])[0] > level
    if not done:
        raise MeasurementError("trim_done is still low when the first tone starts")

    print("counting wakes")
    first, count, tclk = clock_samples(plan, plan["t_reset"], plan["t_tone20"])
    quiet = tone.decisions(t, wave["wake"], first, tclk, count, level)
    first, count, tclk = clock_samples(plan, plan["t_tone20"], plan["t_tone50"])
    weak = tone.decisions(t, wave["wake"], first, tclk, count, level)
    first, count, tclk = clock_samples(plan, plan["t_tone50"], plan["t_stop"])
    count -= count % 8
    strong = tone.fires_per_cycle(tone.decisions(t, wave["wake"], first, tclk, count, level), 8)
    if strong.size < 41:
        raise MeasurementError(f"only {strong.size} cycles of the 50 mV tone were recorded")

    print("measuring tones at vin")
    vin = wave["vin"] - wave["vmid"]
    weak_amplitude = tone.waveform_amplitude(t, vin, fc, plan["t_tone50"] - 8 / fc, 8)
    strong_amplitude = tone.waveform_amplitude(t, vin, fc, plan["t_stop"] - 8 / fc, 8)

    report("vth_before_trim_mv", 1e3 * before)
    report("vth_after_trim_mv", 1e3 * after)
    report("false_wakes", int(np.sum(quiet)))
    report("fires_20mv", int(np.sum(weak)))
    report("missed_cycles_50mv", int(np.sum(strong[40:] == 0)))
    report("vin_20mv_peak_mv", 1e3 * weak_amplitude)
    report("vin_50mv_peak_mv", 1e3 * strong_amplitude)


def centre_and_side(folder, suffix):
    plan = read_plan(folder, f"plan{suffix}.txt")
    wave = wrdata.read(folder / f"wave{suffix}.txt", ["vin", "vmid", "vout"])
    return plan, wave["time"], wave["vout"], wave["vin"] - wave["vmid"]


def rejection(folder):
    plan, t, vout, vin = centre_and_side(folder, "")
    fc = plan["fc"]
    print("measuring gains at fc and 1.25 fc")
    centre = tone.gain(t, vout, vin, fc, plan["t_window"], 16)
    side = tone.gain(t, vout, vin, 1.25 * fc, plan["t_window"], 20)
    report("gain_fc_db", tone.db(centre))
    report("gain_side_db", tone.db(side))
    report("vin_fc_peak_mv", 1e3 * tone.waveform_amplitude(t, vin, fc, plan["t_window"], 16))
    report("vin_side_peak_mv", 1e3 * tone.waveform_amplitude(t, vin, 1.25 * fc, plan["t_window"], 20))
    report("rejection_db", tone.db(centre / side))


def centre_gain(folder):
    gains = {}
    for suffix in ("90", "10"):
        plan, t, vout, vin = centre_and_side(folder, suffix)
        print(f"measuring centre gain at fc = {plan['fc']:g} Hz")
        gains[suffix] = tone.gain(t, vout, vin, plan["fc"], plan["t_window"], 8)
        report(f"gain_{suffix}k_db", tone.db(gains[suffix]))
        report(f"vin_{suffix}k_peak_mv", 1e3 * tone.waveform_amplitude(t, vin, plan["fc"], plan["t_window"], 8))
    report("gain_spread_db", abs(tone.db(gains["90"] / gains["10"])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "rejection", "centre_gain"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        globals()[args.bench](pathlib.Path(args.folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
