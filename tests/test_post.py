"""Bench post-processing on synthetic records"""
import numpy as np
import pytest

import benchcases as cases
from owmeas import clock, post, tone, wrdata


def run_post(capsys, bench, folder):
    """Figures printed by the post as a dictionary, its exit code and its error output."""
    code = post.main([bench, "--folder", str(folder)])
    captured = capsys.readouterr()
    return cases.printed(captured.out), code, captured.err


def check(figures, answers, tolerance):
    assert set(figures) >= set(answers)
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, abs=tolerance.get(name, 1e-3)), name


WAKE_TOLERANCE = {"vin_20mv_peak_mv": 0.01, "vin_50mv_peak_mv": 0.01, "out_20mv_peak_mv": 0.01,
                  "out_50mv_peak_mv": 0.01, "tone_phase_20mv_deg": 0.02, "tone_phase_50mv_deg": 0.02}


def test_wake_known_answers(tmp_path, capsys):
    print("wake record with known thresholds, counts and tones")
    case = cases.Wake()
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    check(figures, case.answers(), WAKE_TOLERANCE)
    assert figures["vmid_drift_before_mv"] < 1e-3
    assert list(figures)[0] == "phase_errors"


def test_wake_record_differs_between_decisions(tmp_path):
    print("synthetic wake record: levels over whole periods against the decision samples")
    case = cases.Wake()
    wave = wrdata.read(case.write(tmp_path) / "wave.txt", ["vin", "vmid", "wake", "vth", "vout", "trim_done"])
    start = cases.edge(case.done_period + 1)
    stop = start + 8 * cases.TCLK
    trip = tone.window_average(wave["time"], wave["vout"] - wave["vmid"], start, stop)
    threshold = tone.window_average(wave["time"], wave["vth"] - wave["vmid"], start, stop)
    assert abs(trip - case.trip) > 2e-3
    assert abs(threshold - case.vth_after) > 0.4e-3


@pytest.mark.parametrize("phase20, phase50, lag, which", [
    (4.0, 22.5, 4.0, "20 mV"),       # vin on a decision, vout 4 deg later
    (-4.0, 22.5, -4.0, "20 mV"),
    (0.0, 26.5, 4.0, "50 mV"),       # vin midway, vout 4 deg later
    (0.0, 18.5, -4.0, "50 mV"),
    (0.0, 22.5, 4.0, None),          # vout at both targets, vin 4 deg earlier
    (0.0, 22.5, -4.0, None),
])
def test_wake_tone_placed_at_vout(tmp_path, capsys, phase20, phase50, lag, which):
    print(f"vout peaks at {phase20} and {phase50} deg, {lag} deg behind vin")
    case = cases.Wake()
    case.phase20_deg, case.phase50_deg, case.lag_deg = phase20, phase50, lag
    figures, code, error = run_post(capsys, "wake", case.write(tmp_path))
    if which:
        assert code == 1
        assert f"the {which} tone peaks" in error and "at vout" in error
    else:
        assert code == 0
        assert figures["tone_phase_20mv_deg"] == pytest.approx(0.0, abs=0.02)
        assert figures["tone_phase_50mv_deg"] == pytest.approx(22.5, abs=0.02)


@pytest.mark.parametrize("missed, expected", [([39], 0), ([40], 1), ([47], 1), ([40, 41, 46], 3),
                                              ([], 0), (list(range(48)), 8)])
def test_wake_counts_cycles_after_the_40th(tmp_path, capsys, missed, expected):
    print(f"50 mV cycles missed at {missed}")
    case = cases.Wake()
    case.fired[case.cycle_start(0):] = False
    for cycle in range(case.cycles50):
        if cycle not in missed:
            case.fired[case.cycle_start(cycle) + cycle % 8] = True
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert figures["missed_cycles_50mv"] == expected


