"""Delay pin tracing of the gate-level check"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_gates", os.path.join(ROOT, "benches",
                                                                          "logic_gates.py"))
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)


@pytest.fixture(scope="module")
def cells():
    return gates.liberty_cells(gates.LIBERTY)


def test_liberty_knows_flops_and_buffers(cells):
    assert cells["sg13g2_dfrbpq_1"]["flop"]
    assert cells["sg13g2_dfrbpq_1"]["pins"]["Q"] == {"direction": "output", "function": "IQ"}
    assert cells["sg13g2_dfrbp_1"]["pins"]["Q_N"]["function"] == "IQN"
    assert not cells["sg13g2_buf_1"]["flop"]
    assert cells["sg13g2_buf_1"]["pins"]["X"]["function"] == "A"
    assert not cells["sg13g2_xor2_1"]["flop"]


def cell(kind, **connections):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in connections.items()}}


def module(pin_bits, **instances):
    return {"ports": {"dly_gray": {"direction": "output", "bits": pin_bits},
                      "burst": {"direction": "output", "bits": [99]}},
            "cells": instances}


def test_pins_from_flops_through_one_buffer_at_most(cells):
    netlist = module(
        [10, 11, 12, 13, 14, "0"],
        flop0=cell("sg13g2_dfrbpq_1", CLK=2, D=3, RESET_B=4, Q=10),
        flop1=cell("sg13g2_dfrbpq_1", CLK=2, D=5, RESET_B=4, Q=20),
        buffer1=cell("sg13g2_buf_1", A=20, X=11),
        flop2=cell("sg13g2_dfrbpq_1", CLK=2, D=6, RESET_B=4, Q=21),
        buffer2a=cell("sg13g2_buf_1", A=21, X=22),
        buffer2b=cell("sg13g2_buf_2", A=22, X=12),
        xor3=cell("sg13g2_xor2_1", A=20, B=21, X=13),
        flop4=cell("sg13g2_dfrbp_1", CLK=2, D=7, RESET_B=4, Q=30, Q_N=14))
    found = gates.pin_drivers(netlist, cells)
    assert sorted(found) == [f"dly_gray[{k}]" for k in range(6)]
    verdicts = {pin: ok for pin, (ok, _) in found.items()}
    assert verdicts == {"dly_gray[0]": True, "dly_gray[1]": True, "dly_gray[2]": False,
                        "dly_gray[3]": False, "dly_gray[4]": True, "dly_gray[5]": False}
    assert found["dly_gray[1]"][1] == ["sg13g2_buf_1.X", "sg13g2_dfrbpq_1.Q"]
    assert found["dly_gray[5]"][1] == ["constant 0"]
