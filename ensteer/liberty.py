# -----------------------------------------------------------------------------
# liberty.py: Liberty of one corner from the characteriser's JSON
# -----------------------------------------------------------------------------
"""Liberty for one corner from the characteriser's JSON (build/char/CORNER/CELL.json).
Thresholds are shares of each pin's own swing, and both inputs of a pair carry the pair's
tables with opposite senses."""

import argparse
import json
import re
import sys
from pathlib import Path

from ensteer import cells

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "ensteer_mcml"


class LibertyError(Exception):
    """The characterisation data cannot give a Liberty file."""


def lef_area(lef_path):
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", Path(lef_path).read_text(), re.M)
    if not m:
        raise LibertyError(f"{lef_path}: no SIZE")
    return float(m.group(1)) * float(m.group(2))


def _num(x):
    return f"{x:.6g}"


def _table(kind, template, idx1, idx2, rows, pad):
    vals = ", \\\n".join(f'{pad}  "' + ", ".join(_num(v) for v in r) + '"' for r in rows)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{", ".join(_num(v) for v in idx1)}");\n'
            f'{pad}  index_2 ("{", ".join(_num(v) for v in idx2)}");\n'
            f"{pad}  values ( \\\n{vals} \\\n{pad}  );\n{pad}}}\n")


def _when(desc, levels):
    """Liberty condition of pairs at {true pin: level}, in the order of `pairs`."""
    terms = []
    for t, c in desc["pairs"]:
        if t in levels and c is None:
            terms.append(t if levels[t] else f"!{t}")
        elif t in levels:
            terms.append(f"{t}&!{c}" if levels[t] else f"!{t}&{c}")
    return "&".join(terms)


def _sdf_cond(desc, levels):
    """The same condition in SDF's syntax."""
    terms = []
    for t, c in desc["pairs"]:
        if t in levels:
            v = levels[t]
            terms.append(f"{t} == 1'b{v}" + ("" if c is None else f" && {c} == 1'b{1 - v}"))
    return " && ".join(terms)


def _check(data, desc):
    name = data["cell"]
    pairs = [tuple(p) for p in data.get("pairs", [])]
    if pairs != [tuple(p) for p in desc["pairs"]]:
        raise LibertyError(f"{name}: characterised with pairs {pairs}, the cell has "
                           f"{desc['pairs']} (characterise again)")
    if data.get("side_states") != desc["side_states"]:
        raise LibertyError(f"{name}: characterised with side states {data.get('side_states')}, "
                           f"the cell has {desc['side_states']} (characterise again)")
    states = [s for s, _ in cells.states(desc)]
    if sorted(data["leakage_nw"]) != sorted(states):
        raise LibertyError(f"{name}: leakage of states {sorted(data['leakage_nw'])}, "
                           f"expected {states}")


def _power_group(rel, when, rise, fall, s1, s0, p):
    """One internal_power group: the rise and fall energy of one arc."""
    out = [f'{p}  internal_power () {{\n{p}    related_pin : "{rel}";\n' + when]
    for tab, rows in (("rise_power", rise), ("fall_power", fall)):
        out.append(_table(tab, f"{LIBRARY}_power", s1, s0, rows, p + "    "))
    out.append(f"{p}  }}\n")
    return "".join(out)


def split_energy(tables, outputs):
    """{output: (rise_power, fall_power)} of one arc from the characteriser's tables of each
    output. Two outputs of opposite sense share each edge evenly: an output's fall is half
    the edge on which the other output rises. Any other cell keeps its tables."""
    names = list(outputs)
    if len(names) != 2 or outputs[names[0]] * outputs[names[1]] >= 0:
        return {o: (tables[o]["rise_energy"], tables[o]["fall_energy"]) for o in names}
    half = {o: [[v / 2 for v in r] for r in tables[o]["rise_energy"]] for o in names}
    a, b = names
    return {a: (half[a], half[b]), b: (half[b], half[a])}


