"""Delay, edge, glitch and stress extraction from bench waveforms.

Times are in seconds, voltages in volts. Every function raises MeasureError
rather than return a figure it could not establish.
"""

import numpy as np
from scipy.interpolate import interp1d


class MeasureError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("waveform has fewer than three points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds nan or inf")
        out.append(signal)
    return time, out


# EDGES
def edges(time, signal, threshold, low=0.4, high=0.6):
    """Edges of signal/threshold-normalised crossings with hysteresis.

    threshold is the 50% level (scalar or array, the same length as time).
    An edge is counted once the signal has passed from below low*2*threshold
    to above high*2*threshold (or back); its time is the last 50% crossing.
    Returns a list of (time, +1 rising or -1 falling).
    """
    time, (signal,) = _check(time, signal)
    level = np.broadcast_to(np.asarray(threshold, dtype=float), time.shape)
    if np.any(level <= 0):
        raise MeasureError("threshold must be positive")
    ratio = signal / (2.0 * level)
    state = 1 if ratio[0] > 0.5 else 0
    result = []
    last_cross = None
    for index in range(1, time.size):
        before, after = ratio[index - 1] - 0.5, ratio[index] - 0.5
        if before * after <= 0 and before != after:
            fraction = before / (before - after)
            last_cross = time[index - 1] + fraction * (time[index] - time[index - 1])
        if state == 0 and ratio[index] > high:
            result.append((last_cross if last_cross is not None else time[index], +1))
            state = 1
        elif state == 1 and ratio[index] < low:
            result.append((last_cross if last_cross is not None else time[index], -1))
            state = 0
    return result


def level_at(time, signal, at):
    time, (signal,) = _check(time, signal)
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:.3e} s lies outside the waveform")
    return float(interp1d(time, signal)(at))


# DELAY
def delays(input_edges, output_edges, end_time, limit=20e-9, strict=True):
    """Pair every input edge with the first output edge of the same sense.

    The output edge must come after the input edge and before the next input
    edge (and within limit). Returns a list of (input time, sense, delay).
    A waveform that ends before the window closes raises MeasureError; so
    does a missing output edge, unless strict is false, when its delay is None.
    """
    result = []
    for index, (start, sense) in enumerate(input_edges):
        stop = input_edges[index + 1][0] if index + 1 < len(input_edges) else end_time
        stop = min(stop, start + limit)
        found = [t for t, s in output_edges if s == sense and start <= t <= stop]
        if not found:
            if end_time < start + limit and index + 1 == len(input_edges):
                raise MeasureError(f"waveform ends {end_time - start:.3e} s after the edge at "
                                   f"{start:.3e} s, before any output edge")
            if not strict:
                result.append((start, sense, None))
                continue
            raise MeasureError(f"no output edge after the {'rising' if sense > 0 else 'falling'}"
                               f" input edge at {start:.3e} s")
        result.append((start, sense, found[0] - start))
    return result


# FUNCTION
def expected_edges(input_edges, min_high=0.0, min_low=0.0):
    """The output edges expected from the input, with the stretch rule.

    A high shorter than min_high ends min_high after its start, and a low
    shorter than min_low likewise; a stretch that swallows the next edges
    merges the pulses, so no pulse is ever dropped or truncated.
    """
    result = []
    for time, sense in input_edges:
        if result and result[-1][1] == sense:
            raise MeasureError("input edges do not alternate")
        if result:
            previous_time, previous_sense = result[-1]
            shortest = min_high if previous_sense > 0 else min_low
            if time < previous_time + shortest:
                time = previous_time + shortest
        result.append((time, sense))
    return result


def edge_errors(expected, actual, window=5e-9):
    """Count expected edges not matched within window, plus unmatched actual edges.

    An actual edge matches an expected one of the same sense that lies at or
    before it by at most window. A dropped or truncated pulse counts 2.
    """
    return sum(edge_mismatch(expected, actual, window))


def edge_mismatch(expected, actual, window=5e-9):
    """(expected edges lost, actual edges extra), matched as in edge_errors."""
    for edge_list in (expected, actual):
        for edge in edge_list:
            if len(edge) != 2 or edge[1] not in (1, -1) or not np.isfinite(edge[0]):
                raise MeasureError(f"not an edge: {edge!r}")
    used = [False] * len(actual)
    missed = 0
    for time, sense in expected:
        match = None
        for index, (actual_time, actual_sense) in enumerate(actual):
            if not used[index] and actual_sense == sense and time <= actual_time <= time + window:
                match = index
                break
        if match is None:
            missed += 1
        else:
            used[match] = True
    return missed, used.count(False)


