#!/usr/bin/env python3
"""The andeye firmware bench"""
import argparse
import ctypes
import os
import re
import shutil
import subprocess
import sys
import time
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import centre, params as params_file, response, rtl, training, vlane  # noqa: E402
from model.response import UI_PS  # noqa: E402

SOURCES = [os.path.join(ROOT, "firmware", name) for name in ("andeye_fw.c", "andeye_fw.h")]
BUILD = os.path.join(ROOT, "build", "firmware")
LIBRARY = "libandeye_fw.so"
SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2")

# registers and bits
CONTROL, STATUS, DWELL, TIMEOUT, BURST = 0x00, 0x04, 0x24, 0x28, 0x2C
UI_CODES, SETTLE = 0x4C, 0x50
CONTROL_START, MISSION_EN, SOFT_RESET, MANUAL = 1 << 0, 1 << 1, 1 << 2, 1 << 3
BUSY, TRAINED, LOCKED = 1 << 0, 1 << 1, 1 << 2
PHASE_SHIFT = 24
PHASE_SCAN, PHASE_DONE = 1, 6
READ_MASKS = {DWELL: 0xFFC, TIMEOUT: 0xFFFF, BURST: 0xFFFFFF, UI_CODES: 0x7F, SETTLE: 0xFF}

# the configuration registers' reset values in logic/regs.sv, as rst_n once left them
OLD_RESET = {DWELL: 64, TIMEOUT: 8192, SETTLE: 24, BURST: 2048 | 3 << 16, UI_CODES: 32}


def header_constants():
    """The numbers that firmware/andeye_fw.h defines, by name without the prefix."""
    with open(SOURCES[1]) as f:
        found = re.findall(r"^#define ANDEYE_(\w+) \(?(-?\d+)\)?$", f.read(), re.M)
    return {name: int(value) for name, value in found}


# return codes and the reset poll count of the header
HEADER = header_constants()
RESULTS = {value: name.removeprefix("ERR_").lower() for name, value in HEADER.items()
           if name in ("OK", "FLAGGED", "RETRAINED") or name.startswith("ERR_")}
OK, FLAGGED, RETRAINED = HEADER["OK"], HEADER["FLAGGED"], HEADER["RETRAINED"]
NO_ANSWER, STUCK, BURST_REFUSED = (HEADER["ERR_NO_ANSWER"], HEADER["ERR_STUCK"],
                                   HEADER["ERR_BURST"])
RESET_POLLS = HEADER["RESET_POLLS"]

# limits of the checks
THRESHOLD_CODES = 3                 # codes from the model's centre, each slicer
INSTANT_UI = 0.1                    # of the banks' mean sampling instant, modulo one UI
CLEAN_CYCLES = 4096                 # after bring-up: no wrong slicer bit outside bursts
SEED = 11

# cases at the corners: divider start state and first bank vary with the corner
BRING_UP = {"tt": (0, "e"), "ss": (2, "o"), "ff": (1, "e")}
BEYOND_REACH_SLICER = 3             # o0
BEYOND_REACH_MV = 400.0
SUPPLY_DRIFT_PS = 157.0             # clock path moved by the supply step, past the half-eye
SERVICE_CALLS = 4
SERVICE_GAP_CYCLES = 2048
RESET_CYCLES = 2                    # rst_n held low, the lane running
# A host's own configuration, off the reset values in every register but ui_codes (32 at every
# corner), so that a reset of the old kind shows. Its dwell and settle lengthen a training 9 %.
HOST_CONFIG = {"dwell": 72, "settle": 26, "timeout": 12288, "burst_period": 4096,
               "probe_margin": 4}
MANUAL_CYCLES = 64                  # in manual mode, and after it before the supply step
MANUAL_SUPPLY_MV = -70.0

# dwell cases
LONG_DWELL = 1024
LONG_DWELL_PERIOD = 8192            # the shortest power of two that the rule accepts
LONGEST_DWELL = 4092
LONGEST_DWELL_PERIOD = 20480
OLD_POLL_BUDGET = 1024 * 256        # cycles that the firmware polled before it scaled its limit
# Cycles that a training at dwell 4092 took on the tt lane (seed 11), measured by the optional
# case dwell_4092_training on the logic sources of build key 1c5831300c4633f8.
LONGEST_DWELL_TRAINING = 513_426
REGISTER_FILE_CASES = ("stuck", "silent_zero", "silent_ones", "dwell_4092")


def log(msg):
    print(f"firmware: {msg}", flush=True)


class BenchError(RuntimeError):
    pass


# ---- the library ------------------------------------------------------------------------------

