#!/usr/bin/env python3
"""Figures of the dline_step bench"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import blocks  # noqa: E402

LEAD_S = 10e-9
STEP_S = 2e-9
STEPS = 128


def pulses(t, wave, vdd, start, stop):
    """High and low times and rising-edge periods of a clock between start and stop (s)."""
    rise = blocks.crossings(t, wave, 0.5 * vdd, True)
    fall = blocks.crossings(t, wave, 0.5 * vdd, False)
    rise = rise[(rise >= start) & (rise <= stop)]
    fall = fall[(fall >= start) & (fall <= stop)]
    edges = np.sort(np.concatenate((rise, fall)))
    return rise, np.diff(edges), np.diff(rise)


def figures(data, vdd):
    """Edges of ck_e and ck250 over the 128 steps: none extra, none missing, no runt."""
    t = blocks.vector(data, "time", "dline_step")
    gray = np.zeros(len(t), dtype=int)
    for i in range(6):
        gray |= (blocks.vector(data, f"v(c{i})", "dline_step") > 0.5 * vdd).astype(int) << i
    # read the count up to the middle of the last step, before the triangle turns up again
    counted = t < LEAD_S + (STEPS - 1.5) * STEP_S
    steps = np.array([blocks.gray_to_binary(int(g)) for g in gray[counted]])
    sequence = [int(steps[0])] + [int(steps[i]) for i in np.nonzero(np.diff(steps))[0] + 1]
    if sequence != list(range(64)) + list(range(62, -1, -1)):
        raise blocks.BlockError(f"dline_step: the pins count {sequence[:4]} .. {sequence[-4:]} "
                                f"({len(sequence)} codes), not 0 up to 63 and down to 0")
    start, stop = LEAD_S - 2e-9, min(t[-1], LEAD_S + STEPS * STEP_S + 2e-9)
    out = {}
    for name, period, least in (("ck_e", 1e-9, 300e-12), ("ck250", 4e-9, 1.5e-9)):
        rise, widths, periods = pulses(t, blocks.vector(data, f"v({name})", "dline_step"), vdd,
                                       start, stop)
        expected = int(round((rise[-1] - rise[0]) / period)) + 1 if len(rise) else 0
        if len(rise) < 0.9 * (stop - start) / period:
            raise blocks.BlockError(f"dline_step: {len(rise)} rising edges of {name}, about "
                                    f"{(stop - start) / period:.0f} wanted")
        out[name + "_edges"] = len(rise)
        out[name + "_extra"] = int(np.sum(periods < 0.5 * period))
        out[name + "_missing"] = int(np.sum(np.round(periods / period) - 1))
        out[name + "_runts"] = int(np.sum(widths < least))
        out[name + "_period_min_ps"] = 1e12 * periods.min()
        out[name + "_period_max_ps"] = 1e12 * periods.max()
        out[name + "_pulse_min_ps"] = 1e12 * widths.min()
        out[name + "_count_error"] = len(rise) - expected
    out["errors"] = sum(out[f"{n}_{k}"] for n in ("ck_e", "ck250")
                        for k in ("extra", "missing", "runts")) + abs(out["ck250_count_error"])
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("dline_step: SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff runs this after "
              "the deck)", file=sys.stderr)
        sys.exit(1)
    try:
        found = figures(blocks.read_raw(os.path.join(folder, "dline_step.raw"))[0], float(vdd))
    except blocks.BlockError as error:
        print(f"dline_step: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    if found["errors"]:
        print(f"dline_step: FAILED: {found['errors']} extra, missing or runt edges",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
