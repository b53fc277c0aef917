# -----------------------------------------------------------------------------
# setup_pushout.py: latch D to Q at its Liberty setup
# -----------------------------------------------------------------------------
"""D to Q of the MCML latch with D at its Liberty's setup, over D to Q with D well ahead."""

import argparse
import os
import sys
from pathlib import Path

from ensteer import characterise as ch
from ensteer import bench, measure, ngspice
from ensteer.sheets import SheetError
from ensteer.sheets import liberty as lib

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "mcml_dlat_1"
LIBERTY  = "build/lib/ensteer_mcml_{corner}.lib"
SLEW_NS  = 0.03         # D and CLK, the first point of the constraint grid
LOAD_PF  = 0.001        # on Q and Q_N, the constraint tables' load
EDGE_NS  = 1.0          # the closing edge's 50 % point
AHEAD_NS = 0.8          # D well ahead of the closing edge
AFTER_NS = 1.0          # run time after the closing edge
OUTPUTS  = {"Q": 1, "Q_N": -1}


class PushoutError(Exception):
    """A run failed, or the latch does not give the figure."""


def liberty_setup(path, corner):
    """{D edge: setup in s} of the latch at SLEW_NS on both slews, from the Liberty's setup
    group of D against CLK."""
    try:
        text = lib.read_liberty(path)
        return {e: lib.constraint(text, CELL, "D", "CLK", "setup", f"{e}_constraint",
                                  (SLEW_NS, SLEW_NS), str(path)) * 1e-9
                for e in ("rise", "fall")}
    except SheetError as e:
        raise PushoutError(f"{corner}: {e}") from None


def copies(setup):
    """(tag, D edge, D's offset before the closing edge in s) of the four copies."""
    return [(f"{e}_{where}", e, setup[e] if where == "setup" else AHEAD_NS * 1e-9)
            for e in ("rise", "fall") for where in ("setup", "ahead")]


