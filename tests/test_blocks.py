"""Block-run parsers and checks"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

PAD_LOG = """Circuit: andeye pad bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cap_ff = 199.718
series_r_ohm = 34.8123
rc_ps = 6.95266
"""

SLICER_LOG = """slicer aperture: rising step 35.1 ps, falling step 36.2 ps, after clk at vdd/2 at its pin
ckq_ps = 3.200000000e+02
aperture_ps = 3.565000000e+01
"""


def dac_log(values=None, trips=((64, 0.00002, 0.000025), (16, -0.2230, 0.0003),
                               (112, 0.2230, -0.0001))):
    if values is None:
        values = (np.arange(128) - 64) * 0.00466
    lines = [f"dac {c} {v:.6g}" for c, v in enumerate(values)]
    lines += [f"trip {c} {t:.6g} {m:.6g} 1" for c, t, m in trips]
    return "\n".join(lines) + "\n"


# ---- printed figures -------------------------------------------------------------------------

def test_pad_figures_read():
    pad = blocks.pad_figures(PAD_LOG)
    assert pad == {"cap_ff": 199.718, "series_r_ohm": 34.8123}


def test_aperture_read_from_print():
    assert blocks.aperture(SLICER_LOG) == pytest.approx(35.65)


def test_missing_figure_fails():
    log = PAD_LOG.replace("series_r_ohm = 34.8123\n", "")
    with pytest.raises(BlockError, match="series_r_ohm missing"):
        blocks.pad_figures(log)


@pytest.mark.parametrize("line", ["cap_ff = 19.9.7", "cap_ff = ", "cap_ff = nan",
                                  "cap_ff 199.7", "cap_ff = 199.7 fF"])
def test_garbled_figure_fails(line):
    log = PAD_LOG.replace("cap_ff = 199.718", line)
    with pytest.raises(BlockError):
        blocks.pad_figures(log)


def test_figure_printed_twice_differently_fails():
    with pytest.raises(BlockError, match="twice"):
        blocks.pad_figures(PAD_LOG + "cap_ff = 150.0\n")


def test_result_lines_read_and_count():
    log = "result supply_v 1.17\nnoise\nresult supply_v 1.23\n"
    assert blocks.result_lines(log, ["supply_v"], "clock_vdd", 2) == {"supply_v": [1.17, 1.23]}
    with pytest.raises(BlockError, match="printed 2 times"):
        blocks.result_lines(log, ["supply_v"], "clock_vdd")


@pytest.mark.parametrize("log", ["", "result noise_v_rms \n", "result noise_v_rms 6.4e-4 V\n",
                                 "result noise_v_rms 6.4e-4.1\n"])
def test_result_missing_or_garbled_fails(log):
    with pytest.raises(BlockError):
        blocks.result_lines(log, ["noise_v_rms"], "ctle")


# ---- DAC table -------------------------------------------------------------------------------

def test_dac_lines_read():
    table, trips = blocks.dac_lines(dac_log())
    assert len(table) == 128
    assert table[64] == 0.0
    assert trips[16] == [-0.2230, 0.0003, 1.0]


def test_dac_code_missing_fails():
    log = "\n".join(line for line in dac_log().splitlines() if line.split()[:2] != ["dac", "77"])
    with pytest.raises(BlockError, match="code 77 missing"):
        blocks.dac_lines(log)


def test_dac_trip_missing_fails():
    log = "\n".join(line for line in dac_log().splitlines() if not line.startswith("trip 112"))
    with pytest.raises(BlockError, match="trip at code 112 missing"):
        blocks.dac_lines(log)


@pytest.mark.parametrize("bad, good", [("dac 12 -0.24232", "dac 12 -0.24.232"),
                                       ("dac 12 -0.24232", "dac 12"),
                                       ("trip 64 2e-05 2.5e-05 1", "trip 64 2e-05 oops 1")])
def test_dac_garbled_line_fails(bad, good):
    log = dac_log().replace(bad + "\n", good + "\n")
    assert log != dac_log()
    with pytest.raises(BlockError, match="garbled"):
        blocks.dac_lines(log)


def test_dac_referral_through_trips():
    table, trips = blocks.dac_lines(dac_log())
    threshold, factor, offset, residual = blocks.dac_thresholds(table, trips)
    assert factor == pytest.approx(0.4460 / (96 * 0.00466), rel=2e-3)
    assert np.all(np.abs(residual) < 0.1)
    blocks.check_increasing(threshold, "table")


def test_dac_referral_interpolated_between_trips():
    # a referral that grows faster near the middle, as the bank's kick makes it
    trips = ((64, 0.0001, 0.0), (63, -0.0053, 0.0), (96, 0.1693, 0.0), (112, 0.2480, 0.0),
             (32, -0.1693, 0.0), (16, -0.2480, 0.0))
    table, found = blocks.dac_lines(dac_log(trips=trips))
    threshold, factor, offset, residual = blocks.dac_thresholds(table, found)
    for code, volts, _ in trips:
        assert threshold[code] == pytest.approx(1e3 * volts, abs=1e-6)
    assert threshold[80] == pytest.approx(
        1e3 * (table[80] + 0.0001 - table[64] + (0.1693 - table[96] - 0.0001 + table[64]) / 2),
        abs=1e-6)
    assert np.max(np.diff(threshold)) == pytest.approx(5.4, abs=1e-6)


def test_dac_referral_continued_beyond_trips():
    # the outermost segments' lines carry the referral to codes 0 and 127
    trips = ((64, 0.0001, 0.0), (16, -0.2360, 0.0), (112, 0.2380, 0.0))
    table, found = blocks.dac_lines(dac_log(trips=trips))
    threshold = blocks.dac_thresholds(table, found)[0]
    e64, e16, e112 = 0.0001 - table[64], -0.2360 - table[16], 0.2380 - table[112]
    assert threshold[127] == pytest.approx(1e3 * (table[127] + e112 + (e112 - e64) * 15 / 48),
                                           abs=1e-6)
    assert threshold[0] == pytest.approx(1e3 * (table[0] + e16 + (e16 - e64) * 16 / 48), abs=1e-6)
    blocks.check_increasing(threshold, "table")


# ---- monotonic checks ------------------------------------------------------------------------

def test_increasing_passes_unequal_steps():
    blocks.check_increasing([-3.0, -1.5, 0.2, 4.0, 4.1], "table")


def test_decreasing_fails():
    with pytest.raises(BlockError, match="not increasing from entry 0"):
        blocks.check_increasing([4.1, 4.0, 0.2, -1.5, -3.0], "table")


def test_one_step_back_fails():
    with pytest.raises(BlockError, match="entry 2"):
        blocks.check_increasing([1.0, 2.5, 7.0, 6.9, 9.0], "table")


def test_flat_step_fails():
    with pytest.raises(BlockError):
        blocks.check_increasing([1.0, 2.0, 2.0, 3.0], "table")


def test_nan_fails():
    with pytest.raises(BlockError):
        blocks.check_increasing([1.0, float("nan"), 3.0], "table")


# ---- raw files and the clock path ------------------------------------------------------------

def write_raw(path, names, columns, complex_data=False, points=None):
    columns = np.array(columns)
    count = columns.shape[1] if points is None else points
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis",
              f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
              f"No. Points: {count}", "Variables:"]
    header += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    header.append("Binary:")
    data = columns.T
    if complex_data:
        data = np.stack([data.real, data.imag], axis=-1)
    with open(path, "wb") as f:
        f.write(("\n".join(header) + "\n").encode())
        f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())


def test_raw_real_and_complex(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1, 2], [0.5, 0.6, 0.7]])
    data = blocks.read_raw(str(tmp_path / "a.raw"))[0]
    assert list(data["v(x)"]) == [0.5, 0.6, 0.7]
    write_raw(tmp_path / "b.raw", ["frequency", "v(x)"], [[1e6, 2e6], [1 + 2j, 3 - 1j]],
              complex_data=True)
    data = blocks.read_raw(str(tmp_path / "b.raw"))[0]
    assert data["v(x)"][1] == 3 - 1j


def test_raw_cut_short_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1, 2], [0.5, 0.6, 0.7]], points=5)
    with pytest.raises(BlockError, match="fewer written"):
        blocks.read_raw(str(tmp_path / "a.raw"))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(BlockError, match="not written"):
        blocks.read_raw(str(tmp_path / "none.raw"))


def square(t, edges, high, low, slope=20e-12):
    """A clock that rises at edges[0], falls at edges[1], rises at edges[2], .. (linear edges)."""
    knots, levels, level = [t[0]], [low], low
    for n, at in enumerate(edges):
        new = high if n % 2 == 0 else low
        knots += [at - slope / 2, at + slope / 2]
        levels += [level, new]
        level = new
    return np.interp(t, knots + [t[-1]], levels + [level])


def synthetic_path(step_ps=15.625, tw_ns=4.0, vdd=1.2, base_ps=620.0, duty_ps=3.0,
                   settle_ps=150.0, first=0, last=63):
    """A rotator path: ck_e rises base_ps + step_ps x k after each pad rising edge and ck_o
    rises half a period plus duty_ps after ck_e, where k is the code that moved settle_ps or
    more before the rotator's output crossing, 450 ps before ck_e (codes first..last, every
    tw_ns after a 10 ns lead-in)."""
    t = np.arange(0, 10e-9 + (last - first) * tw_ns * 1e-9, 2e-12)
    change = 10e-9 + np.arange(last - first) * tw_ns * 1e-9
    pad_rise = np.arange(0.6e-9, t[-1], 1e-9)
    pad_edges = np.sort(np.concatenate((pad_rise, pad_rise + 0.48e-9)))

    def train(reference, offset_ps):
        code = np.full(len(reference), first)
        for _ in range(3):
            crossing = reference + (offset_ps + step_ps * code - 450.0) * 1e-12
            code = first + np.searchsorted(change + settle_ps * 1e-12, crossing, side="right")
        return reference + (offset_ps + step_ps * code) * 1e-12

    e_rise = train(pad_rise, base_ps)
    o_rise = train(pad_rise, base_ps + 500 + duty_ps)
    e_edges = np.sort(np.concatenate((e_rise, o_rise)))
    o_edges = np.sort(np.concatenate((o_rise, e_rise + 1e-9)))
    data = {"time": t,
            "v(ckpad)": square(t, pad_edges, 0.75 * vdd + 0.15, 0.75 * vdd - 0.15),
            "v(ck_e)": square(t, e_edges[e_edges < t[-1]], vdd, 0.0),
            "v(ck_o)": square(t, o_edges[o_edges < t[-1]], vdd, 0.0)}
    steps = first + np.searchsorted(change, t, side="right")
    gray = steps ^ (steps >> 1)
    for i in range(6):
        data[f"v(c{i})"] = vdd * ((gray >> i) & 1).astype(float)
    return data


def test_clock_table_of_a_known_path():
    table = blocks.clock_table(synthetic_path(), 1.2, 800.0)
    expected = 620 + 15.625 * np.arange(64)
    assert np.allclose(table["rise_ps"], expected, atol=0.5)
    assert np.allclose(table["fall_ps"], expected + 20 + 3, atol=0.5)
    assert np.allclose(table["duty_ps"], 3.0, atol=0.5)
    blocks.check_increasing(table["rise_ps"], "rise")


def test_clock_table_unwraps_past_a_period():
    table = blocks.clock_table(synthetic_path(base_ps=900.0), 1.2, 800.0)
    assert table["rise_ps"][-1] - table["rise_ps"][0] == pytest.approx(63 * 15.625, abs=0.5)
    assert np.all(np.diff(table["rise_ps"]) > 15)


def test_clock_table_reads_a_negative_duty():
    table = blocks.clock_table(synthetic_path(duty_ps=-7.0), 1.2, 800.0)
    assert np.allclose(table["duty_ps"], -7.0, atol=0.5)


def test_clock_window_too_short_fails():
    with pytest.raises(BlockError, match="too short"):
        blocks.clock_table(synthetic_path(tw_ns=0.9), 1.2, 800.0)


def test_unsettled_code_fails_as_uneven_steps():
    table = blocks.clock_table(synthetic_path(step_ps=-15.625), 1.2, 800.0)
    with pytest.raises(BlockError, match="steps by"):
        blocks.check_phase_steps(table["rise_ps"], "rising (bank E)")


def test_clock_code_out_of_order_fails():
    data = synthetic_path()
    data["v(c0)"], data["v(c1)"] = data["v(c1)"].copy(), data["v(c0)"].copy()
    with pytest.raises(BlockError, match="Gray code"):
        blocks.clock_table(data, 1.2, 800.0)


def test_integral_error_of_a_bowed_table():
    codes = np.arange(64)
    table = 15.625 * codes + 8.0 * np.sin(2 * np.pi * codes / 64)
    assert blocks.integral_error(table) == pytest.approx(8.0, abs=1.0)
    assert blocks.integral_error(15.625 * codes + 3.0) == pytest.approx(0.0, abs=1e-9)


def modulated_path(delay_ps, amplitude_ps=10.0, gain=1.0, vdd=1.2, frequency=100e6):
    """Pad edges moved by a sinusoid, and bank clocks that carry it delay_ps later."""
    t = np.arange(0, 112e-9, 2e-12)
    nominal = np.arange(0.6e-9, 111e-9, 0.5e-9)
    moved = lambda at, lag: at + amplitude_ps * 1e-12 * np.sin(2 * np.pi * frequency * (at - lag))
    pad = moved(nominal, 0.0)
    bank = moved(nominal + 0.3e-9, delay_ps * 1e-12)
    bank = nominal + 0.3e-9 + gain * (bank - nominal - 0.3e-9)
    return {"time": t, "v(ckpad)": square(t, pad, 0.75 * vdd + 0.15, 0.75 * vdd - 0.15),
            "v(ck_e)": square(t, bank, vdd, 0.0), "v(ck_o)": square(t, bank[1:], vdd, 0.0)}


@pytest.mark.parametrize("delay_ps", [320.0, 640.0])
def test_jitter_transfer_of_a_known_delay(delay_ps):
    found = blocks.jitter_transfer(modulated_path(delay_ps), 1.2, 100e6, 10e-9, 110e-9, "test")
    assert found["ck_e_delay_ps"] == pytest.approx(delay_ps, abs=2.0)
    assert found["ck_o_delay_ps"] == pytest.approx(delay_ps, abs=2.0)
    assert found["pad_ps"] == pytest.approx(10.0, abs=0.3)


def test_jitter_transfer_short_fit_fails():
    with pytest.raises(BlockError, match="cycles"):
        blocks.jitter_transfer(modulated_path(400.0), 1.2, 100e6, 10e-9, 100e-9, "test")


def test_jitter_transfer_lost_modulation_fails():
    with pytest.raises(BlockError, match="modulation"):
        blocks.jitter_transfer(modulated_path(400.0, gain=0.1), 1.2, 100e6, 10e-9, 110e-9,
                               "test")


def test_code_changes_of_a_span_that_moves_on_once():
    t = np.arange(0, 20e-9, 1e-12)
    steps = 22 + np.searchsorted([4e-9, 7e-9, 10e-9, 13e-9], t, side="right")
    gray = steps ^ (steps >> 1)
    bits = [1.2 * ((gray >> i) & 1).astype(float) for i in range(6)]
    change, end = blocks.code_changes(t, bits, 1.2, 22, 25)
    assert np.allclose(change, [4e-9, 7e-9, 10e-9], atol=2e-12)
    assert end == pytest.approx(13e-9, abs=2e-12)
    change, end = blocks.code_changes(t, bits, 1.2, 22, 26)
    assert end == t[-1]
    with pytest.raises(BlockError, match="Gray code"):
        blocks.code_changes(t, bits, 1.2, 22, 24)
    with pytest.raises(BlockError, match="Gray code"):
        blocks.code_changes(t, bits, 1.2, 21, 26)


# ---- vernier table ---------------------------------------------------------------------------

def vernier_log(codes=range(8), step=5.1):
    lines = ["vernier bench: transient over the 8 codes"]
    lines += [f"code {k}: vernier rise {80 + 4.2 * k:g} ps fall {80.3 + 4.2 * k:g} ps, to ck_e rise "
              f"{236 + step * k:g} ps fall {234 + step * k:g} ps" for k in codes]
    lines += ["step_ps = 4.7", "range_ps = 28.6"]
    return "\n".join(lines) + "\n"


def test_vernier_table_read():
    table = blocks.vernier_table(vernier_log())
    assert table["codes"] == list(range(8)) and table["held_code"] == 4
    assert table["rise_ps"][7] == pytest.approx(236 + 7 * 5.1)
    assert table["fall_ps"][0] == pytest.approx(234)


def test_vernier_code_missing_fails():
    with pytest.raises(BlockError, match="missing"):
        blocks.vernier_table(vernier_log(codes=range(7)))


def test_vernier_garbled_or_falling_fails():
    with pytest.raises(BlockError, match="garbled"):
        blocks.vernier_table(vernier_log().replace("fall 234 ps", "fall 234ps"))
    with pytest.raises(BlockError, match="not increasing"):
        blocks.vernier_table(vernier_log(step=-1.0))


def test_vernier_deck_is_a_block_run():
    assert ("vernier", "benches/vernier.sp") in blocks.DECKS


def test_dac_table_run_measures_three_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "blocks"
    blocks.write_decks(str(folder), "header.spice", "cells.spice")
    deck = (folder / "thdac_table.sp").read_text()
    assert blocks.DAC_CODES in deck
    assert "compose tcodes values 64 63 96 127 32 0" not in deck
