"""The Verilog-A model's parameters from block runs at one corner, and its delay against the transistors.

Usage: python -m buckhold.model_fit [--dir FOLDER]

Runs in FOLDER (default $SIGNOFF_DIR) with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
corner's $SIGNOFF_VDD, $SIGNOFF_VDR and $SIGNOFF_VIN. Prints figures as `name = value`
and exits non-zero when a simulation, the fit or a figure fails.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys

from scipy.optimize import brentq

from . import measure, post, rawfile
from .layout import drain_capacitance, value
from .netlist import NetlistError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
BENCHES = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "buck_hold.osdi")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
FLIP_TOLERANCE = 0.02
NO_FLIP_NS = 100.0


class FitError(RuntimeError):
    pass


# FIGURES
def parse_figures(text, names):
    """The `name = number` lines of a run log for each of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        if name in names:
            try:
                found[name] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                raise FitError(f"{name} is not a number: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("no value for " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
    return found


def subcircuit(text, name):
    """The lines of subcircuit name in a netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == name.lower()
        if inside:
            lines.append(line)
            if fields and fields[0].lower().startswith(".ends"):
                break
    if not lines:
        raise FitError(f"no subcircuit {name} in the netlist")
    return "\n".join(lines)


def pair_capacitance(netlist_text):
    """C_P1 of V2A and V2B in farads: hs_core's capacitors from each drain to quiet nets."""
    try:
        found = drain_capacitance(subcircuit(netlist_text, "hs_core").lower())
    except NetlistError as error:
        raise FitError(str(error)) from None
    c_p1a, c_p1b = (found[drain][1] * 1e-15 for drain in ("v2a", "v2b"))
    if c_p1a <= 0 or c_p1b <= 0:
        raise FitError("hs_core has no capacitor from V2A or V2B to a quiet net")
    return c_p1a, c_p1b


def node_capacitance(subcircuit_text, node):
    """All capacitance in farads from node to the other nets of a netlist's capacitors."""
    total = 0.0
    node = node.lower()
    for line in subcircuit_text.lower().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].startswith("c"):
            continue
        if (fields[1] == node) != (fields[2] == node):
            try:
                total += value(fields[3])
            except NetlistError as error:
                raise FitError(str(error)) from None
    return total


def latch_capacitance(netlist_text):
    """The wiring capacitance of the latch nodes VOA and VOB in hs_core, the mean of both."""
    core = subcircuit(netlist_text, "hs_core")
    found = [node_capacitance(core, node) for node in ("voa", "vob")]
    if min(found) <= 0:
        raise FitError("hs_core has no capacitor on VOA or VOB: is it the extracted core?")
    return sum(found) / 2


# FIT
def fit_root(error, low, high, tolerance=1e-3):
    """The x in [low, high] (both positive) where error(x) changes sign, searched in log x.

    Fails when the ends do not bracket a root or the search does not converge.
    """
    if not 0 < low < high:
        raise FitError("the fit range must be positive and ordered")
    at_low, at_high = error(low), error(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)):
        raise FitError("the fit's error is not finite at the ends of its range")
    if at_low * at_high > 0:
        raise FitError(f"no root between {low:.3g} and {high:.3g}: the error is "
                       f"{at_low:.3g} and {at_high:.3g}")
    root, result = brentq(lambda x: error(math.exp(x)), math.log(low), math.log(high),
                          xtol=tolerance, full_output=True, disp=False)
    if not result.converged:
        raise FitError(f"the fit did not converge after {result.iterations} iterations")
    return math.exp(root)


def delay_error_pct(model, transistors):
    """|model - transistors| / transistors in percent per edge ("rise", "fall") and the worse."""
    errors = {}
    for edge in ("rise", "fall"):
        if edge not in model or edge not in transistors:
            raise FitError(f"no {edge} delay")
        simulated, reference = float(model[edge]), float(transistors[edge])
        if not (math.isfinite(simulated) and math.isfinite(reference)):
            raise FitError(f"the {edge} delay is not finite")
        if simulated <= 0 or reference <= 0:
            raise FitError(f"the {edge} delay is not positive")
        errors[edge] = abs(simulated - reference) / reference * 100
    return errors, max(errors.values())


def model_card(parameters):
    """The .model line of the fitted model."""
    fields = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model buck_hold_fit buck_hold {fields}\n"


