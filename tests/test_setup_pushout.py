# -----------------------------------------------------------------------------
# test_setup_pushout.py: tests of the latch's setup pushout bench
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ensteer import bench, measure, ngspice
from ensteer import setup_pushout as sp
from ensteer.sheets import liberty as lib

ROOT    = Path(__file__).resolve().parents[1]
CORNER  = "typ_1p20V_25C"
VDD     = 1.2
LIBERTY = ROOT / f"build/lib/ensteer_mcml_{CORNER}.lib"
NETLIST = ROOT / "build/extracted/mcml_dlat_1.spice"


def liberty(rise="0.06, 0.07", fall="0.05, 0.07", thresholds=True):
    """A Liberty with only the latch's setup of D against CLK."""
    pct = ("  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n"
           "  output_threshold_pct_rise : 54;\n  output_threshold_pct_fall : 54;\n"
           if thresholds else "")
    table = lambda name, row: (f'        {name} (c) {{\n          index_1 ("0.03, 0.1");\n'
                               f'          index_2 ("0.03, 0.1");\n'
                               f'          values ("{row}", "0.08, 0.09");\n        }}\n')
    return (f"library (test) {{\n{pct}  cell (mcml_dlat_1) {{\n    pin (D) {{\n"
            '      timing () {\n        related_pin : "CLK";\n'
            "        timing_type : setup_falling;\n"
            + table("rise_constraint", rise) + table("fall_constraint", fall)
            + "      }\n    }\n  }\n}\n")


# 1. the last crossing
@pytest.mark.parametrize("v, rising, want", [
    ([0, 1, 0, 1, 1], True, 2.5),
    ([1, 1, 0, 1, 0], False, 3.5),
    ([0, 0, 1, 1, 1], True, 1.5),
])
def test_last_crossing_takes_the_later_crossing_in_its_direction(v, rising, want):
    assert measure.last_crossing([0, 1, 2, 3, 4], v, 0.5, rising) == pytest.approx(want)


def test_no_crossing_after_the_start_fails():
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.last_crossing([0, 1, 2, 3], [0, 1, 1, 1], 0.5, True, after=1.0)


# 2. the Liberty's setup
def test_setup_read_for_each_edge(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(liberty())
    assert sp.liberty_setup(path, CORNER) == pytest.approx({"rise": 60e-12, "fall": 50e-12})


@pytest.mark.parametrize("text, says", [
    (liberty().replace("setup_falling", "hold_falling"), "0 setup groups"),
    (liberty().replace('"CLK"', '"CLK_N"'), "0 setup groups"),
    (liberty().replace("  }\n}\n", ""), "cut short|braces"),
    (liberty().replace('"0.06, 0.07"', '"0.06"'), "does not fit"),
])
def test_garbled_liberty_fails(tmp_path, text, says):
    path = tmp_path / "test.lib"
    path.write_text(text)
    with pytest.raises(sp.PushoutError, match=says):
        sp.liberty_setup(path, CORNER)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sp.PushoutError, match="cannot read"):
        sp.liberty_setup(tmp_path / "none.lib", CORNER)


# 3. the figures from waves
def waves(at_ps, ahead_ps, end_new=True):
    """Columns of the four copies: D at 50 % at its time, each output a step at D's time plus
    its delay, D rise raising Q."""
    lo, hi = bench.levels(VDD)
    setup = {"rise": 60e-12, "fall": 60e-12}
    t = [k * 1e-12 for k in range(2001)]
    w = {"t": t}
    edge = sp.EDGE_NS * 1e-9
    for tag, e, offset in sp.copies(setup):
        t_d = edge - offset
        delay = (at_ps if tag.endswith("setup") else ahead_ps) * 1e-12
        d0, d1 = (lo, hi) if e == "rise" else (hi, lo)
        w[f"d_{tag}"] = [d0 if x < t_d else d1 for x in t]
        for o, sense in sp.OUTPUTS.items():
            new = (e == "rise") == (sense > 0)
            keep = tag.endswith("setup") and not end_new
            w[f"{o.lower()}_{tag}"] = [hi if (new if x >= t_d + delay and not keep else not new)
                                       else lo for x in t]
    for tag, level in sp.STATIC.items():
        w[f"d_{tag}"] = [hi if level else lo] * len(t)
        for o, sense in sp.OUTPUTS.items():
            w[f"{o.lower()}_{tag}"] = [hi if bool(level) == (sense > 0) else lo] * len(t)
    return w, setup


def test_figures_give_each_delay_from_d():
    w, setup = waves(150, 100)
    got = sp.figures(w, setup, VDD, 54)
    assert set(got) == {(e, o) for e in ("rise", "fall") for o in ("Q", "Q_N")}
    for at, ahead in got.values():
        assert at == pytest.approx(150e-12, abs=1.5e-12)
        assert ahead == pytest.approx(100e-12, abs=1.5e-12)


def test_a_latch_that_does_not_capture_fails():
    w, setup = waves(150, 100, end_new=False)
    with pytest.raises(sp.PushoutError, match="does not capture"):
        sp.figures(w, setup, VDD, 54)


def test_an_output_that_does_not_follow_d_fails():
    w, setup = waves(150, 100)
    w["q_open1"] = w["q_open0"]
    with pytest.raises(sp.PushoutError, match="does not follow"):
        sp.figures(w, setup, VDD, 54)


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for v in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(v, raising=False)
    assert sp.main([]) == 2
    assert "is not set" in capsys.readouterr().err


# 4. a second simulation: D to Q well ahead is the Liberty's D arc at 30 ps and 1 fF
def test_well_ahead_delay_is_the_liberty_arc(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(ngspice.corner(CORNER)))
    rows = sp.run(CORNER, VDD, NETLIST, header, tmp_path / "run", LIBERTY)
    text = lib.read_liberty(LIBERTY)
    for e, o, _, _, ahead, _ in rows:
        rising = (e == "rise") == (o == "Q")
        arc = lib.lib_value(text, "mcml_dlat_1", o, "D", f"cell_{'rise' if rising else 'fall'}",
                            sp.SLEW_NS, sp.LOAD_PF, str(LIBERTY)) * 1e-9
        assert ahead == pytest.approx(arc, rel=0.05), (e, o)
