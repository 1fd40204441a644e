import math
from dataclasses import dataclass
from pathlib import Path

# half the differential peak-to-peak that a judged output period must reach: 80% of the least static
# swing of the specification, and the least static swing itself for the datasheet
FULL_AT_SPEED = 0.324
LEAST_STATIC = 0.405

# an output period counts as two input periods within this share
PERIOD_TOLERANCE = 0.05


class DividerError(ValueError):
    pass


@dataclass(frozen=True)
class Judged:
    periods: int
    divides: bool
    # least half differential peak-to-peak over the judged output periods
    least_half_v: float

    def passes(self, level=FULL_AT_SPEED):
        return self.divides and self.least_half_v >= level


@dataclass(frozen=True)
class Waveform:
    times: list
    # S - S_N, and CK - CK_N and the supply current of the divider where the bench writes them
    outputs: list
    clock: list | None = None
    current: list | None = None
    # S and S_N themselves
    sides: tuple | None = None


def read(path):
    """The wrdata file of a divider bench: time and S, S_N, then optionally CK, CK_N and the supply current.

    wrdata writes a time column before every vector.
    """
    path = Path(path)
    if not path.is_file():
        raise DividerError(f"waveform missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) not in (4, 8, 10):
            raise DividerError(f"{path.name} line {number}: {len(fields)} columns, want time and value for S and "
                               "S_N, and for CK, CK_N and the current where written")
        try:
            values = [float(field) for field in fields[1::2]]
            time = float(fields[0])
        except ValueError:
            raise DividerError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values + [time]):
            raise DividerError(f"{path.name} line {number}: not a finite number")
        # ngspice may write a breakpoint twice at the same time
        if rows and (time < rows[-1][0] or len(values) != len(rows[-1][1])):
            raise DividerError(f"{path.name} line {number}: time goes back or the columns change")
        rows.append((time, values))
    if len(rows) < 2:
        raise DividerError(f"{path.name} holds no waveform")
    times = [time for time, _ in rows]
    outputs = [values[0] - values[1] for _, values in rows]
    clock = [values[2] - values[3] for _, values in rows] if len(rows[0][1]) >= 4 else None
    current = [values[4] for _, values in rows] if len(rows[0][1]) == 5 else None
    sides = ([values[0] for _, values in rows], [values[1] for _, values in rows])
    return Waveform(times, outputs, clock, current, sides)


def window(wave, begin, end):
    """The samples of a waveform from begin to end, both included."""
    keep = [index for index, time in enumerate(wave.times) if begin <= time <= end]
    if len(keep) < 2:
        raise DividerError(f"fewer than two samples from {begin:.4g} s to {end:.4g} s")

    def pick(column):
        return None if column is None else [column[index] for index in keep]

    sides = None if wave.sides is None else (pick(wave.sides[0]), pick(wave.sides[1]))
    return Waveform(pick(wave.times), pick(wave.outputs), pick(wave.clock), pick(wave.current), sides)


def crossings(times, values, rising=True):
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        if (before < 0 <= after) if rising else (before >= 0 > after):
            fraction = -before / (after - before)
            found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


def judge(times, outputs, period, start, judged):
    """Division and swing over the output periods that lie wholly after start.

    An output period runs from one rising zero crossing of S - S_N to the next. The divider divides
    when there are as many whole periods as the judged input cycles allow, less one for the phase, and
    each lasts two input periods within the tolerance.
    """
    if period <= 0 or judged < 4:
        raise DividerError("the judged window needs a positive period and at least four input cycles")
    if times[-1] < start + judged * period * (1 - PERIOD_TOLERANCE):
        raise DividerError(f"the run ends at {times[-1]:.4g} s, before the judged window does")
    inside = [(time, value) for time, value in zip(times, outputs) if time >= start]
    rising = crossings([time for time, _ in inside], [value for _, value in inside])
    halves, regular = [], True
    for first, last in zip(rising, rising[1:]):
        if abs((last - first) / (2 * period) - 1) > PERIOD_TOLERANCE:
            regular = False
        values = [value for time, value in inside if first <= time <= last]
        halves.append((max(values) - min(values)) / 2)
    wanted = judged // 2 - 1
    divides = regular and len(halves) >= wanted
    return Judged(periods=len(halves), divides=divides, least_half_v=min(halves) if halves else 0.0)


