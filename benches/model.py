#!/usr/bin/env python3
"""The andeye model bench"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import blocks, params as params_file, stateye  # noqa: E402


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if v not in os.environ:
            fail(f"{v} is not set: run through signoff (signoff sim signoff/andeye.toml model)")
    rundir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    start = time.time()

    # Run the block runs at the corner
    print(f"model: block runs at {corner}")
    env = {k: os.environ[k] for k in os.environ if k.startswith("SIGNOFF_")}
    try:
        blocks.run(rundir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], env)
    except blocks.BlockError as e:
        fail(f"block runs failed: {e}")
    try:
        p = params_file.load(os.path.join(rundir, "params.json"))
    except params_file.ParamsError as e:
        fail(str(e))
    ran = time.time()

    # Build the statistical eye of the module and report every assumption
    result = stateye.evaluate(p, log=lambda line: print(f"model: {line}"))
    for line in stateye.report(result):
        print(f"model: {line}")
    print(f"model: block runs {ran - start:.0f} s, statistical eye {time.time() - ran:.0f} s")

    # Print the figures of the worst slicer
    worst = result["worst"]
    codes = result["wires"][worst["wire"]]["codes"]
    print(f"opening_ui = {result['opening_ui']:.4f}")
    print(f"opening_independent_ui = {result['opening_independent_ui']:.4f}")
    print(f"opening_dtau_1ui_ui = {result['opening_dtau_1ui_ui']:.4f}")
    print(f"dtau_ps = {codes['dtau_ps']:.1f}")
    print(f"sigma_early_ps = {worst['sigma_early_ps']:.2f}")
    print(f"sigma_late_ps = {worst['sigma_late_ps']:.2f}")
    print(f"delay_step = {codes['delay_step']}")

    # Print the clock path's figures from the block runs
    clock = p["clock"]
    print(f"phase_ps = {codes['phase_ps']:.1f}")
    print(f"jitter_delay_ps = {codes['jitter_delay_ps']:.1f}")
    print(f"jitter_excess_ps = {max(clock['jitter_delay_ps']) - p['ctle']['delay_ps']:.1f}")
    print(f"phase_inl_ps = {clock['phase_inl_ps']:.2f}")
    print(f"duty_ps = {clock['duty_err_ps']:.2f}")
    print(f"ps_per_mv = {clock['ps_per_mv']:.3f}")


if __name__ == "__main__":
    main()
