# -----------------------------------------------------------------------------
# test_datasheet.py: datasheet pieces that need no ngspice
# -----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from ensteer import bench, cells, ngspice
from ensteer import gate_bench as gb
from ensteer.bench import BenchError
from ensteer.sheets import SheetError, runs
from ensteer.sheets import liberty as sheet_liberty

ROOT = Path(__file__).resolve().parents[1]
AND2 = cells.cell("mcml_and2_1")
BUF = cells.cell("mcml_buf_1")
TT = ngspice.corner("typ_1p20V_25C")


def table(kind, base):
    # 2 x 2 on the datasheet's own point: 30 ps and 8 fF sit on the index, so the value is base.
    return (f"      {kind} (t) {{\n"
            f'        index_1 ("0.03, 0.07");\n        index_2 ("0.008, 0.016");\n'
            f'        values ("{base}, {base + 1}", "{base + 2}, {base + 3}");\n      }}\n')


def group(kind, rel, when, tables):
    w = f'      when : "{when}";\n' if when else ""
    return (f"    {kind} () {{\n      related_pin : \"{rel}\";\n{w}"
            + "".join(table(t, b) for t, b in tables) + "    }\n")


def liberty(cell, out, groups):
    return (f"library (x) {{\n  cell ({cell}) {{\n"
            f"  pin (A) {{\n    direction : input;\n    capacitance : 0.0148;\n  }}\n"
            f"  pin (A_N) {{\n    direction : input;\n    capacitance : 0.0149;\n  }}\n"
            f"  pin ({out}) {{\n    direction : output;\n" + "".join(groups) + "  }\n  }\n}\n")


# The AND2's arcs as liberty.py writes them: one group a pin of each pair, each with its when.
AND2_LIB = liberty("mcml_and2_1", "Y", [
    group("timing", "A", "B&!B_N", [("cell_rise", 0.080), ("cell_fall", 0.077)]),
    group("timing", "A_N", "B&!B_N", [("cell_rise", 0.081), ("cell_fall", 0.078)]),
    group("timing", "B", "A&!A_N", [("cell_rise", 0.136), ("cell_fall", 0.168)]),
    group("timing", "B_N", "A&!A_N", [("cell_rise", 0.137), ("cell_fall", 0.169)]),
    group("internal_power", "A", "B&!B_N", [("rise_power", 0.01), ("fall_power", 0.0)]),
])


# 1. Liberty lookup by related pin
@pytest.mark.parametrize("rel, when, rise, fall", [("A", "B&!B_N", 0.080, 0.077),
                                                    ("A_N", "B&!B_N", 0.081, 0.078),
                                                    ("B", "A&!A_N", 0.136, 0.168),
                                                    ("B_N", "A&!A_N", 0.137, 0.169)])
def test_delay_comes_from_the_group_of_its_related_pin(rel, when, rise, fall):
    got = [sheet_liberty.lib_at(AND2_LIB, "mcml_and2_1", "Y", rel, f"cell_{e}", when)
           for e in ("rise", "fall")]
    assert got == [(pytest.approx(rise), when), (pytest.approx(fall), when)]


def test_side_state_condition_follows_cells_py():
    from ensteer import liberty
    assert liberty._when(AND2, AND2["side_states"]["A"]) == "B&!B_N"
    assert liberty._when(AND2, AND2["side_states"]["B"]) == "A&!A_N"
    assert liberty._when(BUF, BUF["side_states"]["A"]) == ""


def test_group_with_another_condition_fails_naming_the_liberty():
    with pytest.raises(SheetError, match=r"x\.lib: no cell_rise of mcml_and2_1/Y from A when "
                                         r"A&!A_N; the Liberty has B&!B_N"):
        sheet_liberty.lib_at(AND2_LIB, "mcml_and2_1", "Y", "A", "cell_rise", "A&!A_N", "x.lib")


def test_related_pin_matches_whole_names():
    # A's groups are not A_N's: the A_N group reads 0.081, A's 0.080.
    lib = liberty("c", "Y", [group("timing", "A_N", "", [("cell_rise", 0.081)]),
                             group("timing", "A", "", [("cell_rise", 0.080)])])
    assert sheet_liberty.lib_at(lib, "c", "Y", "A", "cell_rise", "")[0] == pytest.approx(0.080)


