"""Block-run parameters: the contract's checks"""

import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import params, standin  # noqa: E402


def write(tmp_path, content):
    path = tmp_path / "params.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


def test_standin_is_read(tmp_path):
    p = params.load(write(tmp_path, standin.params()))
    assert len(p["thdac"]["threshold_mv"]) == 128 and len(p["clock"]["rise_ps"]) == 64
    assert params.dac_step(p, 64) == pytest.approx(4.627)


@pytest.mark.parametrize("section, key", [("pad", "cap_ff"), ("ctle", "h_im"),
                                          ("thdac", "tau_ns"), ("clock", "fall_ps"),
                                          ("slicer", "memory_mv"), ("corner", "name")])
def test_missing_key_fails(tmp_path, section, key):
    raw = standin.params()
    del raw[section][key]
    with pytest.raises(params.ParamsError, match=key):
        params.load(write(tmp_path, raw))


def test_missing_section_and_file_fail(tmp_path):
    raw = standin.params()
    del raw["runs"]
    with pytest.raises(params.ParamsError, match="runs"):
        params.load(write(tmp_path, raw))
    with pytest.raises(params.ParamsError, match="does not exist"):
        params.load(str(tmp_path / "absent.json"))
    with pytest.raises(params.ParamsError, match="not JSON"):
        params.load(write(tmp_path, '{"pad": {"cap_ff": 199.7,'))


def test_nan_fails(tmp_path):
    raw = standin.params()
    text = json.dumps(raw).replace('"gain_dc": 0.96', '"gain_dc": NaN')
    with pytest.raises(params.ParamsError, match="gain_dc"):
        params.load(write(tmp_path, text))
    raw = standin.params()
    raw["clock"]["rise_ps"][10] = math.inf
    with pytest.raises(params.ParamsError, match="rise_ps"):
        params.load(write(tmp_path, raw))


@pytest.mark.parametrize("section, key, length", [("thdac", "threshold_mv", 127),
                                                  ("clock", "rise_ps", 65),
                                                  ("ctle", "h_re", 240)])
def test_wrong_length_fails(tmp_path, section, key, length):
    raw = standin.params()
    values = raw[section][key]
    raw[section][key] = (values * 2)[:length]
    with pytest.raises(params.ParamsError, match=key):
        params.load(write(tmp_path, raw))


@pytest.mark.parametrize("section, key, index", [("thdac", "threshold_mv", 70),
                                                 ("clock", "fall_ps", 0),
                                                 ("clock", "rise_ps", 62),
                                                 ("ctle", "freq_hz", 100)])
def test_non_monotonic_table_fails(tmp_path, section, key, index):
    raw = standin.params()
    table = raw[section][key]
    table[index], table[index + 1] = table[index + 1], table[index]
    with pytest.raises(params.ParamsError, match="not increasing"):
        params.load(write(tmp_path, raw))


def test_short_ctle_span_and_bad_codes_fail(tmp_path):
    raw = standin.params()
    for key in ("freq_hz", "h_re", "h_im"):
        raw["ctle"][key] = raw["ctle"][key][:-20]
    with pytest.raises(params.ParamsError, match="50 GHz"):
        params.load(write(tmp_path, raw))
    raw = standin.params()
    raw["thdac"]["codes"] = list(range(1, 129))
    with pytest.raises(params.ParamsError, match="codes"):
        params.load(write(tmp_path, raw))


def test_local_steps_take_the_larger_neighbour_in_both_orders():
    raw = copy.deepcopy(standin.params())
    rise = raw["clock"]["rise_ps"]
    rise[21] = rise[20] + 30.0
    for k in range(22, 64):
        rise[k] = rise[21] + (k - 21) * 10.0
    p = params.check(raw)
    assert params.delay_step(p, 21) == pytest.approx(30.0)
    assert params.delay_step(p, 20) == pytest.approx(30.0)
    assert params.delay_step(p, 22) == pytest.approx(max(10.0, raw["clock"]["fall_ps"][23]
                                                         - raw["clock"]["fall_ps"][22]))


def test_jitter_delay_repeats_every_half_period_of_codes():
    raw = copy.deepcopy(standin.params())
    raw["clock"]["jitter_delay_ps"] = [500.0, 540.0, 580.0, 620.0, 660.0, 620.0, 580.0, 540.0]
    p = params.check(raw)
    assert params.jitter_delay(p, 4) == pytest.approx(540.0)
    assert params.jitter_delay(p, 6) == pytest.approx(560.0)
    assert params.jitter_delay(p, 30) == pytest.approx(520.0)
    assert params.jitter_delay(p, 38) == pytest.approx(params.jitter_delay(p, 6))
    assert params.jitter_delay(p, 63) == pytest.approx(params.jitter_delay(p, 31))


@pytest.mark.parametrize("key, value, match", [("jitter_codes", [0, 4, 8, 12, 16, 20, 24, 27],
                                                "jitter_codes"),
                                               ("jitter_delay_ps", [500.0] * 7, "8 wanted"),
                                               ("jitter_delay_ps", [500.0] * 7 + [-1.0],
                                                "not positive"),
                                               ("duty_ps", [1.0] * 63, "duty_ps")])
def test_bad_jitter_or_duty_table_fails(tmp_path, key, value, match):
    raw = standin.params()
    raw["clock"][key] = value
    with pytest.raises(params.ParamsError, match=match):
        params.load(write(tmp_path, raw))


def test_missing_vernier_table_fails_clearly(tmp_path):
    raw = standin.params()
    del raw["vernier"]
    with pytest.raises(params.ParamsError, match="section 'vernier' is missing"):
        params.load(write(tmp_path, raw))


@pytest.mark.parametrize("key, value, match", [("rise_ps", [236.0] * 8, "not increasing"),
                                               ("fall_ps", [1.0] * 7, "8 wanted"),
                                               ("held_code", 8, "held_code"),
                                               ("codes", list(range(1, 9)), "codes")])
def test_bad_vernier_table_fails(tmp_path, key, value, match):
    raw = standin.params()
    raw["vernier"][key] = value
    with pytest.raises(params.ParamsError, match=match):
        params.load(write(tmp_path, raw))


def test_vernier_offsets_against_the_held_code():
    p = params.check(standin.params())
    assert params.vernier_offsets(p, 4) == (0.0, 0.0)
    assert params.vernier_offsets(p, 0) == pytest.approx((-20.0, -20.0))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fixtures_carry_the_vernier_table(corner):
    path = os.path.join(ROOT, "tests", "cases", f"model_params_{corner}.json")
    p = params.load(path)
    steps = np.diff(p["vernier"]["rise_ps"])
    assert 3.0 < steps.min() and steps.max() < 8.0
    with open(path) as f:
        assert "vernier" in json.load(f)["generated"]
