"""Figures of a bench run, from the raw file its deck wrote.

Usage: python -m buckhold.post BENCH [--rise V/ns] [--fall V/ns] [--dir FOLDER]

Reads FOLDER/BENCH.raw (FOLDER defaults to $SIGNOFF_DIR) and the corner's
vdd, vdr and vin from $SIGNOFF_VDD, $SIGNOFF_VDR and $SIGNOFF_VIN. Prints
figures as `name = value`. Exits non-zero when the rig left its window or a
figure cannot be established.
"""

import argparse
import os
import sys

import numpy as np

from . import measure, netlist, rawfile

HELD_GAP = 20e-9
WINDOW_AFTER = 20e-9
VDR_TOLERANCE = 0.03
SETTLE = 10e-9
DEAD_TIME_VX = -0.3
DEEP_DEAD_TIME_VX = -0.9
RST_DETECTOR = "xdut.xblank.rstseen"
CASE_LIMIT = 20e-9
TRIGGER_EARLY = 0.5e-9
TRIGGER_LATE = 0.7e-9
OUT_SETTLE = 0.3e-9


class BenchError(RuntimeError):
    pass


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def rig_check(vectors, vdr, vin, rise, fall, report, cases=False):
    """VX edges within 10% of their slew and 30% overshoot; VDR within 3% between edges.

    With cases, the edges are those that follow each step of the deck's case_trigger,
    the largest move of that sense that runs near it. A ring that is still swinging can
    run into the edge, so a move already under way when the window opens counts from the
    window's start. Each rising edge's slew and starting level are read from the
    case_slew and case_base nodes at the edge, as the timing bench sets them.
    """
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    vddh = rawfile.voltage(vectors, "vddh")
    if cases:
        slews = rawfile.voltage(vectors, "case_slew")
        bases = rawfile.voltage(vectors, "case_base")
        moves = measure.fast_edges(time, vx, min_slope=2e9, min_swing=1.0)
        found = []
        for at, sense in measure.edges(time, rawfile.voltage(vectors, "case_trigger"), 0.5):
            opens = at - TRIGGER_EARLY
            mine = [(max(begin, opens), end, move_sense) for begin, end, move_sense in moves
                    if move_sense == sense and begin <= at + TRIGGER_LATE and end > opens]
            if not mine:
                raise BenchError(f"no VX edge follows the converter's step at {at * 1e9:.2f} ns")
            found.append(max(mine, key=lambda m: abs(measure.level_at(time, vx, m[1])
                                                     - measure.level_at(time, vx, m[0]))))
    else:
        # a converter's edge passes VIN/2; the ring after a cut-short edge can swing as far
        # about 0 V or VIN without passing it
        found = [(start, stop, sense) for start, stop, sense
                 in measure.fast_edges(time, vx, min_slope=1e9, min_swing=0.5 * vin)
                 if measure.level_at(time, vx, start) < vin / 2 < measure.level_at(time, vx, stop)
                 or measure.level_at(time, vx, stop) < vin / 2 < measure.level_at(time, vx, start)]
    problems = []
    worst = {+1: None, -1: None}
    for start, stop, sense in found:
        target = rise if sense > 0 else -fall
        low = 0.0
        if cases and sense > 0:
            target = measure.level_at(time, slews, start)
            low = measure.level_at(time, bases, start)
        slope = measure.edge_slope(time, vx, start - 0.2e-9, stop + 0.5e-9, low, vin,
                                   sense) / 1e9
        if abs(slope - target) > 0.1 * abs(target):
            problems.append(f"VX edge at {start * 1e9:.2f} ns has {slope:.1f} V/ns, "
                            f"not {target:.0f} V/ns +- 10%")
        error = slope / target - 1
        if worst[sense] is None or abs(error) > abs(worst[sense][1]):
            worst[sense] = (slope, error)
    if worst[+1] is not None and cases:
        report("vx_rise_error_pct", 100 * worst[+1][1])
    elif worst[+1] is not None:
        report("vx_rise_vpns", worst[+1][0])
    if worst[-1] is not None:
        report("vx_fall_vpns", worst[-1][0])
    peak, low = float(np.max(vx)), float(np.min(vx))
    report("vx_peak_v", peak)
    report("vx_min_v", low)
    # Overshoot is judged after the edges only: the deadtime bench holds the pin at -1.0 V in
    # dead time on purpose, which is past 30% of a VIN of 3.0 V.
    ringing = np.zeros_like(time, dtype=bool)
    for start, stop, _ in found:
        ringing |= (time >= start) & (time <= stop + WINDOW_AFTER)
    if found:
        peak, low = float(np.max(vx[ringing])), float(np.min(vx[ringing]))
    if found and peak > 1.3 * vin:
        problems.append(f"VX overshoots to {peak:.2f} V, past 30% of {vin} V")
    if found and low < -0.3 * vin:
        problems.append(f"VX undershoots to {low:.2f} V, past 30% of {vin} V")

    quiet = time >= SETTLE
    for start, stop, _ in found:
        quiet &= ~((time >= start - 1e-9) & (time <= stop + WINDOW_AFTER))
    if not quiet.any():
        raise BenchError("no time outside edge windows to check VDR")
    supply = (vddh - vx)[quiet]
    report("vdr_min_v", float(supply.min()))
    report("vdr_max_v", float(supply.max()))
    if supply.min() < (1 - VDR_TOLERANCE) * vdr or supply.max() > (1 + VDR_TOLERANCE) * vdr:
        problems.append(f"VDR spans {supply.min():.3f}..{supply.max():.3f} V, outside "
                        f"{vdr} V +- 3%")
    if problems:
        raise BenchError("rig out of its window: " + "; ".join(problems))
    return found


