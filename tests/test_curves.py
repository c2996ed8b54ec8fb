import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from rawwriter import write_raw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots" / "curves.py"

specification = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)

CURRENTS_NA = [10.0, 100.0, 500.0, 750.0, 1000.0]
EXTRACTED_CELLS = """* The cells of bench {bench}
* stepic_clamp, extracted by Magic
* stepic_ota, extracted by Magic
* stepic_packet, extracted by Magic
* stepic_feedback
"""


def run_folder(root, bench, case, printed, header="* run at tt, 1.8 V, 27 C"):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(header + "\n")
    (folder / "cells.spice").write_text(EXTRACTED_CELLS.format(bench=bench))
    (folder / "run.log").write_text("")
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed))
    return folder


def transfer_run(root, bow=0.0):
    """Five frames at 0.08 packets a nA, with a bow in the middle."""
    results = [0.08 * current + bow * current * (1000 - current) / 250e3 for current in CURRENTS_NA]
    printed = []
    for frame, (current, result) in enumerate(zip(CURRENTS_NA, results), start=1):
        printed += [(f"d_frame{frame}", result), (f"current_frame{frame}_na", current)]
    inl = curves.figures.inl_pct(CURRENTS_NA, [float(f"{value:.6g}") for value in results])
    printed.append(("inl_pct", inl))
    run_folder(root, "transfer", "tt", printed)


def model_runs(root, inl_printed=None):
    currents = np.linspace(10, 1000, 34)
    inl = 0.05 * np.sin(np.pi * (currents - 10) / 990)
    sweep = run_folder(root, "model", "tt", [("inl_pct", inl_printed or inl.max())])
    rows = [f"{current:.3f},{0.08 * current:.5f},{value:.5f}" for current, value in zip(currents, inl)]
    (sweep / "sweep.csv").write_text("current_na,d_packets,inl_pct\n" + "\n".join(rows) + "\n")
    agreement = run_folder(root, "agreement", "tt", [("error_pct", 0.02)])
    (agreement / "agreement.csv").write_text(
        "current_na,d_model,d_transistor\n100,8.0,8.01\n500,40.0,40.02\n1000,80.0,79.99\n")


def plot(root, out, *names):
    command = [sys.executable, str(SCRIPT), *names, "--run", str(root), "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_loop_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    loop = 1e4 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e8))
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossover, margin, offset = curves.loop_margin(frequency, gain_db, phase)

    # |L| = 1 where f^2 (1 + f^2 / 1e16) = 1e16, and the margin is 90 less the second pole's angle
    exact = np.sqrt((np.sqrt(5) - 1) / 2) * 1e8
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(exact / 1e8)), abs=0.2)
    assert offset == 0


def test_loop_margin_needs_a_crossover():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(curves.PlotError):
        curves.loop_margin(frequency, np.full(10, 20.0), np.full(10, -90.0))


def test_transfer_plot_is_written_with_its_source(tmp_path):
    root, out = tmp_path / "run", tmp_path / "out"
    transfer_run(root, bow=0.3)
    model_runs(root)
    result = plot(root, out, "transfer")
    assert result.returncode == 0, result.stderr
    picture = Image.open(out / "stepic_transfer.png")
    assert 600 <= picture.size[0] <= 900
    assert "generated" in picture.info["Comment"]
    assert "spec/transfer/tt" in picture.info["Source"]
    assert "extracted core" in picture.info["Description"]
    assert (out / "stepic_transfer.png").stat().st_size < 100_000


def test_transfer_plot_without_the_model_fails(tmp_path):
    root, out = tmp_path / "run", tmp_path / "out"
    transfer_run(root)
    result = plot(root, out, "transfer")
    assert result.returncode == 1
    assert "model bench" in result.stderr
    assert not (out / "stepic_transfer.png").exists()


def test_transfer_plot_without_the_sweep_fails(tmp_path):
    root, out = tmp_path / "run", tmp_path / "out"
    transfer_run(root)
    model_runs(root)
    (root / "spec" / "model" / "tt" / "sweep.csv").unlink()
    result = plot(root, out, "transfer")
    assert result.returncode == 1
    assert "sweep.csv is missing" in result.stderr


def test_transfer_plot_refuses_a_sweep_unlike_its_figure(tmp_path):
    root, out = tmp_path / "run", tmp_path / "out"
    transfer_run(root)
    model_runs(root, inl_printed=0.3)
    result = plot(root, out, "transfer")
    assert result.returncode == 1
    assert "model.inl_pct" in result.stderr


def test_settle_plot_reads_the_raw_file(tmp_path):
    root, out = tmp_path / "run", tmp_path / "out"
    time = np.arange(0, 1.2e-6, 0.1e-9)
    phase = (time - 10e-9) % 40e-9
    clock = np.where(phase < 20e-9, 1.8, 0.0)
    phase2 = np.where((phase > 4e-9) & (phase < 18e-9), 1.8, 0.0)
    since = np.where(phase > 4e-9, phase - 4e-9, phase + 36e-9)
    vg = 0.56 - 0.05 * np.exp(-since / 3e-9) * (since < 30e-9)
    folder = run_folder(root, "settle", "tt_temp_27", [])
    write_raw(folder / "settle.raw", {"time": time, "v(clk_pin)": clock, "v(xdut.vg)": vg,
                                      "v(xdut.xcore.ph2)": phase2})

    rising = curves.crossings(time, clock, 0.9)
    starts = curves.crossings(time, phase2, 0.9)
    starts = starts[(starts > rising[curves.START_UP_CYCLES // 2]) & (starts < rising[-1])]
    times, _ = curves.figures.settle_times(time, vg, rising, starts)
    (folder / "post.log").write_text(f"vg_settle_ns = {1e9 * times.max():.6g}\n")
    assert plot(root, out, "settle").returncode == 0
    assert (out / "stepic_settle.png").is_file()

    (folder / "post.log").write_text(f"vg_settle_ns = {1e9 * times.max() + 1:.6g}\n")
    result = plot(root, out, "settle")
    assert result.returncode == 1
    assert "vg_settle_ns" in result.stderr


def test_an_unknown_plot_is_refused(tmp_path):
    result = plot(tmp_path, tmp_path / "out", "nyquist")
    assert result.returncode == 2
