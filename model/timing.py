"""Sampling instants"""

import numpy as np

from model import params as params_file
from model.response import UI_PS, CLOCK_PERIOD_PS, CLOCK_HIGH_PS

BENCH_DUTY_PS = CLOCK_PERIOD_PS / 2 - CLOCK_HIGH_PS     # falling edges 20 ps early (48/52)


def gray(step):
    return step ^ (step >> 1)


def supply_shift(params, supply_mv):
    """Clock-path change for a supply offset: a higher supply shortens the path."""
    return -abs(params["clock"]["ps_per_mv"]) * supply_mv


def instants(params, step, wire, table=None, supply_mv=0.0):
    """Sampling instants of banks E and O (ps), each after the launch of the symbol boundary
    that precedes its clock edge: a rising edge is launched UI/2 after an even boundary, a
    falling edge UI/2 less the bench's 20 ps after an odd one. wire = the clock wire's
    (rise, fall) delay to the pad's crossing; table = the clock path's (rise_ps, fall_ps)."""
    rise, fall = table if table is not None else (params["clock"]["rise_ps"],
                                                  params["clock"]["fall_ps"])
    common = params["slicer"]["aperture_ps"] + supply_shift(params, supply_mv)
    bank_e = UI_PS / 2 + wire[0] + rise[step] + common
    bank_o = UI_PS / 2 - BENCH_DUTY_PS + wire[1] + fall[step] + common
    return float(bank_e), float(bank_o)


def mean_instants(params, wire, table=None, supply_mv=0.0):
    """Mean of the two banks' instants at every step count."""
    rise, fall = table if table is not None else (params["clock"]["rise_ps"],
                                                  params["clock"]["fall_ps"])
    return np.array([np.mean(instants(params, k, wire, (rise, fall), supply_mv))
                     for k in range(len(rise))])


def jitter_delay(params, step, table=None):
    """Delay of the common jitter from the clock pad to ck_e (ps): the rotator path's
    jitter-transfer table, or, for a table of a delay line, the line's own delay."""
    if table is not None:
        return float(table[0][step])
    return params_file.jitter_delay(params, step)


def jitter_offsets(params, step, table=None):
    """How much later than its launch the common jitter that moves each bank's sampling edge
    was sent (ps, banks E and O): the edge's phase delay less the jitter's delay. Zero for a
    delay line, whose edges carry their own launch's jitter."""
    if table is not None:
        return 0.0, 0.0
    delay = params_file.jitter_delay(params, step)
    return (float(params["clock"]["rise_ps"][step] - delay),
            float(params["clock"]["fall_ps"][step] - delay))


def dtau(params, step, table=None):
    """Delay of the common jitter from the clock pad to ck_e less the data path's, pad to
    outp - outn."""
    return jitter_delay(params, step, table) - float(params["ctle"]["delay_ps"])