def output_edges(vectors):
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    out = rawfile.voltage(vectors, "out") - vx
    half = (rawfile.voltage(vectors, "vddh") - vx) / 2
    if np.any(half <= 0):
        raise BenchError("VDR is not positive over the whole run")
    return measure.edges(time, out, half)


def input_edges(vectors, vdd):
    return measure.edges(vectors["time"], rawfile.voltage(vectors, "in"), vdd / 2)


def function_figures(vectors, vdd, report):
    expected = measure.expected_edges(input_edges(vectors, vdd))
    if len(expected) < 4:
        raise BenchError("the function bench gave fewer than four input edges")
    report("errors", measure.edge_errors(expected, output_edges(vectors)), integer=True)


def short_pulse_figures(vectors, vdd, report):
    """OUT over long IN states and the short lows and highs between them.

    wrong_ends counts the IN intervals of 10 ns or more at whose end OUT is on the
    other side of VDR/2 from IN. turn_on_ns and turn_off_ns are the longest times from
    the end of a short low (high) until OUT is high (low) for good, over the pulses
    where it gets there.
    """
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    half = (rawfile.voltage(vectors, "vddh") - vx) / 2
    out = rawfile.voltage(vectors, "out") - vx - half
    wrong, pulses = measure.short_pulses(time, out, input_edges(vectors, vdd))
    for start, width, high, settle in pulses:
        after = "rose" if not high else "fell"
        shown = (f"{'high' if high else 'low'} of {width * 1e9:.2f} ns at {start * 1e9:.2f} ns: ")
        if settle is None:
            shown += f"OUT not {'low' if high else 'high'} at the next IN edge"
        elif settle == 0:
            shown += f"OUT stayed {'low' if high else 'high'}"
        else:
            shown += f"OUT settled {settle * 1e9:.3f} ns after IN {after}"
        print(shown)
    for start, end, high in wrong:
        print(f"IN {'high' if high else 'low'} from {start * 1e9:.2f} to {end * 1e9:.2f} ns "
              f"ends with OUT {'low' if high else 'high'}")
    for high, name in ((False, "turn_on_ns"), (True, "turn_off_ns")):
        mine = [p for p in pulses if p[2] == high]
        if not mine:
            raise BenchError(f"the bench holds no short {'high' if high else 'low'}")
        settled = [settle for _, _, _, settle in mine if settle is not None]
        if settled:
            report(name, max(settled) * 1e9)
        else:
            print(f"{name}: OUT reached IN's level after no short {'high' if high else 'low'}")
    report("wrong_ends", len(wrong), integer=True)


