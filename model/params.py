"""Block-run parameters"""

import json
import math

import numpy as np

UI_PS = 500.0
PERIOD_PS = 2 * UI_PS
DAC_CODES = 128
DELAY_STEPS = 64
VERNIER_CODES = 8
JITTER_CODES = list(range(0, 32, 4))
CTLE_POINTS_MIN = 200

SCALARS = {
    "corner": ["vdd", "temp"],
    "pad": ["cap_ff", "series_r_ohm"],
    "ctle": ["gain_dc", "peaking_db", "delay_ps", "noise_mv_rms"],
    "thdac": ["step_mv_max", "tau_ns"],
    "slicer": ["aperture_ps", "memory_mv"],
    "clock": ["duty_err_ps", "ps_per_mv", "phase_inl_ps"],
}
NAMES = {"corner": ["name", "process", "res", "cap"]}
POSITIVE = [("pad", "cap_ff"), ("ctle", "gain_dc"), ("thdac", "step_mv_max"),
            ("thdac", "tau_ns"), ("corner", "vdd")]


class ParamsError(ValueError):
    pass


def _section(raw, name):
    if name not in raw or not isinstance(raw[name], dict):
        raise ParamsError(f"params: section '{name}' is missing")
    return raw[name]


def _number(section, key, where):
    if key not in section:
        raise ParamsError(f"params: {where}.{key} is missing")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"params: {where}.{key} is not a finite number ({value!r})")
    return float(value)


def _array(section, key, where, length=None, min_length=None):
    if key not in section:
        raise ParamsError(f"params: {where}.{key} is missing")
    value = section[key]
    if not isinstance(value, list) or not all(
            isinstance(x, (int, float)) and not isinstance(x, bool) for x in value):
        raise ParamsError(f"params: {where}.{key} is not a list of numbers")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"params: {where}.{key} holds a value that is not finite")
    if length is not None and len(array) != length:
        raise ParamsError(f"params: {where}.{key} has {len(array)} values, {length} wanted")
    if min_length is not None and len(array) < min_length:
        raise ParamsError(f"params: {where}.{key} has {len(array)} values, at least "
                          f"{min_length} wanted")
    return array


def _increasing(array, where):
    step = np.diff(array)
    if np.any(step <= 0):
        k = int(np.argmax(step <= 0))
        raise ParamsError(f"params: {where} is not increasing at index {k} "
                          f"({array[k]:g} then {array[k + 1]:g})")


def check(raw):
    """The contract's keys, checked; lists become float arrays."""
    if not isinstance(raw, dict):
        raise ParamsError("params: the file does not hold a JSON object")
    out = {}

    # scalars and names
    for name, keys in SCALARS.items():
        section = _section(raw, name)
        out[name] = dict(section)
        for key in keys:
            out[name][key] = _number(section, key, name)
    for name, keys in NAMES.items():
        for key in keys:
            if not isinstance(raw[name].get(key), str):
                raise ParamsError(f"params: {name}.{key} is missing or not a string")
    for name, key in POSITIVE:
        if out[name][key] <= 0:
            raise ParamsError(f"params: {name}.{key} must be positive, is {out[name][key]:g}")

    # CTLE transfer
    ctle = raw["ctle"]
    freq = _array(ctle, "freq_hz", "ctle", min_length=CTLE_POINTS_MIN)
    _increasing(freq, "ctle.freq_hz")
    if freq[0] > 1.01e6 or freq[-1] < 0.99 * 50e9:
        raise ParamsError(f"params: ctle.freq_hz spans {freq[0]:g} to {freq[-1]:g} Hz, "
                          "1 MHz to 50 GHz wanted")
    out["ctle"]["freq_hz"] = freq
    out["ctle"]["h_re"] = _array(ctle, "h_re", "ctle", length=len(freq))
    out["ctle"]["h_im"] = _array(ctle, "h_im", "ctle", length=len(freq))

    # DAC table
    thdac = raw["thdac"]
    codes = _array(thdac, "codes", "thdac", length=DAC_CODES)
    if not np.array_equal(codes, np.arange(DAC_CODES)):
        raise ParamsError("params: thdac.codes must be 0 .. 127 in order")
    out["thdac"]["codes"] = codes.astype(int)
    out["thdac"]["threshold_mv"] = _array(thdac, "threshold_mv", "thdac", length=DAC_CODES)
    _increasing(out["thdac"]["threshold_mv"], "thdac.threshold_mv")

    # clock-path table
    clock = raw["clock"]
    steps = _array(clock, "steps", "clock", length=DELAY_STEPS)
    if not np.array_equal(steps, np.arange(DELAY_STEPS)):
        raise ParamsError("params: clock.steps must be 0 .. 63 in order")
    out["clock"]["steps"] = steps.astype(int)
    for key in ("rise_ps", "fall_ps"):
        out["clock"][key] = _array(clock, key, "clock", length=DELAY_STEPS)
        _increasing(out["clock"][key], f"clock.{key}")
    out["clock"]["duty_ps"] = _array(clock, "duty_ps", "clock", length=DELAY_STEPS)

    # jitter-transfer table: one half period of codes, where it repeats
    codes = _array(clock, "jitter_codes", "clock", length=len(JITTER_CODES))
    if not np.array_equal(codes, JITTER_CODES):
        raise ParamsError(f"params: clock.jitter_codes must be {JITTER_CODES}")
    out["clock"]["jitter_codes"] = codes.astype(int)
    delays = _array(clock, "jitter_delay_ps", "clock", length=len(JITTER_CODES))
    if np.any(delays <= 0):
        raise ParamsError("params: clock.jitter_delay_ps holds a delay that is not positive")
    out["clock"]["jitter_delay_ps"] = delays

    out["vernier"] = check_vernier(raw)

    # runs
    if not isinstance(raw.get("runs"), dict):
        raise ParamsError("params: section 'runs' is missing")
    out["runs"] = raw["runs"]
    return out