def test_power_tables_come_from_internal_power_groups():
    v, w = sheet_liberty.lib_at(AND2_LIB, "mcml_and2_1", "Y", "A", "rise_power", "B&!B_N")
    assert (v, w) == (pytest.approx(0.01), "B&!B_N")


def test_kit_rule_takes_the_group_without_when():
    lib = liberty("k", "X", [group("timing", "A", "B", [("cell_rise", 0.2)]),
                             group("timing", "A", "", [("cell_rise", 0.1)])])
    assert sheet_liberty.lib_at(lib, "k", "X", "A", "cell_rise") == (pytest.approx(0.1), "")


def test_kit_rule_takes_the_first_when_all_carry_one():
    lib = liberty("k", "X", [group("timing", "A", "B", [("cell_rise", 0.2)]),
                             group("timing", "A", "!B", [("cell_rise", 0.3)])])
    assert sheet_liberty.lib_at(lib, "k", "X", "A", "cell_rise") == (pytest.approx(0.2), "B")


def test_missing_arc_names_the_liberty():
    with pytest.raises(SheetError, match=r"x\.lib: no cell_rise of mcml_and2_1/Y from C"):
        sheet_liberty.lib_at(AND2_LIB, "mcml_and2_1", "Y", "C", "cell_rise", None, "x.lib")
    with pytest.raises(SheetError, match=r"x\.lib: no pin mcml_and2_1/Z"):
        sheet_liberty.lib_at(AND2_LIB, "mcml_and2_1", "Z", "A", "cell_rise", None, "x.lib")


def test_pin_capacitance():
    assert sheet_liberty.pin_capacitance(AND2_LIB, "mcml_and2_1", "A_N") == pytest.approx(0.0149)
    with pytest.raises(SheetError, match="pin mcml_and2_1/Y has no capacitance"):
        sheet_liberty.pin_capacitance(AND2_LIB, "mcml_and2_1", "Y")


# 2. spec rows per cell
NAMES = ["swing", "tail_current", "gain", "and2_swing", "and2_tail_current", "and2_gain"]


def test_buffer_keeps_the_bare_rows():
    assert runs.spec_rows("mcml_buf_1", NAMES) == {
        "swing": "swing", "tail_current": "tail_current", "gain": "gain"}


def test_library_rows_belong_to_no_cell():
    for cell in ("mcml_buf_1", "mcml_and2_1"):
        assert "path_error" not in runs.spec_rows(cell, NAMES + ["path_error"])


def test_and2_takes_its_prefixed_rows():
    assert runs.spec_rows("mcml_and2_1", NAMES) == {
        "swing": "and2_swing", "tail_current": "and2_tail_current", "gain": "and2_gain"}


def test_and2_never_falls_back_to_the_buffers_rows(tmp_path):
    rows = runs.spec_rows("mcml_and2_1", ["swing", "tail_current"])
    assert rows == {}
    with pytest.raises(SheetError, match=r"values\.csv: the cell has no row swing"):
        runs.spec_figure({}, rows, "swing", "typ_1p20V_25C", "values.csv")


def test_cell_without_a_prefix_fails():
    with pytest.raises(SheetError, match="no spec row prefix for mcml_xor2_1"):
        runs.spec_rows("mcml_xor2_1", NAMES)


def test_repeated_rows_keep_every_value(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n"
                 "and2_tail_current,typ_1p20V_25C,99.1,uA,layout\n"
                 "and2_tail_current,typ_1p20V_25C,99.4,uA,layout\n")
    spec = runs.spec_lists(p)
    rows = runs.spec_rows("mcml_and2_1", [r for r, _ in spec])
    assert runs.spec_figure(spec, rows, "tail_current", "typ_1p20V_25C", p) == [99.1, 99.4]
    with pytest.raises(SheetError, match=r"values\.csv: no row and2_tail_current at slow"):
        runs.spec_figure(spec, rows, "tail_current", "slow_1p08V_125C", p)


