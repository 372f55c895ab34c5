"""ISI and crosstalk distributions"""

import math

import numpy as np

from model.response import LEAD_PS, POINTS, SWING_MV, UI_PS

TARGET_BER = 1e-12
BIN_MV = 0.2
CURSOR_FLOOR_MV = 0.005     # smaller cursors are summed and charged worst case
SLICER_NOISE_MV = 1.0       # assumed input-referred noise of one StrongARM slicer, rms
RESIDUAL_OFFSET_MV = 2.5    # threshold error after trim (offset bench worst: 2.41 mV, ff)

# PAM4 symbol values (times SWING_MV) and their split into two independent binary symbols
SYMBOLS = np.array([-1.0, -1.0 / 3, 1.0 / 3, 1.0])
BINARY_PARTS = (2.0 / 3, 1.0 / 3)


def _segments(pdf):
    """Probability between neighbouring bins, from the bins' probabilities (density x bin):
    (a - b) / ln(a / b) for an exponential between them, the mean where they are equal."""
    a, b = pdf[:, :-1], pdf[:, 1:]
    tiny = 1e-300
    ratio = np.log(np.maximum(a, tiny) / np.maximum(b, tiny))
    flat = np.abs(ratio) < 1e-6
    return np.where(flat, (a + b) / 2, (a - b) / np.where(flat, 1.0, ratio))


