"""Replay of the transistor lane's stimulus"""

import argparse
import math
import os
import sys

import numpy as np

from model import centre, channel, eye, params as params_file, response, timing
from model.response import DT_PS, LEAD_PS, POINTS, UI_PS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimulus  # noqa: E402

STARTUP_NS = 28.0
SYMBOLS = 128


def superpose(length, edges, steps):
    """A waveform on the 1 ps grid (V) from edges [(t_s, step V)] through step responses
    [steps, each per volt, its edge centred at LEAD_PS]; before its edge a response is zero,
    after its window it holds its final value."""
    wave = np.zeros(length)
    grid = np.arange(POINTS, dtype=float)
    for (time_s, delta), step in zip(edges, steps):
        centre_ps = time_s * 1e12
        first = int(math.floor(centre_ps)) - LEAD_PS
        index = np.arange(max(first, 0), min(first + POINTS, length))
        wave[index] += delta * np.interp(index - centre_ps + LEAD_PS, grid, step)
        if first + POINTS < length:
            wave[first + POINTS:] += delta * step[-1]
    return wave


def waveforms(src, data, clock, vcm):
    """The victim's pad node and slicer input and the clock's pad node, relative to vcm (V),
    and the time axis (s)."""
    t_end = src["t0"] + src["symbols"] * src["ui"]
    length = int(t_end * 1e12 / DT_PS) + 1
    t = np.arange(length) * DT_PS * 1e-12
    levels = np.array(src["level_volts"]) - vcm
    v = data.names.index("v")
    pad_edges, pad_steps, slicer_steps = [], [], []
    for wire in channel.LANE:
        w = data.names.index(wire)
        for time_s, before, after in src["wires"][wire]["edges"]:
            delta = levels[after] - (0.0 if before is None else levels[before])
            pad_edges.append((time_s, delta))
            pad_steps.append(data.pad_step[v, w])
            slicer_steps.append(data.slicer_step[v, w])
    pad = superpose(length, pad_edges, pad_steps)
    slicer = superpose(length, pad_edges, slicer_steps)
    # the clock starts at vcm, so its first edge is half a swing
    swing = levels[3] - levels[0]
    clock_edges = [(time_s, (1 if after else -1) * (swing / 2 if before is None else swing))
                   for time_s, before, after in src["clock"]["edges"]]
    clock_pad = superpose(length, clock_edges, [clock.pad_step[0, 0]] * len(clock_edges))
    return t, pad, slicer, clock_pad


def pad_jitter(src):
    """For a crossing of the replayed pad clock, the change of its displacement when the
    path delivers the pad's jitter from `offset` (s) after its own edge instead: the pad
    edges' displacements (common and white) read between edges by straight lines, as a
    narrowband path passes them. The crossing belongs to the last driven edge of its
    direction before it (the wire's delay is well under half a period); a crossing before any
    such edge (the clock still at vcm) gives None."""
    edges = src["clock"]["edges"]
    nominal = sorted(src["clock"]["rise"] + src["clock"]["fall"])
    if len(nominal) != len(edges):
        raise ValueError(f"replay: {len(edges)} clock edges driven, {len(nominal)} nominal")
    nominal = np.array(nominal)
    driven = np.array([time_s for time_s, _, _ in edges])
    rising = np.array([bool(after) for _, _, after in edges])
    shift = driven - nominal
    if np.any(np.abs(shift) > 0.25 * src["ui"]):
        raise ValueError("replay: a driven clock edge lies a quarter UI or more from its nominal "
                         "time")

    def moved(crossing, direction, offset):
        own = np.flatnonzero((rising == direction) & (driven <= crossing))
        if len(own) == 0:
            return None
        n = own[-1]
        return float(np.interp(nominal[n] + offset, nominal, shift) - shift[n])

    return moved


