# -----------------------------------------------------------------------------
# latch_sheet.py: datasheet of the MCML latch after signoff
# -----------------------------------------------------------------------------
"""The latch's datasheet, beside the kit's sg13g2_dlhq_1 on the same benches."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import characterise as ch
from ensteer import datasheet as ds
from ensteer import latch, latch_bench as lb
from ensteer import measure, ngspice, pictures

ROOT         = Path(__file__).resolve().parents[1]
CELL         = lb.MCML
KIT          = lb.KIT
KIT_FLOP     = "sg13g2_dfrbp_1"
TITLE        = "MCML D-latch (the study, Fig. 1(d))"
CHECK_CORNER = ds.CHECK_CORNER
DIVIDER_RUNS = "build/divider/{corner}.json"
# The divider's clock comes from mcml_buf_1 driven by a 50 ps ramp, a 30 ps slew
DIVIDER_LOAD_PF  = 0.008
DIVIDER_SLEW_NS  = 0.03
# Tolerances of the cross-checks, each fixed before its first run
DELAY_SHARE      = 0.10
KIT_DELAY_SHARE  = 0.15
CONSTRAINT_PS    = 5.0
ENERGY_SHARE     = 0.05
DIVIDER_SHARE    = 0.30
ROWS             = ("swing", "level_margin", "gain", "swing_ratio", "hold_margin", "vbp",
                    "tail_current", "tail_match")


class SheetError(ds.SheetError):
    """A figure, a run or an input of the latch's sheet cannot be used."""


# Liberty lookups

def constraint(lib_text, cell, pin, clock, kind, table, at, source):
    """A setup or hold entry of `pin` against `clock` (timing_type setup_* or hold_*) at
    (constrained slew, related slew) in ns."""
    from ensteer import verilog as vg
    body = ds.ch_cell(lib_text, cell, source)
    pbody = ds._lib_block(body, rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)", f"pin {cell}/{pin}",
                          source)
    found = [g for g in vg._groups(pbody, r"\btiming\s*\(\s*\)")
             if (ds._attr(g, "related_pin") or "") == clock
             and (ds._attr(g, "timing_type") or "").startswith(kind + "_")]
    if len(found) != 1:
        raise SheetError(f"{source}: {len(found)} {kind} groups of {cell}/{pin} against "
                         f"{clock}, not one")
    tb = ds._lib_block(found[0], rf"\b{table}\s*\(\s*\w+\s*\)", f"{table} of {cell}/{pin}",
                       source)
    i1, i2, rows = ds.table_values(tb, f"the {kind} {table} of {cell}/{pin}", source)
    return ds.interp(i1, i2, rows, *at)


def lib_value(lib_text, cell, pin, rel, table, slew, load, source):
    """One delay or transition table of an arc at (slew, load) in ns and pF."""
    return ds.interp(*ds.lib_table(lib_text, cell, pin, rel, table, None, source), slew, load)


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


# The divider

def divider_run(corner, path=None):
    """{'mcml': GHz, 'kit': GHz, 'date': ..., 'seconds': ...} of the divider bench's run."""
    path = Path(path or ROOT / DIVIDER_RUNS.format(corner=corner))
    try:
        r = json.loads(path.read_text())
        got = {"mcml": float(r["mcml"]["ghz"]), "kit": float(r["kit"]["ghz"]),
               "date": str(r["date"]), "seconds": float(r["seconds"])}
    except OSError as e:
        raise SheetError(f"cannot read {path}: {e} (make divider)") from None
    except (ValueError, KeyError, TypeError) as e:
        raise SheetError(f"{path}: cannot read the divider's rates ({e!r})") from None
    if r.get("corner") != corner:
        raise SheetError(f"{path}: the run is of corner {r.get('corner')}, not {corner}")
    if not all(math.isfinite(got[k]) and got[k] > 0 for k in ("mcml", "kit")):
        raise SheetError(f"{path}: a rate is not a positive number")
    return got