def build(folder=BUILD):
    """gcc the firmware into a shared library, again whenever a source is newer."""
    library = os.path.join(folder, LIBRARY)
    for path in SOURCES:
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing")
    newest = max(os.path.getmtime(path) for path in SOURCES + [os.path.abspath(__file__)])
    if os.path.exists(library) and os.path.getmtime(library) >= newest:
        return library
    if shutil.which("gcc") is None:
        raise BenchError("gcc is not installed")
    os.makedirs(folder, exist_ok=True)
    work = f"{library}.{os.getpid()}"
    command = ["gcc", "-std=c11", "-O2", "-fPIC", "-shared", "-Wall", "-Wextra", "-Werror",
               "-o", work, SOURCES[0]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"gcc failed:\n{done.stdout}{done.stderr}")
    os.replace(work, library)
    log(f"built {os.path.relpath(library, ROOT)}")
    return library


READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Io(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


class Config(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in (
        "dwell", "timeout", "settle", "burst_period", "probe_margin", "ui_codes", "poll_cycles",
        "watch_cycles", "drift_errors")]


class Slice(ctypes.Structure):
    _fields_ = [("io", Io), ("config", Config), ("status", ctypes.c_uint32),
                ("thresholds", ctypes.c_uint32 * 6)] + [
        (name, ctypes.c_uint32) for name in (
            "delay", "vernier", "unreachable", "timed_out", "clipped", "flagged", "baseline_errors",
            "window_errors", "polls", "trainings")]


class Firmware:
    """The firmware library driving one register target (read, write, wait)."""

    def __init__(self, library, target):
        self.lib = ctypes.CDLL(library)
        self.lib.andeye_defaults.argtypes = [ctypes.POINTER(Config)]
        for name in ("andeye_bring_up", "andeye_service"):
            getattr(self.lib, name).argtypes = [ctypes.POINTER(Slice)]
            getattr(self.lib, name).restype = ctypes.c_int
        for name in ("andeye_burst_cycles", "andeye_training_polls"):
            getattr(self.lib, name).argtypes = [ctypes.POINTER(Config)]
            getattr(self.lib, name).restype = ctypes.c_uint32
        self.target = target
        self.error = None
        self.status_reads = 0
        self.reads = 0
        self.writes = []
        self.waited = 0
        self.callbacks = (READ(self._read), WRITE(self._write), WAIT(self._wait))
        self.slice = Slice()
        self.slice.io = Io(None, *self.callbacks)
        self.lib.andeye_defaults(ctypes.byref(self.slice.config))

    # callbacks hold any exception until the call returns, because ctypes would drop it
    def _read(self, context, address):
        try:
            self.reads += 1
            self.status_reads += address == STATUS
            return self.target.read(address) & 0xFFFFFFFF
        except BaseException as e:
            self.error = self.error or e
            return 0

    def _write(self, context, address, value):
        try:
            self.writes.append((address, value))
            self.target.write(address, value)
        except BaseException as e:
            self.error = self.error or e

    def _wait(self, context, cycles):
        try:
            self.waited += cycles
            self.target.run(cycles)
        except BaseException as e:
            self.error = self.error or e

    def call(self, name):
        self.status_reads = 0
        self.reads = 0
        self.writes = []
        self.waited = 0
        rc = getattr(self.lib, f"andeye_{name}")(ctypes.byref(self.slice))
        if self.error is not None:
            raise BenchError(f"{name}: the register target raised {self.error!r}")
        return rc

    def burst_cycles(self):
        return self.lib.andeye_burst_cycles(ctypes.byref(self.slice.config))

    def poll_bound(self):
        """Status polls allowed to one bring-up: the soft reset's and the training's, which
        scale with the configuration."""
        return RESET_POLLS + self.lib.andeye_training_polls(ctypes.byref(self.slice.config))

    def configuration(self):
        """The five configuration registers as the firmware writes them."""
        c = self.slice.config
        return {DWELL: c.dwell, TIMEOUT: c.timeout, SETTLE: c.settle,
                BURST: c.burst_period | c.probe_margin << 16, UI_CODES: c.ui_codes}


# ---- register targets that do not answer -------------------------------------------------------

class StuckLogic:
    """A register file whose sequencer goes busy on start and never finishes."""

    def __init__(self):
        self.registers = {}
        self.busy = False

    def read(self, address):
        if address == STATUS:
            return (BUSY | 1 << 24) if self.busy else 0
        return self.registers.get(address, 0)

    def write(self, address, value):
        self.registers[address] = value
        if address == 0 and value & CONTROL_START:
            self.busy = True

    def run(self, cycles):
        pass


class ReadyLogic:
    """A register file whose sequencer trains for a set number of cycles after start, then
    shows trained and locked in mission mode."""

    def __init__(self, training_cycles=0):
        self.registers = dict(OLD_RESET)
        self.training_cycles = training_cycles
        self.left = 0
        self.phase = 0
        self.trained = False
        self.cycles = 0

    def read(self, address):
        if address == STATUS:
            if self.left:
                return BUSY | PHASE_SCAN << PHASE_SHIFT
            return (TRAINED | LOCKED if self.trained else 0) | self.phase << PHASE_SHIFT
        if address == CONTROL:
            return self.registers.get(CONTROL, 0) & (MISSION_EN | MANUAL)
        return self.registers.get(address, 0) & READ_MASKS.get(address, 0xFFFFFFFF)

    def write(self, address, value):
        self.registers[address] = value
        if address == CONTROL and value & SOFT_RESET:
            self.left, self.phase, self.trained = 0, 0, False
        elif address == CONTROL and value & CONTROL_START:
            self.left, self.phase, self.trained = self.training_cycles, PHASE_SCAN, False
            self.run(0)

    def run(self, cycles):
        self.cycles += cycles
        if self.phase == PHASE_SCAN:
            self.left = max(0, self.left - cycles)
            if not self.left:
                self.phase, self.trained = PHASE_DONE, True

    def leave_manual(self):
        """Idle with trained and locked kept, as leaving manual mode once left the logic."""
        self.phase = 0

    def functional_reset(self):
        """An rst_n pulse of the old kind: sequencer and configuration back to reset."""
        self.registers = dict(OLD_RESET)
        self.left, self.phase, self.trained = 0, 0, False


class SilentLogic:
    """A bus with no logic behind it: every read returns the same word."""

    def __init__(self, word):
        self.word = word

    def read(self, address):
        return self.word

    def write(self, address, value):
        pass

    def run(self, cycles):
        pass


# ---- the model's centre -----------------------------------------------------------------------

class Corner:
    def __init__(self, name):
        self.name = name
        self.params = params_file.load(os.path.join(ROOT, "tests", "cases",
                                                    f"model_params_{name}.json"))
        self.responses = response.lane_responses(self.params)
        self.wire = response.clock_crossings(self.responses[1].pad_step[0, 0])
        self.table = (self.params["clock"]["rise_ps"], self.params["clock"]["fall_ps"])
        self.ui_codes = training.ui_codes(self.table)

    def centre(self, offsets_mv=None, supply_mv=0.0):
        return centre.choose(self.params, self.responses[0], "v", self.wire, offsets_mv,
                             self.table, supply_mv)

    def lane(self, **options):
        return vlane.VirtualLane(self.params, seed=SEED, responses=self.responses, **options)


def instant_error_ui(corner, step, model, supply_mv=0.0, vernier=None):
    """Distance of a step's mean instant, with the vernier's offset, from the model's centre
    phase, modulo one UI, in UI."""
    return abs(training.delay_error_ps(corner.params, corner.wire, corner.table, supply_mv, step,
                                       model, vernier)) / UI_PS


def clean_run(loop, cycles):
    """Wrong slicer bits in a run, outside the mission bursts and in all."""
    first = len(loop.trace)
    loop.run(cycles)
    rows = loop.trace[first:]
    return sum(r[-1] for r in rows if not r[-2]), sum(r[-1] for r in rows)


# ---- cases ------------------------------------------------------------------------------------

class Case:
    def __init__(self, name, logic):
        self.name = name
        self.checks = []
        self.row = {"case": name, "logic": logic}
        self.start = time.time()
        self.seconds = 0.0
        self.harness = None

    def check(self, what, ok, detail=""):
        self.checks.append((what, bool(ok)))
        log(f"{self.name}: {'pass' if ok else 'FAIL'} {what}{f' ({detail})' if detail else ''}")

    def failures(self):
        return sum(not ok for _, ok in self.checks)


class Harness:
    """A corner's lane, logic and firmware, kept for the cases that continue on them."""

    def __init__(self, corner, library, lane_options, logic_library):
        self.corner = corner
        self.lane = corner.lane(**lane_options)
        self.logic = rtl.Logic(logic_library)
        self.loop = rtl.Loop(self.lane, self.logic)
        self.logic.reset()
        self.firmware = Firmware(library, self.loop)
        self.firmware.slice.config.ui_codes = corner.ui_codes


def continued(previous):
    """The harness that an earlier case left; an error of this case when it left none."""
    if previous is None or previous.harness is None:
        name = previous.name if previous is not None else "an earlier case"
        raise BenchError(f"{name} left no slice to continue on")
    return previous.harness


def compare_codes(case, logic, model, skip=()):
    """Check the codes left in the logic against the model's centre."""
    codes = logic.thresholds()
    errors = [abs(codes[k] - model["thresholds"][k]) for k in range(6) if k not in skip]
    worst = max(errors)
    case.row["threshold_codes"] = worst
    case.check(f"thresholds within {THRESHOLD_CODES} codes of the model",
               worst <= THRESHOLD_CODES, f"{codes} against {model['thresholds']}")


def compare_polls(case, firmware):
    case.check("polls within the bound", firmware.status_reads <= firmware.poll_bound(),
               f"{firmware.status_reads} of {firmware.poll_bound()}")


def compare_instant(case, corner, logic, model, supply_mv=0.0, which="the model's centre"):
    step = logic.delay_step()
    error = instant_error_ui(corner, step, model, supply_mv, logic.vernier_code())
    case.row["instant_ui"] = error
    case.check(f"sampling instant within {INSTANT_UI} UI of {which}", error <= INSTANT_UI,
               f"step {step} (model step {model['delay_step']}), {error:.3f} UI")


def compare_clean(case, loop, firmware, bursts_wanted=0):
    """Check a run in mission mode for wrong bits outside bursts and for the bursts' length."""
    first = len(loop.trace)
    wrong, total = clean_run(loop, CLEAN_CYCLES)
    case.row["wrong_bits"] = wrong
    case.check(f"no wrong slicer bit in {CLEAN_CYCLES} cycles outside bursts", wrong == 0,
               f"{wrong} outside, {total} in all")
    lengths = burst_lengths(loop.trace[first:])
    estimate = firmware.burst_cycles()
    case.check(f"whole bursts no longer than the firmware's {estimate} cycles",
               lengths and max(lengths) <= estimate, f"{lengths or 'none'}")
    if bursts_wanted:
        bursts = len(burst_lengths(loop.trace[first:], whole=False))
        case.check(f"mission bursts in those cycles, at least {bursts_wanted}",
                   bursts >= bursts_wanted, f"{bursts} bursts")


def compare_configuration(case, firmware, target):
    """Check that the configuration registers hold what the firmware writes."""
    want = firmware.configuration()
    held = {address: target.read(address) for address in want}
    wrong = {f"0x{a:02x}": f"{held[a]} not {want[a]}" for a in want if held[a] != want[a]}
    case.check("configuration registers hold the firmware's configuration", not wrong,
               ", ".join(f"{a} {w}" for a, w in wrong.items()) or "all five")


def burst_lengths(rows, whole=True):
    """Lengths of the mission bursts in trace rows; whole drops bursts cut by either end."""
    flags = [row[-2] for row in rows]
    lengths, run = [], 0
    for k, flag in enumerate(flags):
        if flag:
            run += 1
        elif run:
            lengths.append((k - run, run))
            run = 0
    if run:
        lengths.append((len(flags) - run, run))
    if whole:
        lengths = [(start, n) for start, n in lengths if start > 0 and start + n < len(flags)]
    return [n for _, n in lengths]


def bring_up_case(case, corner, library, logic_library):
    divider, bank = BRING_UP[corner.name]
    run = Harness(corner, library, {"divider_state": divider, "first_bank": bank}, logic_library)
    logic, loop, firmware = run.logic, run.loop, run.firmware
    model = corner.centre()

    # bring the slice up and compare with the model
    rc = firmware.call("bring_up")
    s = firmware.slice
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, polls=firmware.status_reads,
                    bound=firmware.poll_bound(), cycles=loop.cycles)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {loop.cycles} cycles, {firmware.status_reads} "
        f"status polls, status 0x{s.status:08x}, codes {list(s.thresholds)} step {s.delay} "
        f"vernier {s.vernier}")
    case.check("returns ok", rc == OK, RESULTS.get(rc, rc))
    case.check("no slicer flagged", s.flagged == 0, f"0x{s.flagged:02x}")
    compare_polls(case, firmware)
    compare_codes(case, logic, model)
    compare_instant(case, corner, logic, model)

    # run on in mission mode
    compare_clean(case, loop, firmware)
    case.harness = run


