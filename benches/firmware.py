#!/usr/bin/env python3
"""The andeye firmware bench"""
import ctypes
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import centre, params as params_file, response, rtl, training, vlane  # noqa: E402
from model.response import UI_PS  # noqa: E402

SOURCES = [os.path.join(ROOT, "firmware", name) for name in ("andeye_fw.c", "andeye_fw.h")]
BUILD = os.path.join(ROOT, "build", "firmware")
LIBRARY = "libandeye_fw.so"
SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2")
STATUS = 0x04
BUSY = 1 << 0
CONTROL_START = 1 << 0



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
NO_ANSWER, STUCK = HEADER["ERR_NO_ANSWER"], HEADER["ERR_STUCK"]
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
        "poll_limit", "watch_cycles", "drift_errors")]


class Slice(ctypes.Structure):
    _fields_ = [("io", Io), ("config", Config), ("status", ctypes.c_uint32),
                ("thresholds", ctypes.c_uint32 * 6)] + [
        (name, ctypes.c_uint32) for name in (
            "delay", "unreachable", "timed_out", "clipped", "flagged", "baseline_errors",
            "window_errors", "polls", "trainings")]


class Firmware:
    """The firmware library driving one register target (read, write, wait)."""

    def __init__(self, library, target):
        self.lib = ctypes.CDLL(library)
        self.lib.andeye_defaults.argtypes = [ctypes.POINTER(Config)]
        for name in ("andeye_bring_up", "andeye_service"):
            getattr(self.lib, name).argtypes = [ctypes.POINTER(Slice)]
            getattr(self.lib, name).restype = ctypes.c_int
        self.target = target
        self.error = None
        self.status_reads = 0
        self.waited = 0
        self.callbacks = (READ(self._read), WRITE(self._write), WAIT(self._wait))
        self.slice = Slice()
        self.slice.io = Io(None, *self.callbacks)
        self.lib.andeye_defaults(ctypes.byref(self.slice.config))

    # callbacks hold any exception until the call returns, because ctypes would drop it
    def _read(self, context, address):
        try:
            self.status_reads += address == STATUS
            return self.target.read(address) & 0xFFFFFFFF
        except BaseException as e:
            self.error = self.error or e
            return 0

    def _write(self, context, address, value):
        try:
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
        self.waited = 0
        rc = getattr(self.lib, f"andeye_{name}")(ctypes.byref(self.slice))
        if self.error is not None:
            raise BenchError(f"{name}: the register target raised {self.error!r}")
        return rc

    def poll_bound(self):
        return RESET_POLLS + self.slice.config.poll_limit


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

    def check(self, what, ok, detail=""):
        self.checks.append((what, bool(ok)))
        log(f"{self.name}: {'pass' if ok else 'FAIL'} {what}{f' ({detail})' if detail else ''}")

    def failures(self):
        return sum(not ok for _, ok in self.checks)


def compare_codes(case, logic, model, skip=()):
    """Check the codes left in the logic against the model's centre."""
    codes = logic.thresholds()
    errors = [abs(codes[k] - model["thresholds"][k]) for k in range(6) if k not in skip]
    worst = max(errors)
    case.row["threshold_codes"] = worst
    case.check(f"thresholds within {THRESHOLD_CODES} codes of the model",
               worst <= THRESHOLD_CODES, f"{codes} against {model['thresholds']}")


def loop_firmware(corner, library, lane_options, logic_library):
    lane = corner.lane(**lane_options)
    logic = rtl.Logic(logic_library)
    loop = rtl.Loop(lane, logic)
    logic.reset()
    firmware = Firmware(library, loop)
    firmware.slice.config.ui_codes = corner.ui_codes
    return lane, logic, loop, firmware


