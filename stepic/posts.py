"""Post-processing of the channel benches: python3 -m stepic.posts BENCH.

Each post reads what its deck wrote into $SIGNOFF_DIR and prints 'name = value' lines.
It exits non-zero, printing no figure, when its data can't be read."""

import os
import sys
from pathlib import Path

import numpy as np

from . import design, figures
from .noise import noise
from .frames import Record, crossings, sample
from .rawfile import WaveformError, read, vector

START_UP_CYCLES = 25
TRANSFER_FRAMES = 5
SETTLE_PACKETS = 10

# RST is high for the first 200 ns, five cycles
RESET_CYCLES = 5


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise WaveformError("SIGNOFF_VDD is not set") from None


def charge_between(time, current, start, stop):
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(steps)))
    return float(np.interp(stop, time, total) - np.interp(start, time, total))


# csurge in benches/surge.sp, on which the solver integrates the surge's current
SURGE_CHARGE_FARAD = 1e-12


def delivered_between(time, steady, surge_charge, start, stop):
    """Charge into DET: the detector's steady current, and the surge's charge as the solver
    integrated it."""
    surge = np.interp(stop, time, surge_charge) - np.interp(start, time, surge_charge)
    return float(steady * (stop - start) + SURGE_CHARGE_FARAD * surge)


def channel_record(waves, vdd):
    return Record(vector(waves, "time"), vector(waves, "v(clk_pin)"),
                  vector(waves, "v(fire_pin)"), vector(waves, "v(res_pin)"), vdd)


def fire_dec(waves, record, vdd):
    """Cycles after the power-up reset in which FIRE disagrees with the comparator."""
    return record.fire_dec_mismatches(vector(waves, "v(xdut.xcore.dec)"), vdd, first=RESET_CYCLES)


COUNT_BITS = 7

# the controller frames from edge 10, after its 8 reset cycles and one with fire_en rising
CONTROLLER_FIRST_EDGE = 10


def frame_edges(frames):
    """Clock edges that bound successive frames after the start-up cycles."""
    return START_UP_CYCLES + design.FRAME_CYCLES * np.arange(frames + 1)


def measure_frames(record, time, current, edges):
    """Charge, mean current, D and FIRE count of each frame between successive edges."""
    frames = []
    for index, (first, last) in enumerate(zip(edges, edges[1:]), start=1):
        if last >= len(record.rising):
            raise WaveformError(f"frame {index} (from edge {first}) is not complete")
        start, stop = record.rising[first], record.rising[last]
        charge = charge_between(time, current, start, stop)
        result, packets = record.result(first, last)
        frames.append((charge, charge / (stop - start), result, packets))
    return frames


def controller_frames(waves, record, vdd):
    """Frame boundaries from the controller's strobe, and the count it gave for each frame.

    The strobe is high for one cycle after each boundary, so the boundary is the last rising
    edge before the strobe rises, and the count is read in the middle of that cycle."""
    time = vector(waves, "time")
    strobe = crossings(time, vector(waves, "v(frame)"), vdd / 2, rising=True)
    if len(strobe) == 0:
        raise WaveformError("the controller's frame strobe never rises")
    ends = [int(np.flatnonzero(record.rising <= at)[-1]) for at in strobe]
    if np.any(np.diff(ends) != design.FRAME_CYCLES):
        raise WaveformError("the controller's frames are not 100 cycles apart")
    edges = [ends[0] - design.FRAME_CYCLES] + ends
    reads = record.rising[ends] + design.CLOCK_PERIOD / 2
    bits = [sample(time, vector(waves, f"v(count{bit})"), reads) > vdd / 2
            for bit in range(COUNT_BITS)]
    counts = sum(bit.astype(int) << weight for weight, bit in enumerate(bits))
    return edges, [int(count) for count in counts]


def transfer(folder, vdd):
    waves = read(folder / "transfer.raw")
    time = vector(waves, "time")
    current = vector(waves, "i(vdetector)")
    power = vector(waves, "power")
    record = channel_record(waves, vdd)
    edges = frame_edges(TRANSFER_FRAMES)
    frames = measure_frames(record, time, current, edges)
    charges, currents, results, _ = zip(*frames)
    lines = []
    for index, (_, mean, result, packets) in enumerate(frames, start=1):
        lines.append((f"d_frame{index}", result))
        lines.append((f"n_frame{index}", packets))
        lines.append((f"current_frame{index}_na", 1e9 * mean))

    # power over the 500 nA frame
    middle = int(np.argmin(np.abs(np.array(currents) - 500e-9)))
    start, stop = record.rising[edges[middle]], record.rising[edges[middle + 1]]
    energy = charge_between(time, power, start, stop)

    lines.append(("fire_dec_mismatch", fire_dec(waves, record, vdd)))
    lines.append(("frame_error_pct", figures.frame_error_pct(charges, results)))
    lines.append(("inl_pct", figures.inl_pct(currents, results)))
    lines.append(("power_mw", 1e3 * energy / (stop - start)))
    return lines


