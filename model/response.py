"""Pulse and step responses"""

import numpy as np

from model import channel

DT_PS = 1.0
POINTS = 32768              # 32.768 ns window at 1 ps
LEAD_PS = 500               # the launching edge is centred at this index
F_MAX_HZ = 100e9
UI_PS = 500.0
EDGE_PS = 50.0
SWING_MV = 200.0            # outer level from vcm at the driver, open circuit
SETTLE_TOLERANCE = 1e-4     # of the largest response, over the window's last tenth
CLOCK_HIGH_PS = 480.0
CLOCK_PERIOD_PS = 1000.0


def frequencies():
    """The FFT's bins and the ones the channel is evaluated at (up to F_MAX_HZ, zero above:
    there the 50 ps edge and the route's loss leave less than 1e-6 of the pulse)."""
    freq = np.fft.rfftfreq(POINTS, DT_PS * 1e-12)
    return freq, freq <= F_MAX_HZ


def ramp(t_ps, centre_ps):
    """A 0-to-1 linear edge of EDGE_PS centred at centre_ps."""
    return np.clip((t_ps - centre_ps) / EDGE_PS + 0.5, 0.0, 1.0)


def symbol_shape():
    """One symbol of the driver: 1 UI between edge centres, 50 ps linear edges."""
    t = np.arange(POINTS) * DT_PS
    return ramp(t, LEAD_PS) - ramp(t, LEAD_PS + UI_PS)


def edge_slope():
    """Derivative of one 0-to-1 edge, per sample (it sums to 1): sample k is the rise from
    k - 1 to k, so that its running sum is the edge itself."""
    t = np.arange(-1, POINTS) * DT_PS
    return np.diff(ramp(t, LEAD_PS))


def ctle(params, freq, gain_scale=1.0):
    """The CTLE's transfer from the pad node to outp - outn at freq: magnitude in dB and
    unwrapped phase interpolated against log f, gain_dc at DC, and above the last point a
    first-order roll-off with its pole at that point."""
    table = params["ctle"]
    f_table = table["freq_hz"]
    h_table = table["h_re"] + 1j * table["h_im"]
    magnitude = 20 * np.log10(np.abs(h_table))
    phase = np.unwrap(np.angle(h_table))
    out = np.empty(len(freq), complex)
    inside = (freq > 0) & (freq <= f_table[-1])
    log_f = np.log10(np.maximum(freq[inside], f_table[0]))
    out[inside] = 10 ** (np.interp(log_f, np.log10(f_table), magnitude) / 20) * np.exp(
        1j * np.interp(log_f, np.log10(f_table), phase))
    above = freq > f_table[-1]
    out[above] = h_table[-1] * (1 + 1j) / (1 + 1j * freq[above] / f_table[-1])
    out[freq == 0] = table["gain_dc"]
    return gain_scale * out


def _to_time(h, spectrum):
    """Responses h[f, i, j] x spectrum[f] (h on the evaluated bins), back to time: [i, j, t]."""
    freq, used = frequencies()
    full = np.zeros((len(freq),) + h.shape[1:], complex)
    full[used] = h * spectrum[used][:, None, None]
    return np.moveaxis(np.fft.irfft(full, n=POINTS, axis=0), 0, -1)


def pulse_and_step(h):
    """Pulse and step responses [i, j, t] of transfers h[f, i, j] on the evaluated bins."""
    pulse = _to_time(h, np.fft.rfft(symbol_shape()))
    step = np.cumsum(_to_time(h, np.fft.rfft(edge_slope())), axis=-1)
    return pulse, step


def settled(responses, what, final=None):
    """Largest residual over the window's last tenth and before the launch, relative to the
    largest response; fails beyond SETTLE_TOLERANCE."""
    scale = np.max(np.abs(responses))
    tail = responses[..., int(0.9 * POINTS):]
    if final is not None:
        tail = tail - final[..., None]
    head = responses[..., :LEAD_PS - int(EDGE_PS)]
    residual = max(np.max(np.abs(tail)), np.max(np.abs(head))) / scale
    if residual > SETTLE_TOLERANCE:
        raise ValueError(f"response: {what} has not settled in the {POINTS * DT_PS / 1e3:.1f} ns "
                         f"window (residual {residual:.1e} of its peak)")
    return residual


class Responses:
    """Responses of every wire to every driver on the 1 ps grid, per volt of open-circuit
    drive: [victim, aggressor, t], the launching edge centred at LEAD_PS."""

    def __init__(self, route, params=None, gain_scale=1.0):
        self.route = route
        self.names = route.names
        freq, used = frequencies()
        pad_f = channel.BENCH_PAD_F if params is None else params["pad"]["cap_ff"] * 1e-15
        far, _ = channel.transfer(route, freq[used], pad_f=pad_f)

        # at the pad node
        self.pad_pulse, self.pad_step = pulse_and_step(far)
        self.residual = {"pad pulse": settled(self.pad_pulse, "pad pulse"),
                         "pad step": settled(self.pad_step, "pad step",
                                             self.pad_step[..., -1])}

        # at the slicer input, through the CTLE
        self.slicer_pulse = self.slicer_step = None
        if params is not None:
            h = far * ctle(params, freq[used], gain_scale)[:, None, None]
            self.slicer_pulse, self.slicer_step = pulse_and_step(h)
            self.residual["slicer pulse"] = settled(self.slicer_pulse, "slicer pulse")
            self.residual["slicer step"] = settled(self.slicer_step, "slicer step",
                                                   self.slicer_step[..., -1])

    def span(self, step, tolerance=1e-5):
        """Samples after which every step response stays within tolerance of its final value
        (relative to the largest final value)."""
        final = step[..., -1:]
        scale = np.max(np.abs(final))
        late = np.abs(step - final) > tolerance * scale
        last = np.max(np.nonzero(late.reshape(-1, POINTS).any(axis=0))[0])
        return int(last) + 1


def clock_crossings(step, periods=12):
    """Delays from the launch of a rising and of a falling clock edge (48/52 duty, 50 ps
    edges, L0 to L3) to the pad's crossing of vcm, in steady state: (rise_ps, fall_ps)."""
    t = np.arange(POINTS) * DT_PS
    wave = np.full(POINTS, -SWING_MV)
    launches = []
    for m in range(periods):
        rise = LEAD_PS + m * CLOCK_PERIOD_PS
        fall = rise + CLOCK_HIGH_PS
        launches += [(rise, 1), (fall, -1)]
        for centre, sign in ((rise, 1), (fall, -1)):
            wave += sign * 2 * SWING_MV * np.interp(t - centre + LEAD_PS, t, step,
                                                    left=0.0, right=step[-1])
    out = []
    for centre, sign in launches[-2:]:
        k0 = int(centre)
        window = slice(k0, k0 + int(CLOCK_HIGH_PS))
        v = sign * wave[window]
        k = int(np.argmax(v >= 0))
        if v[k] < 0 or k == 0:
            raise ValueError("response: the clock at the pad does not cross vcm after its edge")
        crossing = t[window][k - 1] + (-v[k - 1]) / (v[k] - v[k - 1]) * DT_PS
        out.append(crossing - centre)
    return out[0], out[1]


def lane_responses(params, gain_scale=1.0):
    """The lane's own channel: victim v between aggressors a and b on one route, the clock
    on its own route."""
    data = Responses(channel.row(names=channel.LANE, screened=()), params, gain_scale)
    clock = Responses(channel.row(names=("ck",), screened=()), params, gain_scale)
    return data, clock
