"""Figures of the channel benches, from frame results and waveforms."""

import numpy as np

from . import design
from .rawfile import WaveformError


def to_full_scale_pct(packets):
    return 100.0 * packets / design.FULL_SCALE_PACKETS


def inl_profile_pct(currents, results):
    """Distance of each D from the line through the lowest and highest current, signed."""
    currents = np.asarray(currents, dtype=float)
    results = np.asarray(results, dtype=float)
    if len(currents) < 3 or len(currents) != len(results):
        raise ValueError("inl needs at least three currents and one result each")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(results)):
        raise ValueError("inl needs finite currents and results")
    low, high = np.argmin(currents), np.argmax(currents)
    slope = (results[high] - results[low]) / (currents[high] - currents[low])
    line = results[low] + slope * (currents - currents[low])
    return to_full_scale_pct(results - line)


def inl_pct(currents, results):
    """Largest distance of D from the line through the lowest and highest current."""
    return float(np.max(np.abs(inl_profile_pct(currents, results))))


def frame_error_pct(charges, results):
    """Gain fitted through zero by least squares of D against charge, then the worst frame."""
    charges = np.asarray(charges, dtype=float)
    results = np.asarray(results, dtype=float)
    if len(charges) < 2 or len(charges) != len(results):
        raise ValueError("frame error needs two or more frames")
    gain = np.dot(charges, results) / np.dot(results, results)
    worst = np.max(np.abs(gain * results - charges))
    return 100.0 * worst / (design.FULL_SCALE_CURRENT * design.FRAME)


def settle_times(time, vg, rising_edges, transfer_starts):
    """Time from each phase 2 start until VG stays within the band of its rest level.

    The rest level is VG just before the clock edge that starts the packet's cycle, and
    VG must hold until just before the next edge. A packet whose VG never returns gives
    the whole window, and is flagged."""
    times, unsettled = [], 0
    for start in transfer_starts:
        before = np.flatnonzero(rising_edges < start)
        if len(before) == 0 or before[-1] + 1 >= len(rising_edges):
            continue
        edge = rising_edges[before[-1]]
        end = rising_edges[before[-1] + 1] - design.SETTLE_ADVANCE
        rest = np.interp(edge - design.SETTLE_ADVANCE, time, vg)
        window = (time >= start) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise WaveformError("too few points between phase 2 and the next edge")
        outside = np.flatnonzero(np.abs(vg[window] - rest) > design.SETTLE_BAND)
        if len(outside) == 0:
            times.append(0.0)
            continue
        last = outside[-1]
        window_time = time[window]
        if last + 1 >= len(window_time):
            unsettled += 1
            times.append(end - start)
            continue
        times.append(window_time[last + 1] - start)
    return np.array(times), unsettled


def recovery_time(reference, window_starts, window_results, surge_end):
    """Earliest window start after which every window's D is within 1 % FS of the reference."""
    window_starts = np.asarray(window_starts, dtype=float)
    errors = np.abs(np.asarray(window_results, dtype=float) - reference)
    tolerance = design.FULL_SCALE_PACKETS / 100.0
    bad = np.flatnonzero(errors > tolerance)
    if len(bad) == 0:
        first = 0
    else:
        first = bad[-1] + 1
        if first >= len(window_starts):
            raise WaveformError("counting does not recover within the simulated span")
    return max(window_starts[first] - surge_end, 0.0)


def frame_weight(frequency, frame=design.FRAME):
    """Power gain of the frame's two-sample difference."""
    return 4.0 * np.sin(np.pi * frequency * frame) ** 2


def shaped_variance(frequency, density, frame=design.FRAME, points_per_lobe=32):
    """Variance of x(t) - x(t - frame) for a one-sided density in units^2/Hz.

    The density is interpolated log-log onto a fine linear grid up to 64 lobes of the
    sine, and the weight takes its mean of 2 above that."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and not negative")
    split = min(64.0 / frame, frequency[-1])
    fine = np.linspace(frequency[0], split, int(64 * points_per_lobe) + 1)
    log_density = np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300)))
    low = np.trapezoid(np.exp(log_density) * frame_weight(fine, frame), fine)
    above = frequency >= split
    grid = np.concatenate(([split], frequency[above]))
    values = np.interp(grid, frequency, density)
    high = 2.0 * np.trapezoid(values, grid) if len(grid) > 1 else 0.0
    return low + high


def packet_electrons(packets_per_frame, temperature, capacitance=design.PACKET_CAPACITANCE):
    """kT/C charge of the packets fired in a frame, sampled once in each phase."""
    variance = 2.0 * packets_per_frame * design.BOLTZMANN * temperature * capacitance
    return np.sqrt(variance) / design.ELECTRON_CHARGE
