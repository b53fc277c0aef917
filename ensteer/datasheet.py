# -----------------------------------------------------------------------------
# datasheet.py: datasheet of one MCML cell after signoff
# -----------------------------------------------------------------------------
"""Writes the datasheet of an MCML gate after signoff.

Each figure that signoff does not simulate again is compared at one point with a second
calculation (Ensteer architecture, section 7)."""

import argparse
import datetime
import hashlib
import json
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import cells, characterise as ch, measure, ngspice, pictures

ROOT          = Path(__file__).resolve().parents[1]
BIT_RATE      = 2e9
LOAD_PF       = 0.008
SLEW_NS       = 0.03
TOGGLE_STEPS  = 8
TOGGLE_BOUNDS = (0.25e9, 16e9)
PRBS_BITS     = 127
# Largest PRBS time step, a period over 100 (5 ps), fine enough for the supply current's peak
PRBS_STEPS    = 100
PICTURE_BITS  = 32
IREF          = 100e-6
CHECK_CORNER  = "typ_1p20V_25C"
PEAK_SHARE    = 0.30
# DC transfer sweep of A - A_N, and the slow ramp beyond the Liberty's slowest slew
DC_SPAN       = 0.4
DC_STEP       = 0.002
SLOW_RAMP_NS  = 1.0
OPTIONS       = ".option klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"
REPORT        = "build/signoff/ensteer/report.json"
VALUES        = "build/signoff/ensteer/spec/values.csv"
SUPPLIES      = ("VDD", "VSS")

# Spec rows of each cell in signoff/ensteer.toml, the buffer's under bare names
# Rows of the whole library, which belong to no one cell's table
LIBRARY_ROWS = ("path_error",)
SPEC_PREFIX = {
    "mcml_buf_1":  "",
    "mcml_and2_1": "and2_",
    "mcml_dlat_1": "dlat_",
}


class SheetError(Exception):
    """A bench failed or a figure could not be made."""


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


def _pwl_text(pts):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def kit_function(function):
    """A kit Liberty function (* for and, + for or, ! for not) in cells.py's & | ! form."""
    text = function.replace("*", "&").replace("+", "|")
    if not re.fullmatch(r"[\w&|!() ]*", text):
        raise SheetError(f"cannot read the kit's function {function!r}")
    return text


def kit_pins(ports, desc, switch):
    """(output, {held input: 0 or 1}) of a kit cell beside an MCML cell: each pair's true pin
    names the kit's input, the switching one is `switch`, the others sit at the MCML cell's
    side states, and the one port left over after the inputs and supplies is the output."""
    trues = [t for t, _ in desc["pairs"]]
    missing = [t for t in trues if t not in ports]
    if missing:
        raise SheetError(f"the kit cell has no input {', '.join(missing)} "
                         f"(ports {' '.join(ports)})")
    if switch not in trues:
        raise SheetError(f"{switch} is not a pair's true pin ({', '.join(trues)})")
    outs = [p for p in ports if p not in trues and p not in SUPPLIES]
    if len(outs) != 1:
        raise SheetError(f"the kit cell has outputs {outs}, expected one")
    return outs[0], dict(desc["side_states"][switch])


def kit_sense(function, switch, held):
    """+1 when the kit's output follows `switch` with the other inputs held, -1 when it
    follows it inverted; anything else means the held levels are controlling."""
    text = kit_function(function)
    try:
        low, high = (cells.evaluate(text, {**held, switch: v}) for v in (0, 1))
    except KeyError as e:
        raise SheetError(f"the kit's function {function!r} names {e}, not an input") from None
    if low == high:
        raise SheetError(f"the kit's function {function!r} does not follow {switch} with "
                         f"{held} held")
    return 1 if high else -1


class Cell:
    """How a bench drives and reads one cell: MCML (pairs, fixture) or the kit's CMOS. One input
    switches, `switch` (the first pair's true pin unless named); the others sit at the MCML
    cell's side states, at the weakest levels on an MCML cell and at the rails on the kit's."""

    def __init__(self, name, corner, desc, switch=None, function=None):
        self.name = name
        self.corner = corner
        self.vdd = corner["vdd"]
        self.netlist = ROOT / f"build/extracted/{name}.spice"
        if not self.netlist.is_file():
            raise SheetError(f"no extracted netlist {self.netlist} (make extract)")
        self.ports = ch.subckt_ports(self.netlist, name)
        self.mcml = name in cells.CELLS
        switch = switch or desc["pairs"][0][0]
        pair = dict(desc["pairs"])
        side = desc["side_states"][switch]
        if self.mcml:
            self.inp, self.inp_n = switch, pair[switch]
            self.outs = list(desc["outputs"])
            self.out = self.outs[0]
            self.sense = desc["outputs"][self.out]
            self.lo, self.hi = ch.levels(self.vdd)
            self.holds = {}
            for t, v in side.items():
                self.holds[t] = self.hi if v else self.lo
                self.holds[pair[t]] = self.lo if v else self.hi
        else:
            self.inp, self.inp_n = switch, None
            self.out, held = kit_pins(self.ports, desc, switch)
            self.sense = kit_sense(function, switch, held) if function else 1
            self.lo, self.hi = 0.0, self.vdd
            self.holds = {t: self.vdd if v else 0.0 for t, v in held.items()}

    def deck(self, title, drive, drive_n, load_pf, analysis, inputs=None):
        """A bench deck; `inputs`, when given, is the text that drives nodes in and in_n in
        place of the sources vin and vin_n."""
        d = f"* {title}\n" + ngspice.header(self.corner)
        d += f".include {self.netlist.resolve()}\n"
        nodes = {"VDD": "vdd", "VSS": "0"}
        d += "vvdd vdd 0 {vdd}\n"
        if self.mcml:
            d += f".include {(ROOT / 'benches/refbias.spice').resolve()}\n"
            d += "evddb vddb 0 vdd 0 1\nxbias vddb 0 vbn_f vbp_f mcml_refbias\n"
            # bias pin current probes
            d += "vprobe_vbn vbn_f vbn 0\nvprobe_vbp vbp_f vbp 0\n"
            nodes.update(VBN="vbn", VBP="vbp")
            if inputs is None:
                d += f"vin_n in_n 0 {drive_n}\n"
            nodes[self.inp_n] = "in_n"
        d += f"vin in 0 {drive}\n" if inputs is None else inputs
        nodes[self.inp] = "in"
        for p, v in self.holds.items():
            d += f"vhold_{p.lower()} hold_{p.lower()} 0 {v:.6g}\n"
            nodes[p] = f"hold_{p.lower()}"
        conn = [nodes.get(p, p.lower()) for p in self.ports]
        d += f"xdut {' '.join(conn)} {self.name}\n"
        for p in self.ports:
            if p not in nodes:
                d += f"cload_{p.lower()} {p.lower()} 0 {load_pf * 1e-12:.6g}\n"
        d += OPTIONS + "\n.control\nset wr_singlescale\n" + analysis + ".endc\n.end\n"
        return d


def prbs_run(cell, work, rate=BIT_RATE, load_pf=LOAD_PF, slew_ns=SLEW_NS):
    """The PRBS bench over one PRBS7 period: energy per bit in J, rising input edges, the
    supply current's peak, valley and peak-to-peak in A, and the waveforms of that period
    (t from the period's start, supply current, outputs)."""
    bits = prbs7()
    period = 1.0 / rate
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    t0 = 4 * period
    seq = [bits[0]] * 4 + bits + [bits[-1]]
    pts = pwl(seq, period, ramp, cell.lo, cell.hi, 0.0)
    pts_n = [(t, cell.lo + cell.hi - v) for t, v in pts]
    tstop = (len(seq)) * period
    outs = cell.outs if cell.mcml else [cell.out]
    vecs = " ".join(f"v({o.lower()})" for o in outs)
    an = (f"tran {period / 50:.6g} {tstop:.6g} 0 {period / PRBS_STEPS:.6g}\n"
          f"wrdata prbs.txt i(vvdd) {vecs}\n")
    out = cell.deck(f"prbs {cell.name}", _pwl_text(pts), _pwl_text(pts_n), load_pf, an)
    ngspice.run(out, work, "prbs.sp")
    names = ["ivdd"] + [f"v_{o.lower()}" for o in outs]
    w = measure.read_wrdata(Path(work) / "prbs.txt", names)
    t1 = t0 + PRBS_BITS * period
    e = measure.integrate(w["t"], [-cell.vdd * i for i in w["ivdd"]], t0, t1)
    rises = sum(1 for a, b in zip(seq[3:], seq[4:4 + PRBS_BITS]) if b and not a)
    keep = [k for k, t in enumerate(w["t"]) if t0 <= t <= t1]
    supply = [-w["ivdd"][k] for k in keep]
    wave = {"t": [w["t"][k] - t0 for k in keep], "supply": supply}
    for o in outs:
        wave[o] = [w[f"v_{o.lower()}"][k] for k in keep]
    edges = [(k * period, "rising" if seq[k] else "falling") for k in range(1, len(seq))
             if seq[k] != seq[k - 1]]

    def nearest(k):
        t = w["t"][keep[k]]
        at, kind = min(edges, key=lambda e: abs(e[0] - t))
        return t - at, kind

    hi = max(range(len(supply)), key=supply.__getitem__)
    lo = min(range(len(supply)), key=supply.__getitem__)
    return dict(e_bit=e / PRBS_BITS, rises=rises, peak=supply[hi], valley=supply[lo],
                pp=supply[hi] - supply[lo], peak_at=nearest(hi), valley_at=nearest(lo),
                wave=wave)


def toggles_ok(cell, work, f, load_pf=LOAD_PF, slew_ns=SLEW_NS, periods=8):
    """True when, at input frequency f, the output keeps 90 % of its DC swing over the last
    two periods and sits on the right side of its midpoint at the end of every half period."""
    period = 1.0 / f
    ramp = min(slew_ns * 1e-9 / ch.RAMP_SHARE, period / 4)
    bits = [1, 0] * periods
    pts = pwl([0] * 2 + bits, period / 2, ramp, cell.lo, cell.hi, 0.0)
    pts_n = [(t, cell.lo + cell.hi - v) for t, v in pts]
    tstop = (len(bits) + 2) * period / 2
    an = (f"tran {period / 200:.6g} {tstop:.6g} 0 {period / 100:.6g}\n"
          f"wrdata tog.txt v({cell.out.lower()})\n")
    ngspice.run(cell.deck(f"toggle {cell.name} {f:.4g} Hz", _pwl_text(pts), _pwl_text(pts_n),
                          load_pf, an), work, "tog.sp")
    w = measure.read_wrdata(Path(work) / "tog.txt", ["y"])
    t, y = w["t"], w["y"]
    t_last = tstop - 2 * period
    tail = [v for tt, v in zip(t, y) if tt >= t_last]
    if not tail:
        raise SheetError("toggle run too short to read its last periods")
    lo_dc, hi_dc = cell.dc_levels
    if max(tail) - min(tail) < 0.9 * (hi_dc - lo_dc):
        return False
    mid = (lo_dc + hi_dc) / 2
    seq = [0] * 2 + bits
    for k in range(2, len(seq)):
        # The end of bit k, where the output has had the whole half period to follow it.
        v = _sample(t, y, (k + 1) * period / 2 - period / 50)
        if (v > mid) != (bool(seq[k]) == (cell.sense > 0)):
            return False
    return True


