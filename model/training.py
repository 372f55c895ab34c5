"""Training on the virtual lane"""

import numpy as np

from model import params as params_file, rtl, timing, vlane
from model.response import UI_PS

CONTROL, STATUS, UI_CODES = 0x00, 0x04, 0x4C
START = 1 << 0
BUSY, DONE, LOCKED, FAILED = 1 << 0, 1 << 1, 1 << 2, 1 << 4
TRAIN_CYCLES_MAX = 150_000
SEED = 7


def ui_codes(table):
    """One UI in delay steps from a clock-path table (rise, fall)."""
    rise = np.asarray(table[0])
    return int(round((len(rise) - 1) * UI_PS / (rise[-1] - rise[0])))


def phase_ps(p, wire, table, supply_mv, step, vernier=None):
    """Mean sampling instant of both banks at a step count and vernier code (ps); the
    vernier at the code of the clock-path table when None."""
    mean = timing.mean_instants(p, wire, table, supply_mv)[step]
    if vernier is not None:
        mean += float(np.mean(params_file.vernier_offsets(p, vernier)))
    return float(mean)


def delay_error_ps(p, wire, table, supply_mv, step, want, vernier=None):
    """A step's mean sampling instant, with the vernier's offset at its code, less the model's
    centre phase, modulo one UI."""
    mean = phase_ps(p, wire, table, supply_mv, step, vernier)
    return float((mean - want["centre_phase_ps"] + UI_PS / 2) % UI_PS - UI_PS / 2)


def flags(status):
    return {"unreachable": (status >> 5) & 0x3F, "timed_out": (status >> 11) & 0x3F,
            "clipped": (status >> 17) & 0x3F}


def train(params, seed=SEED, cycles_max=TRAIN_CYCLES_MAX, log=print, **lane_options):
    """Reset the Verilated logic, give it the UI in codes from the corner's clock-path table,
    start training on a virtual lane of the corner and run until done or the cycle limit."""
    lane = vlane.VirtualLane(params, seed=seed, **lane_options)
    logic = rtl.Logic()
    loop = rtl.Loop(lane, logic, trace=False)
    logic.reset()
    ui = ui_codes(lane.table)
    loop.write(UI_CODES, ui)
    loop.write(CONTROL, START)
    log(f"training: ui_codes {ui}, started; at most {cycles_max} ck250 cycles")
    cycles = loop.run(cycles_max, until=lambda s: bool(s & DONE) and not s & BUSY)
    status = logic.status()
    out = {"thresholds": logic.thresholds(), "delay_step": logic.delay_step(),
           "delay_gray": logic.delay_gray(), "vernier": logic.vernier_code(),
           "vernier_gray": logic.vernier_gray(), "status": status, "cycles": cycles, "ui_codes": ui,
           "done": bool(status & DONE), "locked": bool(status & LOCKED),
           "failed": bool(status & FAILED), "delay_jumps": loop.delay_jumps, **flags(status)}
    log(f"training: {'done' if out['done'] else 'NOT done'} after {cycles} cycles, status "
        f"0x{status:08x}; thresholds {out['thresholds']}, delay step {out['delay_step']}, "
        f"vernier {out['vernier']}")
    return out