def test_wake_counts_all_cycles_of_a_longer_record(tmp_path, capsys):
    print("50 mV tone of 56 cycles, misses in its last cycles")
    case = cases.Wake(cycles50=56)
    case.fired[case.cycle_start(0):] = False
    for cycle in range(56):
        if cycle not in (52, 55):
            case.fired[case.cycle_start(cycle) + 4] = True
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert figures["missed_cycles_50mv"] == 2


def test_wake_decisions_read_from_the_latch(tmp_path, capsys):
    print("fires on the edges of each window")
    case = cases.Wake()
    case.fired[:] = False
    case.fired[[case.last_quiet, case.last20, case.cycle_start(0) + 7]] = True
    for cycle in range(1, case.cycles50):
        case.fired[case.cycle_start(cycle)] = True
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert (figures["false_wakes"], figures["fires_20mv"], figures["missed_cycles_50mv"]) == (1, 1, 0)


@pytest.mark.parametrize("before, after", [(0.032, 0.0285), (0.0285, 0.032)])
def test_wake_thresholds_either_order(tmp_path, capsys, before, after):
    print(f"thresholds {before} before and {after} after trim")
    case = cases.Wake()
    case.vth_before, case.vth_after = before, after
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert figures["vth_before_trim_mv"] == pytest.approx(1e3 * before, abs=1e-3)
    assert figures["vth_after_trim_mv"] == pytest.approx(1e3 * after, abs=1e-3)
    assert figures["vth_after_trim_above_trip_mv"] == pytest.approx(1e3 * (after - case.trip), abs=1e-3)


def test_wake_refuses_unsettled_vmid(tmp_path, capsys):
    print("vmid still settling before the release")
    case = cases.Wake()
    case.vmid_tau = 4e-6
    figures, code, error = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 1
    assert "vmid still moves" in error
    assert set(figures) == {"phase_errors"}


@pytest.mark.parametrize("phase20, phase50", [(0.8, 21.7), (-0.8, 23.3), (0.4, 22.1), (-0.4, 22.9)])
def test_wake_tone_phase_either_side(tmp_path, capsys, phase20, phase50):
    print(f"tone peaks at {phase20} and {phase50} deg")
    case = cases.Wake()
    case.phase20_deg, case.phase50_deg = phase20, phase50
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert figures["tone_phase_20mv_deg"] == pytest.approx(abs(phase20), abs=0.02)
    assert figures["tone_phase_50mv_deg"] == pytest.approx(22.5 - abs(phase50 - 22.5), abs=0.02)


@pytest.mark.parametrize("phase20, phase50, which", [(1.5, 22.5, "20 mV"), (-1.5, 22.5, "20 mV"),
                                                     (0.0, 21.0, "50 mV"), (0.0, 24.0, "50 mV"),
                                                     (22.5, 0.0, "20 mV")])
def test_wake_refuses_a_tone_off_its_worst_phase(tmp_path, capsys, phase20, phase50, which):
    print(f"tone peaks at {phase20} and {phase50} deg")
    case = cases.Wake()
    case.phase20_deg, case.phase50_deg = phase20, phase50
    figures, code, error = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 1
    assert f"the {which} tone peaks" in error


def test_wake_refuses_a_record_cut_before_the_last_cycle(tmp_path, capsys):
    print("record ending inside the last 50 mV cycle")
    case = cases.Wake()
    folder = case.write(tmp_path, record_end=case.t_tone50 + 47.8 / cases.FC)
    _, code, error = run_post(capsys, "wake", folder)
    assert code == 1
    assert "before the latched decision" in error and "cycle 48 of the 50 mV tone" in error


def test_wake_refuses_too_few_counted_cycles(tmp_path, capsys):
    print("plan with 47 cycles of the 50 mV tone")
    case = cases.Wake()
    case.t_stop = case.t_tone50 + 47 / cases.FC + cases.TCLK / 2
    _, code, error = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 1
    assert "at least 8 to count" in error


