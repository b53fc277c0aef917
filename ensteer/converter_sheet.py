# -----------------------------------------------------------------------------
# converter_sheet.py: datasheets of the converters after signoff
# -----------------------------------------------------------------------------
"""Each converter beside the kit's sg13g2_buf_1 and sg13g2_dlhq_1 on the same benches."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import cells
from ensteer import characterise as ch
from ensteer import converter_bench as cb
from ensteer import datasheet as ds
from ensteer import latch_bench as lb
from ensteer import latch_sheet as ls
from ensteer import measure, ngspice, pictures

ROOT         = Path(__file__).resolve().parents[1]
CONVERTERS   = ("mcml_c2m_1", "mcml_m2c_1")
KITS         = ("sg13g2_buf_1", "sg13g2_dlhq_1")
KIT_PINS     = {"sg13g2_buf_1": ("A", "X"), "sg13g2_dlhq_1": ("D", "Q")}
CHECK_CORNER = ds.CHECK_CORNER
PREFIX       = {"mcml_c2m_1": "c2m_", "mcml_m2c_1": "m2c_"}
# Tolerances of the cross-checks, each fixed before its first run
DELAY_SHARE     = 0.10
KIT_DELAY_SHARE = 0.15
ENERGY_SHARE    = 0.15
RATE_SHARE      = 0.15


class SheetError(ds.SheetError):
    """A figure, a run or an input of a converter's sheet cannot be used."""


def rows_of(name, spec):
    """{bare row: row} of one converter among the spec values' rows."""
    prefix = PREFIX[name]
    return {r[len(prefix):]: r for r, _ in spec if r.startswith(prefix)}


def bench_figures(element, work, thresholds):
    """The four benches of one cell at one corner."""
    got = {"delay": cb.delays(element, work / "delay", thresholds)}
    got["e_bit"], got["supply"] = cb.energy(element, work / "energy")
    got["rate"], got["rate_fails"] = cb.highest_rate(element, work / "rate")
    got["static"] = cb.static_current(element, work / "static")
    return got


def converter_corner(name, cname, corner, work):
    """A converter's figures at one corner, its Liberty's beside the benches'."""
    lib_path = ROOT / f"build/lib/ensteer_mcml_{cname}.lib"
    lib = ds.read_liberty(lib_path)
    src = str(lib_path.relative_to(ROOT))
    desc = cells.cell(name)
    th = ls.thresholds(lib, src)
    e = cb.Element(name, corner)
    row = {"corner": cname, "vdd": corner["vdd"], **bench_figures(e, work, th)}
    out = list(desc["outputs"])[0]
    row["lib_delay"] = {edge: ls.lib_value(lib, name, out, e.input, f"cell_{edge}", cb.SLEW_NS,
                                           cb.LOAD_PF, src) * 1e-9 for edge in ("rise", "fall")}
    row["lib_slew"] = ds.mean([ls.lib_value(lib, name, out, e.input, f"{edge}_transition",
                                            cb.SLEW_NS, cb.LOAD_PF, src) for edge in ("rise", "fall")])
    row["caps"] = {p: ds.pin_capacitance(lib, name, p, src) for p in cells.inputs(desc)}
    return row


def kit_corner(kit, cname, corner, corners, work):
    """A kit cell's figures at one corner on the same benches, with its Liberty's."""
    path = ds.kit_liberty(cname, corner, corners)
    lib = ds.read_liberty(path)
    src = path.name
    pin, out = KIT_PINS[kit]
    e = cb.Element(kit, corner)
    row = {"corner": cname, "vdd": corner["vdd"], "lib": src,
           **bench_figures(e, work / kit, ls.thresholds(lib, src))}
    row["lib_delay"] = {edge: ls.lib_value(lib, kit, out, pin, f"cell_{edge}", cb.SLEW_NS,
                                           cb.LOAD_PF, src) * 1e-9 for edge in ("rise", "fall")}
    row["caps"] = {pin: ds.pin_capacitance(lib, kit, pin, src)}
    leak = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", ds.ch_cell(lib, kit, src))
    if not leak:
        raise SheetError(f"{src}: {kit} has no cell_leakage_power")
    # The kit's Liberty gives leakage in pW (its leakage_power_unit)
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w+)"', lib)
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}.get(unit.group(1) if unit else "", None)
    if scale is None:
        raise SheetError(f"{src}: cannot read its leakage_power_unit")
    row["leakage_w"] = float(leak.group(1)) * scale
    return row


