#!/usr/bin/env python3
"""Figures of the dline bench"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import blocks  # noqa: E402


def figures(data, vdd, first=0, last=blocks.STEPS - 1):
    """Step, range, integral error and duty of the phase table in a dline bench run."""
    table = blocks.clock_table(data, vdd, blocks.CODE_SETTLE_PS, first, last)
    banks = (table["rise_ps"], table["fall_ps"])
    # fail on a phase that does not rise at every code, as the stepped path gives it
    blocks.check_phase_steps(table["rise_ps"], "stepped rising (bank E)")
    blocks.check_phase_steps(table["fall_ps"], "stepped bank O")
    return table, {
        "step_ps": float(max(np.diff(b).max() for b in banks)),
        "step_min_ps": float(min(np.diff(b).min() for b in banks)),
        "range_ps": float(min(b[-1] - b[0] for b in banks)),
        "inl_ps": max(blocks.integral_error(b) for b in banks),
        "duty_ps": float(np.max(np.abs(table["duty_ps"]))),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("dline: SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff runs this after the deck)",
              file=sys.stderr)
        sys.exit(1)
    try:
        data = blocks.read_raw(os.path.join(folder, "dline.raw"))[0]
        table, found = figures(data, float(vdd))
    except blocks.BlockError as error:
        print(f"dline: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    print("dline: phase pad to ck_e (bank E) / pad to ck_o (bank O), ps, 8 codes a row:")
    for row in range(0, blocks.STEPS, 8):
        print(f"  {row:2d}-{row + 7:2d} " + " ".join(
            f"{r:7.1f}/{f:<7.1f}" for r, f in zip(table["rise_ps"][row:row + 8],
                                                   table["fall_ps"][row:row + 8])))
    print("dline: bank O less bank E less half a period, ps: "
          + " ".join(f"{d:+.1f}" for d in table["duty_ps"]))
    for name, value in found.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
