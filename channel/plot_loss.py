#!/usr/bin/env python3
"""Plot of the route's loss and far-end crosstalk against frequency."""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

DECK = """andeye channel sweep for channel/plot_loss.py
.include {route3}
VLv Lsv 0 dc 0 ac 1
RLv Lsv Lv_n 40
VLa Lsa 0 dc 0 ac 0
RLa Lsa La_n 40
VLb Lsb 0 dc 0 ac 0
RLb Lsb Lb_n 40
CLan La_n 0 200f
CLvn Lv_n 0 200f
CLbn Lb_n 0 200f
XL La_n Lv_n Lb_n La_f Lv_f Lb_f 0 route3
CLaf La_f 0 200f
CLvf Lv_f 0 200f
CLbf Lb_f 0 200f
VXa Xsa 0 dc 0 ac 1
RXa Xsa Xa_n 40
VXv Xsv 0 dc 0 ac 0
RXv Xsv Xv_n 40
VXb Xsb 0 dc 0 ac 0
RXb Xsb Xb_n 40
CXan Xa_n 0 200f
CXvn Xv_n 0 200f
CXbn Xb_n 0 200f
XX Xa_n Xv_n Xb_n Xa_f Xv_f Xb_f 0 route3
CXaf Xa_f 0 200f
CXvf Xv_f 0 200f
CXbf Xb_f 0 200f
.control
set num_threads=1
ac lin 1 1 1
wrdata {dc} v(Lv_f)
ac dec 50 1meg 10g
wrdata {sweep} v(Lv_f) v(Xv_f)
ac lin 1 1g 1g
wrdata {one} v(Lv_f) v(Xv_f)
.endc
.end
"""


def complex_columns(path, n):
    """wrdata of complex vectors: per vector the frequency, real and imaginary columns."""
    d = np.atleast_2d(np.loadtxt(path))
    f = d[:, 0]
    return f, [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(n)]


def sweep(workdir):
    files = {k: os.path.join(workdir, k + ".txt") for k in ("dc", "sweep", "one")}
    deck = os.path.join(workdir, "sweep.sp")
    with open(deck, "w") as fh:
        fh.write(DECK.format(route3=os.path.join(ROOT, "channel", "route3.sp"), **files))
    r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0 or not all(os.path.exists(p) for p in files.values()):
        sys.stderr.write(r.stdout[-2000:] + r.stderr[-2000:])
        raise SystemExit("plot_loss: ngspice failed")
    _, (h0,) = complex_columns(files["dc"], 1)
    f, (h, x) = complex_columns(files["sweep"], 2)
    _, (h1, x1) = complex_columns(files["one"], 2)
    ref = abs(h0[0])
    return f, 20 * np.log10(abs(h) / ref), 20 * np.log10(abs(x) / ref), \
        -20 * np.log10(abs(h1[0]) / ref), 20 * np.log10(abs(x1[0]) / ref)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw doc/channel_loss.png from an ngspice sweep.")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "channel_loss.png"))
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory(prefix="andeye_plot_loss_") as wd:
        f, thru, fext, loss1, fext1 = sweep(wd)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, thru, color="C0", label="through: victim, far pad / source")
    ax.semilogx(f, fext, color="C3", label="FEXT: one neighbour driven, victim's far pad")
    ax.plot([1e9], [-loss1], "o", color="C0")
    ax.plot([1e9], [fext1], "o", color="C3")
    ax.annotate("loss %.2f dB at 1 GHz" % loss1, (1e9, -loss1), xytext=(-150, -30),
                textcoords="offset points", arrowprops={"arrowstyle": "-", "lw": 0.6})
    ax.annotate("FEXT %.1f dB at 1 GHz" % fext1, (1e9, fext1), xytext=(-150, 25),
                textcoords="offset points", arrowprops={"arrowstyle": "-", "lw": 0.6})
    ax.axvline(1e9, color="0.6", lw=0.6, ls=":")
    ax.set_xlim(1e6, 1e10)
    ax.set_ylim(-70, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dB, over the DC through gain")
    ax.set_title("andeye 5 mm route: channel/plot_loss.py, ngspice .ac of channel/route3.sp\n"
                 "from channel/route.toml; 40 ohm source, ideal 200 fF at each die",
                 fontsize=8.5)
    ax.grid(True, which="both", lw=0.3, color="0.85")
    ax.legend(loc="lower left", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out, dpi=100, metadata={"Software": None})
    print("wrote %s: loss %.3f dB, FEXT %.2f dB at 1 GHz (%d points, 1 MHz to 10 GHz)"
          % (a.out, loss1, fext1, len(f)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
