#!/usr/bin/env python3
"""Block runs for the andeye model."""
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

UI_PS = 500.0
PERIOD_PS = 2 * UI_PS
SUPPLY_STEP_V = 0.03
CODES = 128
STEPS = 64

# The jitter-transfer table: one run a code, each holding its code while the pad clock's edges
# carry a 10 ps, 100 MHz sinusoid, fitted over ten of its cycles after a lead-in.
JITTER_CODES = list(range(0, 32, 4))
MODULATION_HZ = 100e6
JITTER_LEAD_S = 30e-9
JITTER_FIT_S = 100e-9

# Decks in the order they start: the longest first, so the short ones share the other slots
# (CPU seconds at tt: thdac table about 200, clock path stepping 84, clock jitter 60, slicer 46,
# clock_vdd 39).
DECKS = ([("clock_path_a", "benches/dline.sp"), ("clock_path_b", "benches/dline.sp"),
          ("thdac_table", "benches/thdac.sp")]
         + [(f"clock_jitter_{code}", "benches/blocks/clock_jitter.sp") for code in JITTER_CODES]
         + [("slicer", "benches/slicer.sp"),
            ("clock_vdd", "benches/blocks/clock_vdd.sp"),
            ("vernier", "benches/vernier.sp"),
            ("thdac_tau", "benches/blocks/thdac_tau.sp"),
            ("ctle", "benches/blocks/ctle_ac.sp"),
            ("pad", "benches/pad.sp")])

# The DAC table's run measures the thdac bench's trips at three codes only, enough to refer the
# table through the bank's kick, which grows near linearly with the level (the bench's six codes
# cost twice the time). Codes 16 and 112, as in the bench: the trips of codes 0 and 127 lie beyond
# the CTLE's swing at fast and at slow cold corners.
DAC_CODES = "compose tcodes values 64 16 112"

# The phase table comes from two runs of the dline bench's deck, each counting its own half of
# the codes while the clock runs, side by side. The dline bench takes its figures from the same
# two runs through the store.
CLOCK_SPANS = {"clock_path_a": (0, 31), "clock_path_b": (32, 63)}

# A measured bank clock edge comes at least this long after its code moved. A code step turns
# the rotator's output by one step, and the limiter's coupling (1.2 ns) reads the part-cycle as
# an offset: at ss the next two ck_e edges sit up to 12 ps off their settled phase, the third
# within about 2 ps (dline deck at ss, 5 ns a code).
CODE_SETTLE_PS = 2600.0

# The dline deck holds the vernier at its middle code, so the phase table stands for that code.
VERNIER_HELD = 4
VERNIER_CODES = 8

# The path's start-up: the clock receiver's offset and the limiter's trim move at power-on, and
# at ss one pulse near 6 ns is 280 ps long.
START_S = 10e-9


class BlockError(Exception):
    pass


# ---- raw files -------------------------------------------------------------------------------

def read_raw(path):
    """Every plot of an ngspice binary raw file, as a list of {name: array} (complex for ac)."""
    if not os.path.exists(path):
        raise BlockError(f"{os.path.basename(path)} was not written")
    with open(path, "rb") as f:
        blob = f.read()
    plots = []
    pos = 0
    while pos < len(blob):
        names, nvars, npoints, is_complex = [], None, None, False
        while True:
            end = blob.find(b"\n", pos)
            if end < 0:
                raise BlockError(f"{os.path.basename(path)}: raw header cut short")
            line = blob[pos:end].decode("latin-1")
            pos = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                is_complex = "complex" in value.lower()
            elif key == "no. variables":
                nvars = int(value)
            elif key == "no. points":
                npoints = int(value)
            elif key == "variables":
                for _ in range(nvars or 0):
                    end = blob.index(b"\n", pos)
                    names.append(blob[pos:end].decode("latin-1").split()[1].lower())
                    pos = end + 1
            elif key == "binary":
                break
            elif key == "values":
                raise BlockError(f"{os.path.basename(path)}: ASCII raw files are not read")
        if nvars is None or npoints is None or len(names) != nvars:
            raise BlockError(f"{os.path.basename(path)}: raw header not understood")
        width = 2 if is_complex else 1
        count = nvars * npoints * width
        if pos + 8 * count > len(blob):
            raise BlockError(f"{os.path.basename(path)}: {npoints} points announced, fewer written")
        values = np.frombuffer(blob, dtype="<f8", count=count, offset=pos)
        pos += 8 * count
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        values = values.reshape(npoints, nvars)
        plots.append({name: values[:, k].copy() for k, name in enumerate(names)})
    if not plots:
        raise BlockError(f"{os.path.basename(path)}: no plot in the raw file")
    for plot in plots:
        for name, values in plot.items():
            if not np.all(np.isfinite(values)):
                raise BlockError(f"{os.path.basename(path)}: {name} holds NaN or infinity")
    return plots


def vector(data, name, where):
    if name not in data:
        raise BlockError(f"{where}: {name} is missing from the raw file")
    return data[name]


def crossings(t, v, level, rising):
    """Times at which v crosses level, interpolated between points."""
    a, b = v[:-1] - level, v[1:] - level
    if rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


# ---- printed figures -------------------------------------------------------------------------

