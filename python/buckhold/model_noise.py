"""The model against the transistors in noise current drawn from the pair drains, with the latch holding.

Usage: python -m buckhold.model_noise --fit FOLDER --work FOLDER

The fit folder is a run of the model bench (its header.spice, cells.spice and fit.spice).
Each case raises a 1 ns current pulse, by a scan and a bisection in log amplitude of a
fixed number of runs, until OUT leaves its held state: once by OUT crossing VDR/2 at any
time, once by the latch staying flipped. Prints one line a case, then each threshold of
the model against the transistors' and their ratio; exits non-zero when a run fails.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

from .model_fit import ROOT, STDCELLS, FitError, parse_figures

UA = 1e-6
LOWEST = 10 * UA
HIGHEST = 20e-3  # C_P1 of 10 fF at 2000 V/ns
POINTS = 8  # about 3 a decade
STEPS = 8  # then within 0.5%
NOISE_AT = 35e-9
AGREEMENT = 0.2
CRITERIA = {"crossing": "crosses VDR/2 at any time", "end": "stays flipped at the end"}
RUN_LIMIT_S = 600


class NoiseError(RuntimeError):
    pass


# SEARCH
def threshold(flips, low=LOWEST, high=HIGHEST, points=POINTS, steps=STEPS):
    """The smallest amplitude in [low, high] at which flips(amplitude) is true.

    A scan of points amplitudes, evenly spaced in log from low to high, stops at the
    first flip, then steps of bisection in log narrow the gap below it, so a flip at a
    middle amplitude is not missed. Returns (kind, value): ("at", geometric mean of the
    last bracket), ("above", high) when no point flips, or ("below", low) when low flips.
    """
    if not 0 < low < high or points < 2 or steps < 0:
        raise NoiseError("the search range must be positive and ordered, with two points")
    grid = [low * (high / low) ** (index / (points - 1)) for index in range(points)]
    below = None
    for amplitude in grid:
        if flips(amplitude):
            break
        below = amplitude
    else:
        return "above", high
    if below is None:
        return "below", low
    top = amplitude
    for _ in range(steps):
        middle = math.sqrt(below * top)
        if flips(middle):
            top = middle
        else:
            below = middle
    return "at", math.sqrt(below * top)


def shown(found):
    """A threshold as text in uA."""
    kind, value = found
    text = f"{value / UA:.4g}"
    return {"at": text, "above": "above " + text, "below": "below " + text}[kind]


def ratio(model, transistors):
    """Model threshold over the transistors' and whether they agree within AGREEMENT.

    A bound (no flip up to the highest amplitude, or a flip at the lowest) agrees only
    with the same bound; a bound against a found threshold gives no ratio.
    """
    (model_kind, model_value), (kind, value) = model, transistors
    if model_kind == "at" and kind == "at":
        if model_value <= 0 or value <= 0:
            raise NoiseError("a threshold must be positive")
        found = model_value / value
        return found, abs(found - 1) <= AGREEMENT
    return None, model_kind == kind and model_kind != "at"


def flipped(figures, held_high, criterion="end"):
    """Whether OUT left its held state: it must hold before the pulse.

    Criterion "end" judges OUT at the end of the run (the latch stayed flipped);
    "crossing" judges whether OUT crossed VDR/2 at any time after the pulse began, as the
    driver's first stage would see it.
    """
    names = ["out_before_frac", "out_end_frac"]
    if criterion == "crossing":
        names.append("out_min_frac" if held_high else "out_max_frac")
    elif criterion != "end":
        raise NoiseError(f"no criterion {criterion}")
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise NoiseError(f"no value for {name}")
    before, end = figures["out_before_frac"], figures["out_end_frac"]
    if (before > 0.5) != bool(held_high) or abs(before - 0.5) < 0.4:
        raise NoiseError(f"OUT is at {before:.3g} of VDR before the pulse, not held "
                         f"{'high' if held_high else 'low'}")
    if criterion == "crossing":
        return figures["out_min_frac"] < 0.5 if held_high else figures["out_max_frac"] > 0.5
    return end < 0.5 if held_high else end > 0.5


def held_figures(figures, held_high):
    """The OUT glitch toward the other state (in VDR) and the transistors' probes, as text."""
    glitch = 1 - figures["out_min_frac"] if held_high else figures["out_max_frac"]
    return f" glitch_frac={glitch:.3g}" + "".join(
        f" {key}={figures[key]:.3g}" for key in ("blk_max_frac", "vsg_a_max_v", "vsg_b_max_v")
        if key in figures)


