import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import channel_model
from rawwriter import write_raw
from stepic import design, figures, model
from stepic.rawfile import WaveformError

CASES = Path(__file__).resolve().parent / "cases"

BLOCK_FIGURES = {
    "packet_charge": {"q_fire_fc": 50.0, "q_after_fired_fc": 50.0, "q_after_quiet_fc": 50.0},
    "comparator_offset": {"offset_mv": 0.0},
    "comparator_decision": {"lag_ns": 1.4},
    "buffer": {"gain_mid": design.FOLLOWER_GAIN, "res_mid_v": 0.66},
    "feedback": {"cfb_ff": 200.0, "leak_vg_na": 0.0},
    "ota_loop": {"dc_gain_db": 200.0, "offset_mv": 0.0},
    "ota_step": {"vg_jump_mv": 5 * math.e, "vg_settle_ns": 4.5},
    "integrator_lag": {"res_lag_ns": 0.0},
}


def ideal_parameters(**changes):
    parameters = model.model_parameters(BLOCK_FIGURES)
    parameters.update(changes)
    return parameters


def packets(current):
    return current * design.FRAME / design.PACKET_CHARGE


def test_spice_figures_reads_echo_and_meas_lines():
    text = "Circuit: * title\nq_fire_fc = 52.556\ndc_gain_db          =  7.074400e+01\nno. of data rows : 2\n"
    assert model.spice_figures(text) == {"q_fire_fc": 52.556, "dc_gain_db": 70.744}


def test_spice_figures_refuses_an_error():
    with pytest.raises(model.ModelError, match="ngspice"):
        model.spice_figures("q_fire_fc = 50\nError: measure lag_a failed\n")


def test_compose_deck_keeps_the_title_first():
    deck = model.compose_deck("* title\nr1 a 0 1k\n.end\n", "/h.spice", "/c.spice")
    assert deck.splitlines()[:4] == ["* title", ".include /h.spice", ".include /c.spice", "r1 a 0 1k"]


def test_compose_deck_refuses_a_deck_without_title():
    with pytest.raises(model.ModelError, match="title"):
        model.compose_deck("r1 a 0 1k\n", "/h.spice", "/c.spice")


def test_parameters_from_block_figures():
    parameters = model.model_parameters(BLOCK_FIGURES)
    assert parameters["settle_tau_ns"] == pytest.approx(4.5)
    assert parameters["packet_fired_fc"] == 50.0
    assert parameters["follower_mid_v"] == 0.66


def test_parameters_refuse_a_missing_figure():
    figures_without = {block: dict(values) for block, values in BLOCK_FIGURES.items()}
    del figures_without["packet_charge"]["q_after_quiet_fc"]
    with pytest.raises(model.ModelError, match="q_after_quiet_fc"):
        model.model_parameters(figures_without)


def test_parameters_refuse_a_step_inside_the_band():
    figures_small = {block: dict(values) for block, values in BLOCK_FIGURES.items()}
    figures_small["ota_step"]["vg_jump_mv"] = 4.0
    with pytest.raises(model.ModelError, match="settling"):
        model.model_parameters(figures_small)


def test_parse_frames_refuses_garbled_and_short_output():
    good = "frame 1 current 1e-07 fires 8 res_start 0.77 res_end 0.85\ndone 1 frames\n"
    assert model.parse_frames(good, 1) == [(1e-07, 8, 0.77, 0.85)]
    with pytest.raises(model.ModelError, match="unexpected"):
        model.parse_frames(good.replace("fires 8", "fires x"), 1)
    with pytest.raises(model.ModelError, match="frames"):
        model.parse_frames(good.replace("done 1 frames\n", ""), 1)
    with pytest.raises(model.ModelError, match="frames"):
        model.parse_frames(good, 2)


def test_agreement_known_answer_in_either_order():
    ours = np.array([8.0, 40.0, 80.0])
    theirs = np.array([8.2, 39.2, 80.0])
    assert model.agreement_error_pct(ours, theirs) == pytest.approx(1.0)
    assert model.agreement_error_pct(ours[::-1], theirs[::-1]) == pytest.approx(1.0)
    assert model.agreement_error_pct(theirs, ours) == pytest.approx(1.0)


def test_agreement_refuses_unmatched_frames():
    with pytest.raises(ValueError):
        model.agreement_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        model.agreement_error_pct([1.0, float("nan")], [1.0, 2.0])


