#!/usr/bin/env python3
"""Figures of the dline bench"""
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import blocks  # noqa: E402


def figures(table):
    """Step, range, integral error and duty of a stepped phase table of every code."""
    banks = (table["rise_ps"], table["fall_ps"])
    if any(len(bank) != blocks.STEPS for bank in banks):
        raise blocks.BlockError(f"dline: {len(banks[0])} / {len(banks[1])} codes in the table, "
                                f"{blocks.STEPS} wanted")

    # fail on a phase that does not rise at every code, as the stepped path gives it
    blocks.check_phase_steps(table["rise_ps"], "stepped rising (bank E)")
    blocks.check_phase_steps(table["fall_ps"], "stepped bank O")
    return {
        "step_ps": float(max(np.diff(b).max() for b in banks)),
        "step_min_ps": float(min(np.diff(b).min() for b in banks)),
        "range_ps": float(min(b[-1] - b[0] for b in banks)),
        "inl_ps": max(blocks.integral_error(b) for b in banks),
        "duty_ps": float(np.max(np.abs(table["duty_ps"]))),
    }


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            print(f"dline: {key} is not set: run through signoff (signoff sim "
                  "signoff/andeye.toml dline)", file=sys.stderr)
            sys.exit(1)
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.monotonic()

    # Run or take the model's two clock-path runs, which step the dline deck's codes in halves
    names = list(blocks.CLOCK_SPANS)
    print(f"dline: the dline deck's codes as the block runs {' and '.join(names)} "
          f"({', '.join(f'{a} to {b}' for a, b in blocks.CLOCK_SPANS.values())})", flush=True)
    try:
        folder, seconds, taken = blocks.run_named(
            os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], names)
        runs = {name: blocks.read_raw(os.path.join(folder, name + ".raw"))[0] for name in names}
        table = blocks.clock_path(runs, vdd)
        found = figures(table)
    except blocks.BlockError as error:
        print(f"dline: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name in names:
        how = "taken from the store" if name in taken else f"run in {seconds[name]:.1f} s"
        print(f"dline: {name} {how}", flush=True)

    # Print the joined table and the figures
    repeat = ("no window held a second edge of a bank" if table["repeat_ps"] is None else
              f"in the {table['repeat_count']} windows that held a second edge of a bank, the "
              f"two agreed within {table['repeat_ps']:.2f} ps")
    print(f"dline: edges taken {blocks.CODE_SETTLE_PS:.0f} ps or more after a code moved; "
          f"{repeat}")
    print("dline: phase pad to ck_e (bank E) / pad to ck_o (bank O), ps, 8 codes a row:")
    for row in range(0, blocks.STEPS, 8):
        print(f"  {row:2d}-{row + 7:2d} " + " ".join(
            f"{r:7.1f}/{f:<7.1f}" for r, f in zip(table["rise_ps"][row:row + 8],
                                                   table["fall_ps"][row:row + 8])))
    print("dline: bank O less bank E less half a period, ps: "
          + " ".join(f"{d:+.1f}" for d in table["duty_ps"]))
    print(f"dline: done in {time.monotonic() - started:.0f} s wall")
    for name, value in found.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
