# -----------------------------------------------------------------------------
# setup_pushout.py: latch D to Q at its Liberty setup
# -----------------------------------------------------------------------------
"""D to Q of the MCML latch with D at its Liberty's setup, over D to Q with D well ahead."""

import argparse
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
    """(tag, D edge, D's offset before the closing edge in s) of the four moving copies."""
    return [(f"{e}_{where}", e, setup[e] if where == "setup" else AHEAD_NS * 1e-9)
            for e in ("rise", "fall") for where in ("setup", "ahead")]


# Two more copies stay transparent with D at 0 and at 1, whose levels are the outputs'
# levels as the Liberty's delays take them.
STATIC = {"open0": 0, "open1": 1}


def deck(ports, setup, vdd, header, netlist, extra):
    """The four moving copies, each transparent from the start with D moving once before CLK
    closes at EDGE_NS, and the two static ones, all on one fixture."""
    lo, hi = bench.levels(vdd)
    ramp = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    edge = EDGE_NS * 1e-9
    lines = [f"* setup pushout of {CELL}", f".include {header}", f".include {netlist}"]
    lines += [f".include {f}" for f in extra]
    lines += ["vvdd vdd 0 {vdd}", "evddb vddb 0 vdd 0 1", "xbias vddb 0 vbn vbp mcml_refbias"]
    moving = [(tag, e, edge - offset) for tag, e, offset in copies(setup)]
    still = [(tag, "rise" if level else "fall", None) for tag, level in STATIC.items()]
    vectors = []
    for tag, e, t_d in moving + still:
        d0, d1 = (lo, hi) if e == "rise" else (hi, lo)
        if t_d is None:
            d0, t_d, c1 = d1, edge, hi
        else:
            c1 = lo
        shapes = {"clk": (hi, c1, edge), "clk_n": (lo, hi + lo - c1, edge),
                  "d": (d0, d1, t_d), "d_n": (hi + lo - d0, hi + lo - d1, t_d)}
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
              f"tran 2p {stop:.6g} 0 2p", f"wrdata pushout.txt {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def columns(setup):
    tags = [tag for tag, *_ in copies(setup)] + list(STATIC)
    return [f"{n}_{tag}" for tag in tags for n in ["d"] + [o.lower() for o in OUTPUTS]]


def figures(w, setup, vdd, out_pct):
    """{(D edge, output): (D to Q at the setup, D to Q well ahead)} in s. Each delay runs
    from D's 50 % to the last crossing of out_pct of the output's levels in the two static
    copies, and the setup copy must end on the new value's side."""
    lo, hi = bench.levels(vdd)
    t = w["t"]
    got = {}
    for e in ("rise", "fall"):
        ahead, at = f"{e}_ahead", f"{e}_setup"
        for o, sense in OUTPUTS.items():
            col = o.lower()
            rising = (e == "rise") == (sense > 0)
            zero, one = (w[f"{col}_{tag}"][-1] for tag in STATIC)
            before, after = (zero, one) if e == "rise" else (one, zero)
            if (after > before) != rising or abs(after - before) < bench.MIN_MOVE_V:
                raise PushoutError(f"{o} does not follow D in the static copies "
                                   f"({before:.3f} V before D {e}, {after:.3f} V after)")
            threshold = measure.share(*sorted((before, after)), out_pct)
            end = w[f"{col}_{at}"][-1]
            if (end > threshold) != rising:
                raise PushoutError(f"the latch does not capture D {e} at its Liberty setup "
                                   f"({o} ends at {end:.3f} V)")
            delays = []
            for tag in (at, ahead):
                d_in = measure.crossing(t, w[f"d_{tag}"], measure.share(lo, hi, 50), e == "rise")
                delays.append(measure.last_crossing(t, w[f"{col}_{tag}"], threshold, rising,
                                                    d_in) - d_in)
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
    env = ngspice.command_environment("setup_pushout",
                                      ("CORNER", "VDD", "NETLIST", "HEADER", "DIR"))
    if env is None:
        return 2
    corner, vdd, netlist, header, workdir = env
    try:
        rows = run(corner, float(vdd), netlist, header, workdir, a.liberty)
    except (PushoutError, ngspice.SpiceError, bench.BenchError, ValueError) as e:
        print(f"setup_pushout: {e}", file=sys.stderr)
        return 1
    for e, o, setup, at, ahead, ratio in rows:
        print(f"# D {e}, {o}: setup {setup * 1e12:.1f} ps, D to {o} {at * 1e12:.1f} ps at the "
              f"setup and {ahead * 1e12:.1f} ps well ahead")
        print(f"pushout = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
