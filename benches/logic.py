#!/usr/bin/env python3
"""Logic bench on the virtual lane"""

import argparse
import multiprocessing
import os
import subprocess
import sys
import time
import traceback

# one thread a worker
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from model import centre, params as params_file, response, rtl, training, vlane  # noqa: E402
from model.response import UI_PS  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_{}.json")
RESET_SCRIPT = os.path.join(HERE, "logic_reset.py")
SLICERS = centre.SLICERS
# Take up to eight cores: the planted logic fault runs this bench alone after the sign-off's
# other benches, where four workers left half the machine idle for six minutes.
WORKERS = max(1, min(8, os.cpu_count() or 1))
ROW_WIDTH = 18                      # codes, step, status, burst, six error counts, vernier, word

# tolerances
THRESHOLD_TOLERANCE_CODES = 3       # trained threshold against the model's centred code
DELAY_TOLERANCE_UI = 0.1            # mean sampling instant against the model's centre, modulo 1 UI
ERROR_FREE_CYCLES = 2000            # payload cycles with no slicer bit error after training
POST_BURST_CYCLES = 4               # first payload cycles after every burst (two words)
RECENTRE_BURSTS = 16                # burst periods allowed to re-centre after a disturbance

# cycle counts
TRAIN_LIMIT_CYCLES = 300_000
RESET_CYCLES = 2
QUIET_CYCLES = 32                   # after done before any bit is counted
BURSTS_BEFORE = 3
BURSTS_AFTER = 4

# registers
CONTROL, STATUS, DELAY, THRESHOLD0 = 0x00, 0x04, 0x08, 0x0C
DWELL, TIMEOUT, BURST, ERRORS0 = 0x24, 0x28, 0x2C, 0x30
PRBS_ERRORS, UI_CODES, SETTLE, PLACEMENT = 0x48, 0x4C, 0x50, 0x5C
START, MISSION_EN, SOFT_RESET, MANUAL, CLEAR_COUNTS = 0x1, 0x2, 0x4, 0x8, 0x10
CONFIGURATION = {"dwell": DWELL, "timeout": TIMEOUT, "burst": BURST, "settle": SETTLE,
                 "ui_codes": UI_CODES}
RESET_CONFIGURATION = {"dwell": 64, "timeout": 8192, "burst": 2048 | 3 << 16, "settle": 24,
                       "ui_codes": 32}
# every register away from its reset value (ui_codes is 32 at every corner)
OWN_CONFIGURATION = {"dwell": 128, "timeout": 12000, "burst": 2048 | 2 << 16, "settle": 32}
WALK_CYCLES = 64                    # the delay's walk home after a soft reset
RESET_THRESHOLDS = [33, 64, 95, 33, 64, 95]

# disturbances in mission mode
SUPPLY_STEP_MV = -30.0
SUPPLY_DROP_MV = -60.0              # the review's 1.20 to 1.14 V
DRIFT_CLOCK_PS = 40.0               # clock path later, as for a warmer die
DRIFT_DAC_SCALE = 0.97              # DAC step 3 % smaller
SUPPLY_MANUAL_MV = -70.0            # the review's step after manual mode
MANUAL_CYCLES = 256                 # in manual mode, entered during a burst's probe
BURST_GAP_SLACK = 8                 # cycles beyond the period between two bursts' starts
END_STEP_MV = 60.0                  # supply step toward the nearer end of the phase codes
OUTER_OFFSET_MV = 25.0              # an outer slicer's offset moved in mission mode
SKEW_PS = 10.0                      # the data wire later than the clock

# counts of the placement, vernier and mission cases
SHORT_ERROR_FREE_CYCLES = 500       # after training in the skew cases
SETTLED_BURSTS = 3                  # burst periods in the tolerance that end a re-centring
AFTER_BURSTS = 2                    # burst periods of payload checked after it
OUTER_TOLERANCE_CODES = 1
CENTRED_STEPS = range(16, 48)       # trained rotator codes that leave 16 codes of drift each way
EXCURSION_STEPS = 16                # largest rotator move after training without a wrap


def case(name, seed, corner="tt", **options):
    entry = {"name": name, "seed": seed, "corner": corner, "gain": 1.0, "offsets": [0.0] * 6,
             "line_ui": None, "divider_state": 0, "first_bank": "e", "flags": {},
             "mission": None, "reset_at": None, "reset_kind": "rst_n", "configuration": {},
             "reset_after_training": False, "skew_ps": 0.0,
             "error_free_cycles": ERROR_FREE_CYCLES}
    entry.update(options)
    return entry


