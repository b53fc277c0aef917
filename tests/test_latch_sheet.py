# -----------------------------------------------------------------------------
# test_latch_sheet.py: the latch benches and the latch's datasheet
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from waves import wave

from ensteer import bench
from ensteer import latch_bench as lb
from ensteer.bench import BenchError
from ensteer.sheets import SheetError, gather, runs
from ensteer.sheets import liberty as sheet_liberty

CORNER = {"process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ"}
NS = 1e-9
STEP = 1e-12


class FakeCell:
    """What the benches read of a latch, without a netlist."""

    def __init__(self, mcml=True):
        self.name, self.mcml, self.vdd = "fake", mcml, 1.2
        self.lo, self.hi = (0.814, 1.161) if mcml else (0.0, 1.2)
        self.pins = {"D": ("D", "D_N"), "CLK": ("CLK", "CLK_N")}
        self.outs = ("Q", "Q_N") if mcml else ("Q",)
        self.corner = CORNER

    head = lb.Latch.head
    copy = lb.Latch.copy
    vectors = lb.Latch.vectors
    columns = lb.Latch.columns
    difference = lb.Latch.difference
    swing = lb.Latch.swing

    @property
    def netlist(self):
        return Path("/nonexistent/fake.spice")

    ports = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VBP", "VDD", "VSS"]


# 1. one edge's delay
def test_edge_delay_rising_and_falling_are_told_apart():
    t = [k * 5 * STEP for k in range(801)]
    vin = wave(t, [(0, 0), (1 * NS, 1), (3 * NS, 0)], 0, 1.2)
    vout = wave(t, [(0, 0), (1.1 * NS, 1), (3.3 * NS, 0)], 0, 1.2)
    dt, up = bench.edge_delay(t, vin, vout, (0, 1.2), 1.01 * NS, 3 * NS, 50, 50)
    assert up and dt == pytest.approx(100e-12, abs=2e-12)
    dt, up = bench.edge_delay(t, vin, vout, (0, 1.2), 3.01 * NS, 4 * NS, 50, 50)
    assert not up and dt == pytest.approx(300e-12, abs=2e-12)


def test_an_output_that_does_not_follow_fails():
    t = [k * 5 * STEP for k in range(401)]
    vin = wave(t, [(0, 0), (1 * NS, 1)], 0, 1.2)
    flat = [0.1] * len(t)
    with pytest.raises(BenchError, match="does not follow"):
        bench.edge_delay(t, vin, flat, (0, 1.2), 1.01 * NS, 2 * NS, 50, 50)


def test_output_threshold_is_a_share_of_the_outputs_own_levels():
    t = [k * STEP for k in range(2001)]
    vin = wave(t, [(0, 0), (0.5 * NS, 1)], 0.814, 1.161, ramp=0)
    # the output ramps from 0.75 to 1.2 over 100 ps, so 54 % lies 54 ps into it
    vout = wave(t, [(0, 0), (0.6 * NS, 1)], 0.75, 1.2, ramp=100e-12)
    dt, up = bench.edge_delay(t, vin, vout, (0.814, 1.161), 0.55 * NS, 2 * NS, 50, 54)
    assert up and dt == pytest.approx(154e-12, abs=2e-12)


