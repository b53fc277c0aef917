# -----------------------------------------------------------------------------
# gate_bench.py: benches run on the MCML gates and the kit's
# -----------------------------------------------------------------------------
"""PRBS, toggle, transfer, levels and slow-ramp benches of a gate, MCML or the kit's."""

import re
from pathlib import Path

from ensteer import bench, cells, characterise as ch, measure, ngspice
from ensteer.bench import (OPTIONS, BenchError, level_at, levels, prbs7, pwl, pwl_text,
                           rate_search, subckt_ports)

ROOT          = Path(__file__).resolve().parents[1]
BIT_RATE      = 2e9
LOAD_PF       = 0.008
SLEW_NS       = 0.03
TOGGLE_STEPS  = 8
TOGGLE_BOUNDS = (0.25e9, 16e9)
PRBS_BITS     = 127
# Largest PRBS time step, a period over 100 (5 ps), fine enough for the supply current's peak
PRBS_STEPS    = 100
IREF          = 100e-6
# DC transfer sweep of A - A_N, and the slow ramp beyond the Liberty's slowest slew
DC_SPAN       = 0.4
DC_STEP       = 0.002
SLOW_RAMP_NS  = 1.0
SUPPLIES      = ("VDD", "VSS")


def kit_function(function):
    """A kit Liberty function (* for and, + for or, ! for not) in cells.py's & | ! form."""
    text = function.replace("*", "&").replace("+", "|")
    if not re.fullmatch(r"[\w&|!() ]*", text):
        raise BenchError(f"cannot read the kit's function {function!r}")
    return text


def kit_pins(ports, desc, switch):
    """(output, {held input: 0 or 1}) of a kit cell beside an MCML cell: each pair's true pin
    names the kit's input, the switching one is `switch`, the others sit at the MCML cell's
    side states, and the one port left over after the inputs and supplies is the output."""
    trues = [t for t, _ in desc["pairs"]]
    missing = [t for t in trues if t not in ports]
    if missing:
        raise BenchError(f"the kit cell has no input {', '.join(missing)} "
                         f"(ports {' '.join(ports)})")
    if switch not in trues:
        raise BenchError(f"{switch} is not a pair's true pin ({', '.join(trues)})")
    outs = [p for p in ports if p not in trues and p not in SUPPLIES]
    if len(outs) != 1:
        raise BenchError(f"the kit cell has outputs {outs}, expected one")
    return outs[0], dict(desc["side_states"][switch])


def kit_sense(function, switch, held):
    """+1 when the kit's output follows `switch` with the other inputs held, -1 when it
    follows it inverted; anything else means the held levels are controlling."""
    text = kit_function(function)
    try:
        low, high = (cells.evaluate(text, {**held, switch: v}) for v in (0, 1))
    except KeyError as e:
        raise BenchError(f"the kit's function {function!r} names {e}, not an input") from None
    if low == high:
        raise BenchError(f"the kit's function {function!r} does not follow {switch} with "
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
            raise BenchError(f"no extracted netlist {self.netlist} (make extract)")
        self.ports = subckt_ports(self.netlist, name)
        self.mcml = name in cells.CELLS
        switch = switch or desc["pairs"][0][0]
        pair = dict(desc["pairs"])
        side = desc["side_states"][switch]
        if self.mcml:
            self.inp, self.inp_n = switch, pair[switch]
            self.outs = list(desc["outputs"])
            self.out = self.outs[0]
            self.sense = desc["outputs"][self.out]
            self.lo, self.hi = levels(self.vdd)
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
            d += bench.fixture_ic(self.corner, "vbn_f", "vbp_f")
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
    out = cell.deck(f"prbs {cell.name}", pwl_text(pts), pwl_text(pts_n), load_pf, an)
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
    ngspice.run(cell.deck(f"toggle {cell.name} {f:.4g} Hz", pwl_text(pts), pwl_text(pts_n),
                          load_pf, an), work, "tog.sp")
    w = measure.read_wrdata(Path(work) / "tog.txt", ["y"])
    t, y = w["t"], w["y"]
    t_last = tstop - 2 * period
    tail = [v for tt, v in zip(t, y) if tt >= t_last]
    if not tail:
        raise BenchError("toggle run too short to read its last periods")
    lo_dc, hi_dc = cell.dc_levels
    if max(tail) - min(tail) < 0.9 * (hi_dc - lo_dc):
        return False
    mid = (lo_dc + hi_dc) / 2
    seq = [0] * 2 + bits
    for k in range(2, len(seq)):
        # The end of bit k, where the output has had the whole half period to follow it.
        v = level_at(t, y, (k + 1) * period / 2 - period / 50)
        if (v > mid) != (bool(seq[k]) == (cell.sense > 0)):
            return False
    return True


def toggle_rate(cell, work, steps=TOGGLE_STEPS, bounds=TOGGLE_BOUNDS, toggles=None,
                estimate=None):
    """Highest passing frequency by geometric bisection of `bounds` in `steps` halvings,
    from the bounds or, given an estimate in Hz, from the interval about it (bench.rate_search).
    `toggles` (cell, folder, f) judges one run, toggles_ok unless given."""
    judge = toggles or toggles_ok
    return rate_search(cell.name, lambda folder, f: judge(cell, folder, f), work, steps, bounds,
                       estimate)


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
        raise BenchError(f"the DC sweep never crosses {level:.4g} V, {pct:g} % of the "
                         f"output's levels") from None


def slow_ramp(name, desc, corner, state_levels, work, slew_ns=SLOW_RAMP_NS):
    """The characteriser's own timing deck for the first pair at slew_ns, read at its
    smallest load: the first output's delays at 50 % of each pin's swing, and the delays from
    A - A_N = 0 to Y - Y_N = 0, in s keyed by the input's edge."""
    netlist = ROOT / f"build/extracted/{name}.spice"
    ports = subckt_ports(netlist, name)
    pair = desc["pairs"][0]
    # Only the smallest load is read: the deck's runs follow one another, so its first two
    # are the same whatever loads come after them.
    deck, files, _ = ch.timing_deck(name, ports, desc, corner, netlist, pair, slew_ns, "slow",
                                    [min(ch.LOADS_PF)])
    ngspice.run(deck, work, "timing.sp", runs=len(files))
    outs = list(desc["outputs"])
    o, o_n = outs[0], outs[1]
    sense = desc["outputs"][o]
    lo, hi = levels(corner["vdd"])
    lv0, lv1 = arc_levels(desc, state_levels, pair[0], o)
    names = ["in", "in_n"] + [x.lower() for x in outs] + ["iin", "iin_n", "ivdd"]
    single, diff = {}, {}
    for c, edge, f in files:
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
        raise BenchError(f"the schematic of {name} lacks its load PMOS XML or rppd XRL")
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
                return si_value(p["w"]) / si_value(p["l"])
        raise BenchError(f"no device {dev} in {path}")
    return wl(ROOT / f"cells/{name}/{name}.spice", "XMT") / wl(
        ROOT / "benches/refbias.spice", "xrt")


def si_value(s):
    m = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", s)
    if not m:
        raise BenchError(f"cannot read size {s!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


def slope(x, y, half=0.005):
    """dy/dx at x = 0 over +-half."""
    return (level_at(x, y, half) - level_at(x, y, -half)) / (2 * half)