LATCH_WHEN = {"t1": "D&!D_N&CLK&!CLK_N", "t0": "!D&D_N&CLK&!CLK_N",
              "h1": "!CLK&CLK_N&Q&!Q_N", "h0": "!CLK&CLK_N&!Q&Q_N"}


def latch_text(data, area):
    """A D-latch transparent while CLK = 1: D to Q while open, CLK to Q as it opens, setup and
    hold of D against the closing edge; D_N and CLK_N carry their partner's tables with the
    senses and edges turned."""
    name = data["cell"]
    s1, s0 = data["slews_ns"], data["loads_pf"]
    c1 = data["constraint_slews_ns"]
    leak = data["leakage_nw"]
    if sorted(leak) != sorted(LATCH_WHEN):
        raise LibertyError(f"{name}: leakage of states {sorted(leak)}, expected "
                           f"{sorted(LATCH_WHEN)}")
    p = "    "
    mean = sum(leak.values()) / len(leak)
    out = [f"  cell ({name}) {{\n", f"{p}area : {_num(area)};\n",
           f"{p}cell_leakage_power : {_num(mean)};\n"]
    for state, when in LATCH_WHEN.items():
        out.append(f'{p}leakage_power () {{\n{p}  value : {_num(leak[state])};\n'
                   f'{p}  when : "{when}";\n{p}}}\n')
    out.append(f'{p}latch (IQ, IQN) {{\n{p}  enable : "CLK&!CLK_N";\n'
               f'{p}  data_in : "D&!D_N";\n{p}}}\n')

    # Data pins with their setup and hold, clock and bias pins
    cons = data["constraints"]
    for pin, turned in (("D", False), ("D_N", True)):
        c = data["capacitance_pf"][pin]
        out.append(f"{p}pin ({pin}) {{\n{p}  direction : input;\n{p}  capacitance : {_num(c)};\n"
                   f"{p}  rise_capacitance : {_num(c)};\n{p}  fall_capacitance : {_num(c)};\n")
        for clock, edge in (("CLK", "falling"), ("CLK_N", "rising")):
            for kind in ("setup", "hold"):
                rise, fall = cons[kind]["rise"], cons[kind]["fall"]
                if turned:
                    rise, fall = fall, rise
                out.append(f'{p}  timing () {{\n{p}    related_pin : "{clock}";\n'
                           f"{p}    timing_type : {kind}_{edge};\n")
                out.append(_table("rise_constraint", f"{LIBRARY}_constraint", c1, c1, rise,
                                  p + "    "))
                out.append(_table("fall_constraint", f"{LIBRARY}_constraint", c1, c1, fall,
                                  p + "    "))
                out.append(f"{p}  }}\n")
        out.append(f"{p}}}\n")
    for pin in ("CLK", "CLK_N"):
        c = data["capacitance_pf"][pin]
        out.append(f"{p}pin ({pin}) {{\n{p}  direction : input;\n{p}  capacitance : {_num(c)};\n"
                   f"{p}  rise_capacitance : {_num(c)};\n{p}  fall_capacitance : {_num(c)};\n{p}}}\n")
    for pin in ("VBN", "VBP"):
        c = data["bias_capacitance_pf"][pin]
        out.append(f"{p}pin ({pin}) {{\n{p}  direction : input;\n{p}  capacitance : {_num(c)};\n{p}}}\n")

    # Outputs: D arcs while open, CLK arcs as it opens
    for o, sense, function in (("Q", 1, "IQ"), ("Q_N", -1, "IQN")):
        out.append(f"{p}pin ({o}) {{\n{p}  direction : output;\n{p}  function : \"{function}\";\n"
                   f"{p}  max_capacitance : {_num(s0[-1])};\n")
        arcs = [("D", "D", "positive_unate" if sense > 0 else "negative_unate", "combinational"),
                ("D", "D_N", "negative_unate" if sense > 0 else "positive_unate", "combinational"),
                ("CLK", "CLK", "non_unate", "rising_edge"),
                ("CLK", "CLK_N", "non_unate", "falling_edge")]
        for src, rel, unate, kind in arcs:
            t = data["tables"][src][o]
            when = f'{p}    when : "CLK&!CLK_N";\n' if kind == "combinational" else ""
            out.append(f'{p}  timing () {{\n{p}    related_pin : "{rel}";\n'
                       f"{p}    timing_sense : {unate};\n{p}    timing_type : {kind};\n" + when)
            for tab in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out.append(_table(tab, f"{LIBRARY}_delay", s1, s0, t[tab], p + "    "))
            out.append(f"{p}  }}\n")
        for src, rel, _, kind in arcs:
            when = f'{p}    when : "CLK&!CLK_N";\n' if kind == "combinational" else ""
            rise, fall = split_energy(data["tables"][src], {"Q": 1, "Q_N": -1})[o]
            out.append(_power_group(rel, when, rise, fall, s1, s0, p))
        out.append(f"{p}}}\n")
    out.append("  }\n")
    return "".join(out)