def delay_figures(vectors, vdd, report, dead_time=False):
    """Delays at VX = 0 and VIN, and rising delays in dead time.

    An IN edge with VX below DEAD_TIME_VX finds VX on the low side's body
    diode. Rising edges there count at the 0.7 V level down to DEEP_DEAD_TIME_VX
    and at the 1.0 V level below it. A missing OUT edge is an error at every
    level; the falling IN edge after a missing turn-on finds OUT still low and
    is not counted again. The delay bench reports the edges away from dead time
    and may hold none in it; the deadtime bench reports the dead-time edges and
    needs no rising edge away from it.
    """
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    outputs = output_edges(vectors)
    pairs = measure.delays(input_edges(vectors, vdd), outputs, time[-1], strict=False)
    normal, dead, deep, missing = [], [], [], []
    after_missing = False
    for index, (start, sense, delay) in enumerate(pairs):
        level = measure.level_at(time, vx, start)
        shown = "none" if delay is None else f"{delay * 1e9:.3f} ns"
        print(f"edge at {start * 1e9:.2f} ns, {'rising' if sense > 0 else 'falling'}, "
              f"VX {level:.2f} V: {shown}")

        # a latch that half flips can carry OUT across and fall back; that edge is not carried
        if delay is not None:
            stop = pairs[index + 1][0] if index + 1 < len(pairs) else time[-1]
            back = [t for t, s in outputs if s != sense and start + delay < t < stop]
            if back:
                print(f"OUT went back {(back[0] - start - delay) * 1e9:.3f} ns later, "
                      "before the next IN edge")
                delay = None
        if after_missing and sense < 0 and delay is None:
            print("OUT was still low from the missing turn-on before it")
            after_missing = False
            continue
        after_missing = delay is None and sense > 0
        if delay is None:
            missing.append(f"{start * 1e9:.2f} ns (VX {level:.2f} V)")
        elif level >= DEAD_TIME_VX:
            normal.append((sense, delay))
        elif sense < 0:
            raise BenchError(f"the falling IN edge at {start * 1e9:.2f} ns finds VX at "
                             f"{level:.2f} V, and no figure covers falling edges in dead time")
        elif level >= DEEP_DEAD_TIME_VX:
            dead.append((delay, level))
        else:
            deep.append((delay, level))
    if missing:
        raise BenchError("no OUT edge after the IN edge at " + ", ".join(missing))
    rising = [d for s, d in normal if s > 0]
    falling = [d for s, d in normal if s < 0]
    if not dead_time:
        if dead or deep:
            raise BenchError("the delay bench holds rising edges in dead time, which the "
                             "deadtime bench reports")
        if not rising or not falling:
            raise BenchError("the delay bench needs rising and falling edges away from dead time")
        report("tpd_rise_ns", max(rising) * 1e9)
        report("tpd_fall_ns", max(falling) * 1e9)
        report("tpd_ns", max(rising + falling) * 1e9)
        return
    if not dead or not deep:
        raise BenchError("the deadtime bench needs rising edges in dead time at the 0.7 V and "
                         "the 1.0 V level")
    report("tpd_deadtime_ns", max(d for d, _ in dead) * 1e9)
    report("deadtime_vx_v", min(v for _, v in dead))
    report("tpd_1v0_ns", max(d for d, _ in deep) * 1e9)
    report("deadtime_1v0_vx_v", min(v for _, v in deep))


