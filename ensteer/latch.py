# -----------------------------------------------------------------------------
# latch.py: the MCML D-latch characterised on its extracted netlist
# -----------------------------------------------------------------------------
"""Characterises the MCML D-latch on its extracted netlist.

D to Q while transparent, CLK to Q as it opens, and setup and hold of D against the closing
edge of CLK."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import characterise as ch
from ensteer import bench, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = "mcml_dlat_1"
DATA = ("D", "D_N")
CLOCK = ("CLK", "CLK_N")
OUTS = {"Q": 1, "Q_N": -1}
BIAS = ("VBN", "VBP")
# The D pair's arcs as the characteriser takes a combinational pair's, CLK at 1
DESC = {"pairs": [DATA, CLOCK], "side_states": {"D": {"CLK": 1}}, "outputs": OUTS, "bias": BIAS}

# Constraints: a 3 x 3 grid of D and CLK slews, each search a bisection of 6 steps after its
# two bracket runs down to a last interval of 2.5 ps, every search of a step in one deck
CONSTRAINT_SLEWS_NS = [0.03, 0.1, 0.3]
CONSTRAINT_LOAD_PF = ch.LOADS_PF[0]   # the lightest load: the latch at its fastest
DECKS = 6               # constraint decks a bisection step, three searches each
BISECT_STEPS    = 6
STEP_PS         = 2.5
HOLD_BRACKET_PS = (-120.0, 40.0)
# Each setup search's bracket is computed from the latch's own figures (setup_top). A bracket
# that misses its boundary moves by its width, one run more, inside these limits: the upper
# one keeps the slowest D ramp after the run's start.
SETUP_LIMITS_PS = (-40.0, 340.0)
EDGE_S = 0.6e-9         # the closing edge's 50 % point
AFTER_S = 0.7e-9        # run time after the closing edge
SETTLED_SHARE = 0.8     # |Q - Q_N| over the swing that counts as a settled output
# A setup passes only where D to Q is at most this share longer than with CLK held open, so
# that the D to Q arc still holds there. A run that only just captures resolves late.
PUSHOUT_SHARE = 0.1
# A held output may move by half its swing in signoff's hold check; the characteriser allows
# 40 %, so that its bisection's 2.5 ps step and the two decks' differences stay inside it.
HOLD_MOVE_SHARE = 0.4


class LatchError(Exception):
    """A run failed, a search found no boundary, or a figure could not be measured."""


def _states():
    """(name, D level, CLK level, stored Q or None) of the static runs: transparent at either
    D, and holding either Q with D at the other level."""
    return [("t1", 1, 1, None), ("t0", 0, 1, None), ("h1", 0, 0, 1), ("h0", 1, 0, 0)]


def _sources(tag, d, clk, lo, hi):
    out = ""
    for pin, v in (("d", d), ("d_n", 1 - d), ("clk", clk), ("clk_n", 1 - clk)):
        out += f"v{pin}_{tag} {pin}_{tag} 0 {hi if v else lo}\n"
    return out


def _instance(ports, tag, vdd_node="vdd"):
    nodes = []
    for p in ports:
        if p == "VDD":
            nodes.append(vdd_node)
        elif p == "VSS":
            nodes.append("0")
        elif p in BIAS:
            nodes.append(f"{p.lower()}_b" if tag == "b" else p.lower())
        else:
            nodes.append(f"{p.lower()}_{tag}")
    return f"x{tag} {' '.join(nodes)} {CELL}\n"


# The held states start from .ic on Q and Q_N, as an operating point in hold with the stored
# value imposed, since ngspice's operating point alone settles a latch in hold on the state
# that D drives whatever .nodeset says.
STATIC_STOP_S = 1e-9


def _ic(tag, q, vdd):
    """The held state of one copy: Q at VDD for a 1, VDD - 0.45 V for a 0."""
    qv, qnv = (vdd, vdd - 0.45) if q else (vdd - 0.45, vdd)
    return f".ic v(q_{tag})={qv:.4g} v(q_n_{tag})={qnv:.4g}\n"


def static_deck(ports, corner, netlist):
    """One copy a state on its own supply, the held states from .ic, read at the end of a
    short run."""
    vdd = corner["vdd"]
    lo, hi = bench.levels(vdd)
    d = f"* static {CELL}\n" + ch._header(corner, netlist)
    d += "evddb vddb 0 vdd_r 0 1\nvdd_r vdd_r 0 {vdd}\nxbias vddb 0 vbn vbp mcml_refbias\n"
    for tag, dv, cv, q in _states():
        d += f"vvdd_{tag} vdd_{tag} 0 {{vdd}}\n" + _sources(tag, dv, cv, lo, hi)
        d += _instance(ports, tag, f"vdd_{tag}")
        if q is not None:
            d += _ic(tag, q, vdd)

    # Bias pins through 0 V sources that carry an AC volt in turn: C = Im(I / V) / omega
    for pin in BIAS:
        d += f"vac_{pin.lower()} {pin.lower()}_b {pin.lower()} dc 0 ac 0\n"
    d += "vvdd_b vdd_b 0 {vdd}\n" + _sources("b", 1, 1, lo, hi) + _instance(ports, "b", "vdd_b")
    d += ".option klu abstol=1e-9 vntol=1e-5 itl1=1000\n.control\n"
    d += f"tran 5p {STATIC_STOP_S:.6g}\nwrnodev {ch.STATE_FILE}\n"
    for tag, *_ in _states():
        for o in OUTS:
            d += f'let x = v({o.lower()}_{tag})[length(time) - 1]\necho "v_{o}_{tag} = $&x"\n'
        d += (f'let x = -{vdd} * i(vvdd_{tag})[length(time) - 1]\n'
              f'echo "p_{tag} = $&x"\n')
    for pin in BIAS:
        for other in BIAS:
            d += f"alter vac_{other.lower()} ac = {1 if other == pin else 0}\n"
        d += (f"ac lin 1 100meg 100meg\nlet cr = abs(imag(i(vac_{pin.lower()}) / "
              f"v({pin.lower()}_b)) / (2 * pi * 100e6))\necho \"c_{pin} = $&cr\"\n")
    d += ".endc\n.end\n"
    return d


def clock_deck(ports, corner, netlist, tag, states):
    """CLK rising (CLK_N falling) at every slew into every load on two copies: one holding Q
    at 0 with D at 1 (d1), one holding Q at 1 with D at 0 (d0), each from its settled state
    in `states` (d1, d0). Returns the deck and [(slew index, load, D level, file, times)]."""
    vdd = corner["vdd"]
    lo, hi = bench.levels(vdd)
    d = f"* clock {CELL}\n" + ch._header(corner, netlist)
    d += "evddb vddb 0 vdd_r 0 1\nvdd_r vdd_r 0 {vdd}\nxbias vddb 0 vbn vbp mcml_refbias\n"
    for data in (1, 0):
        c = f"d{data}"
        d += f"vvdd_{c} vdd_{c} 0 {{vdd}}\n"
        d += f"vd_{c} d_{c} 0 {hi if data else lo}\nvd_n_{c} d_n_{c} 0 {lo if data else hi}\n"
        d += f"vclk_{c} clk_{c} 0 {lo}\nvclk_n_{c} clk_n_{c} 0 {hi}\n"
        d += _instance(ports, c, f"vdd_{c}")
        for o in OUTS:
            d += f"cload_{o.lower()}_{c} {o.lower()}_{c} 0 1f\n"
    d += ngspice.ic_lines({**states["d1"], **states["d0"]})
    d += ch.TRAN_OPTIONS + "\n.control\nset wr_singlescale\n"
    files = []
    for k, slew_ns in enumerate(ch.SLEWS_NS):
        dur = slew_ns * 1e-9 / ch.RAMP_SHARE
        t0 = ch.LEAD_S + dur / 2
        tstep = 10e-12 + dur / 100
        tstop = t0 + dur + ch.SETTLE_S
        times = dict(start=t0, dur=dur)
        for data in (1, 0):
            c = f"d{data}"
            d += f"alter @vclk_{c}[pwl] = {ch.ramp(t0, dur, lo, hi)}\n"
            d += f"alter @vclk_n_{c}[pwl] = {ch.ramp(t0, dur, hi, lo)}\n"
        for cap in ch.LOADS_PF:
            for data in (1, 0):
                for o in OUTS:
                    d += f"alter cload_{o.lower()}_d{data} = {cap * 1e-12:.6g}\n"
            d += f"tran {tstep:.6g} {tstop:.6g} 0 {10 * tstep:.6g}\n"
            for data in (1, 0):
                c = f"d{data}"
                f = f"{tag}_s{k}_{cap}_{c}.txt"
                files.append((k, cap, data, f, times))
                d += (f"wrdata {f} v(clk_{c}) v(clk_n_{c}) v(q_{c}) v(q_n_{c}) i(vclk_{c}) "
                      f"i(vclk_n_{c}) i(vvdd_{c})\n")
            d += "destroy all\n"
    d += ".endc\n.end\n"
    return d, files


def searches(kind):
    """Every constraint search of a kind: (D edge, D slew, CLK slew)."""
    return [(edge, sd, sc) for edge in ("rise", "fall") for sd in CONSTRAINT_SLEWS_NS
            for sc in CONSTRAINT_SLEWS_NS]


def constraint_deck(ports, corner, netlist, kind, offsets_ps, picked=None, nodes=None,
                    held=False):
    """One copy of the latch a search (those `picked`, or all), each with D moved at its
    offset from the closing edge: before it by the setup, after it by the hold. With the
    static run's `nodes`, each copy starts from its settled transparent state. With `held`,
    CLK stays at 1 and never closes."""
    vdd = corner["vdd"]
    lo, hi = bench.levels(vdd)
    d = f"* {kind} {CELL}\n" + ch._header(corner, netlist)
    d += "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
    start = {}
    vec = []
    for k, ((edge, sd, sc), off) in enumerate(zip(searches(kind), offsets_ps)):
        if picked is not None and k not in picked:
            continue
        tag = f"k{k}"
        cdur = sc * 1e-9 / ch.RAMP_SHARE
        ddur = sd * 1e-9 / ch.RAMP_SHARE
        t_d = EDGE_S - off * 1e-12 if kind == "setup" else EDGE_S + off * 1e-12
        a0, a1 = (lo, hi) if edge == "rise" else (hi, lo)
        c1 = hi if held else lo
        for src, node, shape in (("vclk", "clk", ch.ramp(EDGE_S - cdur / 2, cdur, hi, c1)),
                                 ("vclk_n", "clk_n", ch.ramp(EDGE_S - cdur / 2, cdur, lo,
                                                             hi + lo - c1)),
                                 ("vd", "d", ch.ramp(t_d - ddur / 2, ddur, a0, a1)),
                                 ("vd_n", "d_n", ch.ramp(t_d - ddur / 2, ddur, a1, a0))):
            d += f"{src}_{tag} {node}_{tag} 0 pwl({shape.strip('[] ')})\n"
        d += _instance(ports, tag)
        for o in OUTS:
            d += f"c{o.lower()}_{tag} {o.lower()}_{tag} 0 {CONSTRAINT_LOAD_PF * 1e-12:.6g}\n"
        vec += [f"v(q_{tag})", f"v(q_n_{tag})"]
        if nodes is not None:
            s = "t0" if edge == "rise" else "t1"
            start.update(ngspice.copy_state(nodes, (f"x{s}", f"_{s}"), (f"x{tag}", f"_{tag}")))
    d += ngspice.ic_lines(start)
    d += ch.TRAN_OPTIONS + "\n.control\nset wr_singlescale\n"
    d += f"tran 10p {EDGE_S + AFTER_S:.6g}\nwrdata constraints.txt {' '.join(vec)}\n.endc\n.end\n"
    return d


def pushout(t, waves, edge, reference):
    """The greatest D to Q over its reference among the outputs of `reference`, (D's 50 %
    time, the start of D's ramp, {output: (threshold in V, D to Q with CLK held open in s)});
    each output's D to Q runs to its last crossing of the threshold in its own direction
    after the ramp starts."""
    t_d, start, outputs = reference
    worst = -math.inf
    for o, (threshold, held) in outputs.items():
        rising = (edge == "rise") == (OUTS[o] > 0)
        try:
            t_o = measure.last_crossing(t, waves[o], threshold, rising, start)
        except measure.MeasureError as e:
            raise LatchError(f"D to {o}: {e}") from None
        worst = max(worst, (t_o - t_d) / held)
    return worst


def judge(t, q, qn, kind, edge, swing, reference=None):
    """A search's run passes when the latch holds what it should at the end, settled. For
    setup, D to Q must also be at most PUSHOUT_SHARE longer than its `reference` (see
    pushout), which setup needs. For hold, neither output may move from its held level by
    HOLD_MOVE_SHARE of the swing or more after the closing edge."""
    if kind == "setup" and reference is None:
        raise LatchError("a setup run is judged against D to Q with CLK held open, and none "
                         "was given")
    new_q = 1 if edge == "rise" else 0
    want = new_q if kind == "setup" else 1 - new_q
    diff = [(a - b) * (1 if want else -1) for a, b in zip(q, qn)]
    if diff[-1] < SETTLED_SHARE * swing:
        return False
    if kind == "setup":
        return pushout(t, {"Q": q, "Q_N": qn}, edge, reference) <= 1 + PUSHOUT_SHARE
    if kind == "hold":
        k0 = next((k for k, x in enumerate(t) if x >= EDGE_S), None)
        if k0 is None:
            return False
        for v in (q, qn):
            if max(abs(x - v[-1]) for x in v[k0:]) >= HOLD_MOVE_SHARE * swing:
                return False
    return True


def bisect(run, bracket, n, steps=BISECT_STEPS):
    """[(failing, passing offset)] of n searches after the two runs of one fixed bracket and
    `steps` halvings; run(offsets) gives a pass flag per search."""
    lo, hi = [bracket[0]] * n, [bracket[1]] * n
    ok_hi, ok_lo = run(hi), run(lo)
    bad = [k for k in range(n) if not ok_hi[k] or ok_lo[k]]
    if bad:
        raise LatchError(f"the bracket {bracket} ps does not hold {len(bad)} of {n} "
                         f"boundaries (the first is search {bad[0]})")
    return halve(run, list(zip(lo, hi)), steps)


def halve(run, intervals, steps=BISECT_STEPS):
    """The (failing, passing) intervals after `steps` halvings of each."""
    lo, hi = [a for a, _ in intervals], [b for _, b in intervals]
    for _ in range(steps):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        ok = run(mid)
        lo = [m if not o else a for a, m, o in zip(lo, mid, ok)]
        hi = [m if o else b for b, m, o in zip(hi, mid, ok)]
    return list(zip(lo, hi))


def walk(run, start, step, limits):
    """[(failing, passing offset)] of searches that start from the intervals (p - step, p)
    about the figures `start` and move by `step` until each interval's lower end fails and
    its upper end passes, inside `limits`; run(offsets) gives a pass flag per search."""
    n = len(start)
    lo, hi = [p - step for p in start], list(start)
    ok_lo, ok_hi = run(lo), run(hi)
    while True:
        up = [k for k in range(n) if not ok_hi[k]]
        down = [k for k in range(n) if ok_lo[k] and ok_hi[k]]
        if not up and not down:
            return list(zip(lo, hi))
        for k in up:
            lo[k], hi[k] = hi[k], hi[k] + step
        for k in down:
            lo[k], hi[k] = lo[k] - step, lo[k]
        outside = [k for k in up + down if lo[k] < limits[0] or hi[k] > limits[1]]
        if outside:
            raise LatchError(f"search {outside[0]} leaves the limits {limits} ps")
        offsets = [lo[k] if k in down else hi[k] for k in range(n)]
        ok = run(offsets)
        for k in up:
            ok_lo[k], ok_hi[k] = False, ok[k]
        for k in down:
            ok_lo[k], ok_hi[k] = ok[k], True


def setup_top(held, clock_slew_ns):
    """The top of a setup search's bracket in ps, on the STEP_PS grid: the later output's D to
    Q with CLK held open, plus 0.6 of the closing ramp's first half, plus 20 ps. This held
    every search's boundary at the three corners in the characterisation runs of 2026-12-21,
    and one that misses moves."""
    half_ramp_ps = clock_slew_ns * 1e3 / ch.RAMP_SHARE / 2
    top = max(held.values()) * 1e12 + 0.6 * half_ramp_ps + 20.0
    return math.ceil(top / STEP_PS) * STEP_PS


def held_delays(ports, corner, netlist, work, nodes, thresholds, ex):
    """{(D edge, D slew): {output: D to Q in s}} with CLK held open, D moving at EDGE_S, each
    output timed to its last crossing of thresholds[(D edge, output)]. Each copy runs in a
    deck of its own, as the D arcs do, since copies that switch together on one fixture slow
    each other (by 0.37 ps at slow_rbcs_1p08V_125C in a probe of 2026-12-21)."""
    kinds = searches("setup")
    picked = [k for k, (_, _, sc) in enumerate(kinds) if sc == CONSTRAINT_SLEWS_NS[0]]

    def one(k):
        edge, sd, _ = kinds[k]
        folder = Path(work) / f"held_{k}"
        ngspice.run(constraint_deck(ports, corner, netlist, "setup", [0.0] * len(kinds), [k],
                                    nodes, held=True), folder, "held.sp")
        w = measure.read_wrdata(folder / "constraints.txt", [f"q{k}", f"qn{k}"])
        got = {}
        for o, col in (("Q", f"q{k}"), ("Q_N", f"qn{k}")):
            rising = (edge == "rise") == (OUTS[o] > 0)
            start = EDGE_S - sd * 1e-9 / ch.RAMP_SHARE / 2
            got[o] = measure.last_crossing(w["t"], w[col], thresholds[(edge, o)], rising,
                                           start) - EDGE_S
        return (edge, sd), got

    return dict(f.result() for f in [ex.submit(one, k) for k in picked])


def output_thresholds(levels):
    """{(D edge, output): OUTPUT_THRESHOLD_PCT of the output's transparent levels}."""
    return {(edge, o): measure.share(*sorted((levels["t0"][o], levels["t1"][o])),
                                     ch.OUTPUT_THRESHOLD_PCT)
            for edge in ("rise", "fall") for o in OUTS}


def constraints(ports, corner, netlist, work, levels, jobs=1, nodes=None, pool=None):
    """({kind: {D edge: 3 x 3 rows, D slew by CLK slew, in ns}}, steps run). Each entry
    is the passing end of its search's last interval. A step's searches are shared out over
    DECKS decks that run side by side, and the setup and hold searches run at once. Setup
    runs are judged against one run of D to Q with CLK held open, from the transparent
    `levels` of the static run."""
    lo, hi = bench.levels(corner["vdd"])
    thresholds = output_thresholds(levels)

    def one_kind(kind, bracket, ex):
        kinds = searches(kind)
        count = [0]
        held = {}
        if kind == "setup":
            count[0] += 1
            held = held_delays(ports, corner, netlist, work, nodes, thresholds, ex)

        def reference(k, offset):
            edge, sd, _ = kinds[k]
            if kind != "setup":
                return None
            t_d = EDGE_S - offset * 1e-12
            return (t_d, t_d - sd * 1e-9 / ch.RAMP_SHARE / 2,
                    {o: (thresholds[(edge, o)], held[(edge, sd)][o]) for o in OUTS})

        # A fixed share of the searches a deck, whatever the worker count: ngspice's time
        # steps follow every copy in a deck, so a share that followed the workers moved a
        # boundary by one bisection step between a 2-core and a 4-core build.
        parts = [list(range(len(kinds)))[j::DECKS] for j in range(DECKS)]

        def part(step, j, offsets):
            folder = Path(work) / f"{kind}_{step}_{j}"
            ngspice.run(constraint_deck(ports, corner, netlist, kind, offsets, parts[j], nodes),
                        folder, f"{kind}.sp")
            names = [f"{o}{k}" for k in parts[j] for o in ("q", "qn")]
            w = measure.read_wrdata(folder / "constraints.txt", names)
            return {k: judge(w["t"], w[f"q{k}"], w[f"qn{k}"], kind, kinds[k][0], hi - lo,
                             reference(k, offsets[k]))
                    for k in parts[j]}

        def run(offsets):
            count[0] += 1
            got = {}
            for f in [ex.submit(part, count[0], j, offsets) for j in range(len(parts))]:
                got.update(f.result())
            return [got[k] for k in range(len(kinds))]

        if kind == "setup":
            tops = [setup_top(held[(edge, sd)], sc) for edge, sd, sc in kinds]
            width = STEP_PS * 2 ** BISECT_STEPS
            found = halve(run, walk(run, tops, width, SETUP_LIMITS_PS))
        else:
            found = bisect(run, bracket, len(kinds))
        table = {edge: [[found[kinds.index((edge, sd, sc))][1] / 1000
                         for sc in CONSTRAINT_SLEWS_NS] for sd in CONSTRAINT_SLEWS_NS]
                 for edge in ("rise", "fall")}
        return table, count[0]

    with ch._pool(pool, jobs) as ex, ThreadPoolExecutor(max_workers=2) as lead:
        started = {kind: lead.submit(one_kind, kind, bracket, ex)
                   for kind, bracket in (("setup", SETUP_LIMITS_PS), ("hold", HOLD_BRACKET_PS))}
        done = {kind: f.result() for kind, f in started.items()}
    return {kind: got[0] for kind, got in done.items()}, sum(got[1] for got in done.values())


def _edge_energy(t, ivdd, vdd, p_before, p_after, t_mid, t_from):
    """Supply energy from t_from to the run's end beyond the static power of the states
    before and after t_mid."""
    e = measure.integrate(t, [-vdd * i for i in ivdd], t_from, t[-1])
    return e - p_before * (t_mid - t_from) - p_after * (t[-1] - t_mid)


def characterise(corner_name, outdir, jobs=1, netlist=None, pool=None):
    """Characterises the latch at one corner into OUTDIR/CORNER/mcml_dlat_1.json."""
    corner = ngspice.corner(corner_name)
    netlist = Path(netlist or ROOT / f"build/extracted/{CELL}.spice")
    if not netlist.is_file():
        raise LatchError(f"no extracted netlist {netlist} (make extract)")
    ports = ch.subckt_ports(netlist, CELL)
    work = Path(outdir) / corner_name / CELL
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    in_lo, in_hi = bench.levels(vdd)

    # Static run: levels and power of every state
    with ch._pool(pool, jobs) as ex:
        out = ex.submit(ngspice.run, static_deck(ports, corner, netlist), work / "static",
                        "static.sp").result()
    keys = [f"v_{o}_{s}" for o in OUTS for s, *_ in _states()] + [f"p_{s}" for s, *_ in _states()]
    keys += [f"c_{b}" for b in BIAS]
    fig = {k: v[-1] for k, v in ngspice.figures(out, keys).items()}
    levels = {s: {o: fig[f"v_{o}_{s}"] for o in OUTS} for s, *_ in _states()}
    power = {s: fig[f"p_{s}"] for s, *_ in _states()}
    for s, dv, cv, q in _states():
        want = dv if q is None else q
        if not (levels[s]["Q"] > levels[s]["Q_N"]) == bool(want):
            raise LatchError(f"{corner_name}: state {s} gives Q {levels[s]['Q']:.3f} V and "
                             f"Q_N {levels[s]['Q_N']:.3f} V, not Q = {want}")
    out_lo = {o: max(lv[o] for lv in levels.values() if lv[o] < lv[[x for x in OUTS if x != o][0]])
              for o in OUTS}
    out_hi = {o: min(lv[o] for lv in levels.values() if lv[o] > lv[[x for x in OUTS if x != o][0]])
              for o in OUTS}
    nodes = ngspice.read_nodes(work / "static" / ch.STATE_FILE)

    # Timing runs: the D pair while transparent, CLK opening the latch, each from the static
    # run's state before its edge; the constraint searches run beside them
    def one(kind):
        if kind == "clk":
            held = {f"d{v}": ngspice.copy_state(nodes, (f"x{s}", f"_{s}"), (f"xd{v}", f"_d{v}"),
                                                f"vdd_d{v}") for v, s in ((1, "h0"), (0, "h1"))}
            deck, files = clock_deck(ports, corner, netlist, kind, held)
        else:
            edge = kind.split("_")[1]
            s = "t0" if edge == "rise" else "t1"
            state = ngspice.copy_state(nodes, (f"x{s}", f"_{s}"), ("xdut", ""))
            deck, files = ch.edge_deck(CELL, ports, DESC, corner, netlist, DATA, edge, kind,
                                       state)
        ngspice.run(deck, work / kind, "timing.sp", runs=len(files))
        return kind, files

    jobs_list = ["d_rise", "d_fall", "clk"]
    print(f"characterise {CELL} {corner_name}: 1 static run, {len(jobs_list)} timing runs of "
          f"{len(ch.SLEWS_NS) * len(ch.LOADS_PF)} transients each, and "
          f"at least {2 * (BISECT_STEPS + 2) + 1} constraint steps of {DECKS} runs, one more "
          "for each setup bracket that moves", flush=True)
    with ch._pool(pool, jobs) as ex:
        timing = [ex.submit(one, kind) for kind in jobs_list]
        cons, cons_runs = constraints(ports, corner, netlist, work / "constraints", levels,
                                      jobs, nodes, ex)
        results = [f.result() for f in timing]
    shape = lambda: [[None] * len(ch.LOADS_PF) for _ in ch.SLEWS_NS]
    tabs = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
            "fall_energy")
    tables = {p: {o: {tab: shape() for tab in tabs} for o in OUTS} for p in ("D", "CLK")}
    caps = {p: [] for p in DATA + CLOCK}
    thr = (ch.INPUT_THRESHOLD_PCT, ch.OUTPUT_THRESHOLD_PCT)
    for kind, files in results:
        for k, c, edge, f, tm in files:
            j = ch.LOADS_PF.index(c)
            if kind != "clk":
                names = ["in", "in_n", "q", "q_n", "iin", "iin_n", "ivdd"]
                rising_in = edge == "rise"
                before, after = ("t0", "t1") if rising_in else ("t1", "t0")
                pins = DATA
                t_mid = tm["t0"] + tm["dur"] / 2
                t_from = None
            else:
                names = ["in", "in_n", "q", "q_n", "iin", "iin_n", "ivdd"]
                rising_in = True
                data = edge
                before, after = ("h0", "t1") if data else ("h1", "t0")
                pins = CLOCK
                t_mid = tm["start"] + tm["dur"] / 2
                t_from = None
            w = measure.read_wrdata(work / kind / f, names)
            t = w["t"]
            # The first sample is the operating point held by .ic, whose source currents
            # read 0: charge and energy are taken from the second sample on.
            t0 = t[1] if t_from is None else t_from
            for p, ivec in zip(pins, ("iin", "iin_n")):
                q = measure.integrate(t, w[ivec], t0, t[-1])
                caps[p].append(abs(q) / (in_hi - in_lo))
            e_edge = _edge_energy(t, w["ivdd"], vdd, power[before], power[after], t_mid, t0)
            q_rises = levels[after]["Q"] > levels[before]["Q"]
            for o, sense in OUTS.items():
                o_rising = q_rises == (sense > 0)
                ends = sorted((levels[before][o], levels[after][o]))
                after_t = t[0]
                t_in = measure.crossing(t, w["in"], measure.share(in_lo, in_hi, thr[0]),
                                        rising_in, after_t)
                t_out = measure.crossing(t, w[o.lower()], measure.share(*ends, thr[1]),
                                         o_rising, after_t)
                sl = measure.slew(t, w[o.lower()], ends, o_rising, after=after_t)
                kind_out = "rise" if o_rising else "fall"
                tab = tables["CLK" if kind == "clk" else "D"][o]
                row = k
                tab[f"cell_{kind_out}"][row][j] = (t_out - t_in) * 1e9
                tab[f"{kind_out}_transition"][row][j] = sl * 1e9
                e_int = e_edge - c * 1e-12 * vdd * vdd if o_rising else 0.0
                tab[f"{kind_out}_energy"][row][j] = e_int * 1e12
    for p in tables:
        for o in tables[p]:
            for name, rows in tables[p][o].items():
                if any(v is None or not math.isfinite(v) for r in rows for v in r):
                    raise LatchError(f"{corner_name}: {o} {name} from {p} has holes")

    data = {
        "cell": CELL, "kind": "latch", "corner": corner_name, "vdd": vdd,
        "temp": corner["temp"], "netlist": ch._shown(netlist),
        "input_levels": [in_lo, in_hi],
        "output_levels": {o: [out_lo[o], out_hi[o]] for o in OUTS},
        "state_levels": levels, "slews_ns": ch.SLEWS_NS, "loads_pf": ch.LOADS_PF,
        "thresholds_pct": {"input": ch.INPUT_THRESHOLD_PCT, "output": ch.OUTPUT_THRESHOLD_PCT},
        "leakage_nw": {s: p * 1e9 for s, p in power.items()},
        "capacitance_pf": {p: max(v) * 1e12 for p, v in caps.items()},
        "bias_capacitance_pf": {b: fig[f"c_{b}"] * 1e12 for b in BIAS},
        "tables": tables, "constraint_slews_ns": CONSTRAINT_SLEWS_NS,
        "constraints": cons, "runs": 1 + len(jobs_list) + cons_runs,
    }
    path = Path(outdir) / corner_name / f"{CELL}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, action="append")
    ap.add_argument("--out", default="build/char")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--netlist", help=f"this netlist instead of build/extracted/{CELL}.spice")
    a = ap.parse_args(argv)
    try:
        for path in ch.run_all([CELL], a.corner, a.out, a.jobs, a.netlist):
            print(f"wrote {path}", flush=True)
    except (LatchError, bench.BenchError, ch.CharError, measure.MeasureError, ngspice.SpiceError, KeyError) as e:
        print(f"latch: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
