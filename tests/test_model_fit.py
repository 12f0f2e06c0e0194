import math
import os

import pytest

from buckhold import model_fit
from buckhold.model_fit import FitError

ROOT = os.path.join(os.path.dirname(__file__), "..")

NETLIST = """* two subcircuits, only hs_core counts
.subckt hs_core SET RST SA SB VOA VOB V2A V2B BLK HOLD VDDH VX VSS
Cw1 V2A VSS 5f
Cw2 SET V2A 1.5e-15
Cw3 V2A VDDH 9f
Cw4 VSS V2B 4f
Cw5 V2B RST 2f
Cw6 VOA VX 10f
Cw7 VOB VX 14f
Cw8 VOA VOB 2f
.ends hs_core
.subckt blk_gen OUT V2A V2B BLK HOLD VOA VOB VDDH VX VSS
c1 V2A VSS 100f
c2 VOA VX 100f
.ends blk_gen
"""


# FIGURES
def test_figures_known_answer():
    text = "Doing analysis\nt_set_ns = 0.254686\nt_rst_ns=1.5e-1\nother = 3\n"
    found = model_fit.parse_figures(text, ["t_set_ns", "t_rst_ns"])
    assert found == {"t_set_ns": pytest.approx(0.254686), "t_rst_ns": pytest.approx(0.15)}


@pytest.mark.parametrize("text", [
    "t_set_ns = 0.25\n",                  # t_rst_ns missing
    "t_set_ns = 0.25\nt_rst_ns = \n",     # a failed measure echoes nothing
    "t_set_ns = 0.25\nt_rst_ns = abc\n",  # garbled
    "t_set_ns = nan\nt_rst_ns = 0.1\n",   # not finite
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(FitError):
        model_fit.parse_figures(text, ["t_set_ns", "t_rst_ns"])


# NETLIST
def test_pair_capacitance_counts_quiet_nets_of_hs_core_only():
    c_p1a, c_p1b = model_fit.pair_capacitance(NETLIST)
    assert c_p1a == pytest.approx(6.5e-15, rel=1e-9)
    assert c_p1b == pytest.approx(6e-15, rel=1e-9)


def test_latch_capacitance_is_the_mean_of_both_nodes():
    assert model_fit.latch_capacitance(NETLIST) == pytest.approx(14e-15, rel=1e-9)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt hs_core", ".subckt other"),
    NETLIST.replace("Cw6 VOA VX 10f\n", "").replace("Cw8 VOA VOB 2f\n", ""),
    NETLIST.replace("Cw6 VOA VX 10f", "Cw6 VOA VX tenf"),
])
def test_netlist_without_core_or_latch_capacitance_fails(text):
    with pytest.raises(FitError):
        model_fit.latch_capacitance(text)


def test_delay_edges_keep_the_command_and_drop_the_shifter():
    with open(os.path.join(ROOT, "benches", "delay.spice")) as handle:
        text = model_fit.delay_edges(handle.read())
    lines = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert "vcommand" in lines and "vhand" in lines and "vstandin" in lines and ".tran" in lines
    for dropped in ("xdut", ".ic", ".control", ".include", "run", ".end"):
        assert dropped not in lines
    assert "460n 0 460.1n {vdd} 463n {vdd} 463.1n 0" in text


def test_delay_edges_without_command_fail():
    with pytest.raises(FitError):
        model_fit.delay_edges("title\nvhand vx_hand 0 0\n.tran 1p 1n\n.end\n")


# FIT
def test_fit_root_known_answer():
    root = model_fit.fit_root(lambda c: 0.4 * (c / 20e-15) ** 0.5 - 0.6, 1e-15, 1e-12, 1e-6)
    assert root == pytest.approx(45e-15, rel=1e-4)


def test_fit_root_of_a_falling_error():
    root = model_fit.fit_root(lambda ratio: 0.5 / ratio - 2.0, 1e-3, 10.0, 1e-6)
    assert root == pytest.approx(0.25, rel=1e-4)


@pytest.mark.parametrize("error, low, high", [
    (lambda x: x + 1.0, 1e-3, 10.0),          # no sign change
    (lambda x: math.nan, 1e-3, 10.0),         # a failed run
    (lambda x: x - 1.0, 10.0, 1e-3),          # range reversed
])
def test_fit_root_without_a_root_fails(error, low, high):
    with pytest.raises(FitError):
        model_fit.fit_root(error, low, high)


def test_model_card():
    card = model_fit.model_card({"t_set": 2.5e-10, "copy_ratio": 0.1, "blanking": 1})
    assert card == ".model buck_hold_fit buck_hold blanking=1 copy_ratio=0.1 t_set=2.5e-10\n"


# DELAY ERROR
def test_delay_error_known_answer():
    errors, worst = model_fit.delay_error_pct({"rise": 1.1, "fall": 2.0}, {"rise": 1.0, "fall": 2.5})
    assert errors["rise"] == pytest.approx(10.0)
    assert errors["fall"] == pytest.approx(20.0)
    assert worst == pytest.approx(20.0)


def test_delay_error_twice_as_slow_is_100_pct():
    _, worst = model_fit.delay_error_pct({"rise": 2.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
    assert worst == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors, edge", [
    ({"rise": 1.3, "fall": 1.0}, {"rise": 1.0, "fall": 1.05}, "rise"),
    ({"rise": 1.0, "fall": 1.3}, {"rise": 1.05, "fall": 1.0}, "fall"),
])
def test_delay_error_picks_the_worse_edge_in_both_orders(model, transistors, edge):
    errors, worst = model_fit.delay_error_pct(model, transistors)
    assert worst == pytest.approx(30.0)
    assert worst == errors[edge]
    assert errors["fall" if edge == "rise" else "rise"] == pytest.approx(100 * 0.05 / 1.05)


def test_delay_error_is_relative_to_the_transistors():
    # a model that is fast by the same amount reads the same, not swapped
    _, fast = model_fit.delay_error_pct({"rise": 0.8, "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
    _, swapped = model_fit.delay_error_pct({"rise": 1.0, "fall": 1.0}, {"rise": 0.8, "fall": 1.0})
    assert fast == pytest.approx(20.0)
    assert swapped == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [
    ({"rise": 1.0}, {"rise": 1.0, "fall": 1.0}),
    ({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0}),
    ({"rise": 1.0, "fall": -1.0}, {"rise": 1.0, "fall": 1.0}),
    ({"rise": 1.0, "fall": math.nan}, {"rise": 1.0, "fall": 1.0}),
])
def test_delay_error_missing_or_garbled_fails(model, transistors):
    with pytest.raises(FitError):
        model_fit.delay_error_pct(model, transistors)
