# -----------------------------------------------------------------------------
# test_latch.py: the latch characteriser's judge, search and Liberty
# -----------------------------------------------------------------------------

import re

import pytest

from ensteer import latch, liberty, verilog
from ensteer.latch import LatchError

SWING = 0.45
EDGE = latch.EDGE_S
T = [k * 10e-12 for k in range(151)]


MIDDLE = 0.75 + SWING / 2
# A step at a sample crosses mid swing 5 ps before it, so D lies 105 ps ahead of the edge
# for a D to Q of 100 ps.
AHEAD = EDGE - 105e-12


def levels(q_after_edge, glitch=False, at=EDGE):
    """Q and Q_N: Q at 0 before `at`, then q_after_edge; a glitch crosses over for 50 ps."""
    q, qn = [], []
    for t in T:
        v = 0 if t < at else q_after_edge
        if glitch and EDGE + 100e-12 <= t < EDGE + 150e-12:
            v = 1 - v
        q.append(0.75 + SWING * v)
        qn.append(0.75 + SWING * (1 - v))
    return q, qn


def reference(t_d, held_ps):
    """D at t_d, D to Q and to Q_N with CLK held open held_ps, thresholds at mid swing."""
    return (t_d, t_d - 25e-12, {o: (MIDDLE, held_ps * 1e-12) for o in latch.OUTS})


# 1. judge
def test_setup_passes_when_the_new_value_is_held():
    assert latch.judge(T, *levels(1), "setup", "rise", SWING, reference(EDGE - 100e-12, 100))
    assert not latch.judge(T, *levels(0), "setup", "rise", SWING, reference(EDGE - 100e-12, 100))


def test_setup_without_its_reference_fails():
    with pytest.raises(LatchError, match="held open"):
        latch.judge(T, *levels(1), "setup", "rise", SWING)


# D to Q is 100 ps, against 100 / (1 + share) ps held open
@pytest.mark.parametrize("share, ok", [(latch.PUSHOUT_SHARE * 0.99, True),
                                       (latch.PUSHOUT_SHARE * 1.01, False)])
def test_setup_pushout_just_past_its_share_fails(share, ok):
    ref = reference(AHEAD, 100 / (1 + share))
    assert latch.judge(T, *levels(1), "setup", "rise", SWING, ref) is ok


# Q_N's step later than Q's, and then Q's later than Q_N's: the later output decides
@pytest.mark.parametrize("late", ["Q", "Q_N"])
def test_setup_pushout_takes_the_later_output(late):
    early, slow = levels(1, at=EDGE), levels(1, at=EDGE + 45e-12)
    q, qn = (slow[0], early[1]) if late == "Q" else (early[0], slow[1])
    assert latch.pushout(T, {"Q": q, "Q_N": qn}, "rise", reference(AHEAD, 100)) == \
        pytest.approx(1.5, abs=0.01)


def test_setup_pushout_takes_the_last_crossing():
    q, qn = levels(1)
    k = next(i for i, t in enumerate(T) if t >= EDGE + 195e-12)
    q[k], qn[k] = qn[k], q[k]
    assert latch.pushout(T, {"Q": q, "Q_N": qn}, "rise", reference(AHEAD, 100)) == \
        pytest.approx(3.1, abs=0.01)


def test_hold_fails_on_a_glitch_through_the_other_value():
    assert latch.judge(T, *levels(0), "hold", "rise", SWING)
    assert not latch.judge(T, *levels(0, glitch=True), "hold", "rise", SWING)


def test_hold_move_just_past_its_share_fails():
    q, qn = levels(0)
    k = next(i for i, t in enumerate(T) if t >= EDGE + 100e-12)
    for share, ok in ((latch.HOLD_MOVE_SHARE * 0.99, True), (latch.HOLD_MOVE_SHARE * 1.01, False)):
        moved = list(q)
        moved[k] = q[k] + share * SWING
        assert latch.judge(T, moved, qn, "hold", "rise", SWING) is ok


