"""Statistical eye of the module"""

import argparse
import math
import time

import numpy as np

from model import centre, channel, jitter, params as params_file, response, timing
from model.distribution import (CURSOR_FLOOR_MV, RESIDUAL_OFFSET_MV, SLICER_NOISE_MV,
                                TARGET_BER, VictimEye)
from model.response import UI_PS

SLICERS = centre.SLICERS
EYES = ("low", "mid", "high")


def opening(phases, curve, instant, quantisation_ps):
    """Horizontal 1e-12 opening about an instant: twice its smaller side, less half a delay
    step on each side (ps)."""
    before, after = jitter.extents(phases, curve, TARGET_BER, instant)
    return max(0.0, 2 * (min(before, after) - quantisation_ps / 2))


def worst(entries, key):
    """The entry with the smallest value of key; the first one on a tie."""
    best = None
    for entry in entries:
        if best is None or entry[key] < best[key]:
            best = entry
    return best


def victim_figures(params, eye, codes, offsets_mv=None, table=None):
    """Openings of one victim's six slicers at its codes, with the jitter as specified, as
    independent, and with the spacings of dtau = 1 UI."""
    step = codes["delay_step"]
    adverse = centre.adverse_mv(params)
    trips = centre.trips(params, codes["thresholds"], offsets_mv)
    quantisation = params_file.delay_step(params, step)
    # bank O's rising edge less bank E's less half a period, as measured through the path
    # with the bench's 48/52 clock at the pad
    displacement = float(params["clock"]["duty_ps"][step])
    # the banks' mean sits at the window's centre, within half a step at the chosen code
    mean = codes["centre_phase_ps"]
    sigmas = centre.bank_sigmas(params, step, table)
    one_ui = tuple(float(jitter.edge_sigma(s)) for s in jitter.edge_spacings(UI_PS, UI_PS))
    cases = {"correlated": sigmas,
             "independent": {b: (jitter.INDEPENDENT_SIGMA_PS,) * 2 for b in "eo"},
             "dtau_1ui": {b: one_ui for b in "eo"}}

    slicers = []
    for s, name in enumerate(SLICERS):
        bank = name[0]
        ber0 = eye.ber(s % 3, trips[s], adverse)

        # split the banks' measured displacement about their mean
        instant = mean + (-displacement / 2 if bank == "e" else displacement / 2)
        still = jitter.longest_open(eye.phases, ber0, TARGET_BER)
        width0 = 0.0 if still is None else still[1] - still[0]
        entry = {"wire": eye.victim, "slicer": name, "bank": bank, "eye": EYES[s % 3],
                 "code": codes["thresholds"][s], "trip_mv": trips[s],
                 "instant_ps": instant, "width_still_ps": width0,
                 "bank_shift_ps": abs(displacement) / 2, "step_ps": quantisation,
                 "sigma_early_ps": sigmas[bank][0], "sigma_late_ps": sigmas[bank][1]}
        centre_index = centre.centre_index(eye.phases, ber0)
        for case, table_sigmas in cases.items():
            early, late = table_sigmas[bank]
            curve = jitter.smear(ber0, centre_index, early, late)
            entry[case + "_ui"] = opening(eye.phases, curve, instant, quantisation) / UI_PS
            if case == "correlated":
                run = jitter.longest_open(eye.phases, curve, TARGET_BER)
                entry["width_jittered_ps"] = 0.0 if run is None else run[1] - run[0]
        slicers.append(entry)
    return slicers


