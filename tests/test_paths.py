# -----------------------------------------------------------------------------
# test_paths.py: the path bench's reader, comparison and figures
# -----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

import libtables
from ensteer import paths
from ensteer.paths import PathError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/paths"
STA_REPORT = ROOT / "tests/fixtures/paths/sta_report.txt"
RUN = ROOT / "build/paths/typ_1p20V_25C/paths.json"
LIB = ROOT / "lib/ensteer_mcml_typ_1p20V_25C.lib"


# 1. chain netlists
def test_committed_chains_read_and_use_both_cells():
    chains, _ = paths.load_chains()
    used = {c for ch in chains for _, c, _ in ch["instances"]}
    assert used == {"mcml_buf_1", "mcml_and2_1"}
    for ch in chains:
        # at least three stages after the driver on the way to out_p
        assert len(paths.signal_nets(ch)) >= 2 * 4


def test_chain_naming_a_missing_cell_fails():
    with pytest.raises(PathError, match="mcml_or2_1, which is not a library cell"):
        paths.read_chain(CASES / "chain_unknown_cell.v", paths.library_ports())


def test_chain_with_an_open_input_fails():
    with pytest.raises(PathError, match="leaves A_N open"):
        paths.read_chain(CASES / "chain_open_pin.v", paths.library_ports())


def test_chain_with_an_unread_statement_fails():
    with pytest.raises(PathError, match="cannot read 'assign out_p = in_p'"):
        paths.read_chain(CASES / "chain_garbled.v", paths.library_ports())


def test_missing_chain_file_fails():
    with pytest.raises(PathError, match="cannot read chain"):
        paths.read_chain(CASES / "no_such_chain.v", paths.library_ports())


def test_committed_deck_is_the_chains_deck():
    chains, library = paths.load_chains()
    assert paths.DECK.read_text() == paths.deck(chains, library)


# 2. OpenSTA reports
def test_sta_report_reads_arrival_and_pins():
    got = paths.read_sta(STA_REPORT.read_text())
    rec = got[("chain_buf_2f", "rise", "out_p")]
    assert rec["arrival_ps"] == pytest.approx(305.08)
    assert rec["end_rising"] is True
    assert rec["pins"][1] == ("drive/Y", pytest.approx(86.21), pytest.approx(131.51), True)
    assert got[("chain_buf_2f", "rise", "out_n")]["end_rising"] is False


def test_sta_report_with_a_garbled_line_fails():
    text = STA_REPORT.read_text().replace("0.08450    0.17071 v u1/Y_N", "0.08450 v u1/Y_N", 1)
    with pytest.raises(PathError, match="cannot read"):
        paths.read_sta(text)


def test_sta_report_without_arrival_fails():
    text = re.sub(r"^.*data arrival time\n", "", STA_REPORT.read_text(), count=1, flags=re.M)
    with pytest.raises(PathError, match="no data arrival time"):
        paths.read_sta(text)


def test_sta_report_without_a_path_fails():
    with pytest.raises(PathError, match="no path"):
        paths.read_sta("### chain_buf_2f rise out_p\nNo paths found.\n### end\n")


# 3. comparison and the worst path
def row(name, error):
    return {"path": name, "error_pct": error}


def test_worst_is_picked_in_either_order():
    a, b = row("a", 5.0), row("b", -12.0)
    assert paths.worst([a, b])["path"] == "b"
    assert paths.worst([b, a])["path"] == "b"
    c, d = row("c", 12.0), row("d", -5.0)
    assert paths.worst([c, d])["path"] == "c"
    assert paths.worst([d, c])["path"] == "c"


def test_worst_of_nothing_fails():
    with pytest.raises(PathError):
        paths.worst([])


def sta_record(arrival, rising):
    return {("c_2f", "rise", "out_p"): {"arrival_ps": arrival, "end_rising": rising, "pins": []}}


