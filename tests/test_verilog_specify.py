# -----------------------------------------------------------------------------
# test_verilog_specify.py: each specify delay is the README's Liberty entry
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import libtables

ROOT = Path(__file__).resolve().parents[1]
SPECIFY = re.compile(r"^\s*(?:if \((?P<cond>[^)]*)\) )?\((?P<a>\w+) => (?P<y>\w+)\) = "
                     r"\((?P<rise>[0-9.]+), (?P<fall>[0-9.]+)\);$")


def stated_point():
    """(slew ns, load pF, Liberty file) that the README names for the specify delays."""
    text = " ".join(ROOT.joinpath("README.md").read_text().split())
    m = re.search(r"cell_rise and cell_fall entry at input slew ([0-9.]+) ns and load "
                  r"([0-9.]+) pF in `(lib/[\w.]+\.lib)`", text)
    assert m, "the README does not say which Liberty entry a specify delay is"
    return float(m.group(1)), float(m.group(2)), ROOT / m.group(3)


def liberty_when(verilog_condition):
    return None if verilog_condition is None else verilog_condition.replace(" ", "").replace("~", "!")


def mismatches(model, lib, slew, load):
    """[text] of each specify delay that is not its arc's entry at (slew, load)."""
    cell = model.stem
    lines = [SPECIFY.match(ln) for ln in model.read_text().splitlines() if "=>" in ln]
    assert lines and all(lines), f"{model.name}: a specify line cannot be read"
    found = []
    for m in lines:
        when = liberty_when(m.group("cond"))
        for kind, got in (("cell_rise", m.group("rise")), ("cell_fall", m.group("fall"))):
            i1, i2, rows = libtables.arc_table(lib, cell, m.group("y"), m.group("a"), kind, when)
            assert slew in i1 and load in i2, f"the stated point is not on {cell}'s grid"
            want = rows[i1.index(slew)][i2.index(load)]
            if abs(float(got) - want) > 5e-5:
                found.append(f"{cell} {m.group('a')} => {m.group('y')} {kind}: {got} "
                             f"against {want:.4f}")
    return found


@pytest.mark.parametrize("model", sorted(ROOT.glob("verilog/*.v")), ids=lambda p: p.stem)
def test_each_specify_delay_is_the_stated_entry(model):
    slew, load, lib_path = stated_point()
    assert mismatches(model, lib_path.read_text(), slew, load) == []


def test_a_delay_from_another_entry_is_caught(tmp_path):
    # The buffer's first rise delay replaced by its table's first entry
    slew, load, lib_path = stated_point()
    lib = lib_path.read_text()
    text = (ROOT / "verilog/mcml_buf_1.v").read_text()
    first = next(SPECIFY.match(ln) for ln in text.splitlines() if "=>" in ln)
    i1, i2, rows = libtables.arc_table(lib, "mcml_buf_1", first.group("y"), first.group("a"),
                                       "cell_rise", liberty_when(first.group("cond")))
    wrong = tmp_path / "mcml_buf_1.v"
    wrong.write_text(text.replace(first.group(0),
                                  first.group(0).replace(f"({first.group('rise')},",
                                                         f"({rows[0][0]:.4f},"), 1))
    assert len(mismatches(wrong, lib, slew, load)) == 1