def bring_up_case(corner, library, logic_library, logic_name):
    case = Case(f"bring_up_{corner.name}", logic_name)
    divider, bank = BRING_UP[corner.name]
    lane, logic, loop, firmware = loop_firmware(
        corner, library, {"divider_state": divider, "first_bank": bank}, logic_library)
    model = corner.centre()

    # bring the slice up and compare with the model
    rc = firmware.call("bring_up")
    s = firmware.slice
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, polls=firmware.status_reads,
                    cycles=loop.cycles)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {loop.cycles} cycles, {firmware.status_reads} "
        f"status polls, status 0x{s.status:08x}, codes {list(s.thresholds)} step {s.delay}")
    case.check("returns ok", rc == OK, RESULTS.get(rc, rc))
    case.check("no slicer flagged", s.flagged == 0, f"0x{s.flagged:02x}")
    case.check("polls within the bound", firmware.status_reads <= firmware.poll_bound())
    compare_codes(case, logic, model)
    step = logic.delay_step()
    error = instant_error_ui(corner, step, model, vernier=logic.vernier_code())
    case.row["instant_ui"] = error
    case.check(f"sampling instant within {INSTANT_UI} UI of the model's centre", error <= INSTANT_UI,
               f"step {step} (model step {model['delay_step']}), {error:.3f} UI")

    # run on in mission mode
    wrong, total = clean_run(loop, CLEAN_CYCLES)
    case.row["wrong_bits"] = wrong
    case.check(f"no wrong slicer bit in {CLEAN_CYCLES} cycles outside bursts", wrong == 0,
               f"{wrong} outside, {total} in all")
    return case


def beyond_reach_case(corner, library, logic_library, logic_name):
    case = Case(f"beyond_reach_{corner.name}", logic_name)
    offsets = [0.0] * 6
    offsets[BEYOND_REACH_SLICER] = BEYOND_REACH_MV
    lane, logic, loop, firmware = loop_firmware(corner, library, {"offsets_mv": offsets},
                                                logic_library)

    # the model's centre for the five other slicers
    model = corner.centre()
    flag = 1 << BEYOND_REACH_SLICER
    name = SLICERS[BEYOND_REACH_SLICER]

    rc = firmware.call("bring_up")
    s = firmware.slice
    seen = bool(s.timed_out & flag) and bool(s.flagged & flag)
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, polls=firmware.status_reads,
                    cycles=loop.cycles)
    log(f"{case.name}: {RESULTS.get(rc, rc)} after {loop.cycles} cycles, status 0x{s.status:08x}, "
        f"flagged 0x{s.flagged:02x}, timed out 0x{s.timed_out:02x}")
    case.check("returns flagged", rc == FLAGGED, RESULTS.get(rc, rc))
    case.check(f"time-out seen and {name} reported", seen)
    case.check(f"{name} alone flagged", s.flagged == flag, f"0x{s.flagged:02x}")
    case.check("polls within the bound", firmware.status_reads <= firmware.poll_bound())
    compare_codes(case, logic, model, skip=(BEYOND_REACH_SLICER,))
    stuck_code = logic.thresholds()[BEYOND_REACH_SLICER]
    case.check(f"{name} at an end code", stuck_code in (0, 127), f"code {stuck_code}")
    step = logic.delay_step()
    error = instant_error_ui(corner, step, model, vernier=logic.vernier_code())
    case.row["instant_ui"] = error
    case.check(f"sampling instant within {INSTANT_UI} UI of the model's centre", error <= INSTANT_UI,
               f"step {step} (model step {model['delay_step']}), {error:.3f} UI")

    # a service call must not retrain on the flagged slicer's own errors
    loop.run(SERVICE_GAP_CYCLES)
    rc = firmware.call("service")
    log(f"{case.name}: service {RESULTS.get(rc, rc)}, window errors {s.window_errors} against "
        f"{s.baseline_errors}")
    case.row["retrains"] = int(rc == RETRAINED)
    case.check("service leaves the slice alone", rc == OK, RESULTS.get(rc, rc))
    case.check(f"{name} still flagged and at its code", s.flagged == flag
               and logic.thresholds()[BEYOND_REACH_SLICER] == stuck_code)
    return case, int(seen)


