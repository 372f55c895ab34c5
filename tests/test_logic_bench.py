"""Logic bench plumbing"""

import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import params, response, rtl, vlane  # noqa: E402

# load the bench by its path, since logic/ is also a folder at the root
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches",
                                                                          "logic.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

MANUAL = 0x8
WALK_CYCLES = 120           # delay walk from 0 and the DACs' settling


@pytest.fixture(scope="module")
def tt():
    p = params.load(bench.PARAMS.format("tt"))
    data, clock = response.lane_responses(p)
    wire = response.clock_crossings(clock.pad_step[0, 0])
    table = (p["clock"]["rise_ps"], p["clock"]["fall_ps"])
    return p, (data, clock), wire, table, bench.model_centre(p, data, wire, None, table)


def test_cases_are_named_and_seeded():
    names = [c["name"] for c in bench.CASES]
    seeds = [c["seed"] for c in bench.CASES if c["name"] != bench.SKEW_PAIR[1]]
    assert len(set(names)) == len(names)
    assert len(set(seeds)) == len(seeds)
    assert sum(c["name"].startswith("unreachable") for c in bench.CASES) == 1

    # the skew pair differs in its skew alone
    plain, skewed = (next(c for c in bench.CASES if c["name"] == n) for n in bench.SKEW_PAIR)
    assert {k: v for k, v in plain.items() if k not in ("name", "skew_ps")} == \
        {k: v for k, v in skewed.items() if k not in ("name", "skew_ps")}
    assert skewed["skew_ps"] == bench.SKEW_PS and plain["skew_ps"] == 0.0


def test_drift_moves_clock_and_dac(tt):
    p, responses, _, _, _ = tt
    lanes = [vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
             for _ in range(2)]
    for lane in lanes:
        lane.set_codes([20, 64, 100, 20, 64, 100], 10)
        lane.cycle()
    lanes[1].drift(40.0, 0.9)
    now = lanes[0].now_ps
    assert np.allclose(lanes[1]._instants()[0] - lanes[0]._instants()[0], 40.0)
    assert np.allclose(lanes[1].thresholds_mv(now + 1e6), 0.9 * lanes[0].thresholds_mv(now + 1e6))
    assert np.allclose(lanes[1].dac, 0.9 * p["thdac"]["threshold_mv"])
    assert not np.allclose(p["thdac"]["threshold_mv"], lanes[1].dac)


def test_short_manual_case(tt):
    p, responses, wire, table, want = tt
    lane = vlane.VirtualLane(p, seed=5, responses=responses)
    loop = bench.BenchLoop(lane, rtl.Logic())
    loop.reset()

    # place the model's codes by hand, the vernier at the code of the clock-path table
    held = p["vernier"]["held_code"]
    loop.write(bench.CONTROL, MANUAL)
    loop.write(bench.DELAY, want["delay_step"] | held << 8)
    for s, code in enumerate(want["thresholds"]):
        loop.write(bench.THRESHOLD0 + 4 * s, code)
    loop.run(WALK_CYCLES)
    checks = bench.Checks("manual")
    bench.check_codes(checks, "manual", loop, p, wire, table, 0.0, want, [])
    assert bench.error_free(checks, "manual", loop, 200, []) == 0
    assert loop.read(bench.DELAY) == want["delay_step"] | held << 8
    framed = bench.check_framing(checks, "manual", loop, len(loop.rows) - 200)
    assert not checks.failed(), checks.failed()
    assert len(framed) == 1
    assert loop.delay_jumps == 0

    # move e2 out of its eye: the bench must see it
    loop.write(bench.THRESHOLD0 + 8, want["thresholds"][2] + 20)
    loop.run(WALK_CYCLES)
    bench.check_codes(checks, "moved", loop, p, wire, table, 0.0, want, [])
    assert bench.error_free(checks, "moved", loop, 100, []) > 0
    assert bench.error_free(checks, "moved e2 skipped", loop, 100, [2]) == 0
    bench.check_framing(checks, "moved", loop, len(loop.rows) - 200)
    assert [item[0] for item in checks.failed()] == [
        "moved thresholds within 3 codes", "moved error-free for 100 payload cycles",
        "moved payload framed"]
    assert len(loop.rows) == loop.cycles


def test_pins_are_flops_that_step_one_pin_at_a_time(tt):
    p, responses, _, _, _ = tt
    lane = vlane.VirtualLane(p, seed=6, responses=responses)
    loop = bench.BenchLoop(lane, rtl.Logic())
    loop.reset(power_on=True)
    assert loop.logic.delay_gray() == 0 and loop.logic.vernier_gray() == 0b110

    # walk the rotator 0 to 40 and the vernier 4 to 0 by hand
    loop.write(bench.CONTROL, MANUAL)
    loop.write(bench.DELAY, 40)
    pins = []
    for _ in range(50):
        loop.tick()
        pins.append((loop.logic.delay_gray(), loop.logic.vernier_gray()))
    for (a, va), (b, vb) in zip(pins, pins[1:]):
        assert bin(a ^ b).count("1") <= 1 and bin(va ^ vb).count("1") <= 1
    assert pins[-1] == (40 ^ 20, 0)

    # the pins show the codes that the register reads back
    held = loop.read(bench.DELAY)
    assert pins[-1] == ((held & 0x3F) ^ ((held & 0x3F) >> 1), (held >> 8) ^ (held >> 9))
    assert loop.delay_jumps == 0


def test_missing_reset_script_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "RESET_SCRIPT", str(tmp_path / "absent.py"))
    with pytest.raises(SystemExit, match="missing"):
        bench.reset_unknowns(str(tmp_path))
    broken = tmp_path / "broken.py"
    broken.write_text("print('reset_unknowns = ')\nraise SystemExit(3)\n")
    monkeypatch.setattr(bench, "RESET_SCRIPT", str(broken))
    with pytest.raises(SystemExit, match="failed"):
        bench.reset_unknowns(str(tmp_path))
