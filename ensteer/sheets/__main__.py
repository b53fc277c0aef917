# -----------------------------------------------------------------------------
# __main__.py: writes every datasheet from one pool of benches
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ensteer import bench, cells, latch, measure, ngspice, pictures
from ensteer import characterise as ch
from ensteer.sheets import SheetError, gather, plots
from ensteer.sheets.kinds import CELLS, KINDS, render
from ensteer.sheets.pool import Pool
from ensteer.sheets.text import print_checks

ERRORS = (SheetError, bench.BenchError, ch.CharError, measure.MeasureError, ngspice.SpiceError,
          cells.CellError, pictures.PictureError, latch.LatchError, OSError, KeyError)


def write(name, sheet, layout, out_dir):
    """The sheet and its pictures; returns the sheet's path."""
    sheet.pics = {"layout": (f"{name}_layout.png", layout.result())}
    for plot in KINDS[sheet.kind].plots:
        sheet.pics[plot] = getattr(plots, plot)(sheet, out_dir)
    path = out_dir / f"{name}.md"
    path.write_text(render(sheet))
    return path


def misses(sheet):
    """Print the sheet's cross-checks; returns how many missed, less the listed misses, and
    counts each listed check that agrees."""
    bad = print_checks(sheet.checks)
    for fig, *_, ok in sheet.checks:
        key = gather.LISTED_MISSES.get((sheet.name, fig))
        if key and ok:
            print(f"  cross-check {fig} agrees but is listed as a miss: take {key} off "
                  "signoff/pending and the list")
            bad += 1
        elif key:
            print(f"  cross-check {fig} is a listed miss ({key} on signoff/pending)")
            bad -= 1
    for corner, e_bit, hand, ok in sheet.kit_energy:
        print(f"  kit energy {corner}: {e_bit * 1e15:.2f} fJ against Liberty + C V^2 "
              f"{hand * 1e15:.2f} fJ: {'agrees' if ok else 'MISSES'}")
        bad += not ok
    return bad


def make(names, out_dir, work, jobs):
    """Every sheet of `names`; returns how many cross-checks missed."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ctx = gather.signoff_inputs(work)
    pool = Pool(jobs)
    try:
        layouts = {n: pool.run(("layout", n), pictures.layout_png,
                               gather.runs.ROOT / f"build/gds/{n}.gds",
                               out_dir / f"{n}_layout.png", ctx.work / n / "layout")
                   for n in names}
        got = {n: KINDS[CELLS[n]].submit(pool, n, ctx) for n in names}
        first = next((n for n in names if CELLS[n] == "converter"), None)
        bad = 0
        for n in names:
            extra = {"with_rate": n == first} if CELLS[n] == "converter" else {}
            sheet = KINDS[CELLS[n]].collect(n, ctx, got[n], **extra)
            print(f"wrote {write(n, sheet, layouts[n], out_dir)}")
            bad += misses(sheet)
        return bad
    finally:
        pool.close()


def main(argv=None):
    ap = argparse.ArgumentParser(description="Writes the datasheets after signoff.")
    ap.add_argument("--cell", action="append", choices=list(CELLS),
                    help="a cell to write (default every cell)")
    ap.add_argument("--out", default="build/datasheets")
    ap.add_argument("--work", default="build/datasheet_runs")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    names = [n for n in CELLS if n in (a.cell or CELLS)]
    try:
        bad = make(names, a.out, a.work, a.jobs)
    except ERRORS as e:
        print(f"sheets: {e}", file=sys.stderr)
        return 1
    if bad:
        print(f"sheets: {bad} cross-checks miss their tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
