# -----------------------------------------------------------------------------
# test_measure.py: waveform measurements and the datasheet's pure helpers
# -----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from ensteer import bench, measure
from ensteer import gate_bench as gb
from ensteer.bench import BenchError
from ensteer.sheets import liberty as sheet_liberty
from ensteer.sheets import runs
from ensteer.sheets import SheetError
from ensteer.measure import MeasureError

PS = 1e-12


def pwl_at(points, x):
    """A piecewise-linear waveform's value at x, flat outside its points."""
    if x <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if x <= t1:
            return v0 + (v1 - v0) * (x - t0) / (t1 - t0)
    return points[-1][1]


# 1. crossing and share.
def test_crossing_exactly_at_a_sample_is_found():
    # 0 -> 1 V over 0 .. 2 s in steps of 0.5 V: the 1 V level is met at the last sample, t = 2 s.
    assert measure.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.0, True) == 2.0


def test_crossing_falling_exactly_at_a_sample_is_found():
    assert measure.crossing([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.0, False) == 2.0


def test_crossing_one_microvolt_short_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.0 - 1e-6], 1.0, True)


def test_crossing_swapped_edge_raises():
    # The ramp rises through 0.5 V; a falling crossing of it does not exist.
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, False)


TRI_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRI_V = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_crossing_after_skips_an_earlier_crossing():
    # Rising through 0.5 V at 0.5 s and at 2.5 s; from 2 s on only the second counts.
    assert measure.crossing(TRI_T, TRI_V, 0.5, True) == 0.5
    assert measure.crossing(TRI_T, TRI_V, 0.5, True, after=2.0) == 2.5


def test_crossing_after_inside_the_segment_of_an_earlier_crossing():
    # `after` = 0.75 s lies in the 0 .. 1 s segment, past its crossing at 0.5 s: the next rising
    # crossing is 2.5 s.
    assert measure.crossing(TRI_T, TRI_V, 0.5, True, after=0.75) == 2.5


def test_share_with_reversed_levels_raises():
    # 0.9 + 0.3 x 50 % = 1.05 V.
    assert measure.share(0.9, 1.2, 50) == pytest.approx(1.05, abs=1e-15)
    with pytest.raises(MeasureError, match="levels do not rise"):
        measure.share(1.2, 0.9, 50)


# 2. delay and slew. Input 0.9 -> 1.17 V over 100 .. 200 ps; output 1.2 -> 0.9 V over 130 .. 330 ps.
IN_LEVELS = (0.9, 1.17)
OUT_LEVELS = (0.9, 1.2)
T = [k * PS for k in range(0, 501, 10)]
VIN = [pwl_at([(100 * PS, 0.9), (200 * PS, 1.17)], x) for x in T]
VOUT = [pwl_at([(130 * PS, 1.2), (330 * PS, 0.9)], x) for x in T]


def test_delay_of_straight_ramps():
    # Input 50 % = 1.035 V at 100 + 100 / 2 = 150 ps; output 50 % = 1.05 V at 130 + 200 / 2
    # = 230 ps; delay 80 ps.
    d = measure.delay(T, VIN, VOUT, IN_LEVELS, OUT_LEVELS, True, False)
    assert abs(d - 80 * PS) < 1e-15


def test_slew_of_a_straight_ramp():
    # 20-80 % of a straight 200 ps ramp: 0.6 x 200 = 120 ps (80 % at 170 ps, 20 % at 290 ps).
    assert abs(measure.slew(T, VOUT, OUT_LEVELS, False) - 120 * PS) < 1e-15
    # The input: 0.6 x 100 = 60 ps.
    assert abs(measure.slew(T, VIN, IN_LEVELS, True) - 60 * PS) < 1e-15


def test_delay_with_swapped_output_sense_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.delay(T, VIN, VOUT, IN_LEVELS, OUT_LEVELS, True, True)


def test_slew_with_swapped_sense_raises():
    with pytest.raises(MeasureError):
        measure.slew(T, VOUT, OUT_LEVELS, True)


# 3. integrate.
RT = [float(k) for k in range(11)]


def test_integrate_constant():
    # 2 x (7.5 - 2.5) = 10.
    assert measure.integrate(RT, [2.0] * 11, 2.5, 7.5) == pytest.approx(10.0, abs=1e-12)


def test_integrate_ramp():
    # y = t over 2.5 .. 7.5: (7.5^2 - 2.5^2) / 2 = (56.25 - 6.25) / 2 = 25; the trapezoid rule
    # is exact on a straight line.
    assert measure.integrate(RT, RT, 2.5, 7.5) == pytest.approx(25.0, abs=1e-12)