def evaluate(params, route=None, victims=None, offsets_mv=None, table=None, log=print):
    """The module's statistical eye at one corner: every data wire's codes from the model,
    the openings of its six slicers, the worst, and every assumption. Returns a dict."""
    start = time.time()
    route = route or channel.row()
    responses = response.Responses(route, params)
    clock = [n for n in route.names if n.startswith("ck")][0]
    k = route.index(clock)
    wire = response.clock_crossings(responses.pad_step[k, k])
    victims = victims or [n for n in route.names if not n.startswith("ck")]
    log(f"stateye: {route.size} wires, responses in {time.time() - start:.1f} s "
        f"(settled to {max(responses.residual.values()):.1e} of the peak)")

    wires = {}
    for victim in victims:
        eye = VictimEye(params, responses, victim)
        codes = centre.choose(params, responses, victim, wire, offsets_mv, table, eye=eye)
        slicers = victim_figures(params, eye, codes, offsets_mv, table)
        wires[victim] = {"codes": codes, "slicers": slicers, "cursors": eye.cursor_count,
                         "floor_mv": float(np.max(eye.floor_mv)),
                         "main_mv": float(np.max(eye.main))}
        low = worst(slicers, "correlated_ui")
        log(f"stateye: {victim} delay step {codes['delay_step']} thresholds "
            f"{codes['thresholds']}, worst opening {low['correlated_ui']:.3f} UI "
            f"({low['slicer']}) after {time.time() - start:.1f} s")

    every = [s for w in wires.values() for s in w["slicers"]]
    result = {
        "corner": params["corner"]["name"],
        "opening_ui": worst(every, "correlated_ui")["correlated_ui"],
        "worst": worst(every, "correlated_ui"),
        "opening_independent_ui": worst(every, "independent_ui")["independent_ui"],
        "opening_dtau_1ui_ui": worst(every, "dtau_1ui_ui")["dtau_1ui_ui"],
        "wires": wires,
        "clock_wire_ps": {"rise": wire[0], "fall": wire[1]},
        "assumptions": assumptions(params),
        "dac_table": compact(params["thdac"]["threshold_mv"], 16),
        "clock_table": {key: compact(params["clock"][key], 8)
                        for key in ("rise_ps", "fall_ps", "duty_ps")},
        "jitter_table": [(int(k), float(v)) for k, v in zip(params["clock"]["jitter_codes"],
                                                             params["clock"]["jitter_delay_ps"])],
        "runs": params.get("runs", {}),
        "seconds": time.time() - start,
    }
    return result


def assumptions(params):
    return {
        "target_ber": TARGET_BER,
        "ctle_noise_mv": params["ctle"]["noise_mv_rms"],
        "slicer_noise_mv": SLICER_NOISE_MV,
        "noise_mv": math.hypot(params["ctle"]["noise_mv_rms"], SLICER_NOISE_MV),
        "residual_offset_mv": RESIDUAL_OFFSET_MV,
        "memory_mv": params["slicer"]["memory_mv"],
        "cursor_floor_mv": CURSOR_FLOOR_MV,
        "jitter_ps": {"data_white": jitter.DATA_WHITE_PS, "clock_white": jitter.CLOCK_WHITE_PS,
                      "common": jitter.COMMON_PS,
                      "common_bandwidth_hz": jitter.COMMON_BANDWIDTH_HZ},
        "independent_sigma_ps": jitter.INDEPENDENT_SIGMA_PS,
        "bank_displacement_ps": params["clock"]["duty_err_ps"],
        "aperture_ps": params["slicer"]["aperture_ps"],
        "ctle_delay_ps": params["ctle"]["delay_ps"],
    }


def compact(table, every):
    """Every `every`-th entry of a table and its last, as (index, value) pairs."""
    picks = list(range(0, len(table), every))
    if picks[-1] != len(table) - 1:
        picks.append(len(table) - 1)
    return [(k, float(table[k])) for k in picks]


