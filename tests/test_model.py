import numpy as np
import pytest

from bridgekey.loop import decide, states
from bridgekey.model import Condition, Loop, Noise, convert, flicker_processes, unstable_bits

NOISE = Noise(white=(17e-9) ** 2, flicker=2.3e-11)


@pytest.mark.parametrize("millivolts, periods", [(0.5, 9), (-0.5, 9), (2.0, 4), (-2.0, 4)])
def test_noiseless_loop_gives_the_rtl_bench_cycles(millivolts, periods):
    bits, used = convert([millivolts * 1e-3])
    assert bits[0] == (millivolts > 0)
    assert used[0] == periods
    assert (bits[0], used[0]) == decide(states(millivolts / 4)[2])


def test_half_period_start_and_start_error_move_the_cycles():
    _, plain = convert([0.5e-3])
    _, late = convert([0.5e-3], Loop(first=0.48))
    _, behind = convert([0.5e-3], Loop(first=0.48, x1_start=-0.02))
    assert plain[0] < late[0] <= behind[0]


def test_recorded_votes_stop_with_the_decision():
    bits, used, votes = convert([2e-3, -2e-3], record=True)
    assert list(used) == [4, 4]
    assert np.all(votes[:, 4:] == 0)
    assert votes[0, :4].sum() > 0 > votes[1, :4].sum()


def test_timeout_at_zero_input():
    bits, used = convert([0.0])
    assert (bits[0], used[0]) == (0, 128)


def condition(noise, offsets=np.zeros(16), scale=1.0):
    return Condition(loop=Loop(first=0.48), noise=noise, bridge_scale=scale, offsets=offsets)


def test_no_noise_and_no_drift_give_no_unstable_bits():
    offsets = np.random.default_rng(3).normal(0, 0.5e-3, 16)
    shares, _ = unstable_bits(condition(Noise(), offsets), [condition(Noise(), offsets)] * 4, 2.8e-3, 3, seed=1)
    assert shares.max() == 0


def test_doubled_noise_raises_the_unstable_bits():
    doubled = Noise(white=4 * NOISE.white, flicker=4 * NOISE.flicker)
    once, _ = unstable_bits(condition(NOISE), [condition(NOISE)] * 4, 2.8e-3, 4, seed=5, repeats=20)
    twice, _ = unstable_bits(condition(doubled), [condition(doubled)] * 4, 2.8e-3, 4, seed=5, repeats=20)
    assert once.mean() > 0
    assert twice.mean() > 1.4 * once.mean()


def test_drift_alone_makes_bits_unstable():
    offsets = np.zeros(16)
    drifted = offsets + np.where(np.arange(16) % 2, 1, -1) * 50e-6
    shares, _ = unstable_bits(condition(Noise(), offsets), [condition(Noise(), drifted)] * 4, 2.8e-3, 3, seed=2)
    assert 0 < shares.mean() < 0.05


def test_flicker_decades_hold_the_integral_of_one_over_f():
    corners, variance = flicker_processes(2e-11, f_low=1.0, f_high=1e7)
    assert len(corners) == 7
    assert variance.sum() == pytest.approx(2e-11 * np.log(1e7), rel=1e-9)


def test_noisy_conversion_needs_a_generator():
    with pytest.raises(ValueError):
        convert([1e-3], noise=NOISE)


CHOPPED = Loop(toggles=(0.5,))


def test_chopped_gm_offset_cancels():
    inputs = [0.5e-3, -0.5e-3, 2e-3, -2e-3, 0.05e-3]
    for offset in (1.4e-3, -1.4e-3):
        bits, used, votes = convert(inputs, CHOPPED, gm_offsets=offset, record=True)
        clean = convert(inputs, record=True)
        assert list(bits) == list(clean[0]) and list(used) == list(clean[1])
        assert np.array_equal(votes, clean[2])


def test_late_release_leaves_an_x1_start_error_of_its_share():
    late = Loop(first=0.9, toggles=(0.5,))
    offset = 1.4e-3
    start = -0.1 * late.b1 * offset / late.ufs
    for millivolts in (0.05, -0.05, 0.5, -0.5):
        chopped = convert([millivolts * 1e-3], late, gm_offsets=offset, record=True)
        shifted = convert([millivolts * 1e-3], Loop(first=0.9, x1_start=start), record=True)
        assert np.array_equal(chopped[2], shifted[2])


def test_chopped_gm_offsets_need_a_chopped_loop():
    with pytest.raises(ValueError):
        convert([1e-3], gm_offsets=1e-3)
