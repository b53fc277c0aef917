# -----------------------------------------------------------------------------
# latch_bench.py: benches run on the MCML latch and the kit's
# -----------------------------------------------------------------------------
"""Delay, setup, hold and energy per bit of a D-latch, one bench for either kind."""

from pathlib import Path

from ensteer import characterise as ch
from ensteer import bench, latch, measure, ngspice
from ensteer.bench import (OPTIONS, BenchError, edge_delay, edges, level_at, levels,
                           netlist_ports, prbs7, simulate)

ROOT      = Path(__file__).resolve().parents[1]
MCML      = latch.CELL
KIT       = "sg13g2_dlhq_1"
SLEW_NS   = 0.03
LOAD_PF   = 0.008

# Delay bench: the events of the copy whose Q rises as the latch opens, in ns, each 2 ns
# after the last so that the slow tail of a falling output settles before its level is read
CLOSE_NS      = 0.4
D_MOVE_NS     = 1.0
OPEN_NS       = 2.0
D_BACK_NS     = 4.0
D_AGAIN_NS    = 6.0
DELAY_STOP_NS = 8.0

# Energy bench: one bit a clock period, D moving at three quarters of the period
CLOCK_HZ   = 1e9
PRBS_BITS  = 127
LEAD_BITS  = 4
# Q is read at this share of the period, late in the hold phase, to judge the bit it holds
READ_SHARE = 0.95

# Constraint bench: one point of the Liberty's grid, the lightest load
CONSTRAINT_SLEW_NS = latch.CONSTRAINT_SLEWS_NS[0]
CONSTRAINT_LOAD_PF = latch.CONSTRAINT_LOAD_PF
# Brackets of the searches in ps, (setup, hold). The MCML latch's searches walk from its
# characterisation's figures on its grid, inside the characteriser's limits. The kit latch's
# are bisected in as many steps over brackets twice as wide, to a last interval of 5 ps.
BRACKETS_PS = {MCML: (latch.SETUP_LIMITS_PS, latch.HOLD_BRACKET_PS),
               KIT:  ((-80.0, 240.0), (-240.0, 80.0))}


class Latch:
    """How the benches drive and read one latch: the MCML cell's pairs with the fixture, or
    the kit's single-ended D and GATE at the rails. Q is read as q - q_n, the kit's q_n being
    VDD - q, so one judge serves both."""

    def __init__(self, name, corner, folder=ROOT / "build/extracted"):
        self.name = name
        self.corner = corner
        self.vdd = corner["vdd"]
        self.mcml = name == MCML
        if self.mcml:
            self.lo, self.hi = levels(self.vdd)
            self.pins = {"D": ("D", "D_N"), "CLK": ("CLK", "CLK_N")}
            self.outs = ("Q", "Q_N")
        else:
            self.lo, self.hi = 0.0, self.vdd
            self.pins = {"D": ("D", None), "CLK": ("GATE", None)}
            self.outs = ("Q",)
        want = {p for pair in self.pins.values() for p in pair if p} | set(self.outs)
        self.netlist, self.ports = netlist_ports(name, folder, want)

    def head(self, title):
        d = f"* {title}\n" + ngspice.header(self.corner)
        d += f".include {self.netlist.resolve()}\n"
        d += "vvdd vdd 0 {vdd}\n"
        if self.mcml:
            d += f".include {(ROOT / 'benches/refbias.spice').resolve()}\n"
            d += "evddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            d += bench.fixture_ic(self.corner)
        return d

    def copy(self, tag, shapes, load_pf, supply="vdd"):
        """Sources and one instance: shapes {"D" or "CLK": [(t in s, 0 or 1 share)]} drive the
        true pin, and its complement, where there is one, the other way."""
        d = ""
        nodes = {"VDD": supply, "VSS": "0", "VBN": "vbn", "VBP": "vbp"}
        for role, pts in shapes.items():
            true, comp = self.pins[role]
            for pin, inv in ((true, False), (comp, True)):
                if pin is None:
                    continue
                node = f"{pin.lower()}_{tag}"
                volts = [(t, self.lo + (1 - s if inv else s) * (self.hi - self.lo)) for t, s in pts]
                d += f"v{node} {node} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in volts)})\n"
                nodes[pin] = node
        for o in self.outs:
            nodes[o] = f"{o.lower()}_{tag}"
            d += f"c{o.lower()}_{tag} {o.lower()}_{tag} 0 {load_pf * 1e-12:.6g}\n"
        unknown = [p for p in self.ports if p not in nodes]
        if unknown:
            raise BenchError(f"{self.name}: the bench does not drive pin {', '.join(unknown)}")
        return d + f"x{tag} {' '.join(nodes[p] for p in self.ports)} {self.name}\n"

    def vectors(self, tag):
        return [f"v({o.lower()}_{tag})" for o in self.outs]

    def difference(self, w, tag):
        """q - q_n of one copy from its wrdata columns."""
        q = w[f"q_{tag}"]
        qn = w.get(f"q_n_{tag}") or [self.vdd - x for x in q]
        return [a - b for a, b in zip(q, qn)]

    def columns(self, tag):
        return [f"{o.lower()}_{tag}" for o in self.outs]

    @property
    def swing(self):
        """The input step, the swing that the judges take shares of."""
        return self.hi - self.lo