def test_integrate_whole_run():
    # y = t over 0 .. 10: 100 / 2 = 50.
    assert measure.integrate(RT, RT, 0.0, 10.0) == pytest.approx(50.0, abs=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1.0, 5.0), (5.0, 11.0), (6.0, 4.0), (5.0, 5.0)])
def test_integrate_window_outside_the_run_raises(t0, t1):
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integrate(RT, RT, t0, t1)


# 4. read_wrdata.
def wrdata(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_read_wrdata_good_file_with_header(tmp_path):
    p = wrdata(tmp_path, "time v(in) v(out)\n0 0.9 1.2\n1e-12 0.95 1.19\n\n2e-12 1.0 1.1\n")
    w = measure.read_wrdata(p, ["in", "out"])
    assert w == {"t": [0.0, 1e-12, 2e-12], "in": [0.9, 0.95, 1.0], "out": [1.2, 1.19, 1.1]}


@pytest.mark.parametrize("text, says", [
    ("0 0.9 1.2\n1e-12 0.95\n2e-12 1.0 1.1\n", "2 columns, expected 3"),
    ("0 0.9 1.2\n1e-12 0.95 x\n2e-12 1.0 1.1\n", "not numbers"),
    ("0 0.9 1.2\n1e-12 nan 1.19\n2e-12 1.0 1.1\n", "not finite"),
    ("0 0.9 1.2\n2e-12 0.95 1.19\n1e-12 1.0 1.1\n", "time runs backwards"),
    ("0 0.9 1.2\n", "fewer than two time points"),
    ("time v(in) v(out)\n", "fewer than two time points"),
])
def test_read_wrdata_bad_files_raise(tmp_path, text, says):
    with pytest.raises(MeasureError, match=says):
        measure.read_wrdata(wrdata(tmp_path, text), ["in", "out"])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["in", "out"])