CASES = [
    case("tt", 101, mission={"kind": "supply", "supply_mv": SUPPLY_STEP_MV}),
    case("ss", 102, "ss"),
    case("ff_own_line", 103, "ff"),
    case("gain_0.8", 104, gain=0.8),
    case("gain_1.2", 105, gain=1.2),
    case("line_1.2ui", 106, line_ui=1.2),
    case("line_2.5ui", 107, line_ui=2.5),
    case("offset_e1_+66mv", 108, offsets=[0, 66.0, 0, 0, 0, 0]),
    case("offset_e2_-66mv", 109, offsets=[0, 0, -66.0, 0, 0, 0]),
    case("offset_e2_-66mv_gain_1.2", 110, gain=1.2, offsets=[0, 0, -66.0, 0, 0, 0],
         flags={"clipped": [2]}),
    *[case(f"dividers_{state}_{bank}", 111 + 2 * state + (bank == "o"), divider_state=state,
           first_bank=bank) for state in range(4) for bank in "eo"],
    case("unreachable_o0_+400mv", 120, offsets=[0, 0, 0, 400.0, 0, 0],
         flags={"unreachable": [3], "timed_out": [3]}, mission={"kind": "none"}),
    case("tt_drift", 121, mission={"kind": "drift", "clock_ps": DRIFT_CLOCK_PS,
                                   "dac_scale": DRIFT_DAC_SCALE}),
    case("reset_mid_training", 122, reset_at=6000),
    case("soft_reset_mid_training", 125, reset_at=6000, reset_kind="soft"),
    case("probes_at_the_edges", 123, mission={"kind": "none", "margin": 0}),
    case("tt_supply_-60mv", 124, mission={"kind": "supply", "supply_mv": SUPPLY_DROP_MV}),
    *[case(f"rst_after_training_{corner}", seed, corner, configuration=OWN_CONFIGURATION,
           reset_after_training=True) for corner, seed in (("ss", 151), ("ff", 152))],
    case("manual_mission_-70mv", 153, mission={"kind": "supply", "supply_mv": SUPPLY_MANUAL_MV,
                                               "manual": True}),
    case("ss_supply_to_end", 126, "ss", mission={"kind": "supply_to_end",
                                                 "supply_mv": END_STEP_MV}),
    case("tt_skew_0", 127, error_free_cycles=SHORT_ERROR_FREE_CYCLES),
    case(f"tt_skew_+{SKEW_PS:.0f}ps", 127, skew_ps=SKEW_PS,
         error_free_cycles=SHORT_ERROR_FREE_CYCLES),
    case(f"outer_e0_+{OUTER_OFFSET_MV:.0f}mv", 128, mission={"kind": "offset", "slicer": 0,
                                                            "offset_mv": OUTER_OFFSET_MV}),
    case(f"outer_o2_-{OUTER_OFFSET_MV:.0f}mv", 129, mission={"kind": "offset", "slicer": 5,
                                                            "offset_mv": -OUTER_OFFSET_MV}),
]
SKEW_PAIR = ("tt_skew_0", f"tt_skew_+{SKEW_PS:.0f}ps")


def bits_of(value, low, count=6):
    return [k for k in range(count) if (value >> (low + k)) & 1]


def flags_of(status):
    return {"unreachable": bits_of(status, 5), "timed_out": bits_of(status, 11),
            "clipped": bits_of(status, 17)}


class BenchLoop(rtl.Loop):
    """The harness loop with per-slicer bit errors, status and error counts kept every cycle."""

    def __init__(self, lane, logic):
        self.rows = []
        self.counts = []
        self.jumps = []
        super().__init__(lane, logic, trace=False)

    def _apply(self):
        before, vernier, powered = self.step, self.vernier, self.powered
        super()._apply()
        if powered and (abs(self.step - before) > 1 or abs(self.vernier - vernier) > 1):
            self.jumps.append((len(self.rows), f"{before}/{vernier}",
                               f"{self.step}/{self.vernier}"))

    def tick(self, write=None, addr=STATUS):
        bits = self.lane.cycle()
        wrong = (bits != self.lane.expected_bits()).reshape(6, 4).sum(axis=1).tolist()
        self.logic.step(bits, write, addr)
        self._apply()
        burst = int(self.logic.burst())
        self.rows.append((*self.codes, self.step, self.logic.status(), burst, *wrong,
                          self.vernier, self.logic.word(), int(self.logic.word_valid())))
        self.counts.append(self.logic.error_counts() if burst else None)
        self.cycles += 1

    def run(self, cycles, until=None):
        for n in range(cycles):
            self.tick()
            if until is not None and until(self.logic.status()):
                return n + 1
        return cycles

    def reset(self, cycles=RESET_CYCLES, power_on=False):
        self.logic.rst_n = 0
        if power_on:
            self.logic.por_n = 0
        for _ in range(cycles):
            self.tick()
        self.logic.rst_n = 1
        self.logic.por_n = 1

    def table(self, start=0, stop=None):
        return np.array(self.rows[start:stop], np.int64).reshape(-1, ROW_WIDTH)


class Checks:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.stages = []

    def add(self, what, ok, detail=""):
        self.items.append((what, bool(ok), detail))
        print(f"{self.name}: {'pass' if ok else 'MISS'} {what}{': ' + detail if detail else ''}",
              flush=True)

    def failed(self):
        return [item for item in self.items if not item[1]]


def model_centre(p, data, wire, offsets, table, supply_mv=0.0):
    return centre.choose(p, data, "v", wire, offsets, table, supply_mv)


def check_codes(checks, stage, loop, p, wire, table, supply_mv, want, skip):
    """Thresholds and delay against the model's centre."""
    codes = loop.logic.thresholds()
    step = loop.logic.delay_step()
    vernier = loop.logic.vernier_code()
    off = [codes[s] - want["thresholds"][s] for s in range(6)]
    far = [f"{SLICERS[s]} {off[s]:+d}" for s in range(6)
           if s not in skip and abs(off[s]) > THRESHOLD_TOLERANCE_CODES]
    checks.add(f"{stage} thresholds within {THRESHOLD_TOLERANCE_CODES} codes", not far,
               ", ".join(far) or " ".join(f"{c}" for c in codes))
    late = training.delay_error_ps(p, wire, table, supply_mv, step, want, vernier)
    checks.add(f"{stage} delay within {DELAY_TOLERANCE_UI} UI", abs(late) <= DELAY_TOLERANCE_UI *
               UI_PS, f"step {step}, vernier {vernier}, {late:+.1f} ps from the centre (model "
               f"step {want['delay_step']})")
    checks.stages.append({"stage": stage, "codes": codes, "step": step, "vernier": vernier,
                          "centre": list(want["thresholds"]), "centre_step": want["delay_step"],
                          "delay_ps": late})


