"""Write the datasheet's plots under doc/ from the benches' run folders of a signoff run."""

import argparse
import csv
import datetime
import io
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np
from PIL import Image, PngImagePlugin

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from stepic import design, figures
from stepic.frames import Record, crossings
from stepic.posts import RESET_CYCLES, START_UP_CYCLES, TRANSFER_FRAMES, charge_between
from stepic.rawfile import WaveformError, read, vector

SCRIPT = "doc/plots/curves.py"
DRAWN = ("stepic_clamp", "stepic_ota", "stepic_packet")
CORNERS = (("tt", 27.0), ("ss_cold", -40.0), ("ff_hot", 85.0))
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

WIDTH_IN = 8.0
DPI = 100

# packets overlaid on the settle plot
SETTLE_SHOWN = 5

# the surge charge is integrated this far either side of the gate, past its 1 ns edges
SURGE_MARGIN = 10e-9

# the plots recompute the benches' printed figures, which must agree within their rounding
PRINTED_RELATIVE = 2e-5
MARGIN_TOLERANCE_DEG = 0.01
SETTLE_TOLERANCE_NS = 0.01
INL_TOLERANCE = 5e-4
MODEL_INL_TOLERANCE = 1e-3

HEADER = re.compile(r"^\* run at (\S+), ([-\d.]+) V, ([-\d.]+) C", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CELL_SIZE = re.compile(r"(\S+) ([\d.]+) x ([\d.]+) um\s*$")


class PlotError(RuntimeError):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def printed_figures(folder):
    """Every 'name = number' line of the deck's, the post's and a command bench's logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1), []).append(value)
    return found


def run_kind(root):
    report = root / "report.json"
    if report.is_file():
        try:
            checks = json.loads(report.read_text()).get("checks", {})
        except (json.JSONDecodeError, AttributeError):
            checks = {}
        if "spec" in checks:
            return "signoff run"
    if ".sim." in root.name:
        return "signoff sim"
    return "run"


class Case:
    """One run folder of one bench: its corner, temperature, cells and printed figures."""

    def __init__(self, root, bench, folder, corner=None):
        self.root = root
        self.bench = bench
        self.folder = folder
        self.corner = corner
        self.vdd = self.temp = None
        deck = folder / "run.sp"
        if deck.is_file():
            with deck.open(errors="replace") as lines:
                match = HEADER.match(lines.readline())
            if match:
                self.vdd = float(match.group(2))
                self.temp = float(match.group(3))
        self.printed = printed_figures(folder)

    def figure(self, name):
        values = self.printed.get(name)
        if not values:
            raise PlotError(f"{relative(self.folder)}: no figure {name} in run.log or post.log")
        if len(set(values)) > 1:
            raise PlotError(f"{relative(self.folder)}: {name} is printed with several values")
        return values[0]

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{relative(path)} is missing")
        return path

    def source(self):
        """The netlists that the run simulated, from the cells it was given."""
        path = self.folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{relative(path)} is missing, so the netlists are unknown")
        extracted, schematic = [], []
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\* (stepic_\w+)(, extracted)?", line)
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
        if sorted(extracted) == sorted(DRAWN) and schematic:
            return "extracted core"
        if not extracted:
            return "schematics"
        return "extracted " + ", ".join(extracted) + ", the rest schematics"

    def date(self):
        logs = [self.folder / log for log in ("run.log", "post.log")]
        times = [log.stat().st_mtime for log in logs if log.is_file()] or [self.folder.stat().st_mtime]
        stamp = datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc)
        return stamp.strftime("%Y-%m-%d")

    def where(self):
        if self.temp is None:
            return self.corner or self.folder.name
        return f"{self.corner}, {self.temp:g} C"


def find_case(roots, bench, corner, temp=None):
    """The folder of BENCH at CORNER (and TEMP) in the first run that has one."""
    pattern = re.compile(rf"^{re.escape(corner)}(?:_temp_(-?[\d.]+))?$")
    for root in roots:
        base = root / "spec" / bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            match = pattern.match(folder.name)
            if not match or not folder.is_dir():
                continue
            if temp is None and match.group(1) is not None:
                continue
            case = Case(root, bench, folder, corner)
            if temp is not None:
                if match.group(1) is not None:
                    if float(match.group(1)) != temp:
                        continue
                elif case.temp != temp:
                    continue
            return case
    at = f"{corner}" if temp is None else f"{corner} at {temp:g} C"
    searched = ", ".join(relative(root / "spec" / bench) for root in roots)
    raise PlotError(f"no run of the {bench} bench at {at} (searched {searched})")


def agree(printed, computed, name, tolerance=None):
    limit = tolerance if tolerance is not None else PRINTED_RELATIVE * max(abs(printed), 1e-12)
    if abs(printed - computed) > limit:
        raise PlotError(f"{name}: the bench printed {printed:.6g}, the plot computes {computed:.6g}")


def new_figure(rows, height, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, np.atleast_1d(axes)


def save(figure, out, title, footer, sources, arrange=True, colours=256):
    figure.text(0.01, 0.005, footer, fontsize=6.5, color="0.35", ha="left", va="bottom",
                wrap=True)
    if arrange:
        figure.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a palette keeps each picture to a few tens of kB
    picture = Image.open(buffer).convert("RGB").quantize(colours, dither=Image.Dither.NONE)
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Title", title)
    metadata.add_text("Description", footer)
    metadata.add_text("Software", SCRIPT)
    metadata.add_text("Source", "; ".join(sources))
    metadata.add_text("Comment", "generated file, do not edit")
    picture.save(out, format="png", optimize=True, pnginfo=metadata)
    print(f"wrote {relative(out)}")


def footer_text(cases, extra=""):
    parts = []
    for case in cases:
        parts.append(f"{relative(case.folder)} ({case.where()})")
    kinds = sorted({run_kind(case.root) for case in cases})
    dates = sorted({case.date() for case in cases})
    text = (f"Generated by {SCRIPT} from the {' and '.join(kinds)} of {', '.join(dates)}: "
            + "; ".join(parts))
    return text + (f". {extra}" if extra else ".")


def read_csv(path, columns):
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != list(columns):
            raise PlotError(f"{relative(path)}: header must be {','.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append([float(row[name]) for name in reader.fieldnames])
            except (TypeError, ValueError):
                raise PlotError(f"{relative(path)}, line {number}: not a number") from None
    if len(rows) < 2:
        raise PlotError(f"{relative(path)}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{relative(path)}: holds nan or inf")
    return table


def model_case(roots, bench):
    """The model benches' tt folder, or their only one where they run at no corner."""
    try:
        return find_case(roots, bench, "tt")
    except PlotError:
        for root in roots:
            base = root / "spec" / bench
            if base.is_dir():
                folders = [folder for folder in base.iterdir() if folder.is_dir()]
                if len(folders) == 1:
                    return Case(root, bench, folders[0])
        raise


# frame result and INL against current


def plot_transfer(roots, out):
    transfer = find_case(roots, "transfer", "tt")
    model = model_case(roots, "model")
    agreement = model_case(roots, "agreement")

    sweep = read_csv(model.file("sweep.csv"), ("current_na", "d_packets", "inl_pct"))
    pairs = read_csv(agreement.file("agreement.csv"), ("current_na", "d_model", "d_transistor"))
    frames = np.array([[transfer.figure(f"current_frame{frame}_na"), transfer.figure(f"d_frame{frame}")]
                       for frame in range(1, TRANSFER_FRAMES + 1)])

    # transistor INL from the endpoints of the five frames, as the post computes it
    currents, results = frames[:, 0], frames[:, 1]
    low, high = np.argmin(currents), np.argmax(currents)
    slope = (results[high] - results[low]) / (currents[high] - currents[low])
    frame_inl = figures.to_full_scale_pct(results - results[low] - slope * (currents - currents[low]))
    transfer_inl = transfer.figure("inl_pct")
    agree(transfer_inl, figures.inl_pct(currents, results), "transfer.inl_pct", INL_TOLERANCE)
    model_inl = model.figure("inl_pct")
    agree(model_inl, np.max(np.abs(sweep[:, 2])), "model.inl_pct", tolerance=MODEL_INL_TOLERANCE)

    figure, (upper, lower) = new_figure(2, 6.0, ratios=(3, 2))
    upper.plot(sweep[:, 0], sweep[:, 1], color="0.3", linewidth=1.2, label="model sweep")
    upper.plot(currents, results, "o", color="tab:blue", markersize=6, fillstyle="none",
               label="transistors, transfer bench frames")
    upper.plot(pairs[:, 0], pairs[:, 2], "s", color="tab:red", markersize=4,
               label=f"transistors, agreement bench ({agreement.figure('error_pct'):.3g} % FS apart)")
    upper.set_ylabel("D (packets per frame)")
    upper.set_title(f"Frame result against detector current, {transfer.where()}")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)

    lower.plot(sweep[:, 0], sweep[:, 2], color="0.3", linewidth=1.2,
               label=f"model, endpoint fit over the sweep (worst {model_inl:.3g} % FS)")
    lower.plot(currents, frame_inl, "o", color="tab:blue", markersize=6, fillstyle="none",
               label=f"transistors, endpoint fit over the frames (worst {transfer_inl:.3g} % FS)")
    lower.axhline(0, color="0.6", linewidth=0.8)
    lower.margins(y=0.4)
    lower.set_xlabel("detector current (nA)")
    lower.set_ylabel("INL (% FS)")
    lower.legend(loc="best", fontsize=8)
    lower.grid(alpha=0.3)

    footer = footer_text([transfer, model, agreement],
                         f"Transistor points on the {transfer.source()}")
    save(figure, out / "stepic_transfer.png", "Stepic frame result and INL", footer,
         [relative(transfer.folder), relative(model.folder), relative(agreement.folder)])