def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: garbled figure {name}: {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: figure {name} is {text}")
    return value


def printed_figures(log, names, where):
    """Figures that a bench deck prints as `name = number` (echo or print)."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BlockError(f"{where}: garbled line {line.strip()!r}")
        value = number(match.group(2), words[0], where)
        if words[0] in found and found[words[0]] != value:
            raise BlockError(f"{where}: figure {words[0]} printed twice with different values")
        found[words[0]] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"{where}: figure {', '.join(missing)} missing from the log")
    return found


def result_lines(log, names, where, count=1):
    """Values that a block deck echoes as `result NAME VALUE`, each `count` times in order."""
    found = {n: [] for n in names}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "result" or words[1] not in found:
            continue
        if len(words) != 3:
            raise BlockError(f"{where}: garbled line {line.strip()!r}")
        found[words[1]].append(number(words[2], words[1], where))
    for name, values in found.items():
        if len(values) != count:
            raise BlockError(f"{where}: result {name} printed {len(values)} times, "
                             f"{count} expected")
    return {n: (v[0] if count == 1 else v) for n, v in found.items()}


def check_increasing(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{what}: a value is not a number")
    steps = np.diff(values)
    if np.any(steps <= 0):
        k = int(np.nonzero(steps <= 0)[0][0])
        raise BlockError(f"{what}: not increasing from entry {k} ({values[k]:.4g}) to entry "
                         f"{k + 1} ({values[k + 1]:.4g})")


# ---- pad and slicer --------------------------------------------------------------------------

def pad_figures(log):
    found = printed_figures(log, ["cap_ff", "series_r_ohm"], "pad")
    return {"cap_ff": found["cap_ff"], "series_r_ohm": found["series_r_ohm"]}


def aperture(log):
    return printed_figures(log, ["aperture_ps"], "slicer")["aperture_ps"]


# ---- CTLE ------------------------------------------------------------------------------------

def ctle_transfer(ac):
    frequency = np.real(vector(ac, "frequency", "ctle"))
    pad = vector(ac, "v(pad)", "ctle")
    transfer = (vector(ac, "v(outp)", "ctle") - vector(ac, "v(outn)", "ctle")) / pad
    if len(frequency) < 200:
        raise BlockError(f"ctle: {len(frequency)} frequencies, at least 200 wanted")
    if frequency[0] > 1.0001e6 or frequency[-1] < 4.999e10:
        raise BlockError(f"ctle: frequencies {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         "not 1 MHz to 50 GHz")
    check_increasing(frequency, "ctle frequencies")
    gain_dc = abs(transfer[0])
    at_1ghz = np.interp(9.0, np.log10(frequency), np.abs(transfer))
    return {"freq_hz": frequency.tolist(), "h_re": np.real(transfer).tolist(),
            "h_im": np.imag(transfer).tolist(), "gain_dc": float(gain_dc),
            "peaking_db": float(20 * math.log10(at_1ghz / gain_dc))}


def ctle_delay(step, vdd):
    """Pad (0.75 vdd) to the zero crossing of outp - outn, mean of the rising and falling step."""
    t = vector(step, "time", "ctle")
    pad = vector(step, "v(pad)", "ctle")
    out = vector(step, "v(outp)", "ctle") - vector(step, "v(outn)", "ctle")
    delays = []
    for rising in (True, False):
        at_pad = crossings(t, pad, 0.75 * vdd, rising)
        at_out = crossings(t, out, 0.0, rising)
        if len(at_pad) != 1 or len(at_out) != 1:
            raise BlockError(f"ctle: the {'rising' if rising else 'falling'} step crosses "
                             f"{len(at_pad)} times at the pad and {len(at_out)} at the output")
        delays.append(1e12 * (at_out[0] - at_pad[0]))
    return float(np.mean(delays)), delays


# ---- DAC -------------------------------------------------------------------------------------

def dac_lines(log):
    """The DC table (`dac CODE VOLTS`) and the slicer trips (`trip CODE VOLTS MEMORY BRACKETS`)."""
    table = {}
    trips = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("dac", "trip"):
            continue
        size = 3 if words[0] == "dac" else 5
        if len(words) != size or not words[1].isdigit():
            raise BlockError(f"thdac_table: garbled line {line.strip()!r}")
        code = int(words[1])
        values = [number(w, f"{words[0]} {code}", "thdac_table") for w in words[2:]]
        target = table if words[0] == "dac" else trips
        if code in target:
            raise BlockError(f"thdac_table: code {code} printed twice")
        target[code] = values[0] if words[0] == "dac" else values
    missing = [c for c in range(CODES) if c not in table]
    if missing:
        raise BlockError(f"thdac_table: DAC value of code {missing[0]} missing "
                         f"({len(missing)} codes missing)")
    for code in (16, 64, 112):
        if code not in trips:
            raise BlockError(f"thdac_table: slicer trip at code {code} missing")
    return [table[c] for c in range(CODES)], trips


def dac_thresholds(table, trips):
    """Refer thp - thn to the slicer input: the measured trips' distance from the DAC's value,
    interpolated between measured codes, added to every code's value. The line through the
    trips and their distance from it are returned for the report."""
    codes = sorted(trips)
    dac = np.array([table[c] for c in codes])
    trip = np.array([trips[c][0] for c in codes])
    factor, offset = np.polyfit(dac, trip, 1)
    codes_all = np.arange(len(table))
    referral = np.interp(codes_all, codes, trip - dac)
    # Continue the end segments' lines beyond the outermost measured codes
    low, high = codes_all < codes[0], codes_all > codes[-1]
    slope_low = (trip - dac)[1] - (trip - dac)[0]
    slope_high = (trip - dac)[-1] - (trip - dac)[-2]
    referral[low] = (trip - dac)[0] + slope_low * (codes_all[low] - codes[0]) / (codes[1] - codes[0])
    referral[high] = (trip - dac)[-1] + slope_high * (codes_all[high] - codes[-1]) / (codes[-1] - codes[-2])
    threshold = np.asarray(table) + referral
    residual = trip - (offset + factor * dac)
    return 1e3 * threshold, factor, 1e3 * offset, 1e3 * residual


def settling(data, final):
    """Time constant of thp - thn after the code step, from a first-order fit to its samples
    just before each deciding clock edge, between 50 % and 2 % of the step left."""
    t = vector(data, "time", "thdac_tau")
    value = vector(data, "v(thp)", "thdac_tau") - vector(data, "v(thn)", "thdac_tau")
    samples = np.arange(1, int(t[-1] * 1e9)) * 1e-9 + 0.45e-9
    samples = samples[samples < t[-1]]
    left = np.interp(samples, t, value) - final
    start = left[0]
    after = samples > 2.1e-9
    share = left / start
    use = after & (share < 0.5) & (share > 0.02)
    if np.count_nonzero(use) < 8:
        raise BlockError(f"thdac_tau: {np.count_nonzero(use)} samples between 50 % and 2 % of "
                         "the step, at least 8 wanted")
    slope, intercept = np.polyfit(samples[use], np.log(share[use]), 1)
    if slope >= 0:
        raise BlockError("thdac_tau: thp - thn does not settle towards the new code")
    spread = np.std(np.log(share[use]) - (intercept + slope * samples[use]))
    return -1e9 / slope, 1e3 * start, float(spread)


# ---- clock path ------------------------------------------------------------------------------

def gray_to_binary(gray):
    step = 0
    while gray:
        step ^= gray
        gray >>= 1
    return step


def code_changes(t, bits, vdd, first=0, last=STEPS - 1):
    """Times at which the step count moves, decoded from the Gray code on the pins, and the end
    of the last step's window: the count must run first, first + 1, .. last in order, and may
    move on once more after last, where the last window ends."""
    gray = np.zeros(len(t), dtype=int)
    for i, v in enumerate(bits):
        gray |= (v > 0.5 * vdd).astype(int) << i
    steps = np.array([gray_to_binary(int(g)) for g in gray])
    change = np.nonzero(np.diff(steps))[0] + 1
    sequence = [int(steps[0])] + [int(steps[i]) for i in change]
    wanted = list(range(first, last + 1))
    if sequence == wanted:
        return t[change], t[-1]
    if sequence == wanted + [last + 1]:
        return t[change[:-1]], t[change[-1]]
    raise BlockError(f"clock_path: the pins count {sequence[:6]} .. {sequence[-3:]}, "
                     f"not {first} to {last} in Gray code")


def clock_edges(data, vdd, where, steady=True):
    """Rising crossings of the pad (0.75 vdd), ck_e and ck_o (vdd/2), and the pad's falling
    ones. A bank clock's pulse under 300 ps or over 700 ps after the path's first 10 ns fails:
    an edge was lost or added, or a runt passed; so does a steady pad clock edge 10 ps or more
    off its line."""
    t = vector(data, "time", where)
    pad = vector(data, "v(ckpad)", where)
    edges = {"pad_rise": crossings(t, pad, 0.75 * vdd, True),
             "pad_fall": crossings(t, pad, 0.75 * vdd, False)}
    for net in ("ck_e", "ck_o"):
        wave = vector(data, f"v({net})", where)
        edges[net] = crossings(t, wave, 0.5 * vdd, True)
        both = np.sort(np.concatenate((edges[net], crossings(t, wave, 0.5 * vdd, False))))
        widths = np.diff(both[both > START_S])
        if len(widths) and (widths.min() < 300e-12 or widths.max() > 700e-12):
            raise BlockError(f"{where}: a pulse of {1e12 * widths.min():.0f} to "
                             f"{1e12 * widths.max():.0f} ps at {net}: an edge was lost or added")
    for name, times in edges.items():
        if len(times) < 3:
            raise BlockError(f"{where}: {len(times)} crossings of {name}, at least 3 wanted")

    # take a steady pad clock's edges from their straight line, which the time step's
    # interpolation error leaves out
    if steady:
        for name in ("pad_rise", "pad_fall"):
            times = edges[name]
            n = np.arange(len(times))
            line = np.polyval(np.polyfit(n[times > 5e-9], times[times > 5e-9], 1), n)
            if np.max(np.abs(times - line)[times > 5e-9]) > 10e-12:
                raise BlockError(f"{where}: a pad clock edge lies "
                                 f"{1e12 * np.max(np.abs(times - line)[times > 5e-9]):.1f} ps "
                                 "from the steady clock's line")
            edges[name] = line
    return edges


def phase_after(edge, references):
    """Delay of an edge after the last reference edge before it, in ps (0 to one period)."""
    before = references[references <= edge]
    if len(before) == 0:
        raise BlockError(f"clock_path: no pad edge before the edge at {1e9 * edge:.3f} ns")
    return 1e12 * (edge - before[-1])


def unwrap(phases):
    """A table of phases taken modulo one period, made continuous from its first entry."""
    out = [float(phases[0])]
    for value in phases[1:]:
        step = (value - out[-1] + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
        out.append(out[-1] + step)
    return out


def clock_table(data, vdd, settle_ps=CODE_SETTLE_PS, first=0, last=STEPS - 1):
    """Pad to ck_e (bank E) and pad to ck_o (bank O) phase at every step count from first to
    last, from one run that counts the code up while the clock runs: in each code's window the
    last rising edge of each bank clock that comes settle_ps or more after the code moved.
    Phases are taken from the last pad edge of the bank's own direction (rising for E, falling
    for O), made continuous over the codes; bank O's displacement is its edge less bank E's,
    modulo one period, less half a period."""
    t = vector(data, "time", "clock_path")
    change, end = code_changes(t, [vector(data, f"v(c{i})", "clock_path") for i in range(6)],
                               vdd, first, last)
    window_start = np.concatenate(([max(change[0] - (change[1] - change[0]), 0.0)]
                                   if len(change) > 1 else [0.0], change)) + settle_ps * 1e-12
    window_end = np.concatenate((change, [end]))
    edges = clock_edges(data, vdd, "clock_path")
    rise, fall, duty, repeat = [], [], [], []
    for k in range(last - first + 1):
        inside = {}
        for net in ("ck_e", "ck_o"):
            times = edges[net]
            inside[net] = times[(times >= window_start[k]) & (times < window_end[k])]
            if len(inside[net]) == 0:
                raise BlockError(f"clock_path: no rising edge of {net} in the window of step "
                                 f"{first + k}, {settle_ps:.0f} ps or more after its code moved; "
                                 "the window is too short for this path")
        e, o = inside["ck_e"][-1], inside["ck_o"][-1]
        rise.append(phase_after(e, edges["pad_rise"]))
        fall.append(phase_after(o, edges["pad_fall"]))
        duty.append((1e12 * (o - e)) % PERIOD_PS - UI_PS)
        for net, last_edge in (("ck_e", e), ("ck_o", o)):
            if len(inside[net]) > 1:
                earlier = inside[net][-2]
                reference = "pad_rise" if net == "ck_e" else "pad_fall"
                gap = (phase_after(last_edge, edges[reference])
                       - phase_after(earlier, edges[reference]))
                repeat.append(abs((gap + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2))
    rise, fall = unwrap(rise), unwrap(fall)

    # bank O's table sits within half a period of bank E's
    shift = PERIOD_PS * np.round((rise[0] - fall[0]) / PERIOD_PS)
    fall = list(np.add(fall, shift))
    return {"rise_ps": rise, "fall_ps": fall, "duty_ps": duty,
            "repeat_ps": max(repeat) if repeat else None, "repeat_count": len(repeat)}


def clock_path(runs, vdd):
    """The stepped phase table of both banks at every code, joined from the clock-path runs of
    CLOCK_SPANS ({name: raw data}), each span continued from the one before across the seam."""
    path = {"rise_ps": [], "fall_ps": [], "duty_ps": [], "repeat_ps": [], "repeat_count": 0}
    for name, (first, last) in CLOCK_SPANS.items():
        if name not in runs:
            raise BlockError(f"clock_path: the run {name} is missing")
        span = clock_table(runs[name], vdd, CODE_SETTLE_PS, first, last)
        if path["rise_ps"]:
            # continue the first span's table across the seam
            for key in ("rise_ps", "fall_ps"):
                seam = span[key][0] - path[key][-1]
                span[key] = list(np.subtract(span[key], PERIOD_PS * np.floor(seam / PERIOD_PS)))
        for key in ("rise_ps", "fall_ps", "duty_ps"):
            path[key] += list(span[key])
        if span["repeat_ps"] is not None:
            path["repeat_ps"].append(span["repeat_ps"])
        path["repeat_count"] += span["repeat_count"]
    path["repeat_ps"] = max(path["repeat_ps"]) if path["repeat_ps"] else None
    if len(path["rise_ps"]) != STEPS:
        raise BlockError(f"clock_path: {len(path['rise_ps'])} codes measured, {STEPS} wanted")
    return path


def check_phase_steps(table, name):
    """Fail unless a phase table rises at every code by less than a quarter period."""
    steps = np.diff(table)
    if len(steps) and (steps.min() <= 0 or steps.max() > PERIOD_PS / 4):
        k = int(np.argmax((steps <= 0) | (steps > PERIOD_PS / 4)))
        raise BlockError(f"clock_path: the settled {name} phase steps by {steps[k]:.1f} ps "
                         f"from step {k} to {k + 1}: not a rotator's even steps")


def integral_error(table):
    """Largest deviation of a phase table from its least-squares straight line (ps)."""
    codes = np.arange(len(table))
    fit = np.polyval(np.polyfit(codes, table, 1), codes)
    return float(np.max(np.abs(np.asarray(table) - fit)))


def modulation(times, frequency):
    """Amplitude (ps) and delay (s) of a sinusoid of `frequency` in a train of edges, fitted
    with their straight line as A sin(2 pi f (t - delay)); delay within one period of the
    sinusoid."""
    n = np.arange(len(times))
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones(len(times)), n * 1e-9))
    (a, b, _, _), *_ = np.linalg.lstsq(basis, times, rcond=None)
    amplitude = math.hypot(a, b)
    delay = (-math.atan2(b, a) / (2 * math.pi * frequency)) % (1 / frequency)
    return 1e12 * amplitude, delay


def jitter_transfer(data, vdd, frequency, start, stop, where):
    """Delay of the pad clock's edge modulation to ck_e's and ck_o's rising edges (ps each),
    fitted over [start, stop], the amplitudes at the pad, ck_e and ck_o (ps), and the settled
    duty error over the same span (ps; bank O less bank E less half a period, averaged)."""
    edges = clock_edges(data, vdd, where, steady=False)
    cycles = (stop - start) * frequency
    if cycles < 10 - 1e-6:
        raise BlockError(f"{where}: {cycles:.1f} cycles of the modulation fitted, 10 wanted")
    fitted = {}
    for name in ("pad_rise", "ck_e", "ck_o"):
        times = edges[name][(edges[name] >= start) & (edges[name] <= stop)]
        if len(times) < 8 * cycles:
            raise BlockError(f"{where}: {len(times)} edges of {name} in the fit, "
                             f"{8 * cycles:.0f} or more wanted")
        fitted[name] = modulation(times, frequency)
    pad_amplitude, pad_delay = fitted["pad_rise"]
    out = {"pad_ps": pad_amplitude}
    for name in ("ck_e", "ck_o"):
        amplitude, delay = fitted[name]
        if not 0.5 < amplitude / pad_amplitude < 2.0:
            raise BlockError(f"{where}: {name} carries {amplitude:.2f} ps of the pad's "
                             f"{pad_amplitude:.2f} ps modulation")
        out[name + "_ps"] = amplitude
        out[name + "_delay_ps"] = 1e12 * ((delay - pad_delay) % (1 / frequency))

    # pair each ck_e edge in the span with the next ck_o edge
    e = edges["ck_e"][(edges["ck_e"] >= start) & (edges["ck_e"] <= stop)]
    o = edges["ck_o"][edges["ck_o"] > e[0]]
    pairs = min(len(e), len(o))
    out["duty_ps"] = float(np.mean((1e12 * (o[:pairs] - e[:pairs])) % PERIOD_PS - UI_PS))
    return out


def clock_phase_at(data, vdd, where):
    """Pad to ck_e phase of the last rising edge (ps, 0 to one period), and how much it moved
    from the edge before."""
    edges = clock_edges(data, vdd, where)
    last = phase_after(edges["ck_e"][-1], edges["pad_rise"])
    before = phase_after(edges["ck_e"][-2], edges["pad_rise"])
    return last, abs((last - before + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2)


def vernier_table(log):
    """Delay to ck_e's rising and falling edge at each vernier code (ps), from the lines that
    the vernier deck echoes: `code K: vernier rise A ps fall B ps, to ck_e rise C ps fall D ps`."""
    pattern = re.compile(r"code (\d+): vernier rise (\S+) ps fall (\S+) ps, "
                         r"to ck_e rise (\S+) ps fall (\S+) ps")
    rise, fall = {}, {}
    for line in log.splitlines():
        if not line.startswith("code "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise BlockError(f"vernier: garbled line {line.strip()!r}")
        code = int(match.group(1))
        if code in rise:
            raise BlockError(f"vernier: code {code} printed twice")
        rise[code] = number(match.group(4), f"code {code} rise", "vernier")
        fall[code] = number(match.group(5), f"code {code} fall", "vernier")
    missing = [c for c in range(VERNIER_CODES) if c not in rise]
    if missing or len(rise) != VERNIER_CODES:
        raise BlockError(f"vernier: delays of codes {missing or sorted(rise)} missing or extra, "
                         f"codes 0 to {VERNIER_CODES - 1} wanted")
    table = {"codes": list(range(VERNIER_CODES)),
             "rise_ps": [rise[c] for c in range(VERNIER_CODES)],
             "fall_ps": [fall[c] for c in range(VERNIER_CODES)], "held_code": VERNIER_HELD}
    check_increasing(table["rise_ps"], "vernier delay to ck_e rising")
    check_increasing(table["fall_ps"], "vernier delay to ck_e falling")
    return table


# ---- running the decks -----------------------------------------------------------------------

def corner_of(env):
    def need(key):
        if not env.get(key):
            raise BlockError(f"{key} is not set: run through signoff (a command bench)")
        return env[key]
    return {"name": need("SIGNOFF_CORNER"), "process": need("SIGNOFF_PROCESS"),
            "vdd": float(need("SIGNOFF_VDD")), "temp": float(need("SIGNOFF_TEMP")),
            "res": env.get("SIGNOFF_RES") or "typ", "cap": env.get("SIGNOFF_CAP") or "typ"}


def replace_line(text, source, old, new):
    """The deck's text with the start of one line replaced; the line must be there once."""
    if text.count(old) != 1:
        raise BlockError(f"{source}: the line '{old}' is missing or not single")
    return text.replace(old, new)