def cell_text(data, area):
    if data.get("kind") == "latch":
        return latch_text(data, area)
    name = data["cell"]
    desc = cells.cell(name)
    _check(data, desc)
    s1, s0 = data["slews_ns"], data["loads_pf"]
    leak = data["leakage_nw"]
    states = cells.states(desc)
    p = "    "

    # Area and leakage per state
    mean = sum(leak[s] for s, _ in states) / len(states)
    out = [f"  cell ({name}) {{\n", f"{p}area : {_num(area)};\n",
           f"{p}cell_leakage_power : {_num(mean)};\n"]
    for state, levels in states:
        out.append(f'{p}leakage_power () {{\n{p}  value : {_num(leak[state])};\n'
                   f'{p}  when : "{_when(desc, levels)}";\n{p}}}\n')

    # Input and bias pins
    for pin in cells.inputs(desc):
        c = data["capacitance_pf"][pin]
        out.append(f"{p}pin ({pin}) {{\n{p}  direction : input;\n{p}  capacitance : {_num(c)};\n"
                   f"{p}  rise_capacitance : {_num(c)};\n{p}  fall_capacitance : {_num(c)};\n{p}}}\n")
    for pin in desc["bias"]:
        c = data["bias_capacitance_pf"][pin]
        out.append(f"{p}pin ({pin}) {{\n{p}  direction : input;\n{p}  capacitance : {_num(c)};\n{p}}}\n")

    # Output pins, an arc from each pin of each pair
    arcs = []
    for t, c in desc["pairs"]:
        side = desc["side_states"][t]
        when = f'{p}    when : "{_when(desc, side)}";\n' if side else ""
        sdf = f'{p}    sdf_cond : "{_sdf_cond(desc, side)}";\n' if side else ""
        arcs += [(t, t, 1, when, sdf)] + ([(t, c, -1, when, sdf)] if c else [])
    for o, sense in desc["outputs"].items():
        out.append(f"{p}pin ({o}) {{\n{p}  direction : output;\n"
                   f'{p}  function : "{desc["function"][o]}";\n'
                   f"{p}  max_capacitance : {_num(s0[-1])};\n")
        for pair, rel, polarity, when, sdf in arcs:
            t = data["tables"][pair][o]
            kind = "positive_unate" if sense * polarity > 0 else "negative_unate"
            out.append(f'{p}  timing () {{\n{p}    related_pin : "{rel}";\n'
                       f"{p}    timing_sense : {kind};\n{p}    timing_type : combinational;\n"
                       + when + sdf)
            for tab in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out.append(_table(tab, f"{LIBRARY}_delay", s1, s0, t[tab], p + "    "))
            out.append(f"{p}  }}\n")

        # Each edge's energy is split evenly between the two outputs that switch on it, so
        # that each output's rise plus fall covers a whole input cycle and a power tool still
        # counts each edge once. Both pins of a pair carry it, since a power tool shares an
        # output's energy out over its related pins by activity.
        for pair, rel, _, when, _ in arcs:
            rise, fall = split_energy(data["tables"][pair], desc["outputs"])[o]
            out.append(_power_group(rel, when, rise, fall, s1, s0, p))
        out.append(f"{p}}}\n")
    out.append("  }\n")
    return "".join(out)


