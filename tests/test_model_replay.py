"""Replay: superposition and the lane's measurement"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import params, replay, response, standin  # noqa: E402
from model.response import LEAD_PS, POINTS  # noqa: E402


def test_superpose_one_edge_is_its_step():
    step = np.clip((np.arange(POINTS) - LEAD_PS) / 100.0, 0, 1) * 0.8
    length = POINTS + 3000
    wave = replay.superpose(length, [(1234.4e-12, 0.25)], [step])
    t = np.arange(length, dtype=float)
    want = 0.25 * np.interp(t - 1234.4 + LEAD_PS, np.arange(POINTS), step, left=0,
                            right=step[-1])
    assert np.max(np.abs(wave - want)) < 1e-12
    both = replay.superpose(length, [(1234.4e-12, 0.25), (2000e-12, -0.25)], [step, step])
    assert both[-1] == pytest.approx(0.0, abs=1e-12)
    assert both[1234 + 60] == pytest.approx(wave[1234 + 60])


def test_replay_of_the_lane():
    p = params.check(standin.params())
    result = replay.replay(p, [34, 64, 95, 34, 64, 95], 14,
                           responses=response.lane_responses(p))
    print("replay:", {k: result[k] for k in ("heights_mv", "widths_ui", "errors", "dtau_ps")})
    assert result["errors"] == 0 and result["instants"] >= 127
    assert min(result["heights_mv"]) > 40 and min(result["widths_ui"]) > 0.4
    assert result["dtau_ps"] == pytest.approx(params.jitter_delay(p, 14) - result["data_ps"])
    assert 0 < result["data_ps"] < 40
