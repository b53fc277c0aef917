# -----------------------------------------------------------------------------
# bench.py: helpers that every bench and datasheet shares
# -----------------------------------------------------------------------------

import math
import re
import threading
from pathlib import Path

from ensteer import measure, ngspice

ROOT    = Path(__file__).resolve().parents[1]
OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"
# Before an event the output is read this long ahead of it, as its level before the edge
LEVEL_AHEAD_NS = 0.05
# An output that follows an edge moves by at least this, under half the least MCML swing that
# the specification allows (0.347 V)
MIN_MOVE_V = 0.15
PRBS_BITS  = 127


class BenchError(Exception):
    """A netlist, a run or a figure cannot be used."""


# Input levels

def levels(vdd, path=ROOT / "benches/levels.spice"):
    """(0 level, 1 level) of the weakest levels, numeric at this vdd."""
    got = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.param\s+(hi0|lo1)\s*=\s*\{\s*vdd\s*-\s*([0-9.]+)\s*\}\s*$", ln)
        if m:
            got[m.group(1)] = vdd - float(m.group(2))
    if set(got) != {"hi0", "lo1"}:
        raise BenchError(f"{path}: cannot read hi0 and lo1 as 'vdd - x'")
    return got["hi0"], got["lo1"]


# The fixture's settled state. The fixture's two bounded amplifiers send ngspice's operating
# point into gmin stepping in every deck that holds it, so each transient starts from the
# fixture's own solution, solved once a corner, as .ic lines on its nodes.
FIXTURE_RUNS = ROOT / "build/fixture_state"
_FIXTURE = {}
_FIXTURE_LOCK = threading.Lock()


def fixture_ic(corner, vbn="vbn", vbp="vbp"):
    """`.ic` lines of the reference-bias fixture `xbias` settled at a corner, its outputs on
    the nodes `vbn` and `vbp`."""
    key = "_".join(str(corner[k]) for k in ("process", "vdd", "temp", "res", "cap"))
    with _FIXTURE_LOCK:
        if key not in _FIXTURE:
            deck = ("* fixture alone\n" + ngspice.header(corner)
                    + f".include {(ROOT / 'benches/refbias.spice').resolve()}\n"
                    + "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
                    + ".option klu abstol=1e-9 vntol=1e-5 itl1=1000\n"
                    + ".control\nop\nwrnodev fixture.ic\n.endc\n.end\n")
            try:
                ngspice.run(deck, FIXTURE_RUNS / key, "fixture.sp")
                nodes = ngspice.read_nodes(FIXTURE_RUNS / key / "fixture.ic")
            except ngspice.SpiceError as e:
                raise BenchError(f"the fixture's settled state: {e}") from None
            got = {n: v for n, v in nodes.items() if n.startswith("xbias.") or n in ("vbn", "vbp")}
            if not {"vbn", "vbp"} <= set(got):
                raise BenchError("the fixture's settled state lacks vbn or vbp")
            _FIXTURE[key] = got
    state = {({"vbn": vbn, "vbp": vbp}.get(n, n)): v for n, v in _FIXTURE[key].items()}
    return ngspice.ic_lines(state)


# Netlists and runs

def subckt_ports(netlist, name):
    """The ports of one .subckt of a netlist file."""
    try:
        return ngspice.subckt(Path(netlist).read_text(), name)[0]
    except ngspice.SpiceError as e:
        raise BenchError(f"{netlist}: {e}") from None


def netlist_ports(name, folder, want):
    """(netlist path, ports) of a cell's extracted netlist, which must carry the pins `want`."""
    netlist = Path(folder) / f"{name}.spice"
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist {netlist} (make extract)")
    ports = subckt_ports(netlist, name)
    missing = sorted(set(want) - set(ports))
    if missing:
        raise BenchError(f"{netlist}: {name} has no pin {', '.join(missing)}")
    return netlist, ports


def simulate(deck, work, name, names):
    """Run one deck in `work` and read the file it writes, `name`.txt, as columns `names`."""
    ngspice.run(deck, work, f"{name}.sp")
    try:
        return measure.read_wrdata(Path(work) / f"{name}.txt", names)
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None


# Stimuli

def prbs7(n=PRBS_BITS, seed=0x7F):
    """x^7 + x^6 + 1, from a fixed seed."""
    state, bits = seed, []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl(bits, period, ramp, lo, hi, t0):
    """PWL points of a bit stream: each change ramps over `ramp`, centred on its bit edge."""
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            te = t0 + k * period
            a, b = (hi, lo) if bits[k - 1] else (lo, hi)
            pts += [(te - ramp / 2, a), (te + ramp / 2, b)]
    return pts


