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


class BenchError(RuntimeError):
    pass


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def rig_check(vectors, vdr, vin, rise, fall, report):
    """VX edges within 10% of their slew and 30% overshoot; VDR within 3% between edges."""
    time = vectors["time"]
    vx = rawfile.voltage(vectors, "vx")
    vddh = rawfile.voltage(vectors, "vddh")
    found = measure.fast_edges(time, vx, min_slope=1e9, min_swing=0.5 * vin)
    problems = []
    worst = {+1: None, -1: None}
    for start, stop, sense in found:
        slope = measure.edge_slope(time, vx, start - 0.2e-9, stop + 0.5e-9, 0.0, vin) / 1e9
        target = rise if sense > 0 else -fall
        if abs(slope - target) > 0.1 * abs(target):
            problems.append(f"VX edge at {start * 1e9:.2f} ns has {slope:.1f} V/ns, "
                            f"not {target:.0f} V/ns +- 10%")
        if worst[sense] is None or abs(slope - target) > abs(worst[sense] - target):
            worst[sense] = slope
    if worst[+1] is not None:
        report("vx_rise_vpns", worst[+1])
    if worst[-1] is not None:
        report("vx_fall_vpns", worst[-1])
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
    changes = [t for t, _ in input_edges(vectors, vdd)]
    groups = {"glitch_low_frac": [], "glitch_high_frac": [], "glitch_switch_frac": []}
    droops, margins = [], []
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


def stress_figures(vectors, folder, report):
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
    worst, where = -1.0, None
    for path, _, nodes in found:
        waves = [zero if node == "0" else rawfile.voltage(vectors, node) for node in nodes]
        value = measure.pair_stress(waves)
        if value > worst:
            worst, where = value, path
    report("stress_v", worst)
    print(f"worst stress at {where} among {len(found)} devices of 1.8 V")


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
        found = rig_check(vectors, vdr, vin, args.rise, args.fall, report)
        if args.bench == "function":
            function_figures(vectors, vdd, report)
        elif args.bench in ("delay", "deadtime"):
            delay_figures(vectors, vdd, report, dead_time=args.bench == "deadtime")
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
