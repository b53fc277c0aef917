# -----------------------------------------------------------------------------
# converter_bench.py: benches run on the converters and kit cells
# -----------------------------------------------------------------------------
"""Delay, energy per bit, highest rate and static current of a one-input cell."""

from pathlib import Path

from ensteer import characterise as ch
from ensteer import measure, ngspice
from ensteer import bench
from ensteer.bench import (OPTIONS, BenchError, edge_delay, edges, level_at, netlist_ports,
                           prbs7)

ROOT     = Path(__file__).resolve().parents[1]
SLEW_NS  = 0.03
LOAD_PF  = 0.008
BIT_RATE = 2e9
LEAD_BITS = 4
# Delay bench: the input rises, then falls, each 2 ns after the last event
RISE_NS  = 0.5
FALL_NS  = 2.5
STOP_NS  = 4.5
# Rate search: bisection on a log scale between the bounds, a run at each bound first
RATE_BOUNDS_HZ = (0.25e9, 16e9)
RATE_STEPS     = 8
TOGGLE_PERIODS = 8
SWING_SHARE    = 0.9

# How the benches drive and read each cell: input pin and its complement (None for a CMOS
# pin), outputs (a second one is the complement), held pins at 1, and whether the input and
# the output swing between the rails.
ELEMENTS = {
    "mcml_c2m_1":    {"input": ("A", None), "outputs": ("Y", "Y_N"), "held": (),
                      "rail_in": True,  "rail_out": False},
    "mcml_m2c_1":    {"input": ("A", "A_N"), "outputs": ("Y",), "held": (),
                      "rail_in": False, "rail_out": True},
    "mcml_buf_1":    {"input": ("A", "A_N"), "outputs": ("Y", "Y_N"), "held": (),
                      "rail_in": False, "rail_out": False},
    "sg13g2_buf_1":  {"input": ("A", None), "outputs": ("X",), "held": (),
                      "rail_in": True,  "rail_out": True},
    "sg13g2_dlhq_1": {"input": ("D", None), "outputs": ("Q",), "held": ("GATE",),
                      "rail_in": True,  "rail_out": True},
}


class Element:
    """One cell on the benches: its netlist, its drive levels and the nodes it is read on."""

    def __init__(self, name, corner, folder=ROOT / "build/extracted"):
        if name not in ELEMENTS:
            raise BenchError(f"no bench entry for {name}")
        self.name = name
        self.corner = corner
        self.vdd = corner["vdd"]
        e = ELEMENTS[name]
        self.input, self.input_n = e["input"]
        self.outputs = e["outputs"]
        self.held = e["held"]
        self.lo, self.hi = (0.0, self.vdd) if e["rail_in"] else bench.levels(self.vdd)
        self.rail_out = e["rail_out"]
        want = {self.input, *self.outputs, *self.held} | ({self.input_n} - {None})
        self.netlist, self.ports = netlist_ports(name, folder, want)
        self.biased = "VBN" in self.ports

    def deck(self, title, shape, load_pf, analysis):
        """A deck with the input driven by shape [(t in s, 0 or 1)], complement the other way."""
        d = f"* {title}\n" + ngspice.header(self.corner)
        d += f".include {self.netlist.resolve()}\n"
        d += "vvdd vdd 0 {vdd}\n"
        nodes = {"VDD": "vdd", "VSS": "0"}
        if self.biased:
            d += f".include {(ROOT / 'benches/refbias.spice').resolve()}\n"
            d += "evddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            d += bench.fixture_ic(self.corner)
            nodes.update(VBN="vbn", VBP="vbp")
        for pin, inv in ((self.input, False), (self.input_n, True)):
            if pin is None:
                continue
            volts = [(t, self.lo + (1 - s if inv else s) * (self.hi - self.lo)) for t, s in shape]
            node = "in_n" if inv else "in"
            d += f"v{node} {node} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in volts)})\n"
            nodes[pin] = node
        for pin in self.held:
            d += f"v{pin.lower()} {pin.lower()} 0 {{vdd}}\n"
            nodes[pin] = pin.lower()
        for o in self.outputs:
            nodes[o] = o.lower()
            d += f"c{o.lower()} {o.lower()} 0 {load_pf * 1e-12:.6g}\n"
        unknown = [p for p in self.ports if p not in nodes]
        if unknown:
            raise BenchError(f"{self.name}: the bench does not drive pin {', '.join(unknown)}")
        d += f"xdut {' '.join(nodes[p] for p in self.ports)} {self.name}\n"
        return d + OPTIONS + "\n.control\nset wr_singlescale\n" + analysis + ".endc\n.end\n"

    def columns(self):
        return [o.lower() for o in self.outputs]

    def difference(self, w):
        """The output as a difference: y - y_n, or y - VDD / 2 for one CMOS output."""
        y = w[self.outputs[0].lower()]
        if len(self.outputs) > 1:
            return [a - b for a, b in zip(y, w[self.outputs[1].lower()])]
        return [a - self.vdd / 2 for a in y]


def simulate(element, title, shape, load_pf, analysis, work, name, names):
    return bench.simulate(element.deck(title, shape, load_pf, analysis), work, name, names)


# The delay bench

