# -----------------------------------------------------------------------------
# test_lef.py: LEF writer on tiny synthetic cells
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from ensteer import lef
from ensteer.lef import LefError
from tests.cases import lef_cases as cases

ROOT = Path(__file__).resolve().parents[1]


def lef_text(tmp_path, cell, decls="input A;", ports="A"):
    gds = cell.write(tmp_path / "tiny_1.gds")
    v = cases.verilog(tmp_path / "tiny_1.v", decls, ports)
    return lef.write_lef(lef.abstract(gds), lef.verilog_ports(v), "tiny_1.gds")


def fails(tmp_path, cell, match, **kw):
    with pytest.raises(LefError, match=match) as e:
        lef_text(tmp_path, cell, **kw)
    return str(e.value)


# 1. A signal pin against the cell's side: 5 nm past it fails, exactly on it passes.
def test_pin_5nm_past_side_fails(tmp_path):
    fails(tmp_path, cases.good(pin_a=(800, 1000, 965, 2000)), "reaches past the cell's side")


def test_pin_on_side_passes(tmp_path):
    assert "RECT 0.8 1 0.96 2 ;" in lef_text(tmp_path, cases.good(pin_a=(800, 1000, 960, 2000)))


# 2. Two labels on one pin shape: same failure, naming both in sorted order, in either order.
def test_two_labels_on_one_pin_either_order(tmp_path):
    messages = []
    for first, second in (("A", "B"), ("B", "A")):
        c = cases.good(pin_a=None).pin("Metal2", None, cases.PIN_A)
        c.label("Metal2", first, 420, 1100).label("Metal2", second, 540, 1900)
        messages.append(fails(tmp_path, c, "two labels: A and B"))
    assert messages[0] == messages[1]


# 3. No GDS, and a GDS that is not a GDS.
def test_missing_gds_fails(tmp_path, capsys):
    v = cases.verilog(tmp_path / "tiny_1.v")
    assert lef.main(["--gds", str(tmp_path / "none.gds"), "--verilog", str(v),
                     "--out", str(tmp_path / "x.lef")]) == 1
    assert "no GDS at" in capsys.readouterr().err


@pytest.mark.parametrize("junk", [b"not a stream, just text\n", bytes(range(256)) * 4,
                                  b"\x00\x06\x00\x02\x02\x58" + b"\x00\x1c\x01\x02"])
def test_garbled_gds_fails(tmp_path, capsys, junk):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(junk)
    v = cases.verilog(tmp_path / "tiny_1.v")
    assert lef.main(["--gds", str(gds), "--verilog", str(v), "--out", str(tmp_path / "x.lef")]) == 1
    assert "cannot read GDS" in capsys.readouterr().err
    assert not (tmp_path / "x.lef").exists()


# 4. Pins and labels must pair up.
def test_pin_without_label_fails(tmp_path):
    c = cases.good().pin("Metal2", None, (620, 1000, 820, 2000))
    fails(tmp_path, c, "Metal2 pin shape at .* has no label")


def test_label_on_no_pin_fails(tmp_path):
    fails(tmp_path, cases.good().label("Metal2", "B", 200, 2500), "label B on Metal2 lies on no pin shape")


# 5. The Verilog model and the labelled pins must agree.
def test_port_without_pin_fails(tmp_path):
    fails(tmp_path, cases.good(), "ports with no labelled pin: B", decls="input A, B;", ports="A, B")


def test_pin_missing_from_verilog_fails(tmp_path):
    c = cases.good().pin("Metal2", "B", (620, 1000, 820, 2000))
    fails(tmp_path, c, "labelled pins that the Verilog model lacks: B")


@pytest.mark.parametrize("decls", ["input A B;", "input [1:0] A;", "input A,;"])
def test_garbled_port_declaration_fails(tmp_path, decls):
    fails(tmp_path, cases.good(), "cannot read port declaration", decls=decls)