def test_wake_refuses_a_record_cut_in_the_20mv_tone(tmp_path, capsys):
    print("record ending inside the 20 mV tone")
    case = cases.Wake()
    folder = case.write(tmp_path, record_end=case.t_end20 - 2 / cases.FC)
    _, code, error = run_post(capsys, "wake", folder)
    assert code == 1
    assert "(20 mV tone); the waveform is truncated" in error


def test_wake_refuses_plan_times_out_of_order(tmp_path, capsys):
    print("plan whose 20 mV tone ends after the record")
    case = cases.Wake()
    folder = case.write(tmp_path)
    plan = (folder / "plan.txt").read_text().splitlines()
    plan = [f"t_end20 {case.t_stop + 1e-6:.5E}" if line.startswith("t_end20") else line for line in plan]
    (folder / "plan.txt").write_text("\n".join(plan) + "\n")
    _, code, error = run_post(capsys, "wake", folder)
    assert code == 1
    assert "out of order" in error


def test_wake_refuses_trim_done_too_late(tmp_path, capsys):
    print("trim_done rising after the first tone")
    case = cases.Wake()
    case.t_done = case.t_tone20 - 3 * cases.TCLK
    _, code, error = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 1
    assert "too late" in error


@pytest.mark.parametrize("faults, expected", [
    ({"jumps": {60: 2}}, 1),
    ({"jumps": {60: 0}}, 1),
    ({"overrides": {60: [0, 4]}}, 1),
    ({"overrides": {60: []}}, 1),
    ({"jumps": {60: 2, 200: 0}}, 2),
])
def test_wake_prints_only_phase_errors(tmp_path, capsys, faults, expected):
    print(f"phase faults {faults}")
    case = cases.Wake()
    case.phase_faults = faults
    figures, code, _ = run_post(capsys, "wake", case.write(tmp_path))
    assert code == 0
    assert figures == {"phase_errors": expected}


def phase_lines(first, count, start_phase=0, **faults):
    stop = cases.edge(first + count)
    t = cases.T_CLOCK + cases.TCLK / 10 * np.arange(int(round((stop - cases.T_CLOCK) * 10 / cases.TCLK)) + 1)
    return t, cases.phases(t, first, first + count, cases.TCLK, start_phase, **faults), stop


PLAN = {"tclk": cases.TCLK, "t_clock": cases.T_CLOCK, "duty": cases.DUTY}


@pytest.mark.parametrize("jumps, overrides, expected", [
    ({}, {}, 0),
    ({20: 2}, {}, 1),                # skip
    ({20: 0}, {}, 1),                # repeat
    ({20: 7}, {}, 1),                # one back
    ({}, {20: [4, 5]}, 1),           # two high
    ({}, {20: [5]}, 2),              # a wrong phase for one period: out and back
    ({}, {20: []}, 1),               # none high
    ({20: 2, 21: 0}, {}, 2),
    ({30: 3}, {20: [4, 0]}, 2),
])
def test_phase_errors(jumps, overrides, expected):
    print(f"phase jumps {jumps}, overrides {overrides}")
    first = 12
    jumps = {first + period: step for period, step in jumps.items()}
    overrides = {first + period: lit for period, lit in overrides.items()}
    t, lines, stop = phase_lines(first, 60, jumps=jumps, overrides=overrides)
    errors, periods = clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(first - 0.3), stop)
    assert errors == expected
    assert periods == 60


@pytest.mark.parametrize("start_phase", [0, 3, 7])
def test_phase_reference_from_the_first_period(start_phase):
    print(f"order starting at ph{start_phase}")
    t, lines, stop = phase_lines(12, 40, start_phase)
    assert clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(11.7), stop) == (0, 40)


def test_phase_check_ignores_the_reset():
    print("all phases high while rst_n is low")
    t, lines, stop = phase_lines(30, 20)
    lines[:, t < cases.edge(29.9)] = cases.VDD
    assert clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(29.7), stop)[0] == 0
    assert clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(20.7), stop)[0] > 0


