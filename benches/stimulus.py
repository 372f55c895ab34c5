#!/usr/bin/env python3
"""Lane bench drivers as ngspice PWL sources."""

import argparse
import json
import math
import os
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases", "lane_stimulus.toml")

UI = 500e-12            # symbol time
T0 = 1e-9               # start of the first symbol
EDGE = 50e-12           # 0-100 % linear edge
SWING = 0.200           # outer level from vcm, V (open circuit)
VCM_FRACTION = 0.75     # vcm = 0.75 vdd (design-review R1)
CLOCK_HIGH = 480e-12    # duty 48/52 of the 1 ns clock: falling edge 20 ps early
CLOCK_PERIOD = 2 * UI
COMMON_RMS = 10e-12     # common jitter, first-order low-pass
COMMON_BW = 100e6
INDEP_RMS = 5e-12       # white, independent per wire
PERIOD_SYMBOLS = 127
DATA_WIRES = ("a", "v", "b")
WIRE_KEY = {"a": "aggressor_a", "v": "victim", "b": "aggressor_b", "c": "clock"}
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def load_cases(path=CASES):
    """The named PRBS start states and jitter seeds."""
    with open(path, "rb") as f:
        c = tomllib.load(f)
    for w in DATA_WIRES:
        s = c["prbs"][WIRE_KEY[w] + "_start"]
        if not 0 < s < 128:
            raise ValueError("PRBS7 start state of %s must be 1..127, is %d" % (WIRE_KEY[w], s))
    return c


def prbs7(start, nbits):
    """Bits of PRBS7 (x^7 + x^6 + 1) from the 7-bit register `start`: each step shifts the
    register left and sends the new bit ((r >> 6) ^ (r >> 5)) & 1."""
    r = start & 0x7F
    out = []
    for _ in range(nbits):
        nb = ((r >> 6) ^ (r >> 5)) & 1
        r = ((r << 1) | nb) & 0x7F
        out.append(nb)
    return out