# 3. the kit cell's pins
def test_kit_and2_pins_follow_the_mcml_pairs():
    ports = ["X", "A", "B", "VDD", "VSS"]
    assert gb.kit_pins(ports, AND2, "A") == ("X", {"B": 1})
    assert gb.kit_pins(ports, AND2, "B") == ("X", {"A": 1})


def test_kit_buffer_pins():
    assert gb.kit_pins(["X", "A", "VDD", "VSS"], BUF, "A") == ("X", {})


def test_kit_cell_without_an_input_fails():
    with pytest.raises(BenchError, match="the kit cell has no input B"):
        gb.kit_pins(["X", "A", "VDD", "VSS"], AND2, "A")


@pytest.mark.parametrize("function, switch, held, sense", [("(A*B)", "A", {"B": 1}, 1),
                                                           ("(A*B)", "B", {"A": 1}, 1),
                                                           ("!(A*B)", "A", {"B": 1}, -1),
                                                           ("A", "A", {}, 1)])
def test_kit_sense(function, switch, held, sense):
    assert gb.kit_sense(function, switch, held) == sense


def test_kit_controlling_level_fails():
    with pytest.raises(BenchError, match=r"does not follow A with \{'B': 0\} held"):
        gb.kit_sense("(A*B)", "A", {"B": 0})


def test_kit_deck_holds_b_at_vdd():
    assert (ROOT / "build/extracted/sg13g2_and2_1.spice").is_file(), \
        "no extracted build/extracted/sg13g2_and2_1.spice (make extract)"
    cell = gb.Cell("sg13g2_and2_1", TT, AND2, "A", "(A*B)")
    deck = cell.deck("t", "0", "0", 0.008, "")
    assert "vhold_b hold_b 0 1.2\n" in deck
    assert "xdut x in hold_b vdd 0 sg13g2_and2_1\n" in deck
    assert "cload_x x 0 8e-15\n" in deck and "cload_b" not in deck


def test_mcml_deck_holds_b_at_the_weakest_one():
    assert (ROOT / "build/extracted/mcml_and2_1.spice").is_file(), \
        "no extracted netlist build/extracted/mcml_and2_1.spice (make extract)"
    from ensteer import characterise as ch
    lo, hi = ch.levels(TT["vdd"])
    cell = gb.Cell("mcml_and2_1", TT, AND2)
    deck = cell.deck("t", "0", "0", 0.008, "")
    assert f"vhold_b hold_b 0 {hi:.6g}\n" in deck and f"vhold_b_n hold_b_n 0 {lo:.6g}\n" in deck
    assert "xdut in in_n hold_b hold_b_n y y_n vbn vbp vdd 0 mcml_and2_1\n" in deck


# 4. garbled signoff files
@pytest.mark.parametrize("text, says", [("{not json", "not JSON"),
                                        (json.dumps({"version": "1.6c", "checks": {}}),
                                         "no 'verdict' in the report"),
                                        (json.dumps({"version": "1.6c", "verdict": "PASS",
                                                     "checks": []}), "checks are not a table")])
def test_garbled_report_names_its_file(tmp_path, text, says):
    p = tmp_path / "report.json"
    p.write_text(text)
    with pytest.raises(SheetError, match=rf"^{re.escape(str(p))}: .*{says}"):
        runs.report_run(p)


@pytest.mark.parametrize("text, says", [
    ("swing;typ;0.44\n", r"values\.csv:1: expected the header"),
    ("row,where,value\nswing,typ,0.4x\n", r"values\.csv:2: value '0\.4x' is not a number"),
    ("row,where,value\nswing,typ,nan\n", r"values\.csv:2: value 'nan' is not finite"),
    ("row,where,value\nswing\n", r"values\.csv:2: cannot read"),
])
def test_garbled_values_name_their_file(tmp_path, text, says):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(SheetError, match=says):
        runs.spec_lists(p)


def test_file_changed_after_signoff_fails(tmp_path):
    p = tmp_path / "a.lib"
    p.write_text("new\n")
    report = {"inputs": {str(p.resolve()): "0" * 64}}
    with pytest.raises(SheetError, match=r"a\.lib changed after the signoff run"):
        runs.check_inputs(report, "report.json", [p])
    with pytest.raises(SheetError, match=r"report\.json: the signoff run did not read"):
        runs.check_inputs({"inputs": {}}, "report.json", [p])


