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

# Path recursion
K1, K2 = 1 / 8, 7 / 8

# Tones build up at vin like a tuned coil's, with this time constant in carrier cycles
TONE_TAU = 3.0

# While the read switch is open, vout follows a share of vin and carries the strobe's kick.
COUPLING = 0.12
OUT_KICK = -0.0045

# The comparator kicks vth between decisions.
VTH_KICK = 0.0008

# Points of the wake record per clock period, with the decision on one of them
WAKE_POINTS = 40


def printed(text):
    """Figures printed as 'name = value' lines, as a dictionary."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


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


def envelope(t, start, fc):
    """Build-up of a tone from start."""
    return np.where(t >= start, -np.expm1(-np.maximum(t - start, 0.0) * fc / TONE_TAU), 0.0)


def eight_paths(samples, k2=K2):
    """Follower output at each decision: C2 of the path read, last shared with the sample eight decisions before."""
    state = np.zeros(samples.size)
    for n, sample in enumerate(samples):
        state[n] = (1 - k2) * sample + k2 * (state[n - 8] if n >= 8 else 0.0)
    return np.concatenate((np.zeros(8), state[:-8]))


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
    cycles20 = 40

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
        self.lag_deg = 4.0
        self.amplitude20 = 0.020
        self.amplitude50 = 0.050
        self.gain = 0.95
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
            "out_20mv_peak_mv": 1e3 * self.gain * self.amplitude20,
            "out_50mv_peak_mv": 1e3 * self.gain * self.amplitude50,
            "tone_phase_20mv_deg": abs(self.phase20_deg),
            "tone_phase_50mv_deg": 22.5 - abs(self.phase50_deg - 22.5),
        }

    def write(self, folder, record_end=None):
        record_end = self.t_stop if record_end is None else record_end
        index = np.arange(int(np.floor((record_end - T_CLOCK) * WAKE_POINTS / TCLK)) + 1)
        t = T_CLOCK + TCLK / WAKE_POINTS * index
        period = index // WAKE_POINTS
        read = index % WAKE_POINTS <= round(DUTY * WAKE_POINTS)

        # vmid settling from the ramp
        vmid = 0.9 - 0.05 * np.exp(-(t - T_CLOCK) / self.vmid_tau)

        # Add the comparator's kick to the threshold between decisions
        level = np.where(t < self.t_reset, self.vth_before, np.where(t < self.t_done, self.vth_trim, self.vth_after))
        vth = vmid + level + np.where(read, 0.0, VTH_KICK)

        # Place the tones at vin, and at the decisions against them and lagging vin
        vin = vmid.copy()
        held = np.zeros(t.size)
        decisions = decision(period)
        for start, stop, amplitude, phase in ((self.t_tone20, self.t_end20, self.amplitude20, self.phase20_deg),
                                              (self.t_tone50, np.inf, self.amplitude50, self.phase50_deg)):
            peak = decision(0) + phase / 45.0 * TCLK
            on = (t >= start) & (t < stop)
            vin[on] += amplitude * envelope(t[on], start, FC) * np.cos(
                2 * np.pi * FC * (t[on] - peak + self.lag_deg / 45.0 * TCLK))
            on = (decisions >= start) & (decisions < stop)
            held[on] += self.gain * amplitude * envelope(decisions[on], start, FC) * np.cos(
                2 * np.pi * FC * (decisions[on] - peak))

        # Hold the trip point, one offset per path with nothing at fc, and the tone while a path is read.
        # Follow a share of vin and take the kick while the read switch is open.
        paths = 0.0005 * np.array([1, -1, 2, -2, 1, -1, 2, -2])
        held += np.where(decisions > self.t_reset, self.trip + paths[period % 8], 0.0)
        vout = vmid + held + np.where(read, 0.0, OUT_KICK + COUPLING * (vin - vmid))

        done = np.where(t >= self.t_done, VDD, 0.0)
        write_columns(folder / "wave.txt", t, [vin, vmid, latched(t, self.fired), vth, vout, done])
        write_phases(folder, self.t_stop, self.reset_periods, faults=self.phase_faults)
        write_plan(folder / "plan.txt", {
            "fc": FC, "vdd": VDD, "tclk": TCLK, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": self.t_reset,
            "t_tone20": self.t_tone20, "t_end20": self.t_end20, "t_tone50": self.t_tone50, "t_stop": self.t_stop})
        return folder


class FilterRun:
    """A rejection, centre-gain or array record: tones that build up at vin from t_tone, and vout
    from the eight-path recursion at the decisions.

    tones maps each frequency, as a ratio to fc, to its amplitude at vin, and scale is the follower's gain.
    """

    reset_periods = 7

    def __init__(self, fc, tones, k2=K2, scale=1.0, settle=40.0, cycles=8):
        self.fc, self.tones, self.scale = fc, tones, scale
        self.tclk = 1 / (8 * fc)
        self.t_reset = edge(self.reset_periods + 0.7, self.tclk)
        self.t_tone = self.t_reset
        self.t_window = self.t_tone + settle / fc
        self.t_stop = self.t_window + cycles / fc
        self.periods = np.arange(int(np.ceil((self.t_stop - T_CLOCK) / self.tclk)) + 1)
        self.outputs = scale * eight_paths(self.vin(decision(self.periods, self.tclk)), k2)

    def vin(self, t):
        """Tones at vin, against vmid."""
        total = np.zeros(np.size(t))
        for ratio, amplitude in self.tones.items():
            total += amplitude * np.cos(2 * np.pi * ratio * self.fc * (t - self.t_tone) + ratio)
        return total * envelope(t, self.t_tone, self.fc)

    def gains(self):
        """Gain at each tone from the recursion's own samples over the window's decisions."""
        times = decision(self.periods, self.tclk)
        window = self.outputs[(times >= self.t_window) & (times < self.t_stop)]
        steps = np.arange(window.size)
        return {ratio: abs(2 * np.mean(window * np.exp(-2j * np.pi * ratio * steps / 8))) / amplitude
                for ratio, amplitude in self.tones.items()}

    def write(self, folder, suffix="", phases=True, phase_faults=None):
        """Wave and plan files, and the phase record unless phases is False (the array alone)."""
        tclk = self.tclk

        # Take random points, and every edge and decision with a point 1 ns after it
        rng = np.random.default_rng(3)
        marks = np.add.outer(edge(self.periods, tclk), [0.0, 1e-9, DUTY * tclk, DUTY * tclk + 1e-9]).ravel()
        t = np.unique(np.concatenate((
            [0.0, self.t_stop], rng.uniform(T_CLOCK, self.t_stop, 100 * self.periods.size),
            marks[marks < self.t_stop])))

        # Hold the path read until the decision, then follow vin and the kick
        period = np.floor((t - T_CLOCK) / tclk + 1e-9).astype(int)
        read = t - edge(period, tclk) <= DUTY * tclk + 1e-12
        held = np.where(period >= 0, self.outputs[np.clip(period, 0, None)], 0.0)
        sampled = self.vin(decision(np.clip(period, 0, None), tclk))
        vin = self.vin(t)
        vout = held + np.where(read, 0.0, OUT_KICK + self.scale * COUPLING * (vin - sampled))

        vmid = 0.9
        write_columns(folder / f"wave{suffix}.txt", t, [vmid + vin, np.full(t.size, vmid), vmid + 0.003 + vout])
        plan = {"fc": self.fc, "tclk": tclk, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": self.t_reset,
                "t_tone": self.t_tone, "t_window": self.t_window, "t_stop": self.t_stop}
        if phases:
            write_phases(folder, self.t_stop, self.reset_periods, tclk, suffix, faults=phase_faults)
        else:
            del plan["t_reset"]
        write_plan(folder / f"plan{suffix}.txt", plan)
        return folder


def supply_record(folder, idle_ua=13.1, spike_ua=2.0, start_ua=40.0, measure_period=30, periods_after=16.5,
                  reset_periods=10):
    """Supply bench record: a steady draw and a clock ripple, with another draw before t_measure."""
    t_reset = edge(reset_periods + 0.7)
    t_measure = edge(measure_period) + 10e-9
    t_stop = edge(measure_period + periods_after)
    t = np.linspace(T_CLOCK, t_stop, int((t_stop - T_CLOCK) / TCLK) * 200 + 1)

    # A clock ripple that averages to spike_ua over whole periods only
    spike = spike_ua * (1 + 3 * np.cos(2 * np.pi * (t - T_CLOCK) / TCLK))
    draw = np.where(t < t_measure, start_ua, idle_ua) + spike
    write_columns(folder / "wave.txt", t, [-1e-6 * draw])
    write_phases(folder, t_stop, reset_periods)
    write_plan(folder / "plan.txt", {
        "fc": FC, "vdd": VDD, "tclk": TCLK, "duty": DUTY, "t_clock": T_CLOCK, "t_reset": t_reset,
        "t_measure": t_measure, "t_stop": t_stop})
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
