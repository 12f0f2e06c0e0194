import re
from pathlib import Path

import numpy as np
import pytest

from buckhold import post
from rawwriter import write_raw

NS = 1e-9


def ramp(time, at, slope, low, high):
    if slope > 0:
        return np.clip(low + (time - at) * slope, low, high)
    return np.clip(high + (time - at) * slope, low, high)


def bench_waves(out_delay=1.5 * NS, drop_second=False):
    time = np.linspace(0, 400 * NS, 400001)
    vin = 1.8 * (((time > 50 * NS) & (time < 150 * NS)) | ((time > 250 * NS) & (time < 253 * NS)))
    high = ((time > 50 * NS + out_delay) & (time < 150 * NS + out_delay))
    if not drop_second:
        high |= (time > 250 * NS + out_delay) & (time < 253 * NS + out_delay)
    vx = np.where(time < 154 * NS, ramp(time, 54 * NS, 50e9, 0, 5.0),
                  ramp(time, 154 * NS, -20e9, 0, 5.0))
    vddh = vx + 1.8
    out = vx + 1.8 * high
    return {"time": time, "v(in)": vin, "v(out)": out, "v(vx)": vx, "v(vddh)": vddh}


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDR", "1.8")
    monkeypatch.setenv("SIGNOFF_VIN", "5.0")


def test_function_clean_and_dropped(tmp_path, corner, capsys):
    write_raw(tmp_path / "function.raw", bench_waves())
    assert post.main(["function", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed
    assert "vx_rise_vpns = 50" in printed
    write_raw(tmp_path / "function.raw", bench_waves(drop_second=True))
    assert post.main(["function", "--dir", str(tmp_path)]) == 0
    assert "errors = 2" in capsys.readouterr().out


IN_EDGES = [(20, 1), (50, -1), (110, 1), (120, -1), (170, 1), (205, -1), (225, 1), (260, -1),
            (280, 1), (315, -1)]
KNOWN_DELAYS = [1.0, 1.2, 0.9, 1.1, 2.0, 1.0, 2.5, 1.0, 3.5, 1.0]


def delay_waves(delays, edges=IN_EDGES, levels=(-0.7, -0.75, -1.0)):
    """IN edges at VX = 0, at VIN and in three dead-time windows; OUT after the given delays."""
    time = np.linspace(0, 340 * NS, 340001)
    points = [(0, 0), (80, 0), (105, 5.0), (125, 5.0), (150, 0)]
    for start, level in zip((160, 215, 270), levels):
        points += [(start, 0), (start + 2, level), (start + 40, level), (start + 42, 0)]
    vx = np.interp(time, [t * NS for t, _ in points], [v for _, v in points])
    vin = np.zeros_like(time)
    high = np.zeros_like(time)
    for (at, sense), delay in zip(edges, delays):
        vin = np.where(time >= at * NS, 1.8 * (sense > 0), vin)
        if delay is not None:
            high = np.where(time >= (at + delay) * NS, 1.8 * (sense > 0), high)
    return {"time": time, "v(in)": vin, "v(out)": vx + high, "v(vx)": vx, "v(vddh)": vx + 1.8}


def delay_figures(printed):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.splitlines() if " = " in line)}