def check_flags(checks, stage, status, expected):
    got = flags_of(status)
    for key in ("unreachable", "timed_out", "clipped"):
        want = sorted(expected.get(key, []))
        checks.add(f"{stage} {key} flags", got[key] == want,
                   f"{[SLICERS[s] for s in got[key]]}, expected {[SLICERS[s] for s in want]}")


def error_free(checks, stage, loop, cycles, skip, payload_only=False):
    """Run `cycles` cycles (payload cycles in mission mode) and count wrong slicer bits."""
    start = len(loop.rows)
    counted = 0
    while counted < cycles:
        loop.tick()
        counted += 1 if not (payload_only and loop.rows[-1][8]) else 0
    rows = loop.table(start)
    keep = [s for s in range(6) if s not in skip]
    payload = rows[:, 8] == 0 if payload_only else np.ones(len(rows), bool)
    errors = int(rows[payload][:, [9 + s for s in keep]].sum())
    checks.add(f"{stage} error-free for {cycles} payload cycles", errors == 0,
               f"{errors} wrong bits")
    return errors


def burst_edges(rows):
    burst = rows[:, 8]
    rises = np.flatnonzero((burst[1:] == 1) & (burst[:-1] == 0)) + 1
    falls = np.flatnonzero((burst[1:] == 0) & (burst[:-1] == 1)) + 1
    pairs = []
    for r in rises:
        after = falls[falls > r]
        if len(after):
            pairs.append((int(r), int(after[0])))
    return pairs


def check_bursts(checks, stage, loop, start, settle, dwell, skip):
    """First payload after every burst, settling before every count and before the end, and
    each probe's count against the lane's own errors over the probe."""
    rows = loop.table(start)
    counts = loop.counts[start:]
    keep = [s for s in range(6) if s not in skip]
    pairs = burst_edges(rows)
    checks.add(f"{stage} bursts seen", len(pairs) >= 2, f"{len(pairs)} bursts")
    after, short, late, count_miss, probes, probed = 0, [], [], [], 0, 0
    for rise, fall in pairs:
        after += int(rows[fall:fall + POST_BURST_CYCLES][:, [9 + s for s in keep]].sum())

        # restore before the end
        changed = np.flatnonzero(np.any(rows[rise:fall, :7] != rows[rise - 1:fall - 1, :7],
                                        axis=1))
        if len(changed) and fall - (rise + changed[-1]) < settle:
            late.append(fall - (rise + changed[-1]))

        # probes: a threshold held away from its working code, then moved inside the burst
        for s in keep:
            code = rows[rise - 1:fall + 1, s]
            moves = np.flatnonzero(code[1:] != code[:-1]) + rise
            for a, b in zip(moves[:-1], moves[1:]):
                if rows[a, s] == rows[rise - 1, s]:
                    continue
                probes += 1
                if b - a < settle + dwell // 4:
                    short.append((SLICERS[s], int(b - a)))
                # Compare the count at the point's last cycle with the lane's last dwell, ending
                # three or four cycles before it: the bits are retimed a cycle before the
                # checkers, the point's done comes two cycles after its count ends (the count
                # lands a cycle after its bits, the decisions a cycle after the count), and the
                # word pipeline adds one.
                window = dwell // 4
                lane_errors = [int(rows[b - window - k:b - k, 9 + s].sum()) for k in (3, 4)]
                seen = counts[b - 1][s] if counts[b - 1] is not None else None
                probed += lane_errors[0]
                if seen not in lane_errors:
                    count_miss.append((SLICERS[s], seen, lane_errors))
    checks.add(f"{stage} first payload after a burst error-free", after == 0,
               f"{after} wrong bits in the {POST_BURST_CYCLES} cycles after {len(pairs)} bursts")
    checks.add(f"{stage} codes restored {settle} cycles before a burst ends", not late,
               f"{len(late)} late, least {min(late) if late else '-'} cycles")
    checks.add(f"{stage} probes held {settle} + {dwell // 4} cycles", probes > 0 and not short,
               f"{probes} probes, {len(short)} short {short[:3]}")
    checks.add(f"{stage} probe counts equal the lane's", probes > 0 and not count_miss,
               f"{probes} probes, {probed} wrong bits in their counts, {len(count_miss)} "
               f"differ (slicer, register, lane) {count_miss[:3]}")


def check_wraps(checks, stage, loop, start, skip, pinned):
    rows = loop.table(start)
    jumps = np.abs(np.diff(rows[:, :6], axis=0))
    wraps = int((jumps >= 64).sum())
    checks.add(f"{stage} no code wrapped", wraps == 0, f"{wraps} jumps of 64 codes or more")
    for s, code in pinned.items():
        moved = int(np.count_nonzero(rows[:, s] != code))
        checks.add(f"{stage} flagged {SLICERS[s]} left at {code}", moved == 0,
                   f"{moved} cycles elsewhere")


def gray_levels(word):
    """The 16 levels of a payload word, the first symbol in the MSBs."""
    levels = (0, 1, 3, 2)                       # Gray 00 01 11 10 as L0..L3
    return tuple(levels[(word >> (30 - 2 * n)) & 3] for n in range(16))


