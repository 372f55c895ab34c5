"""Virtual lane"""

import math
import os
import sys
import tomllib

import numpy as np

from model import params as params_file, response, timing
from model.distribution import SLICER_NOISE_MV, window
from model.jitter import CLOCK_WHITE_PS, COMMON_BANDWIDTH_HZ, COMMON_PS, DATA_WHITE_PS
from model.response import LEAD_PS, SWING_MV, UI_PS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimulus  # noqa: E402

WIRES = ("a", "v", "b")
LEVEL_MV = SWING_MV * np.array([-1.0, -1.0 / 3, 1.0 / 3, 1.0])
PAIRS_A_CYCLE = 4                   # clock periods (two symbols each) in one ck250 cycle
FIRST_PAIR = 16                     # 32 symbols of data before the first cycle's samples
SETTLED_MARGIN_PS = 2000.0
CHUNK_PAIRS = 32                    # clock periods of stimulus made at a time
FINE = 10                           # step responses looked up at 0.1 ps
RESET_CODE = 64

# one clock period: boundary, rising edge, boundary, falling edge (48/52)
EVENT_OFFSETS_PS = (0.0, UI_PS / 2, UI_PS, 1.5 * UI_PS - timing.BENCH_DUTY_PS)


def load_offsets(path, case):
    """Six raw slicer offsets (mV, e0 e1 e2 o0 o1 o2) of a named case in a TOML file: a table
    with a value per slicer, or a list of six, under the case's name."""
    with open(path, "rb") as f:
        cases = tomllib.load(f)
    if case not in cases:
        raise ValueError(f"{path}: no case '{case}' (cases: {', '.join(cases)})")
    entry = cases[case]
    if isinstance(entry, dict):
        names = ("e0", "e1", "e2", "o0", "o1", "o2")
        if all(n in entry for n in names):
            entry = [entry[n] for n in names]
        else:
            lists = [v for v in entry.values() if isinstance(v, list)]
            if len(lists) != 1:
                raise ValueError(f"{path}: case '{case}' holds no six offsets")
            entry = lists[0]
    values = np.array(entry, float)
    if values.shape != (6,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: case '{case}' must give six finite offsets")
    return values


def line_table(params, range_ui):
    """The clock table stretched about step 0 to a line of range_ui over its 63 steps."""
    out = []
    for key in ("rise_ps", "fall_ps"):
        table = params["clock"][key]
        out.append(table[0] + (table - table[0]) * range_ui * UI_PS / (table[-1] - table[0]))
    return tuple(out)


def bridge(before_ps, after_ps):
    """Weights of the events before and after a time (ps from each) in the mean of the first
    order common jitter there, and its sigma given both events (ps)."""
    rate = 2 * math.pi * COMMON_BANDWIDTH_HZ * 1e-12
    r_a = np.exp(-rate * before_ps)
    r_b = np.exp(-rate * after_ps)
    r_ab = r_a * r_b
    w_a = (r_a - r_b * r_ab) / (1 - r_ab ** 2)
    w_b = (r_b - r_a * r_ab) / (1 - r_ab ** 2)
    return w_a, w_b, np.sqrt(np.maximum(1 - (w_a * r_a + w_b * r_b), 0.0)) * COMMON_PS


class VirtualLane:
    """Decisions of the six slicers, one ck250 cycle (eight symbols) at a time, from the
    model's step responses of the lane's channel: the victim and two PRBS7 aggressors with
    the bench's jitter processes, voltage noise, each slicer's own offset and memory, each
    DAC's settling after a code write, the clock path's table at the delay step and the
    vernier's delay at its code (against the code the table was measured at). The victim wire
    can arrive skew_ps later than the clock's route gives. The common jitter reaches a sampling
    edge with the clock path's jitter-transfer delay, not with its phase delay: the edge of a
    step count carries the common jitter sent (phase - jitter delay) after its own launch (none
    for a line's table handed in)."""

    def __init__(self, params, seed=1, offsets_mv=None, gain_scale=1.0, clock_table=None,
                 supply_mv=0.0, divider_state=0, first_bank="e", jitter=True, noise=True,
                 slicer_noise_mv=SLICER_NOISE_MV, responses=None, cases=stimulus.CASES,
                 skew_ps=0.0):
        if divider_state not in range(4):
            raise ValueError("divider_state must be 0 .. 3")
        if first_bank not in ("e", "o"):
            raise ValueError("first_bank must be 'e' or 'o'")
        self.params = params
        self.table = clock_table if clock_table is not None else (params["clock"]["rise_ps"],
                                                                  params["clock"]["fall_ps"])
        self.jitter_offsets = np.array([timing.jitter_offsets(params, k, clock_table)
                                        for k in range(len(self.table[0]))])
        self.offsets = np.zeros(6) if offsets_mv is None else np.asarray(offsets_mv, float)
        if self.offsets.shape != (6,):
            raise ValueError("offsets_mv must hold six values, e0 e1 e2 o0 o1 o2")
        self.supply_mv = supply_mv
        self.skew_ps = float(skew_ps)
        self.vernier_offsets = [params_file.vernier_offsets(params, code)
                                for code in params["vernier"]["codes"]]
        self.jitter = jitter
        self.noise = noise
        self.ctle_noise_mv = params["ctle"]["noise_mv_rms"]
        self.slicer_noise_mv = slicer_noise_mv
        self.memory_mv = params["slicer"]["memory_mv"]
        self.tau_ps = params["thdac"]["tau_ns"] * 1e3
        self.dac = params["thdac"]["threshold_mv"]

        # channel: step responses at the slicer input, cut where they have settled
        # (responses handed in must have been made with the same gain scale)
        data, clock = responses or response.lane_responses(params, gain_scale)
        v = data.names.index("v")
        order = [data.names.index(w) for w in WIRES]
        span = data.span(data.slicer_step[v])
        coarse = data.slicer_step[v, order, :span]
        fine_grid = np.arange((span - 1) * FINE + 1) / FINE
        self.fine_steps = np.concatenate([np.interp(fine_grid, np.arange(span), row)
                                          for row in coarse])
        self.fine_length = len(fine_grid)
        self.wire_base = (np.arange(3) * self.fine_length)[None, :, None]
        self.final = data.slicer_step[v, order, -1].copy()
        self.reach_ps = span - LEAD_PS
        self.wire_ps = response.clock_crossings(clock.pad_step[0, 0])
        self.eye_start_ps = float(window(data.slicer_pulse[v, v])[0])

        # patterns: PRBS7 from the named start states, one period of levels each
        start = stimulus.load_cases(cases)["prbs"]
        self.patterns = np.array([stimulus.gray_levels(stimulus.prbs7(
            start[stimulus.WIRE_KEY[w] + "_start"], 254)) for w in WIRES])

        # random streams: jitter and noise apart, so that one can be off without moving the other
        jitter_seed, noise_seed, bridge_seed = np.random.SeedSequence(seed).spawn(3)
        self.jitter_random = np.random.Generator(np.random.PCG64(jitter_seed))
        self.noise_random = np.random.Generator(np.random.PCG64(noise_seed))
        self.bridge_random = np.random.Generator(np.random.PCG64(bridge_seed))
        gaps = np.diff(EVENT_OFFSETS_PS + (2 * UI_PS,))
        decay = np.exp(-2 * math.pi * COMMON_BANDWIDTH_HZ * gaps * 1e-12)
        self.recursion = [(a, math.sqrt(1 - a * a) * COMMON_PS) for a in decay.tolist()]
        self.common = COMMON_PS * self.jitter_random.standard_normal() if jitter else 0.0

        # edges of the three wires (one at every boundary) and the clock's launches
        self.edge_times = np.zeros((3, 0))
        self.edge_steps = np.zeros((3, 0))
        self.settled = np.zeros(3)
        self.rise_white, self.fall_white = np.zeros(0), np.zeros(0)
        self.event_times, self.event_common = np.zeros(0), np.zeros(0)
        self.bridge_cache = {}
        self.clock_base = 0
        self.pairs = 0
        self.last_levels = np.full(3, -1)

        # slicer state: codes at reset, settled; no decision yet
        self.first_pair = FIRST_PAIR + divider_state
        self.first_bank = first_bank
        self.cycles = 0
        self.now_ps = 0.0
        self.delay_step = 0
        self.vernier = params["vernier"]["held_code"]
        self.codes = [RESET_CODE] * 6
        self.start_mv = np.array([self.dac[RESET_CODE]] * 6, float)
        self.target_mv = self.start_mv.copy()
        self.write_ps = 0.0
        self.previous = [False] * 6
        self.last_instants = None

    # ---- stimulus -----------------------------------------------------------------------

    def _generate(self, pairs):
        """Add clock periods: two boundaries on every wire and a rising and a falling clock
        edge each, the common jitter run through them in time order."""
        count = 4 * pairs
        if self.jitter:
            normal = self.jitter_random.standard_normal(count + 3 * 2 * pairs + 2 * pairs)
        else:
            normal = np.zeros(count + 8 * pairs)
        common = []
        value = self.common
        draws = normal[:count].tolist()
        for k in range(count):
            a, b = self.recursion[(k - 1) % 4]
            value = a * value + b * draws[k]
            common.append(value)
        self.common = value
        common = np.array(common)
        white = normal[count:count + 6 * pairs].reshape(3, 2 * pairs) * DATA_WHITE_PS
        clock_white = normal[count + 6 * pairs:].reshape(2, pairs) * CLOCK_WHITE_PS

        first = self.pairs
        base = (first + np.arange(pairs)) * 2 * UI_PS
        nominal = base[:, None] + np.array(EVENT_OFFSETS_PS)[None, :]
        jittered = nominal + common.reshape(pairs, 4)
        times = np.empty((3, 2 * pairs))
        times[:, 0::2] = jittered[:, 0][None, :] + white[:, 0::2]
        times[:, 1::2] = jittered[:, 2][None, :] + white[:, 1::2]
        times[1] += self.skew_ps
        symbols = 2 * first + np.arange(2 * pairs)
        levels = self.patterns[:, symbols % 127]
        previous = np.concatenate([self.last_levels[:, None], levels[:, :-1]], axis=1)
        before = np.where(previous < 0, 0.0, LEVEL_MV[np.maximum(previous, 0)])
        steps = LEVEL_MV[levels] - before
        self.last_levels = levels[:, -1].copy()
        self.edge_times = np.concatenate([self.edge_times, times], axis=1)
        self.edge_steps = np.concatenate([self.edge_steps, steps], axis=1)
        # keep the clock launches and the common jitter from three periods before the present
        # cycle on
        keep = max(0, self.first_pair + PAIRS_A_CYCLE * self.cycles - 3 - self.clock_base)
        self.rise_white = np.concatenate([self.rise_white[keep:], clock_white[0]])
        self.fall_white = np.concatenate([self.fall_white[keep:], clock_white[1]])
        self.event_times = np.concatenate([self.event_times[4 * keep:], nominal.ravel()])
        self.event_common = np.concatenate([self.event_common[4 * keep:], common])
        self.clock_base += keep
        self.pairs += pairs

    def common_at(self, times):
        """The common jitter at given times (ps) between its generated events: the process is
        first order, so each value is drawn from its distribution given the two events around
        it (the value itself at an event)."""
        times = np.asarray(times, float)
        known = self.event_times
        if len(known) == 0 or times.min() < known[0] or times.max() > known[-1]:
            raise ValueError(f"common jitter wanted at {times.min():.0f} to {times.max():.0f} ps, "
                             f"generated for {known[0] if len(known) else 0:.0f} to "
                             f"{known[-1] if len(known) else 0:.0f} ps")
        after = np.clip(np.searchsorted(known, times), 1, len(known) - 1)
        w_a, w_b, sigma = bridge(times - known[after - 1], known[after] - times)
        draw = self.bridge_random.standard_normal(len(times)) if self.jitter else 0.0
        return (w_a * self.event_common[after - 1] + w_b * self.event_common[after]
                + sigma * draw)

    def _bridges(self, step):
        """For each bank at a step count: the events before and after the time whose common
        jitter its edge carries, counted from the first event of its launch's period, and the
        bridge's weights and sigma (fixed for a step, because the events repeat every period)."""
        if step not in self.bridge_cache:
            entries = []
            for launch, offset in zip((EVENT_OFFSETS_PS[1], EVENT_OFFSETS_PS[3]),
                                      self.jitter_offsets[step]):
                at = launch + offset
                period = math.floor(at / (2 * UI_PS))
                inside = at - period * 2 * UI_PS
                grid = EVENT_OFFSETS_PS + (2 * UI_PS,)
                i = max(k for k in range(4) if grid[k] <= inside)
                w_a, w_b, sigma = bridge(np.array(inside - grid[i]),
                                         np.array(grid[i + 1] - inside))
                entries.append((4 * period + i, float(w_a), float(w_b), float(sigma)))
            self.bridge_cache[step] = entries
        return self.bridge_cache[step]

    def _retire(self, earliest_ps):
        """Fold edges that have settled at every coming instant into a constant."""
        count = int(np.searchsorted(self.edge_times[1],
                                    earliest_ps - self.reach_ps - SETTLED_MARGIN_PS))
        if count:
            self.settled += self.edge_steps[:, :count].sum(axis=1) * self.final
            self.edge_times = self.edge_times[:, count:]
            self.edge_steps = self.edge_steps[:, count:]

    # ---- codes ---------------------------------------------------------------------------

    def thresholds_mv(self, at_ps):
        """Each DAC's output at the slicer input at a time, settling first order after the
        last write."""
        decay = np.exp(-np.maximum(np.asarray(at_ps)[..., None] - self.write_ps, 0) / self.tau_ps)
        return self.target_mv + (self.start_mv - self.target_mv) * decay

    def set_codes(self, thresholds, delay_step, vernier=None):
        """Write six threshold codes (e0 e1 e2 o0 o1 o2), the delay step count and the vernier
        code (left as it is when None); all take effect from the next cycle, the thresholds
        settling from their present values."""
        codes = [int(c) for c in thresholds]
        if len(codes) != 6 or min(codes) < 0 or max(codes) > 127:
            raise ValueError("six threshold codes 0 .. 127 wanted")
        if not 0 <= int(delay_step) <= 63:
            raise ValueError("delay step count 0 .. 63 wanted")
        if vernier is not None and int(vernier) not in range(len(self.vernier_offsets)):
            raise ValueError(f"vernier code 0 .. {len(self.vernier_offsets) - 1} wanted")
        self.start_mv = self.thresholds_mv(self.now_ps)
        self.target_mv = self.dac[codes].astype(float)
        self.write_ps = self.now_ps
        self.codes = codes
        self.delay_step = int(delay_step)
        if vernier is not None:
            self.vernier = int(vernier)

    def shift_offset(self, slicer, offset_mv):
        """Move one slicer's offset (0 .. 5 for e0 .. o2) by offset_mv from the next cycle on."""
        self.offsets = self.offsets.copy()
        self.offsets[int(slicer)] += float(offset_mv)

    def drift(self, clock_ps=0.0, dac_scale=1.0):
        """A slow drift (temperature) from now on: every clock-path delay later by clock_ps and
        every DAC output scaled by dac_scale about 0 mV, settling included."""
        self.table = tuple(np.asarray(path, float) + clock_ps for path in self.table)
        self.dac = self.dac * dac_scale
        self.start_mv = self.start_mv * dac_scale
        self.target_mv = self.target_mv * dac_scale

    # ---- one ck250 cycle -----------------------------------------------------------------

    def _instants(self):
        """The cycle's eight sampling instants in time order and their banks."""
        first = self.first_pair + PAIRS_A_CYCLE * self.cycles
        # two periods past the cycle hold the latest common jitter an edge can carry
        need = first + PAIRS_A_CYCLE + 3
        if need > self.pairs:
            self._generate(need - self.pairs + CHUNK_PAIRS)
        rise, fall = self.table
        common = (self.params["slicer"]["aperture_ps"]
                  + timing.supply_shift(self.params, self.supply_mv))
        draw = self.bridge_random.standard_normal(8) if self.jitter else np.zeros(8)
        at = []
        for bank, (k, launch, white, path) in enumerate((
                (first, EVENT_OFFSETS_PS[1], self.rise_white, rise),
                (first - (self.first_bank == "o"), EVENT_OFFSETS_PS[3], self.fall_white, fall))):
            event, w_a, w_b, sigma = self._bridges(self.delay_step)[bank]
            index = k - self.clock_base
            a = 4 * index + event + 4 * np.arange(4)
            jitter = (w_a * self.event_common[a] + w_b * self.event_common[a + 1]
                      + sigma * draw[4 * bank:4 * bank + 4] + white[index:index + 4])
            at.append((k + np.arange(4)) * 2 * UI_PS + launch + jitter + path[self.delay_step]
                      + self.vernier_offsets[self.vernier][bank])
        return (at[0] + self.wire_ps[0] + common, at[1] + self.wire_ps[1] + common)

    def cycle(self):
        """The 24 demultiplexed bits of one ck250 cycle: q_e0_0..3, q_e1_*, q_e2_*, q_o0_*,
        q_o1_*, q_o2_*, q0 the earliest sample of each slicer."""
        at_e, at_o = self._instants()
        instants = np.concatenate([at_e, at_o])
        latest = instants.max() + LEAD_PS + UI_PS
        while self.edge_times.shape[1] == 0 or self.edge_times[1, -1] < latest:
            self._generate(CHUNK_PAIRS)
        if self.cycles % 16 == 0:
            self._retire(instants.min())
        active = int(np.searchsorted(self.edge_times[1], latest))

        # slicer input: every active edge's step response at every instant
        delay = instants[:, None, None] - self.edge_times[None, :, :active] + LEAD_PS
        index = np.rint(np.clip(delay, 0.0, self.reach_ps + LEAD_PS - 1) * FINE).astype(int)
        value = np.take(self.fine_steps, index + self.wire_base)
        volts = (value * self.edge_steps[None, :, :active]).sum(axis=(1, 2)) + self.settled.sum()

        # decisions of the three slicers of each sample's bank
        trips = self.thresholds_mv(instants) + self.offsets[None, :]
        if self.noise:
            draw = self.noise_random.standard_normal((8, 4))
            volts = volts + self.ctle_noise_mv * draw[:, 0]
            noise = self.slicer_noise_mv * draw[:, 1:]
        else:
            noise = np.zeros((8, 3))
        volts, trips, noise = volts.tolist(), trips.tolist(), noise.tolist()
        previous = self.previous
        half_memory = self.memory_mv / 2
        bits = [0] * 24
        for row in range(8):
            bank, i = divmod(row, 4)
            for level in range(3):
                s = 3 * bank + level

                # a slicer leans towards repeating its last decision by half its memory
                lean = half_memory if previous[s] else -half_memory
                decision = volts[row] + noise[row][level] > trips[row][s] - lean
                previous[s] = decision
                bits[12 * bank + 4 * level + i] = int(decision)
        self.last_instants = (at_e, at_o)
        self.now_ps = float(instants.max())
        self.cycles += 1
        return np.array(bits, np.uint8)

    # ---- checking ------------------------------------------------------------------------

    def sent_levels(self):
        """Levels sent on the victim for the last cycle's samples, as {'e': [4], 'o': [4]}: the
        symbol whose eye (the statistical eye's window of one UI) holds each instant."""
        out = {}
        for bank, at in zip("eo", self.last_instants):
            symbols = np.floor((at - self.skew_ps - self.eye_start_ps) / UI_PS).astype(int)
            out[bank] = [int(self.patterns[1, n % 127]) for n in symbols]
        return out

    def expected_bits(self):
        """The 24 bits that the last cycle's samples should give: slicer k decides level > k."""
        levels = self.sent_levels()
        return np.array([int(levels[bank][i] > level) for bank in "eo" for level in range(3)
                         for i in range(4)], np.uint8)