def divider_hand(lib_text, source):
    """The divide-by-two's rate from the latch's Liberty, f = 1 / (2 (tcq + tsu)), as a dict
    of its terms. The master's Q drives the slave's D pair, the slave's Q the master's D pair
    and 8 fF; the clock buffer drives one CLK and one CLK_N on each of its outputs."""
    c_d = max(ds.pin_capacitance(lib_text, CELL, p, source) for p in ("D", "D_N"))
    c_clock = sum(ds.pin_capacitance(lib_text, CELL, p, source) for p in ("CLK", "CLK_N"))
    clock_slew = ds.mean([lib_value(lib_text, "mcml_buf_1", "Y", "A", f"{e}_transition",
                                    DIVIDER_SLEW_NS, c_clock, source) for e in ("rise", "fall")])
    hi = ch.LOADS_PF[-1]
    terms = {"c_d": c_d, "c_clock": c_clock, "clock_slew": clock_slew, "stages": []}
    for stage, load in (("master", c_d), ("slave", c_d + DIVIDER_LOAD_PF)):
        if load > hi:
            raise SheetError(f"{source}: the {stage}'s load {load:.4f} pF lies beyond the table")
        tcq = ds.mean([lib_value(lib_text, CELL, "Q", "CLK", f"cell_{e}", clock_slew, load,
                                 source) for e in ("rise", "fall")])
        q_slew = ds.mean([lib_value(lib_text, CELL, "Q", "CLK", f"{e}_transition", clock_slew,
                                    load, source) for e in ("rise", "fall")])
        terms["stages"].append({"stage": stage, "load": load, "tcq": tcq, "q_slew": q_slew})
    # Each stage's Q is the other's D: its slew sets the other's setup. The constraint grid
    # ends at its slowest slew, and slews beyond it are held there.
    top = latch.CONSTRAINT_SLEWS_NS[-1]
    for k, st in enumerate(terms["stages"]):
        d_slew = terms["stages"][1 - k]["q_slew"]
        at = (min(d_slew, top), min(clock_slew, top))
        st["tsu"] = max(constraint(lib_text, CELL, "D", "CLK", "setup", t, at, source)
                        for t in ("rise_constraint", "fall_constraint"))
        st["held"] = d_slew > top or clock_slew > top
    total = sum(st["tcq"] + st["tsu"] for st in terms["stages"])
    terms["tcq"] = ds.mean([st["tcq"] for st in terms["stages"]])
    terms["tsu"] = ds.mean([st["tsu"] for st in terms["stages"]])
    terms["ghz"] = 1.0 / total
    return terms


# One corner

def mcml_corner(cname, corner, spec, rows_of, work):
    """The MCML latch's figures at one corner: its Liberty, the benches, the divider."""
    lib_path = ROOT / f"build/lib/ensteer_mcml_{cname}.lib"
    lib = ds.read_liberty(lib_path)
    src = str(lib_path.relative_to(ROOT))
    cell = lb.Latch(CELL, corner)
    th = thresholds(lib, src)
    row = {"corner": cname, "vdd": corner["vdd"], "thresholds": th}
    row["lib_delay"] = {(rel, e): lib_value(lib, CELL, "Q", rel, f"cell_{e}", lb.SLEW_NS,
                                            lb.LOAD_PF, src) * 1e-9
                        for rel in ("D", "CLK") for e in ("rise", "fall")}
    at = (lb.CONSTRAINT_SLEW_NS, lb.CONSTRAINT_SLEW_NS)
    row["lib_constraint"] = {(k, e): constraint(lib, CELL, "D", "CLK", k, f"{e}_constraint", at,
                                                src) * 1e-9
                             for k in ("setup", "hold") for e in ("rise", "fall")}
    row["caps"] = {p: ds.pin_capacitance(lib, CELL, p, src)
                   for p in ("D", "D_N", "CLK", "CLK_N", "VBN", "VBP")}
    row["delay"] = lb.delays(cell, work / "delay", th)
    row["constraint"], row["constraint_runs"] = lb.constraints(cell, work / "constraints")
    row["e_bit"], row["supply"] = lb.energy(cell, work / "energy")
    row["divider"] = divider_run(cname)
    row["spec"] = {bare: ds.spec_figure(spec, rows_of, bare, cname, ds.VALUES) for bare in ROWS}
    checks = []
    if cname == CHECK_CORNER:
        for (rel, e), v in row["delay"].items():
            ref = row["lib_delay"][(rel, e)]
            checks.append((f"delay {rel} to Q, Q {e}", f"{v * 1e12:.1f} ps",
                           f"the Liberty at {lb.SLEW_NS * 1e3:.0f} ps, {lb.LOAD_PF * 1e3:.0f} fF: "
                           f"{ref * 1e12:.1f} ps", f"{DELAY_SHARE * 100:.0f} %",
                           ds.within(v, ref, DELAY_SHARE)))
        for (k, e), v in row["constraint"].items():
            ref = row["lib_constraint"][(k, e)]
            checks.append((f"{k}, D {e}", f"{v * 1e12:.1f} ps",
                           f"the Liberty at {at[0] * 1e3:.0f} ps, {at[1] * 1e3:.0f} ps: "
                           f"{ref * 1e12:.1f} ps", f"{CONSTRAINT_PS:.0f} ps",
                           abs(v - ref) <= CONSTRAINT_PS * 1e-12))
        i_tail = ds.mean(row["spec"]["tail_current"]) * 1e-6
        e_hand = corner["vdd"] * i_tail / lb.CLOCK_HZ
        checks.append(("energy per bit", f"{row['e_bit'] * 1e15:.1f} fJ",
                       f"VDD x tail current / clock rate = {corner['vdd']:.2f} V x "
                       f"{i_tail * 1e6:.1f} uA / {lb.CLOCK_HZ / 1e9:g} GHz = "
                       f"{e_hand * 1e15:.1f} fJ", f"{ENERGY_SHARE * 100:.0f} %",
                       ds.within(row["e_bit"], e_hand, ENERGY_SHARE)))
        hand = divider_hand(lib, src)
        row["divider_hand"] = hand
        checks.append(("divider rate", f"{row['divider']['mcml']:.3f} GHz",
                       f"1 / (2 (tcq + tsu)) = 1 / (2 ({hand['tcq'] * 1e3:.1f} + "
                       f"{hand['tsu'] * 1e3:.1f} ps)) = {hand['ghz']:.3f} GHz",
                       f"{DIVIDER_SHARE * 100:.0f} %",
                       ds.within(row["divider"]["mcml"], hand["ghz"], DIVIDER_SHARE)))
    return row, checks


