#!/usr/bin/env python3
"""The andeye lane: one victim wire, its two neighbours and the forwarded clock, through the
project's route, into the receive slice (ip/rx_slice.sp, every leaf as transistors), in ngspice.

signoff runs it as the command bench `lane` once a corner: it includes $SIGNOFF_HEADER (the
kit's models at the corner) and $SIGNOFF_NETLIST (the leaf blocks), writes the deck into
$SIGNOFF_DIR, runs ngspice on one thread, and prints:

    symbol_errors      symbols of the compared window decoded wrong (bits against those sent,
                       a thermometer bubble counts as an error)
    symbols            symbols compared (at least 127: one whole PRBS7 period of symbols)
    eye_height_mv      worst of the three inner eye heights at the slicer input (outp - outn)
                       at the sampling instants (the bank clocks' rising crossings of vdd/2 plus
                       the slicer's aperture delay from the slicer bench, benches/lane_design.toml)
    eye_width_ui       worst of the three inner eye widths at the thresholds in use, timed from
                       each sample's own clock edge
    energy_pj_per_bit  vdd energy of the slice (and its bias currents) over the compared window,
                       per bit of the 4 Gb/s wire; the clock path charged to this one wire
    dtau_ps            clock-path delay (clock pad to ck_e) less data-path delay (data pad to
                       outp - outn), means over the window

Decisions: the 24 demux outputs are read at each ck250 rising edge; the eight samples of a
level at one edge are eight consecutive symbols (doc/interfaces.md). As a PRBS checker does,
the compare locks on the symbol offset and bank order with the fewest errors; a wrong lock
gives about 95 errors in 127 symbols, so the lock is unambiguous.

The DAC and delay codes come from the design calculation in benches/lane_design.toml (printed
with the run) until the logic trains them on the model.

Outside signoff: `python3 benches/lane.py --behavioural` closes the lane on the stand-ins of
benches/behav/ (never in a signed-off bench); `--quiet-aggressors` holds both neighbours still
(design-review R5); `--plot FILE` draws the eye at the slicer input.
"""
import argparse
import json
import math
import shlex
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from rawfile import read_raw  # noqa: E402
import stimulus  # noqa: E402

