"""Verilated logic in the loop"""

import ctypes
import fcntl
import glob
import hashlib
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = os.path.join(ROOT, "logic")
SHIM = os.path.join(ROOT, "model", "rtl_shim.cpp")
TOP = "andeye_logic"
STATUS = 0x04
READ_CYCLES = 3
# The testbench's own view of status and the error counts, read from the model without a bus
# cycle, so that watching the logic never moves it.
PUBLIC = """`verilator_config
public_flat_rd -module "andeye_logic" -var "status"
public_flat_rd -module "andeye_logic" -var "errors"
"""
BIT_WEIGHTS = 1 << np.arange(24, dtype=np.int64)


class BuildError(RuntimeError):
    pass


def gray_to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def sources():
    files = sorted(glob.glob(os.path.join(SOURCES, "*.sv")))
    if not files:
        raise BuildError(f"no SystemVerilog sources in {SOURCES}")
    return files


def _run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise BuildError(f"{' '.join(command[:2])} failed:\n"
                         f"{done.stdout[-3000:]}{done.stderr[-3000:]}")


def build(out_root=None):
    """The shared library of the present sources, built once for each set of sources (keyed by
    their hash, so a patched copy never loads a stale library)."""
    files = sources()
    digest = hashlib.sha256(PUBLIC.encode())
    for path in files + [SHIM]:
        with open(path, "rb") as f:
            digest.update(os.path.basename(path).encode() + b"\0" + f.read())
    key = digest.hexdigest()[:16]
    out_root = out_root or os.path.join(ROOT, "build", "rtl")
    folder = os.path.join(out_root, key)
    library = os.path.join(folder, f"lib{TOP}.so")
    if os.path.exists(library):
        return library
    os.makedirs(out_root, exist_ok=True)

    # build under a lock: benches side by side share the folder
    with open(os.path.join(out_root, ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(library):
            return library
        for tool in ("verilator", "g++"):
            if shutil.which(tool) is None:
                raise BuildError(f"{tool} is not installed")
        work = folder + ".tmp"
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        with open(os.path.join(work, "public.vlt"), "w") as f:
            f.write(PUBLIC)
        print(f"rtl: verilating {len(files)} files into {folder}", flush=True)
        _run(["verilator", "--cc", "public.vlt", *files, "--top-module", TOP, "--build",
              "-Wno-fatal", "-O3", "-CFLAGS", "-fPIC -O2", "--Mdir", "obj"], work)
        include = subprocess.run(["verilator", "--getenv", "VERILATOR_ROOT"], capture_output=True,
                                 text=True, check=True).stdout.strip() + "/include"
        _run(["g++", "-shared", "-fPIC", "-O2", "-std=c++17", "-I", "obj", "-I", include,
              "-I", include + "/vltstd", SHIM, f"obj/V{TOP}__ALL.a", "obj/libverilated.a",
              "-pthread", "-o", f"lib{TOP}.so"], work)
        os.replace(work, folder)
    return library


class Logic:
    """The Verilated logic: one call a ck250 cycle."""

    def __init__(self, library=None):
        self.lib = ctypes.CDLL(library or build())
        self.lib.al_new.restype = ctypes.c_void_p
        self.lib.al_free.argtypes = [ctypes.c_void_p]
        self.lib.al_inputs.argtypes = [ctypes.c_void_p, ctypes.c_uint32, ctypes.c_int,
                                       ctypes.c_int, ctypes.c_int, ctypes.c_uint32,
                                       ctypes.c_uint32]
        self.lib.al_tick.argtypes = [ctypes.c_void_p]
        self.lib.al_outputs.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint32)]
        self.lib.al_peek.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint32)]
        self.handle = self.lib.al_new()
        self.out = (ctypes.c_uint32 * 8)()
        self.inside = (ctypes.c_uint32 * 4)()
        self.q = 0
        self.rst_n = 0
        self.por_n = 0
        self.cycles = 0
        self._settle_inputs()
        self.lib.al_peek(self.handle, self.inside)

    def __del__(self):
        if getattr(self, "handle", None):
            self.lib.al_free(self.handle)
            self.handle = None

    def _settle_inputs(self, write=None, addr=STATUS):
        if write is None:
            self.lib.al_inputs(self.handle, self.q, self.rst_n, self.por_n, 0, addr, 0)
        else:
            self.lib.al_inputs(self.handle, self.q, self.rst_n, self.por_n, 1, write[0],
                               write[1] & 0xFFFFFFFF)
        self.lib.al_outputs(self.handle, self.out)

    def step(self, bits=None, write=None, addr=STATUS):
        """One clock cycle with the slicer bits `bits` (24 values or an int), an optional
        register write (addr, value) and the read address `addr` otherwise."""
        if bits is not None:
            self.q = int(bits) if isinstance(bits, (int, np.integer)) else int(
                np.dot(np.asarray(bits, np.int64), BIT_WEIGHTS))
        self._settle_inputs(write, addr)
        self.lib.al_tick(self.handle)
        self.cycles += 1
        self.lib.al_outputs(self.handle, self.out)
        self.lib.al_peek(self.handle, self.inside)

    def reset(self, cycles=2, power_on=True):
        """Hold rst_n low for some cycles, with the power-on reset por_n as well by default."""
        self.rst_n = 0
        if power_on:
            self.por_n = 0
        for _ in range(cycles):
            self.step()
        self.rst_n = 1
        self.por_n = 1
        self._settle_inputs()

    def write(self, addr, value):
        self.step(write=(addr, value))

    def read(self, addr):
        """A bus read: bus_addr held over READ_CYCLES rising edges, the data taken after the last
        one (the address is registered, then the data)."""
        for _ in range(READ_CYCLES):
            self.step(addr=addr)
        return self.read_data()

    def read_data(self):
        return int(self.out[6])

    def status(self):
        """The status word inside the logic, without a bus cycle."""
        return int(self.inside[0])

    def error_counts(self):
        """The six per-slicer error counts inside the logic, without a bus cycle."""
        packed = int(self.inside[1]) | int(self.inside[2]) << 32 | int(self.inside[3]) << 64
        return [(packed >> (12 * s)) & 0xFFF for s in range(6)]

    def thresholds(self):
        packed = int(self.out[0]) | (int(self.out[1]) << 32)
        return [(packed >> (7 * s)) & 0x7F for s in range(6)]

    def delay_gray(self):
        return int(self.out[2])

    def delay_step(self):
        return gray_to_binary(int(self.out[2]))

    def vernier_gray(self):
        return int(self.out[7])

    def vernier_code(self):
        return gray_to_binary(int(self.out[7]))

    def word(self):
        return int(self.out[3])

    def word_valid(self):
        return bool(self.out[4])

    def burst(self):
        return bool(self.out[5])