# RUNS
def delay_edges(deck_text):
    """The IN, switching-node and analysis lines of the delay bench, without its DUT and output."""
    kept, in_control = [], False
    for index, line in enumerate(deck_text.splitlines()):
        word = line.split()[0].lower() if line.split() else ""
        if index == 0:
            continue
        if word == ".control":
            in_control = True
        if in_control:
            in_control = word != ".endc"
            continue
        if word in (".include", ".ic", ".save", ".end") or word.startswith("xdut"):
            continue
        if word == ".param" and "vdd=" in line.replace(" ", ""):
            continue
        kept.append(line)
    text = "\n".join(kept) + "\n"
    for needed in ("vcommand", "vhand", "vstandin", ".tran"):
        if needed not in text.lower():
            raise FitError(f"the delay bench has no {needed} line")
    return text


class Runner:
    def __init__(self, folder):
        self.folder = folder

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def run(self, deck, names):
        """Run benches/model/DECK in the folder and return its figures."""
        with open(os.path.join(BENCHES, deck)) as handle:
            text = handle.read().replace("$ROOT", ROOT)
        self.write(deck, text)
        log = os.path.join(self.folder, deck.replace(".spice", ".log"))
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0:
            raise FitError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
        for line in output.splitlines():
            if line.lower().startswith("error") or "measure" in line.lower() and "failed" in line.lower():
                raise FitError(f"{deck}: {line.strip()}")
        return parse_figures(output, names) if names else {}


def model_flips(runner, parameters):
    """The model's flip times; a latch that never flips within its pulse gives None."""
    release = parameters["t_set"] + 0.3 * parameters["t_pulse_set"]
    runner.write("fit.spice", model_card(parameters) + f".param release_at={release:.6g}\n")
    try:
        return runner.run("model_flip.spice", ["t_release_flip_ns", "t_in_rst_flip_ns",
                                               "t_in_set_flip_ns"])
    except FitError as error:
        if "out of interval" in str(error):
            return None
        raise


def checked_flips(runner, parameters):
    flips = model_flips(runner, parameters)
    if flips is None:
        raise FitError("the fitted model does not flip within its pulse")
    return flips


def fit(runner, measured, c_p1, c_latch):
    """Model parameters: direct from the block figures, then c_latch and the mirror delays fitted."""
    ns = 1e-9
    parameters = {
        "t_set": measured["t_set_ns"] * ns,
        "t_rst": measured["t_rst_ns"] * ns,
        "t_pulse_set": measured["t_pulse_set_ns"] * ns,
        "t_pulse_rst": measured["t_pulse_rst_ns"] * ns,
        "i_signal": measured["i_signal_ua"] * 1e-6,
        "c_p1a": c_p1[0],
        "c_p1b": c_p1[1],
        "c_latch": c_latch,
        "t_buffer_rise": measured["t_buffer_rise_ns"] * ns,
        "t_buffer_fall": measured["t_buffer_fall_ns"] * ns,
        "t_blank_lag": measured["t_blank_lag_ns"] * ns,
        "c_decap": measured["c_decap_pf"] * 1e-12,
        "c_snubber": measured["c_snubber_pf"] * 1e-12,
        "r_snubber": measured["r_snubber_ohm"],
        "t_mirror_set": 0.0,
        "t_mirror_rst": 0.0,
        "blanking": 0,
    }
    if measured["t_rst_before_release_ns"] <= 0:
        raise FitError("in the core bench BLK ended before the RST began, so its release "
                       "flip does not show the latch")
    for name, value in parameters.items():
        if name not in ("t_mirror_set", "t_mirror_rst", "blanking") and value <= 0:
            raise FitError(f"{name} from the block runs is {value:.3g}, not positive")

    # The release flip has the copies at full current, so it sets their current alone.
    def release_error(copy_ratio):
        parameters["copy_ratio"] = copy_ratio
        flips = model_flips(runner, parameters)
        if flips is None:
            return NO_FLIP_NS
        return flips["t_release_flip_ns"] - measured["t_release_flip_ns"]

    parameters["copy_ratio"] = fit_root(release_error, 1e-3, 10.0)

    # From a fresh pulse the copies first wait for the mirror to turn on.
    flips = checked_flips(runner, parameters)
    parameters["t_mirror_set"] = (measured["t_set_ns"] + measured["t_set_flip_ns"]
                                  - flips["t_in_set_flip_ns"]) * ns
    parameters["t_mirror_rst"] = (measured["t_rst_ns"] + measured["t_rst_flip_ns"]
                                  - flips["t_in_rst_flip_ns"]) * ns
    for name in ("t_mirror_set", "t_mirror_rst"):
        if parameters[name] < 0:
            raise FitError(f"{name} fits to {parameters[name] / ns:.3f} ns: the model's flip is "
                           "slower than the core's without any turn-on")
    flips = checked_flips(runner, parameters)
    for edge in ("set", "rst"):
        target = measured[f"t_{edge}_ns"] + measured[f"t_{edge}_flip_ns"]
        got = flips[f"t_in_{edge}_flip_ns"]
        if abs(got - target) > FLIP_TOLERANCE * target:
            raise FitError(f"the fitted model flips on {edge.upper()} in {got:.3f} ns, "
                           f"the blocks in {target:.3f} ns")
    parameters["blanking"] = 1
    return parameters