UI_PS = 500.0
SLICERS = ["e0", "e1", "e2", "o0", "o1", "o2"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


# ---- design calculation of the codes ----------------------------------------------------------

def load_design(corner):
    with open(os.path.join(HERE, "lane_design.toml"), "rb") as f:
        d = tomllib.load(f)
    p = dict(d["defaults"])
    p.update(d.get("corner", {}).get(corner, {}))
    return p


def gray(n):
    return n ^ (n >> 1)


def design_codes(p):
    """Threshold codes midway between the levels at the slicer input, and the delay code that
    puts dtau at its target."""
    level_step_mv = 2 * 200.0 / 3 * p["ctle_gain"] * p["main_cursor"]   # 133 mV x G x h0
    th_mv = {"0": -level_step_mv, "1": 0.0, "2": level_step_mv}
    dac = {}
    for s in SLICERS:
        code = 64 + round(th_mv[s[1]] / p["dac_step_mv"])
        dac[s] = min(127, max(0, code))
    # the centred sampling points are whole numbers of UI (centre-aligned launch); take the first
    # one the line reaches: at least excess + aperture + two steps, so the code is not at its end
    target = UI_PS * math.ceil((p["excess_ps"] + p["aperture_ps"] + 2 * p["dline_step_ps"]) / UI_PS)
    p["dtau_target_ps"] = target
    steps = round((target - p["aperture_ps"] - p["excess_ps"]) / p["dline_step_ps"])
    steps = min(63, max(0, steps))
    dcode = gray(steps) if p["dline_format"] == "gray" else steps
    return dac, steps, dcode, th_mv


# ---- the deck --------------------------------------------------------------------------------

def write_deck(path, args, vdd, src, dac, dcode, header_lines, tstop_ns):
    L = []
    A = L.append
    A(f"* andeye lane at {args.corner}, written by benches/lane.py")
    L.extend(header_lines)
    A(f".include {os.path.join(ROOT, 'channel', 'route3.sp')}")
    A(f".include {os.path.join(ROOT, 'channel', 'route1.sp')}")
    A(f".include {os.path.join(ROOT, 'ip', 'rx_slice.sp')}")
    A(f"Vdd vdd 0 {vdd}")
    A("* bench drivers: open-circuit PWL sources from benches/stimulus.py, 40 ohm source,")
    A("* the transmitting die's 200 fF as a bench capacitor (the ladder ends at the bumps, R2)")
    A(src["netlist"])
    for w in ("a", "v", "b", "c"):
        A(f"Rtx_{w} tx_{w}_oc tx_{w} 40")
        A(f"Ctx_{w} tx_{w} 0 200f")
    A("Xch3 tx_a tx_v tx_b far_a far_v far_b 0 route3")
    A("Xch1 tx_c far_c 0 route1")
    A("* the neighbours' receiving pads (their own receivers are not simulated)")
    A("Xpad_a far_a core_a vdd 0 pad_esd")
    A("Xpad_b far_b core_b vdd 0 pad_esd")
    A("* bias currents from the bench, sunk by the slice")
    A("Ibias_ctle vdd ibias_ctle 50u")
    A("Ibias_clk vdd ibias_clk 50u")
    A("* codes: the logic's register outputs, held (design calculation, printed with the run)")
    tnets = []
    for k, s in enumerate(SLICERS):
        for i in range(7):
            bit = (dac[s] >> i) & 1
            A(f"Vt{k}_{i} t{k}_d{i} 0 {vdd if bit else 0}")
            tnets.append(f"t{k}_d{i}")
    for i in range(6):
        A(f"Vdly{i} dly_c{i} 0 {vdd if (dcode >> i) & 1 else 0}")
    qn = [f"q_{s}_{i}" for s in SLICERS for i in range(4)]
    A("Xs far_v far_c ibias_ctle ibias_clk " + " ".join(tnets) + " "
      + " ".join(f"dly_c{i}" for i in range(6)) + " " + " ".join(qn) + " ck250 vdd 0 rx_slice")
    if args.clkgen_real:
        A("* power-on state of the clock generator's dividers (ip/clkgen.sp: no reset port)")
        A(".ic v(xs.xclkgen.c2)=0 v(xs.xclkgen.c4)=0")
    A("* the logic's inputs: flip-flop pins and a short wire")
    for q in qn:
        A(f"Cl_{q} {q} 0 5f")
    A("Cl_ck250 ck250 0 20f")
    saves = ["far_v", "far_c", "xs.outp", "xs.outn", "xs.ck_e", "xs.ck_o", "ck250"] + qn
    for s in SLICERS:
        saves += [f"xs.thp_{s}", f"xs.thn_{s}", f"xs.sq_{s}"]
    A(".save " + " ".join(f"v({n})" for n in saves) + " i(vdd)")
    A(".options method=gear")
    A(f".tran 1p {tstop_ns}n 0 10p")
    A(".control")
    A("set filetype=binary")
    A("run")
    A("write lane.raw")
    A("quit")
    A(".endc")
    A(".end")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def behavioural_blocks(rundir, real):
    """The stand-ins, less the leaves named in `real`, which come from ip/ with the kit at tt."""
    real = [c for c in real.split(",") if c]
    out, keep = [], True
    for line in open(os.path.join(HERE, "behav", "blocks.sp")):
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] in real:
            keep = False
        if keep:
            out.append(line)
        if w and w[0].lower() == ".ends" and not keep:
            keep = True
    if real:
        models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice",
                              "models")
        for lib, sec in (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                         ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")):
            out.append(f".lib {os.path.join(models, lib)} {sec}\n")
        for c in real:
            out.append(f".include {os.path.join(ROOT, 'ip', c + '.sp')}\n")
    path = os.path.join(rundir, "blocks.sp")
    with open(path, "w") as f:
        f.writelines(out)
    return path


def spiceinit(rundir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(pdk):
        fail("PDK_ROOT is not set to the kit's folder")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for o in OSDI:
        lines.append(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{o}")
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


# ---- waveform measurements -------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def lock(received, sent, max_offset):
    """Offset of the received symbol stream in the periodic sent stream with the fewest errors.
    received: list of levels (None for a bubble). Returns (errors, offset)."""
    n = len(sent)
    best = None
    for off in range(max_offset):
        err = sum(1 for j, r in enumerate(received) if r is None or r != sent[(j + off) % n])
        if best is None or err < best[0]:
            best = (err, off)
    return best


def thermo(bits):
    """(q0, q1, q2) of one sample to a level 0..3, or None for a bubble."""
    s = sum(bits)
    return s if list(bits) == [1] * s + [0] * (3 - s) else None


def measure(data, src, vdd, t_start_ns, args, aperture):
    t = data["time"]
    g = lambda n: data[n]
    half = 0.5 * vdd
    period = src["period_symbols"]          # sent level sequence is periodic (127 symbols)
    sent = src["levels"]                    # level 0..3 of sent symbol n, n = 0..period-1

    # -- decisions at ck250 -----------------------------------------------------------------------
    edges = crossings(t, g("ck250"), half)
    edges = edges[edges > t_start_ns * 1e-9]
    # keep edges with at least 1 ns of settled data after them, inside the run
    edges = edges[edges < t[-1] - 1.2e-9]
    # each bank's samples in time order: at every edge q0..q3, q0 the earliest
    stream = {"e": [], "o": []}
    for te in edges:
        k = np.searchsorted(t, te)
        for b in "eo":
            for i in range(4):
                stream[b].append(thermo([int(g(f"q_{b}{l}_{i}")[k] > half) for l in range(3)]))
    need = args.symbols
    # interleave the banks: which bank holds the earlier symbol of a pair, and whether the other
    # bank's window is shifted by one of its samples, follow from the clock path's delay and the
    # demultiplexers' phase; the checker locks on all six and keeps the one with fewest errors
    best = None
    for first in "eo":
        other = "o" if first == "e" else "e"
        for shift in (-1, 0, 1):
            rx = []
            for j in range(1, len(stream[first]) - 1):
                if 0 <= j + shift < len(stream[other]):
                    rx += [stream[first][j], stream[other][j + shift]]
            if len(rx) < need:
                continue
            err, off = lock(rx[:need], sent, period)
            if best is None or err < best[0]:
                best = (err, f"{first} first, {other} shifted {shift:+d}")
    if best is None:
        fail(f"only {len(stream['e'])} samples a bank decoded after start-up; {need} symbols wanted")
    errors, order = best

    # -- sampling instants and the eye at the slicer input ------------------------------------------
    vd = g("xs.outp") - g("xs.outn")
    inst = []
    for b in "eo":
        for tc in crossings(t, g(f"xs.ck_{b}"), half):
            inst.append((tc, b))
    inst.sort()
    # the sampling instant: the bank clock's crossing of vdd/2 plus the slicer's aperture delay
    inst = [(tc + aperture, b) for tc, b in inst if t_start_ns * 1e-9 < tc < t[-1] - 1e-9]
    # each instant's decision straight from its slicers' SR latches, 0.7 ns after the edge
    dec = []
    for tc, b in inst:
        k = np.searchsorted(t, tc - aperture + 0.7e-9)
        dec.append(thermo([int(g(f"xs.sq_{b}{l}")[k] > half) for l in range(3)]))
    ierr, ioff = lock(dec, sent, period)
    levels = [sent[(j + ioff) % period] for j in range(len(inst))]
    tin = np.array([tc for tc, _ in inst])
    vs = np.interp(tin, t, vd)
    heights = []
    for k in range(3):
        above = [v for v, L in zip(vs, levels) if L >= k + 1]
        below = [v for v, L in zip(vs, levels) if L <= k]
        heights.append(1e3 * (min(above) - max(below)))
    # thresholds in use: DAC outputs at the slicer, thp - thn, means over the window
    win = t > t_start_ns * 1e-9
    th = {s: float(np.mean(g(f"xs.thp_{s}")[win] - g(f"xs.thn_{s}")[win])) for s in SLICERS}
    tau = np.arange(-0.75 * UI_PS, 0.75 * UI_PS + 0.5, 1.0) * 1e-12
    widths = []
    for k in range(3):
        ok = np.ones(len(tau), bool)
        for (tc, b), L in zip(inst, levels):
            v = np.interp(tc + tau, t, vd)
            thr = th[f"{b}{k}"]
            ok &= (v > thr) if L >= k + 1 else (v < thr)
        # longest open run
        best = run = 0
        for o in ok:
            run = run + 1 if o else 0
            best = max(best, run)
        widths.append(best * 1.0 / UI_PS)

    # -- dtau: clock pad to ck_e, less data pad to outp - outn ------------------------------------
    # The clock path is longer than a clock period, so edges are paired by their count from the
    # start: the pad's clock is low until its first rising edge and ck_e follows it in phase.
    vcm = 0.75 * vdd
    cp = crossings(t, g("far_c"), vcm)
    ce = crossings(t, g("xs.ck_e"), half)
    n = min(len(cp), len(ce))
    if n < 10 or abs(len(cp) - len(ce)) > 3:
        fail(f"clock edges: {len(cp)} at the pad, {len(ce)} at ck_e; cannot pair them")
    pairs = [(cp[k], ce[k]) for k in range(n) if cp[k] > t_start_ns * 1e-9]
    dck = [b - a for a, b in pairs]
    # data: pad crossings of vcm and the next zero crossing of outp - outn, both directions
    dd = []
    for rising in (True, False):
        pp = crossings(t, g("far_v"), vcm, rising)
        pp = pp[pp > t_start_ns * 1e-9]
        oo = crossings(t, vd, 0.0, rising)
        for tp in pp:
            nxt = oo[oo > tp]
            if len(nxt) and nxt[0] - tp < 0.3e-9:
                dd.append(nxt[0] - tp)
    if max(dck) - min(dck) > 200e-12:
        fail(f"clock path delay spreads over {1e12 * (max(dck) - min(dck)):.0f} ps: edges mispaired")
    clock_ps = 1e12 * float(np.median(dck))
    data_ps = 1e12 * float(np.median(dd))

    # -- energy over the compared window -----------------------------------------------------------
    t0 = edges[0]                  # window: from the first compared ck250 edge over the symbols
    t1 = t0 + need * UI_PS * 1e-12
    ivdd = -g("i(vdd)")            # current out of the supply's + terminal into the slice
    m = (t >= t0) & (t <= t1)
    energy = vdd * np.trapezoid(ivdd[m], t[m])
    epb = energy / (2 * need) * 1e12

    return dict(errors=errors, order=order, symbols=need, heights=heights, widths=widths,
                th=th, ierr=ierr, clock_ps=clock_ps, data_ps=data_ps, epb=epb,
                inst=inst, levels=levels, vd=vd, t=t)


def plot_eye(path, res, corner, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, vd = res["t"], res["vd"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    tau = np.linspace(-UI_PS, UI_PS, 401)
    for tc, _ in res["inst"]:
        ax.plot(tau, 1e3 * np.interp(tc + tau * 1e-12, t, vd), color="tab:blue", lw=0.4, alpha=0.35)
    for s in ("e0", "e1", "e2"):
        ax.axhline(1e3 * res["th"][s], color="tab:red", lw=0.8, ls="--")
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the sampling instant (clock crossing + aperture), ps")
    ax.set_ylabel("outp - outn at the slicer input (mV)")
    h = min(res["heights"])
    w = min(res["widths"])
    what = "behavioural stand-ins" if "behavioural" in corner else "transistors (schematic)"
    ax.set_title(f"andeye lane, {corner.split(' ')[0]}, {what}: worst inner eye {h:.0f} mV, {w:.2f} UI",
                 fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    # a small file for doc/: 64-colour palette
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--behavioural", action="store_true", help="stand-ins of benches/behav/")
    ap.add_argument("--quiet-aggressors", action="store_true")
    ap.add_argument("--symbols", type=int, default=128, help="symbols compared (>= 127)")
    ap.add_argument("--startup-ns", type=float, default=12.0)
    ap.add_argument("--plot", help="PNG of the eye at the slicer input")
    ap.add_argument("--out", help="run folder outside signoff")
    ap.add_argument("--deck-only", action="store_true", help="write the deck and stop (tests)")
    ap.add_argument("--from-raw", help="measure an earlier run's lane.raw in this folder again "
                    "(no simulation; for plots), with --corner and --vdd of that run")
    ap.add_argument("--corner", default="tt", help="with --from-raw")
    ap.add_argument("--vdd", type=float, default=1.2, help="with --from-raw")
    ap.add_argument("--real", default="", help="with --behavioural: comma-separated leaves taken "
                    "from ip/ as transistors at tt (integration while designing; never signed off)")
    # make lane-quiet and make plots pass options through signoff in ANDEYE_LANE_OPTS
    args = ap.parse_args(sys.argv[1:] + shlex.split(os.environ.get("ANDEYE_LANE_OPTS", "")))

    if args.from_raw:
        vdd = args.vdd
        rundir = os.path.abspath(args.from_raw)
        corner_key = args.corner
    elif args.behavioural:
        args.corner = "tt (behavioural stand-ins)"
        vdd = 1.2
        rundir = os.path.abspath(args.out or os.path.join(ROOT, "build", "lane-behav"))
        os.makedirs(rundir, exist_ok=True)
        corner_key = "tt"
    else:
        for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if v not in os.environ:
                fail(f"{v} is not set: run through signoff (make lane) or with --behavioural")
        args.corner = os.environ["SIGNOFF_CORNER"]
        corner_key = args.corner
        vdd = float(os.environ["SIGNOFF_VDD"])
        rundir = os.environ["SIGNOFF_DIR"]
    args.clkgen_real = not args.behavioural or "clkgen" in args.real.split(",")
    p = load_design(corner_key)
    dac, steps, dcode, th_mv = design_codes(p)

    ncycles = args.symbols
    tstop_ns = args.startup_ns + ncycles * UI_PS * 1e-3 + 10.0
    nsym = int(math.ceil(tstop_ns / (UI_PS * 1e-3))) + 4
    src = stimulus.lane_sources(vdd=vdd, symbols=nsym, quiet_aggressors=args.quiet_aggressors,
                                nodes={"a": "tx_a_oc", "v": "tx_v_oc", "b": "tx_b_oc",
                                       "c": "tx_c_oc"})

    if args.from_raw:
        header = []
    elif args.behavioural:
        header = [f".param vdd={vdd}", ".temp 27",
                  f".param beh_dline_ps={p['excess_ps'] - 20 + steps * p['dline_step_ps']}",
                  f".include {behavioural_blocks(rundir, args.real)}"]
    else:
        header = [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck = os.path.join(rundir, "lane.sp")
    if not args.from_raw:
        spiceinit(rundir)
        write_deck(deck, args, vdd, src, dac, dcode, header, tstop_ns)
    if args.deck_only:
        print(f"lane: deck written to {deck}")
        return

    print(f"lane: corner {args.corner}, vdd {vdd} V, {nsym} symbols driven, {tstop_ns:.1f} ns, "
          f"aggressors {'quiet' if args.quiet_aggressors else 'PRBS7'}")
    print("lane: design calculation (benches/lane_design.toml): "
          + ", ".join(f"{k} {v}" for k, v in p.items()))
    if args.from_raw:
        print(f"lane: codes as in that run's deck ({deck}) and log")
    else:
        print("lane: threshold codes " + ", ".join(f"{s} {dac[s]}" for s in SLICERS)
              + f"; delay {steps} steps, code {dcode} ({p['dline_format']})")
    log = os.path.join(rundir, "lane.log")
    raw = os.path.join(rundir, "lane.raw")
    if args.from_raw:
        print(f"lane: measuring {raw} again, no simulation")
        r = subprocess.CompletedProcess([], 0 if os.path.exists(raw) else 1)
    else:
        with open(log, "w") as lf:
            r = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=lf,
                               stderr=subprocess.STDOUT)
    if r.returncode != 0 or not os.path.exists(raw):
        os.system(f"tail -20 {log} >&2")
        fail(f"ngspice failed (exit {r.returncode}); see {log}")
    with open(log) as lf:
        txt = lf.read()
    if "error" in txt.lower() and "timestep too small" in txt.lower():
        fail(f"ngspice stopped: timestep too small; see {log}")
    data = read_raw(raw)
    data = {k.replace("v(", "").replace(")", "") if k.startswith("v(") else k: v
            for k, v in data.items()}
    if "i(vdd)" not in data:
        for k in list(data):
            if k in ("vdd#branch", "i(vdd)"):
                data["i(vdd)"] = data[k]
    res = measure(data, src, vdd, args.startup_ns, args, p["aperture_ps"] * 1e-12)

    print(f"lane: compare locked with {res['order']}; slicer-level decisions at the sampling "
          f"instants: {res['ierr']} errors")
    print("lane: inner eye heights (low, mid, high) "
          + ", ".join(f"{h:.1f}" for h in res["heights"]) + " mV; widths "
          + ", ".join(f"{w:.3f}" for w in res["widths"]) + " UI")
    print("lane: thresholds in use (thp - thn) " + ", ".join(
        f"{s} {1e3 * res['th'][s]:.1f}" for s in SLICERS) + " mV")
    print(f"lane: clock path {res['clock_ps']:.1f} ps, data path {res['data_ps']:.1f} ps")
    print(f"symbol_errors = {res['errors']}")
    print(f"symbols = {res['symbols']}")
    print(f"eye_height_mv = {min(res['heights']):.2f}")
    print(f"eye_width_ui = {min(res['widths']):.4f}")
    print(f"energy_pj_per_bit = {res['epb']:.4f}")
    print(f"dtau_ps = {res['clock_ps'] - res['data_ps']:.1f}")
    if args.plot:
        how = "replotted from lane.raw of " if args.from_raw else ""
        note = (f"{how}make lane ({args.corner.split(' ')[0]}): {res['symbols']} symbols, "
                f"{res['errors']} errors; jitter 10 ps rms common (100 MHz) + 5 ps rms a wire")
        plot_eye(args.plot, res, args.corner, note)


if __name__ == "__main__":
    main()
