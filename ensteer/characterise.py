# -----------------------------------------------------------------------------
# characterise.py: MCML cells characterised on extracted netlists
# -----------------------------------------------------------------------------
"""Characterises MCML cells on their extracted netlists.

The run count is budgeted and printed (Ensteer architecture, section 10)."""

import argparse
import contextlib
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import cells, measure, ngspice
from ensteer.bench import BenchError, levels

ROOT = Path(__file__).resolve().parents[1]
SLEWS_NS = [0.01, 0.03, 0.07, 0.15, 0.3]
LOADS_PF = [0.001, 0.004, 0.008, 0.016, 0.032]
RAMP_SHARE = 0.6      # a straight ramp's 20-80 % time over its full time
LEAD_S = 40e-12       # time before the ramp's first half, so the run starts settled
SETTLE_S = 2e-9       # after the ramp: several of the slowest output's time constants
# Delay thresholds in % of each pin's own swing. The inputs of a pair cross at 50 %; the
# outputs are taken at 54 %, the median level at which the two outputs cross over the
# typical corner's grid, so that a chain's true and complement nets arrive together
# (doc/path-study.md, section 3).
INPUT_THRESHOLD_PCT = 50
OUTPUT_THRESHOLD_PCT = 54
TRAN_OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
# The static run's settled states, which every timing run of the cell starts from
STATE_FILE = "static.ic"


class CharError(Exception):
    """A run failed or a figure could not be measured."""


def pin_range(desc, pin, vdd):
    """(0 level, 1 level) that drive an input: the rails for a CMOS pin, else the weakest
    MCML levels."""
    return (0.0, vdd) if pin in desc.get("cmos", ()) else levels(vdd)


def subckt_ports(netlist, name):
    try:
        return ngspice.subckt(Path(netlist).read_text(), name)[0]
    except ngspice.SpiceError as e:
        raise CharError(f"{netlist}: {e}") from None


def _header(corner, netlist):
    inc = [netlist, ROOT / "benches/refbias.spice", ROOT / "benches/levels.spice"]
    return ngspice.header(corner) + "".join(f".include {Path(p).resolve()}\n" for p in inc)


def _dut(name, ports, desc, suffix=""):
    nodes = []
    for p in ports:
        if p == "VDD":
            nodes.append("vdd" + suffix)
        elif p == "VSS":
            nodes.append("0")
        elif p in desc["bias"]:
            nodes.append(p.lower() + suffix if suffix.startswith("_b") else p.lower())
        else:
            nodes.append(p.lower() + suffix)
    return f"xdut{suffix} {' '.join(nodes)} {name}\n"


def _inputs(desc, levels, vdd, suffix=""):
    """DC sources on every input pin, each pair's true pin at levels[true pin]."""
    d = ""
    for p, v in cells.pin_levels(desc, levels).items():
        lo, hi = pin_range(desc, p, vdd)
        d += f"v{p.lower()}{suffix} {p.lower()}{suffix} 0 {hi if v else lo}\n"
    return d


def static_deck(name, ports, desc, corner, netlist):
    """Operating points of one copy of the cell per input state (levels, supply and input
    currents) and an AC run for the bias pins' capacitance."""
    vdd = corner["vdd"]
    inputs = cells.inputs(desc)
    d = f"* static {name}\n" + _header(corner, netlist)
    d += "evddb vddb 0 vdd_r 0 1\nvdd_r vdd_r 0 {vdd}\nxbias vddb 0 vbn vbp mcml_refbias\n"
    for state, lv in cells.states(desc):
        s = "_" + state
        d += f"vvdd{s} vdd{s} 0 {{vdd}}\n" + _inputs(desc, lv, vdd, s)
        d += _dut(name, ports, desc, s)

    # Bias pins through 0 V sources that carry an AC volt in turn: C = Im(I / V) / omega.
    for b in desc["bias"]:
        d += f"vac_{b.lower()} {b.lower()}_b {b.lower()} dc 0 ac 0\n"
    d += "vvdd_b vdd_b 0 {vdd}\n" + _inputs(desc, cells.states(desc)[0][1], vdd, "_b")
    d += _dut(name, ports, desc, "_b")
    d += ".option klu abstol=1e-9 vntol=1e-5 itl1=1000\n.control\nop\n"
    d += f"wrnodev {STATE_FILE}\n"
    for state, _ in cells.states(desc):
        s = "_" + state
        for o in desc["outputs"]:
            d += f'let x = v({o.lower()}{s})\necho "v_{o}{s} = $&x"\n'
        pins = "".join(f" - v({p.lower()}{s}) * i(v{p.lower()}{s})" for p in inputs)
        d += f'let x = -{vdd} * i(vvdd{s}){pins}\necho "p{s} = $&x"\n'
    for b in desc["bias"]:
        for other in desc["bias"]:
            d += f"alter vac_{other.lower()} ac = {1 if other == b else 0}\n"
        d += (f"ac lin 1 100meg 100meg\nlet cr = abs(imag(i(vac_{b.lower()}) / v({b.lower()}_b)) / "
              f"(2 * pi * 100e6))\necho \"c_{b} = $&cr\"\n")
    d += ".endc\n.end\n"
    return d