# 2. the delay bench's plan of edges
def delay_waves(path, q_delays_ps):
    """A delay.txt whose Q follows the bench's schedule with the given delays."""
    t = [k * 5 * STEP for k in range(int(lb.DELAY_STOP_NS * NS / (5 * STEP)) + 1)]
    lo, hi = 0.814, 1.161
    clk = wave(t, [(0, 1), (lb.CLOSE_NS * NS, 0), (lb.OPEN_NS * NS, 1)], lo, hi, ramp=0)
    cols = [clk]
    for tag, first in (("r", 0), ("f", 1)):
        d_ev = [(0, first), (lb.D_MOVE_NS * NS, 1 - first), (lb.D_BACK_NS * NS, first),
                (lb.D_AGAIN_NS * NS, 1 - first)]
        q_ev = [(0, first),
                (lb.OPEN_NS * NS + q_delays_ps[("CLK", tag)] * STEP, 1 - first),
                (lb.D_BACK_NS * NS + q_delays_ps[("D", tag, 1)] * STEP, first),
                (lb.D_AGAIN_NS * NS + q_delays_ps[("D", tag, 2)] * STEP, 1 - first)]
        q = wave(t, q_ev, 0.75, 1.2, ramp=0)
        cols += [wave(t, d_ev, lo, hi, ramp=0), q, [1.95 - v for v in q]]
    Path(path).mkdir(parents=True, exist_ok=True)
    Path(path, "delay.txt").write_text(
        "\n".join(" ".join(f"{x:.6e}" for x in [tt] + [c[k] for c in cols])
                  for k, tt in enumerate(t)) + "\n")


@pytest.mark.parametrize("clk_r,clk_f", [(120, 180), (180, 120)])
def test_delays_take_each_edge_from_its_copy(tmp_path, monkeypatch, clk_r, clk_f):
    delays = {("CLK", "r"): clk_r, ("CLK", "f"): clk_f, ("D", "r", 1): 70, ("D", "r", 2): 90,
              ("D", "f", 1): 500, ("D", "f", 2): 500}
    monkeypatch.setattr(lb.ngspice, "run", lambda deck, work, name: delay_waves(work, delays))
    got = lb.delays(FakeCell(), tmp_path, (50, 50))
    assert got[("CLK", "rise")] == pytest.approx(clk_r * STEP, abs=6e-12)
    assert got[("CLK", "fall")] == pytest.approx(clk_f * STEP, abs=6e-12)
    assert got[("D", "fall")] == pytest.approx(70 * STEP, abs=6e-12)
    assert got[("D", "rise")] == pytest.approx(90 * STEP, abs=6e-12)


def test_garbled_delay_file_fails(tmp_path, monkeypatch):
    def garble(deck, work, name):
        Path(work).mkdir(parents=True, exist_ok=True)
        Path(work, "delay.txt").write_text("0 1 2\n1e-9 x y\n")
    monkeypatch.setattr(lb.ngspice, "run", garble)
    with pytest.raises(BenchError):
        lb.delays(FakeCell(), tmp_path, (50, 50))


# 3. the decks
def pwl_of(deck, source):
    line = next(ln for ln in deck.splitlines() if ln.startswith(source + " "))
    nums = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(nums[::2], nums[1::2]))


@pytest.mark.parametrize("kind,sign", [("setup", -1), ("hold", 1)])
def test_constraint_deck_moves_d_on_its_side_of_the_edge(kind, sign):
    deck, names = lb.constraint_deck(FakeCell(), kind, [30.0, 50.0])
    for edge, off in (("rise", 30.0), ("fall", 50.0)):
        pts = pwl_of(deck, f"vd_{edge}")
        middle = (pts[1][0] + pts[2][0]) / 2
        assert middle == pytest.approx(lb.latch.EDGE_S + sign * off * STEP, abs=1e-15)
    assert names == ["q_rise", "q_n_rise", "q_fall", "q_n_fall"]


def held_waves(delays_ps, follows=True):
    """A setup.txt of the held-open run: each copy's Q steps delays_ps[edge] after D's
    middle at latch.EDGE_S, and Q_N the other way; without `follows` Q stays put."""
    edge = lb.latch.EDGE_S
    t = [k * STEP for k in range(int((edge + lb.latch.AFTER_S) / STEP) + 1)]

    def run(deck, work, name):
        cols = []
        for e, first in (("rise", 0), ("fall", 1)):
            to = (1 - first) if follows else first
            q = wave(t, [(0, first), (edge + delays_ps[e] * STEP, to)], 0.75, 1.2, ramp=0)
            cols += [q, [1.95 - v for v in q]]
        Path(work).mkdir(parents=True, exist_ok=True)
        Path(work, "setup.txt").write_text(
            "\n".join(" ".join(f"{x:.6e}" for x in [tt] + [c[k] for c in cols])
                      for k, tt in enumerate(t)) + "\n")
    return run


