"""Figures of the dline and dline_step benches, and the replay's clock jitter"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import dline_figures  # noqa: E402
import dline_step_figures  # noqa: E402
from model import blocks, replay  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from test_blocks import square, synthetic_path  # noqa: E402


def spans(**kw):
    """The two clock-path runs of a synthetic path, codes 0 to 31 and 32 to 63."""
    return {name: synthetic_path(first=first, last=last, **kw)
            for name, (first, last) in blocks.CLOCK_SPANS.items()}


def test_dline_figures_of_a_known_path():
    table = blocks.clock_path(spans(), 1.2)
    found = dline_figures.figures(table)
    assert found["step_ps"] == pytest.approx(15.625, abs=0.5)
    assert found["step_min_ps"] == pytest.approx(15.625, abs=0.5)
    assert found["range_ps"] == pytest.approx(63 * 15.625, abs=1.0)
    assert found["inl_ps"] == pytest.approx(0.0, abs=0.5)
    assert found["duty_ps"] == pytest.approx(3.0, abs=0.5)


def test_dline_figures_of_two_spans_match_one_run():
    whole = blocks.clock_table(synthetic_path(), 1.2)
    joined = blocks.clock_path(spans(), 1.2)
    for key in ("rise_ps", "fall_ps", "duty_ps"):
        assert np.allclose(joined[key], whole[key], atol=0.01)


def test_dline_figures_see_a_double_step():
    found = dline_figures.figures(blocks.clock_path(spans(step_ps=31.25), 1.2))
    assert found["step_ps"] == pytest.approx(31.25, abs=0.5)


def test_dline_figures_see_the_seam():
    # Move the second run's phase so that code 32 comes 40 ps late, then 40 ps early
    runs = spans()
    runs["clock_path_b"] = synthetic_path(first=32, last=63, base_ps=660.0)
    found = dline_figures.figures(blocks.clock_path(runs, 1.2))
    assert found["step_ps"] == pytest.approx(55.625, abs=0.5)
    runs["clock_path_b"] = synthetic_path(first=32, last=63, base_ps=580.0)
    with pytest.raises(BlockError, match="from step 31 to 32"):
        dline_figures.figures(blocks.clock_path(runs, 1.2))


def test_dline_figures_fail_without_a_run():
    runs = spans()
    del runs["clock_path_b"]
    with pytest.raises(BlockError, match="clock_path_b is missing"):
        blocks.clock_path(runs, 1.2)


def test_dline_figures_fail_on_a_short_table():
    table = blocks.clock_table(synthetic_path(first=0, last=31), 1.2, first=0, last=31)
    with pytest.raises(BlockError, match="32 / 32 codes"):
        dline_figures.figures(table)


def stepped_clock(vdd=1.2, extra_at=None):
    """ck_e at 1 GHz and ck250 at 250 MHz over the bench's 270 ns, with the rotator's pins
    counting 0 up to 63 and down to 0, one step every 2 ns after 10 ns."""
    t = np.arange(0, 270e-9, 5e-12)
    rise = np.arange(0.7e-9, 269e-9, 1e-9)
    edges = np.sort(np.concatenate((rise, rise + 0.5e-9)))
    if extra_at is not None:
        edges = np.sort(np.concatenate((edges, [extra_at, extra_at + 0.1e-9])))
    slow = np.sort(np.concatenate((rise[::4], rise[::4] + 2e-9)))
    step = np.clip(np.floor((t - 10e-9) / 2e-9) + 1, 0, 127).astype(int)
    count = np.where(step <= 63, step, 127 - step)
    gray = count ^ (count >> 1)
    data = {"time": t, "v(ck_e)": square(t, edges, vdd, 0.0),
            "v(ck250)": square(t, slow, vdd, 0.0)}
    for i in range(6):
        data[f"v(c{i})"] = vdd * ((gray >> i) & 1).astype(float)
    return data


def test_dline_step_clean_run_has_no_errors():
    found = dline_step_figures.figures(stepped_clock(), 1.2)
    assert found["errors"] == 0
    assert found["ck250_count_error"] == 0


def test_dline_step_sees_a_runt():
    found = dline_step_figures.figures(stepped_clock(extra_at=100.85e-9), 1.2)
    assert found["ck_e_runts"] >= 1
    assert found["errors"] >= 1


def test_dline_step_wrong_count_fails():
    data = stepped_clock()
    data["v(c0)"], data["v(c1)"] = data["v(c1)"].copy(), data["v(c0)"].copy()
    with pytest.raises(BlockError, match="not 0 up to 63"):
        dline_step_figures.figures(data, 1.2)


def clock_source(shifts):
    nominal_rise = [1e-9 + (2 * n + 0.5) * 500e-12 for n in range(len(shifts) // 2)]
    nominal_fall = [t + 480e-12 for t in nominal_rise]
    nominal = sorted(nominal_rise + nominal_fall)
    edges = [(t + s, None, k % 2 == 0) for k, (t, s) in enumerate(zip(nominal, shifts))]
    return {"ui": 500e-12, "clock": {"rise": nominal_rise, "fall": nominal_fall,
                                     "edges": edges}}


def test_pad_jitter_reads_the_jitter_sent_later():
    shifts = [1e-12 * k for k in range(40)]
    moved = replay.pad_jitter(clock_source(shifts))
    crossing = 1e-9 + 10.5 * 500e-12 + 10e-12 + 60e-12
    assert moved(crossing, True, 0.0) == 0.0
    assert moved(0.5e-9, True, 1e-9) is None
    assert moved(crossing, True, 1e-9) == pytest.approx(2e-12, abs=0.05e-12)
    assert moved(crossing, True, -0.5e-9) == pytest.approx(-1e-12, abs=0.05e-12)


def test_pad_jitter_far_edge_fails():
    shifts = [0.0] * 40
    shifts[7] = 200e-12
    with pytest.raises(ValueError, match="quarter UI"):
        replay.pad_jitter(clock_source(shifts))