def test_phase_check_samples_the_high_part():
    print("a neighbour glitching high in the low part")
    t, lines, stop = phase_lines(12, 30)
    glitch = (t > cases.edge(20) + 0.6 * cases.TCLK) & (t < cases.edge(20) + 0.9 * cases.TCLK)
    lines[:, glitch] = cases.VDD
    assert clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(11.7), stop)[0] == 0


def test_phase_check_refuses_a_short_record():
    print("phase record ending early")
    t, lines, stop = phase_lines(12, 30)
    with pytest.raises(post.MeasurementError, match="truncated"):
        clock.phase_errors(t, lines, clock.Clock(PLAN), cases.edge(11.7), stop + 3 * cases.TCLK)


def test_decision_instants():
    print("decisions on the falling edges, sampled 2 ns before, read mid-way through the latch")
    timing = clock.Clock(PLAN)
    assert timing.decision(10) == pytest.approx(cases.T_CLOCK + 10.4 * cases.TCLK, abs=1e-12)
    assert timing.latched(10) == pytest.approx(cases.T_CLOCK + 10.9 * cases.TCLK, abs=1e-12)
    assert timing.sample(10) == pytest.approx(cases.T_CLOCK + 10.4 * cases.TCLK - 2e-9, abs=1e-12)
    start, stop = timing.decision(10), timing.decision(18)
    assert list(timing.decisions_between(start, stop)) == list(range(10, 18))
    assert list(timing.decisions_between(start + 1e-12, stop - 1e-12)) == list(range(10, 18))


def db(ratio):
    return 20 * np.log10(ratio)


GAIN_TOLERANCE = 2e-3
REJECTION_FIGURES = ["phase_errors", "gain_fc_db", "gain_side_db", "vin_fc_peak_mv", "vin_side_peak_mv",
                     "rejection_db"]


@pytest.mark.parametrize("centre, side, scale", [(0.020, 0.014, 0.95), (0.014, 0.020, 1.0)])
def test_rejection_known_answer(tmp_path, capsys, centre, side, scale):
    print(f"rejection with {centre} V at fc and {side} V at 1.25 fc, follower gain {scale}")
    run = cases.FilterRun(cases.FC, {1.0: centre, 1.25: side}, scale=scale)
    gains = run.gains()
    figures, code, _ = run_post(capsys, "rejection", run.write(tmp_path))
    assert code == 0
    assert list(figures) == REJECTION_FIGURES
    check(figures, {"phase_errors": 0, "gain_fc_db": db(gains[1.0]), "gain_side_db": db(gains[1.25]),
                    "vin_fc_peak_mv": 1e3 * centre, "vin_side_peak_mv": 1e3 * side,
                    "rejection_db": db(gains[1.0] / gains[1.25])},
          {"gain_fc_db": GAIN_TOLERANCE, "gain_side_db": GAIN_TOLERANCE, "rejection_db": GAIN_TOLERANCE,
           "vin_fc_peak_mv": 0.01, "vin_side_peak_mv": 0.01})


def test_rejection_follows_the_difference_equation(tmp_path, capsys):
    print("rejection against the path recursion's closed form")
    run = cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014})
    figures, code, _ = run_post(capsys, "rejection", run.write(tmp_path))
    assert code == 0
    side = tone.filter_gain(cases.K1, cases.K2, 1.25 * cases.FC, cases.FC)
    assert figures["gain_fc_db"] == pytest.approx(0.0, abs=0.1)
    assert figures["gain_side_db"] == pytest.approx(db(side), abs=0.1)
    assert figures["rejection_db"] == pytest.approx(-db(side), abs=0.1)