def arcs_report(*items):
    return {"checks": {"arcs": {"status": "fail", "items": [
        {"name": n, "status": st, "text": "t"} for n, st in items]}}}


def test_failed_arcs_energy_is_returned_to_be_stated():
    report = arcs_report(("mcml_and2_1/typ_1p20V_25C/delay/Y", "pass"),
                         ("mcml_and2_1/typ_1p20V_25C/energy/Y", "fail"),
                         ("mcml_buf_1/typ_1p20V_25C/delay/Y", "fail"))
    got = runs.arcs_items(report, "mcml_and2_1", "report.json")
    assert list(got) == ["energy"] and got["energy"][0]["name"].endswith("energy/Y")


def test_failed_arcs_delay_stops_the_sheet():
    report = arcs_report(("mcml_buf_1/typ_1p20V_25C/delay/Y", "fail"))
    with pytest.raises(SheetError, match=r"report\.json: `arcs` failed on mcml_buf_1's delay"):
        runs.arcs_items(report, "mcml_buf_1", "report.json")


# 5. levels, transfer curve, supply current and the kit's peak
# The AND2's outputs in its four states: Y is 1 only in s11.
AND2_LEVELS = {"s11": {"Y": 1.199, "Y_N": 0.757}, "s10": {"Y": 0.760, "Y_N": 1.198},
               "s01": {"Y": 0.755, "Y_N": 1.197}, "s00": {"Y": 0.752, "Y_N": 1.199}}


def test_weakest_levels_take_the_highest_0_and_the_lowest_1():
    got = gb.weakest_levels(AND2, AND2_LEVELS)
    assert got == {"Y": (0.760, 1.199), "Y_N": (0.757, 1.197)}


def test_arc_levels_hold_the_other_pair_at_its_side_state():
    # A switches with B at 1: s01 then s11. B switches with A at 1: s10 then s11.
    assert gb.arc_levels(AND2, AND2_LEVELS, "A", "Y") == (0.755, 1.199)
    assert gb.arc_levels(AND2, AND2_LEVELS, "B", "Y") == (0.760, 1.199)


def test_trip_offset_of_a_straight_curve():
    # Y runs 0.8 .. 1.3 V straight over -0.4 .. 0.4 V; the middle of levels 0.8 and 1.2 V is
    # 1.0 V, reached at x = -0.4 + 0.2 / 0.5 x 0.8 = -0.08 V.
    x = [-0.4 + 0.01 * k for k in range(81)]
    y = [0.8 + 0.5 * (v + 0.4) / 0.8 for v in x]
    x0, sense = gb.trip_offset(x, y, (0.8, 1.2))
    assert x0 == pytest.approx(-0.08, abs=1e-12) and sense == 1
    x0, sense = gb.trip_offset(x, y[::-1], (0.8, 1.2))
    assert x0 == pytest.approx(0.08, abs=1e-12) and sense == -1


def test_trip_offset_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="never crosses 1.25 V"):
        gb.trip_offset([-0.1, 0.0, 0.1], [1.0, 1.1, 1.2], (1.2, 1.3))


def test_slope_at_zero():
    x = [-0.01 + 0.001 * k for k in range(21)]
    assert gb.slope(x, [2.5 * v + 1 for v in x]) == pytest.approx(2.5)


def rise_liberty(cell, rows, i2="0.001, 0.0234, 0.039"):
    return (f"library (k) {{\n  cell ({cell}) {{\n  pin (X) {{\n    direction : output;\n"
            f"    timing () {{\n      related_pin : \"A\";\n"
            f"      rise_transition (t) {{\n        index_1 (\"0.01, 0.05\");\n"
            f"        index_2 (\"{i2}\");\n        values ("
            + ", ".join(f'"{r}"' for r in rows) + ");\n      }\n"
            f"      cell_rise (t) {{\n        index_1 (\"0.01, 0.05\");\n"
            f"        index_2 (\"{i2}\");\n        values (\"0.02, 0.05, 0.07\", "
            f"\"-0.004, 0.03, 0.06\");\n      }}\n    }}\n  }}\n  }}\n}}\n")


