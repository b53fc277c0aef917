# -----------------------------------------------------------------------------
# test_settled.py: runs that start from a settled state
# -----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from ensteer import cells, characterise as ch, latch, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
TT = ngspice.corner("typ_1p20V_25C")
BUF = ROOT / "build/extracted/mcml_buf_1.spice"
DLAT = ROOT / "build/extracted/mcml_dlat_1.spice"

NODES = """* Intermediate Transient Solution
* Circuit: * static
.ic v(vdd_s1) = 1.2
.ic v(vbn) = 0.708732
.ic v(xbias.rep) = 0.750632
.ic v(a_s1) = 1.161
.ic v(y_s1) = 1.19969
.ic v(xdut_s1.net7) = 0.51
.ic v(a_s0) = 0.814
.ic v(xdut_s0.net7) = 0.49
.ic v(vdd_r) = 1.2
"""


# 1. reading and renaming a settled state
def test_nodes_are_read_as_volts(tmp_path):
    (tmp_path / "s.ic").write_text(NODES)
    got = ngspice.read_nodes(tmp_path / "s.ic")
    assert got["xdut_s1.net7"] == 0.51 and got["vbn"] == 0.708732 and len(got) == 9


@pytest.mark.parametrize("text, match", [
    (NODES + ".ic v(a_s0 = 1\n", "not a node line"),
    (NODES + ".ic v(a_s0) = nan\n", "not finite"),
    ("* nothing solved\n", "no nodes"),
])
def test_a_garbled_or_empty_state_fails(tmp_path, text, match):
    (tmp_path / "s.ic").write_text(text)
    with pytest.raises(ngspice.SpiceError, match=match):
        ngspice.read_nodes(tmp_path / "s.ic")


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read the settled state"):
        ngspice.read_nodes(tmp_path / "none.ic")


def test_one_copy_is_renamed_with_the_fixture(tmp_path):
    (tmp_path / "s.ic").write_text(NODES)
    nodes = ngspice.read_nodes(tmp_path / "s.ic")
    got = ngspice.copy_state(nodes, ("xdut_s1", "_s1"), ("xk3", "_k3"))
    assert got == {"vdd": 1.2, "vbn": 0.708732, "xbias.rep": 0.750632, "a_k3": 1.161,
                   "y_k3": 1.19969, "xk3.net7": 0.51}
    plain = ngspice.copy_state(nodes, ("xdut_s0", "_s0"), ("xdut", ""), "vdd_d0")
    assert plain["a"] == 0.814 and plain["xdut.net7"] == 0.49 and "vdd_d0" not in plain
    assert "vdd_r" not in got and "a_s0" not in got


def test_a_copy_the_state_lacks_fails(tmp_path):
    (tmp_path / "s.ic").write_text(NODES)
    nodes = ngspice.read_nodes(tmp_path / "s.ic")
    with pytest.raises(ngspice.SpiceError, match="no node of copy xdut_s11"):
        ngspice.copy_state(nodes, ("xdut_s11", "_s11"), ("xdut", ""))
    with pytest.raises(ngspice.SpiceError, match="suffix"):
        ngspice.copy_state(nodes, ("xdut_s1", ""), ("xdut", ""))


def test_ic_lines_hold_every_node():
    text = ngspice.ic_lines({"vbn": 0.7, "xk0.n1": 0.123456789})
    assert text == ".ic v(vbn) = 0.7\n.ic v(xk0.n1) = 0.123456789\n"


# 2. the settled start gives the former figures
def former(work, deck, files, names):
    ngspice.run(deck, work, "timing.sp", runs=len(files))
    return {(c, e): measure.read_wrdata(work / f, names) for c, e, f in files}


def test_buffer_from_its_settled_state_gives_the_former_figures(tmp_path, monkeypatch):
    # The former runs took both edges in one run from ngspice's own operating point, and
    # energy and charge from the first sample on.
    assert BUF.is_file(), "no extracted mcml_buf_1 (make extract)"
    monkeypatch.setattr(ch, "SLEWS_NS", [0.07])
    monkeypatch.setattr(ch, "LOADS_PF", [0.008])
    data = json.loads(ch.characterise("mcml_buf_1", "typ_1p20V_25C", tmp_path / "new",
                                      jobs=2, netlist=BUF).read_text())
    desc = cells.cell("mcml_buf_1")
    ports = ch.subckt_ports(BUF, "mcml_buf_1")
    deck, files, tm = ch.timing_deck("mcml_buf_1", ports, desc, TT, BUF, ("A", "A_N"), 0.07,
                                     "old")
    waves = former(tmp_path / "old", deck, files, ["in", "in_n", "y", "y_n", "iin", "iin_n",
                                                   "ivdd"])
    vdd = TT["vdd"]
    lo, hi = ch.levels(vdd)
    lv = data["state_levels"]
    power = {s: p * 1e-9 for s, p in data["leakage_nw"].items()}
    step_ns = (10e-12 + tm["dur"] / 100) * 1e9
    for edge, before, after in (("rise", "s0", "s1"), ("fall", "s1", "s0")):
        w = waves[(0.008, edge)]
        t = w["t"]
        for o, sense in desc["outputs"].items():
            o_rising = (edge == "rise") == (sense > 0)
            ends = (lv[before][o], lv[after][o])
            d = measure.delay(t, w["in"], w[o.lower()], (lo, hi), ends if o_rising else ends[::-1],
                              edge == "rise", o_rising, 50, 54)
            kind = "rise" if o_rising else "fall"
            new = data["tables"]["A"][o][f"cell_{kind}"][0][0]
            assert abs(new - d * 1e9) < step_ns, (edge, o)
            assert abs(new - d * 1e9) < 1e-3, (edge, o)
        t_mid = tm["t0"] + tm["dur"] / 2
        e = (measure.integrate(t, [-vdd * i for i in w["ivdd"]], t[0], t[-1])
             - power[before] * (t_mid - t[0]) - power[after] * (t[-1] - t_mid))
        rising = "Y" if edge == "rise" else "Y_N"
        new_e = data["tables"]["A"][rising]["rise_energy"][0][0] * 1e-12 + 0.008e-12 * vdd ** 2
        assert new_e == pytest.approx(e, rel=0.01, abs=0.05e-15), edge


