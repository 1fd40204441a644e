import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from followerclock import divider
from followerclock.divider import DividerError

WAVEFORM = "div2.txt"
SETTINGS = ("period_ps", "judged_cycles", "from_first_ps", "from_second_ps")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# The settled level of an output in one half period, from a crossing of Q - Q_N to the next, is its mean
# from the middle of the half period to a fifth of it before the next crossing, where the next edge has
# not begun (at 10 GHz it leaves about 15 ps before its crossing). The output does not rest flat there
# at 10 GHz: the master's edge and the clock still move both outputs by some tens of mV.
SETTLED = (0.5, 0.8)

# the output's phase against the clock moves by one input period from one start to the other, within this
START_TOLERANCE = 0.25


def settings(text):
    """The deck's own lines for the post script: period, judged cycles and the start of each window."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in SETTINGS:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DividerError(f"garbled line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DividerError(f"non-finite value: {line.strip()!r}")
        found[match.group(1)] = value
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise DividerError("the bench log has no " + ", ".join(missing))
    if found["period_ps"] <= 0:
        raise DividerError(f"period_ps = {found['period_ps']:g}")
    return found


def mean_over(times, values, begin, end):
    """Time-weighted mean of a sampled waveform from begin to end, linear between samples."""
    if not times[0] <= begin < end <= times[-1]:
        raise DividerError(f"no samples to average from {begin:.4g} s to {end:.4g} s")

    def at(time):
        index = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
        earlier, later = times[index - 1], times[index]
        if later == earlier:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)

    inside = range(bisect.bisect_right(times, begin), bisect.bisect_left(times, end))
    points = [(begin, at(begin))] + [(times[index], values[index]) for index in inside] + [(end, at(end))]
    area = sum((second - first) * (low + high) / 2 for (first, low), (second, high) in zip(points, points[1:]))
    return area / (end - begin)


@dataclass(frozen=True)
class Levels:
    # settled levels of each half period, by output and state
    high: dict
    low: dict


def settled(wave):
    """Settled levels of Q and Q_N in every half period that lies wholly in the waveform."""
    if wave.sides is None:
        raise DividerError("the waveform has no single-ended outputs")
    edges = sorted([(time, True) for time in divider.crossings(wave.times, wave.outputs)]
                   + [(time, False) for time in divider.crossings(wave.times, wave.outputs, rising=False)])
    high, low = {"Q": [], "Q_N": []}, {"Q": [], "Q_N": []}
    for (start, rising), (end, _) in zip(edges, edges[1:]):
        begin, finish = (start + share * (end - start) for share in SETTLED)
        q, q_n = (mean_over(wave.times, side, begin, finish) for side in wave.sides)
        if rising:
            high["Q"].append(q)
            low["Q_N"].append(q_n)
        else:
            low["Q"].append(q)
            high["Q_N"].append(q_n)
    return Levels(high, low)


def phase(wave, period):
    """Mean phase of the rising output crossings after the first rising clock crossing, in input periods, 0 to 2."""
    if wave.clock is None:
        raise DividerError("the waveform has no clock columns")
    clock = divider.crossings(wave.times, wave.clock)
    if not clock:
        raise DividerError("no rising clock crossing in the window")
    rising = [time for time in divider.crossings(wave.times, wave.outputs) if time >= clock[0]]
    if not rising:
        raise DividerError("no rising output crossing in the window")
    angles = [math.pi * (time - clock[0]) / period for time in rising]
    mean = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles)))
    return (mean / math.pi) % 2


@dataclass(frozen=True)
class Start:
    judged: divider.Judged
    phase: float
    levels: Levels


def judge_start(wave, period, begin, judged):
    part = divider.window(wave, begin, begin + judged * period)
    return Start(divider.judge(part.times, part.outputs, period, begin, judged), phase(part, period), settled(part))


def swing(starts, output):
    high = [level for start in starts for level in start.levels.high[output]]
    low = [level for start in starts for level in start.levels.low[output]]
    if not high or not low:
        raise DividerError(f"{output} has no settled {'high' if not high else 'low'} level in the judged windows")
    return sum(high) / len(high) - sum(low) / len(low)


def figures(wave, found):
    """Division from both starts, the settled swing of Q and Q_N over both, and the least half peak-to-peak.

    The two starts count only when the output's phase against the clock differs by one input period between them.
    """
    period = found["period_ps"] * 1e-12
    judged = int(found["judged_cycles"])
    starts = [judge_start(wave, period, found[f"from_{which}_ps"] * 1e-12, judged) for which in ("first", "second")]
    shift = (starts[1].phase - starts[0].phase) % 2
    apart = abs(shift - 1) <= START_TOLERANCE
    divides = apart and all(start.judged.divides for start in starts)
    swing_q, swing_q_n = swing(starts, "Q"), swing(starts, "Q_N")
    result = {
        "divides": 1 if divides else 0,
        "swing_v": min(swing_q, swing_q_n),
        "swing_q_v": swing_q,
        "swing_q_n_v": swing_q_n,
        "least_half_v": min(start.judged.least_half_v for start in starts),
        "start_shift_cycles": shift,
    }
    return result, starts, apart


def main(argv):
    if len(argv) > 1:
        sys.exit("usage: python3 -m followerclock.div2 [FOLDER]")
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"div2: no bench log {log}")
    try:
        found = settings(log.read_text(errors="replace"))
        result, starts, apart = figures(divider.read(folder / WAVEFORM), found)
    except DividerError as error:
        sys.exit(f"div2: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for which, start in zip(("first", "second"), starts):
        verdict = "divides" if start.judged.divides else "does not divide"
        print(f"{which} start: {start.judged.periods} output periods, {verdict}, least half peak-to-peak "
              f"{start.judged.least_half_v:.4f} V, output phase {start.phase:.3f} input periods")
    if not apart:
        print("the two starts are not one input period apart, so they are not the divider's two states")


if __name__ == "__main__":
    main(sys.argv[1:])