def ramp(t0, dur, v0, v1):
    return f"[ 0 {v0} {t0:.6g} {v0} {t0 + dur:.6g} {v1} 1000 {v1} ]"


def _sweep(ins, outs, lo, hi, slew_ns, edges, tag, loads=None):
    """Control lines of every load of `loads` (LOADS_PF unless given) and each edge in
    `edges` at one input slew, with the files they write and the ramp's times."""
    va, vb = (f"v{p.lower()}" if p else None for p in ins)
    dur = slew_ns * 1e-9 / RAMP_SHARE
    t0 = LEAD_S + dur / 2
    tstep = 10e-12 + dur / 100
    tstop = t0 + dur + SETTLE_S
    d, files = "", []
    for c in LOADS_PF if loads is None else loads:
        for edge in edges:
            a0, a1 = (lo, hi) if edge == "rise" else (hi, lo)
            d += f"alter @{va}[pwl] = {ramp(t0, dur, a0, a1)}\n"
            if vb:
                d += f"alter @{vb}[pwl] = {ramp(t0, dur, a1, a0)}\n"
            for o in outs:
                d += f"alter cload_{o.lower()} = {c * 1e-12:.6g}\n"
            d += f"tran {tstep:.6g} {tstop:.6g} 0 {10 * tstep:.6g}\n"
            f = f"{tag}_{c}_{edge}.txt"
            files.append((c, edge, f))
            pins = [p for p in ins if p]
            vec = [f"v({p.lower()})" for p in pins] + [f"v({o.lower()})" for o in outs]
            amps = " ".join(f"i(v{p.lower()})" for p in pins)
            d += f"wrdata {f} {' '.join(vec)} {amps} i(vvdd)\ndestroy all\n"
    return d, files, dict(t0=t0, dur=dur, tstop=tstop)


def _timing_head(name, ports, desc, corner, netlist, pair, title, state):
    """A timing run's netlist: the cell, the fixture, the other pairs at their side states,
    and the settled state it starts from, if given."""
    d = f"* timing {name} {title}\n" + _header(corner, netlist)
    d += "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
    d += _inputs(desc, {**desc["side_states"][pair[0]], pair[0]: 0}, corner["vdd"])
    d += _dut(name, ports, desc)
    for o in desc["outputs"]:
        d += f"cload_{o.lower()} {o.lower()} 0 1f\n"
    if state:
        d += ngspice.ic_lines(state)
    return d + TRAN_OPTIONS + "\n.control\nset wr_singlescale\n"


def timing_deck(name, ports, desc, corner, netlist, pair, slew_ns, tag, loads=None):
    """One run: every load of `loads` (LOADS_PF unless given) and both edges of one pair at
    one input slew, the other pairs at their side states. A pair without a complement is one
    CMOS pin."""
    lo, hi = pin_range(desc, pair[0], corner["vdd"])
    title = f"pair {pair[0]}/{pair[1]}" if pair[1] else f"pair {pair[0]}"
    d = _timing_head(name, ports, desc, corner, netlist, pair, f"{title} slew {slew_ns} ns",
                     None)
    body, files, tm = _sweep(pair, desc["outputs"], lo, hi, slew_ns, ("rise", "fall"), tag,
                             loads)
    return d + body + ".endc\n.end\n", files, tm


def edge_deck(name, ports, desc, corner, netlist, pair, edge, tag, state):
    """One run: every slew and load of one edge of one pair, from the settled state before
    the edge. Returns the deck and [(slew index, load, edge, file, ramp times)]."""
    lo, hi = pin_range(desc, pair[0], corner["vdd"])
    d = _timing_head(name, ports, desc, corner, netlist, pair, f"pair {pair[0]} {edge}", state)
    files = []
    for k, slew in enumerate(SLEWS_NS):
        body, got, tm = _sweep(pair, desc["outputs"], lo, hi, slew, (edge,), f"{tag}_s{k}")
        d += body
        files += [(k, c, e, f, tm) for c, e, f in got]
    return d + ".endc\n.end\n", files