def test_kit_peak_is_60_percent_of_vdd_over_the_rise_times_slope():
    # Rise time 4 ns/pF x (C + 3 fF) at both slews: 0.016 ns at 1 fF, 0.1056 ns at 23.4 fF.
    # At 8 fF: 0.044 ns, own capacitance 3 fF, and (8 + 3) fF x 0.72 V / 44 ps = 180 uA,
    # which is 0.72 V / 4 ns/pF.
    row = "0.016, 0.1056, 0.168"
    lib = rise_liberty("k", [row, row])
    i, own, t = sheet_liberty.kit_peak_hand(lib, "k", "X", "A", 1.2, "k.lib", 0.03, 0.008)
    assert i == pytest.approx(180e-6) and own == pytest.approx(0.003) and t == pytest.approx(0.044)


def test_kit_peak_load_outside_the_table_fails():
    lib = rise_liberty("k", ["0.016, 0.1056, 0.168"] * 2)
    with pytest.raises(SheetError, match="load 0.0005 pF lies outside"):
        sheet_liberty.kit_peak_hand(lib, "k", "X", "A", 1.2, "k.lib", 0.03, 0.0005)


def test_least_delay_finds_a_negative_entry():
    lib = rise_liberty("k", ["0.016, 0.1056, 0.168"] * 2)
    assert sheet_liberty.lib_least_delay(lib, "k") == (pytest.approx(-0.004), "cell_rise")


def test_corner_entry_is_the_slowest_slew_and_smallest_load():
    lib = rise_liberty("k", ["0.016, 0.1056, 0.168"] * 2)
    assert sheet_liberty.lib_corner_entry(lib, "k", "X", "A", "cell_rise", None, "k.lib") == (
        pytest.approx(-0.004), 0.05, 0.001)


def fake_prbs(monkeypatch, spike_bit, dip_bit):
    """ngspice replaced: the supply carries 100 uA, 150 uA 40 ps after the edge at bit
    `spike_bit` and 80 uA 10 ps before the edge at bit `dip_bit`."""
    period = 1 / gb.BIT_RATE

    def run(deck, work, name, runs=1):
        lines = []
        for k in range(0, (gb.PRBS_BITS + 5) * 50 + 1):
            t = k * period / 50
            i = 100e-6
            if abs(t - (spike_bit * period + 40e-12)) < 1e-15:
                i = 150e-6
            if abs(t - (dip_bit * period - 10e-12)) < 1e-15:
                i = 80e-6
            lines.append(f"{t:.9e} {-i:.6e} 1.0")
        Path(work).mkdir(parents=True, exist_ok=True)
        (Path(work) / "prbs.txt").write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(gb.ngspice, "run", run)


def test_prbs_supply_current_peak_to_peak_and_its_edges(monkeypatch, tmp_path):
    from types import SimpleNamespace
    bits = bench.prbs7()
    seq = [bits[0]] * 4 + bits + [bits[-1]]
    edges = [k for k in range(1, len(seq)) if seq[k] != seq[k - 1]]
    rising = next(k for k in edges if seq[k] and k > 10)
    falling = next(k for k in edges if not seq[k] and k > 10)
    fake_prbs(monkeypatch, rising, falling)
    cell = SimpleNamespace(name="k", mcml=False, out="X", lo=0.0, hi=1.2, vdd=1.2,
                           deck=lambda *a, **kw: "")
    got = gb.prbs_run(cell, tmp_path)
    assert got["peak"] == pytest.approx(150e-6) and got["valley"] == pytest.approx(80e-6)
    assert got["pp"] == pytest.approx(70e-6)
    assert got["peak_at"][0] == pytest.approx(40e-12) and got["peak_at"][1] == "rising"
    assert got["valley_at"][0] == pytest.approx(-10e-12) and got["valley_at"][1] == "falling"
    # 100 uA at 1.2 V for a bit of 500 ps is 60 fJ; the two single points move it by little.
    assert got["e_bit"] == pytest.approx(60e-15, rel=1e-3)
    assert got["wave"]["t"][0] == pytest.approx(0.0)


