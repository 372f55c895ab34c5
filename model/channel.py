"""Coupled interposer route"""

import os
import sys

import numpy as np
import skrf as rf
from skrf import network as rfnet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "channel"))
import gen_ladder  # noqa: E402

MODULE = ("d0", "d1", "d2", "d3", "ck", "d4", "d5", "d6", "d7")
LANE = ("a", "v", "b")
SOURCE_OHM = 40.0
TX_DIE_F = 200e-15
BENCH_PAD_F = 200e-15
REFERENCE_OHM = 50.0


class Route:
    """Wires side by side with their mutual capacitances, per metre."""

    def __init__(self, table, names, couplings):
        self.table = table
        self.names = tuple(names)
        self.couplings = list(couplings)

    @property
    def size(self):
        return len(self.names)

    def index(self, name):
        return self.names.index(name)


def row(table=None, names=MODULE, screened=("ck",)):
    """Wires in a row: neighbours couple through cm and second neighbours through cm2, unless
    a screened wire lies on the path; a screened wire (the clock) couples to nothing."""
    table = table or gen_ladder.load()
    couplings = []
    for i in range(len(names)):
        for gap, cm in ((1, table["cm"]), (2, table["cm2"])):
            j = i + gap
            if j >= len(names) or cm == 0:
                continue
            if any(names[k] in screened for k in range(i, j + 1)):
                continue
            couplings.append((i, j, cm))
    return Route(table, names, couplings)


def maxwell(route):
    """Maxwell capacitance matrix without the dielectric branch: each wire has c with its
    neighbours grounded, so the diagonal is c - c_diel and each coupling sits off it."""
    t = route.table
    c = np.diag(np.full(route.size, t["c"] - t["c_diel"]))
    for i, j, cm in route.couplings:
        c[i, j] -= cm
        c[j, i] -= cm
    ground = np.diag(c) + c.sum(axis=1) - np.diag(c)
    if np.any(ground <= 0):
        raise ValueError("route: the mutuals exceed a wire's capacitance")
    return c


def series(table, freq):
    """Series impedance per metre, the same on every wire: r, the skin branch, the rest of l."""
    w = 2 * np.pi * freq
    skin = 1.0 / (1.0 / table["r_skin"] + 1.0 / (1j * w * table["l_skin"]))
    return table["r"] + 1j * w * (table["l"] - table["l_skin"]) + skin


def dielectric(table, freq):
    """Shunt admittance of the dielectric branch per metre."""
    jwc = 2j * np.pi * freq * table["c_diel"]
    return jwc / (1 + jwc * table["r_diel"])


def line_y(route, freq):
    """Admittance matrix of the distributed line (2N ports: near ends, then far ends).

    No mutual inductance makes Z a scalar times the identity, so the real eigenvectors of the
    Maxwell matrix are the line's modes at every frequency."""
    t = route.table
    n = route.size
    modal_c, modes = np.linalg.eigh(maxwell(route))
    z = series(t, freq)[:, None]
    y = 2j * np.pi * freq[:, None] * modal_c[None, :] + dielectric(t, freq)[:, None]
    gamma_length = np.sqrt(z * y) * t["length"]
    admittance = np.sqrt(y / z)
    self_term = admittance / np.tanh(gamma_length)
    transfer = -admittance / np.sinh(gamma_length)
    out = np.zeros((len(freq), 2 * n, 2 * n), complex)
    for block, diag in (((0, 0), self_term), ((1, 1), self_term),
                        ((0, 1), transfer), ((1, 0), transfer)):
        a, b = block[0] * n, block[1] * n
        out[:, a:a + n, b:b + n] = np.einsum("ik,fk,jk->fij", modes, diag, modes)
    return out


def bump_y(table, freq, n, shunt_side):
    """Micro-bumps of n wires: series R and L, then the landing pad's C on the route side
    (shunt_side 0 for ports 0..n-1, 1 for ports n..2n-1)."""
    w = 2 * np.pi * freq
    ys = 1.0 / (table["bump_r"] + 1j * w * table["bump_l"])
    eye = np.eye(n)
    out = np.zeros((len(freq), 2 * n, 2 * n), complex)
    out[:, :n, :n] = ys[:, None, None] * eye
    out[:, n:, n:] = ys[:, None, None] * eye
    out[:, :n, n:] = -ys[:, None, None] * eye
    out[:, n:, :n] = -ys[:, None, None] * eye
    k = slice(0, n) if shunt_side == 0 else slice(n, 2 * n)
    out[:, k, k] += (1j * w * table["bump_c"])[:, None, None] * eye
    return out


def network(route, freq):
    """The route between the dies' ports as one scikit-rf Network: bump, line, bump."""
    frequency = rf.Frequency.from_f(freq, unit="hz")
    n = route.size

    def net(y, name):
        return rf.Network(frequency=frequency, s=rfnet.y2s(y, z0=REFERENCE_OHM), name=name,
                          z0=REFERENCE_OHM)

    near = net(bump_y(route.table, freq, n, 1), "near bumps")
    line = net(line_y(route, freq), "line")
    far = net(bump_y(route.table, freq, n, 0), "far bumps")
    whole = rfnet.cascade(rfnet.cascade(near, line), far)
    whole.name = "route with bumps"
    return whole


def admittance(ntwk):
    """Y of a Network with a real reference, Y = (1 - S)(1 + S)^-1 / z0."""
    s = ntwk.s
    unit = np.eye(s.shape[1])[None, :, :]
    z0 = float(np.real(ntwk.z0[0, 0]))
    inverse_t = np.linalg.solve(np.swapaxes(unit + s, 1, 2), np.swapaxes(unit - s, 1, 2))
    return np.swapaxes(inverse_t, 1, 2) / z0


def transfer(route, freq, pad_f=BENCH_PAD_F, source_ohm=SOURCE_OHM, tx_f=TX_DIE_F):
    """H[f, i, j]: wire i's far-end pad node over driver j's open-circuit voltage, and the
    same at the near-end nodes, with every driver behind its source resistor and die
    capacitance and every far end loaded by the pad. f = 0 is the open-circuit limit."""
    n = route.size
    positive = freq > 0
    y = admittance(network(route, freq[positive]))
    w = 2 * np.pi * freq[positive]
    load = np.zeros((len(w), 2 * n), complex)
    load[:, :n] = 1.0 / source_ohm + 1j * w[:, None] * tx_f
    load[:, n:] = 1j * w[:, None] * pad_f
    total = y + np.einsum("fi,ij->fij", load, np.eye(2 * n))
    drive = np.zeros((2 * n, n))
    drive[:n, :] = np.eye(n) / source_ohm
    nodes = np.linalg.solve(total, drive[None, :, :])
    far = np.zeros((len(freq), n, n), complex)
    near = np.zeros((len(freq), n, n), complex)
    far[positive] = nodes[:, n:, :]
    near[positive] = nodes[:, :n, :]

    # at DC no current flows: each far end follows its own driver
    far[~positive] = np.eye(n)
    near[~positive] = np.eye(n)
    return far, near
