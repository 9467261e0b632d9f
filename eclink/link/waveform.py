# Edge waveforms

import math
from dataclasses import dataclass

from ..errors import EclinkError

EDGES = ("rise", "fall")

# Progress levels kept of a traced edge: close at both rails, even in between
LEVELS = (
    (0.0, 0.005, 0.01, 0.02, 0.03, 0.05)
    + tuple(round(0.075 + 0.025 * step, 3) for step in range(35))
    + (0.95, 0.97, 0.98, 0.99, 0.995, 0.999)
)

# A trace must reach this progress before it is an edge
END_PROGRESS = 0.999


class WaveformError(EclinkError):
    pass


@dataclass(frozen=True)
class Waveform:
    """One edge as progress from its start rail (0) to its end rail (1) against time in ns.

    A rising edge is at progress × vdd, a falling one at (1 - progress) × vdd.
    """

    edge: str
    times: tuple
    progress: tuple

    def __post_init__(self):
        if self.edge not in EDGES:
            raise WaveformError(f"edge {self.edge!r} is neither rise nor fall")
        if len(self.times) != len(self.progress) or len(self.times) < 2:
            raise WaveformError("a waveform needs at least two points of time and progress")
        if not all(math.isfinite(value) for value in self.times + self.progress):
            raise WaveformError("a waveform holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise WaveformError("waveform times do not increase")
        if any(later < earlier for earlier, later in zip(self.progress, self.progress[1:])):
            raise WaveformError("waveform progress falls back")
        if self.progress[0] != 0.0 or self.progress[-1] != 1.0:
            raise WaveformError("a waveform must run from its start rail to its end rail")

    @classmethod
    def ramp(cls, edge, duration_ns):
        """Straight ramp from rail to rail."""
        if not duration_ns > 0:
            raise WaveformError(f"ramp of {duration_ns!r} ns is not positive")
        return cls(edge, (0.0, float(duration_ns)), (0.0, 1.0))

    @classmethod
    def from_trace(cls, edge, times_s, volts, vdd, levels=LEVELS):
        """Edge of a traced node, kept at the progress levels.

        The time of a level is its first crossing. Points before the node
        leaves its start rail are dropped, and time 0 is the crossing of
        the first level above 0. A trace that stops short of END_PROGRESS
        is an error, because the tail would be made up.
        """
        if edge not in EDGES:
            raise WaveformError(f"edge {edge!r} is neither rise nor fall")
        if len(times_s) != len(volts) or len(times_s) < 2 or not vdd > 0:
            raise WaveformError("a trace needs matching times and voltages and a positive supply")
        if not all(math.isfinite(value) for value in [*times_s, *volts]):
            raise WaveformError("the trace holds a time or voltage that is not finite")
        if any(later <= earlier for earlier, later in zip(times_s, times_s[1:])):
            raise WaveformError("trace times do not increase")
        shares = [value / vdd if edge == "rise" else 1.0 - value / vdd for value in volts]
        if max(shares) < END_PROGRESS:
            raise WaveformError(f"the traced {edge} reaches {100 * max(shares):.2f}% of the swing, not {100 * END_PROGRESS:g}%")

        # Find the first crossing of each level after the start
        inner = [level for level in levels if 0.0 < level < 1.0]
        found = []
        position = 0
        for level in inner:
            while shares[position + 1] < level:
                position += 1
            before, after = shares[position], shares[position + 1]
            share = 0.0 if after == before else (level - before) / (after - before)
            found.append(times_s[position] + share * (times_s[position + 1] - times_s[position]))

        # Start one level spacing before the first level and end one spacing after the last
        first_gap = found[1] - found[0]
        last_gap = found[-1] - found[-2]
        start = found[0] - first_gap * inner[0] / (inner[1] - inner[0])
        end = found[-1] + last_gap * (1.0 - inner[-1]) / (inner[-1] - inner[-2])
        times = [start] + found + [end]
        progress = [0.0] + inner + [1.0]
        kept_times, kept_progress = [], []
        for time, level in zip(times, progress):
            if kept_times and time <= kept_times[-1]:
                continue
            kept_times.append(time)
            kept_progress.append(level)
        kept_progress[-1] = 1.0
        return cls(edge, tuple((time - start) * 1e9 for time in kept_times), tuple(kept_progress))

    @property
    def duration_ns(self):
        return self.times[-1] - self.times[0]

    def time_at(self, share):
        """Time in ns at which the edge first reaches share of its swing."""
        if not 0.0 <= share <= 1.0:
            raise WaveformError(f"share {share!r} is outside the swing")
        for index in range(len(self.times) - 1):
            low, high = self.progress[index], self.progress[index + 1]
            if low <= share <= high and high > low:
                return self.times[index] + (share - low) / (high - low) * (self.times[index + 1] - self.times[index])
        return self.times[0] if share <= self.progress[0] else self.times[-1]

    def crossing_ns(self, thresholds):
        """Time in ns at the input threshold of the edge."""
        level = thresholds.input_level(1.0, self.edge)
        return self.time_at(level if self.edge == "rise" else 1.0 - level)

    def slew_ns(self, thresholds):
        """Time between the slew thresholds, divided by the derate, as a table value in ns."""
        lower, upper = thresholds.levels(1.0, self.edge)
        first, second = (lower, upper) if self.edge == "rise" else (1.0 - upper, 1.0 - lower)
        return (self.time_at(second) - self.time_at(first)) / thresholds.slew_derate_from_library

    def volts(self, vdd):
        return [vdd * share if self.edge == "rise" else vdd * (1.0 - share) for share in self.progress]

    def points(self, vdd, start_ns):
        """PWL time and voltage pairs in seconds, at the start rail until start_ns."""
        levels = self.volts(vdd)
        pairs = [(0.0, levels[0])] + [(start_ns + time, level) for time, level in zip(self.times, levels)]
        return " ".join(f"{time * 1e-9:.9g} {level:.9g}" for time, level in pairs)


def pair_points(rise, fall, vdd, first_ns, second_ns):
    """PWL pairs in seconds of a rising edge at first_ns, then a falling one at second_ns."""
    if rise.edge != "rise" or fall.edge != "fall":
        raise WaveformError("a pair of edges needs a rising waveform, then a falling one")
    if first_ns + rise.duration_ns >= second_ns:
        raise WaveformError(f"the rising edge lasts past the falling one at {second_ns:g} ns")
    pairs = [(0.0, 0.0)]
    for waveform, start in ((rise, first_ns), (fall, second_ns)):
        pairs += [(start + time, level) for time, level in zip(waveform.times, waveform.volts(vdd))]
    return " ".join(f"{time * 1e-9:.9g} {level:.9g}" for time, level in pairs)
