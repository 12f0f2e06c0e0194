import numpy as np
import pytest

from buckhold import model_sweep
from buckhold.measure import MeasureError
from buckhold.model_sweep import SweepError

NS = 1e-9


def test_schedule_places_six_edges_of_the_slew():
    vx, command, blank, windows, stop = model_sweep.dvdt_schedule(50e9, 1.4 * NS, 1.8 * NS, 5.0)
    assert [w[3] for w in windows] == ["low", "low", "high", "high", "converter", "converter"]
    assert [w[2] for w in windows] == [False, False, True, True, True, False]
    ramps = [(vx[i + 1][0] - vx[i][0], vx[i + 1][1] - vx[i][1]) for i in range(1, len(vx) - 1, 2)]
    assert all(duration == pytest.approx(0.1 * NS) for duration, _ in ramps)
    assert [round(swing) for _, swing in ramps] == [5, -5, 5, -5, 5, -5]
    assert len(blank) == 4
    assert stop > windows[-1][1]


def test_converter_edges_follow_the_model_delay():
    vx, command, _, windows, _ = model_sweep.dvdt_schedule(10e9, 1.4 * NS, 1.8 * NS, 5.0)
    rises = [t for (t, level), (_, after) in zip(command[1::2], command[2::2]) if after > level]
    falls = [t for (t, level), (_, after) in zip(command[1::2], command[2::2]) if after < level]
    converter = [w[0] for w in windows if w[3] == "converter"]
    assert converter[0] - rises[-1] == pytest.approx(3.4 * NS)
    assert converter[1] - falls[-1] == pytest.approx(3.8 * NS)


def vectors_for(time, out, voa, vob, vx, vddh):
    return {"time": time, "v(out)": out, "v(voa)": voa, "v(vob)": vob, "v(vx)": vx,
            "v(vddh)": vddh}


def test_judge_known_glitch_and_flip():
    time = np.linspace(0, 100 * NS, 10001)
    vx = np.zeros_like(time)
    vddh = vx + 1.8
    out = np.zeros_like(time)
    out[(time > 12 * NS) & (time < 13 * NS)] = 0.36          # a 0.2 VDR glitch, held low
    out[time > 60 * NS] = 1.8                                  # a flip while held low
    voa, vob = out.copy(), 1.8 - out
    windows = [(10 * NS, 30 * NS, False, "low"), (50 * NS, 80 * NS, False, "low"),
               (85 * NS, 95 * NS, True, "high")]
    found = model_sweep.judge_dvdt(vectors_for(time, out, voa, vob, vx, vddh), windows, 1.8)
    assert found["low"][0] == pytest.approx(1.0)
    assert found["low"][2] == 1
    assert found["high"] == (0.0, 0.0, 0)


def test_judge_glitch_without_flip_in_both_orders():
    time = np.linspace(0, 100 * NS, 10001)
    vx = np.zeros_like(time)
    out = np.full_like(time, 1.8)
    out[(time > 20 * NS) & (time < 21 * NS)] = 1.08           # 0.4 VDR, held high
    out[(time > 60 * NS) & (time < 61 * NS)] = 1.44           # 0.2 VDR, held high
    for windows in ([(10 * NS, 30 * NS, True, "high"), (50 * NS, 70 * NS, True, "high")],
                    [(50 * NS, 70 * NS, True, "high"), (10 * NS, 30 * NS, True, "high")]):
        found = model_sweep.judge_dvdt(vectors_for(time, out, out, 1.8 - out, vx, vx + 1.8),
                                       windows, 1.8)
        assert found["high"][0] == pytest.approx(0.4)
        assert found["high"][2] == 0


def test_judge_truncated_waveform_fails():
    time = np.linspace(0, 20 * NS, 2001)
    zero = np.zeros_like(time)
    with pytest.raises(MeasureError):
        model_sweep.judge_dvdt(vectors_for(time, zero, zero, zero + 1.8, zero, zero + 1.8),
                               [(10 * NS, 30 * NS, False, "low")], 1.8)


def test_header_value():
    header = ".temp 27\n.param vdd=1.62\n.param vdr=1.8\n"
    assert model_sweep.header_value(header, "vdd") == pytest.approx(1.62)
    with pytest.raises(SweepError):
        model_sweep.header_value(header, "vin")
    with pytest.raises(SweepError):
        model_sweep.header_value(".param vdd=abc\n", "vdd")


def test_fit_figures_missing_fails(tmp_path):
    (tmp_path / "command.log").write_text("model_tpd_rise_ns = 1.4\n")
    with pytest.raises(SweepError):
        model_sweep.fit_figures(str(tmp_path))
    (tmp_path / "command.log").write_text("model_tpd_rise_ns = 1.4\nmodel_tpd_fall_ns = 1.8\n")
    assert model_sweep.fit_figures(str(tmp_path))["model_tpd_fall_ns"] == pytest.approx(1.8)
