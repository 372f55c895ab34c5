"""Statistical eye against known answers"""

import math
import os
import sys
import time

import numpy as np
import pytest
from scipy.special import ndtri

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import centre, jitter, stateye  # noqa: E402
from model.distribution import TARGET_BER, VictimEye  # noqa: E402
from model.response import LEAD_PS, POINTS  # noqa: E402

Q_AT_TARGET = 7.034         # Q(7.034) = 1e-12


class MainCursorOnly:
    """One wire whose pulse is 1 over [open_start, open_end) after the launch and 0 elsewhere:
    a main cursor and nothing else."""

    def __init__(self, open_start, open_end):
        self.names = ("d0",)
        self.slicer_pulse = np.zeros((1, 1, POINTS))
        self.slicer_pulse[0, 0, LEAD_PS + open_start:LEAD_PS + open_end] = 1.0


def test_edge_sigma_at_zero_long_and_the_plan_spacings():
    assert jitter.edge_sigma(0.0) == pytest.approx(math.sqrt(50), abs=1e-9)
    assert jitter.edge_sigma(1e9) == pytest.approx(math.sqrt(250), abs=1e-9)
    assert jitter.INDEPENDENT_SIGMA_PS == pytest.approx(15.81, abs=0.01)
    early, late = jitter.edge_spacings(500.0, 500.0)
    assert (early, late) == (250.0, 750.0)
    assert jitter.edge_sigma(early) == pytest.approx(8.89, abs=0.01)
    assert jitter.edge_sigma(late) == pytest.approx(11.19, abs=0.01)
    assert jitter.edge_spacings(100.0, 500.0) == (150.0, 350.0)


def test_gaussian_ber_at_known_q():
    eye = VictimEye(None, MainCursorOnly(0, 500), "d0", noise_mv=1.0)
    level = 200.0 / 3
    phase = int(np.argmin(np.abs(eye.phases - 250)))
    for trip, side in ((level - Q_AT_TARGET, "upper"), (-level + Q_AT_TARGET, "lower")):
        ber = eye.ber(1, trip)[phase]
        print(f"middle eye, trip {trip:.3f} mV, noise 1 mV: {4 * ber:.3e} on the {side} level")
        assert 4 * ber == pytest.approx(1e-12, rel=0.03, abs=0)


@pytest.mark.parametrize("early, late", [(12.0, 8.0), (8.0, 12.0)])
def test_main_cursor_eye_opening_from_jitter_alone(early, late):
    eye = VictimEye(None, MainCursorOnly(100, 400), "d0", noise_mv=1.0)
    for level, closed in ((0, 0.25), (1, 0.5), (2, 0.25)):
        trip = (-133.333, 0.0, 133.333)[level]
        ber0 = eye.ber(level, trip)
        run = jitter.longest_open(eye.phases, ber0, TARGET_BER)
        assert run == (99.5, 399.5)
        assert np.max(ber0) == pytest.approx(closed, rel=1e-6)

        centre_index = int(np.argmin(np.abs(eye.phases - 250)))
        curve = jitter.smear(ber0, centre_index, early, late)
        got = stateye.opening(eye.phases, curve, 249.5, 0.0)
        side = 150.0 - max(early, late) * -ndtri(TARGET_BER / closed)
        print(f"eye {level}: closed at {closed}, sigmas {early}/{late} ps, opening {got:.1f} ps "
              f"against {2 * side:.1f} ps")
        assert got == pytest.approx(2 * side, abs=2.0)

        # a half-step charge and an off-centre instant each cost what they should
        assert stateye.opening(eye.phases, curve, 249.5, 10.0) == pytest.approx(got - 10.0)
        shifted = stateye.opening(eye.phases, curve, 249.5 + 20.0, 0.0)
        late_side = 150.0 - late * -ndtri(TARGET_BER / closed)
        assert shifted == pytest.approx(2 * min(late_side - 20.0, 150.0 - early
                                                * -ndtri(TARGET_BER / closed) + 20.0), abs=2.0)


def test_worst_in_both_orders():
    a = {"name": "a", "value": 0.30}
    b = {"name": "b", "value": 0.20}
    assert stateye.worst([a, b], "value")["name"] == "b"
    assert stateye.worst([b, a], "value")["name"] == "b"


def test_window_centre_takes_the_common_window_in_both_orders():
    phases = np.arange(500)
    one = np.where((phases >= 100) & (phases < 300), 0.0, 0.3)
    two = np.where((phases >= 150) & (phases < 400), 0.0, 0.3)
    for curves in ([one, two], [two, one]):
        middle, window = centre.window_centre(phases, np.array(curves))
        assert window == (149.5, 299.5) and middle == pytest.approx(224.5)


def test_threshold_codes_nearest_with_offsets():
    table = {"thdac": {"threshold_mv": (np.arange(128) - 64) * 4.6}}
    codes = centre.threshold_codes(table, [-138.0, 0.0, 138.0], [0, 0, 0, 9.2, -4.6, 0])
    assert codes == [34, 64, 94, 32, 65, 94]


def test_module_eye_at_the_standin_corner():
    from model import params, standin
    p = params.check(standin.params())

    # time the module in CPU seconds, which a loaded CI machine does not stretch
    start = time.process_time()
    result = stateye.evaluate(p)
    cpu = time.process_time() - start
    for line in stateye.report(result)[:3]:
        print(line)
    print(f"whole module: {result['seconds']:.1f} s, {cpu:.1f} CPU s")
    assert cpu < 30
    every = [s["correlated_ui"] for w in result["wires"].values() for s in w["slicers"]]
    assert result["opening_ui"] == min(every)
    assert result["opening_independent_ui"] < result["opening_ui"]

    # a wire with two data neighbours is worse than one with a neighbour and the screen
    edge = min(s["correlated_ui"] for s in result["wires"]["d0"]["slicers"])
    inner = min(s["correlated_ui"] for s in result["wires"]["d1"]["slicers"])
    assert inner < edge