class Loop:
    """The logic closed around a virtual lane: the lane's bits of a cycle clock the logic, and
    the codes that the logic drives take effect in the lane from the next cycle."""

    def __init__(self, lane, logic, trace=True):
        self.lane = lane
        self.logic = logic
        self.keep_trace = trace
        self.trace = []
        self.codes = None
        self.step = None
        self.vernier = None
        self.powered = False
        self.delay_jumps = 0
        self.bit_errors = 0
        self.cycles = 0
        self._apply()

    def _apply(self):
        codes = self.logic.thresholds()
        step = self.logic.delay_step()
        vernier = self.logic.vernier_code()
        if codes != self.codes or step != self.step or vernier != self.vernier:
            # the pins' flops hold no known value before the power-on reset
            if self.powered and (abs(step - self.step) > 1 or abs(vernier - self.vernier) > 1):
                self.delay_jumps += 1
            self.lane.set_codes(codes, step, vernier)
            self.codes, self.step, self.vernier = codes, step, vernier
        self.powered = bool(self.logic.por_n)

    def tick(self, write=None, addr=STATUS):
        """One ck250 cycle of lane and logic; returns the number of wrong slicer bits."""
        bits = self.lane.cycle()
        wrong = int(np.count_nonzero(bits != self.lane.expected_bits()))
        self.bit_errors += wrong
        self.logic.step(bits, write, addr)
        self._apply()
        if self.keep_trace:
            self.trace.append((self.cycles, *self.codes, self.step, self.logic.status(),
                               int(self.logic.burst()), wrong))
        self.cycles += 1
        return wrong

    def run(self, cycles, until=None):
        """Run up to `cycles` cycles, or until until(status) is true; returns cycles run."""
        for n in range(cycles):
            self.tick()
            if until is not None and until(self.logic.status()):
                return n + 1
        return cycles

    def write(self, addr, value):
        self.tick(write=(addr, value))

    def read(self, addr):
        """A bus read over READ_CYCLES cycles of lane and logic."""
        for _ in range(READ_CYCLES):
            self.tick(addr=addr)
        return self.logic.read_data()


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else None))
