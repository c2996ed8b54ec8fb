"""The channel model's benches: block decks for its parameters, the model in Icarus, and the
transistor channel to compare it with."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import design, figures
from .cputime import own_and_children_seconds
from .frames import frame_result
from .posts import channel_record, fire_dec, frame_edges, measure_frames, serve
from .rawfile import WaveformError, read, vector

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "model" / "stepic_model.sv", ROOT / "model" / "stepic_frames_tb.sv")
BLOCK_DECKS = ROOT / "benches" / "blocks"
AGREEMENT_DECK = ROOT / "benches" / "agreement.sp"

BLOCKS = ("packet_charge", "comparator_offset", "comparator_decision", "buffer", "feedback",
          "ota_loop", "ota_step", "integrator_lag")

# linear, so that every part of the scale weighs the same in an INL given in % FS
SWEEP_CURRENTS = np.linspace(10e-9, 1e-6, 201)
AGREEMENT_CURRENTS = (100e-9, 500e-9, 1e-6)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
FRAME_LINE = re.compile(rf"^frame (\d+) current ({NUMBER}) fires (\d+) res_start ({NUMBER}) "
                        rf"res_end ({NUMBER})$")
DONE_LINE = re.compile(r"^done (\d+) frames$")


class ModelError(RuntimeError):
    pass


def spice_figures(text):
    """Every 'name = number' line of an ngspice log; a later value of a name replaces an earlier."""
    found = {}
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise ModelError(f"ngspice reported: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def compose_deck(body, header, netlist):
    """A deck of signoff's header and cells, then the body's lines after its title line."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError("a deck must begin with its title line")
    body_lines = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body_lines, ""])