def check_framing(checks, stage, loop, start, stop=None):
    """Every payload word, away from bursts, equals 16 consecutive sent symbols of the victim,
    and all at one alignment: the symbol that starts each word moves on by 16 a word."""
    rows = loop.table(start, stop)
    pattern = [int(x) for x in loop.lane.patterns[1]]
    where = {tuple(pattern[(k + i) % 127] for i in range(16)): k for k in range(127)}
    burst = rows[:, 8].astype(bool)
    quiet = ~(burst | np.roll(burst, 1) | np.roll(burst, 2))
    quiet[:2] = False
    valid = np.flatnonzero((rows[:, 17] == 1) & quiet)
    wrong, alignments = 0, set()
    for k in valid:
        found = where.get(gray_levels(int(rows[k, 16])))
        if found is None:
            wrong += 1
        else:
            alignments.add((found - 8 * (start + int(k))) % 127)
    checks.add(f"{stage} payload framed", len(valid) > 0 and wrong == 0 and len(alignments) == 1,
               f"{len(valid)} words, {wrong} not a run of sent symbols, alignments "
               f"{sorted(alignments)[:4]}")
    return alignments


def probe_counts(loop, start, slicer):
    """The register counts of one slicer's probes in the bursts from a row on."""
    rows = loop.table(start)
    out = []
    for rise, fall in burst_edges(rows):
        code = rows[rise - 1:fall + 1, slicer]
        moves = np.flatnonzero(code[1:] != code[:-1]) + rise
        for a, b in zip(moves[:-1], moves[1:]):
            seen = loop.counts[start + b - 1]
            if rows[a, slicer] != rows[rise - 1, slicer] and seen is not None:
                out.append(seen[slicer])
    return out


def short_mission(entry, checks, loop, p, lane_view, reachable, events):
    """Mission mode with one disturbance: a supply step toward the nearer end of the rotator's
    codes, or one outer slicer's offset moved. Burst periods run until the codes stay in the
    tolerances for SETTLED_BURSTS periods (at most RECENTRE_BURSTS), then AFTER_BURSTS more,
    and the payload words are checked for their framing throughout."""
    name, mission = entry["name"], entry["mission"]
    data, wire, table = lane_view
    lane = loop.lane
    flagged = [s for s in range(6) if reachable[s] != entry["offsets"][s]]
    period = loop.read(BURST) & 0xFFFF
    trained_step = loop.logic.delay_step()
    loop.write(CONTROL, MISSION_EN | CLEAR_COUNTS)
    events["mission"] = len(loop.rows)
    start = len(loop.rows)

    # disturb after a burst period of payload
    supply_mv, offsets = 0.0, list(reachable)
    if mission["kind"] == "supply_to_end":
        loop.run(period)

        # a supply drop makes the path longer, so the centre moves to lower codes
        supply_mv = -mission["supply_mv"] if trained_step < 32 else mission["supply_mv"]
        lane.supply_mv = supply_mv
        label = f"supply {supply_mv:+.0f} mV toward code {0 if supply_mv < 0 else 63}"
    else:
        slicer = mission["slicer"]
        lane.shift_offset(slicer, mission["offset_mv"])
        offsets[slicer] += mission["offset_mv"]
        label = f"{SLICERS[slicer]} offset {mission['offset_mv']:+.0f} mV"
    events["step"] = len(loop.rows)
    want = model_centre(p, data, wire, offsets, table, supply_mv)
    print(f"{name}: {label} in mission mode, new centre {want['thresholds']} step "
          f"{want['delay_step']}", flush=True)

    # re-centre: the delay within its tolerance, or the moved slicer within one code
    def inside():
        codes = loop.logic.thresholds()
        late = training.delay_error_ps(p, wire, table, supply_mv, loop.logic.delay_step(), want,
                                       loop.logic.vernier_code())
        if mission["kind"] == "offset":
            return abs(codes[slicer] - want["thresholds"][slicer]) <= OUTER_TOLERANCE_CODES
        return abs(late) <= DELAY_TOLERANCE_UI * UI_PS and all(
            abs(codes[s] - want["thresholds"][s]) <= THRESHOLD_TOLERANCE_CODES
            for s in range(6) if s not in flagged)

    disturbed = len(loop.rows)
    first, run, periods = None, 0, 0
    while periods < RECENTRE_BURSTS and run < SETTLED_BURSTS:
        loop.run(period)
        periods += 1
        run = run + 1 if inside() else 0
        first = (first or periods) if run else None
    settled = len(loop.rows)
    checks.add(f"re-centred within {RECENTRE_BURSTS} burst periods", run > 0,
               f"inside from burst period {first} on, {periods} periods run")
    loop.run(AFTER_BURSTS * period)

    # the moved slicer's code, probes and the payload after
    if mission["kind"] == "offset":
        code = loop.logic.thresholds()[slicer]
        checks.add(f"{SLICERS[slicer]} within {OUTER_TOLERANCE_CODES} code of its new centre",
                   abs(code - want["thresholds"][slicer]) <= OUTER_TOLERANCE_CODES,
                   f"code {code}, model centre {want['thresholds'][slicer]}, trained "
                   f"{loop.rows[disturbed - 1][slicer]}")
        counts = probe_counts(loop, disturbed, slicer)
        checks.add(f"{SLICERS[slicer]} probes saw errors", max(counts, default=0) > 0,
                   f"{len(counts)} probes, counts {counts[:12]}")
    else:
        rows = loop.table(events["mission"])
        steps = rows[rows[:, 8] == 0][:, 6]
        excursion = int(np.max(np.abs(steps - trained_step)))
        checks.add(f"working rotator step within {EXCURSION_STEPS} codes of the trained one",
                   excursion <= EXCURSION_STEPS and steps.min() > 0 and steps.max() < 63,
                   f"steps {steps.min()} to {steps.max()} outside bursts, trained {trained_step}")
    check_framing(checks, "before and after", loop, start)
    check_wraps(checks, "mission", loop, start, flagged, {})
    check_codes(checks, f"after {label}", loop, p, wire, table, supply_mv, want, flagged)
    rows = loop.table(settled)
    errors = int(rows[rows[:, 8] == 0][:, 9:15].sum())
    checks.add("payload error-free after re-centring", errors == 0,
               f"{errors} wrong bits in {int(np.count_nonzero(rows[:, 8] == 0))} payload cycles")
    return f"{label} in mission mode"


