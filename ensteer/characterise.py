# -----------------------------------------------------------------------------
# characterise.py: MCML cells characterised on extracted netlists
# -----------------------------------------------------------------------------
"""MCML cells characterised on extracted netlists, one input pair at a time.
The run count is budgeted and printed (Ensteer architecture, section 10)."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import cells, measure, ngspice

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


class CharError(Exception):
    """A run failed or a figure could not be measured."""


def levels(vdd, path=ROOT / "benches/levels.spice"):
    """(0 level, 1 level) of the weakest levels, numeric at this vdd."""
    got = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.param\s+(hi0|lo1)\s*=\s*\{\s*vdd\s*-\s*([0-9.]+)\s*\}\s*$", ln)
        if m:
            got[m.group(1)] = vdd - float(m.group(2))
    if set(got) != {"hi0", "lo1"}:
        raise CharError(f"{path}: cannot read hi0 and lo1 as 'vdd - x'")
    return got["hi0"], got["lo1"]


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


def timing_deck(name, ports, desc, corner, netlist, pair, slew_ns, tag):
    """One run: every load and both edges of one pair at one input slew, the other pairs at
    their side states. A pair without a complement is one CMOS pin."""
    lo, hi = pin_range(desc, pair[0], corner["vdd"])
    pa, pb = pair
    va, vb = f"v{pa.lower()}", pb and f"v{pb.lower()}"
    dur = slew_ns * 1e-9 / RAMP_SHARE
    t0 = LEAD_S + dur / 2
    tstep = 10e-12 + dur / 100
    tstop = t0 + dur + SETTLE_S
    title = f"{pa}/{pb}" if pb else pa
    d = f"* timing {name} pair {title} slew {slew_ns} ns\n" + _header(corner, netlist)
    d += "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
    d += _inputs(desc, {**desc["side_states"][pa], pa: 0}, corner["vdd"]) + _dut(name, ports, desc)
    outs = list(desc["outputs"])
    for o in outs:
        d += f"cload_{o.lower()} {o.lower()} 0 1f\n"
    d += TRAN_OPTIONS + "\n.control\nset wr_singlescale\n"
    files = []
    for c in LOADS_PF:
        for edge in ("rise", "fall"):
            a0, a1 = (lo, hi) if edge == "rise" else (hi, lo)
            d += f"alter @{va}[pwl] = {ramp(t0, dur, a0, a1)}\n"
            if vb:
                d += f"alter @{vb}[pwl] = {ramp(t0, dur, a1, a0)}\n"
            for o in outs:
                d += f"alter cload_{o.lower()} = {c * 1e-12:.6g}\n"
            d += f"tran {tstep:.6g} {tstop:.6g} 0 {10 * tstep:.6g}\n"
            f = f"{tag}_{c}_{edge}.txt"
            files.append((c, edge, f))
            ins = [pa] + ([pb] if pb else [])
            vec = [f"v({p.lower()})" for p in ins] + [f"v({o.lower()})" for o in outs]
            amps = " ".join(f"i(v{p.lower()})" for p in ins)
            d += f"wrdata {f} {' '.join(vec)} {amps} i(vvdd)\ndestroy all\n"
    d += ".endc\n.end\n"
    return d, files, dict(t0=t0, dur=dur, tstop=tstop)


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def characterise(name, corner_name, outdir, jobs=1, netlist=None):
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

    # Static run
    out = ngspice.run(static_deck(name, ports, desc, corner, netlist), work / "static",
                      "static.sp")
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

    # Timing runs
    jobs_list = [(pair, k) for pair in desc["pairs"] for k in range(len(SLEWS_NS))]

    def one(job):
        pair, k = job
        tag = f"{pair[0].lower()}_s{k}"
        deck, files, tm = timing_deck(name, ports, desc, corner, netlist, pair, SLEWS_NS[k], tag)
        ngspice.run(deck, work / f"{pair[0].lower()}_slew{k}", "timing.sp", runs=len(files))
        return pair, k, files, tm

    runs = 1 + len(jobs_list)
    print(f"characterise {name} {corner_name}: {runs} ngspice runs (1 static, "
          f"{len(desc['pairs'])} pairs x {len(SLEWS_NS)} slews), "
          f"{len(jobs_list) * len(LOADS_PF) * 2} transients, {jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(one, jobs_list))

    # Delays, slews and energy per pair and output
    tables = {t: {o: {tab: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                      for tab in ("cell_rise", "cell_fall", "rise_transition",
                                  "fall_transition", "rise_energy", "fall_energy")}
                  for o in outs} for t, _ in desc["pairs"]}
    caps = {p: [] for p in cells.inputs(desc)}
    for pair, k, files, tm in results:
        t_pin = pair[0]
        side = desc["side_states"][t_pin]
        s_hi, s_lo = (cells.state_name(desc, {**side, t_pin: v}) for v in (1, 0))
        both = pair[1] is not None
        names = (["in", "in_n"] if both else ["in"]) + [o.lower() for o in outs]
        names += (["iin", "iin_n"] if both else ["iin"]) + ["ivdd"]
        p_lo, p_hi = pin_range(desc, t_pin, vdd)
        for c, edge, f in files:
            w = measure.read_wrdata(work / f"{t_pin.lower()}_slew{k}" / f, names)
            t = w["t"]
            rising_in = edge == "rise"
            for p, ivec in zip(pair, ("iin", "iin_n")):
                if p is None:
                    continue
                q = measure.integrate(t, w[ivec], t[0], t[-1])
                caps[p].append(abs(q) / (p_hi - p_lo))
            # Internal energy as Liberty means it: what the supply gives beyond the static
            # power of the state before and after the edge, less C x VDD^2 for the output this
            # edge charges, booked on that output; a power tool adds C x VDD^2 for each net it
            # sees rise, so the total over a cycle is the supply's. The falling output books none,
            # unless no output rises on this edge (a one-output cell's falling edge): then the
            # outputs that fall share it, so that none of the supply's energy goes unbooked.
            e_sup = measure.integrate(t, [-vdd * i for i in w["ivdd"]], t[0], t[-1])
            t_mid = tm["t0"] + tm["dur"] / 2
            before, after = (s_lo, s_hi) if rising_in else (s_hi, s_lo)
            e_edge = e_sup - power[before] * (t_mid - t[0]) - power[after] * (t[-1] - t_mid)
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
    try:
        for c in a.cell:
            for k in a.corner:
                print(f"wrote {characterise(c, k, a.out, a.jobs, a.netlist)}")
    except (CharError, KeyError, cells.CellError, measure.MeasureError,
            ngspice.SpiceError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
