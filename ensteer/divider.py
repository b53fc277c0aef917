# -----------------------------------------------------------------------------
# divider.py: divide-by-two bench, MCML latches against the kit's flip-flop
# -----------------------------------------------------------------------------
"""The highest clock frequency at which each divide-by-two divides."""

import argparse
import datetime
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import bench, characterise, measure, ngspice
from ensteer.sheets import SheetError
from ensteer.sheets import liberty as lib

ROOT          = Path(__file__).resolve().parents[1]
BENCHES       = ROOT / "benches/divider"
EXTRACTED     = ROOT / "build/extracted"
SETTLE_CYCLES = 4
JUDGED_CYCLES = 16
# Bisection on a log scale from a bracket about each divider's own figure from its Liberty:
# the two ends, then STEPS halvings, each one ngspice transient. The Liberty's figure leaves
# out the levels that each half period must reach, so the bench divides below it and the
# bracket reaches further down than up. An end on the wrong side moves the bracket by its
# own width and counts a run more. The last bracket is 1.595 ** (1 / 2 ** 5), 1.5 %, wide.
BELOW         = 1.45
ABOVE         = 1.10
STEPS         = 5
RUNS          = STEPS + 2
LIMITS_HZ     = (0.05e9, 50e9)
RAIL_SHARE    = 0.10
KIT_FLOP      = "sg13g2_dfrbp_1"
KIT_BUFFER    = "sg13g2_buf_1"
CLOCK_SLEW_NS = 0.03
LOAD_PF       = 0.008
WAVES         = "divider.txt"
PERIOD_LINE   = ".param period = 1n"

# Each divider's deck, its netlists with the ports the deck wires, and the columns it writes
DIVIDERS = {
    "mcml": {
        "deck":     "mcml.sp",
        "cells":    {"mcml_dlat_1": "D D_N CLK CLK_N Q Q_N VBN VBP VDD VSS",
                     "mcml_buf_1":  "A A_N Y Y_N VBN VBP VDD VSS"},
        "includes": [ROOT / "benches/refbias.spice", ROOT / "benches/levels.spice"],
        "columns":  ["clk", "clk_n", "q", "q_n"],
    },
    "kit": {
        "deck":     "kit.sp",
        "cells":    {"sg13g2_dfrbp_1": "Q Q_N CLK D RESET_B VDD VSS",
                     "sg13g2_buf_1":   "X A VDD VSS"},
        "includes": [],
        "columns":  ["clk", "q", "q_n"],
    },
}


class DividerError(Exception):
    """A netlist, a deck or a run cannot be used."""


# The judge

def crossings(t, d):
    """Times at which d crosses 0 either way, by linear interpolation."""
    found = []
    for k in range(1, len(t)):
        a, b = d[k - 1], d[k]
        if (a < 0 <= b) or (a >= 0 > b):
            found.append(t[k - 1] + (0 - a) * (t[k] - t[k - 1]) / (b - a))
    return found