def train(checks, loop, ui_codes, label="training"):
    """Start training, with ui_codes written first unless it is None."""
    if ui_codes is not None:
        loop.write(UI_CODES, ui_codes)
    loop.write(CONTROL, START)
    start = len(loop.rows)
    cycles = loop.run(TRAIN_LIMIT_CYCLES, until=lambda status: status & 0x12)
    status = loop.logic.status()
    done = bool(status & 0x2) and bool(status & 0x4) and not status & 0x10
    checks.add(f"{label} done and locked", done,
               f"status 0x{status:08x} after {cycles} cycles (limit {TRAIN_LIMIT_CYCLES})")
    return status, start


def retrain_after_reset(checks, loop, p, wire, table, want, own, written, skip):
    """Pulse rst_n after training: the configuration must read back unchanged, and a start
    with no configuration write must train, lock and run error-free."""
    same = [name for name, value in own.items() if value == RESET_CONFIGURATION[name]]
    checks.add("own configuration away from the reset values", own and not same,
               f"{len(own)} registers, at reset value: {same}")
    before = {name: loop.read(CONFIGURATION[name]) for name in CONFIGURATION}
    loop.reset()
    after = {name: loop.read(CONFIGURATION[name]) for name in CONFIGURATION}
    landed = all(before[name] == value for name, value in written.items())
    checks.add("configuration read back before rst_n", landed, f"{before}")
    checks.add("configuration kept over rst_n", after == before, f"{after}")
    status, start = train(checks, loop, None, "retraining without a configuration write")
    print(f"{checks.name}: retraining ended after {len(loop.rows) - start} cycles", flush=True)
    check_codes(checks, "retrained", loop, p, wire, table, 0.0, want, skip)
    loop.run(QUIET_CYCLES)
    error_free(checks, "retrained", loop, ERROR_FREE_CYCLES, skip)


def longest_healthy_gap(rows):
    """The longest run of cycles with status done and locked and no burst starting."""
    healthy = (rows[:, 7] & 0x6) == 0x6
    rising = np.r_[False, (rows[1:, 8] == 1) & (rows[:-1, 8] == 0)]
    longest = run = 0
    for ok, rise in zip(healthy, rising):
        run = run + 1 if ok and not rise else 0
        longest = max(longest, run)
    return longest


def manual_interlude(checks, loop, period):
    """Enter manual mode while a burst holds a probe, leave it, and check that the working
    point came back and that no burst period passes healthy without a burst."""
    loop.run(2 * period, until=lambda status: loop.logic.burst())
    working, step = loop.rows[-2][:6], loop.rows[-2][6]
    loop.run(period, until=lambda status: loop.logic.thresholds() != list(working))
    probing = loop.logic.thresholds()
    loop.write(CONTROL, MISSION_EN | MANUAL)
    loop.run(MANUAL_CYCLES)
    codes, now = loop.logic.thresholds(), loop.logic.delay_step()
    checks.add("manual mode entered on a probe restores the working point", probing !=
               list(working) and codes == list(working) and now == step,
               f"probe {probing}, working {list(working)} step {step}, in manual {codes} "
               f"step {now}")
    loop.write(CONTROL, MISSION_EN)
    resumed = len(loop.rows)
    loop.run(period)
    return resumed


def check_resumed(checks, loop, start, period):
    rows = loop.table(start)
    bursts = len(burst_edges(rows))
    gap = longest_healthy_gap(rows)
    checks.add("bursts after manual mode", bursts >= 2, f"{bursts} bursts")
    checks.add("no burst period reads healthy without a burst", gap <= period + BURST_GAP_SLACK,
               f"longest run done and locked without a burst start {gap} cycles, period "
               f"{period} + {BURST_GAP_SLACK}")


def run_case(entry, trace_path=None):
    started = time.time()
    name = entry["name"]
    checks = Checks(name)
    result = {"name": name, "checks": checks.items, "stages": checks.stages, "error": None}
    try:
        _run(entry, checks, result, trace_path)
    except Exception:
        result["error"] = traceback.format_exc()
        checks.add("case ran", False, result["error"].strip().splitlines()[-1])
        print(result["error"], flush=True)
    result["seconds"] = time.time() - started
    return result