# 5. The datasheet's helpers.
def test_prbs7_is_maximal_length():
    bits = bench.prbs7(2 * 127)
    one = bits[:127]
    assert bits[127:] == one
    # 127 is prime, so the only shorter period would be 1 (a constant stream).
    assert len(set(one)) == 2
    # A maximal-length 7-bit sequence holds 2^6 = 64 ones and 63 zeros, and every non-zero 7-bit
    # word exactly once among its 127 cyclic windows.
    assert sum(one) == 64
    words = {tuple((one * 2)[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_prbs7_default_is_one_period():
    assert bench.prbs7() == bench.prbs7(254)[:127]


def test_pwl_ramps_centred_on_changing_edges_only():
    # Bits 0 1 1 0, period 10, ramp 2, t0 100: edges at 110 (0 -> 1) and 130 (1 -> 0), each
    # ramp from edge - 1 to edge + 1; no points at 120 where the bit repeats.
    pts = bench.pwl([0, 1, 1, 0], 10.0, 2.0, 0.9, 1.17, 100.0)
    assert pts == [(0.0, 0.9), (109.0, 0.9), (111.0, 1.17), (129.0, 1.17), (131.0, 0.9)]


def test_pwl_starting_high_and_constant():
    assert bench.pwl([1, 1, 1], 10.0, 2.0, 0.9, 1.17, 0.0) == [(0.0, 1.17)]


# Binary-exact indices, so the fractions below are exact: rows along index_1, columns index_2.
I1 = [0.25, 0.5, 1.0]
I2 = [1.0, 2.0, 4.0]
ROWS = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 20.0]]


def test_interp_at_grid_nodes():
    assert sheet_liberty.interp(I1, I2, ROWS, 0.5, 2.0) == 5.0
    assert sheet_liberty.interp(I1, I2, ROWS, 0.25, 1.0) == 1.0
    assert sheet_liberty.interp(I1, I2, ROWS, 1.0, 4.0) == 20.0
    assert sheet_liberty.interp(I1, I2, ROWS, 1.0, 1.0) == 6.0


def test_interp_between_nodes_is_bilinear():
    # x1 = 0.3125: (0.3125 - 0.25) / 0.25 = 0.25 of the way from row 0 to row 1.
    # x2 = 3.5: (3.5 - 2) / 2 = 0.75 of the way from column 1 to column 2.
    # row 0: 2 x 0.25 + 4 x 0.75 = 3.5; row 1: 5 x 0.25 + 9 x 0.75 = 8.0;
    # 3.5 x 0.75 + 8.0 x 0.25 = 4.625. Swapped axes would give another number.
    assert sheet_liberty.interp(I1, I2, ROWS, 0.3125, 3.5) == pytest.approx(4.625, abs=1e-12)


@pytest.mark.parametrize("x1, x2", [(0.2, 2.0), (1.5, 2.0), (0.5, 0.5), (0.5, 5.0)])
def test_interp_outside_the_index_raises(x1, x2):
    with pytest.raises(SheetError, match="outside the table's index"):
        sheet_liberty.interp(I1, I2, ROWS, x1, x2)


@pytest.mark.parametrize("value, reference, ok", [
    # 25 % of 1.0 is 0.25: 1.25 and 0.75 sit on the limit; 2^-20 further is past it.
    (1.25, 1.0, True), (0.75, 1.0, True),
    (1.25 + 2 ** -20, 1.0, False), (0.75 - 2 ** -20, 1.0, False),
    # A negative reference: the share is of its magnitude.
    (-1.25, -1.0, True), (-0.75, -1.0, True),
    (-1.25 - 2 ** -20, -1.0, False), (-0.75 + 2 ** -20, -1.0, False),
])
def test_within(value, reference, ok):
    assert runs.within(value, reference, 0.25) is ok


F_LIMIT = 3.3e9
CELL = SimpleNamespace(name="tiny_1")


def test_toggle_rate_bisection_brackets_the_limit(monkeypatch, tmp_path):
    asked = []

    def ok(cell, work, f):
        asked.append(f)
        return f < F_LIMIT

    monkeypatch.setattr(gb, "toggles_ok", ok)
    lo, hi = gb.toggle_rate(CELL, tmp_path, steps=8, bounds=(0.25e9, 16e9))
    # The two bounds, then 8 steps.
    assert len(asked) == 10
    assert lo < F_LIMIT <= hi
    # 16 / 0.25 = 64 = 2^6; each geometric step halves the log of the ratio: 2^(6 / 2^8).
    assert hi / lo == pytest.approx(2 ** (6 / 256), rel=1e-12)
    # The first step is the geometric mean of the bounds: sqrt(0.25 x 16) = 2 GHz.
    assert asked[2] == pytest.approx(2e9, rel=1e-12)


def test_toggle_rate_lower_bound_failing_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(gb, "toggles_ok", lambda cell, work, f: False)
    with pytest.raises(BenchError, match="does not toggle even at"):
        gb.toggle_rate(CELL, tmp_path)


def test_toggle_rate_upper_bound_passing_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(gb, "toggles_ok", lambda cell, work, f: True)
    with pytest.raises(BenchError, match="still toggles at"):
        gb.toggle_rate(CELL, tmp_path)


def test_spec_values(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "swing,typ_1p20V_25C,0.312672,V,layout\n"
                 "gain,slow_1p08V_125C,1.22616,V/V,layout\n\n")
    assert runs.spec_values(p) == {("swing", "typ_1p20V_25C"): 0.312672,
                                       ("gain", "slow_1p08V_125C"): 1.22616}


@pytest.mark.parametrize("row, says", [("short,row", "cannot read"),
                                       ("swing,typ_1p20V_25C,0.3x,V,layout", "not a number")])
def test_spec_values_garbled_row_fails(tmp_path, row, says):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n" + row + "\n")
    with pytest.raises(SheetError, match=says):
        runs.spec_values(p)


# A search from an estimate lands on the whole bisection's grid interval, in fewer runs.
@pytest.mark.parametrize("limit", [0.3e9, 1.67e9, 2.35e9, 6.65e9, 12e9])
@pytest.mark.parametrize("share", [0.2, 0.8, 1.3, 5.0])
def test_rate_search_from_an_estimate_ends_as_the_whole_bisection(limit, share):
    whole, walked = [], []
    a = bench.rate_search("x", lambda w, f: whole.append(f) or f < limit, "w", 8,
                          (0.25e9, 16e9))
    b = bench.rate_search("x", lambda w, f: walked.append(f) or f < limit, "w", 8,
                          (0.25e9, 16e9), limit * share)
    assert b == pytest.approx(a, rel=1e-12)
    assert len(whole) == 10 and len(walked) < 10 + 8


@pytest.mark.parametrize("limit, says", [(0.1e9, "does not toggle even at"),
                                         (20e9, "still toggles at")])
def test_rate_search_from_an_estimate_past_a_bound_fails(limit, says):
    with pytest.raises(BenchError, match=says):
        bench.rate_search("x", lambda w, f: f < limit, "w", 8, (0.25e9, 16e9), 2e9)
