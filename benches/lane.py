#!/usr/bin/env python3
"""The andeye transistor lane"""
import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

from rawfile import read_raw  # noqa: E402
import stimulus  # noqa: E402
from model import centre, eye, params as params_file, replay, standin, timing, training  # noqa: E402

UI_PS = 500.0
SLICERS = ["e0", "e1", "e2", "o0", "o1", "o2"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def fail(msg):
    print(f"lane: {msg}", file=sys.stderr)
    sys.exit(1)


def gray(n):
    return n ^ (n >> 1)


# ---- the deck --------------------------------------------------------------------------------

def driver_source(line):
    """A driver's PWL line from benches/stimulus.py as a B source through the same corners.
    A PWL source sets a time-step breakpoint at each of its corners, which cuts the step to a
    tenth there (about 1,500 corners in the lane); the B source's corners are met by the
    time-step control like any other edge."""
    match = re.fullmatch(r"V(\w+) (\S+) 0 PWL\((.*)\)", " ".join(line.replace("\n+", " ").split()))
    if not match:
        fail(f"driver line not understood: {line[:60]!r}")
    name, node, body = match.groups()
    words = body.split()
    if len(words) < 4 or len(words) % 2:
        fail(f"driver {name}: odd PWL body")
    points = []
    for t, v in zip(words[0::2], words[1::2]):
        if not t.endswith("n"):
            fail(f"driver {name}: time {t!r} not in ns")
        points.append((float(t[:-1]) * 1e-9, float(v)))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        fail(f"driver {name}: PWL times do not increase")

    # Hold the last level, because pwl() carries its last segment's slope on past its end
    points.append((points[-1][0] + 1e-6, points[-1][1]))
    rows = [", ".join(f"{t:.9e}, {v:.6f}" for t, v in points[k:k + 4])
            for k in range(0, len(points), 4)]
    return f"B{name} {node} 0 V=pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def write_deck(path, args, vdd, src, dac, dcode, vcode, header_lines, tstop_ns):
    """Write the lane's ngspice deck: drivers, route, slice, held codes and loads."""
    L = []
    A = L.append
    A(f"* andeye lane at {args.corner}, written by benches/lane.py")
    L.extend(header_lines)
    A(f".include {os.path.join(ROOT, 'channel', 'route3.sp')}")
    A(f".include {os.path.join(ROOT, 'channel', 'route1.sp')}")
    A(f".include {os.path.join(ROOT, 'ip', 'rx_slice.sp')}")
    A(f"Vdd vdd 0 {vdd}")
    A("* bench drivers: open-circuit sources with the corners of benches/stimulus.py, 40 ohm")
    A("* source, the transmitting die's 200 fF as a bench capacitor (the ladder ends at the")
    A("* bumps, R2)")
    for w in ("a", "v", "b", "c"):
        A(driver_source(src["lines"][w]))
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
    A("* codes: the logic's register outputs, held (trained by the Verilated logic on the model)")
    tnets = []
    for k, s in enumerate(SLICERS):
        for i in range(7):
            bit = (dac[s] >> i) & 1
            A(f"Vt{k}_{i} t{k}_d{i} 0 {vdd if bit else 0}")
            tnets.append(f"t{k}_d{i}")
    for i in range(6):
        A(f"Vdly{i} dly_c{i} 0 {vdd if (dcode >> i) & 1 else 0}")
    for i in range(3):
        A(f"Vvrn{i} dly_v{i} 0 {vdd if (vcode >> i) & 1 else 0}")
    qn = [f"q_{s}_{i}" for s in SLICERS for i in range(4)]
    A("Xs far_v far_c ibias_ctle ibias_clk " + " ".join(tnets) + " "
      + " ".join(f"dly_c{i}" for i in range(6)) + " "
      + " ".join(f"dly_v{i}" for i in range(3)) + " " + " ".join(qn) + " ck250 vdd 0 rx_slice")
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
    A("* Give every node 1 Gohm to ground: the line's switched-off load plates and clkgen's")
    A("* divider nodes float at DC. With 1 Tohm the operating point failed at ss and needed source")
    A("* stepping at ff; 1 Gohm draws at most about 9 uA in all (6,900 nodes at up to 1.26 V).")
    A("* Factor with KLU, which takes the lane's 6,900 equations in half the time of Sparse.")
    A(".options method=gear rshunt=1e9 klu")
    A("* Limit the step to 15 ps: most steps sat at a 10 ps limit between edges. 15 ps reads the")
    A("* clock path's phase 2.6 ps later and the eye 0.3 mV higher for 13 % fewer iterations;")
    A("* 20 ps moved them 4.3 ps and 1.2 mV.")
    A(f".tran 1p {tstop_ns}n 0 15p")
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
    """Write the run folder's .spiceinit: one thread and the kit's OSDI models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(pdk):
        fail("PDK_ROOT is not set to the kit's folder")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for o in OSDI:
        lines.append(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{o}")
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


# ---- waveform measurements -------------------------------------------------------------------

def measure(data, src, vdd, t_start_ns, symbols, aperture, expected_clock):
    """Decisions at ck250, eye heights and widths at the slicer input, dtau and energy."""
    t = data["time"]
    g = lambda n: data[n]
    half = 0.5 * vdd
    period = src["period_symbols"]
    sent = src["levels"]

    # Read each bank's samples at the ck250 edges that have settled data after them
    edges = eye.crossings(t, g("ck250"), half)
    edges = edges[(edges > t_start_ns * 1e-9) & (edges < t[-1] - 1.2e-9)]
    stream = {"e": [], "o": []}
    for te in edges:
        k = np.searchsorted(t, te)
        for b in "eo":
            for i in range(4):
                stream[b].append(eye.thermo([int(g(f"q_{b}{l}_{i}")[k] > half) for l in range(3)]))

    # Lock both banks on the sent pattern, as a PRBS checker does
    best = eye.interleave(stream, sent, symbols)
    if best is None:
        fail(f"only {len(stream['e'])} samples a bank decoded after start-up; {symbols} symbols wanted")
    errors, order = best

    # Take the sampling instants: bank clock crossings plus the slicer's aperture
    vd = g("xs.outp") - g("xs.outn")
    inst = []
    for b in "eo":
        for tc in eye.crossings(t, g(f"xs.ck_{b}"), half):
            inst.append((tc, b))
    inst.sort()
    inst = [(tc + aperture, b) for tc, b in inst if t_start_ns * 1e-9 < tc < t[-1] - 1e-9]

    # Lock each instant's latch decisions, read 0.7 ns after its edge, on the pattern
    dec = []
    for tc, b in inst:
        k = np.searchsorted(t, tc - aperture + 0.7e-9)
        dec.append(eye.thermo([int(g(f"xs.sq_{b}{l}")[k] > half) for l in range(3)]))
    ierr, ioff = eye.lock(dec, sent, period)
    levels = [sent[(j + ioff) % period] for j in range(len(inst))]

    # Measure the eyes at the thresholds in use (thp - thn, means over the window)
    heights = eye.heights(t, vd, inst, levels)
    win = t > t_start_ns * 1e-9
    th = {s: float(np.mean(g(f"xs.thp_{s}")[win] - g(f"xs.thn_{s}")[win])) for s in SLICERS}
    widths = eye.widths(t, vd, inst, levels, th)

    # Measure dtau: clock pad to ck_e less data pad to outp - outn
    vcm = stimulus.VCM_FRACTION * vdd
    try:
        clock_s = eye.clock_delay(t, g("far_c"), g("xs.ck_e"), vcm, half, t_start_ns * 1e-9,
                                  expected_clock)
        data_s = eye.data_delay(t, g("far_v"), vd, vcm, t_start_ns * 1e-9)
    except ValueError as e:
        fail(str(e))

    # Integrate the supply's energy over the compared window
    t0 = edges[0]
    t1 = t0 + symbols * UI_PS * 1e-12
    ivdd = -g("i(vdd)")
    m = (t >= t0) & (t <= t1)
    energy = vdd * np.trapezoid(ivdd[m], t[m])
    epb = energy / (2 * symbols) * 1e12

    return dict(errors=errors, order=order, symbols=symbols, heights=heights, widths=widths,
                th=th, ierr=ierr, clock_ps=1e12 * clock_s, data_ps=1e12 * data_s, epb=epb,
                inst=inst, levels=levels, vd=vd, t=t)


def plot_eye(path, res, corner, note):
    """Draw the eye at the slicer input about the sampling instants."""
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
    what = "behavioural stand-ins" if "behavioural" in corner else "transistors, extracted slicer"
    ax.set_title(f"andeye lane, {corner.split(' ')[0]}, {what}: worst inner eye {h:.0f} mV, {w:.2f} UI",
                 fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)

    # Keep the file small: 64 colours
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


# ---- the run ---------------------------------------------------------------------------------

def block_params(rundir):
    """Run the block runs at the signoff corner and load the params they wrote."""
    from model import blocks
    env = {k: os.environ[k] for k in os.environ if k.startswith("SIGNOFF_")}
    try:
        blocks.run(rundir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], env)
    except blocks.BlockError as e:
        fail(f"block runs failed: {e}")
    return params_file.load(os.path.join(rundir, "params.json"))


def main():
    ap = argparse.ArgumentParser(description="The andeye transistor lane.")
    ap.add_argument("--behavioural", action="store_true", help="stand-ins of benches/behav/")
    ap.add_argument("--quiet-aggressors", action="store_true")
    ap.add_argument("--symbols", type=int, default=128, help="symbols compared (>= 127)")
    ap.add_argument("--startup-ns", type=float, default=28.0)
    ap.add_argument("--plot", help="PNG of the eye at the slicer input")
    ap.add_argument("--out", help="run folder outside signoff")
    ap.add_argument("--deck-only", action="store_true",
                    help="write the deck with the model's centred codes in place of training, "
                    "and stop (tests)")
    ap.add_argument("--from-raw", help="measure an earlier run's lane.raw in this folder again "
                    "(no simulation), with --corner and --vdd of that run")
    ap.add_argument("--corner", default="tt", help="with --from-raw")
    ap.add_argument("--vdd", type=float, default=1.2, help="with --from-raw")
    ap.add_argument("--real", default="", help="with --behavioural: comma-separated leaves taken "
                    "from ip/ as transistors at tt (integration while designing; never signed off)")
    # make lane-quiet and make plots pass options through signoff in ANDEYE_LANE_OPTS
    args = ap.parse_args(sys.argv[1:] + shlex.split(os.environ.get("ANDEYE_LANE_OPTS", "")))
    clock = {"start": time.time()}

    # Pick the mode: signoff's corner, the stand-ins, or an earlier run
    if args.from_raw:
        vdd = args.vdd
        rundir = os.path.abspath(args.from_raw)
    elif args.behavioural:
        args.corner = "tt (behavioural stand-ins)"
        vdd = 1.2
        rundir = os.path.abspath(args.out or os.path.join(ROOT, "build", "lane-behav"))
        os.makedirs(rundir, exist_ok=True)
    else:
        for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if v not in os.environ:
                fail(f"{v} is not set: run through signoff (make lane) or with --behavioural")
        args.corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        rundir = os.environ["SIGNOFF_DIR"]
    args.clkgen_real = not args.behavioural or "clkgen" in args.real.split(",")

    # Take the block parameters: block runs at the corner, or the datasheet stand-in
    if args.from_raw:
        p = params_file.load(os.path.join(rundir, "params.json"))
        source = f"{rundir}/params.json of that run"
    elif args.behavioural:
        path = os.path.join(rundir, "params.json")
        with open(path, "w") as f:
            json.dump(standin.params(), f)
        p = params_file.load(path)
        source = "the datasheet stand-in (model/standin.py), not a block run"
    else:
        print(f"lane: block runs at {args.corner}")
        p = block_params(rundir)
        source = f"block runs at {args.corner}"
    clock["blocks"] = time.time()

    # Train the Verilated logic on the virtual lane of the corner
    if args.deck_only:
        held = p["vernier"]["held_code"]
        trained = dict(centre.lane_codes(p), done=True, failed=False, delay_jumps=0, status=0,
                       cycles=0, vernier=held, vernier_gray=gray(held))
        print("lane: deck only, so the model's centred codes stand in for training, with the "
              "vernier at the code of the clock-path table")
    else:
        trained = training.train(p, log=lambda line: print(f"lane: {line}", flush=True))
    if not trained["done"] or trained["failed"] or trained["delay_jumps"]:
        fail(f"training on the model did not finish cleanly (status 0x{trained['status']:08x}, "
             f"{trained['cycles']} cycles, {trained['delay_jumps']} delay jumps)")
    thresholds = trained["thresholds"]
    dac = dict(zip(SLICERS, thresholds))
    steps = trained["delay_step"]
    dcode = gray(steps)
    vernier = trained["vernier"]
    vcode = trained["vernier_gray"]
    trim_e = params_file.vernier_offsets(p, vernier)[0]
    phase_ps = p["clock"]["rise_ps"][steps] + trim_e
    codes = centre.lane_codes(p)
    print("lane: the model's own centre for comparison: thresholds "
          + ", ".join(f"{s} {c}" for s, c in zip(SLICERS, codes["thresholds"]))
          + f"; delay {codes['delay_step']} steps")
    clock["codes"] = time.time()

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
                  f".param beh_phase_ps={phase_ps - 20}",
                  f".include {behavioural_blocks(rundir, args.real)}"]
    else:
        header = [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck = os.path.join(rundir, "lane.sp")
    if not args.from_raw:
        spiceinit(rundir)
        write_deck(deck, args, vdd, src, dac, dcode, vcode, header, tstop_ns)
    if args.deck_only:
        print(f"lane: deck written to {deck}")
        return

    print(f"lane: corner {args.corner}, vdd {vdd} V, {nsym} symbols driven, {tstop_ns:.1f} ns, "
          f"aggressors {'quiet' if args.quiet_aggressors else 'PRBS7'}")
    print(f"lane: codes that the logic found on the model ({source}): thresholds "
          + ", ".join(f"{s} {dac[s]}" for s in SLICERS)
          + f"; rotator {steps} steps, pins {dcode} (Gray); vernier {vernier} steps, pins "
          + f"{vcode} (Gray), {trim_e:+.1f} ps against code {p['vernier']['held_code']}; phase "
          + f"{phase_ps:.1f} ps and "
          + f"jitter-transfer delay {timing.jitter_delay(p, steps):.1f} ps from the block runs, "
          + f"expected dtau {timing.dtau(p, steps):.1f} ps")

    # Run the transistor lane
    log = os.path.join(rundir, "lane.log")
    raw = os.path.join(rundir, "lane.raw")
    if args.from_raw:
        print(f"lane: measuring {raw} again, no simulation")
        r = subprocess.CompletedProcess([], 0 if os.path.exists(raw) else 1)
    else:
        print("lane: transistor run started")
        sys.stdout.flush()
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
    clock["lane"] = time.time()
    res = measure(data, src, vdd, args.startup_ns, args.symbols, p["slicer"]["aperture_ps"] * 1e-12,
                  phase_ps * 1e-12)

    print(f"lane: compare locked with {res['order']}; slicer-level decisions at the sampling "
          f"instants: {res['ierr']} errors")
    print("lane: inner eye heights (low, mid, high) "
          + ", ".join(f"{h:.1f}" for h in res["heights"]) + " mV; widths "
          + ", ".join(f"{w:.3f}" for w in res["widths"]) + " UI")
    print("lane: thresholds in use (thp - thn) " + ", ".join(
        f"{s} {1e3 * res['th'][s]:.1f}" for s in SLICERS) + " mV")
    jitter_ps = timing.jitter_delay(p, steps)
    print(f"lane: clock path's phase {res['clock_ps']:.1f} ps (pad to ck_e, measured), its "
          f"jitter-transfer delay {jitter_ps:.1f} ps (block runs), data path "
          f"{res['data_ps']:.1f} ps (measured)")

    # Replay the same stimulus through the model and compare the eyes
    rep = replay.replay(p, thresholds, steps, symbols=args.symbols, startup_ns=args.startup_ns,
                        quiet_aggressors=args.quiet_aggressors,
                        log=lambda line: print(f"lane: {line}"), vernier=vernier)
    clock["replay"] = time.time()
    height = min(res["heights"])
    width = min(res["widths"])
    height_error = 100 * abs(rep["eye_height_mv"] - height) / height
    width_error = 100 * abs(rep["eye_width_ui"] - width) / width
    print(f"lane: model replay worst eye {rep['eye_height_mv']:.1f} mV, {rep['eye_width_ui']:.3f} UI "
          f"against the transistors' {height:.1f} mV, {width:.3f} UI")
    print("lane: time of each step: block runs {:.0f} s, model and codes {:.0f} s, transistor "
          "lane {:.0f} s, replay {:.0f} s".format(clock["blocks"] - clock["start"],
                                                  clock["codes"] - clock["blocks"],
                                                  clock["lane"] - clock["codes"],
                                                  clock["replay"] - clock["lane"]))
    print(f"symbol_errors = {res['errors']}")
    print(f"symbols = {res['symbols']}")
    print(f"eye_height_mv = {height:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"energy_pj_per_bit = {res['epb']:.4f}")
    print(f"phase_ps = {res['clock_ps']:.1f}")
    print(f"jitter_delay_ps = {jitter_ps:.1f}")
    print(f"dtau_ps = {jitter_ps - res['data_ps']:.1f}")
    print(f"model_eye_height_mv = {rep['eye_height_mv']:.2f}")
    print(f"model_eye_width_ui = {rep['eye_width_ui']:.4f}")
    print(f"model_dtau_ps = {rep['dtau_ps']:.1f}")
    print(f"height_error_pct = {height_error:.2f}")
    print(f"width_error_pct = {width_error:.2f}")
    if args.plot:
        how = "replotted from lane.raw of " if args.from_raw else ""
        note = (f"{how}the lane bench ({args.corner.split(' ')[0]}): {res['symbols']} symbols, "
                f"{res['errors']} errors; jitter 10 ps rms common (100 MHz) + 5 ps rms a wire")
        plot_eye(args.plot, res, args.corner, note)


if __name__ == "__main__":
    main()