def write_decks(folder, header, netlist, decks=DECKS):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(pdk):
        raise BlockError("PDK_ROOT is not set to the kit's folder")
    os.makedirs(folder, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(init) + "\n")
    for name, source in decks:
        with open(os.path.join(ROOT, source)) as f:
            text = f.read()

        # Give each clock-path run its span of codes, or its held code, and its own raw file
        if name in CLOCK_SPANS:
            first, last = CLOCK_SPANS[name]
            text = replace_line(text, source, ".param kfirst=0 klast=63",
                                f".param kfirst={first} klast={last}")
            text = replace_line(text, source, "write dline.raw", f"write {name}.raw")
        if name.startswith("clock_jitter_"):
            code = int(name.rsplit("_", 1)[1])
            text = replace_line(text, source, ".param code=0", f".param code={code}")
            text = replace_line(text, source, "write clock_jitter.raw", f"write {name}.raw")

        if name == "thdac_table":
            text = replace_line(text, source, "compose tcodes values 64 63 96 112 32 16", DAC_CODES)

        # Reach the route's ladder from the run folder
        text = text.replace(".include channel/", f".include {ROOT}/channel/")
        lines = text.splitlines()
        lines[1:1] = [f".include {header}", f".include {netlist}"]
        with open(os.path.join(folder, name + ".sp"), "w") as f:
            f.write("\n".join(lines) + "\n")


