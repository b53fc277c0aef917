# -----------------------------------------------------------------------------
# test_kinds.py: each cell kind's datasheet sections
# -----------------------------------------------------------------------------

import pytest

from ensteer.sheets import sections
from ensteer.sheets.kinds import CELLS, KINDS


@pytest.mark.parametrize("kind, names", [
    ("combinational", ["cell", "pins", "bias", "figures", "spec", "checks", "kit", "method"]),
    ("latch", ["cell", "pins", "figures", "liberty", "spec", "checks", "method"]),
    ("converter", ["cell", "figures", "spec", "checks", "liberty", "method"]),
])
def test_each_kind_picks_its_sections_in_order(kind, names):
    assert [key for key, _ in KINDS[kind].sections] == names


def test_every_section_is_one_shared_function():
    for kind in KINDS.values():
        for key, section in kind.sections:
            assert section is getattr(sections, key)


def test_every_cell_of_the_library_has_a_kind():
    assert set(CELLS) == {"mcml_buf_1", "mcml_and2_1", "mcml_dlat_1", "mcml_c2m_1",
                          "mcml_m2c_1"}
    assert set(CELLS.values()) <= set(KINDS)
