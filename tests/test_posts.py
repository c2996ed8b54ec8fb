import math

import numpy as np
import pytest

import channel_model
from rawwriter import write_raw
from stepic import design, posts
from stepic.rawfile import WaveformError

CURRENTS = [10e-9, 100e-9, 500e-9, 750e-9, 1000e-9]


@pytest.fixture
def environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def transfer_raw(folder, **options):
    waves, _ = channel_model.run(CURRENTS, **options)
    waves["power"] = np.full_like(waves["time"], 0.3e-3)
    write_raw(folder / "transfer.raw", waves)


def figures_of(lines):
    return dict(lines)


def test_transfer_on_an_ideal_channel(environment):
    transfer_raw(environment)
    result = figures_of(posts.transfer(environment, 1.8))
    assert result["frame_error_pct"] < 0.02
    assert result["inl_pct"] < 0.02
    assert result["power_mw"] == pytest.approx(0.3, rel=1e-6)
    for frame, current in enumerate(CURRENTS, start=1):
        assert result[f"d_frame{frame}"] == pytest.approx(current * design.FRAME / design.PACKET_CHARGE, abs=0.01)
        assert result[f"current_frame{frame}_na"] == pytest.approx(current * 1e9, rel=1e-3)


def test_transfer_sees_a_short_packet(environment):
    # packets 2 % short: gain only, so the frame error stays small
    transfer_raw(environment, packet=0.98 * design.PACKET_CHARGE)
    assert figures_of(posts.transfer(environment, 1.8))["frame_error_pct"] < 0.05


def test_transfer_sees_a_wrong_follower_gain(environment):
    # the residue read with a gain 20 % off moves D by up to a fifth of a packet
    transfer_raw(environment, follower_gain=0.8 * design.FOLLOWER_GAIN)
    result = figures_of(posts.transfer(environment, 1.8))
    assert result["frame_error_pct"] > 0.05


def test_transfer_without_data_fails(environment, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["posts", "transfer"])
    assert posts.main(["posts", "transfer"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "no such waveform file" in captured.err


def test_transfer_with_too_few_frames_fails(environment):
    waves, _ = channel_model.run(CURRENTS[:2])
    waves["power"] = np.zeros_like(waves["time"])
    write_raw(environment / "transfer.raw", waves)
    with pytest.raises(WaveformError, match="not complete"):
        posts.transfer(environment, 1.8)


def test_unknown_bench(capsys):
    assert posts.main(["posts", "nothing"]) == 2


def noise_files(folder, density, clamp_raw=1e-9, resistance=1500.0, transimpedance=1e3):
    frequency = np.logspace(2, 10, 321)
    device = "onoise.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"
    clamp = "onoise.m.xdut.xcore.xclamp.xm1.msky130_fd_pr__nfet_g5v0d10v5"
    spectra = {
        "frequency": frequency,
        "onoise_spectrum": np.full_like(frequency, math.sqrt(density + clamp_raw ** 2 + 1e-20)),
        device: np.full_like(frequency, math.sqrt(density)),
        device + ".id": np.full_like(frequency, math.sqrt(density)),
        device + ".1overf": np.full_like(frequency, 1e-12),
        clamp: np.full_like(frequency, clamp_raw),
        clamp + ".id": np.full_like(frequency, clamp_raw),
        "onoise_rdc": np.full_like(frequency, 1e-10),
        "onoise_rdc_thermal": np.full_like(frequency, 1e-10),
    }
    write_raw(folder / "noise.raw", spectra, plotname="Noise Spectral Density Curves")
    response = {
        "frequency": frequency.astype(complex),
        "v(res_pin)": np.full(len(frequency), transimpedance + 0j),
        "v(det_pin)": np.full(len(frequency), 0.55 + resistance + 0j),
        "v(vg)": np.full(len(frequency), 0.55 + 0j),
    }
    write_raw(folder / "clamp_ac.raw", response, plotname="AC Analysis", complex_data=True)
    return frequency


def electrons(variance):
    return math.sqrt(variance) * design.PACKET_CHARGE / design.ELECTRON_CHARGE / design.RESIDUE_STEP


def test_noise_known_answer(environment):
    density = 1e-16
    frequency = noise_files(environment, density)
    result = figures_of(posts.noise(environment, 1.8))
    # white density: 2 S over the band, the bench resistor and device components left out
    assert result["noise_circuit_e"] == pytest.approx(electrons(2 * density * frequency[-1]), rel=0.01)
    clamp = 4 * 1.380649e-23 * 300.15 / 1500.0 * 1e6
    assert result["noise_clamp_e"] == pytest.approx(electrons(2 * clamp * frequency[-1]), rel=0.01)
    assert result["noise_clamp_raw_e"] == pytest.approx(electrons(2 * 1e-18 * frequency[-1]), rel=0.01)
    assert result["clamp_ron_ohm"] == pytest.approx(1500.0)
    total = math.sqrt(result["noise_circuit_e"] ** 2 + result["noise_clamp_e"] ** 2
                      + result["noise_packets_e"] ** 2)
    assert result["noise_e"] == pytest.approx(total)


def test_noise_with_a_missing_response_fails(environment):
    noise_files(environment, 1e-16)
    (environment / "clamp_ac.raw").unlink()
    with pytest.raises(WaveformError):
        posts.noise(environment, 1.8)


def surge_raw(folder, hide_surge=False):
    begin, length = 5030e-9, 10e-9
    waves, _ = channel_model.run([100e-9, 100e-9, 100e-9], surge=(begin, length, 100e-6))
    time = waves["time"]
    waves["v(surge_gate)"] = ((time >= begin) & (time < begin + length)).astype(float)
    waves["v(xdut.vg)"] = 0.55 + 0.35 * waves["v(surge_gate)"]
    if hide_surge:
        waves["i(vdetector)"] = np.where(waves["v(surge_gate)"] > 0, 100e-9, waves["i(vdetector)"])
    write_raw(folder / "surge.raw", waves)
    return begin + length


def test_surge_on_an_ideal_channel(environment):
    surge_raw(environment)
    result = figures_of(posts.surge(environment, 1.8))
    assert result["vin_max_v"] == pytest.approx(0.90)
    assert result["d_reference"] == pytest.approx(8.0, abs=0.01)
    # an ideal integrator never saturates, so the first window after the surge is already right
    assert 0 <= result["recovery_us"] < 0.04
    assert result["charge_error_pct"] < 0.02


def test_surge_charge_that_is_not_delivered_shows(environment):
    # 1 pC counted that the detector record does not hold: 20 packets, 25 % FS
    surge_raw(environment, hide_surge=True)
    result = figures_of(posts.surge(environment, 1.8))
    assert result["charge_error_pct"] == pytest.approx(25.0, rel=0.02)


def test_surge_without_a_gate_fails(environment):
    waves, _ = channel_model.run([100e-9, 100e-9])
    waves["v(surge_gate)"] = np.zeros_like(waves["time"])
    waves["v(xdut.vg)"] = np.full_like(waves["time"], 0.55)
    write_raw(environment / "surge.raw", waves)
    with pytest.raises(WaveformError, match="gate"):
        posts.surge(environment, 1.8)
