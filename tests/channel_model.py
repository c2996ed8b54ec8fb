"""An ideal charge-balancing channel, sampled finely, for testing the posts."""

import numpy as np

from stepic import design

VDD = 1.8
FIRST_EDGE = 10.1e-9
THRESHOLD = 0.80
FOLLOWER_OFFSET = 0.25


def square(time, first_edge, period, high, edge=0.2e-9):
    phase = np.mod(time - first_edge + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def controller(time, edges, fired, start_up_cycles, frames, count_offsets=None, delay=0.4e-9):
    """The frame controller's strobe and count bits: the strobe is high in the cycle after
    each boundary, and the count of the frame just ended holds from then on."""
    count_offsets = count_offsets or {}
    strobe = np.zeros_like(time)
    count = np.zeros(len(time), dtype=int)
    for frame in range(frames):
        first = start_up_cycles + frame * design.FRAME_CYCLES
        last = first + design.FRAME_CYCLES
        packets = int(np.count_nonzero(fired[first:last])) + count_offsets.get(frame, 0)
        after = time >= edges[last] + delay
        strobe[after & (time < edges[last] + delay + design.CLOCK_PERIOD)] = VDD
        count[after] = packets
    bits = {f"v(count{bit})": VDD * ((count >> bit) & 1).astype(float) for bit in range(7)}
    return {"v(frame)": strobe, **bits}


def run(currents, start_up_cycles=25, step=0.5e-9, tail=30e-9, packet=design.PACKET_CHARGE,
        follower_gain=design.FOLLOWER_GAIN, fire_delay=3e-9, transfer_delay=4e-9, surge=None,
        stray_fires=(), count_offsets=None):
    """Detector currents per frame; the first frame's current also runs during start-up.

    surge is (start, length, current), or a list of them, added on top of the frame current. In the cycles
    listed in stray_fires, FIRE rises although the comparator's DEC stays low. The controller
    reports each frame's count plus its entry in count_offsets."""
    cycles = start_up_cycles + design.FRAME_CYCLES * len(currents)
    stop = FIRST_EDGE + cycles * design.CLOCK_PERIOD + tail
    time = np.arange(0.0, stop, step)
    edges = FIRST_EDGE + design.CLOCK_PERIOD * np.arange(cycles + 1)

    current = np.full_like(time, currents[0])
    for frame, value in enumerate(currents):
        start = edges[start_up_cycles + frame * design.FRAME_CYCLES]
        current[time >= start] = value
    for begin, length, amplitude in [surge] if isinstance(surge, tuple) else surge or []:
        current[(time >= begin) & (time < begin + length)] += amplitude

    # integrate cycle by cycle, with packets landing after each decision
    output = np.empty_like(time)
    fire = np.zeros_like(time)
    dec = np.zeros_like(time)
    level = 0.9
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * current[1:])))
    packets_before = np.zeros_like(time)
    count = 0
    fired = []
    for cycle in range(cycles + 1):
        edge = edges[cycle]
        integrated = np.interp(edge, time, charge)
        out_at_edge = level - (integrated - count * packet) / design.FEEDBACK_CAPACITANCE
        decision = out_at_edge < THRESHOLD
        fired.append(decision)
        window = (time >= edge + fire_delay) & (time < edge + fire_delay + design.CLOCK_PERIOD)
        held = (time >= edge + 1e-9) & (time < edge + 1e-9 + design.CLOCK_PERIOD)
        dec[held] = VDD if decision else 0.0
        if cycle in stray_fires:
            decision = True
            fired[-1] = True
        fire[window] = VDD if decision else 0.0
        if decision:
            count += 1
            packets_before[time >= edge + transfer_delay] += 1
    output = level - (charge - packets_before * packet) / design.FEEDBACK_CAPACITANCE
    residue = follower_gain * output - FOLLOWER_OFFSET
    clock = square(time, FIRST_EDGE, design.CLOCK_PERIOD, VDD)
    framing = controller(time, edges, np.array(fired), start_up_cycles, len(currents), count_offsets)
    return {"time": time, "v(clk_pin)": clock, "v(fire_pin)": fire, "v(res_pin)": residue,
            "v(xdut.xcore.dec)": dec, "i(vdetector)": current, **framing}, edges