@dataclass(frozen=True)
class Toggle:
    ghz: float
    # list points under the highest passing one that fail, in GHz
    failing_below: tuple


def toggle_rate(passes, frequencies, steps):
    """Highest passing frequency: every point of a fixed list, then a bisection above the highest passing one.

    passes(frequency) runs one point. A divider that passes at one frequency need not pass at every
    lower one, so no list point is skipped, and those that fail under the figure are returned with it.
    A list whose top point passes, or that has no passing point, is an error, because the figure would
    then be a bound and not the toggle limit.
    """
    frequencies = list(frequencies)
    if len(frequencies) < 2 or any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        raise DividerError("the search needs at least two frequencies in rising order")
    if steps < 1:
        raise DividerError("the search needs at least one bisection step")
    verdicts = [passes(frequency) for frequency in frequencies]
    if not any(verdicts):
        raise DividerError(f"the divider fails at every list point, {frequencies[0]:g} to {frequencies[-1]:g} GHz")
    highest = max(index for index, verdict in enumerate(verdicts) if verdict)
    if highest == len(frequencies) - 1:
        raise DividerError(f"the divider passes at the top of the list, {frequencies[-1]:g} GHz")
    low, high = frequencies[highest], frequencies[highest + 1]
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    failing = tuple(frequency for frequency, verdict in zip(frequencies[:highest], verdicts) if not verdict)
    return Toggle(low, failing)


@dataclass(frozen=True)
class Sides:
    swing_v: float
    swing_n_v: float
    # peak-to-peak of (S + S_N) / 2
    common_v: float


def sides(wave, start):
    """Single-ended swing of S and of S_N and the ripple of their mean, over the samples from start.

    Half the differential peak-to-peak reaches a single-ended swing only when S and S_N reach their
    extremes together, so a common-mode ripple with the clock lowers it.
    """
    if wave.sides is None:
        raise DividerError("the waveform has no single-ended outputs")
    inside = [index for index, time in enumerate(wave.times) if time >= start]
    if len(inside) < 2:
        raise DividerError("no samples after the start of the window")
    high = [wave.sides[0][index] for index in inside]
    low = [wave.sides[1][index] for index in inside]
    common = [(first + second) / 2 for first, second in zip(high, low)]
    return Sides(max(high) - min(high), max(low) - min(low), max(common) - min(common))


def clock_to_output(wave, start):
    """Mean delay from each falling crossing of CK - CK_N after start to the next crossing of S - S_N.

    The slave is transparent while CK is low, so its output moves after CK falls.
    """
    if wave.clock is None:
        raise DividerError("the waveform has no clock columns")
    edges = [time for time in crossings(wave.times, wave.clock, rising=False) if time >= start]
    outputs = sorted(crossings(wave.times, wave.outputs) + crossings(wave.times, wave.outputs, rising=False))
    delays = []
    for edge in edges:
        later = [time for time in outputs if time > edge]
        if later:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise DividerError("fewer than two clock edges with an output crossing after them")
    return sum(delays) / len(delays)


def mean_current(wave, start):
    """Time-weighted mean of the supply current from start to the end of the run."""
    if wave.current is None:
        raise DividerError("the waveform has no current column")
    area = span = 0.0
    for index in range(len(wave.times) - 1):
        if wave.times[index] < start:
            continue
        width = wave.times[index + 1] - wave.times[index]
        area += width * (wave.current[index] + wave.current[index + 1]) / 2
        span += width
    if span <= 0:
        raise DividerError("no samples after the start of the window")
    return area / span