def check_vernier(raw):
    """The vernier's table: delay to ck_e's rising (bank E) and falling (bank O) edge at
    codes 0 .. 7, and the code held while the clock-path table was measured."""
    if not isinstance(raw.get("vernier"), dict):
        raise ParamsError("params: section 'vernier' is missing: these block runs predate the "
                          "vernier table (run the vernier deck with the block runs again)")
    vernier = raw["vernier"]
    out = dict(vernier)
    codes = _array(vernier, "codes", "vernier", length=VERNIER_CODES)
    if not np.array_equal(codes, np.arange(VERNIER_CODES)):
        raise ParamsError(f"params: vernier.codes must be 0 .. {VERNIER_CODES - 1} in order")
    out["codes"] = codes.astype(int)
    for key in ("rise_ps", "fall_ps"):
        out[key] = _array(vernier, key, "vernier", length=VERNIER_CODES)
        _increasing(out[key], f"vernier.{key}")
    held = _number(vernier, "held_code", "vernier")
    if held not in range(VERNIER_CODES):
        raise ParamsError(f"params: vernier.held_code must be a code 0 .. {VERNIER_CODES - 1}, "
                          f"is {held:g}")
    out["held_code"] = int(held)
    return out


def load(path):
    """params.json of a block run, checked."""
    try:
        with open(path) as f:
            raw = json.load(f)
    except FileNotFoundError:
        raise ParamsError(f"params: {path} does not exist") from None
    except json.JSONDecodeError as e:
        raise ParamsError(f"params: {path} is not JSON ({e})") from None
    return check(raw)


def dac_step(params, code):
    """Local DAC step at a code (mV), the larger of its two neighbours' steps."""
    table = params["thdac"]["threshold_mv"]
    steps = np.diff(table)
    return float(max(steps[max(code - 1, 0)], steps[min(code, len(steps) - 1)]))


def jitter_delay(params, step):
    """Jitter-transfer delay pad to ck_e at a step count (ps): the table repeats every half
    period of codes, because the rotator's weights only change sign there; linear between
    its points, round the half period."""
    codes = params["clock"]["jitter_codes"]
    delays = params["clock"]["jitter_delay_ps"]
    span = codes[-1] + (codes[1] - codes[0])
    at = step % span
    points = np.append(codes, span)
    return float(np.interp(at, points, np.append(delays, delays[0])))


def vernier_offsets(params, code):
    """Delay of banks E and O at a vernier code less at the code held in the clock-path table
    (ps)."""
    vernier = params["vernier"]
    held = vernier["held_code"]
    return (float(vernier["rise_ps"][code] - vernier["rise_ps"][held]),
            float(vernier["fall_ps"][code] - vernier["fall_ps"][held]))


def delay_step(params, step):
    """Local delay step at a step count (ps), the largest adjacent step of either edge."""
    worst = 0.0
    for key in ("rise_ps", "fall_ps"):
        table = params["clock"][key]
        gaps = np.diff(table)
        worst = max(worst, gaps[max(step - 1, 0)], gaps[min(step, len(gaps) - 1)])
    return float(worst)
