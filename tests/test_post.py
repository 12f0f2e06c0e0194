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


def test_delay_known_answer(tmp_path, corner, capsys):
    write_raw(tmp_path / "delay.raw", bench_waves(out_delay=1.25 * NS))
    assert post.main(["delay", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "tpd_ns = 1.25" in printed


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


def dvdt_waves(low_bump, high_dip):
    time = np.linspace(0, 300 * NS, 300001)
    vin = 1.8 * (time > 150 * NS)
    vx = np.where(time < 100 * NS, ramp(time, 50 * NS, 50e9, 0, 5.0),
                  np.where(time < 200 * NS, ramp(time, 100 * NS, -20e9, 0, 5.0),
                           np.where(time < 250 * NS, ramp(time, 200 * NS, 50e9, 0, 5.0),
                                    ramp(time, 250 * NS, -20e9, 0, 5.0))))
    bump = np.exp(-((time - 52 * NS) / NS) ** 2) * low_bump * 1.8
    dip = np.exp(-((time - 202 * NS) / NS) ** 2) * high_dip * 1.8
    out = vx + 1.8 * (time > 151.5 * NS) + bump - dip
    return {"time": time, "v(in)": vin, "v(out)": out, "v(vx)": vx, "v(vddh)": vx + 1.8,
            "v(xdut.n1)": vx + 0.9}


@pytest.mark.parametrize("low_bump, high_dip", [(0.2, 0.35), (0.35, 0.2)])
def test_dvdt_glitch_and_stress(tmp_path, corner, capsys, low_bump, high_dip):
    write_raw(tmp_path / "dvdt.raw", dvdt_waves(low_bump, high_dip))
    case = tmp_path / "run.sp"
    case.write_text((Path(__file__).parent / "cases" / "flatten.spice").read_text())
    (tmp_path / "cells.spice").write_text("")
    assert post.main(["dvdt", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["glitch_low_frac"]) == pytest.approx(low_bump, abs=0.01)
    assert float(figures["glitch_high_frac"]) == pytest.approx(high_dip, abs=0.01)
    assert float(figures["glitch_frac"]) == pytest.approx(0.35, abs=0.01)
    # x2's NMOS has its source on ground and its drain on OUT, which reaches VIN + VDR
    assert float(figures["stress_v"]) == pytest.approx(6.8, abs=0.01)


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
    # 35% of VIN overshoots past 30%, and its half-cycles swing far enough to pass for edges
    write_raw(tmp_path / "function.raw", ringing_waves(0.35))
    assert post.main(["function", "--dir", str(tmp_path)]) == 1
    assert "post function:" in capsys.readouterr().err
