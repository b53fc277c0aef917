# -----------------------------------------------------------------------------
# runs.py: the sheets' inputs from signoff and earlier runs
# -----------------------------------------------------------------------------

import datetime
import hashlib
import json
import math
import re
from pathlib import Path

from ensteer import ngspice
from ensteer.sheets import SheetError

ROOT         = Path(__file__).resolve().parents[2]
REPORT       = "build/signoff/ensteer/report.json"
VALUES       = "build/signoff/ensteer/spec/values.csv"
CHAR_RUNS    = "build/char/{corner}/{cell}.json"
DIVIDER_RUNS = "build/divider/{corner}.json"
PATH_RUNS    = "build/paths/{corner}/paths.json"
LEVER_RUNS   = "study/paths/runs/levers_{corner}.txt"
PATH_LIMIT_PCT = 10
# Rows of the whole library, which belong to no one cell's table
LIBRARY_ROWS = ("path_error",)
# Spec rows of each cell in signoff/ensteer.toml, the buffer's under bare names
SPEC_PREFIX = {
    "mcml_buf_1":  "",
    "mcml_and2_1": "and2_",
    "mcml_dlat_1": "dlat_",
}
CONVERTER_PREFIX = {"mcml_c2m_1": "c2m_", "mcml_m2c_1": "m2c_"}
LEVERS = [("first_method", "straight ramps, output at 50 % (the first method)"),
          ("output_52", "straight ramps, output at 52 %"),
          ("output_54", "straight ramps, output at 54 % (taken)"),
          ("output_56", "straight ramps, output at 56 %"),
          ("shape_50", "the chain's edge shape, output at 50 %"),
          ("shape_54", "the chain's edge shape, output at 54 %"),
          ("output_54_receiver_caps", "output at 54 %, each input's receiver capacitance "
                                      "(outside `arcs`' factor of 1.35)")]


def within(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


# The signoff report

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


def failed_checks(report):
    return [k for k, v in report["checks"].items()
            if str((v or {}).get("status", "")).lower() == "fail"]


# The spec values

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
        raise SheetError(f"no spec row prefix for {name} in ensteer/sheets/runs.py")
    prefix = SPEC_PREFIX[name]
    others = [p for c, p in {**SPEC_PREFIX, **CONVERTER_PREFIX}.items()
              if c != name and p and p != prefix]
    got = {}
    for n in names:
        if n in LIBRARY_ROWS:
            continue
        if prefix and n.startswith(prefix):
            got[n[len(prefix):]] = n
        elif not prefix and not any(n.startswith(p) for p in others):
            got[n] = n
    return got


def converter_rows(name, spec):
    """{bare row: row} of one converter among the spec values' rows."""
    prefix = CONVERTER_PREFIX[name]
    return {r[len(prefix):]: r for r, _ in spec if r.startswith(prefix)}


def spec_figure(spec, rows, bare, corner, path):
    """Every value of one of the cell's rows at one corner; a missing one names the file."""
    if bare not in rows:
        raise SheetError(f"{path}: the cell has no row {bare}")
    vals = spec.get((rows[bare], corner))
    if not vals:
        raise SheetError(f"{path}: no row {rows[bare]} at {corner}")
    return vals


def limits_of(items, full):
    """The limits of a spec row as the signoff report states them."""
    m = re.search(r"\((at (?:least|most)[^)]*)\)", items.get(full, {}).get("text", ""))
    return m.group(1) if m else "not stated in the report"


def spec_table_of(report, spec, rows, corners):
    """[(row, [values a corner], limits, status)] of the rows {bare: row} in a signoff run."""
    items = {i.get("name"): i for i in report["checks"]["spec"].get("items", [])}
    return [(full, [spec.get((full, cn)) for cn in corners], limits_of(items, full),
             items.get(full, {}).get("status", "not in the report")) for full in rows.values()]


# Earlier runs: characterisation, divider and path bench

def char_run(name, corner):
    """A cell's characterisation at one corner (make char)."""
    path = ROOT / CHAR_RUNS.format(corner=corner, cell=name)
    try:
        got = json.loads(path.read_text())
    except OSError as e:
        raise SheetError(f"cannot read {path}: {e} (make char)") from None
    except ValueError as e:
        raise SheetError(f"{path}: not JSON ({e})") from None
    for key in ("state_levels", "leakage_nw", "vdd"):
        if key not in got:
            raise SheetError(f"{path}: no {key} in the characterisation")
    if got.get("corner") != corner:
        raise SheetError(f"{path}: the run is of corner {got.get('corner')}, not {corner}")
    return got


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


def lever_figures(corner):
    """{tag: (least, greatest error %)} and the crossing's median % of the path study's run."""
    lever_file = ROOT / LEVER_RUNS.format(corner=corner)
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
    levers = {t: (fig[f"{t}_error_min_pct"], fig[f"{t}_error_max_pct"]) for t, _ in LEVERS}
    return levers, fig["output_crossing_median_pct"]


def path_method(corners):
    """{corner: {'levers': {tag: (least, greatest error %)}, 'crossing': median %,
    'bench': (least, greatest, outside the limit, paths)}} from the path study's committed runs
    and the path bench's run (make paths)."""
    got = {}
    for c in corners:
        levers, crossing = lever_figures(c)
        bench_file = ROOT / PATH_RUNS.format(corner=c)
        try:
            rows = json.loads(bench_file.read_text())["rows"]
            errors = [float(r["error_pct"]) for r in rows]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise SheetError(f"cannot read the path bench's rows in {bench_file}: {e}") from None
        if not errors:
            raise SheetError(f"{bench_file}: no paths")
        got[c] = {"levers": levers, "crossing": crossing,
                  "bench": (min(errors), max(errors),
                            sum(abs(e) > PATH_LIMIT_PCT for e in errors), len(errors))}
    return got