def test_filter_record_differs_between_decisions(tmp_path):
    print("synthetic record: the whole vout waveform against its decision samples")
    run = cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014})
    wave = wrdata.read(run.write(tmp_path) / "wave.txt", ["vin", "vmid", "vout"])
    gains = run.gains()
    for ratio, amplitude in run.tones.items():
        whole = tone.waveform_amplitude(wave["time"], wave["vout"], ratio * cases.FC, run.t_window, 8 * ratio)
        assert abs(db(whole / amplitude) - db(gains[ratio])) > 0.1


def test_rejection_window_from_the_plan(tmp_path, capsys):
    print("rejection over a 16-cycle window")
    run = cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014}, cycles=16)
    gains = run.gains()
    figures, code, _ = run_post(capsys, "rejection", run.write(tmp_path))
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(db(gains[1.0] / gains[1.25]), abs=GAIN_TOLERANCE)


def test_rejection_prints_only_phase_errors(tmp_path, capsys):
    print("rejection record with a skipped phase")
    run = cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014})
    figures, code, _ = run_post(capsys, "rejection", run.write(tmp_path, phase_faults={"jumps": {100: 2}}))
    assert code == 0
    assert figures == {"phase_errors": 1}


def gain_records(folder, bench, settle=40.0, cycles=8):
    """Every record of a gain bench, with the window settle cycles after the tone."""
    if bench == "rejection":
        cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014}, settle=settle, cycles=cycles).write(folder)
    elif bench == "centre_gain":
        for centre, suffix in ((90e3, "90"), (10e3, "10")):
            cases.FilterRun(centre, {1.0: 0.020, 0.75: 0.016}, settle=settle, cycles=cycles).write(folder, suffix)
    else:
        cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014}, settle=settle, cycles=2 * cycles).write(
            folder, phases=False)
        cases.FilterRun(cases.FC, {1.0: 0.020, 0.75: 0.016}, settle=settle, cycles=2 * cycles).write(
            folder, "_low", phases=False)
    return folder


@pytest.mark.parametrize("bench", ["rejection", "centre_gain", "path_array"])
@pytest.mark.parametrize("settle", [39.9, 20.0, 0.0])
def test_gain_window_opens_40_cycles_after_the_tone(tmp_path, capsys, bench, settle):
    print(f"{bench} window {settle} cycles after the tone starts")
    figures, code, error = run_post(capsys, bench, gain_records(tmp_path, bench, settle))
    assert code == 1
    assert "the tone needs 40 to settle" in error
    assert set(figures) <= {"phase_errors"}


