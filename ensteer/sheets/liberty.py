# -----------------------------------------------------------------------------
# liberty.py: Liberty lookups for the datasheets and the divider
# -----------------------------------------------------------------------------

import re
from pathlib import Path

from ensteer import characterise as ch
from ensteer import latch, ngspice
from ensteer import verilog as vg
from ensteer.sheets import SheetError

# The sheets' point: input slew in ns, load in pF
SLEW_NS = 0.03
LOAD_PF = 0.008
LATCH   = "mcml_dlat_1"
# The divider's clock comes from mcml_buf_1 driven by a 50 ps ramp, a 30 ps slew
DIVIDER_LOAD_PF = 0.008
DIVIDER_SLEW_NS = 0.03


# Files and groups

def read_liberty(path):
    """A Liberty file's text; one cut short or garbled names the file, cell, pin and table."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SheetError(f"cannot read {path}: {e}") from None
    try:
        vg._whole(text, str(path))
    except vg.VerilogError as e:
        raise SheetError(str(e)) from None
    return text


def block(text, head, what, source):
    try:
        return vg._block(text, head)
    except vg.VerilogError:
        raise SheetError(f"{source}: no {what}") from None


def attr(group, name):
    """A group's own simple attribute, quotes stripped, or None."""
    m = re.search(rf"\b{name}\s*:\s*(\"[^\"]*\"|[^;\s]+)\s*;", vg._own(group))
    return m.group(1).strip('"') if m else None


def cell_block(lib_text, cell, source="the Liberty"):
    return block(lib_text, rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)", f"cell {cell}", source)


def pin_block(lib_text, cell, pin, source="the Liberty"):
    return block(cell_block(lib_text, cell, source), rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)",
                 f"pin {cell}/{pin}", source)


