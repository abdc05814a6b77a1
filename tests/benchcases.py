"""Synthetic bench folders with known answers"""
import numpy as np

FC = 90e3
TCLK = 1 / (8 * FC)
DUTY = 0.4
T_CLOCK = 20e-6
VDD = 1.8

# Latch and phase edges after the clock edge that starts them
LATCH_DELAY = 30e-9
EDGE = 5e-9


def edge(n, tclk=TCLK):
    return T_CLOCK + n * tclk


def decision(n, tclk=TCLK):
    return edge(n, tclk) + DUTY * tclk


def write_columns(path, t, columns):
    """A wrdata file: time and value for every column."""
    table = np.empty((t.size, 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = t
        table[:, 2 * index + 1] = column
    np.savetxt(path, table, fmt="% .9e")


def write_plan(path, values):
    """Six significant digits, as ngspice echoes them."""
    path.write_text("".join(f"{name} {value:.5E}\n" for name, value in values.items()))


def phases(t, first, stop_period, tclk=TCLK, start_phase=0, jumps=None, overrides=None):
    """Eight phase lines, all high until the release and then one a period.

    jumps maps a period to the counter's step into it (2 skips a phase, 0 repeats one);
    overrides maps a period to the phases that are high in it alone.
    """
    jumps, overrides = jumps or {}, overrides or {}
    lines = np.zeros((8, t.size))
    lines[:, t < edge(first, tclk)] = VDD
    phase = start_phase
    for n in range(first, stop_period + 1):
        if n > first:
            phase = (phase + jumps.get(n, 1)) % 8
        inside = (t >= edge(n, tclk) + EDGE) & (t <= edge(n, tclk) + DUTY * tclk - EDGE)
        for k in overrides.get(n, [phase]):
            lines[k, inside] = VDD
    return lines


def write_phases(folder, stop, reset_period, tclk=TCLK, suffix="", start_phase=3, faults=None):
    """The phase record of a bench; faults holds the jumps and overrides of phases()."""
    t = T_CLOCK + tclk / 10 * np.arange(int(np.floor((stop - T_CLOCK) * 10 / tclk)) + 1)
    write_columns(folder / f"phases{suffix}.txt", t,
                  phases(t, reset_period + 1, int((stop - T_CLOCK) / tclk), tclk, start_phase, **(faults or {})))


def latched(t, fired):
    """Comparator output that takes decision n a latch delay after its falling edge and holds it."""
    index = np.floor((t - decision(0) - LATCH_DELAY) / TCLK).astype(int)
    valid = (index >= 0) & (index < fired.size)
    out = np.zeros(t.size)
    out[valid] = VDD * fired[index[valid]]
    return out


class Wake:
    """A wake record: reset, trim, quiet window, 20 mV tone, 50 mV tone."""

    reset_periods = 10
    trim_periods = 30
    cycles20 = 12

    def __init__(self, cycles50=48):
        self.cycles50 = cycles50
        self.done_period = self.reset_periods + self.trim_periods
        self.t_reset = edge(self.reset_periods + 0.7)
        self.t_done = edge(self.done_period) + 10e-9
        self.t_tone20 = decision(self.done_period + 9)
        self.t_end20 = self.t_tone20 + self.cycles20 / FC
        self.t_tone50 = self.t_end20 + TCLK / 2
        self.t_stop = self.t_tone50 + self.cycles50 / FC + TCLK / 2
        self.last_quiet = self.done_period + 8
        self.first20 = self.done_period + 9
        self.last20 = self.first20 + 8 * self.cycles20
        self.vth_before = 0.0320
        self.vth_trim = 0.0600
        self.vth_after = 0.0285
        self.trip = -0.0021
        self.vmid_tau = 0.2e-6
        self.phase20_deg = 0.0
        self.phase50_deg = 22.5
        self.amplitude20 = 0.020
        self.amplitude50 = 0.050
        self.phase_faults = None
        total = int(np.ceil((self.t_stop - T_CLOCK) / TCLK)) + 2
        self.fired = np.zeros(total, dtype=bool)

        # Fires during the trim and on the last quiet decision
        self.fired[[self.reset_periods + 5, self.last_quiet]] = True

        # Fires on the first, a middle and the last decision of the 20 mV tone
        self.fired[[self.first20, self.first20 + 45, self.last20]] = True

        # One fire in every 50 mV cycle but the missed ones, one of them at its cycle's end
        self.missed = [39, 40, 45, 47]
        for cycle in range(self.cycles50):
            if cycle not in self.missed:
                self.fired[self.cycle_start(cycle) + (7 if cycle == 41 else 2)] = True

    def cycle_start(self, cycle):
        return self.last20 + 1 + 8 * cycle

    def answers(self):
        return {
            "phase_errors": 0,
            "vth_before_trim_mv": 1e3 * self.vth_before,
            "vth_after_trim_mv": 1e3 * self.vth_after,
            "trip_point_mv": 1e3 * self.trip,
            "vth_before_trim_above_trip_mv": 1e3 * (self.vth_before - self.trip),
            "vth_after_trim_above_trip_mv": 1e3 * (self.vth_after - self.trip),
            "false_wakes": 2,
            "fires_20mv": 3,
            "missed_cycles_50mv": 3,
            "vin_20mv_peak_mv": 1e3 * self.amplitude20,
            "vin_50mv_peak_mv": 1e3 * self.amplitude50,
            "tone_phase_20mv_deg": abs(self.phase20_deg),
            "tone_phase_50mv_deg": 22.5 - abs(self.phase50_deg - 22.5),
        }

    def write(self, folder, record_end=None):
        record_end = self.t_stop if record_end is None else record_end
        t = T_CLOCK + TCLK / 40 * np.arange(int(np.floor((record_end - T_CLOCK) * 40 / TCLK)) + 1)
        period = np.floor((t - T_CLOCK) / TCLK)

        # vmid settling from the ramp
        vmid = 0.9 - 0.05 * np.exp(-(t - T_CLOCK) / self.vmid_tau)

        # Threshold with a clock ripple that averages out over whole periods
        ripple = 0.002 * np.sin(2 * np.pi * (t - T_CLOCK) / TCLK)
        level = np.where(t < self.t_reset, self.vth_before, np.where(t < self.t_done, self.vth_trim, self.vth_after))
        vth = vmid + level + ripple

        # Follower output: the trip point and one offset per path that sums to zero
        paths = 0.0005 * np.array([1, -1, 2, -2, 1, -1, 3, -3])
        vout = vmid + np.where(t > self.t_reset, self.trip + paths[period.astype(int) % 8], 0.0)

        # Tones at vin, each peak placed against the decisions
        vin = vmid.copy()
        for start, stop, amplitude, phase in ((self.t_tone20, self.t_end20, self.amplitude20, self.phase20_deg),
                                              (self.t_tone50, np.inf, self.amplitude50, self.phase50_deg)):
            on = (t >= start) & (t < stop)
            peak = decision(0) + phase / 45.0 * TCLK
            vin[on] += amplitude * np.cos(2 * np.pi * FC * (t[on] - peak))

        done = np.where(t >= self.t_done, VDD, 0.0)
        write_columns(folder / "wave.txt", t, [vin, vmid, latched(t, self.fired), vth, vout, done])
        write_phases(folder, self.t_stop, self.reset_periods, faults=self.phase_faults)
        write_plan(folder / "plan.txt", {
            "fc": FC, "vdd": VDD, "tclk": TCLK, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": self.t_reset,
            "t_tone20": self.t_tone20, "t_end20": self.t_end20, "t_tone50": self.t_tone50, "t_stop": self.t_stop})
        return folder


def filter_record(folder, fc, gains, suffix="", side=True, phase_faults=None, cycles=8):
    """Core bench record: tones at fc and 1.25 fc through known gains, and its phases."""
    reset_periods = 7
    tclk = 1 / (8 * fc)
    t_reset = edge(reset_periods + 0.7, tclk)
    t_window = t_reset + 40 / fc
    t_stop = t_window + cycles / fc
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(T_CLOCK, t_stop, 60000))
    t[0], t[-1] = 0.0, t_stop
    vmid = 0.9
    vin = 0.020 * np.cos(2 * np.pi * fc * t + 0.4)
    vout = gains[0] * 0.020 * np.cos(2 * np.pi * fc * t + 0.1)
    if side:
        vin += 0.020 * np.sin(2 * np.pi * 1.25 * fc * t)
        vout += gains[1] * 0.020 * np.sin(2 * np.pi * 1.25 * fc * t - 1.0)
    write_columns(folder / f"wave{suffix}.txt", t, [vmid + vin, np.full(t.size, vmid), vmid + 0.003 + vout])
    write_plan(folder / f"plan{suffix}.txt", {
        "fc": fc, "tclk": tclk, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": t_reset,
        "t_window": t_window, "t_stop": t_stop})
    write_phases(folder, t_stop, reset_periods, tclk, suffix, faults=phase_faults)
    return folder


def supply_record(folder, idle_ua=13.1, spike_ua=2.0, trim_ua=40.0, done_period=30, periods_after=9.5,
                  reset_periods=10):
    """Supply bench record: a steady draw and a clock ripple, with more current during the trim."""
    t_reset = edge(reset_periods + 0.7)
    t_done = edge(done_period) + 10e-9
    t_stop = edge(done_period + periods_after)
    t = np.linspace(T_CLOCK, t_stop, int((t_stop - T_CLOCK) / TCLK) * 200 + 1)

    # A clock ripple that averages to spike_ua over whole periods only
    spike = spike_ua * (1 + 3 * np.cos(2 * np.pi * (t - T_CLOCK) / TCLK))
    draw = np.where(t < t_done, trim_ua, idle_ua) + spike
    done = np.where(t >= t_done, VDD, 0.0)
    write_columns(folder / "wave.txt", t, [-1e-6 * draw, done])
    write_phases(folder, t_stop, reset_periods)
    write_plan(folder / "plan.txt", {
        "fc": FC, "vdd": VDD, "tclk": TCLK, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": t_reset, "t_stop": t_stop})
    return folder


def path_transient_record(folder, figures, faults=None):
    """Plans, phases and figure files of both runs; figures maps 90 and 10 to name and value."""
    for suffix, centre in (("90", 90e3), ("10", 10e3)):
        tclk = 1 / (8 * centre)
        reset = T_CLOCK + 60.5 * tclk
        stop = reset + 24 * 8 * tclk
        write_plan(folder / f"plan{suffix}.txt", {"fc": centre, "tclk": tclk, "duty": DUTY, "t_clock": T_CLOCK,
                                                   "t_reset": reset, "t_stop": stop})
        write_plan(folder / f"figures{suffix}.txt", figures[suffix])
        write_phases(folder, stop, 60, tclk, suffix, faults=(faults or {}).get(suffix))