def gray_levels(bits):
    """Two bits a symbol, first bit the MSB; Gray 00, 01, 11, 10 = L0..L3."""
    return [GRAY_TO_LEVEL[(bits[2 * i], bits[2 * i + 1])] for i in range(len(bits) // 2)]


def level_volts(vdd):
    """Open-circuit levels L0..L3 in V."""
    vcm = VCM_FRACTION * vdd
    return [vcm - SWING + k * (2 * SWING / 3) for k in range(4)]


def common_jitter(times, seed, rms=COMMON_RMS, bw=COMMON_BW):
    """The first-order low-pass jitter process sampled exactly at the sorted `times`."""
    rng = np.random.Generator(np.random.PCG64(seed))
    w = rng.standard_normal(len(times))
    j = np.empty(len(times))
    j[0] = rms * w[0]
    for k in range(1, len(times)):
        a = math.exp(-2 * math.pi * bw * (times[k] - times[k - 1]))
        j[k] = a * j[k - 1] + math.sqrt(1 - a * a) * rms * w[k]
    return j


def white_jitter(n, seed, rms=INDEP_RMS):
    """n independent edge displacements."""
    rng = np.random.Generator(np.random.PCG64(seed))
    return rms * rng.standard_normal(n)


def _pwl(name, node, points):
    """A PWL source line with continuations, four points a line; times in ns to 0.01 ps."""
    body = ["%.5fn %.6f" % (t * 1e9, v) for t, v in points]
    rows = [" ".join(body[i:i + 4]) for i in range(0, len(body), 4)]
    return "%s %s 0 PWL(%s\n+ )" % (name, node, "\n+ ".join(rows))


def _points(v_start, edges):
    """PWL corners of a line that sits at v_start and makes linear edges centred at t."""
    pts = [(0.0, v_start)]
    v = v_start
    last = 0.0
    for t, v_new in edges:
        a, b = t - EDGE / 2, t + EDGE / 2
        if a <= last:
            raise ValueError("edges overlap at %.3f ps" % (t * 1e12))
        pts.append((a, v))
        pts.append((b, v_new))
        v, last = v_new, b
    return pts


def lane_sources(vdd=1.2, symbols=300, nodes=None, quiet_aggressors=False, jitter=True,
                 t0=T0, cases=CASES):
    """The four drivers of the lane: aggressor a, victim v, aggressor b and clock c.

    nodes maps a wire to its node (default tx_a, tx_v, tx_b, tx_c); each source Vtx_<wire>
    runs from its node to ground. Returns a dict: netlist (the four source lines), lines (per
    wire), vdd, vcm, level_volts, ui, t0, edge, symbols, period_symbols, levels (the victim's
    levels over one period of 127 symbols), wires (per data wire its start_state, bits, levels,
    quiet flag and edges as (t, level_from, level_to)), clock (period, high, nominal rise and
    fall times, edges as (t, high_before, high_after), the first from vcm with high_before
    None) and jitter (settings, seeds and every value drawn).
    """
    symbols = int(symbols)
    if symbols < 1:
        raise ValueError("symbols must be at least 1")
    c = load_cases(cases) if isinstance(cases, str) else cases
    nodes = dict({"a": "tx_a", "v": "tx_v", "b": "tx_b", "c": "tx_c"}, **(nodes or {}))
    lv = level_volts(vdd)
    vcm = VCM_FRACTION * vdd
    seeds = {WIRE_KEY[w]: c["jitter_seeds"][WIRE_KEY[w] + "_white"] for w in WIRE_KEY}
    seeds["common"] = c["jitter_seeds"]["common_lowpass"]

    # nominal times
    bounds = [t0 + n * UI for n in range(symbols)]
    rise = [t0 + (n + 0.5) * UI for n in range(0, symbols, 2)]
    fall = [t0 + (n + 0.5) * UI - (CLOCK_PERIOD / 2 - CLOCK_HIGH) for n in range(1, symbols, 2)]
    ck_nom = sorted([(t, 1) for t in rise] + [(t, 0) for t in fall])

    # jitter at every boundary and clock edge
    all_t = sorted(set(bounds) | set(t for t, _ in ck_nom))
    if jitter:
        jc = common_jitter(np.array(all_t), seeds["common"])
        white = {w: white_jitter(symbols if w != "c" else len(ck_nom), seeds[WIRE_KEY[w]])
                 for w in WIRE_KEY}
    else:
        jc = np.zeros(len(all_t))
        white = {w: np.zeros(symbols if w != "c" else len(ck_nom)) for w in WIRE_KEY}
    jmap = dict(zip(all_t, jc))

    wires, lines = {}, {}
    for w in DATA_WIRES:
        start = c["prbs"][WIRE_KEY[w] + "_start"]
        bits = prbs7(start, 2 * symbols)
        levels = gray_levels(bits)
        quiet = quiet_aggressors and w != "v"
        edges, ev = [], []
        if not quiet:
            prev = None
            for n, L in enumerate(levels):
                if L != prev:
                    t = bounds[n] + jmap[bounds[n]] + white[w][n]
                    edges.append((t, prev, L))
                    ev.append((t, lv[L]))
                prev = L
        name = "Vtx_" + w
        if quiet:
            lines[w] = "%s %s 0 DC %.6f" % (name, nodes[w], vcm)
        else:
            lines[w] = _pwl(name, nodes[w], _points(vcm, ev))
        wires[w] = {"start_state": start, "bits": bits, "levels": levels, "quiet": quiet,
                    "edges": edges}

    # the clock sits at vcm until its first edge, so that the operating point finds the clock
    # path at the level a running clock averages (its coupling and trim nodes start settled)
    ck_edges, cv = [], []
    prev = None
    for k, (t, to) in enumerate(ck_nom):
        tj = t + jmap[t] + white["c"][k]
        ck_edges.append((tj, prev, to))
        cv.append((tj, lv[3] if to else lv[0]))
        prev = to
    lines["c"] = _pwl("Vtx_c", nodes["c"], _points(vcm, cv))

    src = {
        "netlist": "\n".join(lines[w] for w in ("a", "v", "b", "c")),
        "lines": lines,
        "vdd": vdd, "vcm": vcm, "level_volts": lv,
        "ui": UI, "t0": t0, "edge": EDGE, "symbols": symbols,
        "period_symbols": PERIOD_SYMBOLS,
        "levels": wires["v"]["levels"][:PERIOD_SYMBOLS] if symbols >= PERIOD_SYMBOLS
        else gray_levels(prbs7(wires["v"]["start_state"], 2 * PERIOD_SYMBOLS)),
        "wires": wires,
        "clock": {"period": CLOCK_PERIOD, "high": CLOCK_HIGH, "rise": rise, "fall": fall,
                  "edges": ck_edges},
        "jitter": {"on": bool(jitter), "common_rms": COMMON_RMS, "common_bandwidth": COMMON_BW,
                   "independent_rms": INDEP_RMS, "seeds": seeds,
                   "common": list(zip(all_t, [float(x) for x in jc])),
                   "independent": {WIRE_KEY[w]: [float(x) for x in white[w]] for w in WIRE_KEY}},
        "quiet_aggressors": bool(quiet_aggressors),
    }
    return src


def to_json(src):
    """The JSON's content: everything but the netlist, times in ps to 0.001 ps."""
    ps = lambda t: round(t * 1e12, 3)
    j = {
        "generator": "benches/stimulus.py",
        "cases": "tests/cases/lane_stimulus.toml",
        "vdd": src["vdd"], "vcm": round(src["vcm"], 6),
        "level_volts": [round(v, 6) for v in src["level_volts"]],
        "ui_ps": ps(src["ui"]), "t0_ps": ps(src["t0"]), "edge_ps": ps(src["edge"]),
        "symbols": src["symbols"], "period_symbols": src["period_symbols"],
        "quiet_aggressors": src["quiet_aggressors"],
        "wires": {}, "clock": {},
        "jitter": {"on": src["jitter"]["on"],
                   "common_rms_ps": ps(src["jitter"]["common_rms"]),
                   "common_bandwidth_hz": src["jitter"]["common_bandwidth"],
                   "independent_rms_ps": ps(src["jitter"]["independent_rms"]),
                   "seeds": src["jitter"]["seeds"],
                   "common_ps": [[ps(t), ps(x)] for t, x in src["jitter"]["common"]],
                   "independent_ps": {k: [ps(x) for x in v]
                                      for k, v in src["jitter"]["independent"].items()}},
    }
    for w, d in src["wires"].items():
        j["wires"][WIRE_KEY[w]] = {
            "start_state": d["start_state"], "quiet": d["quiet"],
            "bits": "".join(str(b) for b in d["bits"]),
            "levels": "".join(str(L) for L in d["levels"]),
            "edges_ps": [[ps(t), a, b] for t, a, b in d["edges"]],
        }
    ck = src["clock"]
    j["clock"] = {"period_ps": ps(ck["period"]), "high_ps": ps(ck["high"]),
                  "first_rise_ps": ps(ck["rise"][0]) if ck["rise"] else None,
                  "edges_ps": [[ps(t), a, b] for t, a, b in ck["edges"]]}
    return j


def write(src, out_dir):
    """Write stimulus.sp and stimulus.json into out_dir and return their paths."""
    os.makedirs(out_dir, exist_ok=True)
    sp = os.path.join(out_dir, "stimulus.sp")
    js = os.path.join(out_dir, "stimulus.json")
    head = ("* GENERATED by benches/stimulus.py from tests/cases/lane_stimulus.toml: do not edit.\n"
            "* vdd %g V, %d symbols from t0 = %g ns, aggressors %s, jitter %s\n"
            % (src["vdd"], src["symbols"], src["t0"] * 1e9,
               "quiet" if src["quiet_aggressors"] else "PRBS7",
               "on" if src["jitter"]["on"] else "off"))
    with open(sp, "w") as f:
        f.write(head + src["netlist"] + "\n")
    with open(js, "w") as f:
        json.dump(to_json(src), f, separators=(",", ":"), sort_keys=True)
        f.write("\n")
    return sp, js


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the lane's bench drivers (ngspice PWL).")
    ap.add_argument("--vdd", type=float, default=1.2)
    ap.add_argument("--symbols", type=int, default=300)
    ap.add_argument("--out", required=True)
    ap.add_argument("--quiet-aggressors", action="store_true")
    ap.add_argument("--no-jitter", action="store_true")
    ap.add_argument("--nodes", default="", help="a=NODE,v=NODE,b=NODE,c=NODE")
    ap.add_argument("--cases", default=CASES)
    a = ap.parse_args(argv)
    nodes = dict(kv.split("=", 1) for kv in a.nodes.split(",") if kv)
    src = lane_sources(vdd=a.vdd, symbols=a.symbols, nodes=nodes,
                       quiet_aggressors=a.quiet_aggressors, jitter=not a.no_jitter,
                       cases=a.cases)
    sp, js = write(src, a.out)
    print("wrote %s and %s: %d symbols, vcm %.4f V, jitter %s, aggressors %s"
          % (sp, js, src["symbols"], src["vcm"], "on" if src["jitter"]["on"] else "off",
             "quiet" if src["quiet_aggressors"] else "PRBS7"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