def kit_corner(cname, corner, corners, work):
    """The kit latch's figures at one corner on the same benches, beside its own Liberty."""
    path = ds.kit_liberty(cname, corner, corners)
    lib = ds.read_liberty(path)
    src = path.name
    cell = lb.Latch(KIT, corner)
    th = thresholds(lib, src)
    row = {"corner": cname, "lib": src, "thresholds": th}
    row["lib_delay"] = {(rel, e): lib_value(lib, KIT, "Q", pin, f"cell_{e}", lb.SLEW_NS,
                                            lb.LOAD_PF, src) * 1e-9
                        for rel, pin in (("D", "D"), ("CLK", "GATE")) for e in ("rise", "fall")}
    at = (lb.CONSTRAINT_SLEW_NS, lb.CONSTRAINT_SLEW_NS)
    row["lib_constraint"] = {(k, e): constraint(lib, KIT, "D", "GATE", k, f"{e}_constraint", at,
                                                src) * 1e-9
                             for k in ("setup", "hold") for e in ("rise", "fall")}
    row["caps"] = {p: ds.pin_capacitance(lib, KIT, p, src) for p in ("D", "GATE")}
    row["delay"] = lb.delays(cell, work / "kit_delay", th)
    row["constraint"], row["constraint_runs"] = lb.constraints(cell, work / "kit_constraints")
    row["e_bit"], row["supply"] = lb.energy(cell, work / "kit_energy")
    checks = []
    if cname == CHECK_CORNER:
        for (rel, e), v in row["delay"].items():
            ref = row["lib_delay"][(rel, e)]
            checks.append((f"kit delay {'GATE' if rel == 'CLK' else rel} to Q, Q {e}",
                           f"{v * 1e12:.1f} ps", f"{src} at {lb.SLEW_NS * 1e3:.0f} ps, "
                           f"{lb.LOAD_PF * 1e3:.0f} fF: {ref * 1e12:.1f} ps",
                           f"{KIT_DELAY_SHARE * 100:.0f} %", ds.within(v, ref, KIT_DELAY_SHARE)))
    return row, checks


# The sheet