def delays(element, work, thresholds, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """{"rise" or "fall": delay in s} of the first output, keyed by its edge."""
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    n = 1e-9
    shape = edges(0, [(RISE_NS * n, 1), (FALL_NS * n, 0)], ramp)
    vec = " ".join(f"v({c})" for c in ["in"] + element.columns())
    an = f"tran 1p {STOP_NS * n:.6g} 0 5p\nwrdata delay.txt {vec}\n"
    w = simulate(element, f"delay {element.name}", shape, load_pf, an, work, "delay",
                 ["in"] + element.columns())
    got = {}
    for at, nxt in ((RISE_NS, FALL_NS), (FALL_NS, STOP_NS)):
        dt, up = edge_delay(w["t"], w["in"], w[element.columns()[0]], (element.lo, element.hi),
                            at * n, nxt * n, *thresholds)
        got["rise" if up else "fall"] = dt
    if set(got) != {"rise", "fall"}:
        raise BenchError(f"{element.name}: the output moved the same way on both input edges")
    return got


# The energy bench

def energy(element, work, rate=BIT_RATE, load_pf=LOAD_PF, slew_ns=SLEW_NS):
    """(supply energy per bit in J over a 2^7 - 1 PRBS after the lead, mean supply current
    in A); the output must show each bit at the end of its bit time."""
    bits = [0] * LEAD_BITS + prbs7(127)
    period = 1.0 / rate
    ramp = slew_ns * 1e-9 / ch.RAMP_SHARE
    moves = [(k * period, bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    shape = edges(bits[0], moves, ramp)
    stop = len(bits) * period
    vec = " ".join(f"v({c})" for c in element.columns())
    an = (f"tran {period / 100:.6g} {stop:.6g} 0 {period / 100:.6g}\n"
          f"wrdata energy.txt i(vvdd) {vec}\n")
    w = simulate(element, f"energy {element.name}", shape, load_pf, an, work, "energy",
                 ["ivdd"] + element.columns())
    diff = element.difference(w)
    shown = [1 if level_at(w["t"], diff, (k + 0.95) * period) > 0 else 0 for k in range(len(bits))]
    wrong = [k for k in range(LEAD_BITS, len(bits)) if shown[k] != bits[k]]
    if wrong:
        raise BenchError(f"{element.name} shows the wrong value in {len(wrong)} of 127 bits at "
                         f"{rate / 1e9:g} Gb/s, the first in bit {wrong[0]}")
    t0, t1 = LEAD_BITS * period, stop
    e = measure.integrate(w["t"], [-element.vdd * i for i in w["ivdd"]], t0, t1)
    return e / 127, e / (t1 - t0) / element.vdd


# The rate search

def toggles(element, work, f, load_pf=LOAD_PF, slew_ns=SLEW_NS, periods=TOGGLE_PERIODS):
    """True when, with the input a square wave at f, the output keeps SWING_SHARE of its full
    swing over the last two periods and shows each half period's level at its end. The input
    toggles until the last half period, so both judged periods toggle throughout."""
    period = 1.0 / f
    ramp = min(slew_ns * 1e-9 / ch.RAMP_SHARE, period / 4)
    moves = [((k + 1) * period / 2, (k + 1) % 2) for k in range(2 * periods)]
    shape = edges(0, moves, ramp)
    stop = moves[-1][0] + period / 2
    vec = " ".join(f"v({c})" for c in element.columns())
    an = (f"tran {period / 200:.6g} {stop:.6g} 0 {period / 100:.6g}\n"
          f"wrdata toggle.txt {vec}\n")
    w = simulate(element, f"toggle {element.name} {f:.4g} Hz", shape, load_pf, an, work,
                 "toggle", element.columns())
    diff = element.difference(w)
    full = 2 * (element.vdd / 2 if element.rail_out else 0.45)
    tail = [v for t, v in zip(w["t"], diff) if t >= stop - 2 * period]
    if not tail:
        raise BenchError("the toggle run is too short to read its last periods")
    if max(tail) - min(tail) < SWING_SHARE * full:
        return False
    for k in range(1, 2 * periods + 1):
        want = k % 2
        if (level_at(w["t"], diff, (k + 1) * period / 2 - period / 50) > 0) != bool(want):
            return False
    return True


def highest_rate(element, work, bounds=RATE_BOUNDS_HZ, steps=RATE_STEPS,
                 estimate=None):
    """(highest toggling frequency, lowest failing one) in Hz, by the datasheets' bisection on
    a log scale with this bench's judge, from the bounds or from the interval about an
    estimate (bench.rate_search)."""
    return bench.rate_search(element.name, lambda folder, f: toggles(element, folder, f), work,
                             steps, bounds, estimate)


# The static bench

def static_current(element, work):
    """{0 or 1: supply current in A} with the input held at each level."""
    got = {}
    for level in (0, 1):
        an = "op\nlet i = -i(vvdd)\necho \"static = $&i\"\n"
        out = ngspice.run(element.deck(f"static {element.name}", [(0.0, level), (1e-9, level)],
                                       LOAD_PF, an),
                          Path(work) / f"level{level}", "static.sp")
        got[level] = ngspice.figures(out, ["static"])["static"][-1]
    return got
