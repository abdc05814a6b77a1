"""Clock periods, decisions and phase order"""
import numpy as np

from .tone import MeasurementError

PHASES = 8

# The reset source rises over 100 ns (spice/ow_bench.spice).
RELEASE_RISE = 100e-9

# Allow a thousandth of a period for times printed to a few digits.
SLACK = 1e-3

# Sample vout this long before each decision, while the read switch is still closed
# and ahead of the strobe's kick.
SAMPLE_LEAD = 2e-9


class Clock:
    """Rising edges, phases and comparator decisions of clk_in from a bench plan."""

    def __init__(self, plan):
        self.tclk = plan["tclk"]
        self.t_clock = plan["t_clock"]
        self.duty = plan["duty"]
        if not self.tclk > 0:
            raise MeasurementError(f"clock period {self.tclk:g} s is not positive")
        if not 0 < self.duty < 1:
            raise MeasurementError(f"clock duty {self.duty:g} lies outside 0 to 1")

    def edge(self, n):
        """Rising edge that starts clock period n."""
        return self.t_clock + np.asarray(n) * self.tclk

    def mid_high(self, n):
        return self.edge(n) + 0.5 * self.duty * self.tclk

    def decision(self, n):
        """Falling edge of period n, where the comparator decides and the paths sample vin."""
        return self.edge(n) + self.duty * self.tclk

    def sample(self, n):
        """Just before the decision of period n, where vout and vth are read as the comparator sees them."""
        return self.decision(n) - SAMPLE_LEAD

    def latched(self, n):
        """Mid-way through the decision of period n, which the latch holds for one period."""
        return self.decision(n) + 0.5 * self.tclk

    def first_edge(self, t):
        """First period that starts at or after t."""
        return int(np.ceil((t - self.t_clock) / self.tclk - SLACK))

    def last_edge(self, t):
        """Last period that starts at or before t."""
        return int(np.floor((t - self.t_clock) / self.tclk + SLACK))

    def decisions_between(self, start, stop):
        """Periods whose decision lies in [start, stop)."""
        first = int(np.ceil((start - self.t_clock) / self.tclk - self.duty - SLACK))
        end = int(np.ceil((stop - self.t_clock) / self.tclk - self.duty - SLACK))
        return np.arange(first, max(first, end))


def phase_errors(t, phases, clock, release, stop):
    """Periods after the release whose one high phase, at mid-high, does not follow the previous period's."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape != (PHASES, t.size):
        raise MeasurementError(f"expected {PHASES} phase columns of {t.size} points, got {phases.shape}")
    if t[-1] < stop - clock.tclk:
        raise MeasurementError(
            f"the phase record ends at {t[-1]:.6g} s, before the bench's end at {stop:.6g} s; "
            "it is truncated")

    # Sample every period from the release to the end of the record
    first = clock.first_edge(release + RELEASE_RISE)
    last = clock.last_edge(min(stop, t[-1]) - 0.5 * clock.duty * clock.tclk)
    if last < first + 1:
        raise MeasurementError("fewer than two clock periods after the release of rst_n")
    if clock.mid_high(first) < t[0]:
        raise MeasurementError(f"the phase record starts at {t[0]:.6g} s, after the release of rst_n")
    periods = np.arange(first, last + 1)
    times = clock.mid_high(periods)
    level = 0.5 * np.max(phases)
    high = np.array([np.interp(times, t, phase) > level for phase in phases])

    # Follow the order, one step per period
    errors = 0
    expected = None
    for column in high.T:
        lit = np.flatnonzero(column)
        if lit.size == 1 and expected in (None, lit[0]):
            expected = (lit[0] + 1) % PHASES
            continue
        errors += 1
        if lit.size == 1:
            expected = (lit[0] + 1) % PHASES
        elif expected is not None:
            expected = (expected + 1) % PHASES
    return errors, periods.size
