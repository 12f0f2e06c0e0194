import numpy as np
import pytest

from buckhold import measure

NS = 1e-9


def step(time, at, low, high, rise=0.1 * NS):
    return low + (high - low) * np.clip((time - at) / rise + 0.5, 0, 1)


@pytest.fixture
def time():
    return np.linspace(0, 40 * NS, 40001)


def test_delay_known_answer(time):
    vin = step(time, 5 * NS, 0, 1.8) - step(time, 20 * NS, 0, 1.8)
    out = step(time, 6.5 * NS, 0, 1.8) - step(time, 22 * NS, 0, 1.8)
    pairs = measure.delays(measure.edges(time, vin, 0.9), measure.edges(time, out, 0.9), time[-1])
    assert [p[1] for p in pairs] == [1, -1]
    assert pairs[0][2] == pytest.approx(1.5 * NS, abs=2e-12)
    assert pairs[1][2] == pytest.approx(2.0 * NS, abs=2e-12)


@pytest.mark.parametrize("rise, fall", [(1.0, 2.5), (2.5, 1.0)])
def test_delay_worst_in_both_orders(time, rise, fall):
    vin = step(time, 5 * NS, 0, 1.8) - step(time, 20 * NS, 0, 1.8)
    out = step(time, (5 + rise) * NS, 0, 1.8) - step(time, (20 + fall) * NS, 0, 1.8)
    pairs = measure.delays(measure.edges(time, vin, 0.9), measure.edges(time, out, 0.9), time[-1])
    by_sense = {sense: delay for _, sense, delay in pairs}
    assert by_sense[1] == pytest.approx(rise * NS, abs=2e-12)
    assert by_sense[-1] == pytest.approx(fall * NS, abs=2e-12)
    assert max(by_sense.values()) == pytest.approx(2.5 * NS, abs=2e-12)


def test_swapped_edges_fail(time):
    vin = step(time, 5 * NS, 0, 1.8) - step(time, 20 * NS, 0, 1.8)
    inverted = 1.8 - (step(time, 6 * NS, 0, 1.8) - step(time, 21 * NS, 0, 1.8))
    with pytest.raises(measure.MeasureError, match="no output edge"):
        measure.delays(measure.edges(time, vin, 0.9), measure.edges(time, inverted, 0.9),
                       time[-1])


def test_truncated_waveform_fails(time):
    vin = step(time, 5 * NS, 0, 1.8) - step(time, 20 * NS, 0, 1.8)
    out = step(time, 6 * NS, 0, 1.8)
    cut = time < 21 * NS
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.delays(measure.edges(time[cut], vin[cut], 0.9),
                       measure.edges(time[cut], out[cut], 0.9), time[cut][-1])