def test_an_output_just_short_of_settled_fails():
    q, qn = levels(1)
    short = latch.SETTLED_SHARE * SWING * 0.99
    q[-1], qn[-1] = 0.75 + SWING / 2 + short / 2, 0.75 + SWING / 2 - short / 2
    ref = reference(EDGE - 100e-12, 100)
    assert not latch.judge(T, q, qn, "setup", "rise", SWING, ref)
    q[-1], qn[-1] = 0.75 + SWING, 0.75
    assert latch.judge(T, q, qn, "setup", "rise", SWING, ref)


# 2. bisection
def boundary_run(bounds):
    """A run function whose searches pass at or above their boundaries."""
    def run(offsets):
        return [o >= b for o, b in zip(offsets, bounds)]
    return run


@pytest.mark.parametrize("bounds", [[10.0, 70.0], [70.0, 10.0]])
def test_bisection_closes_on_each_boundary_in_either_order(bounds):
    found = latch.bisect(boundary_run(bounds), (-40.0, 120.0), 2, steps=6)
    for (lo, hi), b in zip(found, bounds):
        assert lo < b <= hi
        assert hi - lo == pytest.approx(160.0 / 64)


def test_bisection_counts_its_runs():
    calls = []

    def run(offsets):
        calls.append(list(offsets))
        return [o >= 5.0 for o in offsets]
    latch.bisect(run, (-40.0, 120.0), 1, steps=6)
    assert len(calls) == 2 + 6


def test_a_bracket_that_misses_the_boundary_fails():
    with pytest.raises(LatchError, match="does not hold 1 of 2"):
        latch.bisect(boundary_run([10.0, 130.0]), (-40.0, 120.0), 2, steps=6)


def test_each_kinds_bisection_ends_on_a_2p5_ps_interval():
    bracket = latch.HOLD_BRACKET_PS
    assert (bracket[1] - bracket[0]) / 2 ** latch.BISECT_STEPS == latch.STEP_PS == 2.5


# A setup bracket's top: 130 ps held open, 0.6 of half a 50 ps ramp (15 ps) and 20 ps
@pytest.mark.parametrize("held, want", [({"Q": 130e-12, "Q_N": 110e-12}, 165.0),
                                        ({"Q": 110e-12, "Q_N": 130e-12}, 165.0),
                                        ({"Q": 131e-12, "Q_N": 110e-12}, 167.5)])
def test_setup_top_takes_the_later_output_on_the_grid(held, want):
    assert latch.setup_top(held, 0.03) == pytest.approx(want)


# Brackets from a top that misses, above and below, move by their width and then halve to
# the interval that a fixed bracket about the boundary gives.
@pytest.mark.parametrize("bounds", [[70.0, 250.0], [250.0, 70.0]])
def test_a_setup_bracket_that_misses_moves_and_halves_to_the_boundary(bounds):
    calls = []

    def run(offsets):
        calls.append(list(offsets))
        return [o >= b for o, b in zip(offsets, bounds)]
    width = latch.STEP_PS * 2 ** latch.BISECT_STEPS
    found = latch.halve(run, latch.walk(run, [165.0, 165.0], width, latch.SETUP_LIMITS_PS))
    for (lo, hi), b in zip(found, bounds):
        assert lo < b <= hi and hi - lo == pytest.approx(latch.STEP_PS)
        assert hi % latch.STEP_PS == pytest.approx(0.0)
    assert len(calls) == 2 + 1 + latch.BISECT_STEPS


def test_a_setup_bracket_past_its_limits_fails():
    width = latch.STEP_PS * 2 ** latch.BISECT_STEPS
    with pytest.raises(LatchError, match="leaves the limits"):
        latch.walk(lambda offsets: [False] * len(offsets), [300.0], width,
                   latch.SETUP_LIMITS_PS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LatchError, match="no extracted netlist"):
        latch.characterise("typ_1p20V_25C", tmp_path, netlist=tmp_path / "none.spice")