def _run(entry, checks, result, trace_path):
    name = entry["name"]
    p = params_file.load(PARAMS.format(entry["corner"]))
    data, clock = response.lane_responses(p, entry["gain"])
    wire = response.clock_crossings(clock.pad_step[0, 0])
    table = (vlane.line_table(p, entry["line_ui"]) if entry["line_ui"] is not None
             else (p["clock"]["rise_ps"], p["clock"]["fall_ps"]))
    ui_codes = training.ui_codes(table)
    offsets = entry["offsets"]

    # centre the others without the unreachable slicer, which would close the model's window
    flagged = sorted(set(entry["flags"].get("unreachable", [])))
    reachable = [0.0 if s in flagged else offsets[s] for s in range(6)]
    want = model_centre(p, data, wire, reachable, table)
    result.update(ui_codes=ui_codes, centre=want["thresholds"], centre_step=want["delay_step"])
    print(f"{name}: model centre {want['thresholds']} step {want['delay_step']}, "
          f"ui_codes {ui_codes}", flush=True)

    lane = vlane.VirtualLane(p, seed=entry["seed"], offsets_mv=offsets, gain_scale=entry["gain"],
                             clock_table=table, divider_state=entry["divider_state"],
                             first_bank=entry["first_bank"], responses=(data, clock),
                             skew_ps=entry["skew_ps"])
    loop = BenchLoop(lane, rtl.Logic(entry.get("library")))
    loop.reset(power_on=True)
    events = {}

    # interrupt training with a reset
    if entry["reset_at"] is not None:
        loop.write(UI_CODES, ui_codes)
        loop.write(CONTROL, START)
        loop.run(entry["reset_at"])
        busy = loop.logic.status() & 0x1
        if entry["reset_kind"] == "soft":
            loop.write(CONTROL, SOFT_RESET)
            loop.run(WALK_CYCLES)
        else:
            loop.reset()
        events["reset"] = len(loop.rows)
        codes, step = loop.logic.thresholds(), loop.logic.delay_step()
        checks.add(f"{entry['reset_kind']} reset mid-training", busy and codes ==
                   RESET_THRESHOLDS and (step == 0 or entry["reset_kind"] != "soft"),
                   f"busy {busy} at cycle {entry['reset_at']}, codes after reset {codes}, "
                   f"delay step {step}")

    # write the case's own configuration, then train
    for register, value in entry["configuration"].items():
        loop.write(CONFIGURATION[register], value)
    status, start = train(checks, loop, ui_codes)
    events["done"] = len(loop.rows)
    print(f"{name}: training ended after {len(loop.rows) - start} cycles", flush=True)
    check_flags(checks, "trained", status, entry["flags"])
    checks.add("bank order", bool(status & 0x8) == (entry["first_bank"] == "o"),
               f"status bank_order {int(bool(status & 0x8))}, lane first bank "
               f"{entry['first_bank']}")
    check_codes(checks, "trained", loop, p, wire, table, 0.0, want, flagged)
    if entry["line_ui"] is None:
        step = loop.logic.delay_step()
        checks.add(f"trained step in codes {CENTRED_STEPS[0]} to {CENTRED_STEPS[-1]}",
                   step in CENTRED_STEPS, f"step {step}")
    timeout = loop.read(TIMEOUT)
    for s in flagged:
        code = loop.logic.thresholds()[s]
        checks.add(f"{SLICERS[s]} held at an end code", code in (0, 127), f"code {code}")

        # time out no sooner than the limit after the slicer's own search began; the start
        # is known to one point only (the first point sits at the reset code, unseen)
        rows = loop.table(start)
        moves = np.flatnonzero(rows[1:, s] != rows[:-1, s]) + 1
        out = np.flatnonzero(rows[:, 7] >> (11 + s) & 1)
        point = int(moves[1] - moves[0]) if len(moves) > 1 else 0
        began = int(moves[0] - point) if len(moves) > 1 else None
        ended = int(out[0]) if len(out) else None
        checks.add(f"{SLICERS[s]} timed out after the limit", began is not None and ended is
                   not None and ended - began >= timeout - point and
                   np.all(rows[ended:, s] == code),
                   f"search from cycle {began} (points of {point} cycles), timed_out at "
                   f"{ended}, limit {timeout} cycles")
    step, vernier = loop.logic.delay_step(), loop.logic.vernier_code()
    result["trained_phase_ps"] = training.phase_ps(p, wire, table, 0.0, step, vernier)
    result["vernier_step_ps"] = float(np.mean(np.diff(p["vernier"]["rise_ps"])))
    result["placement"] = loop.read(PLACEMENT)
    print(f"{name}: trained at rotator step {step}, vernier {vernier}, mean sampling instant "
          f"{result['trained_phase_ps']:.1f} ps; placement register 0x{result['placement']:03x}",
          flush=True)
    loop.run(QUIET_CYCLES)
    error_free(checks, "trained", loop, entry["error_free_cycles"], flagged)
    if entry["reset_after_training"]:
        retrain_after_reset(checks, loop, p, wire, table, want, entry["configuration"],
                            dict(entry["configuration"], ui_codes=ui_codes), flagged)

    # mission mode
    mission = entry["mission"]
    events_label = ""
    if mission is not None and mission["kind"] in ("supply_to_end", "offset"):
        events_label = short_mission(entry, checks, loop, p, (data, wire, table), reachable,
                                     events)
    elif mission is not None:
        settle = loop.read(SETTLE)
        dwell = loop.read(DWELL)
        period = loop.read(BURST) & 0xFFFF
        pinned = {s: loop.logic.thresholds()[s] for s in flagged}
        if "margin" in mission:
            loop.write(BURST, period | mission["margin"] << 16)
        loop.write(CONTROL, MISSION_EN | CLEAR_COUNTS)
        events["mission"] = len(loop.rows)
        start = len(loop.rows)
        loop.run(BURSTS_BEFORE * period)
        check_bursts(checks, "mission", loop, start, settle, dwell, flagged)
        check_wraps(checks, "mission", loop, start, flagged, pinned)
        check_flags(checks, "mission", loop.logic.status(), entry["flags"])
        resumed = manual_interlude(checks, loop, period) if mission.get("manual") else None

        # disturb, then give the loop its bursts
        supply_mv = 0.0
        if mission["kind"] == "supply":
            supply_mv = mission["supply_mv"]
            lane.supply_mv = supply_mv
            label = f"supply {supply_mv:+.0f} mV"
        elif mission["kind"] == "drift":
            lane.drift(mission["clock_ps"], mission["dac_scale"])
            label = f"drift {mission['clock_ps']:+.0f} ps, DAC x{mission['dac_scale']}"
        if mission["kind"] != "none":
            events["step"] = len(loop.rows)
            events_label = f"{label} in mission mode"
            moved = dict(p)
            moved["thdac"] = dict(p["thdac"], threshold_mv=lane.dac)
            table = lane.table
            want = model_centre(moved, data, wire, reachable, table, supply_mv)
            p = moved
            print(f"{name}: {label}, new centre {want['thresholds']} step "
                  f"{want['delay_step']}", flush=True)
            start = len(loop.rows)
            inside = None
            for burst in range(RECENTRE_BURSTS):
                loop.run(period)
                codes, step = loop.logic.thresholds(), loop.logic.delay_step()
                late = training.delay_error_ps(p, wire, table, supply_mv, step, want,
                                               loop.logic.vernier_code())
                near = all(abs(codes[s] - want["thresholds"][s]) <= THRESHOLD_TOLERANCE_CODES
                           for s in range(6) if s not in flagged) and abs(late) <= (
                               DELAY_TOLERANCE_UI * UI_PS)
                inside = (inside if inside is not None else burst + 1) if near else None
            checks.add(f"re-centred within {RECENTRE_BURSTS} burst periods", inside is not None,
                       f"inside the tolerances from burst period {inside} on")
            if resumed is not None:
                check_resumed(checks, loop, resumed, period)
            check_wraps(checks, "re-centring", loop, start, flagged, pinned)
            check_codes(checks, f"after {label}, {RECENTRE_BURSTS} burst periods", loop, p,
                        wire, table, supply_mv, want, flagged)
            result["recentred_after"] = inside

        # settled mission mode
        loop.write(CONTROL, MISSION_EN | CLEAR_COUNTS)
        start = len(loop.rows)
        error_free(checks, "mission", loop, ERROR_FREE_CYCLES, flagged, payload_only=True)
        loop.run(max(0, BURSTS_AFTER * period - (len(loop.rows) - start)))
        check_bursts(checks, "settled mission", loop, start, settle, dwell, flagged)
        check_wraps(checks, "settled mission", loop, start, flagged, pinned)
        check_flags(checks, "settled mission", loop.logic.status(), entry["flags"])
        check_codes(checks, "settled mission", loop, p, wire, table, supply_mv, want, flagged)

        # a flagged slicer corrupts its bank's payload, so only a clean lane counts
        if not flagged:
            prbs = loop.read(PRBS_ERRORS)
            checks.add("prbs_errors after clear", prbs == 0, f"{prbs} payload symbol errors")

    where = ", ".join(f"{a} to {b} at cycle {c}" + (" (reset)" if c - events.get("reset", -9) in
                                                     range(-RESET_CYCLES - 1, 2) else "")
                      for c, a, b in loop.jumps[:3])
    checks.add("delay never jumped", loop.delay_jumps == 0, f"{loop.delay_jumps} jumps {where}")
    result["cycles"] = len(loop.rows)
    if trace_path:
        rows = loop.table()
        os.makedirs(os.path.dirname(os.path.abspath(trace_path)), exist_ok=True)
        title = (f"benches/logic.py case {name} ({entry['corner']}, seed {entry['seed']}"
                 f"{', ' + events_label if events_label else ''}), RTL {entry.get('version', '?')}")
        np.savez_compressed(trace_path, codes=rows[:, :6].astype(np.int16),
                            step=rows[:, 6].astype(np.int16), status=rows[:, 7].astype(np.int64),
                            burst=rows[:, 8].astype(np.int8), errors=rows[:, 9:].astype(np.int16),
                            event_names=np.array(list(events)),
                            event_cycles=np.array(list(events.values()), np.int64),
                            title=np.array(title))
        print(f"{name}: trace of {len(rows)} cycles in {trace_path}", flush=True)


