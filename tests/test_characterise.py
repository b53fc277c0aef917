# -----------------------------------------------------------------------------
# test_characterise.py: cells of several input pairs, characterised and written
# -----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from ensteer import cells, characterise as ch, liberty, ngspice, verilog
from ensteer.cells import CellError
from ensteer.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
TT = ngspice.corner("typ_1p20V_25C")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
          "fall_energy")


def char_table(base):
    # 3 x 3, distinct entries that print exactly in six digits: base + 0.001 x (10 row + col).
    return [[round(base + 0.001 * (10 * i + j), 6) for j in range(3)] for i in range(3)]


def char_data(name):
    """The characteriser's JSON on a 3 x 3 grid. Each table's base is 1 for pair A, 2 for
    pair B, plus 0.1 x (6 x output + table): Y from A cell_rise 1.1, Y_N from B cell_fall 2.8."""
    desc = cells.cell(name)
    tabs = {}
    for m, (t, _) in enumerate(desc["pairs"]):
        tabs[t] = {o: {tab: char_table(m + 1 + 0.1 * (6 * k + n + 1))
                       for n, tab in enumerate(TABLES)}
                   for k, o in enumerate(desc["outputs"])}
    states = [s for s, _ in cells.states(desc)]
    pins = cells.inputs(desc)
    return {
        "cell": name, "corner": "typ_1p20V_25C", "vdd": 1.2, "temp": 25,
        "pairs": [list(p) for p in desc["pairs"]], "side_states": desc["side_states"],
        "input_levels": [0.814, 1.161],
        "output_levels": {o: [0.757, 1.199] for o in desc["outputs"]},
        "slews_ns": [0.01, 0.07, 0.3], "loads_pf": [0.001, 0.008, 0.032],
        "thresholds_pct": {"input": 50, "output": 54},
        # 110000, 111000, ... nW by state
        "leakage_nw": {s: 110000.0 + 1000.0 * k for k, s in enumerate(states)},
        "capacitance_pf": {p: round(0.011 + 0.0001 * k, 6) for k, p in enumerate(pins)},
        "bias_capacitance_pf": {"VBN": 0.0122, "VBP": 0.0118},
        "tables": tabs, "runs": 1 + 2 * len(desc["pairs"]),
    }


def lib_text(data):
    return liberty.library_text("typ_1p20V_25C", [data], {data["cell"]: 40.0}, ["x.json"])


def cell_body(text, name):
    return verilog._block(text, rf"\bcell\s*\(\s*{name}\s*\)")


def pin_body(text, pin):
    return verilog._block(text, rf"\bpin\s*\(\s*{pin}\s*\)")


def attribute(group, key):
    m = re.search(rf'\b{key} : "?([^";]*)"?;', group)
    return m.group(1) if m else None


def groups(text, pin, kind):
    """[(related_pin, timing_sense, when, sdf_cond, group)] of one output pin."""
    return [(attribute(g, "related_pin"), attribute(g, "timing_sense"), attribute(g, "when"),
             attribute(g, "sdf_cond"), g)
            for g in verilog._groups(pin_body(text, pin), rf"\b{kind}\s*\(\s*\)")]


# 1. cell descriptions
def test_and2_states_name_each_pair_all_ones_first():
    got = cells.states(cells.cell("mcml_and2_1"))
    assert got == [("s11", {"A": 1, "B": 1}), ("s10", {"A": 1, "B": 0}),
                   ("s01", {"A": 0, "B": 1}), ("s00", {"A": 0, "B": 0})]


def test_buffer_keeps_its_two_state_names():
    assert [s for s, _ in cells.states(cells.cell("mcml_buf_1"))] == ["s1", "s0"]


def test_first_pair_stays_readable_as_pair():
    assert cells.cell("mcml_and2_1")["pair"] == ("A", "A_N")


def and2_with(side_states):
    return dict(cells.CELLS["mcml_and2_1"], side_states=side_states)


