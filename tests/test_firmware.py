"""Firmware polls and rules"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import firmware  # noqa: E402

DELAY = 0x08                        # rotator code bits 5:0, vernier code bits 10:8


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return firmware.build(str(tmp_path_factory.mktemp("firmware")))


def brought_up(library, training_cycles=5000):
    fw = firmware.Firmware(library, firmware.ReadyLogic(training_cycles))
    rc = fw.call("bring_up")
    assert rc == firmware.OK, firmware.RESULTS.get(rc, rc)
    return fw


def test_stuck_logic_ends_within_its_poll_bound(library):
    case = firmware.Case("stuck", "fake")
    firmware.fake_case(case, firmware.StuckLogic(), firmware.STUCK, library)
    print(case.row)
    assert case.failures() == 0, case.checks


@pytest.mark.parametrize("word", [0, 0xFFFFFFFF])
def test_silent_logic_is_named(library, word):
    case = firmware.Case(f"silent_{word:x}", "fake")
    firmware.fake_case(case, firmware.SilentLogic(word), firmware.NO_ANSWER, library)
    assert case.failures() == 0, case.checks


def test_long_dwells(library):
    case = firmware.Case("dwell_4092", "fake")
    firmware.dwell_4092_case(case, library)
    assert case.failures() == 0, case.checks


def test_poll_bound_scales_with_dwell_and_timeout(library):
    fw = firmware.Firmware(library, firmware.ReadyLogic())
    config = fw.slice.config
    base = fw.poll_bound()
    config.dwell = 1024
    longer = fw.poll_bound()
    config.timeout = 65535
    longest = fw.poll_bound()
    assert base < longer < longest


def test_every_start_follows_the_configuration(library):
    fw = brought_up(library)
    fw.target.functional_reset()
    rc = fw.call("service")
    assert rc == firmware.RETRAINED, firmware.RESULTS.get(rc, rc)
    start = [k for k, (a, v) in enumerate(fw.writes) if a == firmware.CONTROL
             and v & firmware.CONTROL_START]
    assert len(start) == 1
    written = {a: v for a, v in fw.writes[:start[0]]}
    assert all(written.get(a) == v for a, v in fw.configuration().items()), written
    assert all(fw.target.read(a) == v for a, v in fw.configuration().items())


def test_service_retrains_an_idle_sequencer(library):
    fw = brought_up(library)
    assert fw.call("service") == firmware.OK
    fw.target.leave_manual()
    rc = fw.call("service")
    assert rc == firmware.RETRAINED, firmware.RESULTS.get(rc, rc)


def test_service_retrains_on_a_changed_configuration(library):
    fw = brought_up(library)
    fw.target.write(firmware.UI_CODES, 20)
    rc = fw.call("service")
    assert rc == firmware.RETRAINED, firmware.RESULTS.get(rc, rc)
    assert fw.target.read(firmware.UI_CODES) == fw.slice.config.ui_codes


def test_results_hold_the_rotator_and_vernier_codes(library):
    target = firmware.ReadyLogic(5000)
    target.write(DELAY, 5 << 8 | 37)
    fw = firmware.Firmware(library, target)
    assert fw.call("bring_up") == firmware.OK
    assert (fw.slice.delay, fw.slice.vernier) == (37, 5)