def checks_of(name, row, kit_rows, vdd, rate_pair=None):
    """The cross-checks of one converter at CHECK_CORNER."""
    got = []
    for edge, v in row["delay"].items():
        ref = row["lib_delay"][edge]
        got.append((f"delay, output {edge}", f"{v * 1e12:.1f} ps",
                    f"the Liberty at {cb.SLEW_NS * 1e3:.0f} ps, {cb.LOAD_PF * 1e3:.0f} fF: "
                    f"{ref * 1e12:.1f} ps", f"{DELAY_SHARE * 100:.0f} %",
                    ds.within(v, ref, DELAY_SHARE)))
    for kit, k in kit_rows.items():
        for edge, v in k["delay"].items():
            ref = k["lib_delay"][edge]
            got.append((f"{kit} delay, output {edge}", f"{v * 1e12:.1f} ps",
                        f"{k['lib']}: {ref * 1e12:.1f} ps", f"{KIT_DELAY_SHARE * 100:.0f} %",
                        ds.within(v, ref, KIT_DELAY_SHARE)))
    # Energy: the supply's static current over each bit
    i_static = ds.mean(list(row["static"].values()))
    e_hand = vdd * i_static / cb.BIT_RATE
    got.append(("energy per bit", f"{row['e_bit'] * 1e15:.1f} fJ",
                f"VDD x mean static current / bit rate = {vdd:.2f} V x {i_static * 1e6:.1f} uA / "
                f"{cb.BIT_RATE / 1e9:g} Gb/s = {e_hand * 1e15:.1f} fJ",
                f"{ENERGY_SHARE * 100:.0f} %", ds.within(row["e_bit"], e_hand, ENERGY_SHARE)))
    if rate_pair is not None:
        mine, theirs = rate_pair
        got.append(("highest rate, this rate bench on mcml_buf_1", f"{mine / 1e9:.2f} GHz",
                    f"the buffer's datasheet toggle bench: {theirs / 1e9:.2f} GHz",
                    f"{RATE_SHARE * 100:.0f} %", ds.within(mine, theirs, RATE_SHARE)))
    return got


def rc_rate(row):
    """(tau, 1 / (4 tau atanh 0.9)) from the mean Liberty slew, the model the gates' sheets use."""
    tau = row["lib_slew"] * 1e-9 / math.log(4)
    return tau, 1 / (4 * tau * math.atanh(0.9))


def rate_second(work):
    """(this bench's highest rate, the datasheet toggle bench's) on mcml_buf_1 at CHECK_CORNER:
    two pieces of code on one cell."""
    corner = ngspice.corner(CHECK_CORNER)
    mine, _ = cb.highest_rate(cb.Element("mcml_buf_1", corner), Path(work) / "rate_buf")
    cell = ds.Cell("mcml_buf_1", corner, cells.cell("mcml_buf_1"))
    cell.dc_levels = ds.dc_levels(cell, Path(work) / "rate_buf_dc")
    theirs, _ = ds.toggle_rate(cell, Path(work) / "rate_buf_ds")
    return mine, theirs


def kit_figures(work_dir, jobs=1):
    """{kit: [row a corner]} of both kit cells, run once for both converters' sheets."""
    corners = ngspice.corners()
    work = Path(work_dir) / "kits"
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        kits = {kit: [ex.submit(kit_corner, kit, cn, co, corners, work / cn)
                      for cn, co in corners.items()] for kit in KITS}
        return {kit: [f.result() for f in fs] for kit, fs in kits.items()}


def make(name, out_dir, work_dir, kit_rows, jobs=1, rate_pair=None):
    report, run = ds.report_run(ROOT / ds.REPORT)
    spec = ds.spec_lists(ROOT / ds.VALUES)
    own = rows_of(name, spec)
    if not own:
        raise SheetError(f"{ds.VALUES}: no row {PREFIX[name]}* of {name}")
    state = ds.spec_check(report, list(own.values()))
    if state != "pass":
        raise SheetError(f"{ds.REPORT}: the signoff run's spec check {state} for {name}'s rows; "
                         "no datasheet from it")
    # A failed delay, slew or capacitance item stops the sheet; others are stated in it
    failed = ds.arcs_items(report, name, ds.REPORT)
    corners = ngspice.corners()
    gds = ROOT / f"build/gds/{name}.gds"
    lef = ROOT / f"build/lef/{name}.lef"
    ds.check_inputs(report, ds.REPORT, [ROOT / f"build/lib/ensteer_mcml_{c}.lib" for c in corners]
                    + [lef, ROOT / f"cells/{name}/{name}.spice", gds])
    work = Path(work_dir) / name
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        rows = list(ex.map(lambda c: converter_corner(name, c[0], c[1], work / c[0]),
                           corners.items()))
    check_row = next(r for r in rows if r["corner"] == CHECK_CORNER)
    checks = checks_of(name, check_row, {k: next(r for r in v if r["corner"] == CHECK_CORNER)
                                         for k, v in kit_rows.items()},
                       check_row["vdd"], rate_pair)
    from ensteer.liberty import lef_area
    area = {name: lef_area(lef), **{k: ds._kit_area(k) for k in KITS}}
    spec_table = ds.spec_table_of(report, spec, own, corners)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    png = f"{name}_layout.png"
    size = pictures.layout_png(gds, out_dir / png, work / "layout")
    text = render(name, run, rows, kit_rows, checks, area, spec_table, (png, size),
                  Path(work_dir), failed)
    out = out_dir / f"{name}.md"
    out.write_text(text)
    return out, checks