def test_pair_missing_its_side_state_fails_clearly():
    with pytest.raises(CellError, match=r"mcml_and2_1: pair B/B_N has no side state for pair "
                                        r"A \(the level it sits at while B switches\)"):
        cells.check("mcml_and2_1", and2_with({"A": {"B": 1}, "B": {}}))


def test_pair_without_side_states_fails_clearly():
    with pytest.raises(CellError, match="pair B/B_N has no side states"):
        cells.check("mcml_and2_1", and2_with({"A": {"B": 1}}))


def test_controlling_side_state_fails():
    # B at 0 holds Y at 0 whatever A does.
    with pytest.raises(CellError, match="Y does not follow A"):
        cells.check("mcml_and2_1", and2_with({"A": {"B": 0}, "B": {"A": 1}}))


def test_function_evaluates_over_pins():
    f = cells.CELLS["mcml_and2_1"]["function"]["Y_N"]
    assert cells.evaluate(f, {"A": 1, "A_N": 0, "B": 1, "B_N": 0}) is False
    assert cells.evaluate(f, {"A": 1, "A_N": 0, "B": 0, "B_N": 1}) is True


# 2. decks, without ngspice
AND2 = ROOT / "cells/mcml_and2_1/mcml_and2_1.spice"


def and2_ports():
    return ch.subckt_ports(AND2, "mcml_and2_1")


def test_static_deck_has_one_copy_on_its_own_supply_per_state():
    deck = ch.static_deck("mcml_and2_1", and2_ports(), cells.cell("mcml_and2_1"), TT, AND2)
    lo, hi = ch.levels(TT["vdd"])
    for s in ("s11", "s10", "s01", "s00"):
        assert f"vvdd_{s} vdd_{s} 0 {{vdd}}\n" in deck
        assert re.search(rf"^xdut_{s} .* vdd_{s} 0 mcml_and2_1$", deck, re.M)
        assert f'echo "p_{s} = $&x"' in deck
    # s10: A at its 1 level, B at its 0 level.
    assert f"vb_s10 b_s10 0 {lo}\n" in deck and f"vb_n_s10 b_n_s10 0 {hi}\n" in deck
    assert f"va_s10 a_s10 0 {hi}\n" in deck


def test_timing_deck_holds_the_other_pair_at_its_side_state():
    desc = cells.cell("mcml_and2_1")
    lo, hi = ch.levels(TT["vdd"])
    deck, files, _ = ch.timing_deck("mcml_and2_1", and2_ports(), desc, TT, AND2, ("A", "A_N"),
                                    0.01, "a_s0")
    assert f"vb b 0 {hi}\n" in deck and f"vb_n b_n 0 {lo}\n" in deck
    assert "alter @va[pwl]" in deck and "alter @va_n[pwl]" in deck
    assert "alter @vb[pwl]" not in deck
    assert len(files) == len(ch.LOADS_PF) * 2


# 3. Liberty of the AND2
def test_and2_leakage_states():
    text = lib_text(char_data("mcml_and2_1"))
    body = cell_body(text, "mcml_and2_1")
    got = [(attribute(g, "value"), attribute(g, "when"))
           for g in verilog._groups(body, r"\bleakage_power\s*\(\s*\)")]
    assert got == [("110000", "A&!A_N&B&!B_N"), ("111000", "A&!A_N&!B&B_N"),
                   ("112000", "!A&A_N&B&!B_N"), ("113000", "!A&A_N&!B&B_N")]
    # (110000 + 111000 + 112000 + 113000) / 4 = 111500
    assert "cell_leakage_power : 111500;" in body


def test_and2_timing_arcs_related_pins_senses_and_when():
    text = lib_text(char_data("mcml_and2_1"))
    b_side = ("B&!B_N", "B == 1'b1 && B_N == 1'b0")
    a_side = ("A&!A_N", "A == 1'b1 && A_N == 1'b0")
    for out, signs in (("Y", ("positive", "negative")), ("Y_N", ("negative", "positive"))):
        got = [g[:4] for g in groups(text, out, "timing")]
        true, comp = (f"{s}_unate" for s in signs)
        assert got == [("A", true, *b_side), ("A_N", comp, *b_side),
                       ("B", true, *a_side), ("B_N", comp, *a_side)], out


