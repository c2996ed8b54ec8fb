"""Clock edges, FIRE counts, residue reads and the frame result D."""

import numpy as np

from . import design
from .rawfile import WaveformError


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frame_result(packets, residue_start, residue_end):
    """D in packets from a frame's FIRE count and the RES reads at its two boundaries."""
    return packets + (residue_start - residue_end) / design.RESIDUE_STEP


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveformError("a sample time lies outside the simulated span")
    return np.interp(at, time, signal)


class Record:
    """One channel transient: clock edges, FIRE per cycle and RES reads."""

    def __init__(self, time, clock, fire, residue, vdd):
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise WaveformError("time axis is empty or not monotonic")
        self.time = time
        self.residue = residue
        self.rising = crossings(time, clock, vdd / 2, rising=True)
        self.falling = crossings(time, clock, vdd / 2, rising=False)
        if len(self.rising) < 2:
            raise WaveformError("fewer than two clock edges")
        periods = np.diff(self.rising)
        if np.any(np.abs(periods - design.CLOCK_PERIOD) > 0.01 * design.CLOCK_PERIOD):
            raise WaveformError("clock period is not 40 ns throughout")
        self.fire_at_falling = sample(time, fire, self.falling) > vdd / 2

    def fire_dec_mismatches(self, dec, vdd, first=0):
        """Cycles from rising edge first on whose falling edge FIRE and DEC differ.

        The comparator's latch holds DEC for the cycle and the FIRE latch takes it at CLKD,
        so with FIRE_EN high both must agree at every falling edge."""
        if len(dec) != len(self.time):
            raise WaveformError("DEC and the time axis differ in length")
        if first >= len(self.rising):
            raise WaveformError("no cycle to compare FIRE and DEC in")
        falling = self.falling > self.rising[first]
        decided = sample(self.time, dec, self.falling[falling]) > vdd / 2
        return int(np.count_nonzero(decided != self.fire_at_falling[falling]))

    def count(self, first, last):
        """FIRE samples on the falling edges between two rising edges (by index)."""
        start, stop = self.rising[first], self.rising[last]
        inside = (self.falling > start) & (self.falling < stop)
        if np.count_nonzero(inside) != last - first:
            raise WaveformError("falling edges do not match the cycles of the window")
        return int(np.count_nonzero(self.fire_at_falling[inside]))

    def read_residue(self, edge):
        return float(sample(self.time, self.residue, self.rising[edge] - design.RESIDUE_ADVANCE))

    def result(self, first, last):
        """D over the cycles from rising edge first to rising edge last, in packets."""
        packets = self.count(first, last)
        return frame_result(packets, self.read_residue(first), self.read_residue(last)), packets