@pytest.mark.parametrize("rise,fall", [(110, 130), (130, 110)])
def test_held_open_delays_come_from_each_edges_copy(tmp_path, monkeypatch, rise, fall):
    monkeypatch.setattr(lb.ngspice, "run", held_waves({"rise": rise, "fall": fall}))
    got = lb.held_open(FakeCell(), tmp_path, 54)
    for e, want in (("rise", rise), ("fall", fall)):
        for o in ("Q", "Q_N"):
            assert got[e][o][1] == pytest.approx(want * STEP, abs=1.5e-12)
    assert got["rise"]["Q"][0] == pytest.approx(0.75 + 0.54 * 0.45, abs=1e-6)
    assert got["rise"]["Q_N"][0] == pytest.approx(0.75 + 0.54 * 0.45, abs=1e-6)


def test_held_open_output_that_does_not_follow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lb.ngspice, "run", held_waves({"rise": 110, "fall": 110}, False))
    with pytest.raises(BenchError, match="does not follow D rise"):
        lb.held_open(FakeCell(), tmp_path, 54)


def test_held_open_deck_keeps_clk_at_1(tmp_path):
    deck, _ = lb.constraint_deck(FakeCell(), "setup", [0.0, 0.0], held=True)
    for edge in ("rise", "fall"):
        assert {v for _, v in pwl_of(deck, f"vclk_{edge}")} == {1.161}
        assert {v for _, v in pwl_of(deck, f"vclk_n_{edge}")} == {0.814}


def test_complement_pins_move_the_other_way():
    deck, _ = lb.constraint_deck(FakeCell(), "setup", [30.0, 30.0])
    d, dn = pwl_of(deck, "vd_rise"), pwl_of(deck, "vd_n_rise")
    assert d[0][1] == pytest.approx(0.814) and dn[0][1] == pytest.approx(1.161)
    assert d[-1][1] == pytest.approx(1.161) and dn[-1][1] == pytest.approx(0.814)


def test_kit_latch_has_no_complement_sources():
    kit = FakeCell(mcml=False)
    kit.pins = {"D": ("D", None), "CLK": ("GATE", None)}
    kit.ports = ["Q", "D", "GATE", "VDD", "VSS"]
    deck, names = lb.constraint_deck(kit, "setup", [30.0, 30.0])
    assert "vd_n_rise" not in deck and "vgate_rise" in deck
    assert names == ["q_rise", "q_fall"]


def test_a_pin_the_bench_does_not_drive_fails():
    cell = FakeCell()
    cell.ports = cell.ports + ["RESET_B"]
    with pytest.raises(BenchError, match="RESET_B"):
        lb.constraint_deck(cell, "setup", [0.0, 0.0])


def test_a_move_that_does_not_change_the_level_fails():
    with pytest.raises(BenchError, match="does not change"):
        bench.edges(0, [(1e-9, 1), (2e-9, 1)], 50e-12)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        lb.Latch(lb.KIT, CORNER, tmp_path)


def test_netlist_without_a_pin_fails(tmp_path):
    (tmp_path / f"{lb.KIT}.spice").write_text(f".subckt {lb.KIT} Q D VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no pin GATE"):
        lb.Latch(lb.KIT, CORNER, tmp_path)


