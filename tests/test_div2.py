import math
import os
import re
import subprocess
import sys

import pytest

from followerclock import div2, divider, spice
from followerclock.study.design import with_netlists

PERIOD = 100e-12
JUDGED = 6
SETTINGS = {"period_ps": 100, "judged_cycles": JUDGED, "from_first_ps": 1050, "from_second_ps": 1850}
# the second start's output begins here, between the two windows
HANDOVER = 1.75e-9
# the first rising output crossing in each window, 18 ps after a rising clock crossing, with the second
# start's in the same phase as the first's
ORIGINS = (1.093e-9, 1.893e-9)
MIDDLE = 3.48


def square(time, origin, period):
    # flat within 17% of each half period after its crossing
    return math.tanh(8 * math.sin(2 * math.pi * (time - origin) / period)) / math.tanh(8)


def waveform(swing_q=0.44, swing_q_n=0.44, shift=PERIOD, stretch=(1.0, 1.0), freeze=None):
    """Q, Q_N, CK and CK_N from 0.9 ns to 2.6 ns at 1 ps, as divider.read gives them.

    The clock is a cosine of the input period from time 0. The output divides by two with an output
    period of two input periods times stretch in each start, and the second start's output is shifted
    by shift against the first's. From freeze on the output holds its value.
    """
    times, sides, clock = [], ([], []), []
    for index in range(1701):
        time = 0.9e-9 + index * 1e-12
        held = time if freeze is None else min(time, freeze)
        second = time >= HANDOVER
        origin = ORIGINS[second] + (shift if second else 0.0)
        level = square(held, origin, 2 * PERIOD * stretch[second])
        times.append(time)
        sides[0].append(MIDDLE + swing_q / 2 * level)
        sides[1].append(MIDDLE - swing_q_n / 2 * level)
        clock.append(0.405 * math.cos(2 * math.pi * time / PERIOD))
    outputs = [high - low for high, low in zip(*sides)]
    return divider.Waveform(times, outputs, clock, None, sides)


def figures(wave):
    return div2.figures(wave, SETTINGS)


def test_both_starts_divide_with_the_swing_of_each_output():
    result, starts, apart = figures(waveform())
    assert apart and result["divides"] == 1
    assert result["start_shift_cycles"] == pytest.approx(1.0, abs=0.01)
    assert [start.judged.periods for start in starts] == [2, 2]
    for name in ("swing_v", "swing_q_v", "swing_q_n_v", "least_half_v"):
        assert result[name] == pytest.approx(0.44, abs=1e-3), name


@pytest.mark.parametrize("swing_q, swing_q_n", [(0.44, 0.40), (0.40, 0.44)])
def test_the_least_output_swing_is_the_swing(swing_q, swing_q_n):
    result, _, _ = figures(waveform(swing_q, swing_q_n))
    assert result["swing_q_v"] == pytest.approx(swing_q, abs=1e-3)
    assert result["swing_q_n_v"] == pytest.approx(swing_q_n, abs=1e-3)
    assert result["swing_v"] == pytest.approx(0.40, abs=1e-3)
    assert result["least_half_v"] == pytest.approx(0.42, abs=1e-3)


def test_starts_in_the_same_phase_are_not_two_starts():
    result, starts, apart = figures(waveform(shift=0.0))
    assert all(start.judged.divides for start in starts)
    assert not apart and result["divides"] == 0
    assert min(result["start_shift_cycles"], 2 - result["start_shift_cycles"]) < 0.01
    # two input periods apart is the same phase again
    assert figures(waveform(shift=2 * PERIOD))[0]["divides"] == 0


def test_starts_a_quarter_period_off_are_not_two_starts():
    shift = PERIOD * (1 + div2.START_TOLERANCE + 0.02)
    result, starts, apart = figures(waveform(shift=shift))
    assert all(start.judged.divides for start in starts)
    assert not apart and result["divides"] == 0
    shift = PERIOD * (1 + div2.START_TOLERANCE - 0.02)
    assert figures(waveform(shift=shift))[0]["divides"] == 1


@pytest.mark.parametrize("which", [0, 1])
def test_an_output_period_just_past_the_tolerance_fails_in_either_start(which):
    stretch = [1.0, 1.0]
    stretch[which] = 1 + divider.PERIOD_TOLERANCE + 0.01
    result, starts, apart = figures(waveform(stretch=tuple(stretch)))
    assert apart and starts[which].judged.periods == 2
    assert not starts[which].judged.divides and starts[1 - which].judged.divides
    assert result["divides"] == 0
    stretch[which] = 1 + divider.PERIOD_TOLERANCE - 0.01
    result, starts, apart = figures(waveform(stretch=tuple(stretch)))
    assert apart and result["divides"] == 1


def test_too_few_periods_fail():
    # the second start stops after the rising crossings at 1.993 ns and 2.193 ns: one period of the two wanted
    result, starts, _ = figures(waveform(freeze=2.24e-9))
    assert starts[0].judged.divides
    assert starts[1].judged.periods == 1 and not starts[1].judged.divides
    assert result["divides"] == 0


def test_a_glitch_early_in_each_half_period_leaves_the_settled_level():
    wave = waveform()
    glitched = list(wave.sides[0])
    for index, time in enumerate(wave.times):
        # 40 mV against the level from 5 ps to 25 ps after each crossing
        since = (time - ORIGINS[0]) % PERIOD
        if 5e-12 <= since <= 25e-12:
            glitched[index] -= 0.04 * (1 if (time - ORIGINS[0]) % (2 * PERIOD) < PERIOD else -1)
    wave = divider.Waveform(wave.times, [q - q_n for q, q_n in zip(glitched, wave.sides[1])], wave.clock, None,
                            (glitched, wave.sides[1]))
    assert figures(wave)[0]["swing_q_v"] == pytest.approx(0.44, abs=1e-3)