def make(out_dir, work_dir, jobs=1):
    report, run = ds.report_run(ROOT / ds.REPORT)
    spec = ds.spec_lists(ROOT / ds.VALUES)
    rows_of = ds.spec_rows(CELL, [r for r, _ in spec])
    missing = [b for b in ROWS if b not in rows_of]
    if missing:
        raise SheetError(f"{ds.VALUES}: no row {', '.join('dlat_' + b for b in missing)}")
    state = ds.spec_check(report, list(rows_of.values()))
    if state != "pass":
        raise SheetError(f"{ds.REPORT}: the signoff run's spec check {state} for {CELL}'s rows; "
                         "no datasheet from it")
    arcs_failed = ds.arcs_items(report, CELL, ds.REPORT)
    if arcs_failed:
        raise SheetError(f"{ds.REPORT}: `arcs` failed on {CELL}'s "
                         f"{', '.join(sorted(arcs_failed))}; no datasheet from its Liberty")
    corners = ngspice.corners()
    gds = ROOT / f"build/gds/{CELL}.gds"
    lef = ROOT / f"build/lef/{CELL}.lef"
    ds.check_inputs(report, ds.REPORT, [ROOT / f"build/lib/ensteer_mcml_{c}.lib" for c in corners]
                    + [lef, ROOT / f"cells/{CELL}/{CELL}.spice", gds])
    work = Path(work_dir) / CELL
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        mc = [ex.submit(mcml_corner, cn, co, spec, rows_of, work / cn) for cn, co in corners.items()]
        kt = [ex.submit(kit_corner, cn, co, corners, work / cn) for cn, co in corners.items()]
        mres = [f.result() for f in mc]
        kres = [f.result() for f in kt]
    rows = [r for r, _ in mres]
    kit_rows = [r for r, _ in kres]
    checks = [c for _, cs in mres + kres for c in cs]
    from ensteer.liberty import lef_area
    area = {"mcml": lef_area(lef), "kit": ds._kit_area(KIT), "flop": ds._kit_area(KIT_FLOP)}
    spec_table = ds.spec_table_of(report, spec, rows_of, corners)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    png = f"{CELL}_layout.png"
    size = pictures.layout_png(gds, out_dir / png, work / "layout")
    text = render(run, rows, kit_rows, checks, area, spec_table, (png, size), Path(work_dir))
    out = out_dir / f"{CELL}.md"
    out.write_text(text)
    return out, checks


def _sentence(text):
    return text[:1].upper() + text[1:] + "."


def _ps(v):
    return f"{v * 1e12:.1f}"