FATAL = re.compile(r"^\s*Error\b|simulation\(s\) aborted|[Tt]imestep too small"
                   r"|Too many iterations without convergence")


# ---- the shared store of finished runs -------------------------------------------------------
# The model and lane benches of a corner, and a planted fault's copy, run many of the same decks.
# A finished run is kept under a key of everything that can change its result: the deck, the
# included files, the corner's header, the kit files it names, the subcircuits the deck reaches
# in the netlist, the simulator's start-up file and version. A bench that finds a run under its
# key takes that run's raw files and log; one that finds the run still going waits for it.

def store_folder():
    """The store: ANDEYE_BLOCK_STORE (make test points every copy at one), else build/blocks."""
    return os.environ.get("ANDEYE_BLOCK_STORE") or os.path.join(ROOT, "build", "blocks")


def subcircuits(text):
    """Every .subckt of a netlist by name (lower case), with its text."""
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if head == ".ends":
                found[name] = "\n".join(lines)
                name = None
    return found


def instanced(text):
    """Names an X line of a text may instantiate: its words that carry no '='."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            names.update(w.lower() for w in words[1:] if "=" not in w)
    return names


def file_stamp(path):
    """A kit or tool file as its path, size and time of change."""
    try:
        st = os.stat(path)
        return f"{path} {st.st_size} {st.st_mtime_ns}"
    except OSError:
        return f"{path} missing"


def expand_includes(text, depth=0):
    """The text with each .include of a project file replaced by that file's text."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if (depth < 4 and len(words) == 2 and words[0].lower() == ".include"
                and words[1].startswith(ROOT + os.sep)):
            with open(words[1]) as f:
                out.append(expand_includes(f.read(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


SIMULATOR = None


def simulator_version():
    global SIMULATOR
    if SIMULATOR is None:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        SIMULATOR = done.stdout.strip() + file_stamp(shutil.which("ngspice") or "ngspice")
    return SIMULATOR


def deck_key(folder, name, header, netlist):
    """The store's key of one written deck."""
    with open(os.path.join(folder, name + ".sp")) as f:
        deck = expand_includes("\n".join(line for line in f.read().splitlines()
                                         if line.split()[1:2] not in ([header], [netlist])))
    with open(header) as f:
        head = f.read()
    with open(netlist) as f:
        cells = subcircuits(f.read())
    with open(os.path.join(folder, ".spiceinit")) as f:
        init = f.read()

    # Follow the deck's instances through the netlist's subcircuits
    reached, todo = set(), instanced(deck)
    while todo:
        cell = todo.pop()
        if cell in cells and cell not in reached:
            reached.add(cell)
            todo |= instanced(cells[cell])
    kit = [file_stamp(w.split()[1]) for w in head.splitlines()
           if w.split()[:1] and w.split()[0].lower() in (".lib", ".include") and len(w.split()) > 1]
    kit += [file_stamp(w.split()[1]) for w in init.splitlines() if w.startswith("osdi ")]
    digest = hashlib.sha256()
    for part in [deck, head, init, simulator_version()] + kit + [cells[c] for c in sorted(reached)]:
        digest.update(part.encode())
        digest.update(b"\0")
    return f"{name}-{digest.hexdigest()[:24]}"


def outputs(folder, name):
    """The raw files a deck wrote: NAME.raw or NAME_*.raw."""
    return sorted(f for f in os.listdir(folder)
                  if f.endswith(".raw") and (f == name + ".raw" or f.startswith(name + "_")))


def take_stored(store, key, folder, name):
    """Copy a finished run's raw files and log into the folder; False if none is stored."""
    kept = os.path.join(store, key)
    if not os.path.exists(os.path.join(kept, "finished")):
        return False
    for item in os.listdir(kept):
        if item != "finished":
            shutil.copyfile(os.path.join(kept, item), os.path.join(folder, item))
    return True


def keep_run(store, key, folder, name):
    """Copy a finished run's raw files and log into the store."""
    kept = os.path.join(store, key)
    os.makedirs(kept, exist_ok=True)
    for item in outputs(folder, name) + [name + ".log"]:
        shutil.copyfile(os.path.join(folder, item), os.path.join(kept, item))
    with open(os.path.join(kept, "finished"), "w") as f:
        f.write(f"{name} finished in {folder}\n")


def run_decks(folder, jobs, header, netlist, decks=DECKS):
    """Run the decks in ngspice batch mode, at most `jobs` at a time, or take each one's finished
    run from the store; return their seconds and the names taken. After a failure no deck starts,
    and the running ones are stopped."""
    store = store_folder()
    os.makedirs(store, exist_ok=True)
    keys = {name: deck_key(folder, name, header, netlist) for name, _ in decks}
    waiting = list(decks)
    running = {}
    seconds = {}
    taken = set()
    failed = []
    held = set()
    while running or (waiting and not failed):
        for entry in list(waiting):
            if failed or len(running) >= jobs:
                break
            name, source = entry

            # Claim the deck's key, or come back to it while another bench runs it
            lock = open(os.path.join(store, keys[name] + ".lock"), "w")
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                lock.close()
                if name not in held:
                    held.add(name)
                    print(f"blocks: waiting for {name}, which another bench is running", flush=True)
                continue
            waiting.remove(entry)
            if take_stored(store, keys[name], folder, name):
                lock.close()
                seconds[name] = 0.0
                taken.add(name)
                print(f"blocks: {name} taken from the store, {os.path.join(store, keys[name])} "
                      "(the same deck, header, cells and simulator)", flush=True)
                continue
            log = open(os.path.join(folder, name + ".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[name] = (process, log, time.monotonic(), lock)
            print(f"blocks: started {name} ({source})", flush=True)
        time.sleep(0.2)
        for name in list(running):
            process, log, started, lock = running[name]
            if process.poll() is None:
                continue
            log.close()
            seconds[name] = time.monotonic() - started
            del running[name]
            if failed:
                lock.close()
                print(f"blocks: {name} stopped", flush=True)
                continue
            with open(os.path.join(folder, name + ".log"), errors="replace") as f:
                bad = [line.strip() for line in f if FATAL.search(line)]
            if process.returncode != 0 or bad:
                lock.close()
                why = f"exit {process.returncode}" + (f", {bad[0]!r}" if bad else "")
                print(f"blocks: {name} FAILED after {seconds[name]:.1f} s ({why}); "
                      f"see {os.path.join(folder, name + '.log')}", flush=True)
                failed.append(name)
                for still_running, _, _, other in running.values():
                    still_running.terminate()
            else:
                keep_run(store, keys[name], folder, name)
                lock.close()
                print(f"blocks: {name} done in {seconds[name]:.1f} s", flush=True)
    if failed:
        raise BlockError(f"ngspice failed in {', '.join(failed)}")
    return seconds, taken


def named_decks(names):
    """The entries of DECKS by name, in DECKS's order; an unknown or repeated name fails."""
    known = dict(DECKS)
    unknown = [name for name in names if name not in known]
    if unknown or not names or len(set(names)) != len(names):
        raise BlockError(f"block runs {', '.join(unknown or names) or '(none)'}: not a list of "
                         f"distinct decks of {', '.join(known)}")
    return [(name, source) for name, source in DECKS if name in names]


def run_named(rundir, header, netlist, names, jobs=None):
    """Run the named decks alone at one corner through the store, as run() would, in
    RUNDIR/blocks; return that folder, each run's seconds and the names taken from the store.
    A deck that another bench is running is waited for, so each runs once a corner."""
    decks = named_decks(names)
    jobs = jobs or int(os.environ.get("ANDEYE_BLOCK_JOBS") or min(8, os.cpu_count() or 1))
    folder = os.path.join(rundir, "blocks")
    print(f"blocks: {', '.join(name for name, _ in decks)} in {folder} through the store "
          f"{store_folder()}, {jobs} at a time", flush=True)
    write_decks(folder, header, netlist, decks)
    seconds, taken = run_decks(folder, jobs, header, netlist, decks)
    return folder, seconds, taken


def read_log(folder, name):
    with open(os.path.join(folder, name + ".log"), errors="replace") as f:
        return f.read()


def measure(folder, vdd):
    """Every parameter of the model from the runs' logs and raw files."""
    raw = lambda name: read_raw(os.path.join(folder, name))[0]

    pad = pad_figures(read_log(folder, "pad"))

    ctle = ctle_transfer(raw("ctle_ac.raw"))
    ctle["delay_ps"], ctle_edges = ctle_delay(raw("ctle_step.raw"), vdd)
    ctle_log = read_log(folder, "ctle")
    if "Using KLU" in ctle_log:
        raise BlockError("ctle: the noise ran on KLU, which breaks .noise")
    noise = result_lines(ctle_log, ["noise_v_rms"], "ctle")["noise_v_rms"]
    ctle["noise_mv_rms"] = 1e3 * noise

    table, trips = dac_lines(read_log(folder, "thdac_table"))
    threshold, factor, offset, residual = dac_thresholds(table, trips)
    check_increasing(threshold, "DAC threshold table")
    final = result_lines(read_log(folder, "thdac_tau"), ["final_v"], "thdac_tau")["final_v"]
    tau_ns, step_mv, spread = settling(raw("thdac_tau.raw"), final)
    thdac = {"codes": list(range(CODES)), "threshold_mv": threshold.tolist(),
             "step_mv_max": float(np.max(np.diff(threshold))), "tau_ns": tau_ns}

    slicer = {"aperture_ps": aperture(read_log(folder, "slicer")),
              "memory_mv": abs(1e3 * trips[64][1])}

    # phase table of both banks, from the two spans
    path = clock_path({name: raw(name + ".raw") for name in CLOCK_SPANS}, vdd)

    # jitter-transfer delay at codes 0 to 28, the mean of both banks
    transfer = {}
    for code in JITTER_CODES:
        transfer[code] = jitter_transfer(raw(f"clock_jitter_{code}.raw"), vdd, MODULATION_HZ,
                                         JITTER_LEAD_S, JITTER_LEAD_S + JITTER_FIT_S,
                                         f"clock_jitter_{code}")
    delays = [0.5 * (transfer[c]["ck_e_delay_ps"] + transfer[c]["ck_o_delay_ps"])
              for c in JITTER_CODES]

    # Settle the phase table's duty: the stepping runs give each code 4 ns, while the
    # limiter's trim settles over tens of ns, so take the duty from the runs that hold their
    # code (the trim moves both edges, half each, so the banks' centre stays as measured).
    held = [transfer[c]["duty_ps"] for c in JITTER_CODES]
    span = JITTER_CODES[-1] + (JITTER_CODES[1] - JITTER_CODES[0])
    settled = np.interp(np.arange(STEPS) % span, JITTER_CODES + [span], held + [held[0]])
    stepping_duty = list(path["duty_ps"])
    moved = np.subtract(stepping_duty, settled)
    path["rise_ps"] = list(np.add(path["rise_ps"], moved / 2))
    path["fall_ps"] = list(np.subtract(path["fall_ps"], moved / 2))
    check_phase_steps(path["rise_ps"], "rising (bank E)")
    check_phase_steps(path["fall_ps"], "bank O")

    # place the phase table within half a period of the jitter's delay at code 0
    shift = PERIOD_PS * np.round((delays[0] - path["rise_ps"][0]) / PERIOD_PS)
    rise = list(np.add(path["rise_ps"], shift))
    fall = list(np.add(path["fall_ps"], shift))

    # sensitivity to supply at code 32
    supplies = result_lines(read_log(folder, "clock_vdd"), ["supply_v"], "clock_vdd", 2)
    low, high = supplies["supply_v"]
    if abs(low - (vdd - SUPPLY_STEP_V)) > 1e-4 or abs(high - (vdd + SUPPLY_STEP_V)) > 1e-4:
        raise BlockError(f"clock_vdd: supplies {low} and {high} V, not vdd -+ 30 mV")
    phase_low, moved_low = clock_phase_at(raw("clock_vdd_low.raw"), low, "clock_vdd")
    phase_high, moved_high = clock_phase_at(raw("clock_vdd_high.raw"), high, "clock_vdd")
    drop = (phase_low - phase_high + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
    clock = {"steps": list(range(STEPS)), "rise_ps": rise, "fall_ps": fall,
             "duty_ps": settled.tolist(),
             "duty_err_ps": float(np.max(np.abs(held))),
             "phase_inl_ps": max(integral_error(rise), integral_error(fall)),
             "jitter_codes": JITTER_CODES, "jitter_delay_ps": delays,
             "ps_per_mv": drop / (1e3 * (high - low))}

    vernier = vernier_table(read_log(folder, "vernier"))

    notes = {"stepping_duty_ps": stepping_duty,
             "ctle_edges": ctle_edges, "dac_factor": factor, "dac_offset_mv": offset,
             "dac_residual_mv": residual.tolist(), "trips": trips, "tau_start_mv": step_mv,
             "tau_spread": spread, "path": path, "transfer": transfer,
             "supply_phases": (phase_low, phase_high),
             "supply_moved": max(moved_low, moved_high)}
    return {"pad": pad, "ctle": ctle, "thdac": thdac, "slicer": slicer, "clock": clock,
            "vernier": vernier}, notes


# ---- report ----------------------------------------------------------------------------------

def report(params, notes):
    ctle, thdac, clock = params["ctle"], params["thdac"], params["clock"]
    say = lambda text: print("blocks: " + text, flush=True)
    say(f"pad {params['pad']['cap_ff']:.1f} fF, {params['pad']['series_r_ohm']:.1f} ohm to core")
    say(f"CTLE gain {ctle['gain_dc']:.3f} at 1 MHz, peaking {ctle['peaking_db']:.2f} dB at 1 GHz, "
        f"delay {ctle['delay_ps']:.1f} ps (rising {notes['ctle_edges'][0]:.1f}, falling "
        f"{notes['ctle_edges'][1]:.1f}), noise {ctle['noise_mv_rms']:.3f} mV rms to 20 GHz")
    residual = ", ".join(f"{r:+.3f}" for r in notes["dac_residual_mv"])
    measured = ", ".join(str(c) for c in sorted(notes["trips"]))
    say(f"DAC referred to the slicer input by its trips at codes {measured}, interpolated "
        f"between them; the line through them is {notes['dac_factor']:.4f} x (thp - thn) "
        f"{notes['dac_offset_mv']:+.3f} mV (residuals {residual} mV)")
    say(f"DAC largest step {thdac['step_mv_max']:.3f} mV, reach {thdac['threshold_mv'][-1]:.1f} "
        f"up and {-thdac['threshold_mv'][0]:.1f} down, settling {thdac['tau_ns']:.2f} ns "
        f"(a {notes['tau_start_mv']:.1f} mV step, fit spread {notes['tau_spread']:.3f})")
    say("DAC threshold at the slicer input, mV, 16 codes a row:")
    for row in range(0, CODES, 16):
        cells = " ".join(f"{v:7.2f}" for v in thdac["threshold_mv"][row:row + 16])
        print(f"  {row:3d}-{row + 15:3d} {cells}", flush=True)
    say(f"slicer aperture {params['slicer']['aperture_ps']:.1f} ps after the clock's vdd/2 "
        f"crossing, memory {params['slicer']['memory_mv']:.3f} mV (trip after a full-scale 0 "
        "less after a full-scale 1, code 64)")
    path = notes["path"]
    repeat = ("no window held a second edge of a bank" if path["repeat_ps"] is None else
              f"in the {path['repeat_count']} windows that held a second edge of a bank, the two "
              f"agreed within {path['repeat_ps']:.2f} ps")
    say(f"clock path: two runs of the dline bench's deck stepping the rotator's code every 4 ns, "
        f"edges taken {CODE_SETTLE_PS:.0f} ps or more after a code moved; {repeat}")
    say(f"duty while stepping (bank O less bank E less half a period, {CODE_SETTLE_PS / 1000:.1f} "
        "to 4 ns after each code write), ps, 16 codes a row:")
    for row in range(0, STEPS, 16):
        cells = " ".join(f"{d:+5.1f}" for d in notes["stepping_duty_ps"][row:row + 16])
        print(f"  {row:2d}-{row + 15:2d} {cells}", flush=True)
    say("clock path with the trim settled, pad to ck_e rising (bank E) / pad falling to ck_o "
        "rising (bank O), ps, 8 codes a row:")
    for row in range(0, STEPS, 8):
        cells = " ".join(f"{r:7.1f}/{f:<7.1f}" for r, f in
                         zip(clock["rise_ps"][row:row + 8], clock["fall_ps"][row:row + 8]))
        print(f"  {row:2d}-{row + 7:2d} {cells}", flush=True)
    say("settled duty, from the held runs at codes 0 to 28 repeated every 32 codes, ps, 16 "
        "codes a row:")
    for row in range(0, STEPS, 16):
        cells = " ".join(f"{d:+5.1f}" for d in clock["duty_ps"][row:row + 16])
        print(f"  {row:2d}-{row + 15:2d} {cells}", flush=True)
    steps = np.diff(clock["rise_ps"]), np.diff(clock["fall_ps"])
    say(f"clock path phase step {min(s.min() for s in steps):.1f} to "
        f"{max(s.max() for s in steps):.1f} ps, integral error {clock['phase_inl_ps']:.1f} ps, "
        f"duty error {clock['duty_err_ps']:.1f} ps")
    transfer = notes["transfer"]
    say("jitter-transfer delay, pad to ck_e / ck_o, ps, and the modulation's amplitude at the "
        "pad, ck_e and ck_o (10 ps, 100 MHz driven, fitted over ten cycles):")
    for code in JITTER_CODES:
        entry = transfer[code]
        print(f"  code {code:2d}: {entry['ck_e_delay_ps']:6.1f} / {entry['ck_o_delay_ps']:6.1f} "
              f"ps; {entry['pad_ps']:.2f}, {entry['ck_e_ps']:.2f}, {entry['ck_o_ps']:.2f} ps; "
              f"settled duty {entry['duty_ps']:+.1f} ps", flush=True)
    vernier = params["vernier"]
    say(f"vernier to ck_e rising / falling, codes 0 to 7 (the phase table holds code "
        f"{vernier['held_code']}), ps:")
    print("  " + " ".join(f"{r:.1f}/{f:.1f}" for r, f in zip(vernier["rise_ps"],
                                                            vernier["fall_ps"])), flush=True)
    low, high = notes["supply_phases"]
    say(f"at code 32 the phase is {low:.1f} ps at vdd - 30 mV and {high:.1f} ps at vdd + 30 mV "
        f"(modulo one period), {clock['ps_per_mv']:.3f} ps per mV of supply drop (last edges "
        f"within {notes['supply_moved']:.2f} ps of the ones before)")


def run(rundir, header, netlist, corner_env, jobs=None):
    """Run the block decks at one corner through signoff's header and leaf cells, write
    RUNDIR/params.json and return its contents. corner_env holds signoff's SIGNOFF_CORNER,
    _PROCESS, _VDD, _TEMP, _RES and _CAP (os.environ of a command bench). jobs: decks at a
    time, else ANDEYE_BLOCK_JOBS, else up to eight."""
    corner = corner_of(corner_env)
    jobs = jobs or int(os.environ.get("ANDEYE_BLOCK_JOBS") or min(8, os.cpu_count() or 1))
    folder = os.path.join(rundir, "blocks")
    print(f"blocks: corner {corner['name']} ({corner['process']}, {corner['vdd']} V, "
          f"{corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}), decks in {folder}, "
          f"{jobs} at a time", flush=True)
    write_decks(folder, header, netlist)
    started = time.monotonic()
    seconds, taken = run_decks(folder, jobs, header, netlist)
    params, notes = measure(folder, corner["vdd"])
    params = {"corner": corner, **params,
              "runs": {name: {"deck": source, "seconds": round(seconds[name], 1),
                              "taken_from_store": name in taken}
                       for name, source in DECKS}}
    with open(os.path.join(rundir, "params.json"), "w") as f:
        json.dump(params, f, indent=1)
    report(params, notes)
    print(f"blocks: every run finished in {time.monotonic() - started:.0f} s wall; "
          f"{os.path.join(rundir, 'params.json')} written", flush=True)
    return params


def main():
    try:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise BlockError(f"{key} is not set: run through signoff (a command bench)")
        run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ)
    except BlockError as error:
        print(f"blocks: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
