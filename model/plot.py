"""Plots of the model for the datasheet"""

import argparse
import os

import numpy as np

from model import centre, channel, jitter, params as params_file, response, stateye
from model.distribution import VictimEye
from model.response import LEAD_PS, SWING_MV, UI_PS


def small_png(fig, path):
    """Save a figure as a PNG of 64 colours."""
    fig.savefig(path)
    from PIL import Image
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


def pulses(params, path, run):
    """Pulse responses of an inner wire to itself and to its neighbours, at the pad and at the
    slicer input, for the outer level's 200 mV symbol."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    route = channel.row()
    responses = response.Responses(route, params)
    v = route.index("d2")
    t = (np.arange(responses.pad_pulse.shape[-1]) - LEAD_PS) / UI_PS
    shown = t < 8

    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for ax, pulse, where in ((axes[0], responses.pad_pulse, "pad"),
                             (axes[1], responses.slicer_pulse, "slicer input (outp - outn)")):
        ax.plot(t[shown], SWING_MV * pulse[v, v][shown], color="tab:blue", lw=1.2,
                label="d2 to itself")
        for name, colour in (("d1", "tab:red"), ("d3", "tab:orange"), ("d0", "tab:green")):
            ax.plot(t[shown], 10 * SWING_MV * pulse[v, route.index(name)][shown], color=colour,
                    lw=0.9, label=f"{name} to d2, x10")
        ax.set_ylabel(f"{where}, mV")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time from the symbol's launch, UI (500 ps)")
    corner = params["corner"]["name"]
    axes[0].set_title(f"andeye route, pulse responses of a 200 mV symbol (model, {corner})",
                      fontsize=9)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    small_png(fig, path)
    plt.close(fig)


def worst_curve(params, result):
    """The worst slicer's error probability against time from its sampling instant (ps), with
    its bank's jitter, as the statistical eye takes it."""
    worst = result["worst"]
    codes = result["wires"][worst["wire"]]["codes"]
    route = channel.row()
    responses = response.Responses(route, params)
    eye = VictimEye(params, responses, worst["wire"])
    s = centre.SLICERS.index(worst["slicer"])
    ber0 = eye.ber(s % 3, worst["trip_mv"], centre.adverse_mv(params))
    sigmas = centre.bank_sigmas(params, codes["delay_step"])[worst["bank"]]
    curve = jitter.smear(ber0, centre.centre_index(eye.phases, ber0), *sigmas)
    return eye.phases - worst["instant_ps"], curve


def bathtub(corners, path, run):
    """Bathtub of the worst slicer at each corner: estimated error probability against the
    sampling instant's offset, with the 1e-12 line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (name, params, result), colour in zip(corners, ("tab:blue", "tab:red", "tab:green")):
        offset, curve = worst_curve(params, result)
        w = result["worst"]
        ax.semilogy(offset / UI_PS, np.maximum(curve, 1e-30), color=colour, lw=1.1,
                    label=f"{name}: {w['wire']} {w['slicer']}, opening {result['opening_ui']:.3f} UI")
    ax.axhline(1e-12, color="k", lw=0.7, ls="--")
    ax.set_ylim(1e-18, 1)
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling instant's offset from its bank's instant, UI")
    ax.set_ylabel("estimated error probability")
    ax.set_title("andeye bathtub of the worst slicer (model, specification's jitter)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    small_png(fig, path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Plots of the model for doc/.")
    parser.add_argument("--runs", required=True, help="folder holding the model bench's corner "
                        "folders (signoff's spec/model), each with its params.json")
    parser.add_argument("--pulses", required=True, help="PNG of the pulse responses (tt)")
    parser.add_argument("--bathtub", required=True, help="PNG of the bathtubs")
    args = parser.parse_args()

    # Evaluate the statistical eye at each corner from its block runs
    corners = []
    for name in ("tt", "ss", "ff"):
        source = os.path.join(args.runs, name, "params.json")
        print(f"plot: statistical eye at {name} from {source}")
        p = params_file.load(source)
        corners.append((name, p, stateye.evaluate(p, log=lambda line: None)))

    run = "signoff sim signoff/andeye.toml model --corner tt/ss/ff (block runs of that corner)"
    print(f"plot: pulse responses to {args.pulses}")
    pulses(corners[0][1], args.pulses, run)
    print(f"plot: bathtubs to {args.bathtub}")
    bathtub(corners, args.bathtub, run)


if __name__ == "__main__":
    main()