def report(result):
    """The printed account of a statistical eye, as lines."""
    a = result["assumptions"]
    w = result["worst"]
    lines = [
        f"stateye: corner {result['corner']}, estimated at BER {a['target_ber']:.0e}",
        f"worst opening {result['opening_ui']:.3f} UI on {w['wire']} slicer {w['slicer']} "
        f"({w['eye']} eye, bank {w['bank'].upper()})",
        f"with the two 10 ps terms independent (sigma {a['independent_sigma_ps']:.1f} ps an "
        f"edge): {result['opening_independent_ui']:.3f} UI; at dtau = 1 UI: "
        f"{result['opening_dtau_1ui_ui']:.3f} UI",
        f"jitter: {a['jitter_ps']['data_white']:g} ps rms white on data, "
        f"{a['jitter_ps']['clock_white']:g} ps on clock, {a['jitter_ps']['common']:g} ps common "
        f"with a {a['jitter_ps']['common_bandwidth_hz'] / 1e6:g} MHz first-order spectrum; "
        f"bank O up to {a['bank_displacement_ps']:.1f} ps from half a period after bank E over "
        "the codes (measured through the clock path with the bench's 48/52 clock at the pad), "
        "half a phase step each side",
        f"noise: CTLE {a['ctle_noise_mv']:.2f} mV rms and slicer {a['slicer_noise_mv']:.2f} mV "
        f"rms (assumed), {a['noise_mv']:.2f} mV together; trip moved {a['residual_offset_mv']:g} "
        f"mV (residual offset) and {a['memory_mv'] / 2:g} mV (half the slicer memory) against "
        f"each eye; cursors under {a['cursor_floor_mv'] * 1e3:g} uV summed worst case",
        f"clock wire to the pad: {result['clock_wire_ps']['rise']:.1f} ps rising, "
        f"{result['clock_wire_ps']['fall']:.1f} ps falling; aperture {a['aperture_ps']:g} ps; "
        f"CTLE delay {a['ctle_delay_ps']:g} ps",
        "wire  step  phase_ps  jitter_ps  dtau_ps  sigma E early/late  sigma O early/late  "
        "thresholds",
    ]
    for name, wire in result["wires"].items():
        c = wire["codes"]
        sig = {s["bank"]: (s["sigma_early_ps"], s["sigma_late_ps"]) for s in wire["slicers"]}
        whole = int(round(c["dtau_ps"] / UI_PS))
        lines.append(f"{name:4s}  {c['delay_step']:4d}  {c['phase_ps']:8.1f}  "
                     f"{c['jitter_delay_ps']:9.1f}  {c['dtau_ps']:7.1f} "
                     f"({whole} UI {c['dtau_ps'] - whole * UI_PS:+5.0f})  "
                     f"{sig['e'][0]:6.2f} / {sig['e'][1]:5.2f}      "
                     f"{sig['o'][0]:6.2f} / {sig['o'][1]:5.2f}      {c['thresholds']}")
    lines.append("The banks' mean instant is placed at the centre of the six slicers' jittered "
                 "window; the chosen step's own mean lies "
                 + ", ".join(f"{name} {wire['codes']['mean_instant_ps'] - wire['codes']['target_ps']:+.1f}"
                             for name, wire in result["wires"].items()) + " ps from it.")
    lines.append("Time in one UI per slicer (ps): ISI and crosstalk close the eye without jitter, "
                 "random jitter closes it further at 1e-12, the bank's shift and half a step "
                 "come off one side and each side; openings in UI with the jitter as specified, "
                 "as independent and at dtau = 1 UI.")
    lines.append("wire  slicer  trip_mv  isi_xtalk  random  bank_shift  step  opening_ui  "
                 "independent  dtau_1ui")
    for name, wire in result["wires"].items():
        for s in wire["slicers"]:
            lines.append(f"{name:4s}  {s['slicer']:6s}  {s['trip_mv']:7.1f}  "
                         f"{UI_PS - s['width_still_ps']:9.1f}  "
                         f"{s['width_still_ps'] - s['width_jittered_ps']:6.1f}  "
                         f"{s['bank_shift_ps']:10.1f}  {s['step_ps']:4.1f}  "
                         f"{s['correlated_ui']:10.3f}  {s['independent_ui']:11.3f}  "
                         f"{s['dtau_1ui_ui']:8.3f}")
    lines.append("DAC table (code: mV at the slicer input): " + ", ".join(
        f"{k}: {v:.1f}" for k, v in result["dac_table"]))
    for key in ("rise_ps", "fall_ps", "duty_ps"):
        lines.append(f"clock path {key} (step: ps): " + ", ".join(
            f"{k}: {v:.0f}" if key != "duty_ps" else f"{k}: {v:+.1f}"
            for k, v in result["clock_table"][key]))
    lines.append("clock path jitter-transfer delay (step: ps): " + ", ".join(
        f"{k}: {v:.0f}" for k, v in result["jitter_table"]))
    lines.append("block runs: " + ", ".join(
        f"{name} ({run.get('deck', '?')}, {run.get('seconds', 0):.0f} s)" if isinstance(run, dict)
        else f"{name} ({run})" for name, run in result["runs"].items()))
    lines.append(f"stateye: {result['seconds']:.1f} s")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Statistical eye of the module at one corner.")
    parser.add_argument("params", help="params.json of the block runs")
    args = parser.parse_args()
    p = params_file.load(args.params)
    result = evaluate(p)
    for line in report(result):
        print(line)


if __name__ == "__main__":
    main()
