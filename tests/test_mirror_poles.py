import math
from pathlib import Path

import pytest

from smidgen.measure import MeasureError
from smidgen.mirror_poles import (AC_FILE, OP_FILE, Fit, disagreements, fit_response, hand_poles, read_operating_point,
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


# SYNTHETIC RESPONSES
def second_order(w0, q, zero, points=200):
    frequencies = [10 ** (3 + 5 * index / points) for index in range(points + 1)]
    magnitudes = []
    for frequency in frequencies:
        x = 2 * math.pi * frequency / w0
        magnitudes.append(math.sqrt((1 + (2 * math.pi * frequency / zero) ** 2) / ((1 - x * x) ** 2 + (x / q) ** 2)))
    return frequencies, magnitudes


@pytest.mark.parametrize("q", [0.55, 2.0])
def test_fit_recovers_a_hand_second_order(q):
    fit = fit_response(*second_order(1.3e6, q, 3.2e6))
    assert fit.w0 == pytest.approx(1.3e6, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=1e-3)


def fake(w0, q):
    return Fit(w0=w0, q=q, zero=math.inf, top=2 * w0, worst=0.0)


@pytest.mark.parametrize("factor, caught", [(1.49, []), (1.51, ["w0", "w0 Q", "w0/Q"]),
                                            (1 / 1.49, []), (1 / 1.51, ["w0", "w0 Q", "w0/Q"])])
def test_agreement_limit_in_both_directions(factor, caught):
    simulated = fake(1e6, 0.6)
    hand = fake(1e6 * factor, 0.6)
    assert disagreements(hand, simulated) == caught


def test_response_that_never_halves_fails():
    frequencies, magnitudes = second_order(1.3e6, 0.55, 3.2e6)
    with pytest.raises(MeasureError, match="never falls to half"):
        fit_response(frequencies[:40], magnitudes[:40])


def test_response_with_falling_frequency_fails():
    frequencies, magnitudes = second_order(1.3e6, 0.55, 3.2e6)
    frequencies[10], frequencies[11] = frequencies[11], frequencies[10]
    with pytest.raises(MeasureError, match="does not rise"):
        fit_response(frequencies, magnitudes)


@pytest.mark.parametrize("text, message", [(None, "no such file"), ("", "empty"),
                                           ("device parameter value\nma0 gm 1e-7\nma0 cgg\n", "line 3")])
def test_missing_or_garbled_operating_point_fails(tmp_path, text, message):
    path = tmp_path / OP_FILE
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_operating_point(path)


def test_operating_point_without_a_device_fails(run):
    point, _ = run
    with pytest.raises(MeasureError, match="lacks"):
        hand_poles({key: value for key, value in point.items() if key[0] != "mf"})


def test_garbled_response_file_fails(tmp_path):
    path = tmp_path / AC_FILE
    path.write_text("frequency output\n1 1\n2 x\n")
    with pytest.raises(MeasureError, match="not numeric"):
        read_response(path)
