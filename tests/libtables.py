# -----------------------------------------------------------------------------
# libtables.py: a small Liberty table reader for the tests
# -----------------------------------------------------------------------------
# Kept apart from ensteer/ so that the tests read the tables on their own.

import re


def block(text, head):
    """The braces of the first group whose head starts with `head`."""
    i = text.index(head)
    j = text.index("{", i)
    depth = 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[j:k + 1]
    raise AssertionError(f"{head} is not closed")


def table(group):
    """(index_1, index_2, rows) of one table group's text."""
    i1 = [float(x) for x in re.search(r'index_1 \("([^"]*)"', group).group(1).split(",")]
    i2 = [float(x) for x in re.search(r'index_2 \("([^"]*)"', group).group(1).split(",")]
    vals = re.search(r"values \((.*?)\);", group, re.S).group(1)
    return i1, i2, [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', vals)]


def timings(lib, cell, pin):
    """[(related pin, when or None, timing group text)] of one output pin."""
    pbody = block(block(lib, f"cell ({cell})"), f"pin ({pin})")
    found = []
    for m in re.finditer(r"timing \(\) \{", pbody):
        tbody = block(pbody[m.start():], "timing ()")
        related = re.search(r'related_pin : "(\w+)"', tbody).group(1)
        when = re.search(r'when : "([^"]*)"', tbody)
        found.append((related, when.group(1) if when else None, tbody))
    return found


def arc_table(lib, cell, pin, related, kind, when=None):
    for rel, w, tbody in timings(lib, cell, pin):
        if rel == related and (when is None or w == when):
            return table(block(tbody, f"{kind} ("))
    raise AssertionError(f"no {kind} of {cell}/{pin} from {related} when {when}")


def bilinear(tab, x, y):
    """NLDM interpolation, straight beyond the grid's ends."""
    i1, i2, rows = tab

    def span(index, v):
        k = 1
        while k < len(index) - 1 and index[k] < v:
            k += 1
        return k - 1, k

    a, b = span(i1, x)
    c, d = span(i2, y)
    fx = (x - i1[a]) / (i1[b] - i1[a])
    fy = (y - i2[c]) / (i2[d] - i2[c])
    lo = rows[a][c] + (rows[a][d] - rows[a][c]) * fy
    hi = rows[b][c] + (rows[b][d] - rows[b][c]) * fy
    return lo + (hi - lo) * fx