def latch_nodes(tmp_path):
    assert DLAT.is_file(), "no extracted mcml_dlat_1 (make extract)"
    ports = ch.subckt_ports(DLAT, latch.CELL)
    ngspice.run(latch.static_deck(ports, TT, DLAT), tmp_path / "static", "static.sp")
    return ports, ngspice.read_nodes(tmp_path / "static" / ch.STATE_FILE)


def test_latch_constraint_run_from_the_settled_state_is_the_former_run(tmp_path):
    ports, nodes = latch_nodes(tmp_path)
    offsets = [100.0] * len(latch.searches("setup"))
    picked = [0, 9]     # a D rise and a D fall, both slews 0.03 ns
    waves = {}
    for name, state in (("old", None), ("new", nodes)):
        deck = latch.constraint_deck(ports, TT, DLAT, "setup", offsets, picked, state)
        assert (".ic v(xk9." in deck) == (state is not None)
        ngspice.run(deck, tmp_path / name, "setup.sp")
        waves[name] = measure.read_wrdata(tmp_path / name / "constraints.txt",
                                          ["q0", "qn0", "q9", "qn9"])
    old, new = waves["old"], waves["new"]
    lo, hi = ch.levels(TT["vdd"])
    # D to Q against a made-up 120 ps held open, at 54 % of a 0.45 V swing below VDD
    t_d = latch.EDGE_S - 100e-12
    ref = (t_d, t_d - 25e-12, {o: (TT["vdd"] - 0.45 * 0.46, 120e-12) for o in latch.OUTS})
    for k, edge in ((0, "rise"), (9, "fall")):
        for v in (f"q{k}", f"qn{k}"):
            moved = [abs(b - a) for a, b in zip(old[v], new[v])]
            assert len(old["t"]) == len(new["t"]) and max(moved) < 1e-3, v
        got = [latch.pushout(w["t"], {"Q": w[f"q{k}"], "Q_N": w[f"qn{k}"]}, edge, ref)
               for w in (old, new)]
        assert got[0] == pytest.approx(got[1], rel=1e-3), edge
        assert (latch.judge(old["t"], old[f"q{k}"], old[f"qn{k}"], "setup", edge, hi - lo, ref)
                == latch.judge(new["t"], new[f"q{k}"], new[f"qn{k}"], "setup", edge, hi - lo,
                               ref))


def test_latch_clock_arc_from_the_settled_state_is_within_the_former_step(tmp_path, monkeypatch):
    # The former run held only Q and Q_N by .ic, at VDD and VDD - 0.45 V.
    monkeypatch.setattr(ch, "SLEWS_NS", [0.07])
    monkeypatch.setattr(ch, "LOADS_PF", [0.008])
    ports, nodes = latch_nodes(tmp_path)
    vdd = TT["vdd"]
    held = {f"d{v}": ngspice.copy_state(nodes, (f"x{s}", f"_{s}"), (f"xd{v}", f"_d{v}"),
                                        f"vdd_d{v}") for v, s in ((1, "h0"), (0, "h1"))}
    rough = {"d1": {"q_d1": vdd - 0.45, "q_n_d1": vdd}, "d0": {"q_d0": vdd, "q_n_d0": vdd - 0.45}}
    lo, hi = ch.levels(vdd)
    got = {}
    for name, states in (("old", rough), ("new", held)):
        deck, files = latch.clock_deck(ports, TT, DLAT, "clk", states)
        ngspice.run(deck, tmp_path / name, "timing.sp", runs=len(files))
        k, c, data, f, tm = next(x for x in files if x[2] == 1)
        w = measure.read_wrdata(tmp_path / name / f, ["in", "in_n", "q", "q_n", "iin", "iin_n",
                                                      "ivdd"])
        t_in = measure.crossing(w["t"], w["in"], (lo + hi) / 2, True)
        t_q = measure.crossing(w["t"], w["q"], lo + 0.54 * (hi - lo), True, w["t"][0])
        got[name] = t_q - t_in
    step = 10e-12 + tm["dur"] / 100
    assert abs(got["new"] - got["old"]) < step