def delays(folder, name, vdd, vdr, vin):
    """Rise and fall delay (the delay bench's figures, in ns) of a run's raw file."""
    vectors = rawfile.read(os.path.join(folder, f"{name}.raw"))
    figures = {}

    def report(figure, value, integer=False):
        figures[figure] = value

    post.rig_check(vectors, vdr, vin, 50.0, 20.0, report)
    post.delay_figures(vectors, vdd, report)
    return {"rise": figures["tpd_rise_ns"], "fall": figures["tpd_fall_ns"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buckhold.model_fit")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise FitError("no run folder: give --dir or set SIGNOFF_DIR")
        vdd, vdr, vin = (post.corner_value(name) for name in ("vdd", "vdr", "vin"))
        if not os.path.exists(OSDI):
            raise FitError(f"{OSDI} is missing: run make model")
        runner = Runner(args.dir)
        for variable, name in (("SIGNOFF_HEADER", "header.spice"),
                               ("SIGNOFF_NETLIST", "cells.spice")):
            source = os.environ.get(variable)
            if not source or not os.path.exists(source):
                raise FitError(f"{variable} is not set or names no file")
            target = os.path.join(args.dir, name)
            if os.path.abspath(source) != os.path.abspath(target):
                shutil.copyfile(source, target)
        runner.write("stdcells.spice", f".include {STDCELLS}\n")
        with open(os.path.join(ROOT, "benches", "delay.spice")) as handle:
            runner.write("edges.spice", delay_edges(handle.read()))
        with open(os.path.join(args.dir, "cells.spice")) as handle:
            netlist_text = handle.read()
        c_p1 = pair_capacitance(netlist_text)
        c_latch = latch_capacitance(netlist_text)

        measured = runner.run("pulse_gen.spice", ["t_set_ns", "t_rst_ns", "t_pulse_set_ns",
                                                  "t_pulse_rst_ns"])
        measured.update(runner.run("core.spice", [
            "t_set_flip_ns", "t_rst_flip_ns", "t_buffer_rise_ns", "t_buffer_fall_ns",
            "t_blank_lag_ns", "t_release_flip_ns", "i_signal_ua",
            "t_rst_before_release_ns"]))
        measured.update(runner.run("decap.spice", ["c_decap_pf", "c_snubber_pf",
                                                   "r_snubber_ohm"]))
        for name, value in sorted(measured.items()):
            print(f"block_{name} = {value:.6g}")
        parameters = fit(runner, measured, c_p1, c_latch)
        runner.write("fit.spice", model_card(parameters))

        runner.run("delay_model.spice", [])
        runner.run("delay_transistors.spice", [])
        print("model edges:")
        model = delays(args.dir, "delay_model", vdd, vdr, vin)
        print("transistor edges:")
        transistors = delays(args.dir, "delay_transistors", vdd, vdr, vin)
        errors, worst = delay_error_pct(model, transistors)
    except (FitError, post.BenchError, measure.MeasureError, rawfile.RawError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    scale = {"c_latch": ("c_latch_ff", 1e15), "c_p1a": ("c_p1a_ff", 1e15),
             "c_p1b": ("c_p1b_ff", 1e15), "i_signal": ("i_signal_ua", 1e6),
             "c_decap": ("c_decap_pf", 1e12), "c_snubber": ("c_snubber_pf", 1e12),
             "r_snubber": ("r_snubber_ohm", 1.0)}
    for name, value in sorted(parameters.items()):
        if name == "blanking":
            continue
        shown, factor = scale.get(name, (f"{name}_ns", 1e9))
        if name == "copy_ratio":
            shown, factor = name, 1.0
        print(f"{shown} = {value * factor:.6g}")
    print(f"model_tpd_rise_ns = {model['rise']:.6g}")
    print(f"model_tpd_fall_ns = {model['fall']:.6g}")
    print(f"tpd_rise_ns = {transistors['rise']:.6g}")
    print(f"tpd_fall_ns = {transistors['fall']:.6g}")
    print(f"delay_err_rise_pct = {errors['rise']:.6g}")
    print(f"delay_err_fall_pct = {errors['fall']:.6g}")
    print(f"delay_err_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
