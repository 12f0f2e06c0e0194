import numpy as np
import pytest

from buckhold import measure

NS = 1e-9


@pytest.fixture
def time():
    return np.linspace(140 * NS, 160 * NS, 20001)


def converter_edge(time, at=152.5 * NS, vin=5.0, slope=50e9):
    return np.clip((time - at) * slope, 0, vin)


def pulse(time, rise, fall, vdr=1.8):
    return vdr * ((time >= rise) & (time < fall))


def test_edge_span_known_answer(time):
    vx = converter_edge(time)
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    assert begin == pytest.approx(152.51 * NS, abs=2e-12)
    assert end == pytest.approx(152.59 * NS, abs=2e-12)


@pytest.mark.parametrize("rise, fall, margin", [(151.9, 153.0, 0.41), (152.3, 153.2, 0.21)])
def test_blanking_margin_takes_the_smaller_end(time, rise, fall, margin):
    vx = converter_edge(time)
    blk = vx + pulse(time, rise * NS, fall * NS)
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    found = measure.blanking_margin(time, blk, vx, vx + 1.8, begin, end)
    assert found == pytest.approx(margin * NS, abs=3e-12)


def test_blanking_gap_is_negative(time):
    vx = converter_edge(time)
    blk = vx + pulse(time, 151.9 * NS, 152.55 * NS)
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    found = measure.blanking_margin(time, blk, vx, vx + 1.8, begin, end)
    assert found == pytest.approx(-0.04 * NS, abs=3e-12)


def test_blanking_measured_against_the_floating_rails(time):
    # BLK at VX + 0.8 V is low for a VDR of 1.8 V, though it is far above ground
    vx = converter_edge(time)
    blk = vx + 0.8
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    assert measure.blanking_margin(time, blk, vx, vx + 1.8, begin, end) < 0


def test_edge_span_without_an_edge_fails(time):
    with pytest.raises(measure.MeasureError):
        measure.edge_span(time, np.zeros_like(time), 152 * NS, 153 * NS, 0.0, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.edge_span(time, converter_edge(time), 152 * NS, 153 * NS, 5.0, 0.0)


def test_blanking_garbled_input_fails(time):
    vx = converter_edge(time)
    with pytest.raises(measure.MeasureError):
        measure.blanking_margin(time, vx[:-1], vx, vx + 1.8, 152.51 * NS, 152.59 * NS)
    with pytest.raises(measure.MeasureError):
        measure.blanking_margin(time, vx, vx, vx + 1.8, 170 * NS, 171 * NS)


@pytest.mark.parametrize("high_dip, low_bump", [(0.3, 0.1), (0.1, 0.3)])
def test_droop_worst_node_in_both_orders(time, high_dip, low_bump):
    vx = np.zeros_like(time)
    vddh = vx + 1.8
    shape = np.exp(-((time - 150 * NS) / NS) ** 2)
    voa = vddh - high_dip * 1.8 * shape
    vob = vx + low_bump * 1.8 * shape
    held_high = measure.droop_fraction(time, voa, vob, vx, vddh, 145 * NS, 155 * NS, True, 1.8)
    assert held_high == pytest.approx(max(high_dip, low_bump), abs=1e-3)
    # the same nodes read as a latch held low sit at the wrong rails throughout
    assert measure.droop_fraction(time, voa, vob, vx, vddh, 145 * NS, 155 * NS, False,
                                  1.8) == pytest.approx(1.0, abs=1e-6)


def test_droop_empty_window_fails(time):
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.droop_fraction(time, flat, flat, flat, flat + 1.8, 170 * NS, 171 * NS, True, 1.8)


@pytest.mark.parametrize("rise, fall", [(151.9, 153.0), (152.3, 152.8)])
def test_blanking_lead_and_lag_known_answer(time, rise, fall):
    vx = converter_edge(time)
    blk = vx + pulse(time, rise * NS, fall * NS)
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    lead, lag = measure.blanking_lead_lag(time, blk, vx, vx + 1.8, begin, end)
    assert lead == pytest.approx((152.51 - rise) * NS, abs=3e-12)
    assert lag == pytest.approx((fall - 152.59) * NS, abs=3e-12)


def test_blanking_lead_and_lag_negative_when_low_in_the_edge(time):
    vx = converter_edge(time)
    blk = vx + pulse(time, 151.0 * NS, 152.53 * NS)
    begin, end = measure.edge_span(time, vx, 152 * NS, 153 * NS, 0.0, 5.0)
    lead, lag = measure.blanking_lead_lag(time, blk, vx, vx + 1.8, begin, end)
    assert lead == lag == pytest.approx(-0.06 * NS, abs=3e-12)


def test_high_spans_known_answer(time):
    vx = converter_edge(time)
    blk = vx + pulse(time, 145 * NS, 147 * NS) + pulse(time, 150 * NS, 170 * NS)
    spans = measure.high_spans(time, blk, vx, vx + 1.8)
    assert len(spans) == 2
    assert spans[0][0] == pytest.approx(145 * NS, abs=2e-12)
    assert spans[0][1] == pytest.approx(147 * NS, abs=2e-12)
    assert spans[1][0] == pytest.approx(150 * NS, abs=2e-12)
    assert spans[1][1] is None


def test_high_spans_without_supply_fails(time):
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.high_spans(time, flat, flat, flat)
