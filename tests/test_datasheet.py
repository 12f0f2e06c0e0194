import numpy as np
import pytest

from buckhold import datasheet, measure
from rawwriter import write_raw

NS = 1e-9


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDR", "1.8")
    monkeypatch.setenv("SIGNOFF_VIN", "5.0")


def figures_of(printed):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.splitlines() if " = " in line)}


def held_waves(level, rise, fall, rise_at=100.0, fall_at=140.0, stop=170.0):
    """VX held at level from 60 ns; IN rises at rise_at and falls at fall_at; OUT follows
    after rise and fall ns (None: that edge is lost)."""
    time = np.linspace(0, stop * NS, int(stop * 100) + 1)
    vx = np.interp(time, [0, 45 * NS, 60 * NS, stop * NS], [0, 0, level, level])
    vin = 1.8 * ((time >= rise_at * NS) & (time < fall_at * NS))
    high = np.zeros_like(time, dtype=bool)
    if rise is not None:
        end = fall_at + fall if fall is not None else stop + 1
        high = (time >= (rise_at + rise) * NS) & (time < end * NS)
    return {"time": time, "v(in)": vin, "v(out)": vx + 1.8 * high, "v(vx)": vx,
            "v(vddh)": vx + 1.8}


# COMMAND DELAYS
def test_rise_and_fall_known_answer():
    found = datasheet.command_delays(held_waves(2.0, 1.5, 0.8), 1.8)
    assert [sense for _, sense, _ in found] == [1, -1]
    assert found[0][2] == pytest.approx(1.5 * NS, abs=0.02 * NS)
    assert found[1][2] == pytest.approx(0.8 * NS, abs=0.02 * NS)


def test_lost_rise_leaves_no_fall():
    found = datasheet.command_delays(held_waves(-1.0, None, None), 1.8)
    assert [delay for _, _, delay in found] == [None, None]


def test_extra_input_edge_fails():
    waves = held_waves(0.0, 1.0, 1.0)
    waves["v(in)"] = np.where(waves["time"] > 160 * NS, 1.8, waves["v(in)"])
    with pytest.raises(datasheet.DatasheetError, match="rise once and fall once"):
        datasheet.command_delays(waves, 1.8)


