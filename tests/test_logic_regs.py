"""Register block: resets, read protocol, manual mode"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import rtl  # noqa: E402

CONTROL, STATUS, DELAY, DWELL, TIMEOUT, BURST, UI_CODES, SETTLE = (
    0x00, 0x04, 0x08, 0x24, 0x28, 0x2C, 0x4C, 0x50)
MANUAL, MISSION_EN = 0x8, 0x2
RESET_VALUES = {DWELL: 64, TIMEOUT: 8192, BURST: 2048 | 3 << 16, UI_CODES: 32, SETTLE: 24}
OWN_VALUES = {DWELL: 128, TIMEOUT: 12000, BURST: 3000 | 2 << 16, UI_CODES: 30, SETTLE: 32}


@pytest.fixture
def logic():
    logic = rtl.Logic()
    logic.reset()
    return logic


def configuration(logic):
    return {address: logic.read(address) for address in RESET_VALUES}


def test_configuration_survives_rst_n_and_resets_on_por_n(logic):
    assert configuration(logic) == RESET_VALUES
    for address, value in OWN_VALUES.items():
        logic.write(address, value)
    logic.write(CONTROL, MISSION_EN | MANUAL)
    assert configuration(logic) == OWN_VALUES

    # the functional reset keeps the configuration and clears the control bits
    logic.reset(power_on=False)
    assert configuration(logic) == OWN_VALUES
    assert logic.read(CONTROL) == 0

    # the power-on reset restores it
    logic.reset(power_on=True)
    assert configuration(logic) == RESET_VALUES


def test_read_data_is_registered(logic):
    logic.write(DWELL, 128)
    assert logic.read(TIMEOUT) == 8192

    # the address, then the data, each take an edge
    logic.step(addr=DWELL)
    assert logic.read_data() == 8192
    logic.step(addr=DWELL)
    assert logic.read_data() == 128
    assert rtl.READ_CYCLES == 3


def test_status_is_watched_without_a_bus_cycle(logic):
    cycles = logic.cycles
    assert logic.status() & 0xF000000 == 0
    assert logic.error_counts() == [0] * 6
    assert logic.cycles == cycles


def test_manual_mode_on_an_untrained_sequencer_leaves_it_idle(logic):
    logic.write(CONTROL, MANUAL)
    logic.write(DELAY, 5)
    for _ in range(8):
        logic.step()
    assert logic.delay_step() == 5
    logic.write(CONTROL, 0)
    for _ in range(4):
        logic.step()
    status = logic.status()
    assert status & 0x6 == 0, f"done or locked set: status 0x{status:08x}"
    assert (status >> 24) & 0xF == 0