def window(pulse):
    """One UI of phases after the launch (ps), centred between the pulse's half-maximum
    points."""
    high = np.nonzero(pulse >= np.max(pulse) / 2)[0]
    middle = (high[0] + high[-1]) // 2 - LEAD_PS
    return np.arange(middle - int(UI_PS) // 2, middle + int(UI_PS) // 2)


class VictimEye:
    """The statistical eye of one victim at the slicer input: at each phase of one UI on the
    1 ps grid, the distribution of its own cursors (the main one excluded) and of every
    aggressor's cursors, each times an independent equiprobable PAM4 symbol, with Gaussian
    noise."""

    def __init__(self, params, responses, victim, aggressors=None, noise_mv=None):
        pulses = responses.slicer_pulse
        names = responses.names
        self.victim = victim
        v = names.index(victim)
        if aggressors is None:
            aggressors = [n for n in names if n != victim and not n.startswith("ck")]
        self.aggressors = list(aggressors)
        if noise_mv is None:
            noise_mv = math.hypot(params["ctle"]["noise_mv_rms"], SLICER_NOISE_MV)
        self.noise_mv = noise_mv

        # phases: one UI centred between the main pulse's half-maximum points
        self.phases = window(pulses[v, v])
        self.main = SWING_MV * pulses[v, v, LEAD_PS + self.phases]

        # cursors: every whole UI from each phase inside the window
        rows = []
        for j in [v] + [names.index(a) for a in self.aggressors]:
            low = -((LEAD_PS + self.phases[0]) // int(UI_PS))
            high = (POINTS - 1 - LEAD_PS - self.phases[-1]) // int(UI_PS)
            for k in range(low, high + 1):
                if j == v and k == 0:
                    continue
                rows.append(SWING_MV * pulses[v, j, LEAD_PS + self.phases + k * int(UI_PS)])
        rows = np.array(rows)
        large = np.max(np.abs(rows), axis=1) >= CURSOR_FLOOR_MV
        self.cursors = rows[large]
        self.floor_mv = np.sum(np.abs(rows[~large]), axis=0)
        self.cursor_count = (int(large.sum()), int((~large).sum()))

        # distribution from its characteristic function: each binary part of a cursor is a
        # cosine, the noise a Gaussian; the grid is wide enough that nothing wraps
        reach = np.sum(np.max(np.abs(self.cursors), axis=1)) + 12 * noise_mv
        bins = 1 << int(math.ceil(math.log2(2 * reach / BIN_MV + 1)))
        self.voltages = (np.arange(bins) - bins // 2) * BIN_MV
        omega = 2 * np.pi * np.fft.rfftfreq(bins, BIN_MV)
        noise = np.exp(-0.5 * (omega * noise_mv) ** 2)

        # above the frequency where the noise leaves 1e-30 the product is left at zero
        band = noise > 1e-30
        characteristic = np.zeros((len(self.phases), len(omega)))
        characteristic[:, band] = noise[band]
        for cursor in self.cursors:
            for part in BINARY_PARTS:
                characteristic[:, band] *= np.cos(np.outer(part * cursor, omega[band]))
        pdf = np.fft.fftshift(np.fft.irfft(characteristic, n=bins, axis=1), axes=1)
        pdf = np.maximum(pdf, 0.0)

        # tails, each summed from its own end over segments between bins, the density taken
        # as exponential across each segment (exact for an exponential tail) and the whole
        # scaled to one
        segments = _segments(pdf)
        segments /= segments.sum(axis=1, keepdims=True)
        self.below = np.concatenate([np.zeros((len(pdf), 1)), np.cumsum(segments, axis=1)],
                                    axis=1)
        self.above = np.concatenate([np.cumsum(segments[:, ::-1], axis=1)[:, ::-1],
                                     np.zeros((len(pdf), 1))], axis=1)
        self.log_below = np.log(np.maximum(self.below, 1e-300))
        self.log_above = np.log(np.maximum(self.above, 1e-300))

    def _tail(self, log_tail, x):
        """A tail (its log) at voltages x[p, ...] per phase row, interpolated between bins."""
        position = (x - self.voltages[0]) / BIN_MV
        position = np.clip(position, 0, len(self.voltages) - 1.000001)
        low = np.floor(position).astype(int)
        fraction = position - low
        rows = np.arange(log_tail.shape[0]).reshape((-1,) + (1,) * (x.ndim - 1))
        return np.exp((1 - fraction) * log_tail[rows, low] + fraction * log_tail[rows, low + 1])

    def ber(self, eye, trip_mv, adverse_mv=0.0):
        """Error probability of slicer level `eye` (0, 1, 2) with its trip point at trip_mv
        (a number, or an array [phase, ...]), averaged over the four sent levels; the trip
        is moved adverse_mv against each level's side, with the small cursors' sum."""
        trip = np.asarray(trip_mv, float)
        if trip.ndim == 0:
            trip = np.full(len(self.phases), float(trip))
        shape = (-1,) + (1,) * (trip.ndim - 1)
        main = self.main.reshape(shape)
        adverse = adverse_mv + self.floor_mv.reshape(shape)
        total = 0.0
        for level, value in enumerate(SYMBOLS):
            if level <= eye:
                total = total + self._tail(self.log_above, trip - adverse - main * value)
            else:
                total = total + self._tail(self.log_below, trip + adverse - main * value)
        return total / len(SYMBOLS)

    def vertical(self, eye, adverse_mv=0.0):
        """The vertical 1e-12 window of one eye at each phase; the phase where it is tallest
        and its centre there. A closed eye gives the trip with the lowest error instead."""
        mid = self.main * (SYMBOLS[eye] + SYMBOLS[eye + 1]) / 2
        spread = np.max(np.abs(self.main)) * (SYMBOLS[eye + 1] - SYMBOLS[eye]) / 2
        offsets = np.arange(-spread, spread + BIN_MV / 2, BIN_MV)
        trips = mid[:, None] + offsets[None, :]
        ber = self.ber(eye, trips, adverse_mv)
        ok = ber < TARGET_BER
        heights = np.where(ok.any(axis=1),
                           (ok.shape[1] - 1 - np.argmax(ok[:, ::-1], axis=1)
                            - np.argmax(ok, axis=1)) * BIN_MV, -1.0)
        if np.max(heights) >= 0:
            p = int(np.argmax(heights))
            first = int(np.argmax(ok[p]))
            last = ok.shape[1] - 1 - int(np.argmax(ok[p, ::-1]))
            centre = (trips[p, first] + trips[p, last]) / 2
            return {"phase": int(self.phases[p]), "centre_mv": float(centre),
                    "height_mv": float(heights[p] + BIN_MV), "open": True}
        p, t = np.unravel_index(np.argmin(ber), ber.shape)
        return {"phase": int(self.phases[p]), "centre_mv": float(trips[p, t]),
                "height_mv": 0.0, "open": False}