def pwl_text(pts):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def edges(start, moves, ramp_s):
    """PWL points of a pin at `start` (0 or 1) that moves to each new level at each time in
    `moves` [(time of the ramp's middle in s, level)], each ramp ramp_s long."""
    pts = [(0.0, start)]
    level = start
    for t, new in moves:
        if new == level:
            raise BenchError(f"a move at {t:.4g} s to {new} does not change the level")
        pts += [(t - ramp_s / 2, level), (t + ramp_s / 2, new)]
        level = new
    return pts


# Reading waveforms

def level_at(t, y, at):
    """y at time `at`, straight between samples; a run that ends before it fails."""
    for k in range(1, len(t)):
        if t[k] >= at:
            return y[k - 1] + (y[k] - y[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1])
    raise BenchError(f"the run ends before {at:.4g} s")


def edge_delay(t, vin, vout, in_levels, at_s, next_s, in_pct, out_pct):
    """(delay in s, output rises) of the input edge whose ramp is centred at at_s; the
    output's levels are read just before this edge and just before the next event."""
    n = 1e-9
    before = level_at(t, vout, at_s - LEVEL_AHEAD_NS * n)
    after = level_at(t, vout, next_s - LEVEL_AHEAD_NS * n)
    a_before = level_at(t, vin, at_s - LEVEL_AHEAD_NS * n)
    a_after = level_at(t, vin, next_s - LEVEL_AHEAD_NS * n)
    if abs(after - before) < MIN_MOVE_V:
        raise BenchError(f"the output does not follow the edge at {at_s:.4g} s "
                         f"({before:.3f} V before, {after:.3f} V after)")
    in_up, out_up = a_after > a_before, after > before
    start = at_s - LEVEL_AHEAD_NS * n
    t_in = measure.crossing(t, vin, measure.share(*in_levels, in_pct), in_up, start)
    t_out = measure.crossing(t, vout, measure.share(*sorted((before, after)), out_pct), out_up,
                             start)
    return t_out - t_in, out_up


# Rate search

# A search with an estimate starts from one eighth of the log range, three halvings deep
START_DEPTH = 3


def rate_search(name, toggles, work, steps, bounds, estimate=None):
    """(highest passing, lowest failing frequency) by geometric bisection of `bounds` in
    `steps` halvings; toggles(folder, f) judges one run. Without an estimate the two bounds
    run first, and the lower must pass and the upper fail. With one, the search starts from
    the interval of the same halvings, START_DEPTH deep, that holds the estimate, runs its two
    ends and moves by its width until they pass and fail, then halves the rest: the same
    grid, and the same answer wherever a run passes below the limit and fails above it."""
    lo, hi = bounds
    if estimate is None:
        return bisect_rate(name, toggles, work, steps, lo, hi, 0)
    span = math.log(hi / lo)
    width = 2 ** -START_DEPTH
    k = min(max(int(math.log(estimate / lo) / span / width), 0), 2 ** START_DEPTH - 1)
    runs = [0]

    def judge(u):
        runs[0] += 1
        return toggles(Path(work) / f"r{runs[0]}", lo * math.exp(span * u))

    a, b = k * width, (k + 1) * width
    ok_a, ok_b = judge(a), judge(b)
    while not ok_a or ok_b:
        a, b = (b, b + width) if ok_b else (a - width, a)
        if a < 0:
            raise BenchError(f"{name} does not toggle even at {lo:.3g} Hz")
        if b > 1:
            raise BenchError(f"{name} still toggles at {hi:.3g} Hz: raise the bound")
        ok_a, ok_b = (True, judge(b)) if ok_b else (judge(a), False)
    return bisect_rate(name, toggles, work, steps - START_DEPTH, lo * math.exp(span * a),
                       lo * math.exp(span * b), runs[0])


def bisect_rate(name, toggles, work, steps, lo, hi, done):
    """Geometric bisection between lo and hi; with `done` 0 the two bounds run first."""
    if not done:
        if not toggles(Path(work) / "lo", lo):
            raise BenchError(f"{name} does not toggle even at {lo:.3g} Hz")
        if toggles(Path(work) / "hi", hi):
            raise BenchError(f"{name} still toggles at {hi:.3g} Hz: raise the bound")
    for k in range(steps):
        mid = math.sqrt(lo * hi)
        if toggles(Path(work) / f"b{k}", mid):
            lo = mid
        else:
            hi = mid
    return lo, hi