# DELAY AGAINST VX
def test_delay_vx_known_answer(tmp_path, corner, capsys):
    write_raw(tmp_path / "delay_vx.raw", held_waves(-0.8, 2.7, 1.1))
    assert datasheet.main(["post", "delay_vx", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["level_v"] == pytest.approx(-0.8, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(2.7, abs=0.02)
    assert figures["fall_ns"] == pytest.approx(1.1, abs=0.02)


def test_delay_vx_lost_rise(tmp_path, corner, capsys):
    write_raw(tmp_path / "delay_vx.raw", held_waves(-1.0, None, None))
    assert datasheet.main(["post", "delay_vx", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["rise_lost"] == 1
    assert "rise_ns" not in figures and "fall_ns" not in figures


def test_delay_vx_missing_or_truncated_file_fails(tmp_path, corner, capsys):
    assert datasheet.main(["post", "delay_vx", "--dir", str(tmp_path)]) == 1
    write_raw(tmp_path / "delay_vx.raw", held_waves(0.0, 1.0, 1.0), cut=800)
    assert datasheet.main(["post", "delay_vx", "--dir", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_deadtime_floor():
    levels = [(-1.0, None), (-0.8, 3.4e-9), (-0.7, 2.5e-9), (0.0, 1.2e-9), (5.0, 1.3e-9)]
    assert datasheet.deadtime_floor(levels) == -0.7
    assert datasheet.deadtime_floor(levels[::-1]) == -0.7


@pytest.mark.parametrize("order", [1, -1])
def test_deadtime_floor_stops_at_the_first_miss(order):
    # -0.9 V is carried in 2.9 ns, but -0.6 V is not, so the floor is 0 V
    levels = [(-0.9, 2.9e-9), (-0.6, 3.5e-9), (0.0, 1.0e-9)][::order]
    assert datasheet.deadtime_floor(levels) == 0.0
    assert datasheet.deadtime_floor([(0.0, None), (-0.5, 1e-9)][::order]) is None


# READY TIME
def ready_waves(offset, rise):
    waves = held_waves(0.0, rise, 1.0, rise_at=1080 + offset, fall_at=1110 + offset,
                       stop=1200 + offset)
    waves["v(valid)"] = (waves["time"] - 1080 * NS) * 1e6
    return waves


def test_ready_time(tmp_path, corner, capsys):
    cases = [(-600, None), (-400, 2.0), (-200, 3.6), (0, 2.4), (200, 1.9)]
    for index, (offset, rise) in enumerate(cases):
        write_raw(tmp_path / f"ready_{index}.raw", ready_waves(offset, rise))
    assert datasheet.main(["post", "ready", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["offset_1_ns"] == pytest.approx(-400, abs=0.1)
    assert figures["rise_0_lost"] == 1
    # -400 ns is carried in time, but -200 ns is not, so the IP is ready from 0 ns
    assert figures["ready_ns"] == pytest.approx(0, abs=0.1)


def test_ready_late_turn_on(tmp_path, corner, capsys):
    waves = ready_waves(-800, None)
    time = waves["time"]
    high = (time >= (280 + 19) * NS) & (time < (310 + 5) * NS)
    waves["v(out)"] = 1.8 * high
    write_raw(tmp_path / "ready_0.raw", waves)
    write_raw(tmp_path / "ready_1.raw", ready_waves(0, 1.5))
    assert datasheet.main(["post", "ready", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["rise_0_late_ns"] == pytest.approx(19.0, abs=0.05)
    assert "rise_0_lost" not in figures
    assert figures["fall_0_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(0, abs=0.1)


def test_ready_without_clock_fails(tmp_path, corner, capsys):
    waves = ready_waves(0, 1.0)
    waves["v(valid)"] = np.zeros_like(waves["time"])
    write_raw(tmp_path / "ready_0.raw", waves)
    assert datasheet.main(["post", "ready", "--dir", str(tmp_path)]) == 1
    assert "valid clock" in capsys.readouterr().err
    del waves["v(valid)"]
    write_raw(tmp_path / "ready_0.raw", waves)
    assert datasheet.main(["post", "ready", "--dir", str(tmp_path)]) == 1


# CURRENT
def test_average_current_known_answer():
    time = np.linspace(0, 400 * NS, 40001)
    current = np.where((time % (100 * NS)) < 25 * NS, 10e-6, 2e-6)
    value = datasheet.average_current(time, current, 100 * NS, 300 * NS)
    assert value == pytest.approx(4e-6, rel=0.01)


def test_average_current_window_outside_fails():
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(measure.MeasureError):
        datasheet.average_current(time, np.ones_like(time), 50 * NS, 150 * NS)


@pytest.mark.parametrize("duty", [0.1, 0.9])
def test_current_sweep_known_answer(tmp_path, corner, capsys, duty):
    period = 200 * NS
    time = np.linspace(0, 50 * NS + 4 * period + 10 * NS, 90001)
    phase = (time - 50 * NS) % period
    high = (time >= 50 * NS) & (phase < duty * period)
    # VDDH draws 8 uA while IN is high, VDD 1 uA always
    waves = {"time": time, "v(in)": 1.8 * high, "v(out)": 1.8 * high, "v(vx)": 0 * time,
             "v(vddh)": 1.8 + 0 * time, "i(vprobe_vdd)": 1e-6 + 0 * time,
             "i(vprobe_vddh)": 8e-6 * high}
    write_raw(tmp_path / "current_0.raw", waves)
    # the second command never reaches OUT: a dropped pulse counts 2
    waves = dict(waves, **{"v(out)": 1.8 * (high & ((time < 240 * NS) | (time > 300 * NS)))})
    write_raw(tmp_path / "current_1.raw", waves)
    assert datasheet.main(["post", "current_sweep", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["errors_0"] == 0
    assert figures["errors_1"] == 2
    assert figures["frequency_0_mhz"] == pytest.approx(5.0, rel=0.01)
    assert figures["duty_0_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert figures["ivddh_0_ua"] == pytest.approx(8 * duty, rel=0.02)
    assert figures["iavg_0_ua"] == pytest.approx(1 + 8 * duty, rel=0.02)


def test_current_sweep_needs_the_probes(tmp_path, corner, capsys):
    time = np.linspace(0, 500 * NS, 5001)
    waves = {"time": time, "v(in)": 1.8 * ((time % (100 * NS)) < 50 * NS),
             "v(out)": 0 * time, "v(vx)": 0 * time, "v(vddh)": 1.8 + 0 * time}
    write_raw(tmp_path / "current_0.raw", waves)
    assert datasheet.main(["post", "current_sweep", "--dir", str(tmp_path)]) == 1


# BLANKING
def blanking_waves(blk_rise, blk_fall):
    time = np.linspace(100 * NS, 110 * NS, 10001)
    vx = np.clip((time - 104 * NS) * 50e9, 0, 5.0)
    blk = vx + 1.8 * ((time >= blk_rise * NS) & (time < blk_fall * NS))
    return time, blk, vx, vx + 1.8


@pytest.mark.parametrize("rise, fall, lead, lag", [(103.0, 104.3, 1.0, 0.2),
                                                   (103.8, 105.1, 0.2, 1.0)])
def test_blanking_times_known_answer(rise, fall, lead, lag):
    time, blk, vx, vddh = blanking_waves(rise, fall)
    found = datasheet.blanking_times(time, blk, vx, vddh, 104.0 * NS, 104.1 * NS)
    assert found[0] == pytest.approx(lead * NS, abs=0.002 * NS)
    assert found[1] == pytest.approx(lag * NS, abs=0.002 * NS)


def test_blanking_low_during_edge_fails():
    time, blk, vx, vddh = blanking_waves(104.05, 105.0)
    with pytest.raises(measure.MeasureError, match="low during the edge"):
        datasheet.blanking_times(time, blk, vx, vddh, 104.0 * NS, 104.1 * NS)


# LOGS
def test_read_figures_skips_garbled_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("edge at 20.10 ns, rising: 1.2 ns\nblk_lead_ns = 0.61\n"
                   "stress_v = nan\nworst = at xdut.x1\nrise_3_lost = 1\n")
    assert datasheet.read_figures(log) == {"blk_lead_ns": 0.61, "rise_3_lost": 1.0}


def test_unknown_bench_or_folder_fails(tmp_path, corner, capsys, monkeypatch):
    assert datasheet.main(["post", "function", "--dir", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert datasheet.main(["post", "ready"]) == 1
    assert "no run folder" in capsys.readouterr().err


# DEAD TIME
def test_deadtime_lost_edge_is_a_figure(tmp_path, corner, capsys):
    from test_post import KNOWN_DELAYS, delay_waves

    delays = list(KNOWN_DELAYS)
    delays[8], delays[9] = None, None
    write_raw(tmp_path / "deadtime.raw", delay_waves(delays))
    assert datasheet.main(["post", "deadtime", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["deadtime_0_vx_v"] == pytest.approx(-0.7, abs=0.01)
    assert figures["deadtime_0_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["deadtime_1_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["deadtime_2_vx_v"] == pytest.approx(-1.0, abs=0.01)
    assert figures["deadtime_2_lost"] == 1
    assert "deadtime_3_vx_v" not in figures


def test_deadtime_without_dead_time_edges_fails(tmp_path, corner, capsys):
    waves = held_waves(0.0, 1.0, 1.0)
    write_raw(tmp_path / "deadtime.raw", waves)
    assert datasheet.main(["post", "deadtime", "--dir", str(tmp_path)]) == 1
    assert "below VSS" in capsys.readouterr().err


# DRAWING
def write_log(root, name, bench, point, text):
    folder = root / name / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_draw_reads_the_runs(tmp_path):
    runs = tmp_path / "runs"
    write_log(runs, "delay_vx_dead", "delay_vx", "tt_level_below_1.0",
              "level_v = -0.99\nrise_lost = 1\n")
    write_log(runs, "delay_vx_dead", "delay_vx", "tt_level_below_0.5",
              "level_v = -0.5\nrise_ns = 2.4\nfall_ns = 2.1\n")
    write_log(runs, "delay_vx_vin", "delay_vx", "tt_level_share_1",
              "level_v = 5.0\nrise_ns = 1.9\nfall_ns = 2.0\n")
    write_log(runs, "dvdt", "dvdt", "tt", "glitch_frac = 0.05\nstress_v = 2.1\n")
    write_log(runs, "dvdt_rates", "dvdt", "tt_slew_rise_100000000000.0",
              "glitch_frac = 0.08\nstress_v = 2.15\n")
    write_log(runs, "static", "static", "tt_temp_-40.0", "ivddh_ua = 0.001\nivdd_ua = 14\n")
    write_log(runs, "static", "static", "tt_temp_125.0", "ivddh_ua = 0.34\nivdd_ua = 15\n")
    doc = tmp_path / "doc"
    doc.mkdir()
    drawn = datasheet.draw(str(runs), str(doc))
    assert sorted(p.split("/")[-1] for p in drawn) == [
        "datasheet_delay_vx.png", "datasheet_dvdt.png", "datasheet_static.png"]
    table = (runs / "figures.md").read_text()
    assert "| tt | -0.990 | lost | lost |" in table
    assert "| tt | floor -0.500 | | |" in table
    assert "| tt | 100 | 0.0800 | 2.150 |" in table
    assert "| tt | 50 | 0.0500 | 2.100 |" in table
    assert "| tt | -40 | 0.001 | 14 |" in table


def test_lost_rise_near_the_end_of_the_run():
    # the run ends 19.9 ns after the fall: enough to call both edges lost
    found = datasheet.command_delays(held_waves(-1.0, None, None, rise_at=45.1, fall_at=75.1,
                                                stop=95.0), 1.8)
    assert [delay for _, _, delay in found] == [None, None]
    with pytest.raises(measure.MeasureError, match="waveform ends"):
        datasheet.command_delays(held_waves(-1.0, None, None, rise_at=45.1, fall_at=75.1,
                                            stop=85.0), 1.8)
