# -----------------------------------------------------------------------------
# test_divider.py: the divider bench's judge, bisection and errors
# -----------------------------------------------------------------------------

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ensteer import divider as dv
from ensteer import ngspice
from ensteer.divider import DividerError

ROOT   = Path(__file__).resolve().parents[1]
RUN    = ROOT / "build/divider/typ_1p20V_25C.json"
PERIOD = 1e-9
ZERO   = 1.2 - 0.386
ONE    = 1.2 - 0.039
CORNER = {"process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ"}


def divided(changes, low=0.75, high=1.2, short=None, cycles=22, steps=100):
    """Synthetic Q and Q_N: Q starts low and ramps over a tenth of a period at each change;
    `short` maps an even change's index to the level that Q reaches after it instead."""
    t = [k * PERIOD / steps for k in range(cycles * steps + 1)]
    ramp = PERIOD / 10
    q = []
    for x in t:
        state, level = 0, low
        for k, c in enumerate(changes):
            if x < c:
                break
            top = (short or {}).get(k, high)
            share = min(1.0, (x - c) / ramp)
            a, b = (low, top) if state == 0 else (level, low)
            level = a + (b - a) * share
            state = 1 - state
        q.append(level)
    q_n = [high + low - v for v in q]
    return t, q, q_n


def clean(delay=0.3 * PERIOD, cycles=22):
    return [(k + delay / PERIOD) * PERIOD for k in range(1, cycles - 1)]


# 1. the judge
def test_a_divided_output_passes():
    ok, reason, margin = dv.judge(*divided(clean()), PERIOD, ZERO, ONE)
    assert ok, reason
    assert margin == pytest.approx(min(1.2 - ONE, ZERO - 0.75), abs=1e-6)


def test_an_output_that_misses_a_toggle_fails():
    changes = clean()
    del changes[10]
    ok, reason, _ = dv.judge(*divided(changes), PERIOD, ZERO, ONE)
    assert not ok
    assert "0 changes in judged clock period" in reason


def test_an_output_that_toggles_twice_in_a_period_fails():
    changes = sorted(clean() + [11.6 * PERIOD, 11.75 * PERIOD])
    ok, reason, _ = dv.judge(*divided(changes), PERIOD, ZERO, ONE)
    assert not ok
    assert "3 changes in judged clock period" in reason


def test_an_output_that_misses_its_level_by_a_little_fails():
    # after change 14, judged half period 11, Q rises and stops 5 mV short of the weakest 1
    ok, reason, margin = dv.judge(*divided(clean(), short={14: ONE - 0.005}), PERIOD, ZERO, ONE)
    assert not ok
    assert "levels missed by 5.0 mV" in reason
    assert margin == pytest.approx(-0.005, abs=1e-6)


def test_an_output_that_just_reaches_its_level_passes():
    ok, reason, margin = dv.judge(*divided(clean(), short={14: ONE + 0.001}), PERIOD, ZERO, ONE)
    assert ok, reason
    assert margin == pytest.approx(0.001, abs=1e-6)


def test_an_output_stuck_after_start_up_fails():
    ok, reason, _ = dv.judge(*divided(clean()[:2]), PERIOD, ZERO, ONE)
    assert not ok
    assert reason == "no change in the first judged clock period"


def test_a_run_too_short_to_judge_is_an_error():
    with pytest.raises(DividerError, match="before the 4 \\+ 16 \\+ 1.5 periods"):
        dv.judge(*divided(clean(), cycles=20), PERIOD, ZERO, ONE)


# 2. the bisection
GUESS = 2e9
WIDTH = dv.BELOW * dv.ABOVE


@pytest.mark.parametrize("edge_ghz", [1.38, 1.6, 2.0, 2.19])
def test_bisection_runs_its_count_and_picks_the_highest_pass(edge_ghz):
    lo, hi, tried, moves = dv.bisect(lambda f: f <= edge_ghz * 1e9, GUESS)
    assert moves == 0 and len(tried) == dv.RUNS == dv.STEPS + 2
    assert tried[:2] == [(GUESS / dv.BELOW, True), (GUESS * dv.ABOVE, False)]
    assert lo == max(f for f, ok in tried if ok)
    assert hi == min(f for f, ok in tried if not ok)
    assert lo <= edge_ghz * 1e9 < hi
    assert hi / lo == pytest.approx(WIDTH ** (1 / 2 ** dv.STEPS))