def replay(params, thresholds, delay_step, symbols=SYMBOLS, startup_ns=STARTUP_NS,
           quiet_aggressors=False, responses=None, log=print, vernier=None):
    """The lane's run rebuilt from the model's step responses and measured as the lane
    measures: heights at the sampling instants, widths at the DAC table's thresholds, and
    dtau. thresholds: six codes e0 e1 e2 o0 o1 o2; vernier: its code, or None for the code
    held in the clock-path table."""
    vdd = params["corner"]["vdd"]
    vcm = stimulus.VCM_FRACTION * vdd

    # the lane's own stimulus: its run length, seeds and start states
    tstop_ns = startup_ns + symbols * UI_PS * 1e-3 + 10.0
    driven = int(math.ceil(tstop_ns / (UI_PS * 1e-3))) + 4
    src = stimulus.lane_sources(vdd=vdd, symbols=driven, quiet_aggressors=quiet_aggressors)
    data, clock = responses or response.lane_responses(params)
    t, pad, vd, clock_pad = waveforms(src, data, clock, vcm)
    log(f"replay: {driven} symbols on three wires and the clock, {t[-1] * 1e9:.1f} ns, "
        f"delay step {delay_step}, thresholds {list(thresholds)}")

    # sampling instants: the clock's pad crossings plus the clock path and the aperture, each
    # crossing's own jitter replaced by the pad jitter that the path delivers with it
    start, stop = startup_ns * 1e-9, t[-1] - 1e-9
    trim = (0.0, 0.0) if vernier is None else params_file.vernier_offsets(params, vernier)
    path = {"e": (params["clock"]["rise_ps"][delay_step] + trim[0]) * 1e-12,
            "o": (params["clock"]["fall_ps"][delay_step] + trim[1]) * 1e-12}
    offsets = dict(zip("eo", (1e-12 * d for d in timing.jitter_offsets(params, delay_step))))
    aperture = params["slicer"]["aperture_ps"] * 1e-12
    moved = pad_jitter(src)
    instants = []
    for bank, rising in (("e", True), ("o", False)):
        for crossing in eye.crossings(t, clock_pad, 0.0, rising):
            shift = moved(crossing, rising, offsets[bank])
            if shift is None:
                continue
            tc = crossing + path[bank] + shift
            if start < tc < stop:
                instants.append((tc + aperture, bank))
    instants.sort()

    # decisions at the DAC table's trip points, locked to the sent pattern as the lane does
    trips = centre.trips(params, list(thresholds))
    volts = {name: trips[s] * 1e-3 for s, name in enumerate(eye.SLICERS)}
    samples = np.interp([tc for tc, _ in instants], t, vd)
    decisions = [eye.thermo([int(v > volts[f"{b}{k}"]) for k in range(3)])
                 for v, (_, b) in zip(samples, instants)]
    period = src["period_symbols"]
    errors, offset = eye.lock(decisions, src["levels"], period)
    levels = [src["levels"][(j + offset) % period] for j in range(len(instants))]

    heights = eye.heights(t, vd, instants, levels)
    widths = eye.widths(t, vd, instants, levels, volts)
    data_ps = 1e12 * eye.data_delay(t, pad, vd, 0.0, start)
    clock_ps = float(path["e"] * 1e12)
    jitter_ps = timing.jitter_delay(params, delay_step)
    result = {"heights_mv": heights, "widths_ui": widths, "eye_height_mv": min(heights),
              "eye_width_ui": min(widths), "errors": errors, "instants": len(instants),
              "clock_ps": clock_ps, "jitter_delay_ps": jitter_ps, "data_ps": data_ps,
              "dtau_ps": jitter_ps - data_ps, "thresholds_mv": trips}
    log("replay: inner eye heights " + ", ".join(f"{h:.1f}" for h in heights) + " mV; widths "
        + ", ".join(f"{w:.3f}" for w in widths) + f" UI; {errors} errors in {len(instants)} "
        f"samples; dtau {result['dtau_ps']:.1f} ps (clock path's jitter-transfer delay "
        f"{jitter_ps:.1f}, its phase {clock_ps:.1f}; data path {data_ps:.1f})")
    return result


def main():
    parser = argparse.ArgumentParser(description="Replay the transistor lane on the model.")
    parser.add_argument("params", help="params.json of the block runs")
    parser.add_argument("--thresholds", help="six codes e0,e1,e2,o0,o1,o2 (default: the "
                        "model's own choice)")
    parser.add_argument("--step", type=int, help="delay step count 0..63 (binary)")
    parser.add_argument("--symbols", type=int, default=SYMBOLS)
    parser.add_argument("--quiet-aggressors", action="store_true")
    args = parser.parse_args()
    p = params_file.load(args.params)
    codes = centre.lane_codes(p)
    thresholds = ([int(c) for c in args.thresholds.split(",")] if args.thresholds
                  else codes["thresholds"])
    step = codes["delay_step"] if args.step is None else args.step
    replay(p, thresholds, step, args.symbols, quiet_aggressors=args.quiet_aggressors)


if __name__ == "__main__":
    main()