def ngspice(folder, name, body, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(compose_deck(body, header, netlist))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, folder, name):
    output, _ = process.communicate()
    (folder / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise ModelError(f"ngspice ended with {process.returncode} on {name} (see {folder}/{name}.log)")
    return spice_figures(output)


def run_blocks(folder, header, netlist):
    results = {}
    for name in BLOCKS:
        body = (BLOCK_DECKS / f"{name}.sp").read_text()
        process = ngspice(folder / "blocks" / name, name, body, header, netlist)
        results[name] = finish(process, folder / "blocks" / name, name)
    return results


def required(results, block, name):
    try:
        value = results[block][name]
    except KeyError:
        raise ModelError(f"block deck {block} printed no {name}") from None
    if not math.isfinite(value):
        raise ModelError(f"block deck {block} printed {name} = {value}")
    return value


def model_parameters(results):
    """Plusargs of the model from the block decks' figures."""
    jump = required(results, "ota_step", "vg_jump_mv")
    settle = required(results, "ota_step", "vg_settle_ns")
    band = 1e3 * design.SETTLE_BAND
    if jump <= band or settle <= 0:
        raise ModelError(f"ota_step gives no settling time constant (jump {jump} mV, settle {settle} ns)")
    parameters = {
        "packet_fired_fc": required(results, "packet_charge", "q_after_fired_fc"),
        "packet_quiet_fc": required(results, "packet_charge", "q_after_quiet_fc"),
        "comparator_offset_mv": required(results, "comparator_offset", "offset_mv"),
        "comparator_lag_ns": required(results, "comparator_decision", "lag_ns"),
        "follower_gain": required(results, "buffer", "gain_mid"),
        "follower_mid_v": required(results, "buffer", "res_mid_v"),
        "cfb_ff": required(results, "feedback", "cfb_ff"),
        "leakage_na": required(results, "feedback", "leak_vg_na"),
        "ota_gain_db": required(results, "ota_loop", "dc_gain_db"),
        "ota_offset_mv": required(results, "ota_loop", "offset_mv"),
        "res_lag_ns": required(results, "integrator_lag", "res_lag_ns"),
        # one pole: the step falls from its jump to the 5 mV band in the settling time
        "settle_tau_ns": settle / math.log(jump / band),
    }
    for name in ("packet_fired_fc", "packet_quiet_fc", "cfb_ff", "follower_gain", "comparator_lag_ns"):
        if parameters[name] <= 0:
            raise ModelError(f"{name} = {parameters[name]} is not positive")
    return parameters


def parse_frames(text, expected):
    """Frames printed by the frame testbench: (current, fires, RES at start, RES at end)."""
    frames, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FRAME_LINE.match(line)
        if match:
            if int(match.group(1)) != len(frames) + 1:
                raise ModelError(f"frame {match.group(1)} is out of order")
            frames.append((float(match.group(2)), int(match.group(3)), float(match.group(4)),
                           float(match.group(5))))
            continue
        match = DONE_LINE.match(line)
        if match:
            done = int(match.group(1))
            continue
        raise ModelError(f"unexpected line from the model: {line}")
    if done is None or done != len(frames) or len(frames) != expected:
        raise ModelError(f"the model gave {len(frames)} of {expected} frames")
    return frames


def run_model(folder, currents, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    schedule = folder / "schedule.txt"
    schedule.write_text("".join(f"{current:.9e}\n" for current in currents))
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    command = ["vvp", "-n", str(binary), f"+schedule={schedule}", *plusargs]
    (folder / "model.cmd").write_text(" ".join(command) + "\n")
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"vvp ended with {run.returncode}: {(run.stdout + run.stderr).strip()}")
    return parse_frames(run.stdout, len(currents))


def model_results(frames):
    currents = np.array([current for current, _, _, _ in frames])
    results = np.array([frame_result(fires, start, end) for _, fires, start, end in frames])
    return currents, results


def agreement_error_pct(model, transistor):
    """Worst difference of D between the model and the transistors over matching frames."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if len(model) == 0 or len(model) != len(transistor):
        raise ValueError("agreement needs the same frames from the model and the transistors")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise ValueError("agreement needs finite results")
    return float(np.max(np.abs(figures.to_full_scale_pct(model - transistor))))


def write_csv(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def signoff_inputs():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    return header, netlist


def parameter_lines(parameters):
    return [(f"model_{name}", value) for name, value in parameters.items()]


def sweep(folder, vdd):
    header, netlist = signoff_inputs()
    parameters = model_parameters(run_blocks(folder, header, netlist))
    currents, results = model_results(run_model(folder / "model", SWEEP_CURRENTS, parameters))
    profile = figures.inl_profile_pct(currents, results)
    write_csv(folder / "sweep.csv", ("current_na", "d_packets", "inl_pct"),
              zip(1e9 * currents, results, profile))
    return parameter_lines(parameters) + [("currents", len(currents)),
                                          ("inl_pct", float(np.max(np.abs(profile)))),
                                          ("cpu_s", own_and_children_seconds())]


def transistor_results(folder, vdd):
    waves = read(folder / "agreement.raw")
    time = vector(waves, "time")
    current = vector(waves, "i(vdetector)")
    record = channel_record(waves, vdd)
    edges = frame_edges(len(AGREEMENT_CURRENTS))
    _, currents, results, _ = zip(*measure_frames(record, time, current, edges))
    return np.array(currents), np.array(results), fire_dec(waves, record, vdd)


def agreement(folder, vdd):
    header, netlist = signoff_inputs()

    # the channel transient runs beside the block decks
    channel = ngspice(folder, "agreement", AGREEMENT_DECK.read_text(), header, netlist)
    try:
        parameters = model_parameters(run_blocks(folder, header, netlist))
        frames = run_model(folder / "model", AGREEMENT_CURRENTS, parameters)
    except BaseException:
        channel.kill()
        channel.communicate()
        raise
    channel_figures = finish(channel, folder, "agreement")

    _, model = model_results(frames)
    currents, transistor, mismatches = transistor_results(folder, vdd)
    for expected, measured in zip(AGREEMENT_CURRENTS, currents):
        if abs(measured - expected) > 1e-3 * expected:
            raise ModelError(f"the channel's frame carried {measured:.4g} A, not {expected:.4g} A")
    write_csv(folder / "agreement.csv", ("current_na", "d_model", "d_transistor"),
              zip(1e9 * np.array(AGREEMENT_CURRENTS), model, transistor))
    lines = parameter_lines(parameters)
    for index, (ours, theirs) in enumerate(zip(model, transistor), start=1):
        lines += [(f"d_model_frame{index}", ours), (f"d_transistor_frame{index}", theirs)]
    lines += [("fire_dec_mismatch", mismatches),
              ("error_pct", agreement_error_pct(model, transistor))]
    for name in ("cpu_s", "time_points", "cycle_points"):
        if name not in channel_figures:
            raise ModelError(f"the channel transient printed no {name}")
        lines.append((f"channel_{name}", channel_figures[name]))
    lines += [("cpu_s", own_and_children_seconds())]
    return lines


RUNS = {"sweep": sweep, "agreement": agreement}


def main(argv):
    return serve(argv, RUNS, "stepic.model", "model", (ModelError, WaveformError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