# 4. the energy bench
def energy_waves(bits, current, wrong=None):
    """energy.txt rows: a constant supply current and Q - Q_N showing each bit late in its
    period, one bit turned where `wrong` says."""
    period = 1 / lb.CLOCK_HZ

    def run(deck, work, name):
        rows = []
        for k in range(len(bits) * 100 + 1):
            t = k * period / 100
            b = bits[min(int(t / period), len(bits) - 1)]
            if wrong is not None and int(t / period) == wrong:
                b = 1 - b
            q = 1.2 if b else 0.75
            rows.append(f"{t:.6e} {-current:.6e} {q:.4f} {1.95 - q:.4f}")
        Path(work).mkdir(parents=True, exist_ok=True)
        Path(work, "energy.txt").write_text("\n".join(rows) + "\n")
    return run


def test_energy_per_bit_is_vdd_times_current_over_the_clock(tmp_path, monkeypatch):
    bits = [1] * lb.LEAD_BITS + bench.prbs7(lb.PRBS_BITS)
    monkeypatch.setattr(lb.ngspice, "run", energy_waves(bits, 100e-6))
    e_bit, supply = lb.energy(FakeCell(), tmp_path)
    assert e_bit == pytest.approx(1.2 * 100e-6 / lb.CLOCK_HZ, rel=1e-3)
    assert supply == pytest.approx(100e-6, rel=1e-3)


def test_a_wrong_held_bit_fails(tmp_path, monkeypatch):
    bits = [1] * lb.LEAD_BITS + bench.prbs7(lb.PRBS_BITS)
    monkeypatch.setattr(lb.ngspice, "run", energy_waves(bits, 100e-6, wrong=40))
    with pytest.raises(BenchError, match="wrong value in 1 of"):
        lb.energy(FakeCell(), tmp_path)


def test_prbs_has_64_ones_in_127_bits():
    assert sum(bench.prbs7(lb.PRBS_BITS)) == 64 and len(bench.prbs7(lb.PRBS_BITS)) == 127


# 5. Liberty lookups
def timing(kind, rise, fall, related="CLK"):
    return (f'      timing () {{\n        related_pin : "{related}";\n'
            f"        timing_type : {kind};\n"
            + "".join(f'        {t} (tpl) {{\n          index_1 ("0.01, 1");\n'
                      f'          index_2 ("0.01, 1");\n'
                      f'          values ("{v}, {v}", "{v}, {v}");\n        }}\n'
                      for t, v in (("rise_constraint", rise), ("fall_constraint", fall)))
            + "      }\n")


def lib_with(groups):
    return ("library (x) {\n  cell (mcml_dlat_1) {\n    pin (D) {\n      capacitance : 0.01;\n"
            + "".join(groups) + "    }\n  }\n}\n")


@pytest.mark.parametrize("order", [0, 1])
def test_setup_and_hold_come_from_their_own_groups_in_either_order(order):
    groups = [timing("setup_falling", 0.06, 0.05), timing("hold_falling", -0.01, 0.02)]
    text = lib_with(groups if order == 0 else groups[::-1])
    at = (0.03, 0.03)
    assert sheet_liberty.constraint(text, "mcml_dlat_1", "D", "CLK", "setup", "rise_constraint",
                                    at, "x") == pytest.approx(0.06)
    assert sheet_liberty.constraint(text, "mcml_dlat_1", "D", "CLK", "hold", "fall_constraint",
                                    at, "x") == pytest.approx(0.02)


def test_a_constraint_against_another_clock_is_not_taken():
    text = lib_with([timing("setup_rising", 0.06, 0.05, related="CLK_N")])
    with pytest.raises(SheetError, match="0 setup groups"):
        sheet_liberty.constraint(text, "mcml_dlat_1", "D", "CLK", "setup", "rise_constraint",
                      (0.03, 0.03), "x")


def test_two_setup_groups_fail():
    text = lib_with([timing("setup_falling", 0.06, 0.05)] * 2)
    with pytest.raises(SheetError, match="2 setup groups"):
        sheet_liberty.constraint(text, "mcml_dlat_1", "D", "CLK", "setup", "rise_constraint",
                      (0.03, 0.03), "x")