@pytest.mark.parametrize("bench", ["rejection", "centre_gain", "path_array"])
def test_gain_window_allows_printed_digits(tmp_path, capsys, bench):
    print(f"{bench} window a ten-thousandth of a cycle short of 40 cycles")
    figures, code, _ = run_post(capsys, bench, gain_records(tmp_path, bench, 39.9999))
    assert code == 0
    assert figures["gain_fc_db" if bench != "centre_gain" else "gain_90k_db"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("bench, name", [("rejection", "plan.txt"), ("centre_gain", "plan10.txt"),
                                         ("path_array", "plan_low.txt")])
def test_gain_window_needs_the_tone_start(tmp_path, capsys, bench, name):
    print(f"{bench} plan {name} without t_tone")
    folder = gain_records(tmp_path, bench)
    lines = (folder / name).read_text().splitlines()
    (folder / name).write_text("".join(line + "\n" for line in lines if not line.startswith("t_tone")))
    figures, code, error = run_post(capsys, bench, folder)
    assert code == 1
    assert "has no 't_tone'" in error
    assert set(figures) <= {"phase_errors"}


@pytest.mark.parametrize("bench", ["rejection", "centre_gain", "path_array"])
def test_gain_window_of_whole_cycles_of_every_tone(tmp_path, capsys, bench):
    print(f"{bench} window of 6 cycles of fc")
    figures, code, error = run_post(capsys, bench, gain_records(tmp_path, bench, cycles=3))
    assert code == 1
    assert "not a whole multiple of 4" in error
    assert set(figures) <= {"phase_errors"}


@pytest.mark.parametrize("bench, name", [("rejection", "wave.txt"), ("centre_gain", "wave10.txt"),
                                         ("path_array", "wave_low.txt")])
@pytest.mark.parametrize("damage, message", [("cut", "truncated"), ("garble", "could not convert"),
                                             ("remove", "no such waveform file")])
def test_gain_benches_refuse_a_damaged_record(tmp_path, capsys, bench, name, damage, message):
    print(f"{bench} record {name}: {damage}")
    folder = gain_records(tmp_path, bench)
    lines = (folder / name).read_text().splitlines()
    if damage == "cut":
        lines = lines[:-len(lines) // 40]
    elif damage == "garble":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    else:
        lines = None
        (folder / name).unlink()
    if lines is not None:
        (folder / name).write_text("".join(line + "\n" for line in lines))
    figures, code, error = run_post(capsys, bench, folder)
    assert code == 1
    assert error.startswith("error: ") and message in error
    assert set(figures) <= {"phase_errors"}


@pytest.mark.parametrize("k2, k2_low", [(7 / 8, 0.85), (0.85, 7 / 8)])
def test_path_array_both_sides(tmp_path, capsys, k2, k2_low):
    print(f"path array with K2 {k2:.4f} in the 1.25 fc run and {k2_low:.4f} in the 0.75 fc run")
    upper = cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014}, k2=k2, cycles=16)
    lower = cases.FilterRun(cases.FC, {1.0: 0.018, 0.75: 0.022}, k2=k2_low, cycles=16)
    upper.write(tmp_path, phases=False)
    lower.write(tmp_path, "_low", phases=False)
    gains, gains_low = upper.gains(), lower.gains()
    figures, code, _ = run_post(capsys, "path_array", tmp_path)
    assert code == 0
    assert "phase_errors" not in figures
    rejection, rejection_low = db(gains[1.0] / gains[1.25]), db(gains_low[1.0] / gains_low[0.75])
    assert abs(rejection - rejection_low) > 0.5
    check(figures, {"gain_fc_db": db(gains[1.0]), "gain_side_db": db(gains[1.25]), "rejection_db": rejection,
                    "vin_fc_peak_mv": 20.0, "vin_side_peak_mv": 14.0, "gain_low_db": db(gains_low[0.75]),
                    "rejection_low_db": rejection_low, "side_difference_db": rejection - rejection_low},
          {"vin_fc_peak_mv": 0.01, "vin_side_peak_mv": 0.01, **dict.fromkeys(
              ["gain_fc_db", "gain_side_db", "rejection_db", "gain_low_db", "rejection_low_db",
               "side_difference_db"], GAIN_TOLERANCE)})


def test_path_array_needs_its_low_run(tmp_path, capsys):
    print("path array record without the 0.75 fc run")
    cases.FilterRun(cases.FC, {1.0: 0.020, 1.25: 0.014}, cycles=16).write(tmp_path, phases=False)
    figures, code, error = run_post(capsys, "path_array", tmp_path)
    assert code == 1
    assert "plan_low.txt: no bench plan" in error
    assert figures == {}


