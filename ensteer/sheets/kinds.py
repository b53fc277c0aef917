# -----------------------------------------------------------------------------
# kinds.py: each cell kind's sections, benches and pictures
# -----------------------------------------------------------------------------

from ensteer.sheets import gather
from ensteer.sheets import sections as sc


class Kind:
    """What a kind of cell's sheet holds: its sections in order, the benches that are its own
    (submit puts them on the pool, collect reads them back) and its pictures beyond the
    layout."""

    def __init__(self, sections, submit, collect, plots=()):
        self.sections = sections
        self.submit = submit
        self.collect = collect
        self.plots = plots


KINDS = {
    "combinational": Kind(
        sections=(("cell", sc.cell), ("pins", sc.pins), ("bias", sc.bias),
                  ("figures", sc.figures), ("spec", sc.spec), ("checks", sc.checks),
                  ("kit", sc.kit), ("method", sc.method)),
        submit=gather.gate_submit, collect=gather.gate_collect, plots=("transfer", "prbs")),
    "latch": Kind(
        sections=(("cell", sc.cell), ("pins", sc.pins), ("figures", sc.figures),
                  ("liberty", sc.liberty), ("spec", sc.spec), ("checks", sc.checks),
                  ("method", sc.method)),
        submit=gather.latch_submit, collect=gather.latch_collect),
    "converter": Kind(
        sections=(("cell", sc.cell), ("figures", sc.figures), ("spec", sc.spec),
                  ("checks", sc.checks), ("liberty", sc.liberty), ("method", sc.method)),
        submit=gather.converter_submit, collect=gather.converter_collect),
}

# The library's cells by kind, the longest benches first so that they start first
CELLS = {
    "mcml_dlat_1": "latch",
    "mcml_c2m_1":  "converter",
    "mcml_m2c_1":  "converter",
    "mcml_and2_1": "combinational",
    "mcml_buf_1":  "combinational",
}


def render(s):
    """The sheet's text, its sections numbered in the kind's order."""
    kind = KINDS[s.kind]
    numbers = {key: k + 1 for k, (key, _) in enumerate(kind.sections)}
    lines = sc.intro(s, numbers)
    for key, section in kind.sections:
        lines += section(s, numbers[key], numbers)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"