def beyond_reach_case(case, corner, library, logic_library):
    offsets = [0.0] * 6
    offsets[BEYOND_REACH_SLICER] = BEYOND_REACH_MV
    run = Harness(corner, library, {"offsets_mv": offsets}, logic_library)
    logic, loop, firmware = run.logic, run.loop, run.firmware

    # the model's centre for the five other slicers
    model = corner.centre()
    flag = 1 << BEYOND_REACH_SLICER
    name = SLICERS[BEYOND_REACH_SLICER]

    rc = firmware.call("bring_up")
    s = firmware.slice
    seen = bool(s.timed_out & flag) and bool(s.flagged & flag)
    case.seen = int(seen)
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, polls=firmware.status_reads,
                    bound=firmware.poll_bound(), cycles=loop.cycles)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {loop.cycles} cycles, status 0x{s.status:08x}, "
        f"flagged 0x{s.flagged:02x}, timed out 0x{s.timed_out:02x}")
    case.check("returns flagged", rc == FLAGGED, RESULTS.get(rc, rc))
    case.check(f"time-out seen and {name} reported", seen)
    case.check(f"{name} alone flagged", s.flagged == flag, f"0x{s.flagged:02x}")
    compare_polls(case, firmware)
    compare_codes(case, logic, model, skip=(BEYOND_REACH_SLICER,))
    stuck_code = logic.thresholds()[BEYOND_REACH_SLICER]
    case.check(f"{name} at an end code", stuck_code in (0, 127), f"code {stuck_code}")
    compare_instant(case, corner, logic, model)

    # a service call must not retrain on the flagged slicer's own errors
    loop.run(SERVICE_GAP_CYCLES)
    rc = firmware.call("service")
    log(f"{case.name}: service {RESULTS.get(rc, rc)}, window errors {s.window_errors} against "
        f"{s.baseline_errors}")
    case.row["retrains"] = int(rc == RETRAINED)
    case.check("service leaves the slice alone", rc == OK, RESULTS.get(rc, rc))
    case.check(f"{name} still flagged and at its code", s.flagged == flag
               and logic.thresholds()[BEYOND_REACH_SLICER] == stuck_code)