def test_delay_known_answer(tmp_path, corner, capsys):
    normal = [0, 1, 2, 3, 5, 7, 9]
    edges = [IN_EDGES[i] for i in normal]
    write_raw(tmp_path / "delay.raw", delay_waves([KNOWN_DELAYS[i] for i in normal], edges=edges))
    assert post.main(["delay", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["tpd_rise_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["tpd_fall_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["tpd_ns"] == pytest.approx(1.2, abs=0.01)
    assert "tpd_deadtime_ns" not in figures


def test_deadtime_known_answer(tmp_path, corner, capsys):
    write_raw(tmp_path / "deadtime.raw", delay_waves(KNOWN_DELAYS))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["tpd_deadtime_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["deadtime_vx_v"] == pytest.approx(-0.75, abs=0.01)
    assert figures["tpd_1v0_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["deadtime_1v0_vx_v"] == pytest.approx(-1.0, abs=0.01)
    assert "tpd_ns" not in figures


DEAD_ONLY = slice(4, None)


def test_deadtime_bench_with_dead_time_edges_alone(tmp_path, corner, capsys):
    """The deadtime bench's own pattern: rises in dead time, each followed by a fall at VX = 0."""
    write_raw(tmp_path / "deadtime.raw",
              delay_waves(KNOWN_DELAYS[DEAD_ONLY], edges=IN_EDGES[DEAD_ONLY]))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["tpd_deadtime_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["tpd_1v0_ns"] == pytest.approx(3.5, abs=0.01)
    assert "tpd_rise_ns" not in figures


def test_delay_bench_without_rising_edge_fails(tmp_path, corner, capsys):
    falls = [1, 3]
    write_raw(tmp_path / "delay.raw", delay_waves([KNOWN_DELAYS[i] for i in falls],
                                                  edges=[IN_EDGES[i] for i in falls]))
    assert post.main(["delay", "--dir", str(tmp_path)]) == 1
    assert "rising and falling edges" in capsys.readouterr().err


def test_delay_bench_with_dead_time_edges_fails(tmp_path, corner, capsys):
    write_raw(tmp_path / "delay.raw", delay_waves(KNOWN_DELAYS))
    assert post.main(["delay", "--dir", str(tmp_path)]) == 1
    assert "deadtime bench" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(2.0, 2.6), (2.6, 2.0)])
def test_deadtime_worst_in_both_orders(tmp_path, corner, capsys, first, second):
    delays = list(KNOWN_DELAYS)
    delays[4], delays[6] = first, second
    write_raw(tmp_path / "deadtime.raw", delay_waves(delays))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["tpd_deadtime_ns"] == pytest.approx(2.6, abs=0.01)


@pytest.mark.parametrize("first, second", [(2.2, 3.4), (3.4, 2.2)])
def test_one_volt_worst_in_both_orders(tmp_path, corner, capsys, first, second):
    delays = list(KNOWN_DELAYS)
    delays[6], delays[8] = first, second
    write_raw(tmp_path / "deadtime.raw", delay_waves(delays, levels=(-0.7, -1.0, -1.0)))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["tpd_1v0_ns"] == pytest.approx(3.4, abs=0.01)
    assert figures["tpd_deadtime_ns"] == pytest.approx(2.0, abs=0.01)


def test_lost_turn_on_at_one_volt_fails(tmp_path, corner, capsys):
    delays = list(KNOWN_DELAYS)
    delays[8] = None
    delays[9] = None
    write_raw(tmp_path / "deadtime.raw", delay_waves(delays))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no OUT edge after the IN edge at 280.00 ns (VX -1.00 V)" in captured.err
    assert "315.00" not in captured.err
    assert "still low from the missing turn-on" in captured.out


def fall_back(waves, edge, after):
    """OUT returns low `after` ns after the rise that answers IN edge `edge`."""
    at = IN_EDGES[edge][0] + KNOWN_DELAYS[edge] + after
    until = IN_EDGES[edge + 1][0] + KNOWN_DELAYS[edge + 1]
    back = (waves["time"] >= at * NS) & (waves["time"] < until * NS)
    waves["v(out)"] = np.where(back, waves["v(vx)"], waves["v(out)"])
    return waves


def test_turn_on_that_falls_back_at_one_volt_fails(tmp_path, corner, capsys):
    write_raw(tmp_path / "deadtime.raw", fall_back(delay_waves(KNOWN_DELAYS), 8, 3.0))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no OUT edge after the IN edge at 280." in captured.err
    went_back = re.search(r"OUT went back ([0-9.]+) ns later", captured.out)
    assert float(went_back.group(1)) == pytest.approx(3.0, abs=0.01)


def test_turn_on_that_falls_back_in_dead_time_fails(tmp_path, corner, capsys):
    write_raw(tmp_path / "deadtime.raw", fall_back(delay_waves(KNOWN_DELAYS), 6, 2.0))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    assert "no OUT edge after the IN edge at 225." in capsys.readouterr().err


@pytest.mark.parametrize("dropped", [4, 9, 1])
def test_missing_out_edge_fails(tmp_path, corner, capsys, dropped):
    delays = list(KNOWN_DELAYS)
    delays[dropped] = None
    write_raw(tmp_path / "deadtime.raw", delay_waves(delays))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    assert f"no OUT edge after the IN edge at {IN_EDGES[dropped][0]}." in capsys.readouterr().err


def test_falling_edge_in_dead_time_fails(tmp_path, corner, capsys):
    edges = list(IN_EDGES)
    edges[5] = (195, -1)
    write_raw(tmp_path / "deadtime.raw", delay_waves(KNOWN_DELAYS, edges=edges))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    assert "falling IN edge at 195." in capsys.readouterr().err


def test_deadtime_levels_must_both_be_there(tmp_path, corner, capsys):
    write_raw(tmp_path / "deadtime.raw", delay_waves(KNOWN_DELAYS, levels=(-0.7, -0.75, -0.8)))
    assert post.main(["deadtime", "--dir", str(tmp_path)]) == 1
    assert "1.0 V level" in capsys.readouterr().err


def test_wrong_slew_stops_the_bench(tmp_path, corner, capsys):
    write_raw(tmp_path / "function.raw", bench_waves())
    assert post.main(["function", "--rise", "25", "--dir", str(tmp_path)]) == 1
    assert "rig out of its window" in capsys.readouterr().err


def test_missing_corner_or_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDR", raising=False)
    assert post.main(["function", "--dir", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDR", "1.8")
    monkeypatch.setenv("SIGNOFF_VIN", "5.0")
    assert post.main(["function", "--dir", str(tmp_path)]) == 1
    assert "function.raw" in capsys.readouterr().err


def dvdt_waves(low_bump, high_dip, blk_fall=153.0 * NS, detect=(0.1, 0.3)):
    """Held edges at 50 and 100 ns (IN low) and at 200 and 250 ns (IN high), with the
    converter's own edge at 152.5 ns; BLK is high from 151.9 ns until blk_fall. The RST
    detector bumps by detect[0] VDR at the held edge at 50 ns and by detect[1] at the
    converter's edge, and rises to VDR at the RST of 280 ns, which no edge window holds."""
    time = np.linspace(0, 300 * NS, 300001)
    vin = 1.8 * (time > 150 * NS)
    vx = np.where(time < 100 * NS, ramp(time, 50 * NS, 50e9, 0, 5.0),
                  np.where(time < 152.5 * NS, ramp(time, 100 * NS, -20e9, 0, 5.0),
                           np.where(time < 200 * NS, ramp(time, 152.5 * NS, 50e9, 0, 5.0),
                                    np.where(time < 250 * NS, ramp(time, 200 * NS, -20e9, 0, 5.0),
                                             ramp(time, 250 * NS, 50e9, 0, 5.0)))))
    bump = np.exp(-((time - 52 * NS) / NS) ** 2) * low_bump * 1.8
    dip = np.exp(-((time - 252 * NS) / NS) ** 2) * high_dip * 1.8
    state = 1.8 * (time > 151.5 * NS)
    out = vx + state + bump - dip
    blk = vx + 1.8 * ((time > 151.9 * NS) & (time < blk_fall))
    seen = vx + 1.8 * (detect[0] * np.exp(-((time - 50.5 * NS) / (0.2 * NS)) ** 2)
                       + detect[1] * np.exp(-((time - 152.7 * NS) / (0.2 * NS)) ** 2)
                       + ((time > 285 * NS) & (time < 287 * NS)))
    return {"time": time, "v(in)": vin, "v(out)": out, "v(vx)": vx, "v(vddh)": vx + 1.8,
            "v(xdut.n1)": vx + 0.9, "v(xdut.voa)": vx + state, "v(xdut.vob)": vx + 1.8 - state,
            "v(xdut.blk)": blk, "v(xdut.xblank.rstseen)": seen,
            "v(xdut.rst)": 1.8 * ((time > 284 * NS) & (time < 288 * NS))}


def run_bench(tmp_path, capsys, bench, waves):
    """Run the post of BENCH on waves, with the flattened test netlist; code, figures, output."""
    write_raw(tmp_path / f"{bench}.raw", waves)
    (tmp_path / "run.sp").write_text((Path(__file__).parent / "cases" / "flatten.spice")
                                     .read_text())
    (tmp_path / "cells.spice").write_text("")
    code = post.main([bench, "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    return code, delay_figures(captured.out), captured


def run_timing(tmp_path, capsys, waves):
    code, figures, captured = run_bench(tmp_path, capsys, "timing", waves)
    return code, figures, captured.err


@pytest.mark.parametrize("low_bump, high_dip", [(0.2, 0.35), (0.35, 0.2)])
def test_dvdt_glitch_and_stress(tmp_path, corner, capsys, low_bump, high_dip):
    code, figures, _ = run_bench(tmp_path, capsys, "dvdt", dvdt_waves(low_bump, high_dip))
    assert code == 0
    assert float(figures["glitch_low_frac"]) == pytest.approx(low_bump, abs=0.01)
    assert float(figures["glitch_high_frac"]) == pytest.approx(high_dip, abs=0.01)
    assert float(figures["glitch_frac"]) == pytest.approx(0.35, abs=0.01)
    # x2's NMOS has its source on ground and its drain on OUT, which reaches VIN + VDR
    assert float(figures["stress_v"]) == pytest.approx(6.8, abs=0.01)
    # the edge spans 152.51..152.59 ns and BLK covers 151.9..153.0 ns
    assert float(figures["blk_margin_ns"]) == pytest.approx(0.41, abs=0.01)
    assert float(figures["latch_droop_frac"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["rst_detect_frac"]) == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("held, own", [(0.15, 0.4), (0.4, 0.15)])
def test_dvdt_rst_detector_worst_in_both_orders(tmp_path, corner, capsys, held, own):
    code, figures, _ = run_bench(tmp_path, capsys, "dvdt",
                                 dvdt_waves(0.1, 0.1, detect=(held, own)))
    assert code == 0
    assert float(figures["rst_detect_frac"]) == pytest.approx(max(held, own), abs=0.01)


def test_dvdt_rst_detector_left_alone_while_a_rst_is_on(tmp_path, corner, capsys):
    # a RST held as a level over the held edge at 50 ns lifts the detector there
    waves = dvdt_waves(0.1, 0.1, detect=(0.9, 0.2))
    waves["v(xdut.rst)"] = 1.8 * ((waves["time"] > 45 * NS) & (waves["time"] < 60 * NS))
    code, figures, captured = run_bench(tmp_path, capsys, "dvdt", waves)
    assert code == 0
    assert float(figures["rst_detect_frac"]) == pytest.approx(0.2, abs=0.01)
    assert "RST on for" in captured.out


def test_dvdt_without_the_rst_detector_fails(tmp_path, corner, capsys):
    waves = dvdt_waves(0.1, 0.1)
    del waves["v(xdut.xblank.rstseen)"]
    code, _, captured = run_bench(tmp_path, capsys, "dvdt", waves)
    assert code == 1
    assert "rstseen" in captured.err


def test_dvdt_without_its_netlist_fails(tmp_path, corner, capsys):
    write_raw(tmp_path / "dvdt.raw", dvdt_waves(0.1, 0.1))
    assert post.main(["dvdt", "--dir", str(tmp_path)]) == 1
    assert "run.sp" in capsys.readouterr().err


def ringing_waves(share):
    """The bench waves with a 1 GHz ring of share*VIN and 5 ns decay after each VX edge."""
    waves = bench_waves()
    time = waves["time"]
    ring = np.zeros_like(time)
    for end, sign in ((54 * NS + 0.1 * NS, 1.0), (154 * NS + 0.25 * NS, -1.0)):
        after = np.clip(time - end, 0, None)
        ring += np.where(time > end, sign * share * 5.0 * np.sin(2 * np.pi * 1e9 * after)
                         * np.exp(-after / (5 * NS)), 0.0)
    for name in ("v(vx)", "v(vddh)", "v(out)"):
        waves[name] = waves[name] + ring
    return waves


def test_ring_is_not_an_edge(tmp_path, corner):
    waves = ringing_waves(0.2)
    reported = {}
    found = post.rig_check(waves, 1.8, 5.0, 50.0, 20.0,
                           lambda name, value: reported.update({name: value}))
    assert [sense for _, _, sense in found] == [1, -1]
    assert reported["vx_rise_vpns"] == pytest.approx(50, rel=0.03)
    assert reported["vx_fall_vpns"] == pytest.approx(-20, rel=0.03)
    assert reported["vx_peak_v"] == pytest.approx(5.0 + 0.2 * 5.0 * np.exp(-0.05), abs=0.03)
    assert reported["vx_min_v"] == pytest.approx(-0.2 * 5.0 * np.exp(-0.05), abs=0.03)


def test_ring_past_the_overshoot_limit_stops_the_bench(tmp_path, corner, capsys):
    # 35% of VIN overshoots past 30%
    write_raw(tmp_path / "function.raw", ringing_waves(0.35))
    assert post.main(["function", "--dir", str(tmp_path)]) == 1
    assert "post function:" in capsys.readouterr().err


def short_pulse_waves(out_spans):
    """IN high 20..60 ns, low 0.6 ns, high again to 100 ns, then a 0.8 ns high at 150 ns.
    OUT is high over out_spans (ns); VX follows OUT 2 ns later at +50 and -20 V/ns, and the
    last fall rings about 0 V by 1.4 V, a swing past half of VIN that is no edge."""
    time = np.linspace(0, 200 * NS, 200001)
    vin = 1.8 * (((time > 20 * NS) & (time < 60 * NS)) | ((time > 60.6 * NS) & (time < 100 * NS))
                 | ((time > 150 * NS) & (time < 150.8 * NS)))
    high = np.zeros_like(time, dtype=bool)
    vx = np.zeros_like(time)
    for start, stop in out_spans:
        high |= (time > start * NS) & (time < stop * NS)
        up, down = (start + 2) * NS, (stop + 2) * NS
        vx = np.where(time >= up, ramp(time, up, 50e9, 0, 5.0), vx)
        vx = np.where(time >= down, ramp(time, down, -20e9, 0, 5.0), vx)
    after = np.clip(time - (out_spans[-1][1] + 2.25) * NS, 0, None)
    vx += np.where(after > 0, -1.4 * np.sin(2 * np.pi * 1e9 * after) * np.exp(-after / (5 * NS)),
                   0.0)
    return {"time": time, "v(in)": vin, "v(out)": vx + 1.8 * high, "v(vx)": vx,
            "v(vddh)": vx + 1.8}


@pytest.mark.parametrize("spans, wrong, turn_on", [
    ([(21.5, 61.5), (63.9, 101.5), (151.5, 152.6)], 0, 3.3),  # the short low carried
    ([(21.5, 101.5), (151.5, 152.6)], 0, None),                  # swallowed
    ([(21.5, 61.5), (151.5, 152.6)], 1, None),                   # the turn-on after it lost
])
def test_short_pulse_known_answers(tmp_path, corner, capsys, spans, wrong, turn_on):
    write_raw(tmp_path / "short_pulse.raw", short_pulse_waves(spans))
    assert post.main(["short_pulse", "--dir", str(tmp_path)]) == 0
    figures = delay_figures(capsys.readouterr().out)
    assert figures["wrong_ends"] == wrong
    assert figures["turn_off_ns"] == pytest.approx(1.8, abs=0.01)
    if turn_on is None:
        assert figures.get("turn_on_ns", 0.0) == 0.0
    else:
        assert figures["turn_on_ns"] == pytest.approx(turn_on, abs=0.01)
    assert figures["vx_fall_vpns"] == pytest.approx(-20, rel=0.03)


def test_short_pulse_without_a_short_high_fails(tmp_path, corner, capsys):
    waves = short_pulse_waves([(21.5, 61.5), (63.9, 101.5)])
    waves["v(in)"] = np.where(waves["time"] > 140 * NS, 0.0, waves["v(in)"])
    write_raw(tmp_path / "short_pulse.raw", waves)
    assert post.main(["short_pulse", "--dir", str(tmp_path)]) == 1
    assert "no short high" in capsys.readouterr().err


def timing_waves(rise=(1.5, 1.2), fall=(2.0, 2.6), slew=50, extra_out=False, glitch=0.2,
                 sag=0.0):
    """Two cases: IN high 10..13 ns with the converter 2 ns after OUT at slew V/ns, and
    IN high 50..53 ns with no converter edge. OUT follows after the given delays; BLK is
    high 11.7..16 ns and 51.7..55 ns; OUT dips by glitch VDR at 14.5 ns. With sag, VX
    climbs by sag V at 1 V/ns from 2 * sag ns before the converter's falling step and falls
    back at 1 V/ns into it, as a ring that runs into the edge."""
    time = np.linspace(0, 100 * NS, 100001)
    vin = 1.8 * (((time > 10 * NS) & (time < 13 * NS)) | ((time > 50 * NS) & (time < 53 * NS)))
    high = (((time > (10 + rise[0]) * NS) & (time < (13 + fall[0]) * NS))
            | ((time > (50 + rise[1]) * NS) & (time < (53 + fall[1]) * NS)))
    if extra_out:
        high |= (time > 80 * NS) & (time < 82 * NS)
    up, down = (10 + rise[0] + 2) * NS, (13 + fall[0] + 2) * NS
    trigger = ((time >= up) & (time < down)).astype(float)
    vx = np.where(time < down, ramp(time, up, slew * 1e9, 0, 5.0), ramp(time, down, -20e9, 0, 5.0))
    vx = vx + np.clip(sag - np.abs(time - (down - sag * NS)) * 1e9, 0, None)
    dip = glitch * 1.8 * np.exp(-((time - 14.5 * NS) / (0.1 * NS)) ** 2)
    out = vx + 1.8 * high - dip
    blk = vx + 1.8 * (((time > 11.7 * NS) & (time < 16 * NS)) | ((time > 51.7 * NS) & (time < 55 * NS)))
    delay = np.where(time < 40 * NS, 2.0, -1.0)
    return {"time": time, "v(in)": vin, "v(out)": out, "v(vx)": vx, "v(vddh)": vx + 1.8,
            "v(xdut.n1)": vx + 0.9, "v(xdut.blk)": blk, "v(case_delay)": delay,
            "v(case_slew)": np.full_like(time, float(slew)), "v(case_base)": np.zeros_like(time),
            "v(case_trigger)": trigger}



def test_timing_known_answer(tmp_path, corner, capsys):
    code, figures, _ = run_timing(tmp_path, capsys, timing_waves())
    assert code == 0
    assert figures["tpd_rise_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["tpd_fall_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["tpd_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["glitch_frac"] == pytest.approx(0.2, abs=0.01)
    # the edge starts at 13.5 ns (10% at 13.51 ns) and BLK rose at 11.7 ns
    assert figures["blk_lead_ns"] == pytest.approx(1.81, abs=0.01)
    assert figures["blk_width_ns"] == pytest.approx(3.3, abs=0.01)
    assert figures["blk_end_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["stress_v"] == pytest.approx(6.8, abs=0.01)
    assert "stress_beyond_v" not in figures


@pytest.mark.parametrize("rise, fall", [((1.5, 2.5), (2.0, 1.0)), ((2.5, 1.5), (1.0, 2.0))])
def test_timing_worst_delay_in_both_orders(tmp_path, corner, capsys, rise, fall):
    code, figures, _ = run_timing(tmp_path, capsys, timing_waves(rise=rise, fall=fall))
    assert code == 0
    assert figures["tpd_rise_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["tpd_ns"] == pytest.approx(2.5, abs=0.01)


def test_timing_fast_edge_stress_apart(tmp_path, corner, capsys):
    # the 200 V/ns edge's window holds the case's whole high, so stress_v sees OUT at VDR
    code, figures, _ = run_timing(tmp_path, capsys, timing_waves(slew=200))
    assert code == 0
    assert figures["stress_beyond_v"] == pytest.approx(6.8, abs=0.01)
    assert figures["stress_v"] < 6.8


def test_timing_ring_running_into_the_edge(tmp_path, corner, capsys):
    # the falling move starts 0.8 ns before the step, outside the 0.5 ns that the window opens
    # before it, and is still the edge
    code, figures, _ = run_timing(tmp_path, capsys, timing_waves(sag=0.8))
    assert code == 0
    assert figures["vx_fall_vpns"] == pytest.approx(-20.0, rel=0.05)
    assert figures["tpd_ns"] == pytest.approx(2.6, abs=0.01)


def test_timing_without_the_converter_edge_fails(tmp_path, corner, capsys):
    waves = timing_waves()
    waves["v(case_trigger)"] = np.roll(waves["v(case_trigger)"], 30000)
    code, _, err = run_timing(tmp_path, capsys, waves)
    assert code == 1 and "no VX edge follows" in err


def test_timing_extra_or_missing_edge_fails(tmp_path, corner, capsys):
    code, _, err = run_timing(tmp_path, capsys, timing_waves(extra_out=True))
    assert code == 1 and "OUT edges" in err
    code, _, err = run_timing(tmp_path, capsys, timing_waves(rise=(1.5, 25.0)))
    assert code == 1


def test_timing_without_case_nodes_fails(tmp_path, corner, capsys):
    waves = timing_waves()
    del waves["v(case_trigger)"]
    code, _, err = run_timing(tmp_path, capsys, waves)
    assert code == 1 and "case_trigger" in err