def test_and2_arcs_carry_their_pairs_tables():
    # Middles are base + 0.011. Y from A: cell_rise 1.1, cell_fall 1.2; Y from B: 2.1, 2.2;
    # Y_N from A: 1.7, 1.8; Y_N from B: 2.7, 2.8.
    got = verilog.arcs(lib_text(char_data("mcml_and2_1")), "mcml_and2_1")
    assert got == [("A", "Y", 1.111, 1.211), ("A_N", "Y", 1.111, 1.211),
                   ("B", "Y", 2.111, 2.211), ("B_N", "Y", 2.111, 2.211),
                   ("A", "Y_N", 1.711, 1.811), ("A_N", "Y_N", 1.711, 1.811),
                   ("B", "Y_N", 2.711, 2.811), ("B_N", "Y_N", 2.711, 2.811)]


def test_and2_internal_power_per_output_and_pin():
    text = lib_text(char_data("mcml_and2_1"))
    assert len(re.findall(r"\binternal_power\s*\(", text)) == 8
    for out, k in (("Y", 0), ("Y_N", 1)):
        got = groups(text, out, "internal_power")
        assert [(g[0], g[2], g[3]) for g in got] == [
            ("A", "B&!B_N", None), ("A_N", "B&!B_N", None),
            ("B", "A&!A_N", None), ("B_N", "A&!A_N", None)], out
        # rise_energy base: pair + 0.1 x (6 k + 5); its middle adds 0.011. An output's
        # rise_power is half its own rise_energy, its fall_power half the other output's.
        for (rel, *_, g), pair in zip(got, (1, 1, 2, 2)):
            for kind, other in (("rise_power", k), ("fall_power", 1 - k)):
                tab = verilog._block(g, rf"\b{kind}\s*\(\s*\w+\s*\)")
                want = (pair + 0.1 * (6 * other + 5) + 0.011) / 2
                assert verilog.middle(tab) == pytest.approx(want), (rel, kind)


def test_and2_input_capacitance_on_every_pin():
    text = lib_text(char_data("mcml_and2_1"))
    for pin, c in (("A", "0.011"), ("A_N", "0.0111"), ("B", "0.0112"), ("B_N", "0.0113")):
        body = pin_body(text, pin)
        assert "direction : input;" in body
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert re.search(rf"(?<!\w){key} : {c};", body), (pin, key)


def test_and2_liberty_braces_balance():
    text = lib_text(char_data("mcml_and2_1"))
    assert text.count("{") == text.count("}")


def test_liberty_refuses_data_of_other_side_states():
    data = char_data("mcml_and2_1")
    data["side_states"] = {"A": {"B": 1}, "B": {"A": 0}}
    with pytest.raises(LibertyError, match="characterised with side states"):
        lib_text(data)


def test_liberty_refuses_data_without_pairs():
    # The JSON of the one-pair characteriser had no `pairs` and tables keyed by output.
    data = char_data("mcml_buf_1")
    del data["pairs"]
    with pytest.raises(LibertyError, match=r"characterised with pairs \[\].*characterise again"):
        lib_text(data)


def test_liberty_refuses_missing_leakage_state():
    data = char_data("mcml_and2_1")
    del data["leakage_nw"]["s01"]
    with pytest.raises(LibertyError, match="leakage of states"):
        lib_text(data)


# 4. Liberty of the buffer
def test_buffer_gives_no_when_in_its_arcs():
    text = lib_text(char_data("mcml_buf_1"))
    for out in ("Y", "Y_N"):
        for kind in ("timing", "internal_power"):
            got = groups(text, out, kind)
            assert [g[0] for g in got] == ["A", "A_N"], (out, kind)
            assert all(g[2] is None and g[3] is None for g in got), (out, kind)
    leak = verilog._groups(cell_body(text, "mcml_buf_1"), r"\bleakage_power\s*\(\s*\)")
    assert [attribute(g, "when") for g in leak] == ["A&!A_N", "!A&A_N"]