def controller(folder, vdd):
    """The controller's count against the FIRE samples of each frame it framed, FIRE against
    DEC once it lets packets fire, and FIRE before it does."""
    waves = read(folder / "controller.raw")
    record = channel_record(waves, vdd)
    edges, counts = controller_frames(waves, record, vdd)
    if edges[0] != CONTROLLER_FIRST_EDGE:
        raise WaveformError(f"the controller's first frame starts at edge {edges[0]}, "
                            f"not {CONTROLLER_FIRST_EDGE}")
    lines = []
    mismatches = 0
    for index, (count, first, last) in enumerate(zip(counts, edges, edges[1:]), start=1):
        fires = record.count(first, last)
        mismatches += int(count != fires)
        lines += [(f"count_frame{index}", count), (f"n_frame{index}", fires)]
    dec = vector(waves, "v(xdut.xcore.dec)")
    lines.append(("fires_before_enable", record.count(0, edges[0])))
    lines.append(("fire_dec_mismatch", record.fire_dec_mismatches(dec, vdd, first=edges[0])))
    lines.append(("count_mismatch", mismatches))
    return lines


def settle(folder, vdd):
    waves = read(folder / "settle.raw")
    time = vector(waves, "time")
    vg = vector(waves, "v(xdut.vg)")
    rising = crossings(time, vector(waves, "v(clk_pin)"), vdd / 2, rising=True)
    starts = crossings(time, vector(waves, "v(xdut.xcore.ph2)"), vdd / 2, rising=True)
    starts = starts[starts > rising[START_UP_CYCLES // 2]]
    times, unsettled = figures.settle_times(time, vg, rising, starts)
    if len(times) < SETTLE_PACKETS:
        raise WaveformError(f"only {len(times)} packets to judge, {SETTLE_PACKETS} needed")
    record = Record(time, vector(waves, "v(clk_pin)"), vector(waves, "v(fire_pin)"),
                    np.zeros_like(time), vdd)
    return [("vg_settle_ns", 1e9 * times.max()), ("packets", len(times)),
            ("unsettled_packets", unsettled), ("fire_dec_mismatch", fire_dec(waves, record, vdd))]


def surge(folder, vdd):
    """Input voltage, recovery and counted charge through one surge or several.

    The reference frame ends before the first surge, recovery is timed from the end of the last
    one, and the count runs from the reference frame to the end of the record."""
    waves = read(folder / "surge.raw")
    time = vector(waves, "time")
    current = vector(waves, "i(vdetector)")
    vg = vector(waves, "v(xdut.vg)")
    gate = crossings(time, vector(waves, "v(surge_gate)"), 0.5, rising=True)
    gate_end = crossings(time, vector(waves, "v(surge_gate)"), 0.5, rising=False)
    if len(gate) == 0 or len(gate) != len(gate_end) or np.any(gate_end <= gate):
        raise WaveformError("the surge gate must rise and fall once for each surge")
    surge_start, surge_end = gate[0], gate_end[-1]
    record = channel_record(waves, vdd)

    span = (time >= surge_start) & (time <= surge_end + 2e-6)
    if time[-1] < surge_end + 2e-6:
        raise WaveformError("record ends before 2 us after the surge")
    vin_max = float(vg[span].max())

    # reference: the frame that ends at the last edge before the surge
    reference_end = int(np.flatnonzero(record.rising < surge_start)[-1])
    reference_start = reference_end - design.FRAME_CYCLES
    if reference_start < START_UP_CYCLES:
        raise WaveformError("no complete frame between start-up and the surge")
    reference, _ = record.result(reference_start, reference_end)
    steady = float(current[0])
    surge_charge = vector(waves, "v(surge_charge)")
    reference_charge = delivered_between(time, steady, surge_charge, record.rising[reference_start],
                                         record.rising[reference_end])

    starts, results = [], []
    for edge in np.flatnonzero(record.rising > surge_end):
        if edge + design.FRAME_CYCLES >= len(record.rising):
            break
        result, _ = record.result(edge, edge + design.FRAME_CYCLES)
        starts.append(record.rising[edge])
        results.append(result)
    if not starts:
        raise WaveformError("no complete window after the surge")
    recovery = figures.recovery_time(reference, starts, results, surge_end)

    # every packet from before the surge to the end of the record against the charge
    last = len(record.rising) - 1
    counted, _ = record.result(reference_end, last)
    delivered = delivered_between(time, steady, surge_charge, record.rising[reference_end],
                                  record.rising[last])
    expected = delivered * reference / reference_charge
    charge_error = figures.to_full_scale_pct(abs(counted - expected))

    return [("vin_max_v", vin_max), ("recovery_us", 1e6 * recovery), ("d_reference", reference),
            ("fire_dec_mismatch", fire_dec(waves, record, vdd)),
            ("d_counted", counted), ("d_expected", expected), ("charge_error_pct", charge_error)]


POSTS = {"transfer": transfer, "controller": controller, "settle": settle, "surge": surge,
         "noise": noise}


def serve(argv, runs, module, kind, errors=(WaveformError, ValueError)):
    """Run the function that argv names on the run folder and print its figures."""
    if len(argv) != 2 or argv[1] not in runs:
        print(f"usage: python3 -m {module} {{{','.join(runs)}}}", file=sys.stderr)
        return 2
    try:
        lines = runs[argv[1]](run_folder(), supply())
    except errors as error:
        print(f"{argv[1]} {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return serve(argv, POSTS, "stepic.posts", "post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