@pytest.mark.parametrize("scale90, scale10", [(0.96, 0.90), (0.90, 0.96)])
def test_centre_gain_spread_either_order(tmp_path, capsys, scale90, scale10):
    print(f"centre gains {scale90} and {scale10}, 17 mV at 90 kHz and 23 mV at 10 kHz")
    runs = {"90": cases.FilterRun(90e3, {1.0: 0.017, 0.75: 0.015}, scale=scale90),
            "10": cases.FilterRun(10e3, {1.0: 0.023, 0.75: 0.021}, scale=scale10)}
    for suffix, run in runs.items():
        run.write(tmp_path, suffix)
    gains = {suffix: run.gains()[1.0] for suffix, run in runs.items()}
    figures, code, _ = run_post(capsys, "centre_gain", tmp_path)
    assert code == 0
    assert list(figures)[0] == "phase_errors"
    check(figures, {"phase_errors": 0, "gain_90k_db": db(gains["90"]), "gain_10k_db": db(gains["10"]),
                    "vin_90k_peak_mv": 17.0, "vin_10k_peak_mv": 23.0,
                    "gain_spread_db": abs(db(gains["90"] / gains["10"]))},
          {"gain_90k_db": GAIN_TOLERANCE, "gain_10k_db": GAIN_TOLERANCE, "gain_spread_db": GAIN_TOLERANCE,
           "vin_90k_peak_mv": 0.01, "vin_10k_peak_mv": 0.01})
    assert figures["gain_spread_db"] == pytest.approx(abs(db(scale90 / scale10)), abs=0.1)


@pytest.mark.parametrize("k2_90, k2_10", [(7 / 8, 0.85), (0.85, 7 / 8)])
def test_centre_gain_rejection_low_either_order(tmp_path, capsys, k2_90, k2_10):
    print(f"K2 {k2_90:.4f} at 90 kHz and {k2_10:.4f} at 10 kHz")
    runs = {"90": cases.FilterRun(90e3, {1.0: 0.019, 0.75: 0.022}, k2=k2_90),
            "10": cases.FilterRun(10e3, {1.0: 0.021, 0.75: 0.018}, k2=k2_10)}
    rejections = {}
    for suffix, run in runs.items():
        run.write(tmp_path, suffix)
        gains = run.gains()
        rejections[suffix] = db(gains[1.0] / gains[0.75])
    figures, code, _ = run_post(capsys, "centre_gain", tmp_path)
    assert code == 0
    assert abs(rejections["90"] - rejections["10"]) > 0.5
    check(figures, {"rejection_low_90k_db": rejections["90"], "rejection_low_10k_db": rejections["10"],
                    "rejection_low_db": min(rejections.values())},
          dict.fromkeys(["rejection_low_90k_db", "rejection_low_10k_db", "rejection_low_db"], GAIN_TOLERANCE))


@pytest.mark.parametrize("suffix", ["90", "10"])
def test_centre_gain_checks_both_records(tmp_path, capsys, suffix):
    print(f"phase fault at {suffix} kHz")
    for centre, name in ((90e3, "90"), (10e3, "10")):
        faults = {"overrides": {200: [1, 2, 3]}} if name == suffix else None
        cases.FilterRun(centre, {1.0: 0.020, 0.75: 0.016}).write(tmp_path, name, phase_faults=faults)
    figures, code, _ = run_post(capsys, "centre_gain", tmp_path)
    assert code == 0
    assert figures == {"phase_errors": 1}


PATH_FIGURES = {"90": {"pedestal_mv": -0.21, "injection_mv": 0.76, "leak_pa": -4.99, "strobe_lead_ns": 2.2},
                "10": {"pedestal_mv": -2.98, "injection_mv": 0.69, "leak_pa": -4.93, "strobe_lead_ns": 3.0}}


def test_path_transient_figures_by_run(tmp_path, capsys):
    print("transient path records at 90 and 10 kHz")
    cases.path_transient_record(tmp_path, PATH_FIGURES)
    figures, code, _ = run_post(capsys, "path_transient", tmp_path)
    assert code == 0
    assert figures["phase_errors"] == 0
    for suffix, values in PATH_FIGURES.items():
        for name, value in values.items():
            quantity, unit = name.rsplit("_", 1)
            assert figures[f"{quantity}_{suffix}k_{unit}"] == pytest.approx(value, abs=1e-6)
    assert len(figures) == 9


