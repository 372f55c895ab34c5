"""Virtual lane: decisions, settling, timing"""

import os
import sys
import time

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import centre, params, response, standin, vlane  # noqa: E402

SETTLE_CYCLES = 40          # 160 ns: about twelve DAC time constants after the first write
CYCLE_LIMIT_S = 1e-3


@pytest.fixture(scope="module")
def lane_setup():
    p = params.check(standin.params())
    responses = response.lane_responses(p)
    codes = centre.lane_codes(p, responses=responses)
    return p, responses, codes


def errors(lane, cycles):
    count = 0
    for _ in range(cycles):
        count += int(np.sum(lane.cycle() != lane.expected_bits()))
    return count


@pytest.mark.parametrize("divider_state, first_bank", [(0, "e"), (3, "e"), (1, "o")])
def test_decisions_equal_sent_without_jitter_and_noise(lane_setup, divider_state, first_bank):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses,
                             divider_state=divider_state, first_bank=first_bank)
    lane.set_codes(codes["thresholds"], codes["delay_step"])
    errors(lane, SETTLE_CYCLES)
    wrong = errors(lane, 300)
    print(f"codes {codes['thresholds']} step {codes['delay_step']}, divider {divider_state}, "
          f"bank {first_bank} first: {wrong} wrong bits in 300 cycles")
    assert wrong == 0


def test_sent_levels_are_consecutive_symbols(lane_setup):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
    lane.set_codes(codes["thresholds"], codes["delay_step"])
    pattern = list(lane.patterns[1]) * 3
    lane.cycle()
    got = lane.sent_levels()
    merged = [x for pair in zip(got["e"], got["o"]) for x in pair]
    starts = [n for n in range(127) if pattern[n:n + 8] == merged]
    assert starts, merged


def test_wrong_codes_are_seen(lane_setup):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
    swapped = list(codes["thresholds"])
    swapped[0], swapped[2] = swapped[2], swapped[0]
    lane.set_codes(swapped, codes["delay_step"])
    errors(lane, SETTLE_CYCLES)
    assert errors(lane, 50) > 50
    lane.set_codes(codes["thresholds"], (codes["delay_step"] + 16) % 64)
    errors(lane, SETTLE_CYCLES)
    assert errors(lane, 50) > 50


def test_dac_settles_first_order(lane_setup):
    p, responses, _ = lane_setup
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
    lane.cycle()
    written = lane.now_ps
    lane.set_codes([64, 74, 64, 64, 64, 54], 10)
    tau = p["thdac"]["tau_ns"] * 1e3
    step = p["thdac"]["threshold_mv"]
    after = lane.thresholds_mv(written + tau)
    assert after[1] == pytest.approx(step[64] + (step[74] - step[64]) * (1 - np.exp(-1)))
    assert after[5] == pytest.approx(step[64] + (step[54] - step[64]) * (1 - np.exp(-1)))
    assert after[0] == pytest.approx(step[64])


def test_delay_step_moves_both_banks_by_the_table(lane_setup):
    p, responses, _ = lane_setup
    moved = []
    for step in (20, 21):
        lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
        lane.set_codes([64] * 6, step)
        moved.append(lane._instants())
    rise, fall = p["clock"]["rise_ps"], p["clock"]["fall_ps"]
    assert np.allclose(moved[1][0] - moved[0][0], rise[21] - rise[20])
    assert np.allclose(moved[1][1] - moved[0][1], fall[21] - fall[20])
    supply = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses, supply_mv=10)
    supply.set_codes([64] * 6, 20)
    shift = supply._instants()[0] - moved[0][0]
    assert np.allclose(shift, -10 * p["clock"]["ps_per_mv"])


def test_cycle_time_with_jitter_and_noise(lane_setup):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, seed=7, responses=responses)
    lane.set_codes(codes["thresholds"], codes["delay_step"])
    errors(lane, SETTLE_CYCLES)
    cycles = 3000

    # time in CPU seconds, which a loaded CI machine does not stretch
    start = time.process_time()
    for _ in range(cycles):
        lane.cycle()
    each = (time.process_time() - start) / cycles
    wrong = errors(lane, 500)
    print(f"one ck250 cycle (8 symbols, 24 bits): {each * 1e6:.0f} us over {cycles} cycles; "
          f"{wrong} wrong bits in 500 cycles with jitter and noise")
    assert each < CYCLE_LIMIT_S
    assert wrong == 0


def test_offsets_file_cases(tmp_path):
    path = tmp_path / "offsets.toml"
    path.write_text("[samples]\ne0 = 1.5\ne1 = -2.0\ne2 = 3.0\no0 = 0.5\no1 = 0.0\no2 = -1.0\n"
                    "[outer_3sigma]\noffsets_mv = [0, 0, 66.6, 0, 0, 0]\n"
                    "[broken]\noffsets_mv = [0, 0, 1]\n")
    assert list(vlane.load_offsets(path, "samples")) == [1.5, -2.0, 3.0, 0.5, 0.0, -1.0]
    assert list(vlane.load_offsets(path, "outer_3sigma")) == [0, 0, 66.6, 0, 0, 0]
    for case in ("broken", "absent"):
        with pytest.raises(ValueError):
            vlane.load_offsets(path, case)