def library_text(corner, datas, areas, sources):
    d0 = datas[0]
    for d in datas:
        if d["slews_ns"] != d0["slews_ns"] or d["loads_pf"] != d0["loads_pf"]:
            raise LibertyError(f"{d['cell']}: index grid differs from {d0['cell']}'s")
        if d["corner"] != corner:
            raise LibertyError(f"{d['cell']}: data of corner {d['corner']}, not {corner}")
        if d.get("thresholds_pct") != d0.get("thresholds_pct"):
            raise LibertyError(f"{d['cell']}: delay thresholds differ from {d0['cell']}'s")
    th = d0.get("thresholds_pct")
    if not th or set(th) != {"input", "output"}:
        raise LibertyError(f"{d0['cell']}: the data gives no input and output thresholds")
    s1, s0 = d0["slews_ns"], d0["loads_pf"]
    name = f"{LIBRARY}_{corner}"
    head = [
        f"/* Generated by ensteer/liberty.py from {', '.join(sources)}; do not edit (make lib).",
        "   Bias: the reference-bias fixture mcml_refbias (benches/refbias.spice) on its own supply,",
        "   two ideal amplifiers bounded to 0.1 .. 0.9 V holding its replica at a 0.45 V swing",
        "   and a 100 uA tail. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1nW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  input_threshold_pct_fall : {_num(th['input'])};",
        f"  input_threshold_pct_rise : {_num(th['input'])};",
        f"  output_threshold_pct_fall : {_num(th['output'])};",
        f"  output_threshold_pct_rise : {_num(th['output'])};",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {_num(d0['temp'])};",
        f"  nom_voltage : {_num(d0['vdd'])};",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;", f"    temperature : {_num(d0['temp'])};",
        f"    voltage : {_num(d0['vdd'])};", "  }",
        f"  default_operating_conditions : {corner};",
        f"  lu_table_template ({LIBRARY}_delay) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_num(v) for v in s1)}");',
        f'    index_2 ("{", ".join(_num(v) for v in s0)}");', "  }",
        f"  power_lut_template ({LIBRARY}_power) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_num(v) for v in s1)}");',
        f'    index_2 ("{", ".join(_num(v) for v in s0)}");', "  }",
    ]
    latches = [d for d in datas if d.get("kind") == "latch"]
    if latches:
        c1 = latches[0]["constraint_slews_ns"]
        if any(d["constraint_slews_ns"] != c1 for d in latches):
            raise LibertyError("the latches' constraint grids differ")
        head += [f"  lu_table_template ({LIBRARY}_constraint) {{",
                 "    variable_1 : constrained_pin_transition;",
                 "    variable_2 : related_pin_transition;",
                 f'    index_1 ("{", ".join(_num(v) for v in c1)}");',
                 f'    index_2 ("{", ".join(_num(v) for v in c1)}");', "  }"]
    body = "".join(cell_text(d, areas[d["cell"]]) for d in datas)
    return "\n".join(head) + "\n" + body + "}\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--char", default="build/char")
    ap.add_argument("--lef", default="build/lef")
    ap.add_argument("--out", default="build/lib")
    a = ap.parse_args(argv)
    try:
        datas, areas, sources = [], {}, []
        for c in a.cells:
            src = Path(a.char) / a.corner / f"{c}.json"
            try:
                datas.append(json.loads(src.read_text()))
            except (OSError, ValueError) as e:
                raise LibertyError(f"cannot read {src}: {e}") from e
            areas[c] = lef_area(Path(a.lef) / f"{c}.lef")
            sources.append(str(src))
        text = library_text(a.corner, datas, areas, sources)
    except (LibertyError, KeyError, OSError, cells.CellError) as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 1
    out = Path(a.out) / f"{LIBRARY}_{a.corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