def render(name, run, rows, kit_rows, checks, area, spec_table, picture, work_dir, failed=None):
    para = ds._para
    desc = cells.cell(name)
    corners = [r["corner"] for r in rows]
    runs = f"{work_dir}/{name}"
    head = "| figure | " + " | ".join(corners) + " | made by |"
    rule = "|---|" + "---|" * len(corners) + "---|"
    L = [f"# {name}: {desc['title']}", ""]
    L += para(f"Generated by ensteer/converter_sheet.py after the {run}, from its report, the "
              "Liberty it checked and the benches of section 6. Do not edit it (make datasheet).")
    for kind, items in sorted((failed or {}).items()):
        where = sorted({i["name"].split("/")[1] for i in items})
        L += para(f"The `arcs` check failed on {len(items)} {kind} items of this cell, at "
                  f"{', '.join(where)}, which stand on signoff/pending. For example the report "
                  f"says of {items[0]['name']} that {items[0].get('text', '')}. No figure of "
                  f"this sheet is read from the Liberty's {kind}.")

    def line(label, get, src, group):
        L.append(f"| {label} | " + " | ".join(get(r) for r in group) + f" | {src} |")

    # 1. The cell
    L += ["## 1. The cell", ""]
    if name == "mcml_c2m_1":
        L += para("A CMOS inverter makes A_N from the CMOS input A, and an MCML buffer driven "
                  "rail to rail by A and A_N gives Y and Y_N at MCML levels (Ensteer "
                  "architecture, section 2.6). Y follows A.")
    else:
        L += para("An NMOS pair on a tail biased from VBN, with a PMOS current-mirror load, turns "
                  "the MCML pair A / A_N into one node, and CMOS inverters take it to full swing "
                  "at Y (Ensteer architecture, section 2.6). Y follows A. VBP passes through the "
                  "cell so that the bias tracks continue across a cluster.")
    L += [f"![layout of {name}]({picture[0]})", ""]
    L += para(f"Layout of {name}, {area[name]:.2f} um2, drawn by `klayout -zz` in {runs}/layout/. "
              f"The file is {picture[0]}, {ds._kb(picture[1])}.")

    # 2. Figures beside the kit
    L += ["## 2. Figures beside the kit's cells", ""]
    L += para(f"The table below gives the converter's figures and those of `{KITS[0]}` and "
              f"`{KITS[1]}` (transparent, GATE at VDD) on the same benches (section 6), with "
              f"{cb.SLEW_NS * 1e3:.0f} ps input edges and {cb.LOAD_PF * 1e3:.0f} fF on each "
              "output. Input capacitance comes from each cell's Liberty.")
    L += [head, rule]
    groups = [(name, rows, desc["pairs"][0][0])] + [(k, kit_rows[k], KIT_PINS[k][0]) for k in KITS]
    for who, group, pin in groups:
        for edge in ("rise", "fall"):
            line(f"{who}, delay, output {edge} (ps)", lambda r, e=edge: f"{r['delay'][e] * 1e12:.1f}",
                 "delay bench", group)
        line(f"{who}, energy per bit at {cb.BIT_RATE / 1e9:g} Gb/s (fJ)",
             lambda r: f"{r['e_bit'] * 1e15:.1f}", "energy bench", group)
        line(f"{who}, highest toggle rate (GHz)", lambda r: f"{r['rate'] / 1e9:.2f}",
             "rate bench", group)
        line(f"{who}, input capacitance of {pin} (fF)",
             lambda r, p=pin: f"{r['caps'][p] * 1e3:.2f}", "Liberty", group)
        line(f"{who}, static supply current, input at 0 / 1 (nA)",
             lambda r: f"{r['static'][0] * 1e9:.4g} / {r['static'][1] * 1e9:.4g}", "static bench",
             group)
    for k in KITS:
        line(f"{k}, leakage from its Liberty (nA at VDD)",
             lambda r: f"{r['leakage_w'] / r['vdd'] * 1e9:.4g}", "kit Liberty", kit_rows[k])
    for who in (name,) + KITS:
        L.append(f"| area of {who} (um2) | " + " | ".join(f"{area[who]:.2f}" for _ in rows)
                 + f" | {'LEF' if who == name else 'kit LEF'} |")
    L.append("")

    # 3. Specification rows
    L += ds.spec_section("3. Specification rows", "converter", corners, spec_table)

    # 4. Cross-checks
    L += ["## 4. Cross-checks", ""]
    L += para(f"Each figure below is compared at {CHECK_CORNER} with a second calculation "
              "(Ensteer architecture, section 7).")
    L += ds.checks_lines(checks)
    check_row = next(r for r in rows if r["corner"] == CHECK_CORNER)
    tau, f_model = rc_rate(check_row)
    L += para("The gates' sheets also hold their toggle rate to one pole, 1 / (4 tau atanh 0.9) "
              "with tau the mean Liberty slew over ln 4. Here that gives "
              f"{f_model / 1e9:.2f} GHz (tau {tau * 1e12:.1f} ps) against the bench's "
              f"{check_row['rate'] / 1e9:.2f} GHz at {CHECK_CORNER}. It is shown, not held: "
              + ("the converter's output edge comes in two steps, half as A moves and the rest "
                 "as the inverter's a_n follows, so its Liberty slew overstates the pole."
                 if name == "mcml_c2m_1" else
                 "the converter's CMOS output is no single pole."))

    # 5. The Liberty
    L += ["## 5. The Liberty's delays", ""]
    L += para("The table below gives the converter's own Liberty at the benches' point. The "
              "`arcs` check of the signoff run simulated these tables again.")
    L += [head, rule]
    for edge in ("rise", "fall"):
        line(f"delay, output {edge} (ps)", lambda r, e=edge: f"{r['lib_delay'][e] * 1e12:.1f}",
             "Liberty", rows)
    L.append("")

    # 6. Benches
    L += ["## 6. Benches", ""]
    for text in (
            "Each bench is one ngspice deck written by ensteer/converter_bench.py on the netlists "
            "from `signoff extract`. An MCML pin is driven at the weakest levels, a CMOS pin at the "
            "rails, and a cell with bias pins takes the reference-bias fixture.",
            "The delay bench raises the input and lowers it 2 ns later. Delays run between each "
            "library's own thresholds, 50 % of the input and 54 % of the output's swing for the "
            f"library and 50 % for the kit ({runs}/CORNER/delay/).",
            f"The energy bench drives a 2^7 - 1 PRBS at {cb.BIT_RATE / 1e9:g} Gb/s and fails unless "
            "the output shows every bit at the end of its bit time. The energy per bit is the "
            "supply's energy over the PRBS divided by its 127 bits.",
            "The rate bench bisects the frequency of a square wave on the input, 8 steps on a log "
            "scale between 0.25 and 16 GHz. A rate passes when the output keeps 90 % of its full "
            "swing over the last two periods and shows each half period's level at its end.",
            "The static bench holds the input at each level and reads the supply current from "
            "the operating point."):
        L += para(text)
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", choices=CONVERTERS, required=True)
    ap.add_argument("--out", default="build/datasheets")
    ap.add_argument("--work", default="build/datasheet_runs")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    bad = 0
    try:
        kit_rows = kit_figures(a.work, a.jobs)
        # The rate bench's second simulation is checked once, with the first converter's sheet
        rate_pair = rate_second(Path(a.work) / "kits")
        for k, name in enumerate(a.cell):
            path, checks = make(name, a.out, a.work, kit_rows, a.jobs, rate_pair if k == 0 else None)
            print(f"wrote {path}")
            bad += ds.print_checks(checks)
    except (ds.SheetError, lb.BenchError, ch.CharError, measure.MeasureError,
            ngspice.SpiceError, pictures.PictureError, cells.CellError, OSError, KeyError) as e:
        print(f"converter_sheet: {e}", file=sys.stderr)
        return 1
    if bad:
        print(f"converter_sheet: {bad} cross-checks miss their tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