def glitch_figures(vectors, vdd, vdr, vin, found, report):
    time = vectors["time"]
    vin_wave = rawfile.voltage(vectors, "in")
    out = rawfile.voltage(vectors, "out")
    vx = rawfile.voltage(vectors, "vx")
    vddh = rawfile.voltage(vectors, "vddh")
    voa = rawfile.voltage(vectors, "xdut.voa")
    vob = rawfile.voltage(vectors, "xdut.vob")
    blk = rawfile.voltage(vectors, "xdut.blk")
    # the detector is judged where no RST is on: a RST held as a level (pulse_gen's power-up
    # hold) is one it must see
    rst_on = rawfile.voltage(vectors, "xdut.rst") > vdd / 2
    detector = np.where(rst_on, vx, rawfile.voltage(vectors, RST_DETECTOR))
    changes = [t for t, _ in input_edges(vectors, vdd)]
    groups = {"glitch_low_frac": [], "glitch_high_frac": [], "glitch_switch_frac": []}
    droops, margins, detected = [], [], []
    for start, stop, sense in found:
        later = [t for t in changes if t > start]
        end = min([stop + WINDOW_AFTER, time[-1]] + later)
        high = measure.level_at(time, vin_wave, start) > vdd / 2
        fraction = measure.glitch_fraction(time, out, vx, vddh, start - 0.2e-9, end, high, vdr)
        droops.append(measure.droop_fraction(time, voa, vob, vx, vddh, start - 0.2e-9, end,
                                             high, vdr))
        held = not any(start - HELD_GAP <= t <= start for t in changes)
        key = "glitch_switch_frac" if not held else (
            "glitch_high_frac" if high else "glitch_low_frac")
        groups[key].append(fraction)
        # a converter's falling edge follows a RST, which the detector must see
        if held or sense > 0:
            detected.append(measure.peak_fraction(time, detector, vx, start - 0.2e-9, end, vdr))
            during = rst_on[(time >= start - 0.2e-9) & (time <= end)]
            if during.any():
                print(f"RST on for {100 * during.mean():.0f}% of the window of the VX edge at "
                      f"{start * 1e9:.2f} ns, left out of rst_detect_frac")
        if not held and sense > 0:
            begin, finish = measure.edge_span(time, vx, start - 1e-9, stop + 1e-9, 0.0, vin)
            margins.append(measure.blanking_margin(time, blk, vx, vddh, begin, finish))
    for key in ("glitch_low_frac", "glitch_high_frac"):
        if not groups[key]:
            raise BenchError(f"no VX edge with IN held {'high' if 'high' in key else 'low'}")
    if not margins:
        raise BenchError("no positive edge of the converter's own to judge BLK by")
    every = []
    for key, values in groups.items():
        if values:
            report(key, max(values))
            every += values
    report("glitch_frac", max(every))
    report("latch_droop_frac", max(droops))
    report("blk_margin_ns", min(margins) * 1e9)
    report("rst_detect_frac", max(detected))


