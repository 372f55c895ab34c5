"""Model channel against closed forms and the ngspice ladder"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import channel, response  # noqa: E402
from model.response import EDGE_PS, LEAD_PS, POINTS, UI_PS  # noqa: E402
from rawfile import read_raw  # noqa: E402

# ladder against the distributed line; measured 0.03 % and 0.34 % (ngspice 45, 1 ps steps)
LADDER_VICTIM_TOLERANCE = 0.003     # of the victim pulse's peak
LADDER_FEXT_TOLERANCE = 0.015       # of the far-end crosstalk pulse's peak
LADDER_STOP_PS = 6000


def ramp_through_pole(t, start, tau):
    """A 0-to-1 linear edge from `start` over EDGE_PS through one pole of time constant tau."""
    def area(x):
        x = np.maximum(x, 0.0)
        return x - tau * (1 - np.exp(-x / tau))
    return (area(t - start) - area(t - start - EDGE_PS)) / EDGE_PS


def test_single_pole_pulse_and_step_closed_form():
    pole_hz = 1e9
    tau = 1e12 / (2 * math.pi * pole_hz)
    freq, used = response.frequencies()
    h = (1 / (1 + 1j * freq[used] / pole_hz))[:, None, None]
    pulse, step = response.pulse_and_step(h)
    t = np.arange(POINTS, dtype=float)
    first = LEAD_PS - EDGE_PS / 2
    want_step = ramp_through_pole(t, first, tau)
    want_pulse = want_step - ramp_through_pole(t, first + UI_PS, tau)
    error_pulse = np.max(np.abs(pulse[0, 0] - want_pulse))
    error_step = np.max(np.abs(step[0, 0] - want_step))
    print(f"single pole at 1 GHz: pulse peak {want_pulse.max():.4f}, largest error "
          f"{error_pulse:.1e} (pulse), {error_step:.1e} (step)")
    assert error_pulse < 2e-3 and error_step < 2e-3


def test_dc_and_symmetry_of_the_module():
    route = channel.row()
    freq = np.array([0.0, 1e9])
    far, _ = channel.transfer(route, freq)
    assert np.allclose(far[0], np.eye(route.size))
    d1, d2, d6 = (route.index(n) for n in ("d1", "d2", "d6"))
    assert abs(far[1, d1, d2]) > 0.02
    assert np.isclose(far[1, d1, d2], far[1, d6, route.index("d5")])
    clock = route.index("ck")
    assert np.max(np.abs(np.delete(far[1, clock], clock))) < 1e-12
    assert np.max(np.abs(np.delete(far[1, :, clock], clock))) < 1e-12


def test_any_row_and_its_screen():
    table = channel.row().table
    five = channel.row(table, names=("p", "q", "s", "r", "u"), screened=("s",))
    assert [(five.names[i], five.names[j]) for i, j, _ in five.couplings] == [("p", "q"),
                                                                          ("r", "u")]
    far, _ = channel.transfer(five, np.array([1e9]))
    assert abs(far[0, 0, 1]) > 0.02 and abs(far[0, 1, 3]) < 1e-12


def test_lane_route_loss_and_crosstalk_at_1ghz():
    three = channel.row(names=channel.LANE, screened=())
    far, _ = channel.transfer(three, np.array([0.0, 1e9]))
    loss = -20 * np.log10(abs(far[1, 1, 1]) / abs(far[0, 1, 1]))
    fext = 20 * np.log10(abs(far[1, 1, 0]))
    print(f"lane route at 1 GHz: loss {loss:.3f} dB, far-end crosstalk {fext:.2f} dB")
    assert loss == pytest.approx(3.0, abs=0.05)
    assert fext == pytest.approx(-30.0, abs=0.2)


def ladder_deck(raw):
    """route3 with 40 ohm drivers, 200 fF at both dies and one 1 UI pulse on the middle wire."""
    rise = LEAD_PS - EDGE_PS / 2
    fall = rise + UI_PS
    pwl = (f"PWL(0 0 {rise:g}p 0 {rise + EDGE_PS:g}p 1 {fall:g}p 1 "
           f"{fall + EDGE_PS:g}p 0)")
    lines = ["andeye model check: route3 ladder, one pulse on the middle wire",
             f".include {os.path.join(ROOT, 'channel', 'route3.sp')}",
             f"Vv sv 0 {pwl}", "Va sa 0 0", "Vb sb 0 0"]
    for w in ("a", "v", "b"):
        lines += [f"R{w} s{w} {w}_n 40", f"C{w}n {w}_n 0 200f", f"C{w}f {w}_f 0 200f"]
    lines += ["Xroute a_n v_n b_n a_f v_f b_f 0 route3",
              f".tran 1p {LADDER_STOP_PS}p 0 1p",
              ".control", "set filetype=binary", "run",
              f"write {raw} v(a_f) v(v_f) v(b_f)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_ladder_pulse_against_model(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH: the ladder check cannot run"
    raw = tmp_path / "ladder.raw"
    (tmp_path / "ladder.sp").write_text(ladder_deck(raw))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "ladder.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0 and raw.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    data = read_raw(str(raw))
    t = np.arange(LADDER_STOP_PS) * 1e-12
    ladder_victim = np.interp(t, data["time"], data["v(v_f)"])
    ladder_fext = np.interp(t, data["time"], data["v(a_f)"])

    three = channel.row(names=channel.LANE, screened=())
    model = response.Responses(three)
    model_victim = model.pad_pulse[1, 1, :LADDER_STOP_PS]
    model_fext = model.pad_pulse[0, 1, :LADDER_STOP_PS]
    victim_error = np.max(np.abs(ladder_victim - model_victim)) / np.max(model_victim)
    fext_error = np.max(np.abs(ladder_fext - model_fext)) / np.max(np.abs(model_fext))
    print(f"ladder against model: victim peak {np.max(ladder_victim):.4f} / "
          f"{np.max(model_victim):.4f} V, largest difference {100 * victim_error:.2f} % of "
          f"the peak; far-end crosstalk peak {np.max(np.abs(ladder_fext)) * 1e3:.2f} / "
          f"{np.max(np.abs(model_fext)) * 1e3:.2f} mV, largest difference "
          f"{100 * fext_error:.2f} % of its peak")
    assert victim_error < LADDER_VICTIM_TOLERANCE
    assert fext_error < LADDER_FEXT_TOLERANCE