def test_transfer_deck_drives_the_pair_from_one_differential_source():
    assert (ROOT / "build/extracted/mcml_buf_1.spice").is_file(), \
        "no extracted netlist build/extracted/mcml_buf_1.spice (make extract)"
    cell = gb.Cell("mcml_buf_1", TT, BUF)
    inputs = "vdiff diff 0 dc 0\nbin in 0 v = 1 + v(diff) / 2\nbin_n in_n 0 v = 1 - v(diff) / 2\n"
    deck = cell.deck("t", "0", "0", 0.008, "", inputs)
    assert inputs in deck and "\nvin " not in deck and "\nvin_n " not in deck
    assert "vprobe_vbn vbn_f vbn 0\n" in deck and "vprobe_vbp vbp_f vbp 0\n" in deck
    assert "xdut in in_n y y_n vbn vbp vdd 0 mcml_buf_1\n" in deck


# A run with --only that left out spec is "not run", one whose spec failed "did not pass".
@pytest.mark.parametrize("report, says", [
    ({"checks": {"drc": {"status": "pass"}}, "not_run": ["spec"]}, "was not run"),
    ({"checks": {"drc": {"status": "pass"}}}, "was not run"),
    ({"checks": {"spec": {"status": "fail"}}, "not_run": []}, "did not pass"),
    ({"checks": {"spec": {"status": "pass"}}, "not_run": []}, "pass"),
])
def test_spec_check_not_run_or_failed(report, says):
    assert runs.spec_check(report) == says


# An open spec check: the cell's own rows decide, whichever row of another is open.
def open_spec(*items):
    return {"checks": {"spec": {"status": "open", "items": [
        {"name": n, "status": st} for n, st in items]}}, "not_run": []}


@pytest.mark.parametrize("items, says", [
    ((("swing", "pass"), ("path_error", "open")), "pass"),
    ((("path_error", "open"), ("swing", "pass")), "pass"),
    ((("swing", "open"), ("path_error", "pass")), "did not pass"),
    ((("swing", "pass"), ("swing", "fail")), "did not pass"),
    ((("path_error", "open"),), "did not pass"),
])
def test_spec_check_open_judges_the_cells_rows(items, says):
    assert runs.spec_check(open_spec(*items), ["swing"]) == says


def test_cut_report_names_its_file(tmp_path):
    whole = json.dumps({"version": "1.6c", "verdict": "PASS", "checks": {}})
    p = tmp_path / "report.json"
    p.write_text(whole[: len(whole) // 2])
    with pytest.raises(SheetError, match=rf"^{re.escape(str(p))}: not JSON"):
        runs.report_run(p)


# A Liberty cut short reaches the datasheet as "cut short", with its file, cell and pin.
def test_cut_liberty_says_cut_short(tmp_path):
    whole = (ROOT / "lib/ensteer_mcml_typ_1p20V_25C.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(whole[: whole.index("pin (Y)") + 200])
    with pytest.raises(SheetError, match=r"cut\.lib is cut short inside cell mcml_buf_1, pin Y"):
        sheet_liberty.read_liberty(cut)
    assert sheet_liberty.read_liberty(ROOT / "lib/ensteer_mcml_typ_1p20V_25C.lib") == whole


# The method section's path figures: committed study runs and the path bench's run.
def test_path_method_without_a_study_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "LEVER_RUNS", str(tmp_path / "levers_{corner}.txt"))
    with pytest.raises(SheetError, match="cannot read"):
        runs.path_method(["typ_1p20V_25C"])


def test_path_method_with_a_garbled_study_run_fails(tmp_path, monkeypatch):
    (tmp_path / "levers_typ_1p20V_25C.txt").write_text("output_crossing_median_pct = fifty\n")
    monkeypatch.setattr(runs, "LEVER_RUNS", str(tmp_path / "levers_{corner}.txt"))
    with pytest.raises(SheetError, match="not a number"):
        runs.path_method(["typ_1p20V_25C"])


def test_path_method_without_bench_rows_fails(tmp_path, monkeypatch):
    (tmp_path / "paths.json").write_text(json.dumps({"corner": "typ_1p20V_25C"}))
    monkeypatch.setattr(runs, "PATH_RUNS", str(tmp_path / "paths.json"))
    with pytest.raises(SheetError, match="cannot read the path bench's rows"):
        runs.path_method(["typ_1p20V_25C"])