def _sample(t, y, x):
    for k in range(1, len(t)):
        if t[k] >= x:
            return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
    return y[-1]


def toggle_rate(cell, work, steps=TOGGLE_STEPS, bounds=TOGGLE_BOUNDS, toggles=None):
    """Highest passing frequency by geometric bisection, `steps` runs at most after the two
    bounds; the lower bound must pass and the upper fail, else it is an error. `toggles`
    (cell, folder, f) judges one run, toggles_ok unless given."""
    toggles = toggles or toggles_ok
    lo, hi = bounds
    if not toggles(cell, Path(work) / "lo", lo):
        raise SheetError(f"{cell.name} does not toggle even at {lo:.3g} Hz")
    if toggles(cell, Path(work) / "hi", hi):
        raise SheetError(f"{cell.name} still toggles at {hi:.3g} Hz: raise the bound")
    for k in range(steps):
        mid = math.sqrt(lo * hi)
        if toggles(cell, Path(work) / f"b{k}", mid):
            lo = mid
        else:
            hi = mid
    return lo, hi


def dc_levels(cell, work):
    """The output's DC 0 and 1 with the switching input held at each level."""
    an = "op\nlet y1 = v({o})\necho \"lev = $&y1\"\nalter vin dc = {lo}\n".format(
        o=cell.out.lower(), lo=cell.lo)
    if cell.mcml:
        an += f"alter vin_n dc = {cell.hi}\n"
    an += f"op\nlet y0 = v({cell.out.lower()})\necho \"lev = $&y0\"\n"
    out = ngspice.run(cell.deck(f"dc {cell.name}", f"{cell.hi}", f"{cell.lo}", LOAD_PF, an),
                      work, "dc.sp")
    at_hi, at_lo = ngspice.figures(out, ["lev"])["lev"]
    return tuple(sorted((at_lo, at_hi)))


def mcml_levels(cell, desc, work):
    """Operating points of an MCML cell in every input state at the weakest levels:
    ({state: {output: V}}, {bias pin: V}, {bias pin: largest current drawn in A})."""
    sources = {cell.inp: "vin", cell.inp_n: "vin_n"}
    sources.update({p: f"vhold_{p.lower()}" for p in cell.holds})
    states = cells.states(desc)
    an = ""
    for state, lv in states:
        for pin, v in cells.pin_levels(desc, lv).items():
            an += f"alter {sources[pin]} dc = {cell.hi if v else cell.lo:.6g}\n"
        an += "op\n"
        for o in cell.outs:
            an += f'let x = v({o.lower()})\necho "lev_{state}_{o} = $&x"\n'
        for b in desc["bias"]:
            an += (f'let x = v({b.lower()})\necho "bias_{b} = $&x"\n'
                   f'let x = i(vprobe_{b.lower()})\necho "ibias_{b} = $&x"\n')
    out = ngspice.run(cell.deck(f"levels {cell.name}", f"{cell.hi}", f"{cell.lo}", LOAD_PF, an),
                      work, "levels.sp")
    keys = [f"lev_{s}_{o}" for s, _ in states for o in cell.outs]
    keys += [f"{k}_{b}" for k in ("bias", "ibias") for b in desc["bias"]]
    f = ngspice.figures(out, keys)
    levels = {s: {o: f[f"lev_{s}_{o}"][0] for o in cell.outs} for s, _ in states}
    bias = {b: f[f"bias_{b}"][0] for b in desc["bias"]}
    ibias = {b: max(abs(x) for x in f[f"ibias_{b}"]) for b in desc["bias"]}
    return levels, bias, ibias


def weakest_levels(desc, levels):
    """{output: (its highest 0, its lowest 1)} over every input state."""
    got = {}
    for o, fn in desc["function"].items():
        ones, zeros = [], []
        for state, lv in cells.states(desc):
            on = cells.evaluate(fn, cells.pin_levels(desc, lv))
            (ones if on else zeros).append(levels[state][o])
        got[o] = (max(zeros), min(ones))
    return got


def arc_levels(desc, levels, switch, out):
    """(output's level with `switch` at 0, with it at 1), the other pairs at their side
    states: the two levels between which the characteriser takes the output's 50 %."""
    side = desc["side_states"][switch]
    return tuple(levels[cells.state_name(desc, {**side, switch: v})][out] for v in (0, 1))


def dc_transfer(cell, work, span=DC_SPAN, step=DC_STEP):
    """DC sweep of the switching pair about the middle of the weakest levels:
    (A - A_N, Y - Y_N, Y) in V, Y standing for the first output and Y_N for the second."""
    cm = (cell.lo + cell.hi) / 2
    inputs = (f"vdiff diff 0 dc 0\nbin in 0 v = {cm:.6g} + v(diff) / 2\n"
              f"bin_n in_n 0 v = {cm:.6g} - v(diff) / 2\n")
    o, o_n = (x.lower() for x in cell.outs[:2])
    an = (f"dc vdiff {-span:.6g} {span:.6g} {step:.6g}\nlet vd = v({o}) - v({o_n})\n"
          f"let vy = v({o})\nwrdata dc.txt vd vy\n")
    ngspice.run(cell.deck(f"dc transfer {cell.name}", "0", "0", LOAD_PF, an, inputs), work,
                "transfer.sp")
    w = measure.read_wrdata(Path(work) / "dc.txt", ["vd", "vy"])
    return w["t"], w["vd"], w["vy"]


def trip_offset(x, y, levels, pct=50):
    """The differential input at which an output crosses pct % of the way between its two
    levels, with the sense of its slope: (V, +1 rising with x or -1 falling)."""
    lo, hi = levels
    level = measure.share(lo, hi, pct)
    rising = y[-1] > y[0]
    try:
        return measure.crossing(x, y, level, rising, after=x[0]), 1 if rising else -1
    except measure.MeasureError:
        raise SheetError(f"the DC sweep never crosses {level:.4g} V, {pct:g} % of the "
                         f"output's levels") from None


def slow_ramp(name, desc, corner, levels, work, slew_ns=SLOW_RAMP_NS):
    """The characteriser's own timing deck for the first pair at slew_ns, read at its
    smallest load: the first output's delays at 50 % of each pin's swing, and the delays from
    A - A_N = 0 to Y - Y_N = 0, in s keyed by the input's edge."""
    netlist = ROOT / f"build/extracted/{name}.spice"
    ports = ch.subckt_ports(netlist, name)
    pair = desc["pairs"][0]
    deck, files, _ = ch.timing_deck(name, ports, desc, corner, netlist, pair, slew_ns, "slow")
    ngspice.run(deck, work, "timing.sp", runs=len(files))
    outs = list(desc["outputs"])
    o, o_n = outs[0], outs[1]
    sense = desc["outputs"][o]
    lo, hi = ch.levels(corner["vdd"])
    lv0, lv1 = arc_levels(desc, levels, pair[0], o)
    names = ["in", "in_n"] + [x.lower() for x in outs] + ["iin", "iin_n", "ivdd"]
    single, diff = {}, {}
    for c, edge, f in files:
        if c != min(ch.LOADS_PF):
            continue
        w = measure.read_wrdata(Path(work) / f, names)
        t = w["t"]
        up = edge == "rise"
        o_up = up == (sense > 0)
        single[edge] = measure.delay(t, w["in"], w[o.lower()], (lo, hi),
                                     (min(lv0, lv1), max(lv0, lv1)), up, o_up,
                                     ch.INPUT_THRESHOLD_PCT, ch.OUTPUT_THRESHOLD_PCT)
        vin = [a - b for a, b in zip(w["in"], w["in_n"])]
        vout = [a - b for a, b in zip(w[o.lower()], w[o_n.lower()])]
        diff[edge] = (measure.crossing(t, vout, 0.0, o_up, after=t[0])
                      - measure.crossing(t, vin, 0.0, up, after=t[0]))
    return single, diff


def lib_corner_entry(lib_text, cell, pin, rel, table, when, source):
    """A table's entry at its slowest input slew and smallest load, with that slew and load."""
    i1, i2, rows = lib_table(lib_text, cell, pin, rel, table, when, source)
    return rows[-1][0], i1[-1], i2[0]


def lib_least_delay(lib_text, cell, source="the Liberty"):
    """The least cell_rise or cell_fall entry of any arc of a cell, in ns, with its table."""
    body = ch_cell(lib_text, cell, source)
    least = None
    for m in re.finditer(r"\b(cell_rise|cell_fall)\s*\(\s*\w+\s*\)\s*\{(.*?)\}", body, re.S):
        vals = re.search(r"values\s*\((.*?)\)\s*;", m.group(2), re.S)
        if not vals:
            raise SheetError(f"{source}: a {m.group(1)} of {cell} has no values")
        for v in re.findall(r"[-+0-9.eE]+", vals.group(1)):
            if least is None or float(v) < least[0]:
                least = (float(v), m.group(1))
    if least is None:
        raise SheetError(f"{source}: {cell} has no cell_rise or cell_fall")
    return least