def reset_unknowns(out):
    if not os.path.exists(RESET_SCRIPT):
        raise SystemExit(f"logic: {os.path.relpath(RESET_SCRIPT, ROOT)} is missing, so "
                         "reset_unknowns cannot be measured")
    done = subprocess.run([sys.executable, RESET_SCRIPT, os.path.join(out, "logic_reset")],
                          cwd=ROOT, capture_output=True, text=True)
    found = [line.split("=", 1)[1].strip() for line in done.stdout.splitlines()
             if line.replace(" ", "").startswith("reset_unknowns=")]
    if done.returncode != 0 or len(found) != 1:
        raise SystemExit(f"logic: {os.path.relpath(RESET_SCRIPT, ROOT)} failed (exit "
                         f"{done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return int(found[0])


def rtl_version():
    files = rtl.sources()
    newest = max(os.path.getmtime(f) for f in files)
    library = rtl.build()
    key = os.path.basename(os.path.dirname(library))
    stamp = time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime(newest))
    return f"logic/ {len(files)} files, newest {stamp}, build {key}", library


def skew_pair(results):
    """The trained phase of the skewed case less the unskewed one's, same seed: the skew's
    size within one vernier step, the right way."""
    plain, skewed = SKEW_PAIR
    if skewed not in results:
        return
    r = results[skewed]
    if plain not in results:
        item = ("trained phase follows the skew", False, f"{plain} was not run beside it")
    elif "trained_phase_ps" not in r or "trained_phase_ps" not in results[plain]:
        item = ("trained phase follows the skew", False, "a case of the pair did not train")
    else:
        moved = (r["trained_phase_ps"] - results[plain]["trained_phase_ps"] + UI_PS / 2) % UI_PS \
            - UI_PS / 2
        tolerance = r["vernier_step_ps"]
        item = ("trained phase follows the skew", moved > 0 and abs(moved - SKEW_PS) <= tolerance,
                f"{moved:+.1f} ps against {SKEW_PS:+.0f} ps +- {tolerance:.1f} ps (one vernier "
                f"step), from {plain}")
    r["checks"].append(item)
    print(f"{skewed}: {'pass' if item[1] else 'MISS'} {item[0]}: {item[2]}", flush=True)