@pytest.mark.parametrize("suffix", ["90", "10"])
def test_path_transient_prints_only_phase_errors(tmp_path, capsys, suffix):
    print(f"transient path record with a repeated phase at {suffix} kHz")
    cases.path_transient_record(tmp_path, PATH_FIGURES, faults={suffix: {"jumps": {100: 0}}})
    figures, code, _ = run_post(capsys, "path_transient", tmp_path)
    assert code == 0
    assert figures == {"phase_errors": 1}


def test_path_transient_refuses_a_missing_figure(tmp_path, capsys):
    print("transient path record without its leakage at 10 kHz")
    cases.path_transient_record(tmp_path, PATH_FIGURES)
    lines = (tmp_path / "figures10.txt").read_text().splitlines()
    (tmp_path / "figures10.txt").write_text("".join(line + "\n" for line in lines if not line.startswith("leak")))
    figures, code, error = run_post(capsys, "path_transient", tmp_path)
    assert code == 1
    assert "has no 'leak_pa'" in error
    assert figures == {}


@pytest.mark.parametrize("idle, start", [(13.1, 40.0), (40.0, 13.1)])
def test_supply_from_t_measure(tmp_path, capsys, idle, start):
    print(f"supply {idle} uA from t_measure, {start} uA before it")
    cases.supply_record(tmp_path, idle_ua=idle, start_ua=start)
    figures, code, _ = run_post(capsys, "supply", tmp_path)
    assert code == 0
    assert list(figures) == ["phase_errors", "idd_ua"]
    assert figures["idd_ua"] == pytest.approx(idle + 2.0, abs=1e-3)


def test_supply_needs_a_carrier_cycle_after_t_measure(tmp_path, capsys):
    print("supply record ending four periods after t_measure")
    cases.supply_record(tmp_path, periods_after=4.5)
    _, code, error = run_post(capsys, "supply", tmp_path)
    assert code == 1
    assert "whole clock periods follow t_measure" in error


def test_supply_refuses_t_measure_before_the_release(tmp_path, capsys):
    print("supply plan measuring before rst_n is released")
    cases.supply_record(tmp_path, measure_period=8)
    _, code, error = run_post(capsys, "supply", tmp_path)
    assert code == 1
    assert "out of order" in error


def test_supply_prints_only_phase_errors(tmp_path, capsys):
    print("supply record with two phases high")
    cases.supply_record(tmp_path)
    cases.write_phases(tmp_path, cases.edge(46.5), 10, faults={"jumps": {25: 0}})
    figures, code, _ = run_post(capsys, "supply", tmp_path)
    assert code == 0
    assert figures == {"phase_errors": 1}


@pytest.mark.parametrize("text, message", [
    ("fc 9.00000E+04\ntclk\n", "cannot read 'tclk'"),
    ("fc 9.00000E+04\ntclk 1.3e-6us\n", "cannot read"),
    ("fc 9.00000E+04\nfc 1.0E+04\n", "given twice"),
    ("fc nan\n", "not a number"),
    ("fc 9.00000E+04\n", "has no 'tclk'"),
])
@pytest.mark.parametrize("bench", ["wake", "rejection", "centre_gain", "supply", "path_array",
                                   "path_transient"])
def test_bad_plans_fail_with_a_message(tmp_path, capsys, bench, text, message):
    print(f"{bench} plan '{text.strip()}'")
    for name in ("plan.txt", "plan90.txt", "plan10.txt", "plan_low.txt"):
        (tmp_path / name).write_text(text)
    for name in ("figures90.txt", "figures10.txt"):
        (tmp_path / name).write_text("".join(f"{figure} 1.0\n" for figure in PATH_FIGURES["90"]))
    figures, code, error = run_post(capsys, bench, tmp_path)
    assert code == 1
    assert error.startswith("error: ") and "Traceback" not in error
    assert message in error
    assert figures == {}


def test_missing_plan_fails_with_a_message(tmp_path, capsys):
    print("no plan")
    _, code, error = run_post(capsys, "wake", tmp_path)
    assert code == 1
    assert "no bench plan" in error