# 5. each edge's energy split between two outputs
@pytest.mark.parametrize("name", ["mcml_buf_1", "mcml_c2m_1"])
def test_two_outputs_split_each_edge_evenly(name):
    # Middles are base + 0.011. rise_energy from A: Y 1.5, Y_N 2.1. Y's fall is half the edge
    # on which Y_N rises, and Y_N's fall half the edge on which Y rises.
    text = lib_text(char_data(name))
    for out, rise, fall in (("Y", 0.7555, 1.0555), ("Y_N", 1.0555, 0.7555)):
        got = groups(text, out, "internal_power")
        assert got, out
        for rel, *_, g in got:
            for kind, want in (("rise_power", rise), ("fall_power", fall)):
                tab = verilog._block(g, rf"\b{kind}\s*\(\s*\w+\s*\)")
                assert verilog.middle(tab) == pytest.approx(want), (out, rel, kind)


def test_one_output_keeps_its_energy_tables():
    # The M2C's Y from A: rise_energy 1.5, fall_energy 1.6, middles 1.511 and 1.611.
    got = groups(lib_text(char_data("mcml_m2c_1")), "Y", "internal_power")
    assert [g[0] for g in got] == ["A", "A_N"]
    for rel, *_, g in got:
        for kind, want in (("rise_power", 1.511), ("fall_power", 1.611)):
            tab = verilog._block(g, rf"\b{kind}\s*\(\s*\w+\s*\)")
            assert verilog.middle(tab) == pytest.approx(want), (rel, kind)


# 6. one ngspice characterisation of the AND2 schematic, smallest slew only
def test_and2_schematic_characterises_at_the_smallest_slew(tmp_path, monkeypatch, capsys):
    # The schematic has no wiring parasitics: these figures are for development only.
    monkeypatch.setattr(ch, "SLEWS_NS", [0.01])
    path = ch.characterise("mcml_and2_1", "typ_1p20V_25C", tmp_path, jobs=2, netlist=AND2)
    assert "5 ngspice runs (1 static, 2 pairs x 2 edges)" in capsys.readouterr().out
    data = json.loads(path.read_text())
    assert data["runs"] == 5 and sorted(data["tables"]) == ["A", "B"]
    # Each state's power is one tail's current from 1.2 V: 90 .. 110 uA.
    assert sorted(data["leakage_nw"]) == ["s00", "s01", "s10", "s11"]
    for s, p in data["leakage_nw"].items():
        assert 1.2 * 90e3 < p < 1.2 * 110e3, s
    # Y is 1 in s11 only, above every other state's level by most of the swing.
    lv = data["state_levels"]
    assert all(lv["s11"]["Y"] - lv[s]["Y"] > 0.3 for s in ("s10", "s01", "s00"))
    for pair in ("A", "B"):
        for out in ("Y", "Y_N"):
            t = data["tables"][pair][out]
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert all(0 < v < 1 for v in t[tab][0]), (pair, out, tab)
    text = lib_text(data)
    assert text.count("{") == text.count("}")


# 7. the converters' CMOS pins
C2M_PORTS = ["A", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]


def test_converters_pass_their_entry_checks():
    assert cells.inputs(cells.cell("mcml_c2m_1")) == ["A"]
    assert cells.inputs(cells.cell("mcml_m2c_1")) == ["A", "A_N"]
    assert cells.pin_levels(cells.cell("mcml_c2m_1"), {"A": 1}) == {"A": 1}


def test_pin_without_complement_must_be_cmos(monkeypatch):
    entry = dict(cells.CELLS["mcml_c2m_1"], cmos=())
    monkeypatch.setitem(cells.CELLS, "mcml_c2m_1", entry)
    with pytest.raises(CellError, match="must be a CMOS pin"):
        cells.cell("mcml_c2m_1")