def judge(t, q, q_n, period, zero, one, settle=SETTLE_CYCLES, cycles=JUDGED_CYCLES):
    """(divides, reason, worst level margin in V) of one run.

    The output changes where Q - Q_N crosses 0. The first `settle` clock periods are start-up
    and are not judged. Let c0 be the first change at or after settle periods. The output
    divides when
      1. c0 comes within one clock period of the end of start-up,
      2. the changes after c0, up to c0 + (cycles + 1/2) periods, number exactly `cycles`, and
         the k-th lies within half a period of c0 + k periods (once, and only once, in each
         clock period, locked to the clock),
      3. in each of the `cycles` half periods of the output between two changes, the output
         that is high reaches `one` or above and the output that is low reaches `zero` or below.
    The margin is the smallest of those level margins, negative where a level was missed."""
    start = settle * period
    d = [a - b for a, b in zip(q, q_n)]
    if t[-1] < start + (cycles + 1.5) * period:
        raise DividerError(f"the run ends at {t[-1]:.4g} s, before the "
                           f"{settle} + {cycles} + 1.5 periods that are judged")
    found = [c for c in crossings(t, d) if c >= start]
    if not found or found[0] >= start + period:
        return False, "no change in the first judged clock period", None
    c0 = found[0]
    stop = c0 + (cycles + 0.5) * period
    changes = [c for c in found if c < stop]
    for k in range(1, cycles + 1):
        inside = [c for c in changes if abs(c - (c0 + k * period)) <= period / 2]
        if len(inside) != 1:
            return False, f"{len(inside)} changes in judged clock period {k}", None
    if len(changes) != cycles + 1:
        return False, f"{len(changes) - 1} changes in {cycles} judged clock periods", None
    worst = math.inf
    for k in range(cycles):
        a, b = changes[k], changes[k + 1]
        keep = [i for i, x in enumerate(t) if a <= x <= b]
        if not keep:
            raise DividerError(f"no time point between changes at {a:.4g} and {b:.4g} s")
        mid = keep[len(keep) // 2]
        high, low = (q, q_n) if d[mid] > 0 else (q_n, q)
        margins = (max(high[i] for i in keep) - one, zero - min(low[i] for i in keep))
        worst = min(worst, *margins)
        if min(margins) < 0:
            return False, f"levels missed by {-min(margins) * 1000:.1f} mV in half period {k}", \
                worst
    return True, "divides", worst


# The bisection

def bisect(passes, guess, below=BELOW, above=ABOVE, steps=STEPS, limits=LIMITS_HZ):
    """(highest passing frequency, lowest failing one, [(frequency, passed)], moves) in Hz,
    by halving on a log scale from the bracket guess / below .. guess x above: its lower end
    must pass and its upper end fail, else the bracket moves by its width (a move, one run
    more) until they do, then `steps` runs."""
    if not (limits[0] < guess < limits[1]):
        raise DividerError(f"the estimate {guess / 1e9:.4g} GHz lies outside "
                           f"{limits[0] / 1e9:g} to {limits[1] / 1e9:g} GHz")
    lo, hi = guess / below, guess * above
    width = hi / lo
    tried = []
    moves = 0

    def trial(f):
        ok = bool(passes(f))
        tried.append((f, ok))
        return ok

    while not trial(lo):
        lo, hi, moves = lo / width, lo, moves + 1
        if lo < limits[0]:
            raise DividerError(f"does not divide down to {limits[0] / 1e9:.4g} GHz")
    while trial(hi):
        lo, hi, moves = hi, hi * width, moves + 1
        if hi > limits[1]:
            raise DividerError(f"still divides at {limits[1] / 1e9:.4g} GHz")
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if trial(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi, tried, moves


# Each divider's own figure

def mcml_estimate(corner_name, liberty=None):
    """The MCML divider's rate from the latch's Liberty, f = 1 / (2 (tcq + tsu)), in Hz."""
    path = Path(liberty or ROOT / f"build/lib/ensteer_mcml_{corner_name}.lib")
    try:
        text = path.read_text()
    except OSError as e:
        raise DividerError(f"cannot read {path}: {e} (make lib)") from None
    try:
        return lib.divider_hand(text, str(path))["ghz"] * 1e9
    except SheetError as e:
        raise DividerError(str(e)) from None


def kit_estimate(corner_name):
    """The kit divider's rate from the kit's Liberty, f = 1 / (tcq + tsu), in Hz: the clock
    buffer's slew on the flip-flop's CLK, Q_N into D and the bench's load."""
    corners = ngspice.corners()
    try:
        path = lib.kit_liberty(corner_name, corners[corner_name], corners)
        text = path.read_text()
        c_d = lib.pin_capacitance(text, KIT_FLOP, "D", str(path))
        c_clk = lib.pin_capacitance(text, KIT_FLOP, "CLK", str(path))

        def mean_of(cell, pin, rel, kind, x1, x2):
            return lib.mean([lib.lib_value(text, cell, pin, rel, kind.format(e), x1, x2,
                                           str(path)) for e in ("rise", "fall")])

        clock = mean_of(KIT_BUFFER, "X", "A", "{}_transition", CLOCK_SLEW_NS, c_clk)
        tcq = mean_of(KIT_FLOP, "Q_N", "CLK", "cell_{}", clock, c_d + LOAD_PF)
        q_slew = mean_of(KIT_FLOP, "Q_N", "CLK", "{}_transition", clock, c_d + LOAD_PF)
        tsu = max(lib.constraint(text, KIT_FLOP, "D", "CLK", "setup", t, (q_slew, clock),
                                 str(path))
                  for t in ("rise_constraint", "fall_constraint"))
    except (SheetError, OSError, KeyError) as e:
        raise DividerError(f"kit estimate at {corner_name}: {e}") from None
    return 1.0 / ((tcq + tsu) * 1e-9)


ESTIMATES = {"mcml": mcml_estimate, "kit": kit_estimate}


# One run

def netlists(kind, folder=EXTRACTED):
    """The extracted netlists of a divider, each with the ports its deck wires."""
    found = []
    for cell, ports in DIVIDERS[kind]["cells"].items():
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise DividerError(f"no extracted netlist {path} (make extract)")
        try:
            got = characterise.subckt_ports(path, cell)
        except characterise.CharError as e:
            raise DividerError(str(e)) from None
        if got != ports.split():
            raise DividerError(f"{path}: ports {' '.join(got)}, the deck wires {ports}")
        found.append(path)
    return found


def deck(kind, corner, period, folder=EXTRACTED):
    """The divider's bench made runnable at one clock period."""
    path = BENCHES / DIVIDERS[kind]["deck"]
    includes = netlists(kind, folder) + DIVIDERS[kind]["includes"]
    edit = (PERIOD_LINE, f".param period = {period:.6g}")
    text = ngspice.bench_deck(path, corner, includes, edit)
    m = re.search(r"^\.param cycles = (\d+)\s*$", text, re.M)
    if not m or int(m.group(1)) < SETTLE_CYCLES + JUDGED_CYCLES + 2:
        raise DividerError(f"{path}: needs '.param cycles = N' with N of at least "
                           f"{SETTLE_CYCLES + JUDGED_CYCLES + 2}")
    if "mcml_refbias" in text:
        if "\n.control\n" not in text:
            raise DividerError(f"{path}: no .control section")
        try:
            settled = bench.fixture_ic(corner)
        except bench.BenchError as e:
            raise DividerError(str(e)) from None
        text = text.replace("\n.control\n", "\n" + settled + ".control\n", 1)
    return text


def levels(kind, vdd):
    """(highest 0, lowest 1) that each output must reach."""
    if kind == "mcml":
        return bench.levels(vdd)
    return RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd


def run_once(kind, corner, f, work, folder=EXTRACTED):
    """(divides, reason, margin in V) of one transient at clock frequency f."""
    period = 1.0 / f
    text = deck(kind, corner, period, folder)
    work = Path(work)
    ngspice.run(text, work, "divider.sp")
    try:
        w = measure.read_wrdata(work / WAVES, DIVIDERS[kind]["columns"])
    except measure.MeasureError as e:
        raise DividerError(str(e)) from None
    zero, one = levels(kind, corner["vdd"])
    return judge(w["t"], w["q"], w["q_n"], period, zero, one)


def search(kind, corner_name, out, folder=EXTRACTED, pool=None, guess=None):
    """One divider's bisection at one corner, as a dict for the JSON; its runs go to `pool`
    when one is given."""
    corner = ngspice.corner(corner_name)
    runs = []
    begin = time.time()

    def passes(f):
        work = Path(out) / corner_name / kind / f"run{len(runs)}_{f / 1e9:.4f}ghz"
        if pool:
            ok, reason, margin = pool.submit(run_once, kind, corner, f, work, folder).result()
        else:
            ok, reason, margin = run_once(kind, corner, f, work, folder)
        runs.append({"ghz": round(f / 1e9, 4), "divides": ok, "reason": reason,
                     "margin_mv": None if margin is None else round(margin * 1000, 1)})
        return ok

    try:
        guess = guess or ESTIMATES[kind](corner_name)
        lo, hi, _, moves = bisect(passes, guess)
    except (DividerError, ngspice.SpiceError) as e:
        raise DividerError(f"{kind} divider at {corner_name}: {e}") from None
    return {"ghz": round(lo / 1e9, 3), "fails_ghz": round(hi / 1e9, 3),
            "estimate_ghz": round(guess / 1e9, 3), "moves": moves, "runs": runs,
            "begin": begin, "end": time.time()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="run at this corner (default: all)")
    ap.add_argument("--out", default="build/divider")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    try:
        names = a.corner or list(ngspice.corners())
        for c in names:
            ngspice.corner(c)
        print(f"== divider: {RUNS} runs a search (the bracket from the estimate / {BELOW:g} "
              f"to x {ABOVE:g}, then {STEPS} halvings; a run more for each move), "
              f"{SETTLE_CYCLES} clock periods of start-up, {JUDGED_CYCLES} judged")
        date = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
        jobs = [(kind, c) for c in names for kind in DIVIDERS]
        # Every search leads its own chain of runs on one shared pool, so that no worker
        # waits while another search has a run to make.
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool, \
                ThreadPoolExecutor(max_workers=len(jobs)) as lead:
            started = [lead.submit(search, kind, c, a.out, EXTRACTED, pool) for kind, c in jobs]
            found = [f.result() for f in started]
    except (DividerError, ngspice.SpiceError) as e:
        print(f"divider: {e}", file=sys.stderr)
        return 1
    results = dict(zip(jobs, found))
    Path(a.out).mkdir(parents=True, exist_ok=True)
    for c in names:
        each = {kind: results[(kind, c)] for kind in DIVIDERS}
        # wall time of the corner, from its first run's start to its last run's end
        seconds = (max(r.pop("end") for r in each.values())
                   - min(r.pop("begin") for r in each.values()))
        record = {"corner": c, "date": date, "seconds": round(seconds, 1),
                  "bracket": {"below": BELOW, "above": ABOVE, "steps": STEPS},
                  "settle_cycles": SETTLE_CYCLES, "judged_cycles": JUDGED_CYCLES, **each}
        path = Path(a.out) / f"{c}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"== {c} ({record['seconds']:.0f} s, {path})")
        for kind, r in each.items():
            print(f"divider_{kind}_ghz = {r['ghz']}")
            print(f"divider_{kind}_runs = {len(r['runs'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