def test_offsets_move_the_codes_and_keep_the_decisions(lane_setup):
    p, responses, codes = lane_setup
    offsets = [0.0, 55.0, -20.0, 0.0, 0.0, 10.0]
    moved = centre.lane_codes(p, offsets_mv=offsets, responses=responses)
    step = p["thdac"]["step_mv_max"]
    table = p["thdac"]["threshold_mv"]
    for s in range(6):
        trip = table[moved["thresholds"][s]] + offsets[s]
        assert abs(trip - moved["vertical"][s % 3]["centre_mv"]) <= step / 2 + 1e-9
        if offsets[s] == 0:
            assert moved["thresholds"][s] == codes["thresholds"][s]
    lane = vlane.VirtualLane(p, jitter=False, noise=False, offsets_mv=offsets,
                             responses=responses)
    lane.set_codes(moved["thresholds"], moved["delay_step"])
    errors(lane, SETTLE_CYCLES)
    assert errors(lane, 200) == 0
    lane.set_codes(codes["thresholds"], codes["delay_step"])
    errors(lane, SETTLE_CYCLES)
    assert errors(lane, 200) > 0


def test_common_jitter_between_events_has_the_process_statistics(lane_setup):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, seed=3, responses=responses)
    lane._generate(1000)
    events = lane.event_times
    assert len(events) > 3000
    assert np.allclose(lane.common_at(events[10:20]), lane.event_common[10:20])
    middle = 0.5 * (events[100:3000] + events[101:3001])
    drawn = lane.common_at(middle)
    assert np.std(drawn) == pytest.approx(vlane.COMMON_PS, rel=0.1)
    neighbour = 0.5 * (lane.event_common[100:3000] + lane.event_common[101:3001])
    assert np.corrcoef(drawn, neighbour)[0, 1] > 0.95
    with pytest.raises(ValueError, match="common jitter wanted"):
        lane.common_at([events[-1] + 100.0])


def test_a_line_table_carries_its_own_launch_jitter(lane_setup):
    p, responses, codes = lane_setup
    table = vlane.line_table(p, 2.0)
    lane = vlane.VirtualLane(p, responses=responses, clock_table=table)
    assert np.all(lane.jitter_offsets == 0.0)
    rotator = vlane.VirtualLane(p, responses=responses)
    delay = params.jitter_delay(p, 10)
    assert rotator.jitter_offsets[10][0] == pytest.approx(p["clock"]["rise_ps"][10] - delay)
    assert rotator.jitter_offsets[10][1] == pytest.approx(p["clock"]["fall_ps"][10] - delay)


def test_vernier_code_moves_each_bank_by_its_table(lane_setup):
    p, responses, _ = lane_setup
    moved = []
    for code in (4, 0, 7):
        lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
        lane.set_codes([64] * 6, 20, code)
        moved.append(lane._instants())
    for k, code in ((1, 0), (2, 7)):
        rise, fall = params.vernier_offsets(p, code)
        assert np.allclose(moved[k][0] - moved[0][0], rise)
        assert np.allclose(moved[k][1] - moved[0][1], fall)
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
    lane.set_codes([64] * 6, 20)
    assert lane.vernier == p["vernier"]["held_code"]
    with pytest.raises(ValueError, match="vernier"):
        lane.set_codes([64] * 6, 20, 8)


def test_skew_delays_the_victim_and_its_expected_symbols(lane_setup):
    p, responses, codes = lane_setup
    late = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses, skew_ps=10.0)
    late.set_codes(codes["thresholds"], codes["delay_step"])
    errors(late, SETTLE_CYCLES)
    assert errors(late, 200) == 0
    lanes = [vlane.VirtualLane(p, jitter=False, noise=False, responses=responses, skew_ps=skew)
             for skew in (0.0, 10.0)]
    for lane in lanes:
        lane.cycle()
    assert np.allclose(lanes[1].edge_times[1] - lanes[0].edge_times[1], 10.0)
    assert np.allclose(lanes[1].edge_times[0], lanes[0].edge_times[0])


def test_an_offset_moved_at_run_time_is_seen(lane_setup):
    p, responses, codes = lane_setup
    lane = vlane.VirtualLane(p, jitter=False, noise=False, responses=responses)
    lane.set_codes(codes["thresholds"], codes["delay_step"])
    errors(lane, SETTLE_CYCLES)
    assert errors(lane, 100) == 0
    lane.shift_offset(0, 150.0)
    assert lane.offsets[0] == 150.0
    assert errors(lane, 100) > 0
