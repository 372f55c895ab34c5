"""Stand-in parameters from the datasheet"""

import argparse
import json
import os

import numpy as np

# CTLE as one zero and two poles, fitted to the ctle bench's tt figures
ZERO_HZ = 434e6           # degeneration 555 ohm with 660 fF
SECOND_POLE_HZ = 8e9
GAIN_DC = 0.96
PEAKING_DB = 3.27


def ctle_poles():
    """First pole that gives the bench's peaking at 1 GHz with the zero and second pole above."""
    def peaking(pole):
        s = 1j * 1e9
        h = (1 + s / ZERO_HZ) / ((1 + s / pole) * (1 + s / SECOND_POLE_HZ))
        return 20 * np.log10(abs(h))

    low, high = 0.5e9, 20e9
    for _ in range(60):
        middle = np.sqrt(low * high)
        if peaking(middle) > PEAKING_DB:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high), SECOND_POLE_HZ


def params():
    """A params set in the contract's form, from doc/datasheet.md's tt figures."""
    pole1, pole2 = ctle_poles()
    freq = np.logspace(6, np.log10(50e9), 241)
    s = 1j * freq
    h = GAIN_DC * (1 + s / ZERO_HZ) / ((1 + s / pole1) * (1 + s / pole2))
    step = 1000.0 / 64
    rise = 640.0 + step * (np.arange(64) + 0.5)
    return {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "res": "typ",
                   "cap": "typ"},
        "pad": {"cap_ff": 199.7, "series_r_ohm": 34.6},
        "ctle": {"freq_hz": freq.tolist(), "h_re": h.real.tolist(), "h_im": h.imag.tolist(),
                 "gain_dc": GAIN_DC, "peaking_db": PEAKING_DB, "delay_ps": 13.6,
                 "noise_mv_rms": 0.8},
        "thdac": {"codes": list(range(128)),
                  "threshold_mv": [(code - 64) * 4.627 for code in range(128)],
                  "step_mv_max": 4.627, "tau_ns": 13.6},
        "slicer": {"aperture_ps": 35.6, "memory_mv": 1.0},
        "clock": {"steps": list(range(64)), "rise_ps": rise.tolist(),
                  "fall_ps": (rise + 20.0 + 3.0).tolist(), "duty_ps": [3.0] * 64,
                  "duty_err_ps": 3.0, "ps_per_mv": 1.2, "phase_inl_ps": 0.0,
                  "jitter_codes": list(range(0, 32, 4)), "jitter_delay_ps": [520.0] * 8},
        "vernier": {"codes": list(range(8)), "rise_ps": [236.0 + 5.0 * k for k in range(8)],
                    "fall_ps": [234.0 + 5.0 * k for k in range(8)], "held_code": 4},
        "runs": {"standin": {"deck": "model/standin.py (datasheet figures, tt)",
                             "seconds": 0.0}},
    }


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet stand-in params.json.")
    parser.add_argument("--out", required=True, help="folder for params.json")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, "params.json")
    with open(path, "w") as f:
        json.dump(params(), f, indent=1)
    pole1, pole2 = ctle_poles()
    print(f"standin: wrote {path} (CTLE zero {ZERO_HZ / 1e6:.0f} MHz, poles "
          f"{pole1 / 1e9:.2f} and {pole2 / 1e9:.1f} GHz)")


if __name__ == "__main__":
    main()