def drift_case(corner, library, logic_library, logic_name):
    case = Case(f"drift_{corner.name}", logic_name)
    lane, logic, loop, firmware = loop_firmware(corner, library, {}, logic_library)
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

    # service every burst period
    retrains = 0
    for call in range(SERVICE_CALLS):
        loop.run(SERVICE_GAP_CYCLES)
        before = logic.status()
        rc = firmware.call("service")
        retrains += rc == RETRAINED
        log(f"{case.name}: service {call + 1}: status 0x{before:08x} before, "
            f"{RESULTS.get(rc, rc)}, window errors {s.window_errors}, step {logic.delay_step()}, "
            f"codes {logic.thresholds()}")
        case.check(f"service {call + 1} returns ok or retrained", rc in (OK, RETRAINED),
                   RESULTS.get(rc, rc))

        # stop at an error, which asks the caller for a new bring-up
        if rc < 0:
            break
    case.row.update(rc=RESULTS.get(rc, rc), flagged=s.flagged, retrains=retrains,
                    polls=firmware.status_reads, cycles=loop.cycles)

    # compare with the model's new centre
    compare_codes(case, logic, model)
    step = logic.delay_step()
    error = instant_error_ui(corner, step, model, supply_mv, logic.vernier_code())
    case.row["instant_ui"] = error
    case.check(f"sampling instant within {INSTANT_UI} UI of the new centre", error <= INSTANT_UI,
               f"step {step} (model step {model['delay_step']}), {error:.3f} UI")
    wrong, total = clean_run(loop, CLEAN_CYCLES)
    case.row["wrong_bits"] = wrong
    case.check(f"no wrong slicer bit in {CLEAN_CYCLES} cycles outside bursts", wrong == 0,
               f"{wrong} outside, {total} in all")
    return case


def fake_case(name, target, expected, library):
    case = Case(name, "fake")
    firmware = Firmware(library, target)
    rc = firmware.call("bring_up")
    bound = firmware.poll_bound()
    waited_bound = bound * firmware.slice.config.poll_cycles
    case.row.update(rc=RESULTS.get(rc, rc), flagged=firmware.slice.flagged,
                    polls=firmware.status_reads, cycles=firmware.waited)
    log(f"{name}: {RESULTS.get(rc, rc)} after {firmware.status_reads} status polls and "
        f"{firmware.waited} cycles of waiting")
    case.check(f"returns {RESULTS[expected]}", rc == expected, RESULTS.get(rc, rc))
    case.check(f"status polls within {bound}", firmware.status_reads <= bound,
               str(firmware.status_reads))
    case.check(f"cycles waited within {waited_bound}", firmware.waited <= waited_bound,
               str(firmware.waited))
    return case


# ---- report -----------------------------------------------------------------------------------

COLUMNS = [("case", "{}"), ("logic", "{}"), ("rc", "{}"), ("flagged", "0x{:02x}"),
           ("retrains", "{}"), ("polls", "{}"), ("cycles", "{}"), ("threshold_codes", "{}"),
           ("instant_ui", "{:.3f}"), ("wrong_bits", "{}"), ("failed", "{}"), ("seconds", "{:.0f}")]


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


def main():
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

    cases = []
    flagged = 0

    def run(make, *args):
        nonlocal flagged
        where = args[0] if isinstance(args[0], str) else args[0].name
        log(f"case {len(cases) + 1}: {make.__name__.replace('_case', '')} {where}")
        out = make(*args)
        case, seen = out if isinstance(out, tuple) else (out, None)
        flagged = seen if seen is not None else flagged
        case.seconds = time.time() - case.start
        cases.append(case)

    # faked logic first: seconds
    run(fake_case, "stuck", StuckLogic(), STUCK, library)
    run(fake_case, "silent_zero", SilentLogic(0), NO_ANSWER, library)
    run(fake_case, "silent_ones", SilentLogic(0xFFFFFFFF), NO_ANSWER, library)

    # Verilated logic on the virtual lane
    corners = {}
    try:
        for name in BRING_UP:
            corners[name] = Corner(name)
            log(f"corner {name}: ui_codes {corners[name].ui_codes}")
            run(bring_up_case, corners[name], library, logic_library, logic_name)
        run(beyond_reach_case, corners["tt"], library, logic_library, logic_name)
        run(drift_case, corners["tt"], library, logic_library, logic_name)
    except (BenchError, params_file.ParamsError) as e:
        print(f"firmware: {e}", file=sys.stderr)
        sys.exit(1)

    # report
    lines = table(cases)
    with open(os.path.join(rundir, "firmware_cases.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    log(f"{sum(len(c.checks) for c in cases)} checks in {len(cases)} cases, "
        f"{time.time() - start:.0f} s")
    print(f"failures = {sum(c.failures() for c in cases)}")
    print(f"unreachable_flagged = {flagged}")


if __name__ == "__main__":
    main()