def service_calls(case, run, running_wanted=False):
    """Call service every SERVICE_GAP_CYCLES; returns the retrains and the last code."""
    logic, loop, firmware = run.logic, run.loop, run.firmware
    s = firmware.slice
    retrains, rc = 0, OK
    for call in range(SERVICE_CALLS):
        loop.run(SERVICE_GAP_CYCLES)
        before = logic.status()
        rc = firmware.call("service")
        retrains += rc == RETRAINED
        after, control = logic.status(), loop.read(CONTROL)
        log(f"{case.name}: service {call + 1}: status 0x{before:08x} before, "
            f"{RESULTS.get(rc, rc)}, window errors {s.window_errors}, status 0x{after:08x} and "
            f"control 0x{control:x} after, step {logic.delay_step()}, codes {logic.thresholds()}")
        case.check(f"service {call + 1} returns ok or retrained", rc in (OK, RETRAINED),
                   RESULTS.get(rc, rc))

        # ok is only right with the sequencer out of idle, trained, locked and enabled
        if running_wanted and rc == OK:
            running = (after >> PHASE_SHIFT & 0xF) != 0 and after & (TRAINED | LOCKED) == (
                TRAINED | LOCKED) and control & (MISSION_EN | MANUAL) == MISSION_EN
            case.check(f"service {call + 1} returns ok only with mission mode running", running,
                       f"phase {after >> PHASE_SHIFT & 0xF}, control 0x{control:x}")

        # stop at an error, which asks the caller for a new bring-up
        if rc < 0:
            break
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, retrains=retrains,
                    polls=firmware.status_reads, bound=firmware.poll_bound())
    return retrains, rc


