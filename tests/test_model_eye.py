"""Lane eye measurement against known waveforms"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import eye  # noqa: E402

UI = 500e-12


def square(levels, edge=100e-12, swing=0.2, pad=2e-9):
    """Symbols of +-swing (level 3 or 0) with linear edges centred on the boundaries."""
    t = np.arange(0, pad + len(levels) * UI + pad, 1e-12)
    v = np.full(len(t), swing if levels[0] else -swing)
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            sign = 1 if levels[n] else -1
            centre = pad + n * UI
            v += sign * swing * (np.clip((t - centre) / edge + 0.5, 0, 1) * 2 - 1) + \
                sign * swing
    return t, v


def test_crossings_of_a_sine_both_directions():
    t = np.arange(0, 5e-9, 1e-12)
    v = np.sin(2 * np.pi * t / 1e-9 - 0.3)
    up = eye.crossings(t, v, 0.0, rising=True)
    down = eye.crossings(t, v, 0.0, rising=False)
    shift = 0.3 / (2 * np.pi) * 1e-9
    assert np.allclose(up[:3], np.arange(3) * 1e-9 + shift, atol=1e-14)
    assert np.allclose(down[:3], np.arange(3) * 1e-9 + shift + 0.5e-9, atol=1e-14)


def test_thermo_and_lock():
    assert [eye.thermo(b) for b in ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1))] == [0, 1, 2, 3]
    assert eye.thermo((0, 1, 0)) is None and eye.thermo((1, 0, 1)) is None
    sent = [0, 1, 3, 2, 2, 0, 1, 3, 3, 1, 0]
    received = [sent[(j + 4) % len(sent)] for j in range(20)]
    received[7] = None
    assert eye.lock(received, sent, len(sent)) == (1, 4)


def test_longest_run_both_orders():
    assert eye.longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert eye.longest_run([0, 1, 1, 1, 0, 1, 1]) == 3
    assert eye.longest_run([0, 0]) == 0


def test_heights_take_the_inner_samples_in_both_orders():
    t = np.arange(0, 10e-9, 1e-12)
    values = [0.05, 0.03, -0.02, -0.04, 0.12, 0.15, -0.11, -0.13]
    levels = [2, 2, 1, 1, 3, 3, 0, 0]
    instants = [((k + 1) * 1e-9, "e") for k in range(len(values))]
    vd = np.interp(t, [tc for tc, _ in instants], values)
    heights = eye.heights(t, vd, instants, levels)
    assert heights == pytest.approx([1e3 * (-0.04 + 0.11), 1e3 * (0.03 + 0.02),
                                     1e3 * (0.12 - 0.05)])
    vd_back = np.interp(t, [tc for tc, _ in instants], values[::-1])
    assert eye.heights(t, vd_back, instants, levels[::-1]) == pytest.approx(heights)


def test_widths_of_a_square_eye():
    levels = [3, 0] * 6
    t, v = square(levels)
    instants = [(2e-9 + (n + 0.5) * UI, "e" if n % 2 == 0 else "o") for n in range(1, 11)]
    sent = levels[1:11]
    thresholds = {"e0": -0.1, "e1": 0.0, "e2": 0.1, "o0": -0.1, "o1": 0.0, "o2": 0.1}
    widths = eye.widths(t, v, instants, sent, thresholds)
    print("square eye widths", widths)
    assert widths == pytest.approx([0.9, 1.0, 0.9], abs=0.005)
    raised = dict(thresholds, e1=0.1, o1=0.1)
    assert eye.widths(t, v, instants, sent, raised)[1] == pytest.approx(0.9, abs=0.005)


def test_path_delays():
    t = np.arange(0, 20e-9, 1e-12)
    pad = np.where((t % 1e-9) < 0.5e-9, 0.0, 1.0)
    late = np.where(((t - 1.3e-9) % 1e-9) < 0.5e-9, 0.0, 1.0) * (t > 1.3e-9)
    assert eye.clock_delay(t, pad, late, 0.5, 0.5, 2e-9) == pytest.approx(1.3e-9, abs=2e-12)
    vd = np.interp(t - 14e-12, t, pad - 0.5)
    assert eye.data_delay(t, pad, vd, 0.5, 2e-9) == pytest.approx(14e-12, abs=1.5e-12)
    with pytest.raises(ValueError):
        eye.clock_delay(t, pad, np.zeros(len(t)), 0.5, 0.5, 2e-9)


def test_clock_delay_with_a_lost_first_pulse():
    t = np.arange(0, 20e-9, 1e-12)
    pad = np.where((t % 1e-9) < 0.5e-9, 0.0, 1.0)
    lost = np.where(((t - 1.3e-9) % 1e-9) < 0.5e-9, 0.0, 1.0) * (t > 2.3e-9)
    assert eye.clock_delay(t, pad, lost, 0.5, 0.5, 2e-9) == pytest.approx(2.3e-9, abs=2e-12)
    for expected in (1.1e-9, 1.5e-9):
        assert eye.clock_delay(t, pad, lost, 0.5, 0.5, 2e-9, expected) == \
            pytest.approx(1.3e-9, abs=2e-12)


def test_interleave_finds_the_bank_order():
    sent = [0, 1, 3, 2, 2, 0, 1, 3, 3, 1, 0, 2, 1]
    stream = [sent[n % len(sent)] for n in range(3, 60)]
    errors, order = eye.interleave({"e": stream[0::2], "o": stream[1::2]}, sent, 40)
    assert (errors, order) == (0, "e first, o shifted +0")
    errors, order = eye.interleave({"o": stream[0::2], "e": stream[1::2]}, sent, 40)
    assert errors == 0 and order in ("o first, e shifted +0", "e first, o shifted +1")
    wrong = {"e": stream[0::2], "o": stream[0::2]}
    assert eye.interleave(wrong, sent, 40)[0] > 10