def test_mean_over_is_exact_for_a_ramp_between_samples():
    times, values = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0]
    assert div2.mean_over(times, values, 0.5, 3.5) == pytest.approx(2.0)
    assert div2.mean_over(times, values, 1.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(divider.DividerError, match="no samples"):
        div2.mean_over(times, values, 3.0, 5.0)


def test_settings_are_read_and_a_missing_or_garbled_one_fails():
    log = "Circuit: x\nperiod_ps = 100\njudged_cycles = 6\nfrom_first_ps = 1050\nfrom_second_ps = 1850\n"
    assert div2.settings(log) == SETTINGS
    with pytest.raises(divider.DividerError, match="no from_second_ps"):
        div2.settings(log.replace("from_second_ps = 1850\n", ""))
    with pytest.raises(divider.DividerError, match="garbled"):
        div2.settings(log.replace("= 100", "= 100ps"))
    with pytest.raises(divider.DividerError, match="non-finite"):
        div2.settings(log.replace("= 100", "= nan"))


# the post script itself, as signoff runs it

def write(folder, wave=None, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    if log is None:
        log = "".join(f"{name} = {value}\n" for name, value in SETTINGS.items())
    (folder / "run.log").write_text(log)
    if wave is not None:
        rows = zip(wave.times, *wave.sides, *clock_sides(wave))
        (folder / div2.WAVEFORM).write_text("".join(
            f"{time!r} {q!r} {time!r} {q_n!r} {time!r} {ck!r} {time!r} {ck_n!r}\n" for time, q, q_n, ck, ck_n in rows))
    return folder


def clock_sides(wave):
    return [3.5 + value / 2 for value in wave.clock], [3.5 - value / 2 for value in wave.clock]


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(spice.ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "followerclock.div2"], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_every_figure(tmp_path):
    result = post(write(tmp_path, waveform()))
    assert result.returncode == 0, result.stderr
    printed = spice.parse(result.stdout)
    assert printed["divides"] == 1 and printed["swing_v"] == pytest.approx(0.44, abs=1e-3)
    assert set(printed) == {"divides", "swing_v", "swing_q_v", "swing_q_n_v", "least_half_v", "start_shift_cycles"}


@pytest.mark.parametrize("case", ["no waveform", "garbled waveform", "short waveform", "no setting", "no log"])
def test_post_script_fails_without_its_inputs(tmp_path, case):
    folder = write(tmp_path, None if case == "no waveform" else waveform())
    if case == "garbled waveform":
        text = (folder / div2.WAVEFORM).read_text().splitlines()
        text[400] = text[400].replace(" 3.", " 3.x", 1)
        (folder / div2.WAVEFORM).write_text("\n".join(text) + "\n")
    elif case == "short waveform":
        text = (folder / div2.WAVEFORM).read_text().splitlines()
        (folder / div2.WAVEFORM).write_text("\n".join(text[:1200]) + "\n")
    elif case == "no setting":
        (folder / "run.log").write_text("period_ps = 100\njudged_cycles = 6\nfrom_first_ps = 1050\n")
    elif case == "no log":
        (folder / "run.log").unlink()
    result = post(folder)
    assert result.returncode != 0
    assert result.stderr.startswith("div2: ")
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)


# the shortened bench against a long run of the same deck, tt, nominal

DECK = spice.ROOT / "benches" / "fc_div2_1.sp"
TT = spice.Corner(hbt="typ", res="typ", cap="typ", temp=27.0, vdd=3.7)
LONG = {"points": 100, "judged": 32}
SWING_TOLERANCE = 0.002
HALF_TOLERANCE = 0.002


def bench(folder, changes=None):
    netlists = [spice.BUILD / "extracted" / f"{cell}.spice" for cell in ("fc_bias_1", "fc_div2_1")]
    for netlist in netlists:
        if not netlist.is_file():
            raise FileNotFoundError(f"extracted netlist missing: {netlist} (run make extract)")
    body = DECK.read_text().partition("\n")[2]
    line = re.search(r"^\.param freq=.*$", body, re.MULTILINE)
    assert line, "no .param line with freq in the deck"
    values = dict(pair.split("=") for pair in line.group(0).split()[1:])
    for name, value in (changes or {}).items():
        assert name in values, name
        values[name] = str(value)
    body = body[:line.start()] + ".param " + " ".join(f"{name}={value}" for name, value in values.items()) + \
        body[line.end():]
    path = with_netlists(DECK, netlists, folder, body=body)
    _, output = spice.run(path, TT, build=folder, with_output=True, timeout=300)
    wave = divider.read(spice.run_folder(path, TT, build=folder) / div2.WAVEFORM)
    return div2.figures(wave, div2.settings(output))[0], values


def test_shortened_run_agrees_with_a_long_run(tmp_path):
    # about 25 s, nearly all of it the long run
    short, values = bench(tmp_path / "short")
    long, long_values = bench(tmp_path / "long", LONG)
    assert int(long_values["judged"]) >= 30 and int(long_values["points"]) >= 100
    assert int(values["judged"]) < int(long_values["judged"]) and int(values["points"]) < int(long_values["points"])
    assert short["divides"] == long["divides"] == 1
    for name in ("swing_v", "swing_q_v", "swing_q_n_v"):
        assert short[name] == pytest.approx(long[name], abs=SWING_TOLERANCE), name
    assert short["least_half_v"] == pytest.approx(long["least_half_v"], abs=HALF_TOLERANCE)