def drift_case(case, corner, library, logic_library):
    run = Harness(corner, library, {}, logic_library)
    logic, lane, loop, firmware = run.logic, run.lane, run.loop, run.firmware
    rc = firmware.call("bring_up")
    s = firmware.slice
    log(f"{case.name}: bring-up {RESULTS.get(rc, rc)} after {loop.cycles} cycles, step {s.delay}")
    case.check("bring-up returns ok", rc == OK, RESULTS.get(rc, rc))

    # step the supply by what moves the path SUPPLY_DRIFT_PS, and show that the trained delay
    # no longer fits
    supply_mv = -round(SUPPLY_DRIFT_PS / corner.params["clock"]["ps_per_mv"])
    lane.supply_mv = supply_mv
    model = corner.centre(supply_mv=supply_mv)
    before = instant_error_ui(corner, logic.delay_step(), model, supply_mv, logic.vernier_code())
    case.check(f"supply step of {supply_mv:.0f} mV moves the instant past {INSTANT_UI} UI",
               before > INSTANT_UI, f"{before:.3f} UI")

    # service every burst period, then compare with the model's new centre outside a burst
    service_calls(case, run)
    loop.run(SERVICE_GAP_CYCLES, until=lambda status: not logic.burst())
    compare_codes(case, logic, model)
    compare_instant(case, corner, logic, model, supply_mv, "the new centre")
    compare_clean(case, loop, firmware)
    case.row["cycles"] = loop.cycles
    case.harness = run


