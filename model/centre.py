"""Choice of codes"""

import argparse

import numpy as np

from model import jitter, params as params_file, response, timing
from model.distribution import RESIDUAL_OFFSET_MV, TARGET_BER, VictimEye
from model.response import UI_PS

SLICERS = ("e0", "e1", "e2", "o0", "o1", "o2")
MARGIN_STEPS = 2


def adverse_mv(params):
    """Trip-point error charged against every eye: residual offset after trim and half the
    slicer's memory."""
    return RESIDUAL_OFFSET_MV + params["slicer"]["memory_mv"] / 2


def threshold_codes(params, centres_mv, offsets_mv=None):
    """DAC codes whose trip points (table threshold plus the slicer's own offset) lie nearest
    the eyes' vertical centres, e0 e1 e2 o0 o1 o2."""
    offsets = np.zeros(6) if offsets_mv is None else np.asarray(offsets_mv, float)
    table = params["thdac"]["threshold_mv"]
    return [int(np.argmin(np.abs(table + offsets[s] - centres_mv[s % 3]))) for s in range(6)]


def trips(params, codes, offsets_mv=None):
    offsets = np.zeros(6) if offsets_mv is None else np.asarray(offsets_mv, float)
    return [float(params["thdac"]["threshold_mv"][codes[s]] + offsets[s]) for s in range(6)]


def bank_sigmas(params, step, table=None):
    """Early and late edge sigmas of banks E and O at a step count: both banks' edges carry
    the common jitter with the clock path's jitter-transfer delay (a delay line's own delay
    for each bank when a line's table is given)."""
    out = {}
    for k, bank in enumerate("eo"):
        if table is None:
            dtau = timing.dtau(params, step)
        else:
            dtau = table[k][step] - params["ctle"]["delay_ps"]
        out[bank] = tuple(float(jitter.edge_sigma(s)) for s in jitter.edge_spacings(dtau, UI_PS))
    return out


def smeared(eye, ber0, sigmas):
    """Each slicer's error probability against phase, with its bank's jitter."""
    out = []
    for s, curve in enumerate(ber0):
        centre = centre_index(eye.phases, curve)
        early, late = sigmas["e" if s < 3 else "o"]
        out.append(jitter.smear(curve, centre, early, late))
    return out


def centre_index(phases, curve):
    """Index of the middle of a curve's longest 1e-12 run, or of its lowest value."""
    run = jitter.longest_open(phases, curve, TARGET_BER)
    if run is None:
        return int(np.argmin(curve))
    return int(round((run[0] + run[1]) / 2)) - int(phases[0])


def window_centre(phases, curves):
    """Centre of the phases where every curve is below the target, or the phase with the
    lowest worst curve when there are none: (phase, window or None)."""
    worst = np.max(curves, axis=0)
    run = jitter.longest_open(phases, worst, TARGET_BER)
    if run is None:
        return float(phases[int(np.argmin(worst))]), None
    return (run[0] + run[1]) / 2, run


def delay_step(params, wire, centre_phase, table=None, supply_mv=0.0, margin=MARGIN_STEPS):
    """The step count whose mean instant is nearest the first centred point (the eye's centre
    plus a whole number of UI) inside the line's range less `margin` steps at each end."""
    mean = timing.mean_instants(params, wire, table, supply_mv)
    low, high = mean[margin], mean[len(mean) - 1 - margin]
    n = int(np.ceil((low - centre_phase) / UI_PS))
    target = centre_phase + n * UI_PS
    if target > high:
        n = int(np.round((low - centre_phase) / UI_PS))
        target = centre_phase + n * UI_PS
    usable = np.arange(margin, len(mean) - margin)
    step = int(usable[np.argmin(np.abs(mean[usable] - target))])
    return step, float(target), float(mean[step])


def choose(params, responses, victim, wire, offsets_mv=None, table=None, supply_mv=0.0,
           eye=None):
    """Delay step and threshold codes for one victim: thresholds at the eyes' vertical
    centres, the banks' mean instant at the centre of the jittered 1e-12 window of all six
    slicers, at the first centred point the line reaches with margin."""
    eye = eye or VictimEye(params, responses, victim)
    vertical = [eye.vertical(k, adverse_mv(params)) for k in range(3)]
    centres = [v["centre_mv"] for v in vertical]
    codes = threshold_codes(params, centres, offsets_mv)
    ber0 = [eye.ber(s % 3, trip, adverse_mv(params))
            for s, trip in enumerate(trips(params, codes, offsets_mv))]

    # place the banks on the no-jitter window, then twice on the window with their jitter
    centre, window = window_centre(eye.phases, ber0)
    step, target, mean = delay_step(params, wire, centre, table, supply_mv)
    for _ in range(2):
        curves = smeared(eye, ber0, bank_sigmas(params, step, table))
        centre, window = window_centre(eye.phases, curves)
        step, target, mean = delay_step(params, wire, centre, table, supply_mv)

    return {"victim": victim, "thresholds": codes, "delay_step": step,
            "delay_code": timing.gray(step), "dtau_ps": timing.dtau(params, step, table),
            "phase_ps": float((table[0] if table is not None else params["clock"]["rise_ps"])[step]),
            "jitter_delay_ps": timing.jitter_delay(params, step, table),
            "centre_phase_ps": centre, "window_ps": window, "target_ps": target,
            "mean_instant_ps": mean, "vertical": vertical}


def lane_codes(params, gain_scale=1.0, offsets_mv=None, table=None, responses=None):
    """Codes for the transistor lane's victim, on the lane's own channel (three wires and the
    clock on its own route)."""
    data, clock = responses or response.lane_responses(params, gain_scale)
    wire = response.clock_crossings(clock.pad_step[0, 0])
    return choose(params, data, "v", wire, offsets_mv, table)


def main():
    parser = argparse.ArgumentParser(description="Codes for the lane's victim from the model.")
    parser.add_argument("params", help="params.json of the block runs")
    args = parser.parse_args()
    p = params_file.load(args.params)
    codes = lane_codes(p)
    print("centre: thresholds " + ", ".join(f"{name} {code}" for name, code in
                                            zip(SLICERS, codes["thresholds"])))
    print(f"centre: delay step {codes['delay_step']} (pins {codes['delay_code']}, Gray), "
          f"expected dtau {codes['dtau_ps']:.1f} ps, eye window "
          f"{codes['window_ps'][0]:.1f} to {codes['window_ps'][1]:.1f} ps after the launch"
          if codes["window_ps"] else "centre: the jittered eye is closed at 1e-12")


if __name__ == "__main__":
    main()
