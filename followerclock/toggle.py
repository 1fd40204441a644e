import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from followerclock import divider, spice

DECK = spice.ROOT / "benches" / "fc_div2_1_toggle.sp"
BIAS = "fc_bias_1"


@dataclass(frozen=True)
class Run:
    cycles: int
    judged: int
    points: int
    rise: float
    reltol: float | None = None

    @property
    def tag(self):
        return f"c{self.cycles}-j{self.judged}-p{self.points}" + (f"-r{self.reltol:g}" if self.reltol else "")


# The search runs the short form, which tests/test_toggle.py holds to the long one at one point. The
# fine form, four times the points a cycle at reltol 1e-4, checks the short one at fmax on the corner
# nearest the row's limit
LONG = Run(cycles=60, judged=30, points=100, rise=1e-9)
SHORT = Run(cycles=20, judged=10, points=32, rise=1e-9)
FINE = replace(SHORT, points=4 * SHORT.points, reltol=1e-4)
CHECKED = "ss"
# half the differential peak-to-peak at fmax, fine against short, in V
HALF_TOLERANCE = 2e-3

# every list point runs, then a bisection above the highest passing one at each level
LIST = tuple(float(freq) for freq in range(4, 37, 4))
LISTS = dict(ff=tuple(float(freq) for freq in range(4, 49, 4)))
STEPS = 6

# With the clock inputs held together at their mid level both latches are half open and the loop
# oscillates. The free-running run lasts this long after the rise, and its later half is timed
FREE_NS = 3.0
GUARD = 600.0


class ToggleError(RuntimeError):
    pass


def frequencies(corner):
    return LISTS.get(corner, LIST)


def deck(folder, freq, run, includes, free=False):
    """The toggle deck at one frequency, with the corner header and the netlists included under its title."""
    title, _, body = DECK.read_text().partition("\n")
    values = dict(freq=f"{freq:g}", cycles=str(run.cycles), judged=str(run.judged), points=str(run.points),
                  rise=f"{run.rise:g}")
    if free:
        # both clock inputs at the mid level, and long enough to time the free-running output
        values.update(amplitude="0", cycles=str(round(FREE_NS * freq)), judged=str(round(FREE_NS * freq) // 2))
    for name, value in values.items():
        body, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value}", body, count=1)
        if count != 1:
            raise ToggleError(f"{DECK.name} sets no parameter {name}")
    if run.reltol:
        body = body.replace("\n.control", f"\n.options reltol={run.reltol:g}\n.control", 1)
    for path in includes:
        if not Path(path).is_file():
            raise ToggleError(f"netlist or header missing: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = "".join(f".include {Path(path).resolve()}\n" for path in includes)
    (folder / "run.sp").write_text(f"{title}\n{lines}{body}")
    (folder / ".spiceinit").write_text(spice.spiceinit())
    return folder / "run.sp"


def simulate(folder):
    figures, _ = spice.execute(folder, ("period_s", "from_s"), GUARD)
    return figures, divider.read(folder / "divider.txt")


class Search:
    """Runs of one corner, shared by the searches at both levels and kept by frequency and form."""

    def __init__(self, folder, includes):
        self.folder, self.includes, self.done = Path(folder), list(includes), {}

    def point(self, freq, run=SHORT):
        key = (round(freq, 9), run)
        if key not in self.done:
            folder = deck(self.folder / f"{freq:.6g}g-{run.tag}", freq, run, self.includes).parent
            figures, wave = simulate(folder)
            judged = divider.judge(wave.times, wave.outputs, figures["period_s"], figures["from_s"], run.judged)
            self.done[key] = judged
        return self.done[key]

    def toggle(self, frequencies, level):
        return divider.toggle_rate(lambda freq: self.point(freq).passes(level), frequencies, STEPS)

    def free_running(self, run=SHORT):
        # the output's frequency in GHz with no clock, from the rising crossings of the later half of the run
        freq = 10.0
        folder = deck(self.folder / "free", freq, run, self.includes, free=True).parent
        figures, wave = simulate(folder)
        rising = [time for time in divider.crossings(wave.times, wave.outputs) if time >= figures["from_s"]]
        if len(rising) < 3:
            raise ToggleError("the divider did not oscillate with its clock inputs held together")
        return (len(rising) - 1) / (rising[-1] - rising[0]) / 1e9


def report(search, corner, out=sys.stdout):
    listed = frequencies(corner)
    speed = search.toggle(listed, divider.FULL_AT_SPEED)
    try:
        full = search.toggle(listed, divider.LEAST_STATIC)
    except divider.DividerError as error:
        # printed beside the figure and judged by no row
        full = None
        print(f"no toggle rate at {divider.LEAST_STATIC:g} V: {error}", file=out)
    for freq in listed:
        point = search.point(freq)
        print(f"list point {freq:g} GHz: half differential peak-to-peak {point.least_half_v:.4f} V, "
              f"{'divides' if point.divides else 'does not divide'}", file=out)
    print(f"fmax_ghz = {speed.ghz:.4f}", file=out)
    if full:
        print(f"fmax_full_ghz = {full.ghz:.4f}", file=out)
    for level, found in ((divider.FULL_AT_SPEED, speed), (divider.LEAST_STATIC, full)):
        if found is None:
            continue
        failing = " ".join(f"{freq:g} GHz" for freq in found.failing_below) or "none"
        print(f"list points failing under fmax at {level:g} V: {failing}", file=out)
    print(f"self_oscillation_ghz = {search.free_running():.4f}", file=out)
    return speed


def check_point(search, fmax, out=sys.stdout):
    """The search's run at fmax against a fine one, and the verdicts at 0.9 and 1.1 times fmax."""
    short, fine = search.point(fmax), search.point(fmax, FINE)
    below, above = search.point(0.9 * fmax), search.point(1.1 * fmax)
    print(f"fine_half_v = {fine.least_half_v:.4f}", file=out)
    print(f"short_half_v = {short.least_half_v:.4f}", file=out)
    print(f"below_half_v = {below.least_half_v:.4f}", file=out)
    print(f"above_half_v = {above.least_half_v:.4f}", file=out)
    faults = []
    if not fine.divides or abs(fine.least_half_v - short.least_half_v) > HALF_TOLERANCE:
        faults.append(f"at {fmax:g} GHz the fine run gives {fine.least_half_v:.4f} V against "
                      f"{short.least_half_v:.4f} V")
    if not below.passes(divider.FULL_AT_SPEED):
        faults.append(f"the divider fails at 0.9 fmax, {0.9 * fmax:.4g} GHz")
    if above.passes(divider.FULL_AT_SPEED):
        faults.append(f"the divider passes at 1.1 fmax, {1.1 * fmax:.4g} GHz")
    return faults


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"toggle: {', '.join(missing)} not set; signoff runs this as a command bench")
    corner = os.environ["SIGNOFF_CORNER"]
    # the bias cell is a fixture: signoff hands over the netlist of fc_div2_1 alone
    bias = spice.BUILD / "extracted" / f"{BIAS}.spice"
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bias]
    search = Search(Path(os.environ["SIGNOFF_DIR"]) / "runs", includes)
    try:
        speed = report(search, corner)
        faults = check_point(search, speed.ghz) if corner == CHECKED else []
    except (ToggleError, divider.DividerError, spice.SpiceError) as error:
        sys.exit(f"toggle: {error}")
    if faults:
        sys.exit("toggle: " + "; ".join(faults))


if __name__ == "__main__":
    main()