def rst_pulse_case(case, previous):
    run = continued(previous)
    corner, logic, loop, firmware = run.corner, run.logic, run.loop, run.firmware
    first = loop.cycles
    model = corner.centre()
    for name, value in HOST_CONFIG.items():
        setattr(firmware.slice.config, name, value)

    # pulse the functional reset with the lane running
    logic.rst_n = 0
    loop.run(RESET_CYCLES)
    logic.rst_n = 1

    # load the configuration that a reset of the old kind left
    for address, value in OLD_RESET.items():
        loop.write(address, value)
    want = firmware.configuration()
    wrong = [f"0x{a:02x}" for a in want if loop.read(a) != want[a]]
    log(f"{case.name}: status 0x{logic.status():08x} after rst_n, registers {', '.join(wrong)} "
        f"at the old reset values")
    case.check("the old reset values differ from the configuration", wrong,
               f"{len(wrong)} of {len(want)} registers")

    # service retrains on the reset sequencer
    rc = firmware.call("service")
    s = firmware.slice
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, retrains=int(rc == RETRAINED),
                    polls=firmware.status_reads, bound=firmware.poll_bound())
    log(f"{case.name}: service {RESULTS.get(rc, rc)} after {firmware.waited} cycles of waiting, "
        f"status 0x{s.status:08x}, codes {list(s.thresholds)} step {s.delay}")
    case.check("service returns retrained", rc == RETRAINED, RESULTS.get(rc, rc))
    compare_polls(case, firmware)
    compare_configuration(case, firmware, loop)
    compare_codes(case, logic, model)
    compare_instant(case, corner, logic, model)
    compare_clean(case, loop, firmware)
    case.row["cycles"] = loop.cycles - first


def manual_mission_case(case, previous):
    run = continued(previous)
    corner, logic, lane, loop = run.corner, run.logic, run.lane, run.loop
    first = loop.cycles

    # enter manual mode, then leave it for mission mode
    loop.write(CONTROL, MANUAL)
    loop.run(MANUAL_CYCLES)
    loop.write(CONTROL, MISSION_EN)
    loop.run(MANUAL_CYCLES)
    status = logic.status()
    log(f"{case.name}: after manual mode, status 0x{status:08x} (phase "
        f"{status >> PHASE_SHIFT & 0xF}, trained {status >> 1 & 1}, locked {status >> 2 & 1})")

    # step the supply, then service every burst period
    lane.supply_mv = MANUAL_SUPPLY_MV
    model = corner.centre(supply_mv=MANUAL_SUPPLY_MV)
    moved = instant_error_ui(corner, logic.delay_step(), model, MANUAL_SUPPLY_MV,
                             logic.vernier_code())
    log(f"{case.name}: supply step of {MANUAL_SUPPLY_MV:.0f} mV, the trained step is {moved:.3f} "
        f"UI from the new centre")
    service_calls(case, run, running_wanted=True)

    # compare the working codes with the model's new centre, outside a burst
    loop.run(SERVICE_GAP_CYCLES, until=lambda status: not logic.burst())
    compare_codes(case, logic, model)
    compare_instant(case, corner, logic, model, MANUAL_SUPPLY_MV, "the new centre")
    compare_clean(case, loop, run.firmware, bursts_wanted=CLEAN_CYCLES // SERVICE_GAP_CYCLES - 1)
    case.row["cycles"] = loop.cycles - first


def refused(case, firmware, label):
    """Check that both entry points refuse the configuration without touching the bus."""
    for name in ("bring_up", "service"):
        rc = firmware.call(name)
        case.check(f"{name} refuses {label} with burst", rc == BURST_REFUSED,
                   RESULTS.get(rc, rc))
        case.check(f"{name} makes no bus access", not firmware.writes and not firmware.reads,
                   f"{len(firmware.writes)} writes, {firmware.reads} reads")


def accepted(case, firmware, target, label):
    rc = firmware.call("bring_up")
    case.row.update(rc=RESULTS.get(rc, rc), polls=firmware.status_reads,
                    bound=firmware.poll_bound(), cycles=firmware.waited)
    case.check(f"bring-up accepts {label} and returns ok", rc == OK, RESULTS.get(rc, rc))
    compare_polls(case, firmware)
    compare_configuration(case, firmware, target)


def dwell_1024_case(case, previous, library):
    run = continued(previous)
    loop, firmware = run.loop, run.firmware
    first = loop.cycles
    config = firmware.slice.config
    kept = firmware.configuration()

    # refuse the long dwell at the default period
    config.dwell = LONG_DWELL
    estimate = firmware.burst_cycles()
    log(f"{case.name}: the firmware's longest burst at dwell {LONG_DWELL} is {estimate} cycles")
    refused(case, firmware, f"dwell {LONG_DWELL} at period {config.burst_period}")
    case.check("the logic's configuration is left alone",
               all(loop.read(a) == v for a, v in kept.items()))

    # time the logic's own bursts at the long dwell
    loop.write(DWELL, LONG_DWELL)
    start = len(loop.trace)
    period = kept[BURST] & 0xFFFF
    loop.run(period + 2 * estimate)
    lengths = burst_lengths(loop.trace[start:])
    loop.write(DWELL, kept[DWELL])
    longest = max(lengths, default=0)
    log(f"{case.name}: the logic's bursts at dwell {LONG_DWELL}: {lengths} cycles")
    case.check("a whole burst timed", lengths, f"{len(lengths)} bursts")
    case.check(f"the logic's burst exceeds half of {period}", longest > period // 2,
               f"{longest} cycles")
    case.check("the firmware's estimate covers it", 0 < longest <= estimate,
               f"{longest} of {estimate} cycles")
    cycles = loop.cycles - first

    # accept it at a long enough period, on a register file
    config.burst_period = LONG_DWELL_PERIOD
    stand_in = Firmware(library, ReadyLogic())
    stand_in.slice.config = config
    accepted(case, stand_in, stand_in.target, f"dwell {LONG_DWELL} at period {LONG_DWELL_PERIOD}")
    case.check(f"the estimate fits half of {LONG_DWELL_PERIOD}",
               2 * stand_in.burst_cycles() <= LONG_DWELL_PERIOD, f"{stand_in.burst_cycles()}")
    case.row["cycles"] = cycles


def dwell_4092_case(case, library):
    firmware = Firmware(library, ReadyLogic(LONGEST_DWELL_TRAINING))
    config = firmware.slice.config
    config.dwell = LONGEST_DWELL

    # refuse it at the default period
    refused(case, firmware, f"dwell {LONGEST_DWELL} at period {config.burst_period}")

    # accept it with a training as long as the logic's, on a register file
    config.burst_period = LONGEST_DWELL_PERIOD
    bound = firmware.poll_bound()
    log(f"{case.name}: longest burst {firmware.burst_cycles()} cycles, poll bound {bound} "
        f"({bound * config.poll_cycles} cycles) against a training of {LONGEST_DWELL_TRAINING} "
        f"cycles and the old budget of {OLD_POLL_BUDGET}")
    case.check("the training measured on the logic outlasts the old poll budget",
               LONGEST_DWELL_TRAINING > OLD_POLL_BUDGET, f"{LONGEST_DWELL_TRAINING} cycles")
    accepted(case, firmware, firmware.target,
             f"dwell {LONGEST_DWELL} at period {LONGEST_DWELL_PERIOD}")
    case.check("the register file's training ran to its end",
               firmware.target.trained and firmware.waited >= LONGEST_DWELL_TRAINING,
               f"{firmware.waited} cycles waited")


def dwell_4092_training_case(case, corner, library, logic_library):
    run = Harness(corner, library, {}, logic_library)
    logic, loop, firmware = run.logic, run.loop, run.firmware
    config = firmware.slice.config
    config.dwell = LONGEST_DWELL
    config.burst_period = LONGEST_DWELL_PERIOD
    model = corner.centre()

    # bring the slice up at the longest dwell, then time the training alone
    rc = firmware.call("bring_up")
    rows = loop.trace
    busy = [k for k, row in enumerate(rows) if row[-3] & BUSY]
    training = busy[-1] - busy[0] + 1 if busy else 0
    s = firmware.slice
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, polls=firmware.status_reads,
                    bound=firmware.poll_bound(), cycles=loop.cycles)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {loop.cycles} cycles, training {training} "
        f"cycles, {firmware.status_reads} status polls of {firmware.poll_bound()}")
    case.check("returns ok", rc == OK, RESULTS.get(rc, rc))
    compare_polls(case, firmware)
    compare_codes(case, logic, model)
    compare_instant(case, corner, logic, model)


