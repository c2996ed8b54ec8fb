import math

import numpy as np
import pytest

from stepic import design, figures
from stepic.rawfile import WaveformError

CURRENTS = np.array([10e-9, 100e-9, 500e-9, 750e-9, 1000e-9])


def ideal_results(currents):
    return currents * design.FRAME / design.PACKET_CHARGE


def test_inl_of_a_straight_line_is_zero():
    assert figures.inl_pct(CURRENTS, 3 + 0.97 * ideal_results(CURRENTS)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bump", [0.8, -0.8, 1.6])
def test_inl_finds_the_bump(bump):
    results = ideal_results(CURRENTS)
    results[2] += bump
    assert figures.inl_pct(CURRENTS, results) == pytest.approx(100 * abs(bump) / 80)


def test_inl_picks_the_worst_in_either_order():
    results = ideal_results(CURRENTS)
    results[1] += 0.4
    results[3] -= 1.2
    forward = figures.inl_pct(CURRENTS, results)
    backward = figures.inl_pct(CURRENTS[::-1], results[::-1])
    assert forward == pytest.approx(1.5)
    assert backward == pytest.approx(1.5)


def test_frame_error_known_answer():
    charges = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12
    results = np.array([1.0, 2.0, 3.0, 5.0])
    # gain 34/39 through zero; worst frame is the third, 0.3846 pC of 4 pC
    assert figures.frame_error_pct(charges, results) == pytest.approx(100 * (3 - 3 * 34 / 39) / 4)


def test_frame_error_ignores_gain():
    charges = CURRENTS * design.FRAME
    assert figures.frame_error_pct(charges, 1.7 * ideal_results(CURRENTS)) == pytest.approx(0, abs=1e-9)


def test_frame_error_worst_in_either_order():
    charges = CURRENTS * design.FRAME
    results = ideal_results(CURRENTS)
    results[0] += 0.5
    results[4] -= 0.1
    forward = figures.frame_error_pct(charges, results)
    backward = figures.frame_error_pct(charges[::-1], results[::-1])
    assert forward == pytest.approx(backward)
    assert forward > 0.5


def settle_signal(taus, signs, step=0.05e-9):
    time = np.arange(0, 40e-9 * (len(taus) + 1), step)
    vg = np.full_like(time, 0.55)
    edges = 40e-9 * np.arange(len(taus) + 1)
    starts = edges[:-1] + 3e-9
    for start, tau, sign in zip(starts, taus, signs):
        after = time >= start
        vg[after] += sign * 0.1 * np.exp(-(time[after] - start) / tau) * (time[after] < start + 37e-9)
    return time, vg, edges, starts


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_known_answer(sign):
    time, vg, edges, starts = settle_signal([5e-9], [sign])
    times, unsettled = figures.settle_times(time, vg, edges, starts)
    assert unsettled == 0
    assert times[0] == pytest.approx(5e-9 * math.log(0.1 / design.SETTLE_BAND), abs=0.1e-9)


def test_settle_worst_in_either_order():
    for taus in ([2e-9, 6e-9], [6e-9, 2e-9]):
        time, vg, edges, starts = settle_signal(taus, [1, 1])
        times, _ = figures.settle_times(time, vg, edges, starts)
        assert times.max() == pytest.approx(6e-9 * math.log(20), abs=0.1e-9)


def test_settle_flags_a_packet_that_never_returns():
    time, vg, edges, starts = settle_signal([5e-9], [1])
    vg[(time > 30e-9) & (time < 40e-9)] += 0.02
    times, unsettled = figures.settle_times(time, vg, edges, starts)
    assert unsettled == 1


def test_recovery_known_answer():
    starts = 5e-6 + 40e-9 * np.arange(6)
    results = np.array([20.0, 12.0, 8.1, 9.2, 8.3, 7.9])
    assert figures.recovery_time(8.0, starts, results, 5e-6) == pytest.approx(160e-9)


def test_recovery_that_never_comes_fails():
    starts = 5e-6 + 40e-9 * np.arange(3)
    with pytest.raises(WaveformError, match="recover"):
        figures.recovery_time(8.0, starts, [20.0, 15.0, 12.0], 5e-6)


def test_shaped_variance_of_a_low_pass():
    frequency = np.logspace(2, 10, 321)
    corner = 10e6
    density = 1e-12 / (1 + (frequency / corner) ** 2)
    # 2 S0 x (pi fc / 2) x (1 - exp(-2 pi fc T)), the exponential being negligible
    assert figures.shaped_variance(frequency, density) == pytest.approx(math.pi * 1e-12 * corner, rel=0.01)


def test_shaped_variance_follows_the_frame():
    frequency = np.logspace(2, 10, 321)
    density = np.where(frequency < 150e3, 1e-10, 1e-16)
    short = figures.shaped_variance(frequency, density, frame=1e-6)
    long = figures.shaped_variance(frequency, density, frame=4e-6)
    assert long > 4 * short


def test_shaped_variance_refuses_negative_density():
    with pytest.raises(ValueError):
        figures.shaped_variance(np.array([1.0, 2.0]), np.array([1.0, -1.0]))


def test_packet_electrons():
    # two samplings of kT x 50 fF at 300 K
    assert figures.packet_electrons(1.0, 300.0) == pytest.approx(127.0, abs=0.3)
    assert figures.packet_electrons(4.0, 300.0) == pytest.approx(254.0, abs=0.6)
