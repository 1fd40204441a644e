import math

import pytest

from followerclock import divider

PERIOD = 50e-12
JUDGED = 30
START = 1e-9


def wave(swings, period=PERIOD, start=START, points=50, clock=False, current=None):
    """S - S_N as a sine of two input periods whose amplitude in each output period is taken in turn from swings."""
    times, outputs, clocks = [], [], []
    step = period / points
    count = int((start + JUDGED * PERIOD) / step) + points
    for index in range(count + 1):
        time = index * step
        cycle = max(0, int((time - start) // (2 * period)))
        amplitude = swings[min(cycle, len(swings) - 1)]
        times.append(time)
        outputs.append(amplitude * math.sin(math.pi * time / period + 0.3))
        clocks.append(0.2 * math.cos(2 * math.pi * time / period))
    return divider.Waveform(times, outputs, clocks if clock else None,
                            [current(time) for time in times] if current else None)


def judged(found):
    return divider.judge(found.times, found.outputs, PERIOD, START, JUDGED)


def test_full_swing_divides_and_passes():
    result = judged(wave([0.40] * 20))
    assert result.divides and result.periods >= JUDGED // 2 - 1
    assert result.least_half_v == pytest.approx(0.40, abs=1e-3)
    assert result.passes() and not result.passes(divider.LEAST_STATIC)


def test_one_period_just_under_the_level_fails_in_either_place():
    for place in (2, 12):
        swings = [0.40] * 20
        swings[place] = divider.FULL_AT_SPEED - 0.002
        result = judged(wave(swings))
        assert result.least_half_v == pytest.approx(divider.FULL_AT_SPEED - 0.002, abs=1e-3)
        assert result.divides and not result.passes()
    swings[12] = divider.FULL_AT_SPEED + 0.002
    assert judged(wave(swings)).passes()


def test_undivided_output_fails():
    # the output follows the input period: twice the crossings, each period half as long
    found = wave([0.4] * 20, period=PERIOD / 2)
    result = judged(found)
    assert not result.divides and not result.passes()


def test_period_just_past_the_tolerance_fails():
    stretched = PERIOD * (1 + divider.PERIOD_TOLERANCE + 0.01)
    assert not judged(wave([0.4] * 20, period=stretched)).divides
    inside = PERIOD * (1 + divider.PERIOD_TOLERANCE - 0.01)
    assert judged(wave([0.4] * 20, period=inside)).divides


def test_window_keeps_the_samples_between_its_ends_in_every_column():
    found = divider.Waveform([0.0, 1.0, 2.0, 3.0], [0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0, 4.0], None,
                             ([3.6, 3.7, 3.8, 3.9], [3.5, 3.5, 3.5, 3.5]))
    part = divider.window(found, 1.0, 2.5)
    assert part.times == [1.0, 2.0] and part.outputs == [0.2, 0.3] and part.clock == [2.0, 3.0]
    assert part.current is None and part.sides == ([3.7, 3.8], [3.5, 3.5])
    with pytest.raises(divider.DividerError, match="fewer than two samples"):
        divider.window(found, 1.5, 2.5)


def test_run_that_ends_before_the_window_fails():
    found = wave([0.4] * 20)
    cut = len(found.times) // 2
    with pytest.raises(divider.DividerError, match="before the judged window"):
        divider.judge(found.times[:cut], found.outputs[:cut], PERIOD, START, JUDGED)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(divider.DividerError, match="waveform missing"):
        divider.read(tmp_path / "divider.txt")


@pytest.mark.parametrize("text, message", [
    ("0 3.7 0 3.3\n1e-12 3.7 1e-12 nan\n", "not a finite number"),
    ("0 3.7 0 3.3\n1e-12 3.7V 1e-12 3.3\n", "not a number"),
    ("0 3.7 0\n", "3 columns"),
    ("0 3.7 0 3.3\n", "no waveform"),
    ("1e-12 3.7 1e-12 3.3\n0 3.7 0 3.3\n", "time goes back"),
    ("0 3.7 0 3.3\n1e-12 3.7 1e-12 3.3 1e-12 3.6 1e-12 3.4\n", "columns change"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "divider.txt"
    path.write_text(text)
    with pytest.raises(divider.DividerError, match=message):
        divider.read(path)


def test_a_time_written_twice_is_read(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("0 3.7 0 3.3\n1e-12 3.6 1e-12 3.4\n1e-12 3.6 1e-12 3.4\n2e-12 3.5 2e-12 3.5\n")
    assert divider.read(path).outputs == pytest.approx([0.4, 0.2, 0.2, 0.0])


def test_read_takes_the_differences_and_the_current(tmp_path):
    path = tmp_path / "divider.txt"
    path.write_text("0 3.7 0 3.3 0 3.6 0 3.4 0 0.007\n1e-12 3.3 1e-12 3.7 1e-12 3.4 1e-12 3.6 1e-12 0.006\n")
    found = divider.read(path)
    assert found.outputs == pytest.approx([0.4, -0.4]) and found.clock == pytest.approx([0.2, -0.2])
    assert found.current == pytest.approx([0.007, 0.006])


LIST = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0)


def test_toggle_rate_bisects_above_the_highest_passing_list_point():
    found = divider.toggle_rate(lambda freq: freq <= 23.3, LIST, 4)
    assert found.ghz == pytest.approx(23.0, abs=0.25 + 1e-9) and found.ghz <= 23.3
    assert found.failing_below == ()


def test_toggle_rate_finds_a_pass_band_above_a_failing_point():
    # passes at 4 GHz and from 18 to 23.3 GHz: a bisection from 4 GHz meets 16 GHz first and stays under 6
    asked = []

    def passes(freq):
        asked.append(freq)
        return freq < 6.0 or 18.0 <= freq <= 23.3

    found = divider.toggle_rate(passes, LIST, 4)
    assert 23.0 <= found.ghz <= 23.3
    assert found.failing_below == (8.0, 12.0, 16.0)
    assert set(LIST) <= set(asked)


def test_toggle_rate_counts_only_failures_under_the_figure():
    found = divider.toggle_rate(lambda freq: freq in (4.0, 12.0, 16.0), LIST, 2)
    assert found.ghz == 16.0 and found.failing_below == (8.0,)
    # the same band with the failures in the other order
    found = divider.toggle_rate(lambda freq: freq in (8.0, 12.0, 20.0), LIST, 2)
    assert found.ghz == 20.0 and found.failing_below == (4.0, 16.0)


def test_toggle_rate_refuses_a_list_that_does_not_bracket():
    with pytest.raises(divider.DividerError, match="fails at every list point"):
        divider.toggle_rate(lambda freq: False, LIST, 3)
    with pytest.raises(divider.DividerError, match="passes at the top of the list"):
        divider.toggle_rate(lambda freq: freq != 12.0, LIST, 3)
    with pytest.raises(divider.DividerError, match="rising order"):
        divider.toggle_rate(lambda freq: True, (4.0, 12.0, 8.0), 3)
    with pytest.raises(divider.DividerError, match="rising order"):
        divider.toggle_rate(lambda freq: True, (4.0,), 3)
    with pytest.raises(divider.DividerError, match="one bisection step"):
        divider.toggle_rate(lambda freq: freq < 10, LIST, 0)


def test_clock_to_output_is_the_delay_after_the_falling_clock():
    # clock cos(2 pi t / T) falls through zero at T/4; output sin(pi t / T + 0.3) crosses at (k pi - 0.3) T / pi
    found = wave([0.4] * 20, clock=True)
    delay = divider.clock_to_output(found, START)
    falls = [PERIOD / 4 + k * PERIOD for k in range(200)]
    outputs = [(k * math.pi - 0.3) * PERIOD / math.pi for k in range(1, 200)]
    expected = [min(out for out in outputs if out > fall) - fall for fall in falls if fall >= START
                and fall < found.times[-1] - PERIOD]
    assert delay == pytest.approx(sum(expected) / len(expected), rel=2e-2)
    with pytest.raises(divider.DividerError, match="no clock columns"):
        divider.clock_to_output(wave([0.4] * 20), START)


def test_mean_current_weights_time_in_both_orders():
    low_first = wave([0.4] * 20, current=lambda time: 0.004 if time < 1.5e-9 else 0.008)
    high_first = wave([0.4] * 20, current=lambda time: 0.008 if time < 1.5e-9 else 0.004)
    end = low_first.times[-1]
    share = (1.5e-9 - START) / (end - START)
    assert divider.mean_current(low_first, START) == pytest.approx(0.004 * share + 0.008 * (1 - share), rel=1e-2)
    assert divider.mean_current(high_first, START) == pytest.approx(0.008 * share + 0.004 * (1 - share), rel=1e-2)
    with pytest.raises(divider.DividerError, match="no current column"):
        divider.mean_current(wave([0.4] * 20), START)


def test_sides_find_a_common_mode_ripple_that_the_difference_hides():
    # S and S_N each swing 0.4 V, and a common-mode ripple of 0.06 V moves both with the clock
    times = [index * 1e-12 for index in range(400)]
    differential = [0.2 * math.sin(2 * math.pi * time / 100e-12) for time in times]
    common = [3.5 + 0.03 * math.cos(2 * math.pi * time / 25e-12) for time in times]
    found = divider.Waveform(times, [2 * value for value in differential],
                             sides=([c + d for c, d in zip(common, differential)],
                                    [c - d for c, d in zip(common, differential)]))
    result = divider.sides(found, 0.0)
    assert result.common_v == pytest.approx(0.06, abs=1e-3)
    assert result.swing_v == pytest.approx(result.swing_n_v, abs=1e-3)
    assert result.swing_v > 0.4
    # the two sides apart, in both orders
    lopsided = divider.Waveform(times, found.outputs, sides=(found.sides[0], [3.5] * len(times)))
    assert divider.sides(lopsided, 0.0).swing_n_v == 0.0 and divider.sides(lopsided, 0.0).swing_v > 0.4
    lopsided = divider.Waveform(times, found.outputs, sides=([3.5] * len(times), found.sides[1]))
    assert divider.sides(lopsided, 0.0).swing_v == 0.0 and divider.sides(lopsided, 0.0).swing_n_v > 0.4
    with pytest.raises(divider.DividerError, match="no single-ended outputs"):
        divider.sides(divider.Waveform(times, found.outputs), 0.0)
    with pytest.raises(divider.DividerError, match="no samples after"):
        divider.sides(found, 1.0)
