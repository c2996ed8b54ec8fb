import numpy as np
import pytest

import channel_model
from stepic import design
from stepic.frames import Record, crossings
from stepic.rawfile import WaveformError


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert np.allclose(crossings(time, signal, 1.0, rising=True), [0.5])
    assert np.allclose(crossings(time, signal, 1.0, rising=False), [2.5])


def test_result_matches_charge():
    waves, edges = channel_model.run([300e-9])
    record = Record(waves["time"], waves["v(clk_pin)"], waves["v(fire_pin)"],
                    waves["v(res_pin)"], channel_model.VDD)
    result, packets = record.result(25, 125)
    expected = 300e-9 * design.FRAME / design.PACKET_CHARGE
    assert packets in (23, 24, 25)
    assert result == pytest.approx(expected, abs=0.01)


def test_fire_is_sampled_on_falling_edges():
    time = np.arange(0, 400e-9, 0.1e-9)
    clock = channel_model.square(time, channel_model.FIRST_EDGE, design.CLOCK_PERIOD, 1.8)
    # high only around each falling edge, low at every rising edge
    falling = channel_model.FIRST_EDGE + design.CLOCK_PERIOD / 2 + design.CLOCK_PERIOD * np.arange(10)
    fire = np.zeros_like(time)
    for edge in falling[:5]:
        fire[(time > edge - 5e-9) & (time < edge + 5e-9)] = 1.8
    record = Record(time, clock, fire, np.zeros_like(time), 1.8)
    assert record.count(0, 5) == 5
    assert record.count(5, 9) == 0


def test_residue_sign():
    time = np.arange(0, 400e-9, 0.1e-9)
    clock = channel_model.square(time, channel_model.FIRST_EDGE, design.CLOCK_PERIOD, 1.8)
    residue = 0.9 - 0.2 * time / 400e-9
    record = Record(time, clock, np.zeros_like(time), residue, 1.8)
    result, packets = record.result(0, 8)
    drop = 0.2 * (record.rising[8] - record.rising[0]) / 400e-9
    assert packets == 0
    assert result == pytest.approx(drop / design.RESIDUE_STEP, rel=1e-3)
    assert result > 0


def test_wrong_clock_period_is_refused():
    time = np.arange(0, 400e-9, 0.1e-9)
    clock = channel_model.square(time, 10e-9, 2 * design.CLOCK_PERIOD, 1.8)
    with pytest.raises(WaveformError, match="period"):
        Record(time, clock, clock, clock, 1.8)


def test_no_clock_is_refused():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(WaveformError, match="clock edges"):
        Record(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), 1.8)
