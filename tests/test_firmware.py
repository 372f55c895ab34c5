"""Firmware polls"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import firmware  # noqa: E402


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return firmware.build(str(tmp_path_factory.mktemp("firmware")))


def test_stuck_logic_ends_within_its_poll_bound(library):
    case = firmware.fake_case("stuck", firmware.StuckLogic(), firmware.STUCK, library)
    print(case.row)
    assert case.failures() == 0, case.checks


@pytest.mark.parametrize("word", [0, 0xFFFFFFFF])
def test_silent_logic_is_named(library, word):
    case = firmware.fake_case(f"silent_{word:x}", firmware.SilentLogic(word),
                              firmware.NO_ANSWER, library)
    assert case.failures() == 0, case.checks
