import numpy as np
import pytest

import channel_model
from rawwriter import write_raw
from stepic import posts
from stepic.frames import Record
from stepic.rawfile import WaveformError

CURRENTS = [10e-9, 100e-9, 500e-9, 750e-9, 1000e-9]


def record_of(waves):
    return Record(waves["time"], waves["v(clk_pin)"], waves["v(fire_pin)"], waves["v(res_pin)"],
                  channel_model.VDD)


def test_an_ideal_channel_never_disagrees():
    waves, _ = channel_model.run([500e-9])
    assert record_of(waves).fire_dec_mismatches(waves["v(xdut.xcore.dec)"], channel_model.VDD) == 0


def test_stray_fires_are_counted():
    # two quiet cycles at 10 nA in which FIRE rises anyway
    waves, _ = channel_model.run([10e-9], stray_fires=(40, 71))
    record = record_of(waves)
    assert record.fire_dec_mismatches(waves["v(xdut.xcore.dec)"], channel_model.VDD) == 2
    assert record.fire_dec_mismatches(waves["v(xdut.xcore.dec)"], channel_model.VDD, first=50) == 1


def test_a_missed_fire_is_counted():
    # FIRE held low while DEC rises is the opposite fault, and counts the same
    waves, _ = channel_model.run([500e-9])
    decided = waves["v(xdut.xcore.dec)"] > channel_model.VDD / 2
    cycle_edges = np.flatnonzero(np.diff(decided.astype(int)) == 1)
    waves["v(fire_pin)"][cycle_edges[3]:cycle_edges[3] + 60] = 0.0
    assert record_of(waves).fire_dec_mismatches(waves["v(xdut.xcore.dec)"], channel_model.VDD) == 1


def test_dec_of_another_length_fails():
    waves, _ = channel_model.run([100e-9])
    with pytest.raises(WaveformError, match="length"):
        record_of(waves).fire_dec_mismatches(waves["v(xdut.xcore.dec)"][:-5], channel_model.VDD)


def test_transfer_prints_the_count(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    waves, _ = channel_model.run(CURRENTS[:1] + CURRENTS, start_up_cycles=10, stray_fires=(300,))
    waves["power"] = np.full_like(waves["time"], 0.3e-3)
    write_raw(tmp_path / "transfer.raw", waves)
    assert dict(posts.transfer(tmp_path, channel_model.VDD))["fire_dec_mismatch"] == 1


def test_transfer_without_dec_fails(tmp_path):
    waves, _ = channel_model.run(CURRENTS[:1] + CURRENTS, start_up_cycles=10)
    del waves["v(xdut.xcore.dec)"]
    waves["power"] = np.full_like(waves["time"], 0.3e-3)
    write_raw(tmp_path / "transfer.raw", waves)
    with pytest.raises(WaveformError):
        posts.transfer(tmp_path, channel_model.VDD)