# 3. Liberty
def latch_data():
    grid = [[0.1 * (i + 1) + 0.01 * j for j in range(3)] for i in range(3)]
    table = {n: [[0.05] * 3 for _ in range(3)] for n in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
              "fall_energy")}
    return {
        "cell": "mcml_dlat_1", "kind": "latch", "corner": "typ_1p20V_25C", "vdd": 1.2, "temp": 25,
        "slews_ns": [0.01, 0.07, 0.3], "loads_pf": [0.001, 0.008, 0.032],
        "thresholds_pct": {"input": 50, "output": 54},
        "leakage_nw": {"t1": 1.0, "t0": 1.0, "h1": 2.0, "h0": 2.0},
        "capacitance_pf": {"D": 0.015, "D_N": 0.015, "CLK": 0.013, "CLK_N": 0.013},
        "bias_capacitance_pf": {"VBN": 0.02, "VBP": 0.02},
        "tables": {"D": {"Q": table, "Q_N": table}, "CLK": {"Q": table, "Q_N": table}},
        "constraint_slews_ns": [0.03, 0.1, 0.3],
        "constraints": {"setup": {"rise": grid, "fall": [[-x for x in r] for r in grid]},
                        "hold": {"rise": grid, "fall": grid}},
    }


def test_latch_liberty_has_the_latch_group_and_turned_constraints():
    text = liberty.library_text("typ_1p20V_25C", [latch_data()], {"mcml_dlat_1": 154.2}, ["x"])
    assert 'latch (IQ, IQN) {\n      enable : "CLK&!CLK_N";\n      data_in : "D&!D_N";' in text
    d_pin = text[text.index("pin (D) {"):text.index("pin (D_N) {")]
    dn_pin = text[text.index("pin (D_N) {"):text.index("pin (CLK) {")]
    # D's setup rise constraint is D_N's fall constraint: the first row starts at 0.1 in one
    # and -0.1 in the other.
    assert "timing_type : setup_falling;" in d_pin and "timing_type : hold_rising;" in d_pin
    setup_d = d_pin[d_pin.index("setup_falling"):]
    setup_dn = dn_pin[dn_pin.index("setup_falling"):]
    assert setup_d.index('"0.1, 0.11, 0.12"') < setup_d.index('"-0.1, -0.11, -0.12"')
    assert setup_dn.index('"-0.1, -0.11, -0.12"') < setup_dn.index('"0.1, 0.11, 0.12"')
    assert "lu_table_template (ensteer_mcml_constraint)" in text


def test_latch_liberty_refuses_missing_states():
    data = latch_data()
    del data["leakage_nw"]["h0"]
    with pytest.raises(liberty.LibertyError, match="leakage of states"):
        liberty.library_text("typ_1p20V_25C", [data], {"mcml_dlat_1": 154.2}, ["x"])


def test_latch_liberty_splits_each_edge_between_q_and_q_n():
    # rise_energy from D: Q 0.4, Q_N 0.6, from CLK: Q 0.8, Q_N 1.2. An output's rise_power is
    # half its own rise_energy, its fall_power half the other output's.
    data = latch_data()
    rise = {("D", "Q"): 0.4, ("D", "Q_N"): 0.6, ("CLK", "Q"): 0.8, ("CLK", "Q_N"): 1.2}
    for (src, out), v in rise.items():
        data["tables"][src][out] = dict(data["tables"][src][out],
                                        rise_energy=[[v] * 3 for _ in range(3)])
    text = liberty.library_text("typ_1p20V_25C", [data], {"mcml_dlat_1": 154.2}, ["x"])
    for out, other in (("Q", "Q_N"), ("Q_N", "Q")):
        pin = verilog._block(text, rf"\bpin\s*\(\s*{out}\s*\)")
        got = verilog._groups(pin, r"\binternal_power\s*\(\s*\)")
        rels = [re.search(r'related_pin : "(\w+)";', g).group(1) for g in got]
        assert rels == ["D", "D_N", "CLK", "CLK_N"], out
        for rel, g in zip(rels, got):
            src = rel.split("_")[0]
            for kind, o in (("rise_power", out), ("fall_power", other)):
                tab = verilog._block(g, rf"\b{kind}\s*\(\s*\w+\s*\)")
                assert verilog.middle(tab) == pytest.approx(rise[(src, o)] / 2), (out, rel, kind)