# The delay bench

def delay_deck(cell, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """Two copies. In copy r, D moves to 1 while the latch holds 0 and the opening edge takes
    Q up; then D falls and rises again while transparent. Copy f is the same with D turned."""
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    n = 1e-9
    d = cell.head(f"delay {cell.name}")
    clock = edges(1, [(CLOSE_NS * n, 0), (OPEN_NS * n, 1)], ramp)
    vec = []
    for tag, first in (("r", 0), ("f", 1)):
        data = edges(first, [(D_MOVE_NS * n, 1 - first), (D_BACK_NS * n, first),
                             (D_AGAIN_NS * n, 1 - first)], ramp)
        d += cell.copy(tag, {"D": data, "CLK": clock}, load_pf)
        vec += [f"v({cell.pins['D'][0].lower()}_{tag})"] + cell.vectors(tag)
    vec.insert(0, f"v({cell.pins['CLK'][0].lower()}_r)")
    d += OPTIONS + "\n.control\nset wr_singlescale\n"
    d += f"tran 1p {DELAY_STOP_NS * n:.6g} 0 5p\nwrdata delay.txt {' '.join(vec)}\n.endc\n.end\n"
    names = ["clk"] + [x for tag in ("r", "f") for x in [f"d_{tag}"] + cell.columns(tag)]
    return d, names


def delays(cell, work, thresholds, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """{("D" or "CLK", "rise" or "fall"): delay in s} of Q; thresholds (input %, output %)."""
    deck, names = delay_deck(cell, slew_ns, load_pf)
    w = simulate(deck, work, "delay", names)
    n = 1e-9
    t, q = w["t"], {tag: w[f"q_{tag}"] for tag in ("r", "f")}
    got = {}
    plan = [("CLK", "r", w["clk"], OPEN_NS, D_BACK_NS),
            ("CLK", "f", w["clk"], OPEN_NS, D_BACK_NS),
            ("D", "r", w["d_r"], D_BACK_NS, D_AGAIN_NS),
            ("D", "r", w["d_r"], D_AGAIN_NS, DELAY_STOP_NS)]
    for role, tag, vin, at, nxt in plan:
        dt, up = edge_delay(t, vin, q[tag], (cell.lo, cell.hi), at * n, nxt * n, *thresholds)
        key = (role, "rise" if up else "fall")
        if key in got:
            raise BenchError(f"{cell.name}: two {key[1]} edges of Q from {role}")
        got[key] = dt
    return got


# The constraint bench

def constraint_deck(cell, kind, offsets_ps, slew_ns=CONSTRAINT_SLEW_NS,
                    load_pf=CONSTRAINT_LOAD_PF, held=False):
    """One copy for D rising and one for D falling, each moved at its offset from the closing
    edge of CLK: before it by the setup, after it by the hold. With `held`, CLK stays at 1."""
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    d = cell.head(f"{kind} {cell.name}")
    clock = [(0.0, 1), (latch.EDGE_S, 1)] if held else edges(1, [(latch.EDGE_S, 0)], ramp)
    vec, names = [], []
    for (edge, first), off in zip((("rise", 0), ("fall", 1)), offsets_ps):
        t_d = latch.EDGE_S - off * 1e-12 if kind == "setup" else latch.EDGE_S + off * 1e-12
        tag = edge
        d += cell.copy(tag, {"D": edges(first, [(t_d, 1 - first)], ramp), "CLK": clock}, load_pf)
        vec += cell.vectors(tag)
        names += cell.columns(tag)
    d += OPTIONS + "\n.control\nset wr_singlescale\n"
    d += (f"tran 2p {latch.EDGE_S + latch.AFTER_S:.6g} 0 5p\n"
          f"wrdata {kind}.txt {' '.join(vec)}\n.endc\n.end\n")
    return d, names


def held_open(cell, work, out_pct):
    """{D edge: {output: (threshold in V, D to Q in s)}} with CLK held at 1 and D moving at
    latch.EDGE_S, each output's threshold out_pct of its levels before D moves and at the
    run's end, its D to Q taken to the last crossing of that threshold."""
    deck, names = constraint_deck(cell, "setup", [0.0, 0.0], held=True)
    w = simulate(deck, work, "setup", names)
    ramp = CONSTRAINT_SLEW_NS * 1e-9 / ch.RAMP_SHARE
    t, start = w["t"], latch.EDGE_S - ramp / 2
    got = {}
    for edge in ("rise", "fall"):
        got[edge] = {}
        for o in cell.outs:
            wave = w[f"{o.lower()}_{edge}"]
            rising = (edge == "rise") == (latch.OUTS[o] > 0)
            ends = (level_at(t, wave, start), wave[-1])
            if (ends[1] > ends[0]) != rising or abs(ends[1] - ends[0]) < bench.MIN_MOVE_V:
                raise BenchError(f"{cell.name}: {o} does not follow D {edge} with CLK held "
                                 f"open ({ends[0]:.3f} V to {ends[1]:.3f} V)")
            threshold = measure.share(*sorted(ends), out_pct)
            try:
                t_o = measure.last_crossing(t, wave, threshold, rising, start)
            except measure.MeasureError as e:
                raise BenchError(f"{cell.name}: {e}") from None
            got[edge][o] = (threshold, t_o - latch.EDGE_S)
    return got


def constraints(cell, work, out_pct, start=None):
    """{("setup" or "hold", "rise" or "fall"): constraint in s, the passing end of its last
    interval}, by latch.judge; and the ngspice run count. Setup runs are judged against one
    run with CLK held open, D to Q timed to out_pct of each output's swing. The kit latch's
    searches bisect their brackets. The MCML latch's walk from `start`, the figures
    {(kind, edge): s} of its characterisation on the same grid, from the last interval about
    each figure."""
    got, count = {}, [1]
    if cell.name not in BRACKETS_PS:
        raise BenchError(f"no constraint brackets for {cell.name}")
    held = held_open(cell, Path(work) / "held", out_pct)
    ramp = CONSTRAINT_SLEW_NS * 1e-9 / ch.RAMP_SHARE
    for kind, bracket in zip(("setup", "hold"), BRACKETS_PS[cell.name]):
        def run(offsets, kind=kind):
            count[0] += 1
            folder = Path(work) / f"{kind}_{count[0]}"
            deck, names = constraint_deck(cell, kind, offsets)
            w = simulate(deck, folder, kind, names)
            ok = []
            for edge, offset in zip(("rise", "fall"), offsets):
                q = w[f"q_{edge}"]
                qn = w.get(f"q_n_{edge}") or [cell.vdd - x for x in q]
                t_d = latch.EDGE_S - offset * 1e-12
                reference = (t_d, t_d - ramp / 2, held[edge]) if kind == "setup" else None
                try:
                    ok.append(latch.judge(w["t"], q, qn, kind, edge, cell.swing, reference))
                except latch.LatchError as e:
                    raise BenchError(f"{cell.name} {kind}: {e}") from None
            return ok
        try:
            if cell.mcml:
                if start is None:
                    raise BenchError("the MCML latch's searches start from its "
                                     "characterisation's figures, and none were given")
                step = latch.STEP_PS
                grid = [bracket[0] + round((start[(kind, e)] * 1e12 - bracket[0]) / step) * step
                        for e in ("rise", "fall")]
                found = latch.walk(run, grid, step, bracket)
            else:
                found = latch.bisect(run, bracket, 2)
        except (latch.LatchError, BenchError) as e:
            raise BenchError(f"{cell.name} {kind}: {e}") from None
        for edge, (_, passing) in zip(("rise", "fall"), found):
            got[(kind, edge)] = passing * 1e-12
    return got, count[0]


# The energy bench

def energy_deck(cell, bits, rate=CLOCK_HZ, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """The latch open in the first half of each clock period; bit k reaches D at three
    quarters of period k - 1, while the latch holds bit k - 1."""
    period = 1.0 / rate
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    clock = [(0.0, 1)]
    for k in range(len(bits)):
        clock += [(k * period + period / 2 - ramp / 2, 1), (k * period + period / 2 + ramp / 2, 0),
                  ((k + 1) * period - ramp / 2, 0), ((k + 1) * period + ramp / 2, 1)]
    moves = [((k - 0.25) * period, bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    d = cell.head(f"energy {cell.name}")
    d += cell.copy("e", {"D": edges(bits[0], moves, ramp), "CLK": clock}, load_pf)
    stop = len(bits) * period
    d += OPTIONS + "\n.control\nset wr_singlescale\n"
    d += (f"tran {period / 100:.6g} {stop:.6g} 0 {period / 100:.6g}\n"
          f"wrdata energy.txt i(vvdd) {' '.join(cell.vectors('e'))}\n.endc\n.end\n")
    return d, ["ivdd"] + cell.columns("e")


def energy(cell, work, rate=CLOCK_HZ):
    """(supply energy per bit in J over the PRBS's bits after the lead, the mean supply
    current in A); the latch must hold each bit late in its hold phase."""
    bits = [1] * LEAD_BITS + prbs7(PRBS_BITS)
    deck, names = energy_deck(cell, bits, rate)
    w = simulate(deck, work, "energy", names)
    period = 1.0 / rate
    held = held_bits(w["t"], cell.difference(w, "e"), period, len(bits))
    wrong = [k for k in range(LEAD_BITS, len(bits)) if held[k] != bits[k]]
    if wrong:
        raise BenchError(f"{cell.name} holds the wrong value in {len(wrong)} of "
                         f"{PRBS_BITS} periods at {rate / 1e9:g} GHz, the first in period "
                         f"{wrong[0]}")
    t0, t1 = LEAD_BITS * period, len(bits) * period
    e = measure.integrate(w["t"], [-cell.vdd * i for i in w["ivdd"]], t0, t1)
    return e / PRBS_BITS, e / (t1 - t0) / cell.vdd


def held_bits(t, diff, period, count):
    """The bit that q - q_n shows at READ_SHARE of each period."""
    return [1 if level_at(t, diff, (k + READ_SHARE) * period) > 0 else 0 for k in range(count)]