def kit_peak_hand(lib_text, cell, out, rel, vdd, source, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """The kit cell's rising output edge as C dV/dt: (the load plus the cell's own output
    capacitance) times 60 % of VDD over the Liberty's 20-80 % rise time at slew_ns and load_pf.
    The own capacitance is where the rise time, straight in load between the table's two
    loads around load_pf, would reach zero. Returns (A, own capacitance pF, rise time ns)."""
    i1, i2, rows = lib_table(lib_text, cell, out, rel, "rise_transition", None, source)
    b = next((k for k in range(1, len(i2)) if i2[k] >= load_pf), None)
    if b is None or i2[0] > load_pf:
        raise SheetError(f"{source}: load {load_pf} pF lies outside {cell}'s rise_transition")
    ta, tb = (interp(i1, i2, rows, slew_ns, c) for c in (i2[b - 1], i2[b]))
    slope = (tb - ta) / (i2[b] - i2[b - 1])
    if slope <= 0:
        raise SheetError(f"{source}: {cell}'s rise_transition does not grow with load")
    t_rise = interp(i1, i2, rows, slew_ns, load_pf)
    own = t_rise / slope - load_pf
    return (load_pf + own) * 1e-12 * 0.6 * vdd / (t_rise * 1e-9), own, t_rise


def kit_delay(cell, work, load_pf=LOAD_PF, slew_ns=SLEW_NS):
    """The kit cell's delays in s from a straight ramp at slew_ns, load_pf on the output,
    keyed by the output's edge."""
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    res = {}
    for edge, (a, b) in (("rise", (0.0, cell.vdd)), ("fall", (cell.vdd, 0.0))):
        an = f"tran 1p 1n 0 5p\nwrdata d.txt v(in) v({cell.out.lower()})\n"
        drive = f"pwl(0 {a} 100p {a} {100e-12 + ramp:.6g} {b})"
        ngspice.run(cell.deck(f"delay {cell.name}", drive, "0", load_pf, an), Path(work) / edge,
                    "d.sp")
        w = measure.read_wrdata(Path(work) / edge / "d.txt", ["a", "x"])
        up = edge == "rise"
        out_up = up == (cell.sense > 0)
        res["rise" if out_up else "fall"] = measure.delay(
            w["t"], w["a"], w["x"], (0.0, cell.vdd), (0.0, cell.vdd), up, out_up)
    return res


def lone_load(name, corner, work):
    """(replica tail current in A, lone load drop in V at that current): one of the cell's
    loads alone, its PMOS (the schematic's XML) with its gate on the fixture's VBP in parallel
    with its rppd (XRL), both from VDD."""
    lines = {}
    for ln in (ROOT / f"cells/{name}/{name}.spice").read_text().splitlines():
        w = ln.split()
        if w and w[0] in ("XML", "XRL"):
            lines[w[0]] = w
    if set(lines) != {"XML", "XRL"}:
        raise SheetError(f"the schematic of {name} lacks its load PMOS XML or rppd XRL")
    pm = lines["XML"]
    rp = lines["XRL"]
    d = f"* lone load\n" + ngspice.header(corner)
    d += f".include {(ROOT / 'benches/refbias.spice').resolve()}\n"
    d += "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
    d += f"xload dl vbp vdd vdd {' '.join(pm[5:])}\n"
    d += f"xres vdd dl vdd {' '.join(rp[4:])}\n"
    d += "isink dl 0 0\n"
    d += (".control\nop\nlet irep = i(v.xbias.vmrt)\necho \"irep = $&irep\"\n"
          "alter isink dc = irep\nop\nlet drop = {vdd} - v(dl)\n".format(vdd=corner["vdd"]) +
          'echo "drop = $&drop"\n.endc\n.end\n')
    f = ngspice.figures(ngspice.run(d, work, "lone.sp"), ["irep", "drop"])
    return f["irep"][0], f["drop"][0]


def mirror_ratio(name):
    """W/L of the cell's tail (its schematic's XMT) over W/L of the replica's tail, which the
    fixture holds at the reference current."""
    def wl(path, dev):
        for ln in Path(path).read_text().splitlines():
            w = ln.split()
            if w and w[0] == dev:
                p = dict(x.split("=") for x in w[6:] if "=" in x)
                return _si(p["w"]) / _si(p["l"])
        raise SheetError(f"no device {dev} in {path}")
    return wl(ROOT / f"cells/{name}/{name}.spice", "XMT") / wl(
        ROOT / "benches/refbias.spice", "xrt")


def _si(s):
    m = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", s)
    if not m:
        raise SheetError(f"cannot read size {s!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


def read_liberty(path):
    """A Liberty file's text; one cut short or garbled names the file, cell, pin and table."""
    from ensteer import verilog as vg
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SheetError(f"cannot read {path}: {e}") from None
    try:
        vg._whole(text, str(path))
    except vg.VerilogError as e:
        raise SheetError(str(e)) from None
    return text


def _lib_block(text, head, what, source):
    from ensteer import verilog as vg
    try:
        return vg._block(text, head)
    except vg.VerilogError:
        raise SheetError(f"{source}: no {what}") from None


def _attr(group, name):
    """A group's own simple attribute, quotes stripped, or None."""
    from ensteer import verilog as vg
    m = re.search(rf"\b{name}\s*:\s*(\"[^\"]*\"|[^;\s]+)\s*;", vg._own(group))
    return m.group(1).strip('"') if m else None


def lib_group(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(group, its `when` or "") of the arc of output `pin` from `rel` that holds `table`.
    With `when` given ("" for none) the group must carry exactly that condition; with None the
    group without a `when` is taken, else the first (the kit's own Liberty)."""
    from ensteer import verilog as vg
    body = _lib_block(lib_text, rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)", f"cell {cell}", source)
    pbody = _lib_block(body, rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)", f"pin {cell}/{pin}", source)
    kind = r"internal_power" if table.endswith("_power") else r"timing"
    found = []
    for g in vg._groups(pbody, rf"\b{kind}\s*\(\s*\)"):
        related = (_attr(g, "related_pin") or "").split()
        if rel in related and re.search(rf"\b{table}\s*\(", g):
            found.append((g, re.sub(r"\s+", "", _attr(g, "when") or "")))
    if not found:
        raise SheetError(f"{source}: no {table} of {cell}/{pin} from {rel}")
    if when is not None:
        want = re.sub(r"\s+", "", when)
        for g, w in found:
            if w == want:
                return g, w
        raise SheetError(f"{source}: no {table} of {cell}/{pin} from {rel} when "
                         f"{want or '(none)'}; the Liberty has "
                         f"{', '.join(w or '(none)' for _, w in found)}")
    for g, w in found:
        if not w:
            return g, w
    return found[0]


def lib_table(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(index_1, index_2, rows) of one table of one arc in a Liberty file, its group chosen
    as lib_group chooses."""
    g, _ = lib_group(lib_text, cell, pin, rel, table, when, source)
    tb = _lib_block(g, rf"\b{table}\s*\(\s*\w+\s*\)", f"{table} of {cell}/{pin}", source)
    return table_values(tb, f"{table} of {cell}/{pin} from {rel}", source)


def table_values(tb, what, source):
    """(index_1, index_2, rows) of one table group's text; `what` names it in errors."""
    try:
        i1 = [float(x) for x in re.search(r'index_1\s*\(\s*"([^"]*)"', tb).group(1).split(",")]
        i2 = [float(x) for x in re.search(r'index_2\s*\(\s*"([^"]*)"', tb).group(1).split(",")]
        rows = [[float(x) for x in r.split(",")] for r in
                re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", tb, re.S).group(1))]
    except (AttributeError, ValueError):
        raise SheetError(f"{source}: cannot read {what}") from None
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise SheetError(f"{source}: {what} does not fit its index")
    return i1, i2, rows


def lib_at(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(value at SLEW_NS and LOAD_PF, the group's `when`)."""
    _, w = lib_group(lib_text, cell, pin, rel, table, when, source)
    return interp(*lib_table(lib_text, cell, pin, rel, table, w, source), SLEW_NS, LOAD_PF), w


def pin_capacitance(lib_text, cell, pin, source="the Liberty"):
    """A pin's capacitance in pF."""
    body = _lib_block(lib_text, rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)", f"cell {cell}", source)
    pbody = _lib_block(body, rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)", f"pin {cell}/{pin}", source)
    c = _attr(pbody, "capacitance")
    try:
        return float(c)
    except (TypeError, ValueError):
        raise SheetError(f"{source}: pin {cell}/{pin} has no capacitance") from None


def interp(i1, i2, rows, x1, x2):
    """Bilinear interpolation inside a Liberty table (no extrapolation)."""
    def bracket(idx, x):
        if not idx[0] <= x <= idx[-1]:
            raise SheetError(f"{x} lies outside the table's index {idx[0]} .. {idx[-1]}")
        for k in range(1, len(idx)):
            if x <= idx[k]:
                return k - 1, (x - idx[k - 1]) / (idx[k] - idx[k - 1])
        return len(idx) - 2, 1.0
    a, fa = bracket(i1, x1)
    b, fb = bracket(i2, x2)
    top = rows[a][b] * (1 - fb) + rows[a][b + 1] * fb
    bot = rows[a + 1][b] * (1 - fb) + rows[a + 1][b + 1] * fb
    return top * (1 - fa) + bot * fa


def within(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def report_run(report):
    """(report, the run's name for the sheet); an unreadable report names its file."""
    try:
        r = json.loads(Path(report).read_text())
        run = f"signoff {r['version']} run"
        verdict, checks = r["verdict"], r["checks"]
    except OSError as e:
        raise SheetError(f"cannot read {report}: {e}") from None
    except ValueError as e:
        raise SheetError(f"{report}: not JSON ({e})") from None
    except (KeyError, TypeError) as e:
        raise SheetError(f"{report}: no {e} in the report") from None
    if not isinstance(checks, dict):
        raise SheetError(f"{report}: its checks are not a table")
    when = datetime.datetime.fromtimestamp(Path(report).stat().st_mtime, datetime.timezone.utc)
    return r, f"{run} of {when:%Y-%m-%d} (verdict {verdict})"


def spec_check(report, rows=None):
    """'pass', 'was not run' (a `signoff run --only` that left it out) or 'did not pass'. An
    open check passes for a cell when every row of the cell's (`rows`) passed, the open items
    lying on the pending list."""
    if "spec" in (report.get("not_run") or []) or "spec" not in report["checks"]:
        return "was not run"
    check = report["checks"]["spec"] or {}
    status = str(check.get("status", "")).lower()
    if status == "pass":
        return "pass"
    if status != "open" or rows is None:
        return "did not pass"
    state = {}
    for item in check.get("items") or []:
        state.setdefault(item.get("name"), []).append(str(item.get("status", "")).lower())
    own = [state.get(r) for r in rows]
    return "pass" if all(s and set(s) == {"pass"} for s in own) else "did not pass"


LEVERS = [("first_method", "straight ramps, output at 50 % (the first method)"),
          ("output_52", "straight ramps, output at 52 %"),
          ("output_54", "straight ramps, output at 54 % (taken)"),
          ("output_56", "straight ramps, output at 56 %"),
          ("shape_50", "the chain's edge shape, output at 50 %"),
          ("shape_54", "the chain's edge shape, output at 54 %"),
          ("output_54_receiver_caps", "output at 54 %, each input's receiver capacitance "
                                      "(outside `arcs`' factor of 1.35)")]
LEVER_RUNS = "study/paths/runs/levers_{corner}.txt"
PATH_RUNS = "build/paths/{corner}/paths.json"
PATH_LIMIT_PCT = 10


def path_method(corners):
    """{corner: {'levers': {tag: (least, greatest error %)}, 'crossing': median %,
    'bench': (least, greatest, outside the limit, paths)}} from the path study's committed runs
    and the path bench's run (make paths)."""
    got = {}
    for c in corners:
        lever_file = ROOT / LEVER_RUNS.format(corner=c)
        try:
            text = lever_file.read_text()
        except OSError as e:
            raise SheetError(f"cannot read {lever_file}: {e}") from None
        keys = ["output_crossing_median_pct"] + [f"{t}_error_{m}_pct" for t, _ in LEVERS
                                                  for m in ("min", "max")]
        try:
            fig = {k: v[-1] for k, v in ngspice.figures(text, keys).items()}
        except ngspice.SpiceError as e:
            raise SheetError(f"{lever_file}: {e}") from None
        bench_file = ROOT / PATH_RUNS.format(corner=c)
        try:
            rows = json.loads(bench_file.read_text())["rows"]
            errors = [float(r["error_pct"]) for r in rows]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise SheetError(f"cannot read the path bench's rows in {bench_file}: {e}") from None
        if not errors:
            raise SheetError(f"{bench_file}: no paths")
        got[c] = {"levers": {t: (fig[f"{t}_error_min_pct"], fig[f"{t}_error_max_pct"])
                             for t, _ in LEVERS},
                  "crossing": fig["output_crossing_median_pct"],
                  "bench": (min(errors), max(errors),
                            sum(abs(e) > PATH_LIMIT_PCT for e in errors), len(errors))}
    return got


def check_inputs(report, report_path, paths):
    """Each file the sheet reads as signoff's must be the one the run hashed."""
    inputs = report.get("inputs") or {}
    for p in paths:
        full = Path(p).resolve()
        rel = str(full.relative_to(ROOT)) if full.is_relative_to(ROOT) else str(full)
        if rel not in inputs:
            raise SheetError(f"{report_path}: the signoff run did not read {rel}; "
                             f"run signoff again")
        if hashlib.sha256(Path(p).read_bytes()).hexdigest() != inputs[rel]:
            raise SheetError(f"{rel} changed after the signoff run of {report_path}; "
                             f"run signoff again")


def spec_lists(path):
    """{(row, corner): [values]} of signoff's spec/values.csv, in file order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise SheetError(f"cannot read {path}: {e}") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise SheetError(f"{path}:1: expected the header row,where,value")
    vals = {}
    for k, ln in enumerate(lines[1:], 2):
        if not ln.strip():
            continue
        w = ln.split(",")
        if len(w) < 3:
            raise SheetError(f"{path}:{k}: cannot read {ln!r}")
        try:
            v = float(w[2])
        except ValueError:
            raise SheetError(f"{path}:{k}: value {w[2]!r} is not a number") from None
        if not math.isfinite(v):
            raise SheetError(f"{path}:{k}: value {w[2]!r} is not finite")
        vals.setdefault((w[0], w[1]), []).append(v)
    return vals


def spec_values(path):
    """{(row, corner): value} of signoff's spec/values.csv, the last where a row repeats."""
    return {k: v[-1] for k, v in spec_lists(path).items()}


def spec_rows(name, names):
    """{bare row: row as signoff names it} of one cell among the rows `names`."""
    if name not in SPEC_PREFIX:
        raise SheetError(f"no spec row prefix for {name} in datasheet.py")
    prefix = SPEC_PREFIX[name]
    others = [p for c, p in SPEC_PREFIX.items() if c != name and p and p != prefix]
    got = {}
    for n in names:
        if n in LIBRARY_ROWS:
            continue
        if prefix and n.startswith(prefix):
            got[n[len(prefix):]] = n
        elif not prefix and not any(n.startswith(p) for p in others):
            got[n] = n
    return got


def spec_figure(spec, rows, bare, corner, path):
    """Every value of one of the cell's rows at one corner; a missing one names the file."""
    if bare not in rows:
        raise SheetError(f"{path}: the cell has no row {bare}")
    vals = spec.get((rows[bare], corner))
    if not vals:
        raise SheetError(f"{path}: no row {rows[bare]} at {corner}")
    return vals


def arcs_items(report, name, path):
    """The `arcs` items of one cell that failed, by kind; the sheet reads delay, slew and
    capacitance from the Liberty, so a failure among those stops it."""
    items = (report["checks"].get("arcs") or {}).get("items")
    if not items:
        raise SheetError(f"{path}: the signoff run holds no `arcs` items")
    failed = {}
    for i in items:
        parts = str(i.get("name", "")).split("/")
        if parts[0] == name and len(parts) > 2 and i.get("status") != "pass":
            failed.setdefault(parts[2], []).append(i)
    used = sorted(k for k in failed if k in ("delay", "slew", "capacitance"))
    if used:
        raise SheetError(f"{path}: `arcs` failed on {name}'s {', '.join(used)}; no datasheet "
                         f"from its Liberty")
    return failed


def mean(v):
    return sum(v) / len(v)


def kit_liberty(cname, corner, corners):
    """The kit's Liberty for a corner: its own name, else the corner of the same process,
    voltage and temperature (the kit's cells carry no resistor, so the resistor corner does
    not change them)."""
    folder = Path(ngspice.kit_dir()) / "libs.ref/sg13g2_stdcell/lib"
    same = [cname] + [n for n, c in corners.items() if n != cname and
                      all(c[k] == corner[k] for k in ("process", "vdd", "temp"))]
    for n in same:
        path = folder / f"sg13g2_stdcell_{n}.lib"
        if path.is_file():
            return path
    raise SheetError(f"no kit Liberty for corner {cname} in {folder}")


def ch_cell(lib_text, cell, source="the Liberty"):
    return _lib_block(lib_text, rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)", f"cell {cell}", source)


def _kit_area(kit):
    lef = Path(ngspice.kit_dir()) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    m = re.search(rf"MACRO {re.escape(kit)}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                  lef.read_text(), re.S)
    if not m:
        raise SheetError(f"{lef}: no SIZE of {kit}")
    return float(m.group(1)) * float(m.group(2))


def mcml_corner(name, desc, cname, corner, spec, rows_of, work):
    """The MCML cell's figures at one corner, and the cross-checks at CHECK_CORNER."""
    from ensteer import liberty
    lib_path = ROOT / f"build/lib/ensteer_mcml_{cname}.lib"
    lib = read_liberty(lib_path)
    src = str(lib_path.relative_to(ROOT))
    c = Cell(name, corner, desc)
    c.dc_levels = dc_levels(c, work / "dc")
    levels, bias, ibias = mcml_levels(c, desc, work / "levels")
    swing = spec_figure(spec, rows_of, "swing", cname, VALUES)
    tails = [v * 1e-6 for v in spec_figure(spec, rows_of, "tail_current", cname, VALUES)]
    vbp = spec_figure(spec, rows_of, "vbp", cname, VALUES)
    gain = spec_figure(spec, rows_of, "gain", cname, VALUES)
    prbs = prbs_run(c, work / "prbs")
    e_bit = prbs["e_bit"]
    f_lo, f_hi = toggle_rate(c, work / "toggle")
    o = c.out
    delays = {}
    for t, _ in desc["pairs"]:
        when = liberty._when(desc, desc["side_states"][t])
        delays[t] = {e: lib_at(lib, name, o, t, f"cell_{e}", when, src)[0]
                     for e in ("rise", "fall")}
    when0 = liberty._when(desc, desc["side_states"][c.inp])
    sr = lib_at(lib, name, o, c.inp, "rise_transition", when0, src)[0]
    sf = lib_at(lib, name, o, c.inp, "fall_transition", when0, src)[0]
    caps = {p: pin_capacitance(lib, name, p, src)
            for p in [q for pair in desc["pairs"] for q in pair] + list(desc["bias"])}
    max_load = {x: _attr(_lib_block(ch_cell(lib, name, src), rf"\bpin\s*\(\s*{x}\s*\)",
                                    f"pin {name}/{x}", src), "max_capacitance")
                for x in desc["outputs"]}

    # DC transfer, trip offset and the slow ramp
    x, vd, vy = dc_transfer(c, work / "transfer")
    lv = arc_levels(desc, levels, c.inp, o)
    x0, _ = trip_offset(x, vy, lv, ch.OUTPUT_THRESHOLD_PCT)
    y_bal = _sample(x, vy, 0.0)
    slow_rise, s_slew, s_load = lib_corner_entry(lib, name, o, c.inp, "cell_rise", when0, src)
    slow_fall, _, _ = lib_corner_entry(lib, name, o, c.inp, "cell_fall", when0, src)
    single, diff = slow_ramp(name, desc, corner, levels, work / "slow_ramp")
    slow = dict(x0=x0, y_bal=y_bal, mid=measure.share(min(lv), max(lv), ch.OUTPUT_THRESHOLD_PCT), lib_rise=slow_rise * 1e-9,
                lib_fall=slow_fall * 1e-9, lib_slew=s_slew, lib_load=s_load,
                least=lib_least_delay(lib, name, src), rise=single["rise"],
                fall=single["fall"], diff=diff)
    row = dict(corner=cname, vdd=corner["vdd"], swing=swing, tail=tails, delays=delays,
               e_bit=e_bit, f=f_lo, f_hi=f_hi, sr=sr, sf=sf, caps=caps, max_load=max_load,
               levels=weakest_levels(desc, levels), bias=bias, ibias=ibias, vbp=vbp, gain=gain,
               in_levels=(c.lo, c.hi), pp=prbs["pp"], peak=prbs["peak"],
               valley=prbs["valley"], mean_supply=e_bit * BIT_RATE / corner["vdd"],
               wave=prbs["wave"] if cname == CHECK_CORNER else None,
               transfer=(x, vd), slow=slow)
    checks = []
    if cname == CHECK_CORNER:
        i_tail = mean(tails)
        sw = mean(swing)
        tau = (sr + sf) / 2 * 1e-9 / math.log(4)
        f_model = 1 / (4 * tau * math.atanh(0.9))
        i_rep, drop = lone_load(name, corner, work / "lone")
        i_mirror = mirror_ratio(name) * IREF
        e_hand = corner["vdd"] * i_tail / BIT_RATE
        checks = [
            ("swing", f"{sw:.3f} V",
             f"lone load at the fixture's VBP carrying the replica's {i_rep * 1e6:.1f} uA: "
             f"drop {drop:.3f} V", 0.20, within(sw, drop, 0.20)),
            ("tail current", f"{i_tail * 1e6:.1f} uA",
             f"tail W/L over the replica's, {mirror_ratio(name):.4f} x 100 uA = "
             f"{i_mirror * 1e6:.1f} uA", 0.05,
             within(i_tail, i_mirror, 0.05)),
            ("energy per bit", f"{e_bit * 1e15:.1f} fJ",
             f"VDD x I / bit rate = {e_hand * 1e15:.1f} fJ", 0.05, within(e_bit, e_hand, 0.05)),
            ("max toggle rate", f"{f_lo / 1e9:.2f} GHz",
             f"1 / (4 tau atanh 0.9), tau = mean Liberty slew / ln 4 = {tau * 1e12:.1f} ps: "
             f"{f_model / 1e9:.2f} GHz", 0.30, within(f_lo, f_model, 0.30)),
        ]
    return row, checks


def kit_corner(kit, desc, cname, corner, corners, work):
    """The kit cell's figures at one corner: the first pair's input switches for energy and
    toggle rate, each input in turn for delay, the others held at their side states."""
    klib_path = kit_liberty(cname, corner, corners)
    klib = read_liberty(klib_path)
    src = klib_path.name
    trues = [t for t, _ in desc["pairs"]]
    kc0 = Cell(kit, corner, desc, trues[0])
    fn = _attr(_lib_block(ch_cell(klib, kit, src), rf"\bpin\s*\(\s*{kc0.out}\s*\)",
                          f"pin {kit}/{kc0.out}", src), "function")
    if not fn:
        raise SheetError(f"{src}: pin {kit}/{kc0.out} has no function")
    delays, lib_delays, whens, caps = {}, {}, {}, {}
    for t in trues:
        kc = Cell(kit, corner, desc, t, fn)
        delays[t] = kit_delay(kc, work / f"kit_delay_{t.lower()}")
        lib_delays[t], whens[t] = {}, {}
        for e in ("rise", "fall"):
            v, w = lib_at(klib, kit, kc.out, t, f"cell_{e}", None, src)
            lib_delays[t][e], whens[t][e] = v * 1e-9, w
        caps[t] = pin_capacitance(klib, kit, t, src)
    kc = Cell(kit, corner, desc, trues[0], fn)
    kc.dc_levels = dc_levels(kc, work / "kit_dc")
    prbs = prbs_run(kc, work / "kit_prbs")
    k_e, k_rises = prbs["e_bit"], prbs["rises"]
    k_f, _ = toggle_rate(kc, work / "kit_toggle")
    kp_r, w_r = lib_at(klib, kit, kc.out, kc.inp, "rise_power", None, src)
    kp_f, w_f = lib_at(klib, kit, kc.out, kc.inp, "fall_power", None, src)
    leak = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", ch_cell(klib, kit, src))
    if not leak:
        raise SheetError(f"{src}: {kit} has no cell_leakage_power")
    k_leak = float(leak.group(1)) * 1e-12
    # From Liberty alone: each rise draws its internal energy and C V^2 from VDD, each
    # fall its internal energy, and leakage runs through every bit (Liberty pJ, pW).
    k_hand = (k_rises * (kp_r * 1e-12 + LOAD_PF * 1e-12 * corner["vdd"] ** 2)
              + k_rises * kp_f * 1e-12) / PRBS_BITS + k_leak / BIT_RATE
    peak_check = None
    if cname == CHECK_CORNER:
        if kc.sense < 0:
            raise SheetError(f"{kit} inverts {kc.inp}; the peak check reads a rising output")
        i_hand, own, t_rise = kit_peak_hand(klib, kit, kc.out, kc.inp, corner["vdd"], src)
        peak_check = dict(hand=i_hand, own=own, t_rise=t_rise,
                          ok=within(prbs["peak"], i_hand, PEAK_SHARE))
    return dict(corner=cname, lib=src, out=kc.out, holds=kc.holds, e_bit=k_e, e_hand=k_hand,
                f=k_f, delays=delays, lib_delays=lib_delays, whens=whens, power_when=(w_r, w_f),
                caps=caps, e_ok=within(k_e, k_hand, 0.30), pp=prbs["pp"], peak=prbs["peak"],
                valley=prbs["valley"], wave=prbs["wave"] if cname == CHECK_CORNER else None,
                peak_at=prbs["peak_at"], valley_at=prbs["valley_at"], peak_check=peak_check,
                vdd=corner["vdd"])


def spec_table_of(report, spec, rows, corners):
    """[(row, [values a corner], limits, status)] of the rows {bare: row} in a signoff run."""
    items = {i.get("name"): i for i in report["checks"]["spec"].get("items", [])}
    return [(full, [spec.get((full, cn)) for cn in corners], limits_of(items, full),
             items.get(full, {}).get("status", "not in the report")) for full in rows.values()]


def spec_section(title, what, corners, table):
    """A sheet's section of the cell's specification rows, as lines."""
    L = [f"## {title}", ""]
    L += _para(f"The signoff run checked the {what}'s rows below on the extracted netlist. Where "
               "a row gives several values at a corner, the least and greatest are shown.")
    L += ["| row | " + " | ".join(corners) + " | limits | status |",
          "|---|" + "---|" * len(corners) + "---|---|"]
    for full, per, limits, status in table:
        L.append(f"| `{full}` | " + " | ".join(
            _span(v, lambda x: f"{x:.4g}") if v else "none" for v in per)
            + f" | {limits} | {status} |")
    return L + [""]


def checks_lines(checks):
    """The cross-check table's lines, each tolerance as written."""
    L = ["| figure | bench | second calculation | allowed | agrees |", "|---|---|---|---|---|"]
    for fig, val, how, tol, ok in checks:
        L.append(f"| {fig} | {val} | {how} | {tol} | {'yes' if ok else 'NO'} |")
    return L + [""]


def print_checks(checks):
    """Each cross-check on one line; returns how many missed."""
    for fig, val, how, tol, ok in checks:
        print(f"  cross-check {fig}: {val} against {how}: {'agrees' if ok else 'MISSES'}")
    return sum(not ok for *_, ok in checks)


def limits_of(items, full):
    """The limits of a spec row as the signoff report states them."""
    m = re.search(r"\((at (?:least|most)[^)]*)\)", items.get(full, {}).get("text", ""))
    return m.group(1) if m else "not stated in the report"


def make(name, out_dir, work_dir, jobs=1):
    desc = cells.cell(name)
    report, run = report_run(ROOT / REPORT)
    spec = spec_lists(ROOT / VALUES)
    rows_of = spec_rows(name, [r for r, _ in spec])
    spec_state = spec_check(report, list(rows_of.values()))
    if spec_state != "pass":
        raise SheetError(f"{REPORT}: the signoff run's spec check {spec_state} for {name}'s "
                         f"rows; no datasheet from it")
    for bare in ("swing", "tail_current", "vbp", "gain"):
        if bare not in rows_of:
            raise SheetError(f"{VALUES}: no row {SPEC_PREFIX[name]}{bare} of {name}")
    arcs_failed = arcs_items(report, name, REPORT)
    corners = ngspice.corners()
    gds = ROOT / f"build/gds/{name}.gds"
    check_inputs(report, REPORT, [ROOT / f"build/lib/ensteer_mcml_{c}.lib" for c in corners]
                 + [ROOT / f"build/lef/{name}.lef", ROOT / f"cells/{name}/{name}.spice", gds])
    kit = desc["kit_compare"]
    work = Path(work_dir) / name
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        mc = [ex.submit(mcml_corner, name, desc, cn, co, spec, rows_of, work / cn)
              for cn, co in corners.items()]
        kt = [ex.submit(kit_corner, kit, desc, cn, co, corners, work / cn)
              for cn, co in corners.items()]
        results = [f.result() for f in mc]
        kit_rows = [f.result() for f in kt]
    rows = [r for r, _ in results]
    checks = [x for _, c in results for x in c]
    for k in kit_rows:
        pc = k["peak_check"]
        if pc:
            checks.append((f"kit's peak supply current ({kit})", f"{k['peak'] * 1e6:.1f} uA",
                           f"({LOAD_PF * 1e3:.1f} fF load + {pc['own'] * 1e3:.1f} fF own) x "
                           f"0.6 x {k['vdd']:.2f} V / {pc['t_rise'] * 1e3:.1f} ps Liberty "
                           f"rise time = {pc['hand'] * 1e6:.1f} uA", PEAK_SHARE, pc["ok"]))
    from ensteer.liberty import lef_area
    area = lef_area(ROOT / f"build/lef/{name}.lef")
    kit_area = _kit_area(kit)
    items = {i.get("name"): i for i in report["checks"]["spec"].get("items", [])}
    spec_table = spec_table_of(report, spec, rows_of, corners)
    out_dir = Path(out_dir)
    pics = write_pictures(name, desc, gds, rows, kit_rows, out_dir, work)
    text = render(name, desc, run, rows, checks, kit, kit_rows, area, kit_area, spec_table,
                  Path(work_dir), arcs_failed,
                  [k for k, v in report["checks"].items()
                   if str((v or {}).get("status", "")).lower() == "fail"],
                  pics, limits_of(items, rows_of["vbp"]), path_method(list(corners)))
    out = out_dir / f"{name}.md"
    out.write_text(text)
    return out, checks, kit_rows


def _window(t, ys, t_end):
    """(t, y) pairs of one waveform up to t_end."""
    return [(a, b) for a, b in zip(t, ys) if a <= t_end]


def write_pictures(name, desc, gds, rows, kit_rows, out_dir, work):
    """The cell's three pictures beside its sheet: {kind: (file name, size in bytes)}."""
    pic = pictures
    out_dir.mkdir(parents=True, exist_ok=True)
    got = {}

    # layout
    f = f"{name}_layout.png"
    got["layout"] = (f, pic.layout_png(gds, out_dir / f, Path(work) / "layout"))

    # DC transfer at every corner
    outs = list(desc["outputs"])
    first, first_n = desc["pairs"][0]
    lo, hi = rows[0]["in_levels"]
    top = max(abs(v) for r in rows for v in r["transfer"][1])
    top = math.ceil(top * 10 + 0.5) / 10
    panel = pic.Panel((-DC_SPAN, DC_SPAN), (-top, top), f"{first} - {first_n} (V)",
                      f"{outs[0]} - {outs[1]} (V)", height=240)
    for r in rows:
        panel.add(r["corner"], zip(*r["transfer"]))
    panel.mark("x", -(hi - lo), "weakest 0").mark("x", hi - lo, "weakest 1")
    f = f"{name}_transfer.svg"
    got["transfer"] = (f, pic.write_svg(out_dir / f, [panel]))

    # PRBS waveform at the check corner, the kit cell's supply current beside ours
    r = next(x for x in rows if x["corner"] == CHECK_CORNER)
    k = next(x for x in kit_rows if x["corner"] == CHECK_CORNER)
    t_end = PICTURE_BITS / BIT_RATE
    w, kw = r["wave"], k["wave"]
    ns = [t * 1e9 for t in w["t"]]
    kns = [t * 1e9 for t in kw["t"]]
    v_lo = min(min(w[o]) for o in outs)
    v_hi = max(max(w[o]) for o in outs)
    volts = pic.Panel((0, t_end * 1e9), (math.floor(v_lo * 10) / 10, math.ceil(v_hi * 10) / 10),
                      "time from the PRBS period's start (ns)", "output (V)", height=150)
    for o in outs:
        volts.add(o, _window(ns, w[o], t_end * 1e9))
    i_lo = min(0.0, min(kw["supply"]), min(w["supply"])) * 1e6
    i_hi = max(max(kw["supply"]), max(w["supply"])) * 1e6
    amps = pic.Panel((0, t_end * 1e9), (math.floor(i_lo / 50) * 50, math.ceil(i_hi / 50) * 50),
                     "time from the PRBS period's start (ns)", "supply current (uA)", height=150)
    amps.add(desc["kit_compare"], _window(kns, [i * 1e6 for i in kw["supply"]], t_end * 1e9),
             colour="#999999")
    amps.add(name, _window(ns, [i * 1e6 for i in w["supply"]], t_end * 1e9),
             colour=pic.PALETTE[0])
    f = f"{name}_prbs.svg"
    got["prbs"] = (f, pic.write_svg(out_dir / f, [volts, amps]))
    return got


def _span(vals, fmt):
    """One figure, or the least and greatest when they differ as printed."""
    lo, hi = fmt(min(vals)), fmt(max(vals))
    return lo if lo == hi else f"{lo} .. {hi}"


def _held(desc, switch):
    """Words for the other pairs' side states while `switch` switches."""
    pair = dict(desc["pairs"])
    side = desc["side_states"][switch]
    return " and ".join(f"{t} / {pair[t]} held at {v}" for t, v in side.items())


def _para(*sentences):
    """One paragraph, wrapped, then a blank line."""
    return textwrap.wrap(" ".join(x for x in sentences if x), 95, break_on_hyphens=False) + [""]


def _kb(size):
    return f"{size / 1000:.0f} kB"


def render(name, desc, run, rows, checks, kit, kit_rows, area, kit_area, spec_table, work_dir,
           arcs_failed=None, failed_checks=(), pics=None, vbp_limits="not stated",
           paths_study=None):
    pairs = desc["pairs"]
    first, first_n = pairs[0]
    outs = list(desc["outputs"])
    out, out_n = outs[0], outs[1]
    ncol = len(rows)
    corners = [r["corner"] for r in rows]
    head = "| figure | " + " | ".join(corners) + " | made by |"
    rule = "|---|" + "---|" * ncol + "---|"
    several = len(pairs) > 1
    runs = f"{work_dir}/{name}"
    check = next(r for r in rows if r["corner"] == CHECK_CORNER)
    kcheck = next(k for k in kit_rows if k["corner"] == CHECK_CORNER)
    pics = pics or {}
    L = [f"# {name}: {desc['title']}", ""]
    L += _para(f"Generated by ensteer/datasheet.py after the {run}, from its report, the "
               "characterisation and the Liberty it checked, and the benches of section 8. Do "
               "not edit it (make datasheet).")
    if failed_checks:
        L += _para(f"The run failed its check{'s' if len(failed_checks) > 1 else ''} "
                   + " and ".join(f"`{c}`" for c in failed_checks) + ".",
                   "None of the `arcs` items that failed belong to this cell."
                   if "arcs" in failed_checks and not arcs_failed else "")
    for kind, items in sorted((arcs_failed or {}).items()):
        where = sorted({i["name"].split("/")[1] for i in items})
        L += _para(f"The `arcs` check failed on {len(items)} {kind} items of this cell, at "
                   f"{', '.join(where)}. For example the report says of {items[0]['name']} that "
                   f"{items[0].get('text', '')}. No figure of this sheet is read from the "
                   f"Liberty's {kind}.")

    def line(label, fmt, get, src, group=rows):
        L.append(f"| {label} | " + " | ".join(fmt(get(r)) for r in group) + f" | {src} |")

    def picture(kind, alt, caption):
        if kind in pics:
            f, size = pics[kind]
            L.extend([f"![{alt}]({f})", ""])
            L.extend(_para(caption, f"The file is {f}, {_kb(size)}."))

    # 1. The cell
    L += ["## 1. The cell", ""]
    L += _para("The picture below is the cell's layout as the signoff run checked it "
               f"(build/gds/{name}.gds), drawn by KLayout with the kit's layer colours, VDD "
               "at the top and VSS at the bottom.")
    picture("layout", f"layout of {name}", f"Layout of {name}, {area:.2f} um2, drawn by "
            f"`klayout -zz` (pya.LayoutView) in {runs}/layout/.")
    L += _para("The outputs follow these functions, written as in the Liberty.")
    L += ["| output | function |", "|---|---|"]
    for o, fn in desc["function"].items():
        L.append(f"| {o} | `{fn}` |")
    L.append("")
    gains = ", ".join(f"{_slope(*r['transfer']):.2f}" for r in rows)
    L += _para(f"The cell's DC transfer curve below is an ngspice DC sweep of {first} - "
               f"{first_n} in {DC_STEP * 1e3:.0f} mV steps about the middle of the weakest levels"
               + (f", with {_held(desc, first)}" if several else "") + ", at each corner "
               f"({runs}/CORNER/transfer/). The dashed lines mark the weakest levels, where "
               f"the benches drive the inputs. The curve's slope at {first} = {first_n} is "
               f"{gains} V/V at {', '.join(corners)}, against "
               + ", ".join(_span(r["gain"], lambda x: f"{x:.3f}") for r in rows)
               + f" in the `{SPEC_PREFIX[name]}gain` row of section 5.")
    picture("transfer", f"DC transfer curve of {name}",
            f"DC transfer curve of {name}, {out} - {out_n} against {first} - {first_n}.")

    # 2. Pins
    L += ["## 2. Pins", ""]
    lo_off, hi_off = (rows[0]["vdd"] - x for x in rows[0]["in_levels"])
    L += _para("The table below gives each pin's direction, its levels and its capacitance. "
               "Every data pin uses the MCML level window of the specification, 0 at most "
               f"VDD - {lo_off:.3f} V and 1 at least VDD - {hi_off:.3f} V, and the benches "
               "drive the inputs at exactly these, the weakest levels another cell may give. "
               "An input's capacitance is the one its Liberty pin carries. For a data pin the "
               "characterisation divides the charge the pin draws over its switching edges by "
               "the step between the weakest levels, and for a bias pin it takes an AC run at "
               "100 MHz.")
    L += ["| pin | direction | levels | " + " | ".join(f"capacitance, {c} (fF)" for c in corners)
          + " |",
          "|---|---|---|" + "---|" * ncol]

    def pin_row(pin, direction, levels, cells_text):
        L.append(f"| {pin} | {direction} | {levels} | " + " | ".join(cells_text) + " |")

    for t, c in pairs:
        for p in (t, c):
            pin_row(p, "input", "MCML window", [f"{r['caps'][p] * 1e3:.2f}" for r in rows])
    for o in outs:
        pin_row(o, "output", "MCML window, own levels below",
                [f"none in the Liberty, max_capacitance "
                 f"{float(r['max_load'][o]) * 1e3:.0f}" if r["max_load"].get(o)
                 else "none in the Liberty" for r in rows])
    for b in desc["bias"]:
        pin_row(b, "input, bias", "analog, from the bias (section 3)",
                [f"{r['caps'][b] * 1e3:.2f}" for r in rows])
    pin_row("VDD", "supply", "rail, " + ", ".join(
        f"{v:.2f} V" for v in sorted({r['vdd'] for r in rows}, reverse=True)),
        ["not characterised"] * ncol)
    pin_row("VSS", "ground", "rail, 0 V", ["not characterised"] * ncol)
    L.append("")
    L += _para("The outputs' own levels, the weakest 0 and 1 over every input state with the "
               f"inputs at the weakest levels, are these ({runs}/CORNER/levels/).")
    L += [head, rule]
    line("input window, 0 at most (V)", lambda r: f"{r['in_levels'][0]:.3f}", lambda r: r,
         "benches/levels.spice")
    line("input window, 1 at least (V)", lambda r: f"{r['in_levels'][1]:.3f}", lambda r: r,
         "benches/levels.spice")
    for o in outs:
        line(f"0 level of {o} (V)", lambda r: f"{r:.3f}", lambda r, o=o: r["levels"][o][0],
             "levels run")
        line(f"1 level of {o} (V)", lambda r: f"{r:.3f}", lambda r, o=o: r["levels"][o][1],
             "levels run")

    # 3. Bias pins
    L += ["", "## 3. Bias pins", ""]
    L += _para("VBN sets the tail current and VBP the loads' PMOS. Until the bias cell is "
               "drawn both come from the reference-bias fixture `mcml_refbias` (benches/refbias.spice), whose replica "
               "holds its output at VDD - 0.45 V through VBP and its tail at 100 uA through "
               "VBN. The bias cell `mcml_bias` (Ensteer architecture, section 2.3) will replace "
               "the fixture by name and must then deliver the same voltages into the "
               "capacitance below, times the number of cells on the rails.")
    L += _para(f"The specification allows VBP {vbp_limits} V (row `{SPEC_PREFIX[name]}vbp`), "
               "0.05 V inside the 0.1 .. 0.9 V to which the fixture's amplifier is bounded. It "
               "states no range for VBN, which the fixture's other amplifier bounds to "
               "0.1 .. 0.9 V as well. The table below gives the bias at each corner.")
    L += [head, rule]
    line("VBN (V)", lambda r: f"{r['bias']['VBN']:.3f}", lambda r: r, "levels run")
    line("VBP (V)", lambda r: f"{r['bias']['VBP']:.3f}", lambda r: r, "levels run")
    line("VBP (V)", lambda v: _span(v, lambda x: f"{x:.3f}"), lambda r: r["vbp"],
         f"spec row `{SPEC_PREFIX[name]}vbp`, this signoff run")
    for b in desc["bias"]:
        line(f"{b} capacitance (fF)", lambda v: f"{v * 1e3:.2f}", lambda r, b=b: r["caps"][b],
             "Liberty (characterisation)")
    for b in desc["bias"]:
        line(f"DC current into {b}, largest over the input states (pA)",
             lambda v: f"{v * 1e12:.1f}", lambda r, b=b: r["ibias"][b], "levels run")

    # 4. Figures
    L += ["", "## 4. Figures", ""]
    L += _para("The table below gives the cell's figures at each corner.")
    L += [head, rule]
    prefix = SPEC_PREFIX[name]
    line("swing (V)", lambda v: _span(v, lambda x: f"{x:.3f}"), lambda r: r["swing"],
         f"spec row `{prefix}swing`, this signoff run")
    line("tail current (uA)", lambda v: _span(v, lambda x: f"{x * 1e6:.1f}"), lambda r: r["tail"],
         f"spec row `{prefix}tail_current` (the dc bench's supply current), this signoff run")
    for t, _ in pairs:
        held = f", {_held(desc, t)}" if several else ""
        for e in ("rise", "fall"):
            line(f"delay {t} to {out}, {e}{held} (ps)", lambda v: f"{v * 1e3:.1f}",
                 lambda r, t=t, e=e: r["delays"][t][e], "Liberty (`arcs`)")
    line("energy per bit (fJ)", lambda v: f"{v * 1e15:.1f}", lambda r: r["e_bit"], "PRBS bench")
    line("supply current over the PRBS, mean (uA)", lambda v: f"{v * 1e6:.1f}",
         lambda r: r["mean_supply"], "PRBS bench")
    line("supply current over the PRBS, peak to peak (uA)", lambda v: f"{v * 1e6:.1f}",
         lambda r: r["pp"], "PRBS bench")
    line("max toggle rate (GHz)", lambda v: f"{v / 1e9:.2f}", lambda r: r["f"], "toggle bench")
    L.append(f"| area (um2) | " + " | ".join(f"{area:.2f}" for _ in rows) + " | LEF |")
    L.append("")
    ratios = [k["pp"] / r["pp"] for r, k in zip(rows, kit_rows)]
    L += _para(f"On the same PRBS bench the kit's `{kit}` draws "
               + ", ".join(f"{k['pp'] * 1e6:.0f}" for k in kit_rows)
               + f" uA peak to peak at {', '.join(corners)}, "
               + ", ".join(f"{x:.1f}" for x in ratios) + " times the peak to peak of this "
               "cell's supply current. This is the quietness the library exists for. The kit "
               "cell draws its current in spikes at its output's rising edges and almost none "
               "between them, while this cell draws its tail current all the time and moves it "
               "only while it switches. Section 6 checks the kit cell's peak against a hand "
               "calculation. This cell's peak to peak has no second calculation.")
    L += _para(f"The picture below shows the first {PICTURE_BITS} bits of the PRBS at "
               f"{CHECK_CORNER}, the outputs above and both cells' supply currents below "
               f"({runs}/{CHECK_CORNER}/prbs/ and kit_prbs/).")
    picture("prbs", f"PRBS waveform of {name}",
            f"Outputs and supply current of {name} over a 2^7 - 1 PRBS at "
            f"{BIT_RATE / 1e9:.0f} Gb/s, {LOAD_PF * 1e3:.0f} fF on each output, with the "
            f"kit's `{kit}` on the same bench.")

    # 5. Specification rows
    L += ["## 5. Specification rows", ""]
    L += _para("The signoff run checked the cell's rows below on the extracted netlist. Where a "
               "row gives several values at a corner (outputs or input states), the least and "
               "greatest are shown.")
    L += ["| row | " + " | ".join(corners) + " | limits | status |",
          "|---|" + "---|" * ncol + "---|---|"]
    for full, per, limits, status in spec_table:
        vals = " | ".join(_span(v, lambda x: f"{x:.4g}") if v else "none" for v in per)
        L.append(f"| `{full}` | {vals} | {limits} | {status} |")

    # 6. Cross-checks
    L += ["", "## 6. Cross-checks", ""]
    L += _para(f"Each figure below is compared at {CHECK_CORNER} with a second calculation "
               "(Ensteer architecture, section 7).")
    L += ["| figure | bench | second calculation | allowed | agrees |", "|---|---|---|---|---|"]
    for fig, val, how, tol, ok in checks:
        L.append(f"| {fig} | {val} | {how} | {tol * 100:.0f} % | {'yes' if ok else 'NO'} |")
    L.append("")
    pc = kcheck["peak_check"]
    if pc:
        L += _para("The kit cell's peak supply current is the charge of its rising output "
                   "edge, C dV/dt, with C the load and the cell's own output capacitance and "
                   "dV/dt the 60 % of VDD between 20 % and 80 % over the Liberty's rise time "
                   f"at {SLEW_NS * 1e3:.0f} ps and {LOAD_PF * 1e3:.0f} fF. The own capacitance "
                   f"({pc['own'] * 1e3:.1f} fF) is where the Liberty's rise time, straight in "
                   "load between the two loads of its table around "
                   f"{LOAD_PF * 1e3:.0f} fF, would fall to zero. The hand figure is the mean "
                   "current over the middle of the edge, while the bench's peak is the pull-up's "
                   "larger current at its start plus what flows through the pull-down still on, "
                   f"so the check allows {PEAK_SHARE * 100:.0f} %. An error of a factor of 2, "
                   "+100 % or -50 %, lies outside that.")

    # 7. Against the kit cell
    k0 = kit_rows[0]
    kout = k0["out"]
    held_txt = " and ".join(f"{p} at {'VDD' if v else 'VSS'}" for p, v in k0["holds"].items())

    def group_words(w):
        return "the group without a `when`" if not w else f"the first group, `when : \"{w}\"`"

    picked = {}
    for k in kit_rows:
        pins = [(t, w) for t, d in k["whens"].items() for w in d.values()]
        for t, w in pins + [(first, w) for w in k["power_when"]]:
            picked.setdefault(w, [])
            if t not in picked[w]:
                picked[w].append(t)
    L += [f"## 7. Against the kit's `{kit}`", ""]
    L += _para("The kit's cell runs on its netlist from `signoff extract` on the same benches, "
               "with rail-to-rail levels.",
               f"Its input {first} switches for energy, supply current and toggle rate with "
               f"{held_txt}, the non-controlling level, and each input in turn switches for "
               "delay with the other at its non-controlling level." if held_txt else "",
               f"Its Liberty delays, and the internal energy that the Liberty + C V^2 "
               f"estimate takes from pin {first}, are read at the same slew and load from "
               + ", ".join(f"{group_words(w)} of {'pins' if len(ts) > 1 else 'pin'} "
                           f"{' and '.join(ts)}" for w, ts in picked.items()) + ".",
               "Its Liberty is " + ", ".join(f"{k['lib']} at {k['corner']}" for k in kit_rows)
               + ".")
    L += _para("The table below gives the kit cell's figures.")
    L += ["| figure | " + " | ".join(k["corner"] for k in kit_rows) + " |",
          "|---|" + "---|" * len(kit_rows)]
    for t, _ in pairs:
        for e in ("rise", "fall"):
            L.append(f"| delay {t} to {kout}, {e}, bench / kit Liberty (ps) | " + " | ".join(
                f"{k['delays'][t][e] * 1e12:.1f} / {k['lib_delays'][t][e] * 1e12:.1f}"
                for k in kit_rows) + " |")
    L.append("| energy per bit, bench / Liberty + C V^2 (fJ) | " + " | ".join(
        f"{k['e_bit'] * 1e15:.1f} / {k['e_hand'] * 1e15:.1f} "
        f"({'within' if k['e_ok'] else 'NOT within'} 30 %)" for k in kit_rows) + " |")
    L.append("| supply current over the PRBS, peak to peak (uA) | " + " | ".join(
        f"{k['pp'] * 1e6:.1f}" for k in kit_rows) + " |")
    L.append("| supply current over the PRBS, highest / lowest (uA) | " + " | ".join(
        f"{k['peak'] * 1e6:.1f} / {k['valley'] * 1e6:.1f}" for k in kit_rows) + " |")
    L.append("| max toggle rate (GHz) | " + " | ".join(f"{k['f'] / 1e9:.2f}" for k in kit_rows)
             + " |")
    for t, _ in pairs:
        L.append(f"| input capacitance {t}, kit Liberty (fF) | " + " | ".join(
            f"{k['caps'][t] * 1e3:.2f}" for k in kit_rows) + " |")
    L.append(f"| area (um2), kit LEF | " + " | ".join(f"{kit_area:.2f}" for _ in kit_rows) + " |")
    L.append("")
    (p_dt, p_edge), (v_dt, v_edge) = kcheck["peak_at"], kcheck["valley_at"]
    L += _para(f"At {CHECK_CORNER} the kit cell's highest supply current comes "
               f"{abs(p_dt) * 1e12:.0f} ps {'after' if p_dt >= 0 else 'before'} the middle of a "
               f"{p_edge} input edge, and its lowest, {kcheck['valley'] * 1e6:.1f} uA, "
               f"{abs(v_dt) * 1e12:.0f} ps {'after' if v_dt >= 0 else 'before'} the middle of a "
               f"{v_edge} input edge, whose ramp lasts "
               f"{SLEW_NS / ch.RAMP_SHARE * 1e3:.0f} ps.",
               "A current below zero flows back into VDD. That fits charge which the input's "
               "rising ramp drives through the gate capacitance of the first stage's PMOS, but "
               "no run here separates it."
               if kcheck["valley"] < 0 and v_edge == "rising"
               and abs(v_dt) < SLEW_NS / ch.RAMP_SHARE / 2 * 1e-9 else "")

    # 8. Method
    L += ["## 8. Method", "", "### 8.1 Bias and benches", ""]
    L += _para("Bias comes from the reference-bias fixture `mcml_refbias` on its own supply, with "
               "two ideal amplifiers, each bounded to 0.1 .. 0.9 V with one 10 kOhm / 1 pF pole. "
               "VBP (gain 200) holds the replica's output at VDD - 0.45 V, and VBN (2 V per uA) "
               "holds the replica's tail at the 100 uA reference. A 0 V source between the "
               "fixture and each bias pin reads the pin's current.")
    L += _para(f"Delays are taken at a {SLEW_NS * 1e3:.0f} ps input slew and "
               f"{LOAD_PF * 1e3:.0f} fF on each output, interpolated in the Liberty that `arcs` "
               "held to ngspice.",
               "Each pair's delay comes from its own timing group, the one whose `when` holds "
               "the other pairs at their side states." if several else "",
               f"Energy per bit is the supply energy over a 2^7 - 1 PRBS at "
               f"{BIT_RATE / 1e9:.0f} Gb/s with {LOAD_PF * 1e3:.0f} fF on each output. The same "
               "run gives the supply current's mean, highest and lowest value over the PRBS "
               f"period, at time steps of at most {1e12 / BIT_RATE / PRBS_STEPS:.0f} ps. The "
               f"toggle rate comes from bisection ({TOGGLE_STEPS} runs after the bounds) into "
               "the same load.",
               f"Both benches switch the first pair, {first} / {first_n}, with "
               f"{_held(desc, first)}, all at the weakest levels (benches/levels.spice)."
               if several else "",
               "The levels run takes an operating point in every input state at the weakest "
               "levels.",
               f"The bench runs of this datasheet lie in {runs}/, one folder a corner.")

    # 8.2 slow slews
    L += ["### 8.2 Delays at slow input slews", ""]
    sl = check["slow"]
    step = rows[0]["in_levels"][1] - rows[0]["in_levels"][0]
    lib_slew = sl["lib_slew"]

    def rate(slew_ns):
        return 2 * step / (slew_ns / ch.RAMP_SHARE)

    early = "rise" if sl["x0"] < 0 else "fall"
    late = "fall" if early == "rise" else "rise"
    L += _para(f"The characteriser takes a delay from {ch.INPUT_THRESHOLD_PCT} % of the input's "
               f"swing to {ch.OUTPUT_THRESHOLD_PCT} % of the output's swing, each between its "
               f"own two levels, while {first} and {first_n} ramp together in opposite "
               f"directions. The input's {ch.INPUT_THRESHOLD_PCT} % is therefore the instant "
               f"{first} = {first_n}. The output's {ch.OUTPUT_THRESHOLD_PCT} % is not "
               f"reached at that instant. At {CHECK_CORNER} the DC sweep of section 1 puts "
               f"{out} at {sl['y_bal']:.3f} V when {first} = {first_n}, "
               f"{abs(sl['y_bal'] - sl['mid']) * 1e3:.0f} mV "
               f"{'above' if sl['y_bal'] > sl['mid'] else 'below'} its "
               f"{ch.OUTPUT_THRESHOLD_PCT} % level. "
               f"{out} therefore crosses that level at {first} - {first_n} = "
               f"{sl['x0'] * 1e3:.1f} mV.",
               "On a slow ramp the output follows its DC curve, so its "
               f"{early} comes early and its {late} late, each by that offset over the ramp "
               f"rate of {first} - {first_n}. The rate is twice the {step:.3f} V step over the "
               f"ramp's full time, the slew over {ch.RAMP_SHARE}.")
    L += _para("The table below sets this prediction against the Liberty's entries at its "
               f"slowest slew ({lib_slew * 1e3:.0f} ps) and smallest load "
               f"({sl['lib_load'] * 1e3:.0f} fF), and against one run of the characteriser's own "
               f"deck at a {SLOW_RAMP_NS * 1e3:.0f} ps slew, beyond the table, read at the same "
               f"load ({runs}/CORNER/slow_ramp/). The last row times the same run from "
               f"{first} - {first_n} = 0 to {out} - {out_n} = 0.")
    L += [head, rule]
    line(f"{first} - {first_n} where {out} crosses its {ch.OUTPUT_THRESHOLD_PCT} % level, "
         "DC sweep (mV)",
         lambda r: f"{r['slow']['x0'] * 1e3:.1f}", lambda r: r, "transfer run")
    line(f"predicted shift at {lib_slew * 1e3:.0f} ps, offset / {rate(lib_slew):.3f} V/ns (ps)",
         lambda r: f"{abs(r['slow']['x0']) / rate(lib_slew) * 1e3:.1f}", lambda r: r,
         "transfer run")
    line(f"Liberty cell_rise / cell_fall of {out} at {lib_slew * 1e3:.0f} ps (ps)",
         lambda r: f"{r['slow']['lib_rise'] * 1e12:.1f} / {r['slow']['lib_fall'] * 1e12:.1f}",
         lambda r: r, "Liberty (`arcs`)")
    line("half their difference (ps)",
         lambda r: f"{(r['slow']['lib_fall'] - r['slow']['lib_rise']) / 2 * 1e12:.1f}",
         lambda r: r, "Liberty (`arcs`)")
    line("least cell_rise or cell_fall entry of the cell, any arc (ps)",
         lambda r: f"{r['slow']['least'][0] * 1e3:.1f}", lambda r: r, "Liberty (`arcs`)")
    line(f"predicted shift at {SLOW_RAMP_NS * 1e3:.0f} ps, offset / "
         f"{rate(SLOW_RAMP_NS):.3f} V/ns (ps)",
         lambda r: f"{abs(r['slow']['x0']) / rate(SLOW_RAMP_NS) * 1e3:.1f}", lambda r: r,
         "transfer run")
    line(f"cell_rise / cell_fall of {out} at {SLOW_RAMP_NS * 1e3:.0f} ps (ps)",
         lambda r: f"{r['slow']['rise'] * 1e12:.1f} / {r['slow']['fall'] * 1e12:.1f}",
         lambda r: r, "slow ramp run")
    line("half their difference (ps)",
         lambda r: f"{(r['slow']['fall'] - r['slow']['rise']) / 2 * 1e12:.1f}", lambda r: r,
         "slow ramp run")
    line(f"{first} - {first_n} = 0 to {out} - {out_n} = 0, rise / fall (ps)",
         lambda r: f"{r['slow']['diff']['rise'] * 1e12:.1f} / "
                   f"{r['slow']['diff']['fall'] * 1e12:.1f}", lambda r: r, "slow ramp run")
    L.append("")
    negative = [r for r in rows if r["slow"]["least"][0] < 0]
    slow_neg = [r for r in rows if min(r["slow"]["rise"], r["slow"]["fall"]) < 0]
    misfit = max(max(abs(abs(r["slow"]["x0"]) / rate(lib_slew) * 1e-9
                         - (r["slow"]["lib_fall"] - r["slow"]["lib_rise"]) / 2),
                     abs(abs(r["slow"]["x0"]) / rate(SLOW_RAMP_NS) * 1e-9
                         - (r["slow"]["fall"] - r["slow"]["rise"]) / 2)) for r in rows)
    diffs = [d for r in rows for d in r["slow"]["diff"].values()]
    L += _para(f"The predicted shift and half the difference agree within "
               f"{misfit * 1e12:.1f} ps at every corner and both slews, although the one comes "
               "from a DC sweep and the other from transients. The entries are therefore the "
               "true order of the two single-ended crossings, not an error of the measurement, "
               "and they stay in the Liberty.",
               f"No entry of the cell's Liberty is negative, and the least is "
               f"{min(r['slow']['least'][0] for r in rows) * 1e3:.1f} ps." if not negative else
               f"The Liberty holds negative entries at "
               f"{', '.join(r['corner'] for r in negative)}.",
               f"At the {SLOW_RAMP_NS * 1e3:.0f} ps slew the {early} of {out} comes before the "
               f"input's 50 % at {', '.join(r['corner'] for r in slow_neg)}, so a Liberty "
               f"taken out to that slew would hold negative cell_{early} entries there."
               if slow_neg else
               f"Even at the {SLOW_RAMP_NS * 1e3:.0f} ps slew no delay of {out} is negative.",
               f"Timed between the differential crossings the same run gives "
               f"{min(diffs) * 1e12:.1f} to {max(diffs) * 1e12:.1f} ps on both edges, without "
               "the shift. A chain of these cells adds an early edge of one stage to a late "
               "edge of the next, the subject of the path bench (Ensteer architecture, "
               "section 7).",
               f"The table covers the first pair, {first} / {first_n}. The other pairs' arcs "
               "were not put through this analysis." if several else "")

    # 8.3 how the arcs are taken
    if paths_study:
        L += ["### 8.3 How the arcs are taken", ""]
        tt = paths_study.get(CHECK_CORNER) or next(iter(paths_study.values()))
        L += _para("The characteriser drives both inputs of a pair with straight ramps in "
                   "opposite directions, which cross at their middle, at each slew of the "
                   "table and with each load on both outputs. Slews run from 20 to 80 % of a "
                   f"pin's own swing. A delay runs from {ch.INPUT_THRESHOLD_PCT} % of the "
                   "input's swing, the instant the pair crosses, to "
                   f"{ch.OUTPUT_THRESHOLD_PCT} % of the output's swing. That is the median "
                   f"level at which a cell's two outputs cross over the typical corner's grid "
                   f"({tt['crossing']:.1f} % in the path study's run), so that the true and "
                   "the complement net of a chain reach their thresholds at about one instant. "
                   "An input's capacitance is its charge over its swing, the figure `arcs` "
                   "holds within a factor of 1.35.")
        L += _para("The plan names three levers for whole paths: symmetric output edges, a "
                   "realistic driver waveform and arcs taken where the differential input "
                   "crosses. The path bench (benches/paths, doc/path-study.md) times chains of "
                   "buffers and AND2s with OpenSTA and with ngspice on the extracted cells. The "
                   "table below gives the least and the greatest path error, OpenSTA against "
                   "ngspice in % of ngspice, under each way of taking the arcs. The figures "
                   "come from the path study's runs in study/paths/runs/.")
        pcorners = list(paths_study)
        L += ["| characterisation | " + " | ".join(pcorners) + " |",
              "|---|" + "---|" * len(pcorners)]
        for tag, label in LEVERS:
            L.append(f"| {label} | " + " | ".join(
                "{:+.1f} to {:+.1f} %".format(*paths_study[c]["levers"][tag]) for c in pcorners)
                + " |")
        L.append("")
        bench = {c: paths_study[c]["bench"] for c in pcorners}
        outside = sum(b[2] for b in bench.values())
        total = sum(b[3] for b in bench.values())
        L += _para(f"The output threshold at {ch.OUTPUT_THRESHOLD_PCT} % was taken. It narrows "
                   "the error at every corner and keeps `arcs` passing. The chain's edge shape "
                   "widens the error and was not taken. Symmetric output edges need a change "
                   "of the load and were not tried. The receiver capacitance, the charge an "
                   "input takes up to its threshold, explains most of what remains, but its "
                   "values lie below the factor of 1.35 that `arcs` allows, so the Liberty "
                   "keeps the charge over the swing.",
                   "With the committed Liberty the path bench (make paths) gives "
                   + ", ".join("{:+.1f} to {:+.1f} % at {}".format(b[0], b[1], c)
                               for c, b in bench.items())
                   + f". {outside} of its {total} paths lie outside -{PATH_LIMIT_PCT} to "
                   f"+{PATH_LIMIT_PCT} %, OpenSTA being slow, and signoff/pending lists them.")
    return "\n".join(L)


def _slope(x, y, half=0.005):
    """dy/dx at x = 0 over +-half."""
    return (_sample(x, y, half) - _sample(x, y, -half)) / (2 * half)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, action="append")
    ap.add_argument("--out", default="build/datasheets")
    ap.add_argument("--work", default="build/datasheet_runs")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    bad = 0
    try:
        for c in a.cell:
            path, checks, kit_rows = make(c, a.out, a.work, a.jobs)
            print(f"wrote {path}")
            bad += print_checks(checks)
            for k in kit_rows:
                print(f"  kit energy {k['corner']}: {k['e_bit'] * 1e15:.2f} fJ against Liberty + "
                      f"C V^2 {k['e_hand'] * 1e15:.2f} fJ: {'agrees' if k['e_ok'] else 'MISSES'}")
                bad += not k["e_ok"]
    except (SheetError, ch.CharError, measure.MeasureError, ngspice.SpiceError, cells.CellError,
            pictures.PictureError, OSError, KeyError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    if bad:
        print(f"datasheet: {bad} cross-checks miss their tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
