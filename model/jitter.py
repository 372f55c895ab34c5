"""Jitter and horizontal windows"""

import math

import numpy as np
from scipy.special import ndtr

DATA_WHITE_PS = 5.0
CLOCK_WHITE_PS = 5.0
COMMON_PS = 10.0
COMMON_BANDWIDTH_HZ = 100e6


def edge_sigma(spacing_ps):
    """Jitter of one eye edge against the sampling clock: both white terms, and the common
    term through the first-order spectrum over the launch spacing of edge and clock."""
    correlation = np.exp(-2 * math.pi * COMMON_BANDWIDTH_HZ * np.abs(spacing_ps) * 1e-12)
    return np.sqrt(DATA_WHITE_PS ** 2 + CLOCK_WHITE_PS ** 2
                   + 2 * COMMON_PS ** 2 * (1 - correlation))


INDEPENDENT_SIGMA_PS = float(edge_sigma(math.inf))


def edge_spacings(dtau_ps, ui_ps):
    """Launch spacings of the edges before and after the sampling instant from its clock edge."""
    return abs(dtau_ps - ui_ps / 2), dtau_ps + ui_ps / 2


def _kernel(sigma):
    """Gaussian of sigma (ps) on the 1 ps grid, each sample the mass of its own picosecond."""
    half = int(math.ceil(9 * sigma)) + 1
    edges = (np.arange(-half, half + 2) - 0.5) / sigma
    return np.diff(ndtr(edges))


def smear(ber, centre, sigma_early, sigma_late):
    """Error probability with the sampling instant jittered. ber covers one UI on the 1 ps
    grid and repeats every UI; the UI before index centre is convolved with sigma_early and
    the UI from it on with sigma_late. Returns the result on the input's own phase grid."""
    ui = len(ber)
    half = ui // 2
    rotated = np.roll(ber, -centre)
    early = np.zeros(3 * ui)
    late = np.zeros(3 * ui)

    # place one UI each side of the centre, which sits at index ui + half
    early[half:ui + half] = rotated
    late[ui + half:2 * ui + half] = rotated

    total = (np.convolve(early, _kernel(sigma_early), mode="same")
             + np.convolve(late, _kernel(sigma_late), mode="same"))
    return np.roll(total[ui:2 * ui], centre - half)


def open_run(phases, ber, target, around):
    """The run of phases with ber below target that holds the phase `around` (or, when that
    phase is closed, nothing): (start, end) in ps, each sample standing for its own ps."""
    ok = ber < target
    k = int(np.argmin(np.abs(phases - around)))
    if not ok[k]:
        return None
    low = k
    while low > 0 and ok[low - 1]:
        low -= 1
    high = k
    while high < len(ok) - 1 and ok[high + 1]:
        high += 1
    return phases[low] - 0.5, phases[high] + 0.5


def longest_open(phases, ber, target):
    """The longest run of phases with ber below target, (start, end) in ps, or None."""
    ok = ber < target
    best, start = None, None
    for k, good in enumerate(np.append(ok, False)):
        if good and start is None:
            start = k
        elif not good and start is not None:
            if best is None or k - start > best[1] - best[0]:
                best = (start, k)
            start = None
    if best is None:
        return None
    return phases[best[0]] - 0.5, phases[best[1] - 1] + 0.5


def extents(phases, ber, target, instant):
    """Open distance before and after a sampling instant (ps); zeros when it is closed."""
    run = open_run(phases, ber, target, instant)
    if run is None:
        return 0.0, 0.0
    return instant - run[0], run[1] - instant