def lib_group(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(group, its `when` or "") of the arc of output `pin` from `rel` that holds `table`.
    With `when` given ("" for none) the group must carry exactly that condition; with None the
    group without a `when` is taken, else the first (the kit's own Liberty)."""
    pbody = pin_block(lib_text, cell, pin, source)
    kind = r"internal_power" if table.endswith("_power") else r"timing"
    found = []
    for g in vg._groups(pbody, rf"\b{kind}\s*\(\s*\)"):
        related = (attr(g, "related_pin") or "").split()
        if rel in related and re.search(rf"\b{table}\s*\(", g):
            found.append((g, re.sub(r"\s+", "", attr(g, "when") or "")))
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


# Tables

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


def lib_table(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(index_1, index_2, rows) of one table of one arc in a Liberty file, its group chosen
    as lib_group chooses."""
    g, _ = lib_group(lib_text, cell, pin, rel, table, when, source)
    tb = block(g, rf"\b{table}\s*\(\s*\w+\s*\)", f"{table} of {cell}/{pin}", source)
    return table_values(tb, f"{table} of {cell}/{pin} from {rel}", source)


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


def lib_at(lib_text, cell, pin, rel, table, when=None, source="the Liberty"):
    """(value at SLEW_NS and LOAD_PF, the group's `when`)."""
    _, w = lib_group(lib_text, cell, pin, rel, table, when, source)
    return interp(*lib_table(lib_text, cell, pin, rel, table, w, source), SLEW_NS, LOAD_PF), w


def lib_value(lib_text, cell, pin, rel, table, slew, load, source):
    """One delay or transition table of an arc at (slew, load) in ns and pF."""
    return interp(*lib_table(lib_text, cell, pin, rel, table, None, source), slew, load)


def lib_corner_entry(lib_text, cell, pin, rel, table, when, source):
    """A table's entry at its slowest input slew and smallest load, with that slew and load."""
    i1, i2, rows = lib_table(lib_text, cell, pin, rel, table, when, source)
    return rows[-1][0], i1[-1], i2[0]


def lib_least_delay(lib_text, cell, source="the Liberty"):
    """The least cell_rise or cell_fall entry of any arc of a cell, in ns, with its table."""
    body = cell_block(lib_text, cell, source)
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


def constraint(lib_text, cell, pin, clock, kind, table, at, source):
    """A setup or hold entry of `pin` against `clock` (timing_type setup_* or hold_*) at
    (constrained slew, related slew) in ns."""
    pbody = pin_block(lib_text, cell, pin, source)
    found = [g for g in vg._groups(pbody, r"\btiming\s*\(\s*\)")
             if (attr(g, "related_pin") or "") == clock
             and (attr(g, "timing_type") or "").startswith(kind + "_")]
    if len(found) != 1:
        raise SheetError(f"{source}: {len(found)} {kind} groups of {cell}/{pin} against "
                         f"{clock}, not one")
    tb = block(found[0], rf"\b{table}\s*\(\s*\w+\s*\)", f"{table} of {cell}/{pin}", source)
    i1, i2, rows = table_values(tb, f"the {kind} {table} of {cell}/{pin}", source)
    return interp(i1, i2, rows, *at)


# Pins and cells

def pin_capacitance(lib_text, cell, pin, source="the Liberty"):
    """A pin's capacitance in pF."""
    c = attr(pin_block(lib_text, cell, pin, source), "capacitance")
    try:
        return float(c)
    except (TypeError, ValueError):
        raise SheetError(f"{source}: pin {cell}/{pin} has no capacitance") from None


def thresholds(lib_text, source):
    """(input %, output %) delay thresholds of a Liberty; rise and fall must agree."""
    got = []
    for side in ("input", "output"):
        vals = {float(v) for v in re.findall(rf"^\s*{side}_threshold_pct_(?:rise|fall)\s*:\s*"
                                             r"([0-9.]+)\s*;", lib_text, re.M)}
        if len(vals) != 1:
            raise SheetError(f"{source}: the {side} thresholds are {sorted(vals) or 'missing'}, "
                             "not one value")
        got.append(vals.pop())
    return tuple(got)


def leakage_w(lib_text, cell, source):
    """A kit cell's cell_leakage_power in W, by its Liberty's leakage_power_unit."""
    leak = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", cell_block(lib_text, cell, source))
    if not leak:
        raise SheetError(f"{source}: {cell} has no cell_leakage_power")
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w+)"', lib_text)
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}.get(unit.group(1) if unit else "", None)
    if scale is None:
        raise SheetError(f"{source}: cannot read its leakage_power_unit")
    return float(leak.group(1)) * scale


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


def kit_area(kit):
    lef = Path(ngspice.kit_dir()) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    m = re.search(rf"MACRO {re.escape(kit)}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                  lef.read_text(), re.S)
    if not m:
        raise SheetError(f"{lef}: no SIZE of {kit}")
    return float(m.group(1)) * float(m.group(2))


# Hand figures from the Liberty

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


def mean(v):
    return sum(v) / len(v)


def divider_stages(lib_text, c_d, clock_slew, source):
    """Each divider stage's load, clock-to-Q and Q slew from the latch's Liberty."""
    stages = []
    for stage, load in (("master", c_d), ("slave", c_d + DIVIDER_LOAD_PF)):
        if load > ch.LOADS_PF[-1]:
            raise SheetError(f"{source}: the {stage}'s load {load:.4f} pF lies beyond the table")
        tcq = mean([lib_value(lib_text, LATCH, "Q", "CLK", f"cell_{e}", clock_slew, load,
                              source) for e in ("rise", "fall")])
        q_slew = mean([lib_value(lib_text, LATCH, "Q", "CLK", f"{e}_transition", clock_slew,
                                 load, source) for e in ("rise", "fall")])
        stages.append({"stage": stage, "load": load, "tcq": tcq, "q_slew": q_slew})
    return stages


def divider_hand(lib_text, source):
    """The divide-by-two's rate from the latch's Liberty, f = 1 / (2 (tcq + tsu)), as a dict
    of its terms. The master's Q drives the slave's D pair, the slave's Q the master's D pair
    and 8 fF; the clock buffer drives one CLK and one CLK_N on each of its outputs."""
    c_d = max(pin_capacitance(lib_text, LATCH, p, source) for p in ("D", "D_N"))
    c_clock = sum(pin_capacitance(lib_text, LATCH, p, source) for p in ("CLK", "CLK_N"))
    clock_slew = mean([lib_value(lib_text, "mcml_buf_1", "Y", "A", f"{e}_transition",
                                 DIVIDER_SLEW_NS, c_clock, source) for e in ("rise", "fall")])
    terms = {"c_d": c_d, "c_clock": c_clock, "clock_slew": clock_slew,
             "stages": divider_stages(lib_text, c_d, clock_slew, source)}
    # Each stage's Q is the other's D: its slew sets the other's setup. The constraint grid
    # ends at its slowest slew, and slews beyond it are held there.
    top = latch.CONSTRAINT_SLEWS_NS[-1]
    for k, st in enumerate(terms["stages"]):
        d_slew = terms["stages"][1 - k]["q_slew"]
        at = (min(d_slew, top), min(clock_slew, top))
        st["tsu"] = max(constraint(lib_text, LATCH, "D", "CLK", "setup", t, at, source)
                        for t in ("rise_constraint", "fall_constraint"))
        st["held"] = d_slew > top or clock_slew > top
    total = sum(st["tcq"] + st["tsu"] for st in terms["stages"])
    terms["tcq"] = mean([st["tcq"] for st in terms["stages"]])
    terms["tsu"] = mean([st["tsu"] for st in terms["stages"]])
    terms["ghz"] = 1.0 / total
    return terms