def test_compare_gives_ratio_and_error():
    # OpenSTA 330 ps against ngspice 300 ps: ratio 1.1, error +10 %.
    rows = paths.compare(sta_record(330.0, True), {"c_2f": {"rise": {"out_p": (300.0, 90.0, True)}}})
    assert rows[0]["ratio"] == pytest.approx(1.1)
    assert rows[0]["error_pct"] == pytest.approx(10.0)


def test_compare_with_the_other_edge_fails():
    with pytest.raises(PathError, match="ngspice sees the output fall"):
        paths.compare(sta_record(330.0, True), {"c_2f": {"rise": {"out_p": (300.0, 90.0, False)}}})


def test_compare_with_a_missing_net_fails():
    with pytest.raises(PathError, match="ngspice has no out_p"):
        paths.compare(sta_record(330.0, True), {"c_2f": {"rise": {}}})


def test_thresholds_missing_or_twice_fail(tmp_path):
    text = LIB.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace("  output_threshold_pct_fall", "  comment_pct_fall", 1))
    with pytest.raises(PathError, match="output_threshold_pct_fall is given 0 times"):
        paths.thresholds(cut)
    twice = tmp_path / "twice.lib"
    twice.write_text(text.replace("  slew_derate_from_library",
                                  "  input_threshold_pct_rise : 50;\n  slew_derate_from_library", 1))
    with pytest.raises(PathError, match="input_threshold_pct_rise is given 2 times"):
        paths.thresholds(twice)
    with pytest.raises(PathError, match="cannot read"):
        paths.thresholds(tmp_path / "none.lib")


def test_a_net_that_does_not_switch_fails():
    chain = {"name": "c", "wires": [], "outputs": ["out_p", "out_n"],
             "instances": [("u", "mcml_buf_1", {"A": "in_p", "A_N": "in_n", "Y": "out_p",
                                                 "Y_N": "out_n"})]}
    t = [k * 1e-10 for k in range(71)]
    step = [0.8 if x < 1.02e-9 or x > 4.02e-9 else 1.17 for x in t]
    waves = {"t": t, "in_p": step}
    for load in paths.LOADS_FF:
        waves[f"c_{load}f_out_p"] = step
        waves[f"c_{load}f_out_n"] = [1.0] * len(t)
    th = paths.thresholds(LIB)
    with pytest.raises(PathError, match="net out_n does not switch"):
        paths.spice_edges(waves, [chain], 1.2, th)


# 4. one path summed from its stages: single-stage Liberty delays at ngspice's slews
def test_one_path_summed_from_its_stages():
    # chain_buf at 2 fF, in_p rising, out_n falling along the complement rail: each stage's
    # A_N -> Y_N cell_fall at the slew ngspice shows on its input (30 ps at the driver) and
    # the next stage's fall capacitance as its load, 2 fF at the last.
    run = json.loads(RUN.read_text())
    lib = LIB.read_text()
    spice = run["spice"]["chain_buf_2f"]["rise"]
    fall = libtables.arc_table(lib, "mcml_buf_1", "Y_N", "A_N", "cell_fall")
    pin = libtables.block(libtables.block(lib, "cell (mcml_buf_1)"), "pin (A_N)")
    c_in = float(re.search(r"fall_capacitance : ([0-9.e-]+);", pin).group(1))
    stages = [(paths.SLEW_NS, c_in), (spice["d_n"][1] / 1000, c_in),
              (spice["s1_n"][1] / 1000, c_in), (spice["s2_n"][1] / 1000, 0.002)]
    hand_ps = sum(libtables.bilinear(fall, s, c) for s, c in stages) * 1000
    bench = next(r for r in run["rows"] if r["path"] == "chain_buf_2f_rise_out_n")
    assert bench["end_edge"] == "fall"

    # The hand sum follows OpenSTA's figure, since both read the same tables on this rail, and
    # its error against ngspice is the bench's, within 3 points.
    assert hand_ps == pytest.approx(bench["sta_ps"], rel=0.03)
    hand_error = (hand_ps - spice["out_n"][0]) / spice["out_n"][0] * 100
    assert hand_error == pytest.approx(bench["error_pct"], abs=3.0)
