# -----------------------------------------------------------------------------
# text.py: paragraphs, spans and tables of the datasheets
# -----------------------------------------------------------------------------

import textwrap

WIDTH = 95


def para(*sentences):
    """One paragraph, wrapped, then a blank line."""
    return textwrap.wrap(" ".join(x for x in sentences if x), WIDTH,
                         break_on_hyphens=False) + [""]


def span(vals, fmt):
    """One figure, or the least and greatest when they differ as printed."""
    lo, hi = fmt(min(vals)), fmt(max(vals))
    return lo if lo == hi else f"{lo} .. {hi}"


def held(desc, switch):
    """Words for the other pairs' side states while `switch` switches."""
    pair = dict(desc["pairs"])
    side = desc["side_states"][switch]
    return " and ".join(f"{t} / {pair[t]} held at {v}" for t, v in side.items())


def kb(size):
    return f"{size / 1000:.0f} kB"


def ps(v):
    return f"{v * 1e12:.1f}"


def sentence(text):
    return text[:1].upper() + text[1:] + "."


def head(corners):
    """The header and rule of a table with one column a corner and its source."""
    return ["| figure | " + " | ".join(corners) + " | made by |",
            "|---|" + "---|" * len(corners) + "---|"]


def line(label, cells, source):
    """One row of a figure table: its label, one text a corner, its source."""
    return f"| {label} | " + " | ".join(cells) + f" | {source} |"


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