def test_thresholds_read_and_disagreeing_thresholds_fail():
    good = ("input_threshold_pct_rise : 50;\ninput_threshold_pct_fall : 50;\n"
            "output_threshold_pct_rise : 54;\noutput_threshold_pct_fall : 54;\n")
    assert sheet_liberty.thresholds(good, "x") == (50.0, 54.0)
    with pytest.raises(SheetError, match="output thresholds"):
        sheet_liberty.thresholds(good.replace("fall : 54", "fall : 50"), "x")
    with pytest.raises(SheetError, match="missing"):
        sheet_liberty.thresholds(good.replace("input_threshold", "other"), "x")


# A constraint search from an earlier figure walks to the bisection's own interval.
@pytest.mark.parametrize("boundary", [50.1, 57.5, 59.0, 61.0, 80.3])
def test_walk_ends_on_the_bisections_interval(boundary):
    def run(offsets):
        return [o >= boundary for o in offsets]
    walked = lb.latch.walk(run, [60.0, 60.0], 2.5, (-40.0, 120.0))
    whole = lb.latch.bisect(run, (-40.0, 120.0), 2, 6)
    flat = [x for pair in whole for x in pair]
    assert [x for pair in walked for x in pair] == pytest.approx(flat)


def test_walk_out_of_its_limits_fails():
    with pytest.raises(lb.latch.LatchError, match="leaves the limits"):
        lb.latch.walk(lambda offsets: [False, False], [110.0, 110.0], 2.5, (-40.0, 120.0))


def test_mcml_constraints_without_a_start_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(lb, "held_open", lambda cell, work, pct: {})
    cell = FakeCell()
    cell.name = lb.MCML
    with pytest.raises(BenchError, match="none were given"):
        lb.constraints(cell, tmp_path, 54)


# 6. the divider
def divider_lib(tcq_rise, tcq_fall, setup_rise, setup_fall):
    """Flat tables: the buffer's and the latch's every entry the same."""
    def tab(name, v):
        return (f'        {name} (tpl) {{\n          index_1 ("0.01, 1");\n'
                f'          index_2 ("0.001, 0.032");\n'
                f'          values ("{v}, {v}", "{v}, {v}");\n        }}\n')
    buf = ('  cell (mcml_buf_1) {\n    pin (Y) {\n      timing () {\n        related_pin : "A";\n'
           + tab("rise_transition", 0.05) + tab("fall_transition", 0.05) + "      }\n    }\n  }\n")
    pins = "".join(f"    pin ({p}) {{\n      capacitance : 0.01;\n"
                   + (timing("setup_falling", setup_rise, setup_fall) if p == "D" else "")
                   + "    }\n" for p in ("D", "D_N", "CLK", "CLK_N"))
    q = ('    pin (Q) {\n      timing () {\n        related_pin : "CLK";\n'
         + tab("cell_rise", tcq_rise) + tab("cell_fall", tcq_fall)
         + tab("rise_transition", 0.1) + tab("fall_transition", 0.1) + "      }\n    }\n")
    return "library (x) {\n" + buf + "  cell (mcml_dlat_1) {\n" + pins + q + "  }\n}\n"


@pytest.mark.parametrize("setup", [(0.05, 0.03), (0.03, 0.05)])
def test_divider_rate_by_hand(setup):
    # tcq is the mean of 0.1 and 0.3 ns, tsu the greater setup: 1 / (2 (0.2 + 0.05)) = 2 GHz
    hand = sheet_liberty.divider_hand(divider_lib(0.1, 0.3, *setup), "x")
    assert hand["ghz"] == pytest.approx(2.0)
    assert hand["tcq"] == pytest.approx(0.2) and hand["tsu"] == pytest.approx(0.05)
    assert [s["load"] for s in hand["stages"]] == pytest.approx([0.01, 0.018])