def short_pulses(time, out, input_edges, min_length=10e-9):
    """OUT's state over each IN interval, for a command of long states and short pulses.

    out is OUT's level relative to its threshold (positive means high). Returns
    (wrong_ends, pulses). wrong_ends lists the IN intervals of min_length or more,
    as (start, end, IN high), at whose end OUT is on the other side. pulses lists each
    shorter interval between two long ones as (start, width, IN high during it,
    settle), where settle is the time from the interval's end until OUT last
    crossed to IN's level before the next IN edge (0.0 if it never left that level,
    None if it is not there at that edge).
    """
    time, (out,) = _check(time, out)
    if not input_edges:
        raise MeasureError("no input edge")
    for index, (at, sense) in enumerate(input_edges):
        if sense not in (1, -1) or not time[0] < at < time[-1]:
            raise MeasureError(f"not an input edge inside the waveform: {(at, sense)!r}")
        if index and (sense == input_edges[index - 1][1] or at <= input_edges[index - 1][0]):
            raise MeasureError("input edges do not alternate in time order")
    bounds = [time[0]] + [at for at, _ in input_edges] + [time[-1]]
    highs = [input_edges[0][1] < 0] + [sense > 0 for _, sense in input_edges]
    intervals = list(zip(bounds[:-1], bounds[1:], highs))

    def high_at(at):
        return level_at(time, out, at) > 0

    wrong = [(start, end, high) for start, end, high in intervals
             if end - start >= min_length and high_at(end) != high]
    pulses = []
    for index in range(1, len(intervals) - 1):
        start, end, high = intervals[index]
        if end - start >= min_length:
            continue
        following_end = intervals[index + 1][1]
        if min(intervals[index - 1][1] - intervals[index - 1][0],
               following_end - end) < min_length:
            continue
        settle = None
        if high_at(following_end) != high:
            mask = (time >= start) & (time <= following_end)
            times, levels = time[mask], out[mask]
            crossed = np.nonzero((levels[1:] > 0) != (levels[:-1] > 0))[0]
            settle = 0.0
            if crossed.size:
                last = crossed[-1]
                at = times[last] + levels[last] / (levels[last] - levels[last + 1]) * (
                    times[last + 1] - times[last])
                settle = max(0.0, float(at) - end)
        pulses.append((start, end - start, high, settle))
    return wrong, pulses


# SWITCHING NODE
def fast_edges(time, vx, min_slope=1e9, min_swing=1.0):
    """Fast VX edges: (start, end, sense) of runs where |dVX/dt| > min_slope/4.

    A run is kept when its swing exceeds min_swing and its peak slope exceeds
    min_slope (V/s). Slow moves of VX are not edges.
    """
    time, (vx,) = _check(time, vx)
    slope = np.gradient(vx, time)
    active = np.abs(slope) > min_slope / 4
    result = []
    index = 0
    while index < time.size:
        if not active[index]:
            index += 1
            continue
        start = index
        sense = np.sign(slope[index])
        while index < time.size and active[index] and np.sign(slope[index]) == sense:
            index += 1
        stop = min(index, time.size - 1)
        swing = abs(vx[stop] - vx[start])
        if swing >= min_swing and np.max(np.abs(slope[start:stop + 1])) > min_slope:
            result.append((time[start], time[stop], int(sense)))
    return result


def edge_slope(time, vx, start, stop, low_level, high_level, sense=None):
    """20-80% slope (V/s, signed) of the VX edge between start and stop.

    sense (+1 or -1) names the edge's direction; without it the direction is read
    from the window's ends. The edge is found at its first 50% crossing of that sense
    in the window, and its 20% and 80% points are the nearest crossings on either
    side, so an edge of the other sense just before or after it is left out.
    """
    time, (vx,) = _check(time, vx)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError("edge has too few points")
    swing = high_level - low_level
    if swing <= 0:
        raise MeasureError("edge levels are not ordered")
    segment_time, segment = time[mask], vx[mask]
    rising = segment[-1] > segment[0] if sense is None else sense > 0
    share = (segment - low_level) / swing
    if not rising:
        share = 1.0 - share
    past = np.nonzero((share[1:] >= 0.5) & (share[:-1] < 0.5))[0]
    if past.size == 0:
        raise MeasureError("edge never crosses its 50% level")
    middle = past[0] + 1

    def crossing(index_before, level):
        v0, v1 = share[index_before], share[index_before + 1]
        t0, t1 = segment_time[index_before], segment_time[index_before + 1]
        return t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    below = np.nonzero(share[:middle] < 0.2)[0]
    above = np.nonzero(share[middle:] >= 0.8)[0]
    if below.size == 0:
        raise MeasureError("edge starts above its 20% level")
    if above.size == 0:
        raise MeasureError("edge never reaches its 80% level")
    first = crossing(below[-1], 0.2)
    last = crossing(middle + above[0] - 1, 0.8)
    if last <= first:
        raise MeasureError("edge's 80% point precedes its 20% point")
    return (0.6 * swing if rising else -0.6 * swing) / (last - first)


