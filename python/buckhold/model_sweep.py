"""Long sweeps on the fitted Verilog-A model: VX slew, and 10 MHz duty.

Usage: python -m buckhold.model_sweep dvdt|duty --fit FOLDER --work FOLDER

The fit folder is a run of the model bench (its header.spice, fit.spice and
command.log). Prints one line a case and exits non-zero when a run fails.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

from . import measure, post, rawfile
from .model_fit import ROOT, STDCELLS, FitError

NS = 1e-9
SLEWS_V_PER_NS = [1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000]
DUTIES_PCT = [1, 2, 5, 10, 20, 30, 50, 70, 80, 90, 95, 98, 99]
PERIOD = 100 * NS
PERIODS = 20
GAP = 25 * NS
CONVERTER_LAG = 2 * NS
RUN_LIMIT_S = 600


class SweepError(RuntimeError):
    pass


def fit_figures(folder):
    """The corner and the model's delays printed by a model bench run."""
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    found = {}
    for name in ("model_tpd_rise_ns", "model_tpd_fall_ns"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise SweepError(f"the model bench run in {folder} printed no {name}")
        found[name] = float(match.group(1))
    return found


def header_value(text, name):
    """The value of `.param NAME=VALUE` in a run's header."""
    match = re.search(rf"^\.param {name}=([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise SweepError(f"the header sets no {name}")
    return float(match.group(1))


def pwl(points):
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"pwl({text})"


# DV/DT
def dvdt_schedule(slew, tpd_rise, tpd_fall, vin):
    """IN, BLK-window and VX points, and the judged windows, for one slew in V/s.

    Windows are (start, stop, expected_high, case) with case low, high or converter.
    """
    ramp = vin / slew
    t = 10 * NS
    vx, command, blank, windows = [(0, 0)], [(0, 0)], [], []

    def edge(start, rising, expected_high, case):
        nonlocal t
        low, high = (0.0, vin) if rising else (vin, 0.0)
        vx.extend([(start, low), (start + ramp, high)])
        windows.append((start, start + ramp + GAP - 1 * NS, expected_high, case))
        if case != "converter":
            blank.append((start - 1 * NS, start + ramp + 1 * NS))
        t = start + ramp + GAP

    def command_edge(at, high):
        command.extend([(at, 0 if high else 1), (at + 0.01 * NS, 1 if high else 0)])

    edge(t, True, False, "low")
    edge(t, False, False, "low")
    command_edge(t, True)
    t += GAP
    edge(t, True, True, "high")
    edge(t, False, True, "high")
    command_edge(t, False)
    t += GAP
    command_edge(t, True)
    edge(t + tpd_rise + CONVERTER_LAG, True, True, "converter")
    command_edge(t, False)
    edge(t + tpd_fall + CONVERTER_LAG, False, False, "converter")
    return vx, command, blank, windows, t


def dvdt_sources(slew, tpd_rise, tpd_fall, vdd, vdr, vin, with_blk):
    vx, command, blank, windows, stop = dvdt_schedule(slew, tpd_rise, tpd_fall, vin)
    blk = [(0, 0)]
    if with_blk:
        for start, end in blank:
            blk.extend([(start, 0), (start + 0.01 * NS, vdr), (end, vdr), (end + 0.01 * NS, 0)])
    # A round step: a step of 1.1e-13 s stalled at the first time point (fast_hot, 5000 V/ns)
    # where 1e-13 and 2e-13 s ran in a fraction of a second.
    step = 10 ** math.floor(math.log10(min(20e-12, vin / slew / 10)))
    text = (f"vx_drive vx 0 {pwl(vx)}\n"
            f"vin in 0 {pwl([(t, level * vdd) for t, level in command])}\n"
            f"vblk blk vx {pwl(blk)}\n"
            f".tran {step:.3g} {stop:.6g} 0 {step:.3g}\n")
    return text, windows


def judge_dvdt(vectors, windows, vdr):
    """Per case (low, high, converter): the largest OUT glitch and latch droop in VDR, and the flips."""
    time = vectors["time"]
    out, voa, vob, vx, vddh = (rawfile.voltage(vectors, node)
                               for node in ("out", "voa", "vob", "vx", "vddh"))
    result = {}
    for start, stop, expected_high, case in windows:
        glitch = measure.glitch_fraction(time, out, vx, vddh, start, stop, expected_high, vdr)
        droop = measure.droop_fraction(time, voa, vob, vx, vddh, start, stop, expected_high, vdr)
        level = (measure.level_at(time, out, stop) - measure.level_at(time, vx, stop)) / vdr
        flipped = level < 0.5 if expected_high else level > 0.5
        worst, deepest, flips = result.get(case, (0.0, 0.0, 0))
        result[case] = (max(worst, glitch), max(deepest, droop), flips + int(flipped))
    return result


# DUTY
def duty_sources(duty, vdd):
    """IN at 10 MHz and duty (0..1) for PERIODS periods after 50 ns, the converter following OUT."""
    points = [(0, 0)]
    start = 50 * NS
    for index in range(PERIODS):
        rise = start + index * PERIOD
        fall = rise + duty * PERIOD
        points.extend([(rise, 0), (rise + 0.1 * NS, vdd), (fall, vdd), (fall + 0.1 * NS, 0)])
    stop = start + PERIODS * PERIOD + 50 * NS
    return (f"vcommand command 0 {pwl(points)}\n"
            "vhand vx_hand 0 0\n"
            "vstandin standin_on 0 1\n"
            f".tran 10p {stop:.6g} 0 50p\n")


# RUNS
def run(folder, deck, sources, fit_text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "model", deck)) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    for name, content in ((deck, text), ("sweep.spice", sources), ("fit.spice", fit_text),
                          ("stdcells.spice", f".include {STDCELLS}\n")):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SweepError(f"ngspice ran past {RUN_LIMIT_S} s in {folder}") from None
    if result.returncode != 0:
        raise SweepError(f"ngspice failed in {folder}")
    return rawfile.read(os.path.join(folder, "sweep.raw"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buckhold.model_sweep")
    parser.add_argument("sweep", choices=["dvdt", "duty"])
    parser.add_argument("--fit", required=True, help="a model bench run folder")
    parser.add_argument("--work", required=True, help="folder for the sweep's runs")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.fit, "header.spice")) as handle:
            header = handle.read()
        vdd, vdr, vin = (header_value(header, name) for name in ("vdd", "vdr", "vin"))
        delays = fit_figures(args.fit)
        with open(os.path.join(args.fit, "fit.spice")) as handle:
            fit_text = handle.read()
        if "blanking=1" not in fit_text:
            raise SweepError("the fitted model card does not blank")
        os.makedirs(args.work, exist_ok=True)
        shutil.copyfile(os.path.join(args.fit, "header.spice"),
                        os.path.join(args.work, "header.spice"))
        failed = False
        if args.sweep == "dvdt":
            print("slew_vpns blk " + " ".join(f"glitch_{case}_frac droop_{case}_frac flips_{case}"
                                              for case in ("low", "high", "converter")))
            for slew in SLEWS_V_PER_NS:
                for with_blk in (True, False):
                    card = fit_text if with_blk else fit_text.replace("blanking=1", "blanking=0")
                    sources, windows = dvdt_sources(slew * 1e9, delays["model_tpd_rise_ns"] * NS,
                                                    delays["model_tpd_fall_ns"] * NS,
                                                    vdd, vdr, vin, with_blk)
                    folder = os.path.join(args.work, f"slew{slew}_{'blk' if with_blk else 'none'}")
                    os.makedirs(folder, exist_ok=True)
                    shutil.copyfile(os.path.join(args.work, "header.spice"),
                                    os.path.join(folder, "header.spice"))
                    label = f"{slew} {'with' if with_blk else 'without'}"
                    try:
                        vectors = run(folder, "sweep_dvdt.spice", sources, card)
                    except SweepError as error:
                        print(f"{label} failed: {error}")
                        failed = True
                        continue
                    found = judge_dvdt(vectors, windows, vdr)
                    fields = [f"{found[case][0]:.3g} {found[case][1]:.3g} {found[case][2]}"
                              for case in ("low", "high", "converter")]
                    print(f"{label} " + " ".join(fields))
        else:
            print("duty_pct edges lost extra vdr_min_v vdr_max_v rig")
            for duty in DUTIES_PCT:
                folder = os.path.join(args.work, f"duty{duty}")
                os.makedirs(folder, exist_ok=True)
                shutil.copyfile(os.path.join(args.work, "header.spice"),
                                os.path.join(folder, "header.spice"))
                try:
                    vectors = run(folder, "sweep_duty.spice", duty_sources(duty / 100, vdd),
                                  fit_text)
                except SweepError as error:
                    print(f"{duty} failed: {error}")
                    failed = True
                    continue
                figures = {}
                rig = "ok"
                try:
                    post.rig_check(vectors, vdr, vin, 50.0, 20.0,
                                   lambda name, value: figures.__setitem__(name, value))
                except (post.BenchError, measure.MeasureError) as error:
                    rig = "out: " + str(error)
                expected = measure.expected_edges(post.input_edges(vectors, vdd))
                lost, extra = measure.edge_mismatch(expected, post.output_edges(vectors))
                print(f"{duty} {len(expected)} {lost} {extra} "
                      f"{figures.get('vdr_min_v', float('nan')):.3f} "
                      f"{figures.get('vdr_max_v', float('nan')):.3f} {rig}")
    except (SweepError, FitError, post.BenchError, measure.MeasureError, rawfile.RawError,
            OSError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