def fake_case(case, target, expected, library):
    firmware = Firmware(library, target)
    rc = firmware.call("bring_up")
    bound = firmware.poll_bound()
    waited_bound = bound * firmware.slice.config.poll_cycles
    case.row.update(rc=RESULTS.get(rc, rc), flagged=firmware.slice.flagged,
                    polls=firmware.status_reads, bound=bound, cycles=firmware.waited)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {firmware.status_reads} status polls and "
        f"{firmware.waited} cycles of waiting")
    case.check(f"returns {RESULTS[expected]}", rc == expected, RESULTS.get(rc, rc))
    case.check(f"status polls within {bound}", firmware.status_reads <= bound,
               str(firmware.status_reads))
    case.check(f"cycles waited within {waited_bound}", firmware.waited <= waited_bound,
               str(firmware.waited))


# ---- report -----------------------------------------------------------------------------------

COLUMNS = [("case", "{}"), ("logic", "{}"), ("rc", "{}"), ("flagged", "0x{:02x}"),
           ("retrains", "{}"), ("polls", "{}"), ("bound", "{}"), ("cycles", "{}"),
           ("threshold_codes", "{}"), ("instant_ui", "{:.3f}"), ("wrong_bits", "{}"),
           ("failed", "{}"), ("seconds", "{:.0f}")]