def case_table(results):
    lines = [f"{'case':<28} {'stage':<48} {'codes e0 e1 e2 o0 o1 o2 | step/vernier':<32} "
             f"{'model centre':<32} {'delay':>9}  result"]
    for r in results:
        failed = [item for item in r["checks"] if not item[1]]
        stages = r["stages"] or [{"stage": "-", "codes": [], "step": "-", "centre": [],
                                  "centre_step": "-", "delay_ps": float("nan")}]
        for k, st in enumerate(stages):
            codes = " ".join(f"{c:3d}" for c in st["codes"]) + f" | {st['step']}" + (
                f"/{st['vernier']}" if "vernier" in st else "")
            want = " ".join(f"{c:3d}" for c in st["centre"]) + f" | {st['centre_step']}"
            verdict = ("PASS" if not failed else "MISS") if k == 0 else ""
            lines.append(f"{r['name'] if k == 0 else '':<28} {st['stage']:<48} {codes:<32} "
                         f"{want:<32} {st['delay_ps']:+8.1f}ps  {verdict}")
        for what, _, detail in failed:
            lines.append(f"{'':<28}   MISS {what}: {detail}")
    lines.append(f"\ntolerances: thresholds {THRESHOLD_TOLERANCE_CODES} codes of the model's "
                 f"centre, delay {DELAY_TOLERANCE_UI} UI ({DELAY_TOLERANCE_UI * UI_PS:.0f} ps) of "
                 f"its centre modulo 1 UI, {ERROR_FREE_CYCLES} payload cycles error-free, "
                 f"{POST_BURST_CYCLES} cycles after every burst error-free, re-centring within "
                 f"{RECENTRE_BURSTS} burst periods")
    return lines


def _worker(job):
    entry, trace_path = job
    return run_case(entry, trace_path)


def main():
    parser = argparse.ArgumentParser(description="The logic trained on the virtual lane.")
    parser.add_argument("--trace", help="keep the tt case's trace in this .npz file")
    parser.add_argument("--cases", nargs="*", help="run only these cases (for debugging)")
    args = parser.parse_args()
    started = time.time()
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(out, exist_ok=True)

    # build once, so that every case runs the same library even if logic/ changes meanwhile
    try:
        version, library = rtl_version()
    except rtl.BuildError as e:
        raise SystemExit(f"logic: the RTL does not build:\n{e}")
    print(f"logic: RTL {version}", flush=True)
    unknowns = reset_unknowns(out)
    print(f"logic: benches/logic_reset.py counts {unknowns} unknown outputs after reset",
          flush=True)

    # run the cases, longest first
    chosen = [c for c in CASES if not args.cases or c["name"] in args.cases]
    order = sorted(chosen, key=lambda c: (c["mission"] is None, c["reset_at"] is None))
    jobs = [(dict(c, version=version, library=library),
             args.trace if args.trace and c["name"] == "tt" else None) for c in order]
    results = {}
    with multiprocessing.get_context("fork").Pool(WORKERS) as pool:
        for k, r in enumerate(pool.imap_unordered(_worker, jobs), 1):
            results[r["name"]] = r
            verdict = "PASS" if not [i for i in r["checks"] if not i[1]] else "MISS"
            print(f"logic: [{k}/{len(jobs)}] {r['name']} {verdict} in {r['seconds']:.0f} s",
                  flush=True)
    skew_pair(results)
    ordered = [results[c["name"]] for c in chosen]
    table = case_table(ordered)
    print("\n" + "\n".join(table))

    # figures
    failures = sum(1 for r in ordered for item in r["checks"] if not item[1])
    flagged = 0
    for r in ordered:
        if r["name"].startswith("unreachable"):
            needed = [i for i in r["checks"] if i[0].startswith(("trained ", "training "))
                      or i[0].endswith(("held at an end code", "timed out after the limit"))]
            flagged = int(bool(needed) and all(i[1] for i in needed))
    crashed = [r["name"] for r in ordered if r["error"]]
    summary = [f"logic: RTL {version}, {len(ordered)} cases in {time.time() - started:.0f} s "
               f"on {WORKERS} workers", f"failures = {failures}",
               f"reset_unknowns = {unknowns}", f"unreachable_flagged = {flagged}"]
    with open(os.path.join(out, "cases.txt"), "w") as f:
        f.write("\n".join(table + [""] + summary) + "\n")
        for r in ordered:
            f.write(f"\n{r['name']} ({r['seconds']:.0f} s, {r.get('cycles', '-')} cycles)\n")
            f.writelines(f"  {'pass' if ok else 'MISS'} {what}: {detail}\n"
                         for what, ok, detail in r["checks"])
    print("\n" + "\n".join(summary))
    if crashed:
        print(f"logic: cases crashed: {', '.join(crashed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