def timing_figures(vectors, vdd, vdr, vin, found, report):
    """Delays, held state and BLK's timing over the timing bench's cases.

    A case starts at each rising IN edge; its converter delay (negative for none), slew
    and starting level are read from the deck's case nodes there. Every IN edge must
    give exactly one OUT edge of its sense, within 20 ns and before the next IN edge.
    """
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    vddh = rawfile.voltage(vectors, "vddh")
    out = rawfile.voltage(vectors, "out")
    blk = rawfile.voltage(vectors, "xdut.blk")
    delays = rawfile.voltage(vectors, "case_delay")
    slews = rawfile.voltage(vectors, "case_slew")
    bases = rawfile.voltage(vectors, "case_base")
    inputs = input_edges(vectors, vdd)
    outputs = output_edges(vectors)
    starts = [t for t, s in inputs if s > 0]
    if not starts:
        raise BenchError("the timing bench gave no rising IN edge")
    # a high shorter than the delay gives an OUT pulse that starts after IN falls
    if len(outputs) != len(inputs):
        raise BenchError(f"{len(inputs)} IN edges gave {len(outputs)} OUT edges")
    pairs = []
    for (start, sense), (at, out_sense) in zip(inputs, outputs):
        if out_sense != sense or not start <= at <= start + CASE_LIMIT:
            raise BenchError(f"the IN edge at {start * 1e9:.2f} ns has no OUT edge of its "
                             f"sense within {CASE_LIMIT * 1e9:.0f} ns, in order")
        pairs.append((start, sense, at - start))
    spans = measure.high_spans(time, blk, vx, vddh)
    cases = []
    for index, (start, sense, delay) in enumerate(pairs):
        if sense > 0:
            stop = starts[starts.index(start) + 1] if start != starts[-1] else time[-1]
            cases.append({"start": start, "stop": stop,
                          "d": measure.level_at(time, delays, start),
                          "slew": measure.level_at(time, slews, start),
                          "base": measure.level_at(time, bases, start), "rise": delay})
        else:
            if not cases:
                raise BenchError("the timing bench starts with a falling IN edge")
            cases[-1].update(fall=delay, high=start - cases[-1]["start"], fall_at=start)

    leads, ends, widths = [], [], []
    for case in cases:
        if "fall" not in case:
            raise BenchError(f"the case at {case['start'] * 1e9:.1f} ns has no falling IN edge")
        # BLK's span that starts after this case's rising IN edge
        mine = [(r, f) for r, f in spans if r is not None and case["start"] < r < case["stop"]]
        if not mine or mine[0][1] is None:
            raise BenchError(f"BLK does not rise and fall in the case at "
                             f"{case['start'] * 1e9:.1f} ns")
        blk_rise, blk_fall = mine[0]
        shown = (f"case at {case['start'] * 1e9:.1f} ns: high {case['high'] * 1e9:.2f} ns, "
                 + ("no edge" if case["d"] < 0 else
                    f"d {case['d']:.2f} ns, {case['slew']:.0f} V/ns from {case['base']:.2f} V")
                 + f"; rise {case['rise'] * 1e9:.3f} ns, fall {case['fall'] * 1e9:.3f} ns; "
                 f"BLK {(blk_rise - case['start']) * 1e9:.3f}..{(blk_fall - case['start']) * 1e9:.3f}"
                 " ns after IN rises")
        if case["d"] < 0:
            widths.append(blk_fall - blk_rise)
            ends.append(blk_fall - case["fall_at"])
        for begin_edge, stop_edge, edge_sense in found:
            if edge_sense < 0 or not case["start"] < begin_edge < case["stop"]:
                continue
            if case["d"] < 0:
                raise BenchError(f"a VX edge at {begin_edge * 1e9:.2f} ns in a case with none")
            begin, finish = measure.edge_span(time, vx, begin_edge - 1e-9, stop_edge + 1e-9,
                                              case["base"], vin)
            lead, lag = measure.blanking_lead_lag(time, blk, vx, vddh, begin, finish)
            shown += f"; edge lead {lead * 1e9:.3f} ns, lag {lag * 1e9:.3f} ns"
            leads.append((case["d"], lead))
        print(shown)
    if not widths:
        raise BenchError("the timing bench holds no case without a converter edge")
    if not leads:
        raise BenchError("the timing bench holds no converter edge")
    rising = [c["rise"] for c in cases]
    falling = [c["fall"] for c in cases]
    report("tpd_rise_ns", max(rising) * 1e9)
    report("tpd_fall_ns", max(falling) * 1e9)
    report("tpd_ns", max(rising + falling) * 1e9)
    glitch_timing(vectors, vdr, found, outputs, report)
    shortest = min(d for d, _ in leads)
    report("blk_lead_ns", min(lead for d, lead in leads if d == shortest) * 1e9)
    report("blk_lead_d_ns", shortest)
    report("blk_width_ns", max(widths) * 1e9)
    report("blk_end_ns", max(ends) * 1e9)


def glitch_timing(vectors, vdr, found, outputs, report):
    """Worst excursion of OUT toward the wrong rail around each VX edge, in VDR.

    The window runs from 0.2 ns before the edge to 20 ns after it, and is cut to OUT's
    settled stretch: from OUT_SETTLE after OUT's edge before it to OUT_SETTLE before the
    next. An OUT edge there is a commanded one (every OUT edge is paired with an IN edge).
    """
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    vddh = rawfile.voltage(vectors, "vddh")
    out = rawfile.voltage(vectors, "out")
    worst, judged = 0.0, 0
    for start, stop, _ in found:
        begin, end = start - 0.2e-9, min(stop + WINDOW_AFTER, time[-1])
        before = [(t, s) for t, s in outputs if t <= begin + OUT_SETTLE]
        after = [t for t, _ in outputs if t > begin + OUT_SETTLE]
        high = before[-1][1] > 0 if before else False
        if before:
            begin = max(begin, before[-1][0] + OUT_SETTLE)
        if after:
            end = min(end, after[0] - OUT_SETTLE)
        if end - begin < OUT_SETTLE:
            print(f"VX edge at {start * 1e9:.2f} ns meets OUT's own edge: no settled window")
            continue
        worst = max(worst, measure.glitch_fraction(time, out, vx, vddh, begin, end, high, vdr))
        judged += 1
    if not judged:
        raise BenchError("no VX edge met a settled OUT")
    report("glitch_frac", worst)
    report("glitch_edges", judged, integer=True)