def render(run, rows, kit_rows, checks, area, spec_table, picture, work_dir):
    para = ds._para
    corners = [r["corner"] for r in rows]
    runs = f"{work_dir}/{CELL}"
    head = "| figure | " + " | ".join(corners) + " | made by |"
    rule = "|---|" + "---|" * len(corners) + "---|"
    L = [f"# {CELL}: {TITLE}", ""]
    L += para(f"Generated by ensteer/latch_sheet.py after the {run}, from its report, the "
              "Liberty it checked, the divider bench's run and the benches of section 7. Do not "
              "edit it (make datasheet).")

    def line(label, get, src, group=rows):
        L.append(f"| {label} | " + " | ".join(get(r) for r in group) + f" | {src} |")

    # 1. The cell
    L += ["## 1. The cell", ""]
    L += para("The latch has three differential pairs on one tail. The lower pair takes CLK / "
              "CLK_N. The sample pair on CLK passes D / D_N to the outputs, and the hold pair "
              "on CLK_N, cross-coupled from the outputs, keeps the last value. The latch is "
              "transparent while CLK is 1 and holds while CLK is 0 (Ensteer architecture, "
              "sections 2.5 and 9). The Liberty gives it as `latch (IQ, IQN)` with `enable : "
              "\"CLK&!CLK_N\"` and `data_in : \"D&!D_N\"`, Q being IQ and Q_N being IQN.")
    L += para("The picture below is the cell's layout as the signoff run checked it "
              f"(build/gds/{CELL}.gds), drawn by KLayout with the kit's layer colours, VDD at "
              "the top and VSS at the bottom.")
    L += [f"![layout of {CELL}]({picture[0]})", ""]
    L += para(f"Layout of {CELL}, {area['mcml']:.2f} um2, drawn by `klayout -zz` in "
              f"{runs}/layout/. The file is {picture[0]}, {ds._kb(picture[1])}.")

    # 2. Pins
    L += ["## 2. Pins", ""]
    L += para("The table below gives each input's capacitance from the Liberty, with the kit "
              f"latch's `{KIT}` beside it. The data and clock pairs use the MCML level window "
              "of the specification, and the bias pins come from the reference-bias fixture "
              "until the bias cell is drawn.")
    L.append("| pin | " + " | ".join(f"{c} (fF)" for c in corners) + " |")
    L.append("|---|" + "---|" * len(corners))
    for p in ("D", "D_N", "CLK", "CLK_N", "VBN", "VBP"):
        L.append(f"| {p} | " + " | ".join(f"{r['caps'][p] * 1e3:.2f}" for r in rows) + " |")
    for p in ("D", "GATE"):
        L.append(f"| {KIT} {p} | " + " | ".join(f"{k['caps'][p] * 1e3:.2f}" for k in kit_rows)
                 + " |")
    L.append("")

    # 3. Figures beside the kit
    L += ["## 3. Figures beside the kit latch", ""]
    L += para(f"The table below gives the latch's figures and those of the kit's `{KIT}` on the "
              f"same benches (section 7), at {lb.SLEW_NS * 1e3:.0f} ps input slews and "
              f"{lb.LOAD_PF * 1e3:.0f} fF on each output for delay and energy, and at "
              f"{lb.CONSTRAINT_SLEW_NS * 1e3:.0f} ps and {lb.CONSTRAINT_LOAD_PF * 1e3:.0f} fF "
              f"for setup and hold. The kit's GATE plays the part of CLK. The divider rates "
              f"are those of two {CELL} against the kit's flip-flop `{KIT_FLOP}`.")
    L += [head, rule]
    for who, group, label in (("mcml", rows, CELL), ("kit", kit_rows, KIT)):
        for rel in ("D", "CLK"):
            pin = "GATE" if who == "kit" and rel == "CLK" else rel
            for e in ("rise", "fall"):
                line(f"{label}, delay {pin} to Q, Q {e} (ps)",
                     lambda r, k=(rel, e): _ps(r["delay"][k]), "delay bench", group)
        for k in ("setup", "hold"):
            for e in ("rise", "fall"):
                line(f"{label}, {k}, D {e} (ps)", lambda r, x=(k, e): _ps(r["constraint"][x]),
                     "constraint bench", group)
        line(f"{label}, energy per bit (fJ)", lambda r: f"{r['e_bit'] * 1e15:.1f}",
             "energy bench", group)
        line(f"{label}, supply current, mean (uA)", lambda r: f"{r['supply'] * 1e6:.1f}",
             "energy bench", group)
    line(f"divide-by-two of two {CELL}, highest clock (GHz)",
         lambda r: f"{r['divider']['mcml']:.3f}", "divider bench")
    line(f"divide-by-two of `{KIT_FLOP}`, highest clock (GHz)",
         lambda r: f"{r['divider']['kit']:.3f}", "divider bench")
    L.append(f"| area of {CELL} (um2) | " + " | ".join(f"{area['mcml']:.2f}" for _ in rows)
             + " | LEF |")
    L.append(f"| area of {KIT} (um2) | " + " | ".join(f"{area['kit']:.2f}" for _ in rows)
             + " | kit LEF |")
    L.append(f"| area of {KIT_FLOP} (um2) | " + " | ".join(f"{area['flop']:.2f}" for _ in rows)
             + " | kit LEF |")
    L.append("")
    dates = sorted({r["divider"]["date"] for r in rows})
    L += para(f"The divider rates come from the divider bench's run of {', '.join(dates)} "
              "(make divider, build/divider/CORNER.json). The latch takes "
              f"{area['mcml'] / area['kit']:.1f} times the kit latch's area, and two of them "
              f"{2 * area['mcml'] / area['flop']:.1f} times the kit flip-flop's.")
    L += para("The MCML latch draws its tail current whether it switches or not, so its energy "
              "per bit is VDD times that current over the bit time, and it falls as the clock "
              "rate rises. The kit latch draws charge only at its edges.")

    # 4. From the Liberty
    L += ["## 4. The Liberty's figures", ""]
    L += para("The table below gives the latch's own Liberty at the same points. The `arcs` "
              "check of the signoff run simulated these tables again.")
    L += [head, rule]
    for rel in ("D", "CLK"):
        for e in ("rise", "fall"):
            line(f"delay {rel} to Q, Q {e} (ps)", lambda r, k=(rel, e): _ps(r["lib_delay"][k]),
                 "Liberty")
    for k in ("setup", "hold"):
        for e in ("rise", "fall"):
            line(f"{k}, D {e} (ps)", lambda r, x=(k, e): _ps(r["lib_constraint"][x]), "Liberty")
    L.append("")
    L += para(f"The kit's own Liberty gives these for `{KIT}`. It does not state how its setup "
              "and hold were found, so they are shown beside the bench's, not held to them.")
    L += ["| figure | " + " | ".join(corners) + " | made by |", rule]
    for rel, pin in (("D", "D"), ("CLK", "GATE")):
        for e in ("rise", "fall"):
            line(f"delay {pin} to Q, Q {e} (ps)", lambda r, k=(rel, e): _ps(r["lib_delay"][k]),
                 "kit Liberty", kit_rows)
    for k in ("setup", "hold"):
        for e in ("rise", "fall"):
            line(f"{k}, D {e} (ps)", lambda r, x=(k, e): _ps(r["lib_constraint"][x]),
                 "kit Liberty", kit_rows)
    L.append("")

    # 5. Specification rows
    L += ds.spec_section("5. Specification rows", "latch", corners, spec_table)

    # 6. Cross-checks
    L += ["## 6. Cross-checks", ""]
    L += para(f"Each figure below is compared at {CHECK_CORNER} with a second calculation "
              "(Ensteer architecture, section 7). The delay, setup and hold benches are second "
              "simulations of the latch's Liberty, written apart from the characteriser. The "
              "divider's formula takes its terms from the latch's own Liberty.")
    L += ds.checks_lines(checks)
    hand = next(r for r in rows if r["corner"] == CHECK_CORNER)["divider_hand"]
    words = []
    for st in hand["stages"]:
        words.append(f"the {st['stage']} drives {st['load'] * 1e3:.1f} fF, with tcq "
                     f"{st['tcq'] * 1e3:.1f} ps and its partner's setup {st['tsu'] * 1e3:.1f} ps"
                     + (" (the slew held at the grid's edge)" if st["held"] else ""))
    L += para("In the divider each half period holds one latch's clock-to-Q delay and the "
              "other's setup. The clock buffer drives "
              f"{hand['c_clock'] * 1e3:.1f} fF, one CLK and one CLK_N, and its Liberty slew "
              f"there is {hand['clock_slew'] * 1e3:.1f} ps. "
              + _sentence(", and ".join(words)) + " The formula takes the mean of the two "
              "stages. A setup entry beyond the grid's slowest slew is read at that slew, as "
              "a flat edge.")

    # 7. Benches
    L += ["## 7. Benches", ""]
    paragraphs = [
        ("Each bench is one ngspice deck written by ensteer/latch_bench.py, on the netlists "
         "from `signoff extract`, the MCML latch with the reference-bias fixture and the kit "
         "latch at the rails. Q is judged as Q - Q_N, the kit's Q_N being taken as VDD - Q."),
        ("The delay bench closes the latch, moves D, opens it (CLK to Q), then moves D twice "
         "while it is open (D to Q), 2 ns apart, so that every output settles before its level "
         "is read. Delays run between each library's own thresholds, 50 % of the input and 54 % "
         "of the output's swing for the MCML latch and 50 % for the kit latch "
         f"({runs}/CORNER/delay/ and kit_delay/)."),
        ("The constraint bench moves D before the closing edge of CLK (setup) or after it "
         "(hold). It bisects the offset in 6 steps after two bracket runs, by the rule of the "
         "latch's characteriser, to 2.5 ps on the MCML latch and to 5 ps on the kit latch, "
         "whose bracket is twice as wide. Setup passes when the latch ends holding the new "
         "value, and hold when it ends holding the old value and no output moved by 40 % of "
         f"the swing after the edge ({runs}/CORNER/constraints/ and kit_constraints/)."),
        (f"The energy bench clocks the latch at {lb.CLOCK_HZ / 1e9:g} GHz, open in the first "
         "half of each period, with D a 2^7 - 1 PRBS that moves once a period while the latch "
         "holds. The run fails unless Q holds every bit late in its hold phase. The energy per "
         "bit is the supply's energy over the PRBS divided by its 127 bits "
         f"({runs}/CORNER/energy/ and kit_energy/)."),
        ("The divider bench (ensteer/divider.py) finds the highest clock at which a "
         "divide-by-two divides for 16 cycles after start-up with its levels reached, by "
         "bisection of 8 steps on a log scale between 0.25 and 16 GHz."),
    ]
    for text in paragraphs:
        L += para(text)
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/datasheets")
    ap.add_argument("--work", default="build/datasheet_runs")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        path, checks = make(a.out, a.work, a.jobs)
    except (ds.SheetError, lb.BenchError, ch.CharError, measure.MeasureError,
            ngspice.SpiceError, pictures.PictureError, OSError, KeyError) as e:
        print(f"latch_sheet: {e}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    bad = ds.print_checks(checks)
    if bad:
        print(f"latch_sheet: {bad} cross-checks miss their tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