def settled(work, source, target, vdd="vdd"):
    """{node: volts} of the copy `source` of the static run in `work`, renamed to `target`."""
    try:
        return ngspice.copy_state(ngspice.read_nodes(Path(work) / STATE_FILE), source, target,
                                  vdd)
    except ngspice.SpiceError as e:
        raise CharError(str(e)) from None


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _pool(pool, jobs):
    """The shared pool of ngspice runs, or one of `jobs` workers for this call alone."""
    return contextlib.nullcontext(pool) if pool else ThreadPoolExecutor(max_workers=max(1, jobs))


def characterise(name, corner_name, outdir, jobs=1, netlist=None, pool=None):
    desc = cells.cell(name)
    corner = ngspice.corner(corner_name)
    if netlist:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise CharError(f"no netlist {netlist}")
    else:
        netlist = ROOT / f"build/extracted/{name}.spice"
        if not netlist.is_file():
            raise CharError(f"no extracted netlist {netlist} (make extract)")
    ports = subckt_ports(netlist, name)
    work = Path(outdir) / corner_name / name
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    in_lo, in_hi = levels(vdd)
    states = cells.states(desc)
    outs = list(desc["outputs"])
    jobs_list = [(pair, edge) for pair in desc["pairs"] for edge in ("rise", "fall")]
    runs = 1 + len(jobs_list)
    print(f"characterise {name} {corner_name}: {runs} ngspice runs (1 static, "
          f"{len(desc['pairs'])} pairs x 2 edges), "
          f"{len(jobs_list) * len(SLEWS_NS) * len(LOADS_PF)} transients", flush=True)

    # Static run
    with _pool(pool, jobs) as ex:
        out = ex.submit(ngspice.run, static_deck(name, ports, desc, corner, netlist),
                        work / "static", "static.sp").result()
    keys = [f"v_{o}_{s}" for o in outs for s, _ in states]
    keys += [f"p_{s}" for s, _ in states] + [f"c_{b}" for b in desc["bias"]]
    fig = {k: v[0] for k, v in ngspice.figures(out, keys).items()}
    state_levels = {s: {o: fig[f"v_{o}_{s}"] for o in outs} for s, _ in states}
    power = {s: fig[f"p_{s}"] for s, _ in states}

    # Output levels, the weakest 0 and 1 over all states
    out_levels = {}
    for o in outs:
        ones, zeros = [], []
        for s, lv in states:
            on = cells.evaluate(desc["function"][o], cells.pin_levels(desc, lv))
            (ones if on else zeros).append(state_levels[s][o])
        if not min(ones) > max(zeros):
            raise CharError(f"{name} {corner_name}: {o} does not follow its function "
                            f"(1 at {ones}, 0 at {zeros})")
        out_levels[o] = (max(zeros), min(ones))

    # Timing runs, one an edge of a pair, each from the static run's state before its edge
    def one(job):
        pair, edge = job
        start = cells.state_name(desc, {**desc["side_states"][pair[0]],
                                        pair[0]: 0 if edge == "rise" else 1})
        state = settled(work / "static", (f"xdut_{start}", f"_{start}"), ("xdut", ""))
        tag = f"{pair[0].lower()}_{edge}"
        deck, files = edge_deck(name, ports, desc, corner, netlist, pair, edge, tag, state)
        ngspice.run(deck, work / tag, "timing.sp", runs=len(files))
        return pair, tag, files

    with _pool(pool, jobs) as ex:
        results = [f.result() for f in [ex.submit(one, j) for j in jobs_list]]

    # Delays, slews and energy per pair and output
    tables = {t: {o: {tab: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                      for tab in ("cell_rise", "cell_fall", "rise_transition",
                                  "fall_transition", "rise_energy", "fall_energy")}
                  for o in outs} for t, _ in desc["pairs"]}
    caps = {p: [] for p in cells.inputs(desc)}
    for pair, tag, files in results:
        t_pin = pair[0]
        side = desc["side_states"][t_pin]
        s_hi, s_lo = (cells.state_name(desc, {**side, t_pin: v}) for v in (1, 0))
        both = pair[1] is not None
        names = (["in", "in_n"] if both else ["in"]) + [o.lower() for o in outs]
        names += (["iin", "iin_n"] if both else ["iin"]) + ["ivdd"]
        p_lo, p_hi = pin_range(desc, t_pin, vdd)
        for k, c, edge, f, tm in files:
            w = measure.read_wrdata(work / tag / f, names)
            t = w["t"]
            # The first sample is the operating point held by .ic, whose source currents
            # read 0: charge and energy are taken from the second sample on.
            t1 = t[1]
            rising_in = edge == "rise"
            for p, ivec in zip(pair, ("iin", "iin_n")):
                if p is None:
                    continue
                q = measure.integrate(t, w[ivec], t1, t[-1])
                caps[p].append(abs(q) / (p_hi - p_lo))
            # Internal energy as Liberty means it: what the supply gives beyond the static
            # power of the state before and after the edge, less C x VDD^2 for the output this
            # edge charges, booked on that output; a power tool adds C x VDD^2 for each net it
            # sees rise, so the total over a cycle is the supply's. The falling output books none,
            # unless no output rises on this edge (a one-output cell's falling edge): then the
            # outputs that fall share it, so that none of the supply's energy goes unbooked.
            e_sup = measure.integrate(t, [-vdd * i for i in w["ivdd"]], t1, t[-1])
            t_mid = tm["t0"] + tm["dur"] / 2
            before, after = (s_lo, s_hi) if rising_in else (s_hi, s_lo)
            e_edge = e_sup - power[before] * (t_mid - t1) - power[after] * (t[-1] - t_mid)
            rising_outs = [o for o, sn in desc["outputs"].items() if (sn > 0) == rising_in]
            j = LOADS_PF.index(c)
            for o, sense in desc["outputs"].items():
                o_rising = rising_in == (sense > 0)
                ends = (state_levels[before][o], state_levels[after][o])
                arc_levels = ends if o_rising else ends[::-1]
                d = measure.delay(t, w["in"], w[o.lower()], (p_lo, p_hi), arc_levels,
                                  rising_in, o_rising, INPUT_THRESHOLD_PCT, OUTPUT_THRESHOLD_PCT)
                sl = measure.slew(t, w[o.lower()], arc_levels, o_rising)
                kind = "rise" if o_rising else "fall"
                tab = tables[t_pin][o]
                tab[f"cell_{kind}"][k][j] = d * 1e9
                tab[f"{kind}_transition"][k][j] = sl * 1e9
                if rising_outs:
                    e_int = e_edge / len(rising_outs) - c * 1e-12 * vdd * vdd if o_rising else 0.0
                else:
                    e_int = e_edge / len(desc["outputs"])
                tab[f"{kind}_energy"][k][j] = e_int * 1e12
    for t_pin in tables:
        for o in tables[t_pin]:
            for tname, rows in tables[t_pin][o].items():
                if any(v is None or not math.isfinite(v) for r in rows for v in r):
                    raise CharError(f"{name} {corner_name}: {o} {tname} from {t_pin} has holes")

    # JSON, tables keyed by the related pair's true pin
    data = {
        "cell": name, "corner": corner_name, "vdd": vdd, "temp": corner["temp"],
        "netlist": _shown(netlist),
        "pairs": [list(p) for p in desc["pairs"]], "side_states": desc["side_states"],
        "input_levels": [in_lo, in_hi], "cmos_pins": list(desc["cmos"]),
        "output_levels": out_levels,
        "state_levels": state_levels,
        "slews_ns": SLEWS_NS, "loads_pf": LOADS_PF,
        "thresholds_pct": {"input": INPUT_THRESHOLD_PCT, "output": OUTPUT_THRESHOLD_PCT},
        "leakage_nw": {s: p * 1e9 for s, p in power.items()},
        "capacitance_pf": {p: sum(v) / len(v) * 1e12 for p, v in caps.items()},
        "bias_capacitance_pf": {b: fig[f"c_{b}"] * 1e12 for b in desc["bias"]},
        "tables": tables, "runs": runs,
    }
    path = Path(outdir) / corner_name / f"{name}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def run_all(names, corner_names, outdir, jobs, netlist=None):
    """Every cell at every corner over one pool of `jobs` ngspice runs, so that no worker
    waits while another cell's static run or search step has work left. The latch goes to
    ensteer/latch.py. Returns the JSON paths in the order asked."""
    from ensteer import latch
    tasks = [(n, k) for n in names for k in corner_names]
    # The latch's constraint searches are the longest chain of runs, so they start first.
    order = sorted(tasks, key=lambda t: t[0] != latch.CELL)

    def one(task, pool):
        n, k = task
        if n == latch.CELL:
            return latch.characterise(k, outdir, jobs, netlist, pool)
        return characterise(n, k, outdir, jobs, netlist, pool)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool, \
            ThreadPoolExecutor(max_workers=len(order)) as lead:
        started = {t: lead.submit(one, t, pool) for t in order}
        return [started[t].result() for t in tasks]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, action="append")
    ap.add_argument("--corner", required=True, action="append")
    ap.add_argument("--out", default="build/char")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--netlist", help="this netlist instead of build/extracted/CELL.spice")
    a = ap.parse_args(argv)
    if a.netlist and len(a.cell) != 1:
        ap.error("--netlist takes exactly one --cell")
    from ensteer import latch
    try:
        for path in run_all(a.cell, a.corner, a.out, a.jobs, a.netlist):
            print(f"wrote {path}")
    except (CharError, BenchError, latch.LatchError, KeyError, cells.CellError,
            measure.MeasureError, ngspice.SpiceError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
