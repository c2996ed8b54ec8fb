import math

import numpy as np
import pytest

import channel_model
from rawwriter import write_raw
from stepic import design, posts
from stepic.rawfile import WaveformError, read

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


def controller_raw(folder, start_up_cycles=posts.CONTROLLER_FIRST_EDGE, **options):
    waves, _ = channel_model.run([1e-6], start_up_cycles=start_up_cycles, **options)
    write_raw(folder / "controller.raw", waves)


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
    waves, _ = channel_model.run(CURRENTS[:3])
    waves["power"] = np.zeros_like(waves["time"])
    write_raw(environment / "transfer.raw", waves)
    with pytest.raises(WaveformError, match="frame 4 .* is not complete"):
        posts.transfer(environment, 1.8)


def test_controller_count_mismatch_shows(environment):
    controller_raw(environment, count_offsets={0: -1})
    result = figures_of(posts.controller(environment, 1.8))
    assert result["count_mismatch"] == 1
    assert result["count_frame1"] == result["n_frame1"] - 1


def test_controller_on_an_ideal_channel(environment):
    controller_raw(environment)
    result = figures_of(posts.controller(environment, 1.8))
    assert result["count_mismatch"] == 0
    assert result["fire_dec_mismatch"] == 0
    assert result["n_frame1"] == pytest.approx(80, abs=2)
    assert result["count_frame1"] == result["n_frame1"]


def test_controller_counts_fires_before_enable(environment):
    # the ideal channel has no FIRE_EN, so at 1 uA it fires from the first cycles on
    controller_raw(environment)
    waves = read(environment / "controller.raw")
    record = posts.channel_record(waves, 1.8)
    result = figures_of(posts.controller(environment, 1.8))
    assert result["fires_before_enable"] == record.count(0, posts.CONTROLLER_FIRST_EDGE) > 0


def test_controller_without_the_strobe_fails(environment):
    waves, _ = channel_model.run([1e-6], start_up_cycles=posts.CONTROLLER_FIRST_EDGE)
    waves["v(frame)"] = np.zeros_like(waves["time"])
    write_raw(environment / "controller.raw", waves)
    with pytest.raises(WaveformError, match="never rises"):
        posts.controller(environment, 1.8)


def test_controller_framing_a_cycle_early_fails(environment):
    controller_raw(environment, start_up_cycles=posts.CONTROLLER_FIRST_EDGE - 1)
    with pytest.raises(WaveformError, match="starts at edge 9"):
        posts.controller(environment, 1.8)


def test_unknown_bench(capsys):
    assert posts.main(["posts", "nothing"]) == 2


OTA_DEVICES = {
    "pair": ("xm1", "pfet_01v8_lvt"),
    "sinks": ("xm3", "nfet_01v8"),
    "ncascodes": ("xm5", "nfet_01v8"),
    "psources": ("xm9", "pfet_01v8"),
    "pcascodes": ("xm7", "pfet_01v8_lvt"),
    "bias": ("xmb1", "nfet_01v8"),
}


def term(cell, instance, model):
    return f"onoise.m.xdut.xcore.{cell}.{instance}.msky130_fd_pr__{model}"


def with_components(spectra, name, value, frequency):
    spectra[name] = np.full_like(frequency, value)
    spectra[name + ".id"] = np.full_like(frequency, value)
    spectra[name + ".1overf"] = np.full_like(frequency, 1e-12)


def noise_files(folder, densities, clamp_raw=1e-9, resistance=1500.0, transimpedance=1e3,
                copy_density=1e-18, drop=(), drawn=False):
    """White output densities for each amplifier group and the follower, in V^2/Hz.

    A drawn amplifier and clamp carry extracted names: x0, x1 and so on, the clamp in two halves."""
    frequency = np.logspace(2, 10, 321)
    spectra = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6)}
    for index, (group, (instance, model)) in enumerate(OTA_DEVICES.items()):
        if group not in drop:
            name = term("xota", f"x{index}" if drawn else instance, model)
            with_components(spectra, name, math.sqrt(densities[group]), frequency)
    with_components(spectra, term("xbuffer", "xm3", "nfet_01v8"), math.sqrt(densities["buffer"]), frequency)
    if drawn:
        for half in ("x0", "x1"):
            with_components(spectra, term("xclamp", half, "nfet_g5v0d10v5"), clamp_raw / math.sqrt(2), frequency)
    else:
        with_components(spectra, term("xclamp", "xm1", "nfet_g5v0d10v5"), clamp_raw, frequency)
    spectra["onoise_rdc"] = np.full_like(frequency, 1e-10)
    spectra["onoise_rdc_thermal"] = np.full_like(frequency, 1e-10)
    write_raw(folder / "noise.raw", spectra, plotname="Noise Spectral Density Curves")

    copy = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6)}
    with_components(copy, term("xvgcopy", "xm7", "nfet_01v8"), math.sqrt(copy_density), frequency)
    with_components(copy, term("xota", "xm1", "pfet_01v8_lvt"), 1e-6, frequency)
    write_raw(folder / "copy_noise.raw", copy, plotname="Noise Spectral Density Curves")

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


GROUP_DENSITIES = {"pair": 4e-17, "sinks": 9e-17, "ncascodes": 1e-18, "psources": 2e-17,
                   "pcascodes": 5e-19, "bias": 3e-18, "buffer": 1e-17}