def test_cmos_pin_must_be_a_port(monkeypatch):
    entry = dict(cells.CELLS["mcml_m2c_1"], cmos=("Z",))
    monkeypatch.setitem(cells.CELLS, "mcml_m2c_1", entry)
    with pytest.raises(CellError, match="every CMOS pin a port"):
        cells.cell("mcml_m2c_1")


def test_cmos_input_is_driven_between_the_rails():
    desc = cells.cell("mcml_c2m_1")
    deck = ch.static_deck("mcml_c2m_1", C2M_PORTS, desc, TT, AND2)
    assert f"va_s1 a_s1 0 {TT['vdd']}\n" in deck and "va_s0 a_s0 0 0.0\n" in deck
    assert "a_n" not in deck


def test_cmos_input_timing_deck_ramps_one_pin_between_the_rails():
    desc = cells.cell("mcml_c2m_1")
    deck, files, _ = ch.timing_deck("mcml_c2m_1", C2M_PORTS, desc, TT, AND2, ("A", None), 0.03,
                                    "a_s1")
    ramps = re.findall(r"alter @(\w+)\[pwl\] = \[ 0 (\S+) ", deck)
    assert {v for v, _ in ramps} == {"va"}
    assert {float(x) for _, x in ramps} == {0.0, TT["vdd"]}
    assert re.search(r"^wrdata \S+ v\(a\) v\(y\) v\(y_n\) i\(va\) i\(vvdd\)$", deck, re.M)
    assert len(files) == len(ch.LOADS_PF) * 2


def test_cmos_input_gives_one_arc_and_a_bare_condition():
    desc = cells.cell("mcml_c2m_1")
    assert liberty._when(desc, {"A": 1}) == "A" and liberty._when(desc, {"A": 0}) == "!A"
    assert liberty._sdf_cond(desc, {"A": 0}) == "A == 1'b0"
    text = lib_text(char_data("mcml_c2m_1"))
    assert [(g[0], g[1]) for g in groups(text, "Y_N", "timing")] == [("A", "negative_unate")]
    assert pin_body(text, "A") and "pin (A_N)" not in text


# 8. every cell and corner over one pool
def test_run_all_sends_the_latch_to_its_own_characteriser(monkeypatch, tmp_path):
    from ensteer import latch
    seen = []

    def gate(name, corner, out, jobs, netlist, pool):
        seen.append(("gate", name, corner, pool is not None))
        return f"{name}/{corner}"

    def held(corner, out, jobs, netlist, pool):
        seen.append(("latch", latch.CELL, corner, pool is not None))
        return f"{latch.CELL}/{corner}"

    monkeypatch.setattr(ch, "characterise", gate)
    monkeypatch.setattr(latch, "characterise", held)
    got = ch.run_all(["mcml_buf_1", latch.CELL], ["typ_1p20V_25C", "slow_1p08V_125C"],
                     tmp_path, 2)
    assert got == ["mcml_buf_1/typ_1p20V_25C", "mcml_buf_1/slow_1p08V_125C",
                   "mcml_dlat_1/typ_1p20V_25C", "mcml_dlat_1/slow_1p08V_125C"]
    assert sorted(seen) == sorted([("gate", "mcml_buf_1", c, True) for c in
                                   ("typ_1p20V_25C", "slow_1p08V_125C")] +
                                  [("latch", latch.CELL, c, True) for c in
                                   ("typ_1p20V_25C", "slow_1p08V_125C")])


def test_run_all_fails_when_one_cell_fails(monkeypatch, tmp_path):
    def gate(name, corner, out, jobs, netlist, pool):
        if name == "mcml_and2_1":
            raise ch.CharError("mcml_and2_1 typ_1p20V_25C: Y does not follow its function")
        return name

    monkeypatch.setattr(ch, "characterise", gate)
    with pytest.raises(ch.CharError, match="does not follow its function"):
        ch.run_all(["mcml_buf_1", "mcml_and2_1"], ["typ_1p20V_25C"], tmp_path, 2)
    assert ch.main(["--cell", "mcml_and2_1", "--corner", "typ_1p20V_25C", "--out",
                    str(tmp_path)]) == 1