# virtual ground after a packet


def plot_settle(roots, out):
    case = find_case(roots, "settle", "tt", 27.0)
    waves = read(case.file("settle.raw"))
    time = vector(waves, "time")
    vg = vector(waves, "v(xdut.vg)")
    rising = crossings(time, vector(waves, "v(clk_pin)"), case.vdd / 2, rising=True)
    starts = crossings(time, vector(waves, "v(xdut.xcore.ph2)"), case.vdd / 2, rising=True)
    starts = starts[(starts > rising[START_UP_CYCLES // 2]) & (starts < rising[-1])]

    times, _ = figures.settle_times(time, vg, rising, starts)
    printed = case.figure("vg_settle_ns")
    agree(printed, 1e9 * times.max(), "settle.vg_settle_ns", tolerance=SETTLE_TOLERANCE_NS)

    figure, (axis,) = new_figure(1, 4.6)
    shown = np.unique(np.linspace(0, len(starts) - 1, SETTLE_SHOWN).round().astype(int))
    for number, index in enumerate(shown):
        start = starts[index]
        label = f"{len(shown)} of the {len(times)} packets judged" if number == 0 else None
        edge = rising[np.flatnonzero(rising < start)[-1]]
        rest = np.interp(edge - design.SETTLE_ADVANCE, time, vg)
        end = edge + design.CLOCK_PERIOD - design.SETTLE_ADVANCE
        span = (time >= start - 2e-9) & (time <= end)
        axis.plot(1e9 * (time[span] - start), 1e3 * (vg[span] - rest), linewidth=1.0,
                  color=plt.cm.viridis(0.8 * number / max(len(shown) - 1, 1)), label=label)
    band = 1e3 * design.SETTLE_BAND
    axis.axhspan(-band, band, color="tab:green", alpha=0.15, label=f"{band:g} mV band")
    axis.axvline(printed, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"vg_settle_ns, the worst: {printed:.3g} ns")
    axis.set_xlabel("time from phase 2 rising (ns)")
    axis.set_ylabel("VG less its rest level (mV)")
    axis.set_title(f"Virtual ground after a packet at 1 uA, {case.where()}")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)

    footer = footer_text([case], f"Settle bench on the {case.source()}")
    save(figure, out / "stepic_settle.png", "Stepic virtual ground settling", footer,
         [relative(case.folder)])


# integrator loop gain


def loop_margin(frequency, gain_db, phase):
    """Phase margin as the loop deck measures it, at the first falling 0 dB crossing."""
    offset = 360 * np.floor(phase[0] / 360 + 0.5)
    below = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if len(below) == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = below[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossover = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    at_crossover = np.interp(crossover, frequency, phase)
    return crossover, 180 + at_crossover - offset, offset


def plot_loop(roots, out):
    cases = [find_case(roots, "loop", corner, temp) for corner, temp in CORNERS]
    figure, (magnitude, angle) = new_figure(2, 6.0)
    for case in cases:
        waves = read(case.file("loop.raw"))
        frequency = vector(waves, "frequency").real
        gain_db = vector(waves, "loop_db").real
        phase = vector(waves, "loop_phase").real
        crossover, margin, offset = loop_margin(frequency, gain_db, phase)
        printed = case.figure("phase_margin_deg")
        agree(printed, margin, f"loop.phase_margin_deg at {case.where()}", MARGIN_TOLERANCE_DEG)
        agree(case.figure("ugf_mhz"), crossover / 1e6, f"loop.ugf_mhz at {case.where()}",
              tolerance=1e-3 * crossover / 1e6)

        colour = COLOURS[case.corner]
        label = f"{case.where()}: {crossover / 1e6:.1f} MHz, margin {printed:.1f} deg"
        magnitude.semilogx(frequency, gain_db, color=colour, linewidth=1.2, label=label)
        angle.semilogx(frequency, phase - offset, color=colour, linewidth=1.2)
        magnitude.plot(crossover, 0, "o", color=colour, markersize=4)
        angle.plot(crossover, printed - 180, "o", color=colour, markersize=4)

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Integrator loop gain, broken at OUT, packet in phase 1")
    magnitude.legend(loc="lower left", fontsize=8)
    magnitude.grid(alpha=0.3, which="both")
    angle.axhline(-180, color="0.5", linewidth=0.8)
    angle.set_ylabel("loop phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    angle.grid(alpha=0.3, which="both")

    sources = sorted({case.source() for case in cases})
    footer = footer_text(cases, f"Loop bench on the {' and '.join(sources)}")
    save(figure, out / "stepic_loop.png", "Stepic integrator loop gain", footer,
         [relative(case.folder) for case in cases])


# surge and recovery


def plot_surge(roots, out):
    case = find_case(roots, "surge", "tt")
    waves = read(case.file("surge.raw"))
    time = vector(waves, "time")
    vg = vector(waves, "v(xdut.vg)")
    gate = vector(waves, "v(surge_gate)")
    rises = crossings(time, gate, 0.5, rising=True)
    falls = crossings(time, gate, 0.5, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise PlotError("the surge gate must rise and fall once")
    surge_start, surge_end = rises[0], falls[0]
    record = Record(time, vector(waves, "v(clk_pin)"), vector(waves, "v(fire_pin)"),
                    vector(waves, "v(res_pin)"), case.vdd)
    if len(record.rising) <= RESET_CYCLES:
        raise PlotError("the surge record is shorter than the reset")

    reference = case.figure("d_reference")
    reference_end = int(np.flatnonzero(record.rising < surge_start)[-1])
    reference_start = reference_end - design.FRAME_CYCLES
    computed, _ = record.result(reference_start, reference_end)
    agree(reference, computed, "surge.d_reference")

    # detector current before the surge, and the charge that the surge delivered on top of it
    current = vector(waves, "i(vdetector)")
    steady = charge_between(time, current, record.rising[reference_start],
                            record.rising[reference_end]) / design.FRAME
    edges = (surge_start - SURGE_MARGIN, surge_end + SURGE_MARGIN)
    delivered = charge_between(time, current, *edges) - steady * (edges[1] - edges[0])

    starts, results = [], []
    for edge in range(START_UP_CYCLES, len(record.rising) - design.FRAME_CYCLES):
        result, _ = record.result(edge, edge + design.FRAME_CYCLES)
        starts.append(record.rising[edge])
        results.append(result)
    starts, results = np.array(starts), np.array(results)
    after = starts > surge_end
    recovery = case.figure("recovery_us")
    agree(recovery, 1e6 * figures.recovery_time(reference, starts[after], results[after], surge_end),
          "surge.recovery_us")
    vin_max = case.figure("vin_max_v")
    span = (time >= surge_start) & (time <= surge_end + 2e-6)
    agree(vin_max, float(vg[span].max()), "surge.vin_max_v")

    figure, (upper, lower) = new_figure(2, 6.0)
    shown = time >= starts[0]
    upper.plot(1e6 * (time[shown] - surge_start), vg[shown], color="tab:blue", linewidth=0.8)
    upper.axvspan(0, 1e6 * (surge_end - surge_start), color="tab:orange", alpha=0.25,
                  label=f"surge gate, {1e12 * delivered:.2f} pC delivered")
    upper.axhline(vin_max, color="tab:red", linestyle="--", linewidth=1.0,
                  label=f"vin_max_v: {vin_max:.3f} V")
    upper.set_ylabel("VG (V)")
    upper.set_title(f"Surge at {1e9 * steady:.0f} nA through the clamp, {case.where()}")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)

    tolerance = design.FULL_SCALE_PACKETS / 100.0
    lower.plot(1e6 * (starts[after] - surge_start), results[after] - reference, ".",
               color="tab:blue", markersize=2, label="100-cycle windows starting after the surge")
    lower.plot(1e6 * (starts[~after] - surge_start), results[~after] - reference, ".",
               color="0.6", markersize=2, label="windows holding some of it")
    lower.axhspan(-tolerance, tolerance, color="tab:green", alpha=0.15, label="1 % FS")
    lower.axvline(1e6 * (surge_end - surge_start) + recovery, color="tab:red", linestyle="--",
                  linewidth=1.0, label=f"recovery_us: {recovery:.3g} us after the surge")
    lower.set_yscale("symlog", linthresh=2 * tolerance)
    lower.set_yticks([-1, 0, 1, 3, 10, 30, 100])
    lower.set_ylim(-2 * tolerance, 1.5 * max(results.max() - reference, 1.0))
    lower.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    lower.yaxis.set_minor_locator(ticker.NullLocator())
    lower.set_ylabel("window D less D\nbefore the surge (packets)")
    lower.set_xlabel("time from the surge (us), for D the start of its window")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(alpha=0.3)

    footer = footer_text([case], f"Surge bench on the {case.source()}, reference D "
                                 f"{reference:.4g} packets")
    save(figure, out / "stepic_surge.png", "Stepic surge and recovery", footer,
         [relative(case.folder)])


# drawn blocks


def trimmed(image, pad=8):
    """The picture cut to its drawing, since the view is square whatever the cell's shape."""
    drawn = np.flatnonzero((image[:, :, :3] < 0.98).any(axis=2).any(axis=1))
    across = np.flatnonzero((image[:, :, :3] < 0.98).any(axis=2).any(axis=0))
    if len(drawn) == 0:
        raise PlotError("a layout picture is blank")
    rows = slice(max(drawn[0] - pad, 0), drawn[-1] + pad + 1)
    columns = slice(max(across[0] - pad, 0), across[-1] + pad + 1)
    return image[rows, columns]


def plot_layout(python, out):
    images, sizes, sources = [], [], []
    with tempfile.TemporaryDirectory() as folder:
        for cell in DRAWN:
            gds = ROOT / "build" / "layout" / f"{cell}.gds"
            if not gds.is_file():
                raise PlotError(f"{relative(gds)} is missing (make layout)")
            picture = Path(folder) / f"{cell}.png"
            command = [python, str(ROOT / "doc" / "plots" / "layout_png.py"), cell,
                       "--gds", str(gds), "--out", str(picture), "--size", "600"]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            match = CELL_SIZE.search(result.stdout)
            if result.returncode != 0 or not match or not picture.is_file():
                raise PlotError(f"layout_png.py {cell} failed: {result.stderr.strip()}")
            images.append(trimmed(plt.imread(picture)))
            sizes.append((float(match.group(2)), float(match.group(3))))
            sources.append(relative(gds))

    # side by side at one height, placed by hand because tight_layout ignores the aspect
    figure = plt.figure(figsize=(WIDTH_IN, 4.4), dpi=DPI)
    gap, bottom, top = 0.03, 0.07, 0.80
    ratios = np.array([image.shape[1] / image.shape[0] for image in images])
    aspect = WIDTH_IN / 4.4
    height = min(top - bottom, (1 - gap * (len(images) + 1)) * aspect / ratios.sum())
    widths = height * ratios / aspect
    left = (1 - widths.sum() - gap * (len(images) - 1)) / 2
    for cell, image, (width_um, height_um), width in zip(DRAWN, images, sizes, widths):
        axis = figure.add_axes((left, bottom + (top - bottom - height) / 2, width, height))
        axis.imshow(image, interpolation="antialiased")
        axis.set_axis_off()
        axis.set_title(f"{cell}\n{width_um:.2f} x {height_um:.2f} um\n"
                       f"{width_um * height_um:.1f} um2", fontsize=8.5)
        left += width + gap
    figure.suptitle("Drawn blocks of the channel, each at its own scale", fontsize=10)
    footer = (f"Generated by {SCRIPT} with doc/plots/layout_png.py from "
              f"{', '.join(sources)}; sizes are the cells' bounding boxes.")
    save(figure, out / "stepic_core_layout.png", "Stepic drawn blocks", footer, sources,
         arrange=False, colours=64)


def main():
    plots = {"transfer": plot_transfer, "settle": plot_settle, "loop": plot_loop,
             "surge": plot_surge, "layout": plot_layout}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(plots)}; default all")
    parser.add_argument("--run", action="append", type=Path,
                        help="folder of a signoff run or sim, searched in the order given "
                             "(default build/signoff/stepic)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--layout-python", default=os.environ.get("PYTHON_EXE", sys.executable),
                        help="a Python with the klayout module")
    args = parser.parse_args()

    roots = [path.resolve() for path in (args.run or [ROOT / "build" / "signoff" / "stepic"])]
    for root in roots:
        if not root.is_dir():
            parser.error(f"{root} is not a folder")
    args.out.mkdir(parents=True, exist_ok=True)

    unknown = [name for name in args.plots if name not in plots]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")

    failed = []
    for name in args.plots or list(plots):
        try:
            if name == "layout":
                plot_layout(args.layout_python, args.out)
            else:
                plots[name](roots, args.out)
        except (PlotError, WaveformError, ValueError, OSError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