def fast_edge_windows(vectors, found, rated):
    """Time mask of the windows round rising edges faster than rated V/ns (case_slew)."""
    time = vectors["time"]
    slews = rawfile.voltage(vectors, "case_slew")
    mask = np.zeros_like(time, dtype=bool)
    for start, stop, sense in found:
        if sense > 0 and measure.level_at(time, slews, start) > rated * 1.01:
            mask |= (time >= start - 1e-9) & (time <= stop + WINDOW_AFTER)
    return mask


def stress_figures(vectors, folder, report, beyond=None):
    """stress_v over the run; with beyond (a time mask), stress_v outside it and
    stress_beyond_v inside it."""
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing, so the devices are unknown")
        with open(path) as handle:
            texts.append(handle.read())
    found = netlist.devices("\n".join(texts), "xdut")
    if not found:
        raise BenchError("no 1.8 V device found under xdut")
    zero = np.zeros_like(vectors["time"])
    parts = [("stress_v", None)]
    if beyond is not None:
        if beyond.all():
            raise BenchError("the windows of the fast edges cover the whole run")
        parts = [("stress_v", ~beyond)] + ([("stress_beyond_v", beyond)] if beyond.any() else [])
    for name, mask in parts:
        worst, where = -1.0, None
        for path, _, nodes in found:
            waves = [zero if node == "0" else rawfile.voltage(vectors, node) for node in nodes]
            if mask is not None:
                waves = [wave[mask] for wave in waves]
            value = measure.pair_stress(waves)
            if value > worst:
                worst, where = value, path
        report(name, worst)
        print(f"{name}: worst at {where} among {len(found)} devices of 1.8 V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buckhold.post")
    parser.add_argument("bench")
    parser.add_argument("--rise", type=float, default=50.0, help="rising VX slew, V/ns")
    parser.add_argument("--fall", type=float, default=20.0, help="falling VX slew, V/ns")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    def report(name, value, integer=False):
        print(f"{name} = {int(value)}" if integer else f"{name} = {value:.6g}")

    try:
        if not args.dir:
            raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
        vdd, vdr, vin = (corner_value(name) for name in ("vdd", "vdr", "vin"))
        vectors = rawfile.read(os.path.join(args.dir, f"{args.bench}.raw"))
        if "time" not in vectors:
            raise BenchError("the raw file holds no transient")
        found = rig_check(vectors, vdr, vin, args.rise, args.fall, report,
                          cases=args.bench == "timing")
        if args.bench == "function":
            function_figures(vectors, vdd, report)
        elif args.bench == "short_pulse":
            short_pulse_figures(vectors, vdd, report)
        elif args.bench in ("delay", "deadtime"):
            delay_figures(vectors, vdd, report, dead_time=args.bench == "deadtime")
        elif args.bench == "timing":
            timing_figures(vectors, vdd, vdr, vin, found, report)
            # the datasheet rates the positive edge at --rise; faster cases are judged for
            # timing and their stress is printed apart
            stress_figures(vectors, args.dir, report,
                           beyond=fast_edge_windows(vectors, found, args.rise))
        elif args.bench.startswith("dvdt"):
            glitch_figures(vectors, vdd, vdr, vin, found, report)
            stress_figures(vectors, args.dir, report)
        elif args.bench not in ("current", "static"):
            raise BenchError(f"no figures are defined for bench {args.bench}")
    except (BenchError, measure.MeasureError, rawfile.RawError, netlist.NetlistError,
            OSError, ValueError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
