#!/usr/bin/env python3
"""Training trace plot"""

import argparse
import os
import sys
import textwrap

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2")
BIN_CYCLES = 64
SIZE_LIMIT = 100_000


def main():
    parser = argparse.ArgumentParser(description="Draw a logic bench trace.")
    parser.add_argument("trace", nargs="?", default=os.path.join(ROOT, "build", "logic",
                                                                 "trace_tt.npz"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "training_trace.png"))
    args = parser.parse_args()
    if not os.path.exists(args.trace):
        sys.exit(f"plot_training: no trace at {args.trace} (run benches/logic.py --trace)")
    trace = np.load(args.trace)
    codes, step, errors = trace["codes"], trace["step"], trace["errors"]
    events = dict(zip(trace["event_names"].tolist(), trace["event_cycles"].tolist()))
    cycles = np.arange(len(step))
    print(f"plot_training: {len(step)} cycles from {args.trace}", flush=True)

    # bin the wrong bits
    bins = len(step) // BIN_CYCLES
    binned = errors[:bins * BIN_CYCLES].sum(axis=1).reshape(bins, BIN_CYCLES).sum(axis=1)
    centres = (np.arange(bins) + 0.5) * BIN_CYCLES

    # draw the three panels
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 6.0), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.6, 1.2]})
    for s in range(6):
        axes[0].plot(cycles / 1e3, codes[:, s], lw=0.7, label=SLICERS[s])
    axes[0].set_ylabel("threshold code")
    axes[0].set_ylim(-4, 131)
    axes[0].legend(ncol=6, fontsize=7, loc="upper right", framealpha=0.9)
    axes[1].plot(cycles / 1e3, step, lw=0.7, color="k")
    axes[1].set_ylabel("delay step")
    axes[1].set_ylim(-2, 65)
    axes[2].semilogy(centres / 1e3, np.maximum(binned, 0.5), lw=0.7, color="tab:red")
    axes[2].set_ylabel(f"wrong bits\nper {BIN_CYCLES} cycles")
    axes[2].set_xlabel("ck250 cycles (thousands)")
    labels = {"reset": "reset", "done": "trained", "mission": "mission_en", "step": "supply step"}
    for name, at in events.items():
        for axis in axes:
            axis.axvline(at / 1e3, color="0.5", lw=0.6, ls="--")
        axes[0].text(at / 1e3, 2, labels.get(name, name) + " ", fontsize=7, rotation=90,
                     ha="right", va="bottom", color="0.3")
    for axis in axes:
        axis.grid(alpha=0.3, lw=0.4)
    figure.suptitle("\n".join(textwrap.wrap(str(trace["title"]), 95)), fontsize=8)
    figure.tight_layout()

    # save small
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    figure.savefig(args.out, dpi=90)
    size = os.path.getsize(args.out)
    print(f"plot_training: {args.out}, {size / 1e3:.0f} kB", flush=True)
    if size >= SIZE_LIMIT:
        sys.exit(f"plot_training: {args.out} is {size} bytes, not under {SIZE_LIMIT}")


if __name__ == "__main__":
    main()