def test_inl_profile_is_signed():
    currents = np.array([10e-9, 500e-9, 1e-6])
    results = packets(currents)
    results[1] += 0.4
    profile = figures.inl_profile_pct(currents, results)
    assert profile == pytest.approx([0.0, 0.5, 0.0], abs=1e-9)
    assert figures.inl_pct(currents[::-1], results[::-1]) == pytest.approx(0.5)


def test_ideal_model_counts_the_charge(tmp_path):
    currents = [100e-9, 333e-9, 1e-6]
    frames = model.run_model(tmp_path, currents, ideal_parameters())
    measured, results = model.model_results(frames)
    assert measured == pytest.approx(currents)
    assert results == pytest.approx(packets(np.array(currents)), abs=2e-3)


def test_model_with_a_large_packet_keeps_the_residue_honest(tmp_path):
    # a 52.6 fC packet against a residue step made for 50 fC: D = N + (Qin - N x 52.6 fC) / 50 fC
    frames = model.run_model(tmp_path, [500e-9], ideal_parameters(packet_fired_fc=52.6, packet_quiet_fc=52.6))
    _, results = model.model_results(frames)
    fires = frames[0][1]
    charge = 500e-9 * design.FRAME
    assert results[0] == pytest.approx(fires + (charge - fires * 52.6e-15) / 50e-15, abs=2e-3)


def test_res_lag_moves_only_frames_whose_current_steps(tmp_path):
    # RES trails the current by 10 ns, so a frame that starts at 500 nA and ends at 1 uA reads
    # 5 fC short, while a frame at one current throughout is untouched
    currents = [500e-9, 500e-9, 1e-6, 1e-6]
    _, plain = model.model_results(model.run_model(tmp_path / "plain", currents, ideal_parameters()))
    _, lagged = model.model_results(
        model.run_model(tmp_path / "lagged", currents, ideal_parameters(res_lag_ns=10.0)))
    shortfall = 500e-9 * 10e-9 * design.FOLLOWER_GAIN / (200e-15 * design.RESIDUE_STEP)
    assert lagged - plain == pytest.approx([0.0, 0.0, -shortfall, 0.0], abs=2e-3)


@pytest.mark.parametrize("fired, quiet", [(60.0, 40.0), (40.0, 60.0)])
def test_isolated_packets_take_the_quiet_charge(tmp_path, fired, quiet):
    # at 100 nA a packet follows some ten quiet cycles, so only the quiet charge counts
    parameters = ideal_parameters(packet_fired_fc=fired, packet_quiet_fc=quiet)
    frames = model.run_model(tmp_path, [100e-9, 100e-9], parameters)
    assert frames[1][1] == pytest.approx(100e-9 * design.FRAME / (1e-15 * quiet), abs=1)


def test_fire_timing_and_reset(tmp_path):
    binary = tmp_path / "timing.vvp"
    sources = [str(model.MODEL_SOURCES[0]), str(CASES / "stepic_model_timing_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    printed = model.spice_figures(run.stdout)
    assert printed["reset_res_change"] == 0.0
    assert printed["fire_rise_ns"] == pytest.approx(3.0)
    assert printed["fire_fall_ns"] == pytest.approx(3.0)


def test_transistor_frames_from_an_ideal_channel(tmp_path):
    waves, _ = channel_model.run(list(model.AGREEMENT_CURRENTS))
    write_raw(tmp_path / "agreement.raw", waves)
    currents, results, mismatches = model.transistor_results(tmp_path, channel_model.VDD)
    assert currents == pytest.approx(model.AGREEMENT_CURRENTS, rel=1e-3)
    assert results == pytest.approx(packets(np.array(model.AGREEMENT_CURRENTS)), abs=0.01)
    assert mismatches == 0


def test_transistor_frames_refuse_a_short_record(tmp_path):
    waves, _ = channel_model.run(list(model.AGREEMENT_CURRENTS[:2]))
    write_raw(tmp_path / "agreement.raw", waves)
    with pytest.raises(WaveformError, match="frame 3"):
        model.transistor_results(tmp_path, channel_model.VDD)


def test_main_fails_without_the_signoff_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main(["model", "sweep"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert model.main(["model", "nothing"]) == 2