# MODEL CARDS
def card_parameter(card, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", card)
    if not match:
        raise NoiseError(f"the model card sets no {name}")
    return float(match.group(1))


def with_parameters(card, **values):
    """The model card with each of values set, replaced where the card has it."""
    card = card.strip()
    for name, value in values.items():
        field = f"{name}={value:.6g}"
        if re.search(rf"\b{name}=", card):
            card = re.sub(rf"\b{name}=[0-9.eE+-]+", field, card)
        else:
            card += " " + field
    return card + "\n"


def cases(card):
    """(name, engine, held_high, sources) for every case; sources(amplitude) gives noise.spice
    parameters and, for the model, its card.

    Engine is "transistors" or "model". The amplitude is each side's current, or the one
    side's for a differential case.
    """
    c_a, c_b = card_parameter(card, "c_p1a"), card_parameter(card, "c_p1b")
    share_a, share_b = 2 * c_a / (c_a + c_b), 2 * c_b / (c_a + c_b)
    mismatch = (c_b - c_a) / ((c_a + c_b) / 2)
    mean = (c_a + c_b) / 2
    equal = with_parameters(card, c_p1a=mean, c_p1b=mean)
    found = []
    for held_high in (0, 1):
        state = "high" if held_high else "low"
        found.append((f"common_equal_{state}", "transistors", held_high,
                      lambda i: ({"noise_a": i, "noise_b": i}, None)))
        found.append((f"common_cp1_{state}", "transistors", held_high,
                      lambda i: ({"noise_a": share_a * i, "noise_b": share_b * i}, None)))
        # One drain only: A's flips a held low, B's a held high.
        side = "noise_b" if held_high else "noise_a"
        found.append((f"differential_{state}", "transistors", held_high,
                      lambda i, side=side: ({"noise_a": 0, "noise_b": 0, side: i}, None)))
        found.append((f"common_equal_{state}", "model", held_high,
                      lambda i: ({"noise_pin": i}, equal)))
        found.append((f"common_cp1_{state}", "model", held_high,
                      lambda i: ({"noise_pin": i}, card)))
        for sign, label in ((1, "plus"), (-1, "minus")):
            copied = with_parameters(equal, copy_mismatch=sign * mismatch)
            found.append((f"common_copy_{label}_{state}", "model", held_high,
                          lambda i, copied=copied: ({"noise_pin": i}, copied)))
        # The model has no drain pins: its NOISE pin is shared as C_P1, so a zero C_P1
        # on one side gives the other side twice the pin's current.
        alone = with_parameters(card, **({"c_p1a": 0} if held_high else {"c_p1b": 0}))
        found.append((f"differential_{state}", "model", held_high,
                      lambda i, alone=alone: ({"noise_pin": i / 2}, alone)))
    return found, mismatch


def noise_parameters(held_high, values):
    fields = {"held_high": held_high, "noise_a": 0, "noise_b": 0, "noise_pin": 0,
              "noise_at": NOISE_AT}
    fields.update(values)
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in fields.items()) + "\n"