def test_last_bracket_is_no_wider_than_the_fixed_bounds_gave():
    # the former bounds, 0.25 to 16 GHz with 8 halvings, ended 1.64 % wide
    assert WIDTH ** (1 / 2 ** dv.STEPS) <= (16 / 0.25) ** (1 / 2 ** 8)


def test_bisection_sees_both_orders_of_pass_and_fail():
    # an edge just above the lower end fails every halving, one just below the upper end
    # passes every one
    _, _, low, _ = dv.bisect(lambda f: f <= GUESS / dv.BELOW * 1.001, GUESS)
    _, _, high, _ = dv.bisect(lambda f: f <= GUESS * dv.ABOVE * 0.999, GUESS)
    assert [ok for _, ok in low[2:]] == [False] * dv.STEPS
    assert [ok for _, ok in high[2:]] == [True] * dv.STEPS


def test_an_edge_just_below_the_bracket_moves_it_down_once():
    edge = GUESS / dv.BELOW * 0.999
    lo, hi, tried, moves = dv.bisect(lambda f: f <= edge, GUESS)
    assert moves == 1 and len(tried) == dv.RUNS + 1
    assert tried[:2] == [(GUESS / dv.BELOW, False), (GUESS / dv.BELOW / WIDTH, True)]
    assert lo <= edge < hi and hi / lo == pytest.approx(WIDTH ** (1 / 2 ** dv.STEPS))


def test_an_edge_just_above_the_bracket_moves_it_up_once():
    edge = GUESS * dv.ABOVE * 1.001
    lo, hi, tried, moves = dv.bisect(lambda f: f <= edge, GUESS)
    assert moves == 1 and len(tried) == dv.RUNS + 1
    assert tried[:3] == [(GUESS / dv.BELOW, True), (GUESS * dv.ABOVE, True),
                         (GUESS * dv.ABOVE * WIDTH, False)]
    assert lo <= edge < hi


def test_an_edge_far_off_moves_the_bracket_until_it_holds():
    lo, hi, _, moves = dv.bisect(lambda f: f <= 0.3e9, GUESS)
    # 2 GHz / 1.45 = 1.38 GHz, then down by 1.595 four times to 0.21 GHz
    assert moves == 4 and lo <= 0.3e9 < hi


def test_bisection_that_never_divides_is_an_error():
    with pytest.raises(DividerError, match="does not divide down to 0.05 GHz"):
        dv.bisect(lambda f: False, GUESS)


def test_bisection_that_always_divides_is_an_error():
    with pytest.raises(DividerError, match="still divides at 50 GHz"):
        dv.bisect(lambda f: True, GUESS)


@pytest.mark.parametrize("guess", [0.01e9, 80e9, float("nan")])
def test_an_estimate_outside_the_limits_is_an_error(guess):
    with pytest.raises(DividerError, match="lies outside"):
        dv.bisect(lambda f: f <= 1e9, guess)


def test_estimates_come_from_each_dividers_liberty():
    mcml = dv.mcml_estimate("typ_1p20V_25C")
    kit = dv.kit_estimate("typ_1p20V_25C")
    assert 0.5e9 < mcml < 5e9 and 1e9 < kit < 8e9


def test_a_missing_liberty_fails_the_estimate(tmp_path):
    with pytest.raises(DividerError, match="cannot read"):
        dv.mcml_estimate("typ_1p20V_25C", tmp_path / "none.lib")


def old_search(passes):
    """The former search: fixed bounds 0.25 and 16 GHz, then 8 halvings on a log scale."""
    lo, hi = 0.25e9, 16e9
    assert passes(lo) and not passes(hi)
    for _ in range(8):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if passes(mid) else (lo, mid)
    return lo, hi