def test_garbled_waveform_fails(time):
    vin = step(time, 5 * NS, 0, 1.8)
    vin[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.edges(time, vin, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, vin[:-5], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.edges(time[::-1], vin, 0.9)


def test_threshold_follows_a_moving_reference(time):
    vx = step(time, 10 * NS, 0, 5.0)
    out = vx + 1.8 * (time > 12 * NS)
    found = measure.edges(time, out - vx, (vx + 1.8 - vx) / 2)
    assert found == [(pytest.approx(12 * NS, abs=2e-12), 1)]


# FUNCTION AND THE STRETCH RULE
def test_stretched_pulse_counts_nothing():
    commanded = [(10 * NS, 1), (14 * NS, -1)]
    expected = measure.expected_edges(commanded, min_high=10 * NS)
    assert expected[1][0] == pytest.approx(20 * NS)
    assert measure.edge_errors(expected, [(11 * NS, 1), (21 * NS, -1)]) == 0


def test_truncated_pulse_counts_two():
    expected = measure.expected_edges([(10 * NS, 1), (14 * NS, -1)], min_high=10 * NS)
    assert measure.edge_errors(expected, [(11 * NS, 1), (15 * NS, -1)]) == 2


def test_dropped_pulse_counts_two():
    expected = measure.expected_edges([(10 * NS, 1), (14 * NS, -1), (60 * NS, 1)])
    assert measure.edge_errors(expected, [(61 * NS, 1)]) == 2


def test_late_edge_is_a_miss_and_an_extra():
    expected = [(10 * NS, 1)]
    assert measure.edge_errors(expected, [(14.9 * NS, 1)]) == 0
    assert measure.edge_errors(expected, [(15.5 * NS, 1)]) == 2
    assert measure.edge_errors(expected, [(11 * NS, -1)]) == 2


def test_edges_must_alternate():
    with pytest.raises(measure.MeasureError):
        measure.expected_edges([(1 * NS, 1), (2 * NS, 1)])


# SWITCHING NODE
def test_edge_slope_known_answer(time):
    rising = np.clip((time - 10 * NS) * 50e9, 0, 5.0)
    found = measure.fast_edges(time, rising)
    assert len(found) == 1 and found[0][2] == 1
    slope = measure.edge_slope(time, rising, found[0][0], found[0][1] + NS, 0, 5.0)
    assert slope / 1e9 == pytest.approx(50, rel=0.01)
    falling = 5.0 - np.clip((time - 10 * NS) * 20e9, 0, 5.0)
    found = measure.fast_edges(time, falling)
    slope = measure.edge_slope(time, falling, found[0][0], found[0][1] + NS, 0, 5.0)
    assert slope / 1e9 == pytest.approx(-20, rel=0.01)


def test_edge_slope_with_a_following_edge(time):
    # a 20 V/ns fall cut short by a 50 V/ns rise 0.5 ns after it ends
    falling = 5.0 - np.clip((time - 10 * NS) * 20e9, 0, 5.0)
    back = np.clip((time - 10.75 * NS) * 50e9, 0, 6.0)
    vx = falling + back
    found = [edge for edge in measure.fast_edges(time, vx) if edge[2] < 0]
    # read from the window's ends the direction is wrong, so the bench passes the sense
    misread = measure.edge_slope(time, vx, found[0][0], found[0][1] + NS, 0, 5.0)
    assert misread > 0
    slope = measure.edge_slope(time, vx, found[0][0], found[0][1] + NS, 0, 5.0, -1)
    assert slope / 1e9 == pytest.approx(-20, rel=0.01)


def test_edge_slope_of_a_short_pulse(time):
    # a 50 V/ns rise to 5.9 V that falls at 20 V/ns as soon as it ends
    rise = np.clip((time - 10 * NS) * 50e9, 0, 5.9)
    fall = np.clip((time - 10.118 * NS) * 20e9, 0, 7.0)
    vx = rise - fall
    edges = measure.fast_edges(time, vx)
    assert [edge[2] for edge in edges] == [1, -1]
    slopes = [measure.edge_slope(time, vx, begin - 0.2 * NS, end + 0.5 * NS, 0, 5.5, sense)
              for begin, end, sense in edges]
    assert slopes[0] / 1e9 == pytest.approx(50, rel=0.01)
    assert slopes[1] / 1e9 == pytest.approx(-20, rel=0.01)
    with pytest.raises(measure.MeasureError, match="80%"):
        measure.edge_slope(time, vx, edges[0][0] - 0.2 * NS, edges[0][1] + 0.5 * NS, 0, 8.0, 1)


def test_slow_move_is_not_an_edge(time):
    slow = np.clip((time - 10 * NS) * 0.2e9, 0, 5.0)
    assert measure.fast_edges(time, slow) == []


# GLITCH
def test_glitch_known_answers(time):
    vx = np.zeros_like(time)
    vddh = vx + 1.8
    bump = 0.54 * np.exp(-((time - 20 * NS) / NS) ** 2)
    low = measure.glitch_fraction(time, bump, vx, vddh, 15 * NS, 25 * NS, False, 1.8)
    assert low == pytest.approx(0.3, abs=0.005)
    high = measure.glitch_fraction(time, 1.8 - bump / 1.5, vx, vddh, 15 * NS, 25 * NS, True, 1.8)
    assert high == pytest.approx(0.2, abs=0.005)
    wrong = measure.glitch_fraction(time, 1.8 - bump / 1.5, vx, vddh, 15 * NS, 25 * NS, False, 1.8)
    assert wrong == pytest.approx(1.0)


def test_glitch_window_needs_points(time):
    zero = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.glitch_fraction(time, zero, zero, zero + 1.8, 50 * NS, 60 * NS, False, 1.8)


# STRESS
def test_pair_stress_picks_the_largest_pair(time):
    d = np.full_like(time, 1.0)
    g = 1.0 + 1.2 * np.sin(time / (5 * NS))
    s = np.zeros_like(time)
    assert measure.pair_stress([d, g, s]) == pytest.approx(2.2, abs=1e-3)
    assert measure.pair_stress([g, s, d]) == pytest.approx(2.2, abs=1e-3)


def test_lenient_pairing_marks_the_missing_edge(time):
    vin = step(time, 5 * NS, 0, 1.8) - step(time, 20 * NS, 0, 1.8)
    flat = np.zeros_like(time)
    pairs = measure.delays(measure.edges(time, vin, 0.9), measure.edges(time, flat, 0.9),
                           time[-1], strict=False)
    assert [p[2] for p in pairs] == [None, None]


# LOST AND EXTRA EDGES
def test_mismatch_splits_lost_and_extra():
    expected = [(10 * NS, 1), (20 * NS, -1), (30 * NS, 1), (40 * NS, -1)]
    assert measure.edge_mismatch(expected, [(11 * NS, 1), (21 * NS, -1)]) == (2, 0)
    assert measure.edge_mismatch(expected[:2], [(11 * NS, 1), (21 * NS, -1), (25 * NS, 1),
                                                (26 * NS, -1)]) == (0, 2)


@pytest.mark.parametrize("expected, actual, counts", [
    ([(10 * NS, 1), (20 * NS, -1)], [(11 * NS, 1)], (1, 0)),
    ([(10 * NS, 1), (20 * NS, -1)], [(21 * NS, -1)], (1, 0)),
    ([(10 * NS, 1)], [(11 * NS, -1), (12 * NS, 1)], (0, 1)),
])
def test_mismatch_either_edge_lost_or_extra(expected, actual, counts):
    assert measure.edge_mismatch(expected, actual) == counts
    assert measure.edge_errors(expected, actual) == sum(counts)


@pytest.mark.parametrize("actual", [[(11 * NS, 0)], [(float("nan"), 1)], [(11 * NS,)]])
def test_mismatch_garbled_edge_fails(actual):
    with pytest.raises(measure.MeasureError):
        measure.edge_mismatch([(10 * NS, 1)], actual)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_peak_fraction_worst_in_both_orders(time, first, second):
    vx = step(time, 20 * NS, 0, 5.0)
    node = (vx + first * 1.8 * np.exp(-((time - 10 * NS) / NS) ** 2)
            + second * 1.8 * np.exp(-((time - 30 * NS) / NS) ** 2))
    assert measure.peak_fraction(time, node, vx, 0, 40 * NS, 1.8) == pytest.approx(
        max(first, second), abs=1e-3)
    # a window round the first bump alone
    assert measure.peak_fraction(time, node, vx, 5 * NS, 15 * NS, 1.8) == pytest.approx(
        first, abs=1e-3)


def test_peak_fraction_is_read_from_vx(time):
    # a node that follows VX up to 5 V holds no excursion
    vx = step(time, 20 * NS, 0, 5.0)
    assert measure.peak_fraction(time, vx, vx, 0, 40 * NS, 1.8) == 0.0


def test_peak_fraction_bad_input_fails(time):
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.peak_fraction(time, flat, flat, 50 * NS, 60 * NS, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.peak_fraction(time, flat[:-1], flat, 0, 40 * NS, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.peak_fraction(time, flat + np.nan, flat, 0, 40 * NS, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.peak_fraction(time, flat, flat, 0, 40 * NS, 0.0)


# SHORT PULSES
def level(time, spans):
    """+1 inside the (start, stop) spans, -1 outside, with 0.1 ns edges."""
    wave = -np.ones_like(time)
    for start, stop in spans:
        wave += 2 * (np.clip((time - start) / (0.1 * NS), 0, 1)
                     - np.clip((time - stop) / (0.1 * NS), 0, 1))
    return wave


SHORT_LOW_EDGES = [(5 * NS, 1), (20 * NS, -1), (20.6 * NS, 1), (35 * NS, -1)]


def test_short_low_carried(time):
    out = level(time, [(6 * NS, 22.5 * NS), (23.8 * NS, 36.5 * NS)])
    wrong, pulses = measure.short_pulses(time, out, SHORT_LOW_EDGES)
    assert wrong == []
    assert len(pulses) == 1
    start, width, high, settle = pulses[0]
    assert (start, high) == (20 * NS, False)
    assert width == pytest.approx(0.6 * NS)
    assert settle == pytest.approx(3.25 * NS, abs=0.01 * NS)


def test_short_low_swallowed(time):
    out = level(time, [(6 * NS, 36.5 * NS)])
    wrong, pulses = measure.short_pulses(time, out, SHORT_LOW_EDGES)
    assert wrong == [] and pulses[0][3] == 0.0


def test_short_low_loses_the_turn_on(time):
    # OUT falls after the short low and stays low for the whole second high
    out = level(time, [(6 * NS, 22.5 * NS)])
    wrong, pulses = measure.short_pulses(time, out, SHORT_LOW_EDGES)
    assert wrong == [(20.6 * NS, 35 * NS, True)]
    assert pulses[0][3] is None


def test_short_high_and_a_wrong_low(time):
    # a short high that OUT carries late, then a 4 ns high after which OUT stays high
    edges = [(12 * NS, 1), (12.8 * NS, -1), (24 * NS, 1), (28 * NS, -1)]
    out = level(time, [(14 * NS, 15.1 * NS), (25 * NS, 40 * NS)])
    wrong, pulses = measure.short_pulses(time, out, edges)
    assert wrong == [(28 * NS, time[-1], False)]
    assert [p[2] for p in pulses] == [True, True]
    assert pulses[0][3] == pytest.approx(2.35 * NS, abs=0.01 * NS)
    assert pulses[1][3] is None


def test_short_pulses_garbled(time):
    out = level(time, [(6 * NS, 22.5 * NS)])
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time, out, [(5 * NS, 1), (20 * NS, 1)])
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time, out, [])
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time, out, [(5 * NS, 1), (50 * NS, -1)])
    broken = out.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time, broken, SHORT_LOW_EDGES)