# 6. The good cell, through main; each RECT is the drawn nm box over 1000.
def test_good_cell(tmp_path):
    gds = cases.good().write(tmp_path / "tiny_1.gds")
    v = cases.verilog(tmp_path / "tiny_1.v")
    out = tmp_path / "tiny_1.lef"
    assert lef.main(["--gds", str(gds), "--verilog", str(v), "--out", str(out)]) == 0
    text = out.read_text()
    for line in ["  CLASS CORE ;", "  SIZE 0.96 BY 3.78 ;", "  SITE CoreSite ;"]:
        assert line in text.splitlines()
    blocks = [
        ["  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
         "      LAYER Metal2 ;", "        RECT 0.38 1 0.58 2 ;", "    END", "  END A"],
        ["  PIN VDD", "    DIRECTION INOUT ;", "    USE POWER ;", "    SHAPE ABUTMENT ;",
         "    PORT", "      LAYER Metal1 ;", "        RECT 0 3.56 0.96 4 ;", "    END", "  END VDD"],
        ["  PIN VSS", "    DIRECTION INOUT ;", "    USE GROUND ;", "    SHAPE ABUTMENT ;",
         "    PORT", "      LAYER Metal1 ;", "        RECT 0 -0.22 0.96 0.22 ;", "    END", "  END VSS"],
        # The strap keeps only its part above the VSS pin shape (0.22 um).
        ["  OBS", "    LAYER Metal1 ;", "      RECT 0.7 0.22 0.8 0.8 ;", "      RECT 0.1 1 0.3 1.5 ;",
         "    LAYER Via1 ;", "      RECT 0.15 1.2 0.25 1.3 ;", "  END"],
    ]
    for block in blocks:
        assert "\n".join(block) + "\n" in text


# 7. Real cell: PIN and OBS Metal1 rects of the written LEF cover exactly the GDS's Metal1.
def test_real_cell_metal1_cover(tmp_path):
    gds = ROOT / "build/gds/mcml_buf_1.gds"
    assert gds.is_file(), "build/gds/mcml_buf_1.gds has not been built (make gds)"
    out = tmp_path / "mcml_buf_1.lef"
    assert lef.main(["--gds", str(gds), "--verilog", str(ROOT / "cells/mcml_buf_1/mcml_buf_1.v"),
                     "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    drawn = db.Region(top.begin_shapes_rec(layout.layer(*cases.M1))).merged()
    written, layer = db.Region(), None
    for line in out.read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal1":
            written.insert(db.Box(*(round(float(w) / layout.dbu) for w in words[1:5])))
    assert not drawn.is_empty()
    assert written.merged().area() == drawn.area()
    assert (written ^ drawn).is_empty()


# Cases added after a probe of lef.py's edges.
def test_port_name_containing_wire(tmp_path):
    v = cases.verilog(tmp_path / "w.v", "input wireA; output wire Y;", "wireA, Y")
    assert lef.verilog_ports(v) == {"wireA": "INPUT", "Y": "OUTPUT"}


def test_port_declared_twice_fails(tmp_path):
    fails(tmp_path, cases.good(), "declared twice", decls="input A; output A;")


def test_metal3_shape_fails(tmp_path):
    fails(tmp_path, cases.good().box((30, 0), (100, 2500, 400, 2800)), "Metal3, which this LEF writer")


def test_rail_10nm_off_centre_fails(tmp_path):
    # The VSS rail grows 10 nm below y = -220, so it is no longer centred on the edge.
    c = cases.good().pin("Metal1", None, (0, -230, W_, -200))
    fails(tmp_path, c, "rail VSS at .* is not centred on an edge")


def test_rail_off_edge_fails(tmp_path):
    c = cases.Cell().box(cases.BOUNDARY, (0, 0, W_, cases.H))
    c.pin("Metal1", "VSS", (0, -100, W_, 400)).pin("Metal1", "VDD", cases.VDD_RAIL)
    c.pin("Metal2", "A", cases.PIN_A)
    fails(tmp_path, c, "rail VSS at .* is not centred on an edge")


W_ = cases.W