# GLITCH
def glitch_fraction(time, out, vx, vddh, start, stop, expected_high, vdr):
    """Worst excursion of OUT toward the wrong rail over [start, stop], in VDR.

    Held high, OUT is measured down from VDDH; held low, up from VX. A flip
    reads about 1; the figure is clipped to 0..1.
    """
    time, (out, vx, vddh) = _check(time, out, vx, vddh)
    if vdr <= 0:
        raise MeasureError("vdr must be positive")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s holds too few points")
    if expected_high:
        excursion = vddh[mask] - out[mask]
    else:
        excursion = out[mask] - vx[mask]
    return float(np.clip(np.max(excursion) / vdr, 0.0, 1.0))


# STRESS
def pair_stress(voltages):
    """Largest |V(a) - V(b)| over time among one device's terminal waveforms."""
    worst = 0.0
    for first in range(len(voltages)):
        for second in range(first + 1, len(voltages)):
            worst = max(worst, float(np.max(np.abs(voltages[first] - voltages[second]))))
    return worst


# BLANKING
def edge_span(time, vx, start, stop, low_level, high_level, low=0.1, high=0.9):
    """(begin, end) of a rising VX edge found near [start, stop]: its last crossing of
    the 10% level before the 50% point and its first crossing of the 90% level after it."""
    time, (vx,) = _check(time, vx)
    swing = high_level - low_level
    if swing <= 0:
        raise MeasureError("edge levels are not ordered")
    share = (vx - low_level) / swing
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 2:
        raise MeasureError("edge has too few points")
    middle = window[np.argmax(share[window] >= 0.5)]
    if share[middle] < 0.5:
        raise MeasureError("edge never reaches its 50% level")
    below = np.nonzero(share[:middle + 1] <= low)[0]
    above = np.nonzero(share[middle:] >= high)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("edge has no 10% or no 90% point")
    return float(time[below[-1]]), float(time[middle + above[0]])


def blanking_lead_lag(time, blk, vx, vddh, begin, end):
    """BLK's lead before begin and its lag after end, in seconds.

    BLK counts as high above half of VDR. Where BLK is low for part of
    [begin, end], both figures are minus the time it is low there.
    """
    time, (blk, vx, vddh) = _check(time, blk, vx, vddh)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError("edge lies outside the waveform")
    high = (blk - vx) > (vddh - vx) / 2
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("edge has too few points")
    if not high[inside].all():
        steps = np.diff(time)
        low_time = float(np.sum(steps[~high[:-1] & inside[:-1]]))
        gap = -max(low_time, float(np.min(steps[inside[:-1]])))
        return gap, gap
    first = np.searchsorted(time, begin)
    last = np.searchsorted(time, end, side="right") - 1
    rise = first
    while rise > 0 and high[rise - 1]:
        rise -= 1
    fall = last
    while fall < time.size - 1 and high[fall + 1]:
        fall += 1
    return float(begin - time[rise]), float(time[fall] - end)


def blanking_margin(time, blk, vx, vddh, begin, end):
    """The smaller of BLK's lead before begin and its lag after end, in seconds."""
    return min(blanking_lead_lag(time, blk, vx, vddh, begin, end))


def peak_fraction(time, node, vx, start, stop, vdr):
    """Highest level of node above VX over [start, stop], in VDR, clipped to 0..1."""
    time, (node, vx) = _check(time, node, vx)
    if vdr <= 0:
        raise MeasureError("vdr must be positive")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s holds too few points")
    return float(np.clip(np.max(node[mask] - vx[mask]) / vdr, 0.0, 1.0))


def high_spans(time, signal, vx, vddh):
    """(rise, fall) times of the spans where signal - VX is above VDR/2.

    A span still high at the end has fall None; one high from the start has rise None.
    """
    time, (signal, vx, vddh) = _check(time, signal, vx, vddh)
    half = (vddh - vx) / 2
    if np.any(half <= 0):
        raise MeasureError("VDR is not positive")
    spans = []
    rise = None if signal[0] - vx[0] > half[0] else False
    for at, sense in edges(time, signal - vx, half):
        if sense > 0:
            rise = at
        elif rise is not False:
            spans.append((rise, at))
            rise = False
    if rise is not False:
        spans.append((rise, None))
    return spans


def droop_fraction(time, voa, vob, vx, vddh, start, stop, expected_high, vdr):
    """Worst excursion of either latch node toward its wrong rail over [start, stop], in VDR."""
    time, (voa, vob, vx, vddh) = _check(time, voa, vob, vx, vddh)
    if vdr <= 0:
        raise MeasureError("vdr must be positive")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s holds too few points")
    high_node, low_node = (voa, vob) if expected_high else (vob, voa)
    excursion = np.maximum(vddh[mask] - high_node[mask], low_node[mask] - vx[mask])
    return float(np.clip(np.max(excursion) / vdr, 0.0, 1.0))
