from pathlib import Path

import pytest

from smidgen.measure import MeasureError
from smidgen.mirror_poles import (AC_FILE, OP_FILE, disagreements, fit_response, hand_poles, read_operating_point,
                                  read_response)
from test_mirror_op import models, simulate

DECK = Path(__file__).resolve().parent / "cases" / "mirror_poles" / "mirror_poles.sp"


@pytest.fixture(scope="module")
def run(models, tmp_path_factory):
    folder = simulate(DECK, tmp_path_factory.mktemp("mirror_poles") / "run", models, 0.8)
    return read_operating_point(folder / OP_FILE), fit_response(*read_response(folder / AC_FILE))


def test_hand_poles_agree_with_simulation(run):
    point, fit = run
    hand = hand_poles(point)
    assert not disagreements(hand, fit), (f"hand w0 {hand.w0:.4g} rad/s, Q {hand.q:.3f}; "
                                          f"simulated w0 {fit.w0:.4g} rad/s, Q {fit.q:.3f}")


# Doubling gm_a in the hand model also doubles its drain zero, so w0 and Q alone stay
# within the agreement there and only their product shows the error.
@pytest.mark.parametrize("error, caught", [({"gm_a_factor": 2}, ["w0 Q"]), ({"c_in_factor": 0.5}, ["Q", "w0 Q"])])
def test_factor_of_two_in_the_hand_model_fails(run, error, caught):
    point, fit = run
    assert disagreements(hand_poles(point, **error), fit) == caught


def test_false_operating_point_fails(run):
    point, _ = run
    with pytest.raises(MeasureError, match="outside VSN"):
        hand_poles(point | {("iin", "voltage"): 27e3})