def test_divider_load_past_the_table_fails():
    text = divider_lib(0.1, 0.3, 0.05, 0.03).replace("pin (D) {\n      capacitance : 0.01;",
                                                     "pin (D) {\n      capacitance : 0.03;")
    with pytest.raises(SheetError, match="beyond the table"):
        sheet_liberty.divider_hand(text, "x")


def write_run(path, corner="typ_1p20V_25C", mcml=1.5, kit=2.5):
    Path(path).write_text(json.dumps({"corner": corner, "date": "2026-12-20T00:00:00+00:00",
                                      "seconds": 90.0, "mcml": {"ghz": mcml},
                                      "kit": {"ghz": kit}}))
    return path


def test_divider_run_read(tmp_path):
    got = runs.divider_run("typ_1p20V_25C", write_run(tmp_path / "r.json"))
    assert (got["mcml"], got["kit"]) == (1.5, 2.5)


@pytest.mark.parametrize("kw,says", [({"corner": "slow_1p08V_125C"}, "not typ"),
                                     ({"mcml": 0.0}, "not a positive"),
                                     ({"kit": "fast"}, "cannot read")])
def test_divider_run_wrong_corner_or_rate_fails(tmp_path, kw, says):
    with pytest.raises(SheetError, match=says):
        runs.divider_run("typ_1p20V_25C", write_run(tmp_path / "r.json", **kw))


def test_divider_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SheetError, match="make divider"):
        runs.divider_run("typ_1p20V_25C", tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"corner\": ")
    with pytest.raises(SheetError, match="cannot read"):
        runs.divider_run("typ_1p20V_25C", tmp_path / "bad.json")


# 7. the sheet's inputs
def signoff_run(root, rows, spec_status="pass"):
    """A signoff report and spec values under root, with the given latch rows."""
    folder = root / "build/signoff/ensteer/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(
        "row,where,value\n" + "".join(f"{r},typ_1p20V_25C,1.0\n" for r in rows))
    items = [{"name": r, "status": spec_status} for r in rows]
    (root / "build/signoff/ensteer/report.json").write_text(json.dumps(
        {"version": "1.6c", "verdict": "OPEN", "checks": {"spec": {"status": "open",
                                                                    "items": items}}}))


def test_sheet_without_a_latch_row_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, [f"dlat_{b}" for b in gather.LATCH_ROWS if b != "hold_margin"])
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(SheetError, match="no row dlat_hold_margin"):
        gather.latch_collect("mcml_dlat_1", gather.signoff_inputs(tmp_path / "work"), {})


def test_sheet_after_a_failed_latch_row_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, [f"dlat_{b}" for b in gather.LATCH_ROWS], spec_status="fail")
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(SheetError, match="did not pass"):
        gather.latch_collect("mcml_dlat_1", gather.signoff_inputs(tmp_path / "work"), {})


# 7. listed misses
def sheet_with(name, fig, ok):
    return gather.Sheet(name=name, checks=[(fig, "1 GHz", "hand", "30 %", ok)], kit_energy=[])


@pytest.mark.parametrize("name, fig, ok, bad", [
    ("mcml_dlat_1", "divider rate", False, 0),     # listed and missing: not counted
    ("mcml_dlat_1", "divider rate", True, 1),      # listed but agrees: counted
    ("mcml_dlat_1", "energy per bit", False, 1),   # not listed
    ("mcml_buf_1", "divider rate", False, 1),      # listed for another cell
])
def test_only_a_listed_miss_leaves_the_run_passing(name, fig, ok, bad, capsys):
    from ensteer.sheets.__main__ import misses
    assert misses(sheet_with(name, fig, ok)) == bad
    if (name, fig) in gather.LISTED_MISSES:
        assert gather.LISTED_MISSES[(name, fig)] in capsys.readouterr().out


def test_each_listed_miss_stands_on_the_pending_list():
    pending = (Path(__file__).resolve().parents[1] / "signoff/pending").read_text()
    for key in gather.LISTED_MISSES.values():
        assert any(ln.split()[:1] == [key] for ln in pending.splitlines()), key