def test_noise_known_answer(environment):
    frequency = noise_files(environment, GROUP_DENSITIES)
    result = figures_of(posts.noise(environment, 1.8))
    # white density: 2 S over the band, the bench resistor and device components left out
    band = 2 * frequency[-1]
    for group, value in GROUP_DENSITIES.items():
        name = "noise_other_buffer_e" if group == "buffer" else f"noise_{group}_e"
        assert result[name] == pytest.approx(electrons(band * value), rel=0.01)
    circuit = sum(GROUP_DENSITIES.values())
    assert result["noise_circuit_e"] == pytest.approx(electrons(band * circuit), rel=0.01)
    assert result["noise_ota_e"] == pytest.approx(electrons(band * (circuit - GROUP_DENSITIES["buffer"])), rel=0.01)
    assert result["noise_other_e"] == pytest.approx(result["noise_other_buffer_e"])
    clamp = 4 * 1.380649e-23 * 300.15 / 1500.0 * 1e6
    assert result["noise_clamp_e"] == pytest.approx(electrons(2 * clamp * frequency[-1]), rel=0.01)
    assert result["noise_clamp_raw_e"] == pytest.approx(electrons(2 * 1e-18 * frequency[-1]), rel=0.01)
    assert result["clamp_ron_ohm"] == pytest.approx(1500.0)
    total = math.sqrt(result["noise_circuit_e"] ** 2 + result["noise_clamp_e"] ** 2
                      + result["noise_packets_e"] ** 2 + result["noise_copy_sampled_e"] ** 2)
    assert result["noise_e"] == pytest.approx(total)


def test_noise_copy_sampled_known_answer(environment):
    frequency = noise_files(environment, GROUP_DENSITIES, copy_density=1e-18)
    result = figures_of(posts.noise(environment, 1.8))
    # 0.8 packets a frame at 10 nA, each sampling the copy's whole variance and the hold's kT/C
    # onto 50 fF
    variance = 1e-18 * (frequency[-1] - frequency[0]) + 1.380649e-23 * 300.15 / 200e-15
    expected = math.sqrt(0.8 * variance) * 50e-15 / design.ELECTRON_CHARGE
    assert result["noise_copy_sampled_e"] == pytest.approx(expected, rel=1e-3)
    others = math.sqrt(result["noise_circuit_e"] ** 2 + result["noise_clamp_e"] ** 2
                       + result["noise_packets_e"] ** 2)
    assert result["noise_e"] == pytest.approx(math.hypot(others, expected))


def test_noise_of_a_drawn_amplifier_is_one_group(environment):
    frequency = noise_files(environment, GROUP_DENSITIES, drawn=True)
    result = figures_of(posts.noise(environment, 1.8))
    band = 2 * frequency[-1]
    amplifier = sum(value for group, value in GROUP_DENSITIES.items() if group != "buffer")
    assert result["noise_ota_e"] == pytest.approx(electrons(band * amplifier), rel=0.01)
    assert "noise_pair_e" not in result
    assert result["noise_clamp_raw_e"] == pytest.approx(electrons(2 * 1e-18 * frequency[-1]), rel=0.01)


def test_noise_with_a_missing_group_fails(environment):
    noise_files(environment, GROUP_DENSITIES, drop=("sinks",))
    with pytest.raises(WaveformError, match="sinks"):
        posts.noise(environment, 1.8)


def test_noise_with_a_garbled_term_fails(environment):
    noise_files(environment, GROUP_DENSITIES)
    spectra = read(environment / "noise.raw")
    spectra["onoise.m.xdut.xota"] = np.full(len(spectra["frequency"]), 1e-9)
    write_raw(environment / "noise.raw", spectra, plotname="Noise Spectral Density Curves")
    with pytest.raises(WaveformError, match="names no device"):
        posts.noise(environment, 1.8)


def test_noise_with_a_missing_response_fails(environment):
    noise_files(environment, GROUP_DENSITIES)
    (environment / "clamp_ac.raw").unlink()
    with pytest.raises(WaveformError):
        posts.noise(environment, 1.8)


def test_noise_without_the_copy_run_fails(environment):
    noise_files(environment, GROUP_DENSITIES)
    (environment / "copy_noise.raw").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        posts.noise(environment, 1.8)


def surge_raw(folder, hide_surge=False, starts=(5030e-9,)):
    length = 10e-9
    waves, _ = channel_model.run([100e-9, 100e-9, 100e-9],
                                 surge=[(begin, length, 100e-6) for begin in starts])
    time = waves["time"]
    waves["v(surge_gate)"] = sum(((time >= begin) & (time < begin + length)).astype(float)
                                 for begin in starts)
    waves["v(xdut.vg)"] = 0.55 + 0.35 * waves["v(surge_gate)"]
    if hide_surge:
        waves["i(vdetector)"] = np.where(waves["v(surge_gate)"] > 0, 100e-9, waves["i(vdetector)"])

    # the deck's solver integral of the surge alone, on its 1 pF
    surge = waves["i(vdetector)"] - waves["i(vdetector)"][0]
    waves["v(surge_charge)"] = np.concatenate(([0.0], np.cumsum(np.diff(time) * surge[1:]))) / 1e-12
    write_raw(folder / "surge.raw", waves)
    return starts[-1] + length


def test_surge_on_an_ideal_channel(environment):
    surge_raw(environment)
    result = figures_of(posts.surge(environment, 1.8))
    assert result["vin_max_v"] == pytest.approx(0.90)
    assert result["d_reference"] == pytest.approx(8.0, abs=0.01)
    # an ideal integrator never saturates, so the first window after the surge is already right
    assert 0 <= result["recovery_us"] < 0.04
    assert result["charge_error_pct"] < 0.02


def test_surge_recovery_is_timed_after_the_last_surge(environment):
    # windows that start between the surges hold the second one, so timing from the first
    # would read about 1 us
    surge_raw(environment, starts=(5030e-9, 6030e-9))
    result = figures_of(posts.surge(environment, 1.8))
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