def test_the_bracket_gives_the_fixed_bounds_figure_within_their_step(tmp_path):
    # the kit divider at typ_1p20V_25C on its extracted netlists, both searches in full
    corner = ngspice.corner("typ_1p20V_25C")
    count = [0]

    def passes(f):
        count[0] += 1
        return dv.run_once("kit", corner, f, tmp_path / f"run{count[0]}")[0]

    with ThreadPoolExecutor(max_workers=2) as ex:
        old = ex.submit(old_search, passes)
        new = dv.search("kit", "typ_1p20V_25C", tmp_path / "new")
        old_lo, old_hi = old.result()
    assert abs(math.log(new["ghz"] * 1e9 / old_lo)) <= math.log(old_hi / old_lo) + 1e-3


# 3. netlists, decks and runs
def fake_netlists(folder, kind, skip=None, ports=None):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, p in dv.DIVIDERS[kind]["cells"].items():
        if cell != skip:
            (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports or p}\n.ends {cell}\n")
    return folder


@pytest.mark.parametrize("kind", ["mcml", "kit"])
def test_deck_sets_the_period_and_includes_the_netlists(tmp_path, kind):
    folder = fake_netlists(tmp_path, kind)
    text = dv.deck(kind, CORNER, 4e-10, folder)
    assert ".param period = 4e-10" in text.splitlines()
    assert dv.PERIOD_LINE not in text.splitlines()
    for cell in dv.DIVIDERS[kind]["cells"]:
        assert f".include {folder / cell}.spice" in text


def test_missing_netlist_fails(tmp_path):
    folder = fake_netlists(tmp_path, "mcml", skip="mcml_dlat_1")
    with pytest.raises(DividerError, match="no extracted netlist .*mcml_dlat_1.spice"):
        dv.deck("mcml", CORNER, 1e-9, folder)


def test_netlist_with_other_ports_fails(tmp_path):
    folder = fake_netlists(tmp_path, "kit", ports="D CLK Q VDD VSS")
    with pytest.raises(DividerError, match="the deck wires"):
        dv.deck("kit", CORNER, 1e-9, folder)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    folder = fake_netlists(tmp_path / "netlists", "kit")

    def garbled(text, work, name):
        Path(work).mkdir(parents=True, exist_ok=True)
        (Path(work) / dv.WAVES).write_text("0 0 0 0\n1e-12 0 0.5 nan-ish\n")
        return ""

    monkeypatch.setattr(dv.ngspice, "run", garbled)
    with pytest.raises(DividerError, match="not numbers"):
        dv.run_once("kit", CORNER, 1e9, tmp_path / "run", folder)


def test_ngspice_error_stops_the_search(tmp_path, monkeypatch):
    fake_netlists(tmp_path / "netlists", "kit")

    def failing(text, work, name):
        raise ngspice.SpiceError("ngspice reported on divider.sp: Error: no such model")

    monkeypatch.setattr(dv.ngspice, "run", failing)
    monkeypatch.setattr(dv.ngspice, "corner", lambda name: CORNER)
    with pytest.raises(DividerError, match="kit divider at typ_1p20V_25C: .*no such model"):
        dv.search("kit", "typ_1p20V_25C", tmp_path / "out", tmp_path / "netlists",
                  guess=2e9)


# 4. the built run
def test_built_run_picks_its_highest_passing_run():
    assert RUN.is_file(), f"no {RUN.relative_to(ROOT)} (make divider)"
    run = json.loads(RUN.read_text())
    assert run["bracket"] == {"below": dv.BELOW, "above": dv.ABOVE, "steps": dv.STEPS}
    for kind in dv.DIVIDERS:
        runs = run[kind]["runs"]
        assert len(runs) == dv.RUNS + run[kind]["moves"]
        assert run[kind]["ghz"] == pytest.approx(max(r["ghz"] for r in runs if r["divides"]),
                                                 abs=1e-3)
        assert run[kind]["fails_ghz"] == pytest.approx(
            min(r["ghz"] for r in runs if not r["divides"]), abs=1e-3)
        assert all(r["margin_mv"] >= 0 for r in runs if r["divides"])
        assert math.isfinite(run["seconds"])
