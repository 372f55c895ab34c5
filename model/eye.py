"""Eye measurement of a lane waveform"""

import numpy as np

UI_PS = 500.0
SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2")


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


def interleave(stream, sent, need):
    """Both banks' decoded samples merged into one symbol stream: the bank that holds the
    earlier symbol of a pair and a shift of the other bank by one sample are tried, and the
    lock with the fewest errors is kept. Returns (errors, order), or None when fewer than
    `need` symbols are there."""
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
            err, _ = lock(rx[:need], sent, len(sent))
            if best is None or err < best[0]:
                best = (err, f"{first} first, {other} shifted {shift:+d}")
    return best


def heights(t, vd, instants, levels):
    """Inner eye heights (mV, vd in V) at the sampling instants: for each eye, the lowest
    sample of the levels above it less the highest of the levels below it."""
    tin = np.array([tc for tc, _ in instants])
    vs = np.interp(tin, t, vd)
    out = []
    for k in range(3):
        above = [v for v, L in zip(vs, levels) if L >= k + 1]
        below = [v for v, L in zip(vs, levels) if L <= k]
        out.append(1e3 * (min(above) - max(below)))
    return out


def longest_run(ok):
    """Length of the longest run of true values."""
    best = run = 0
    for o in ok:
        run = run + 1 if o else 0
        best = max(best, run)
    return best


def widths(t, vd, instants, levels, thresholds):
    """Inner eye widths (UI) at the thresholds in use, timed from each sample's own instant:
    the longest run of 1 ps offsets (within 0.75 UI each way) at which every sample of the
    eye lies on its own side of its bank's threshold. thresholds: {slicer name: V}."""
    tau = np.arange(-0.75 * UI_PS, 0.75 * UI_PS + 0.5, 1.0) * 1e-12
    out = []
    for k in range(3):
        ok = np.ones(len(tau), bool)
        for (tc, b), L in zip(instants, levels):
            v = np.interp(tc + tau, t, vd)
            thr = thresholds[f"{b}{k}"]
            ok &= (v > thr) if L >= k + 1 else (v < thr)
        out.append(longest_run(ok) * 1.0 / UI_PS)
    return out


def clock_delay(t, pad, ck_e, vcm, half, t_start, expected=None):
    """Clock path delay (s): each pad crossing of vcm after t_start paired with a ck_e crossing of
    half. With an expected delay (s) the pair is the ck_e crossing nearest the pad crossing plus
    it, so a clock pulse lost at start-up cannot shift the pairs by a period; without one the
    crossings are paired by count. Fails when the pairs spread over more than 200 ps."""
    cp = crossings(t, pad, vcm)
    ce = crossings(t, ck_e, half)
    if len(cp) < 10 or len(ce) < 10:
        raise ValueError(f"clock edges: {len(cp)} at the pad, {len(ce)} at ck_e; too few to pair")
    if expected is None:
        if abs(len(cp) - len(ce)) > 3:
            raise ValueError(f"clock edges: {len(cp)} at the pad, {len(ce)} at ck_e; cannot pair them")
        n = min(len(cp), len(ce))
        dck = [ce[k] - cp[k] for k in range(n) if cp[k] > t_start]
    else:
        dck = []
        for tp in cp[(cp > t_start) & (cp + expected + 0.5e-9 < ce[-1])]:
            k = int(np.argmin(np.abs(ce - tp - expected)))
            dck.append(ce[k] - tp)
    if not dck:
        raise ValueError("no clock edge at the pad after start-up has a ck_e edge to pair with")
    if max(dck) - min(dck) > 200e-12:
        raise ValueError(f"clock path delay spreads over {1e12 * (max(dck) - min(dck)):.0f} ps: "
                         "edges mispaired")
    return float(np.median(dck))


def data_delay(t, pad, vd, vcm, t_start):
    """Data path delay (s): each pad crossing of vcm to the next zero crossing of vd in the
    same direction within 0.3 ns, both directions, the median."""
    dd = []
    for rising in (True, False):
        pp = crossings(t, pad, vcm, rising)
        pp = pp[pp > t_start]
        oo = crossings(t, vd, 0.0, rising)
        for tp in pp:
            nxt = oo[oo > tp]
            if len(nxt) and nxt[0] - tp < 0.3e-9:
                dd.append(nxt[0] - tp)
    if not dd:
        raise ValueError("no data edge at the pad is followed by a crossing of vd")
    return float(np.median(dd))