def table(cases):
    rows = [[name for name, _ in COLUMNS]]
    for case in cases:
        row = dict(case.row, failed=f"{case.failures()}/{len(case.checks)}",
                   seconds=case.seconds)
        rows.append([form.format(row[name]) if row.get(name) is not None else "-"
                     for name, form in COLUMNS])
    widths = [max(len(r[k]) for r in rows) for k in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]
    return lines[:1] + ["  ".join("-" * w for w in widths)] + lines[1:]


def plan(library, logic_library):
    """The cases in running order: name, the case it continues on, and how to run it."""
    corners = {}

    def corner(name):
        if name not in corners:
            corners[name] = Corner(name)
            log(f"corner {name}: ui_codes {corners[name].ui_codes}")
        return corners[name]

    entries = [
        ("stuck", None, lambda case, _: fake_case(case, StuckLogic(), STUCK, library)),
        ("silent_zero", None, lambda case, _: fake_case(case, SilentLogic(0), NO_ANSWER, library)),
        ("silent_ones", None, lambda case, _: fake_case(case, SilentLogic(0xFFFFFFFF), NO_ANSWER,
                                                        library)),
        ("dwell_4092", None, lambda case, _: dwell_4092_case(case, library))]
    for name in BRING_UP:
        entries.append((f"bring_up_{name}", None, lambda case, _, name=name: bring_up_case(
            case, corner(name), library, logic_library)))
    entries += [
        ("beyond_reach_tt", None, lambda case, _: beyond_reach_case(
            case, corner("tt"), library, logic_library)),
        ("drift_tt", None, lambda case, _: drift_case(case, corner("tt"), library,
                                                      logic_library)),
        ("rst_pulse_ss", "bring_up_ss", rst_pulse_case),
        ("rst_pulse_ff", "bring_up_ff", rst_pulse_case),
        (f"manual_mission_{MANUAL_SUPPLY_MV:.0f}mv_tt", "bring_up_tt", manual_mission_case),
        ("dwell_1024", "drift_tt", lambda case, previous: dwell_1024_case(case, previous,
                                                                          library))]
    optional = [("dwell_4092_training", None, lambda case, _: dwell_4092_training_case(
        case, corner("tt"), library, logic_library))]
    return entries, optional


def main():
    parser = argparse.ArgumentParser(description="The firmware on the logic and the virtual "
                                                 "lane.")
    parser.add_argument("--cases", nargs="*", help="run only these cases and the ones they "
                                                   "continue on")
    args = parser.parse_args()
    rundir = os.environ.get("SIGNOFF_DIR", BUILD)
    os.makedirs(rundir, exist_ok=True)
    start = time.time()
    try:
        library = build()
        logic_library = rtl.build()
    except (BenchError, rtl.BuildError) as e:
        print(f"firmware: {e}", file=sys.stderr)
        sys.exit(1)
    logic_name = os.path.basename(os.path.dirname(logic_library))
    log(f"firmware {os.path.relpath(library, ROOT)}, logic {os.path.relpath(logic_library, ROOT)}")

    # choose the cases, with the ones that they continue on
    entries, optional = plan(library, logic_library)
    known = {name: (after, make) for name, after, make in entries + optional}
    wanted = set(args.cases) if args.cases else {name for name, _, _ in entries}
    unknown = sorted(wanted - set(known))
    if unknown:
        print(f"firmware: no case named {', '.join(unknown)}", file=sys.stderr)
        sys.exit(1)
    for name in list(wanted):
        while known[name][0] is not None:
            name = known[name][0]
            wanted.add(name)
    chosen = [entry for entry in entries + optional if entry[0] in wanted]

    # run each case to its end; a crash is a failed check of that case alone
    cases, done, crashed = [], {}, []
    for k, (name, after, make) in enumerate(chosen, 1):
        log(f"case {k}/{len(chosen)}: {name}" + (f", continuing {after}" if after else ""))
        case = Case(name, "fake" if name in REGISTER_FILE_CASES else logic_name)
        try:
            make(case, done.get(after))
        except Exception as e:
            crashed.append(name)
            traceback.print_exc()
            case.check("case ran to its end", False, f"{type(e).__name__}: {e}")
        case.seconds = time.time() - case.start
        done[name] = case
        cases.append(case)
        log(f"{name}: {'MISS' if case.failures() else 'PASS'}, {case.failures()} of "
            f"{len(case.checks)} checks failed, {case.seconds:.0f} s")

    # report
    lines = table(cases)
    with open(os.path.join(rundir, "firmware_cases.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    log(f"{sum(len(c.checks) for c in cases)} checks in {len(cases)} cases, "
        f"{time.time() - start:.0f} s")
    print(f"failures = {sum(c.failures() for c in cases)}")
    if "beyond_reach_tt" in done:
        print(f"unreachable_flagged = {getattr(done['beyond_reach_tt'], 'seen', 0)}")
    if crashed:
        print(f"firmware: cases that crashed: {', '.join(crashed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
