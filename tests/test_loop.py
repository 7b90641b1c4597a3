import numpy as np
import pytest

from bridgekey.loop import Chop, Loop, chop_weights, decide, double_sum_error, states


@pytest.mark.parametrize("u", [0.125, 0.5, 0.85])
def test_sign_in_both_directions(u):
    assert decide(states(u)[2])[0] == 1
    assert decide(states(-u)[2])[0] == 0


def test_periods_to_decision_known_answers():
    assert decide(states(0.125)[2])[1] == 9
    assert decide(states(0.5)[2])[1] == 4


def test_mean_decision_tracks_the_input():
    votes = states(0.3, periods=128)[2]
    assert votes.mean() == pytest.approx(0.3, abs=0.02)


def test_states_stay_within_the_design_swing():
    for u in np.linspace(-0.9, 0.9, 37):
        x1, x2, _ = states(u)
        assert np.abs(x1).max() <= 0.1 + 1e-9
        assert np.abs(x2).max() <= 0.23


def test_double_sum_bound_and_unstable_k():
    inputs = np.linspace(-0.9, 0.9, 181)
    assert max(double_sum_error(u) for u in inputs) < 5
    assert max(double_sum_error(u, Loop(k=0.5)) for u in inputs) > 10


def test_timeout_takes_the_sign_of_the_double_sum():
    for votes, expected in (([-1, 1] * 70, 0), ([1, -1] * 70, 1)):
        bit, periods = decide(np.array(votes), Loop(threshold=1000, run=1000))
        assert (bit, periods) == (expected, 128)


def test_chop_at_mid_period_cancels_the_offset_at_every_sample():
    assert np.allclose(chop_weights(6, Chop(toggles=(0.5,), release=0.0)), 0)
    assert np.allclose(chop_weights(5, Chop(toggles=())), 1)


def test_late_release_and_duty_error_leave_their_residual():
    assert np.allclose(chop_weights(4, Chop(toggles=(0.5,), release=0.1)), [-0.1, 0, 0, 0])
    assert np.allclose(chop_weights(4, Chop(toggles=(0.55,))), [0.1, -0.1, 0.1, -0.1])
    assert np.allclose(chop_weights(4, Chop(toggles=(0.45,), start=-1)), [0.1, -0.1, 0.1, -0.1])


def test_chopped_offset_leaves_the_cells_unchanged():
    offset = 1.41 / 4
    for u in (0.125, -0.125, 0.5, -0.5):
        clean = decide(states(u)[2])
        assert decide(states(u, offset=offset, chop=Chop())[2]) == clean
        assert decide(states(u, offset=-offset, chop=Chop())[2]) == clean


def test_unchopped_offset_moves_the_sign():
    assert decide(states(0.05, offset=-0.1)[2])[0] == 0
    assert decide(states(-0.05, offset=0.1)[2])[0] == 1
    assert decide(states(0.05, offset=-0.1, chop=Chop())[2])[0] == 1