def deck(ports, setup, vdd, header, netlist, extra):
    """Four copies of the latch on one fixture, each transparent from the start, D moving
    once before CLK closes at EDGE_NS."""
    lo, hi = bench.levels(vdd)
    ramp = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    edge = EDGE_NS * 1e-9
    lines = [f"* setup pushout of {CELL}", f".include {header}", f".include {netlist}"]
    lines += [f".include {f}" for f in extra]
    lines += ["vvdd vdd 0 {vdd}", "evddb vddb 0 vdd 0 1", "xbias vddb 0 vbn vbp mcml_refbias"]
    vectors = []
    for tag, e, offset in copies(setup):
        t_d = edge - offset
        d0, d1 = (lo, hi) if e == "rise" else (hi, lo)
        shapes = {"clk": (hi, lo, edge), "clk_n": (lo, hi, edge),
                  "d": (d0, d1, t_d), "d_n": (d1, d0, t_d)}
        nodes = {"VDD": "vdd", "VSS": "0", "VBN": "vbn", "VBP": "vbp"}
        for pin, (a, b, at) in shapes.items():
            node = f"{pin}_{tag}"
            lines.append(f"v{node} {node} 0 pwl(0 {a:.6g} {at - ramp / 2:.6g} {a:.6g} "
                         f"{at + ramp / 2:.6g} {b:.6g})")
            nodes[pin.upper()] = node
        for o in OUTPUTS:
            node = f"{o.lower()}_{tag}"
            lines.append(f"c{node} {node} 0 {LOAD_PF * 1e-12:.6g}")
            nodes[o] = node
        unknown = [p for p in ports if p not in nodes]
        if unknown:
            raise PushoutError(f"the bench does not drive pin {', '.join(unknown)}")
        lines.append(f"x{tag} {' '.join(nodes[p] for p in ports)} {CELL}")
        vectors += [f"v(d_{tag})"] + [f"v({o.lower()}_{tag})" for o in OUTPUTS]
    stop = (EDGE_NS + AFTER_NS) * 1e-9
    lines += [bench.OPTIONS, ".control", "set wr_singlescale",
              f"tran 1p {stop:.6g} 0 1p", f"wrdata pushout.txt {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def columns(setup):
    return [f"{n}_{tag}" for tag, *_ in copies(setup) for n in ["d"] + [o.lower() for o in OUTPUTS]]


def figures(w, setup, vdd, out_pct):
    """{(D edge, output): (D to Q at the setup, D to Q well ahead)} in s. An output's levels
    are the well-ahead copy's before D moves and before CLK closes; each delay runs from D's
    50 % to the last crossing of out_pct of those levels, and the setup copy must end on the
    new value's side."""
    lo, hi = bench.levels(vdd)
    ramp = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    edge = EDGE_NS * 1e-9
    t = w["t"]
    got = {}
    for e in ("rise", "fall"):
        ahead, at = f"{e}_ahead", f"{e}_setup"
        for o, sense in OUTPUTS.items():
            col = o.lower()
            rising = (e == "rise") == (sense > 0)
            t_move = edge - AHEAD_NS * 1e-9 - ramp
            before = bench.level_at(t, w[f"{col}_{ahead}"], t_move)
            after = bench.level_at(t, w[f"{col}_{ahead}"], edge - ramp)
            if (after > before) != rising or abs(after - before) < bench.MIN_MOVE_V:
                raise PushoutError(f"{o} does not follow D {e} with D well ahead "
                                   f"({before:.3f} V to {after:.3f} V)")
            threshold = measure.share(*sorted((before, after)), out_pct)
            end = w[f"{col}_{at}"][-1]
            if (end > threshold) != rising:
                raise PushoutError(f"the latch does not capture D {e} at its Liberty setup "
                                   f"({o} ends at {end:.3f} V)")
            delays = []
            for tag in (at, ahead):
                d_in = measure.crossing(t, w[f"d_{tag}"], measure.share(lo, hi, 50), e == "rise")
                delays.append(measure.last_crossing(t, w[f"{col}_{tag}"], threshold, rising, d_in) - d_in)
            got[(e, o)] = tuple(delays)
    return got


def run(corner, vdd, netlist, header, workdir, liberty=None):
    """[(D edge, output, setup, D to Q at the setup, D to Q well ahead, ratio)], times in s."""
    path = Path(liberty or ROOT / LIBERTY.format(corner=corner))
    setup = liberty_setup(path, corner)
    try:
        out_pct = lib.thresholds(path.read_text(), str(path))[1]
    except SheetError as e:
        raise PushoutError(str(e)) from None
    try:
        ports = ngspice.subckt(Path(netlist).read_text(), CELL)[0]
    except (OSError, ngspice.SpiceError) as e:
        raise PushoutError(f"{netlist}: {e}") from None
    included = ngspice.included(header)
    extra = [ROOT / f for f in ("benches/refbias.spice", "benches/levels.spice")
             if (ROOT / f).resolve() not in included]
    text = deck(ports, setup, vdd, Path(header).resolve(), Path(netlist).resolve(), extra)
    try:
        w = bench.simulate(text, workdir, "pushout", columns(setup))
        got = figures(w, setup, vdd, out_pct)
    except (bench.BenchError, measure.MeasureError) as e:
        raise PushoutError(f"{corner}: {e}") from None
    return [(e, o, setup[e], a, b, a / b) for (e, o), (a, b) in got.items()]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--liberty", help="this Liberty instead of " + LIBERTY)
    a = ap.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        print(f"setup_pushout: {e.args[0]} is not set (run as a signoff command bench)",
              file=sys.stderr)
        return 2
    try:
        rows = run(corner, vdd, netlist, header, workdir, a.liberty)
    except (PushoutError, ngspice.SpiceError, bench.BenchError) as e:
        print(f"setup_pushout: {e}", file=sys.stderr)
        return 1
    for e, o, setup, at, ahead, ratio in rows:
        print(f"# D {e}, {o}: setup {setup * 1e12:.1f} ps, D to {o} {at * 1e12:.1f} ps at the "
              f"setup and {ahead * 1e12:.1f} ps well ahead")
        print(f"pushout = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