# RUNS
class Runner:
    def __init__(self, fit, work):
        self.fit, self.work = fit, work
        os.makedirs(work, exist_ok=True)
        for name in ("header.spice", "cells.spice"):
            shutil.copyfile(os.path.join(fit, name), os.path.join(work, name))
        self.write("stdcells.spice", f".include {STDCELLS}\n")
        for engine in ("transistors", "model"):
            with open(os.path.join(ROOT, "benches", "model", f"noise_{engine}.spice")) as handle:
                self.write(f"noise_{engine}.spice", handle.read().replace("$ROOT", ROOT))
        self.runs = 0

    def write(self, name, text):
        with open(os.path.join(self.work, name), "w") as handle:
            handle.write(text)

    def flips(self, engine, held_high, values, card, criterion):
        self.write("noise.spice", noise_parameters(held_high, values))
        if card is not None:
            self.write("fit.spice", card)
        deck = f"noise_{engine}.spice"
        log = os.path.join(self.work, f"noise_{engine}.log")
        with open(log, "w") as handle:
            try:
                result = subprocess.run(["ngspice", "-b", deck], cwd=self.work, stdout=handle,
                                        stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
            except subprocess.TimeoutExpired:
                raise NoiseError(f"ngspice ran past {RUN_LIMIT_S} s on {deck}") from None
        self.runs += 1
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0:
            raise NoiseError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
        for line in output.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "measure" in lowered and "failed" in lowered:
                raise NoiseError(f"{deck}: {line.strip()}")
        names = ["out_before_frac", "out_end_frac", "out_min_frac", "out_max_frac"]
        if engine == "transistors":
            names += ["blk_max_frac", "vsg_a_max_v", "vsg_b_max_v"]
        try:
            self.last = parse_figures(output, names)
        except FitError as error:
            raise NoiseError(f"{deck}: {error}") from None
        return flipped(self.last, held_high, criterion)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buckhold.model_noise")
    parser.add_argument("--fit", required=True, help="a model bench run folder")
    parser.add_argument("--work", required=True, help="folder for the runs")
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.fit, "fit.spice")) as handle:
            card = handle.read()
        runner = Runner(args.fit, args.work)
        found, mismatch = cases(card)
        print(f"search {LOWEST / UA:.4g} to {HIGHEST / UA:.4g} uA, {POINTS} points and "
              f"{STEPS} steps; C_P1 mismatch (B - A) / mean = {mismatch:.4g}")
        results = {}
        for criterion in CRITERIA:
            print(f"== OUT {CRITERIA[criterion]}")
            print("case engine threshold_ua figures_of_the_largest_held_run")
            for name, engine, held_high, sources in found:
                detail = {}

                def flips(amplitude):
                    values, model_card = sources(amplitude)
                    result = runner.flips(engine, held_high, values, model_card, criterion)
                    detail[amplitude] = (runner.last, result)
                    return result

                results[(criterion, name, engine)] = threshold(flips)
                # the figures of the largest amplitude that OUT held through
                held = [amplitude for amplitude, (_, result) in detail.items() if not result]
                print(f"{name} {engine} {shown(results[(criterion, name, engine)])}"
                      f"{held_figures(detail[max(held)][0], held_high) if held else ''}")
        for criterion in CRITERIA:
            print(f"== model against transistors, OUT {CRITERIA[criterion]}")
            print("case model_ua transistors_ua ratio within_20pct")
            for state in ("low", "high"):
                for model_case, reference in (
                        (f"common_equal_{state}", f"common_equal_{state}"),
                        (f"common_copy_plus_{state}", f"common_equal_{state}"),
                        (f"common_copy_minus_{state}", f"common_equal_{state}"),
                        (f"common_cp1_{state}", f"common_cp1_{state}"),
                        (f"differential_{state}", f"differential_{state}")):
                    model = results[(criterion, model_case, "model")]
                    transistors = results[(criterion, reference, "transistors")]
                    value, agrees = ratio(model, transistors)
                    text = "none" if value is None else f"{value:.3g}"
                    print(f"{model_case} {shown(model)} {shown(transistors)} {text} "
                          f"{'yes' if agrees else 'no'}")
        print(f"runs = {runner.runs}")
    except (NoiseError, OSError, ValueError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
