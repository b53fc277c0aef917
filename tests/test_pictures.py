# -----------------------------------------------------------------------------
# test_pictures.py: the datasheet's SVG plots and layout picture
# -----------------------------------------------------------------------------
import math
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from ensteer import pictures
from ensteer.pictures import Panel, PictureError

ROOT = Path(__file__).resolve().parents[1]
NS = "{http://www.w3.org/2000/svg}"


# 1. ticks
@pytest.mark.parametrize("lo, hi, ticks, step", [
    (-0.4, 0.4, [-0.4, -0.2, 0.0, 0.2, 0.4], 0.2),
    (0.0, 16.0, [0.0, 5.0, 10.0, 15.0], 5.0),
    (-50.0, 200.0, [-50.0, 0.0, 50.0, 100.0, 150.0, 200.0], 50.0),
])
def test_ticks_are_round_and_cover_the_axis(lo, hi, ticks, step):
    got, s = pictures.nice_ticks(lo, hi)
    assert s == pytest.approx(step) and got == pytest.approx(ticks)


def test_tick_text_has_the_step_places():
    assert pictures.tick_text(0.2, 0.2) == "0.2"
    assert pictures.tick_text(150.0, 50.0) == "150"


def test_empty_axis_fails():
    with pytest.raises(PictureError, match="empty axis"):
        pictures.nice_ticks(1.0, 1.0)


# 2. simplification
def test_simplify_drops_points_on_a_straight_line():
    line = [(float(x), 2.0 * x) for x in range(100)]
    assert pictures.simplify(line, 0.25) == [line[0], line[-1]]


def test_simplify_keeps_a_spike():
    # Flat at 0 with one sample at 10 px: the spike and the points around it stay.
    pts = [(float(x), 0.0) for x in range(50)] + [(50.0, 10.0)] + [
        (float(x), 0.0) for x in range(51, 100)]
    got = pictures.simplify(pts, 0.25)
    assert (50.0, 10.0) in got and got[0] == pts[0] and got[-1] == pts[-1]
    assert len(got) <= 5


# 3. the SVG itself
def ringing(n):
    """n points of a damped ring: nothing in it lies on a straight line."""
    return [(k / n * 16.0, 1.0 + 0.2 * math.exp(-k / n * 3) * math.sin(k / n * 400))
            for k in range(n)]


def test_svg_is_well_formed_with_one_polyline_a_series():
    top = Panel((0, 16), (0.7, 1.3), "time (ns)", "output (V)", height=150)
    top.add("Y", ringing(2000)).add("Y_N", [(x, 2.0 - y) for x, y in ringing(2000)])
    low = Panel((0, 16), (-50, 200), "time (ns)", "supply current (uA)", height=150)
    low.add("cell", [(x, 100 * y) for x, y in ringing(2000)]).mark("y", 0.0, "zero")
    root = ET.fromstring(pictures.svg([top, low]))
    assert root.tag == NS + "svg"
    assert len(root.findall(NS + "polyline")) == 3
    assert [t.text for t in root.findall(NS + "text") if t.text in ("Y", "Y_N", "cell")] == [
        "Y", "Y_N", "cell"]


def test_series_stay_inside_their_panel():
    # The series runs from -1 to 3 V on a 0 .. 2 V axis: its points are held to the frame.
    p = Panel((0, 1), (0, 2), "x", "y", height=100)
    p.add("s", [(0.0, -1.0), (0.5, 3.0), (1.0, 1.0)])
    root = ET.fromstring(pictures.svg([p], width=400, left=50, top=10))
    frame = [r for r in root.findall(NS + "rect") if r.get("fill") == "none"][0]
    y_top = float(frame.get("y"))
    y_bottom = y_top + float(frame.get("height"))
    pts = root.find(NS + "polyline").get("points").split()
    ys = [float(p.split(",")[1]) for p in pts]
    assert min(ys) >= y_top and max(ys) <= y_bottom
    assert root.find(NS + "clipPath") is None


def test_a_dense_waveform_stays_under_the_limit(tmp_path):
    # 40000 points of ringing over 16 ns: simplified to pixels it is far below 100 kB.
    p = Panel((0, 16), (0.7, 1.3), "time (ns)", "output (V)").add("Y", ringing(40000))
    size = pictures.write_svg(tmp_path / "w.svg", [p])
    assert size < pictures.LIMIT_BYTES
    ET.parse(tmp_path / "w.svg")


def test_size_limit_is_enforced(tmp_path):
    f = tmp_path / "big.svg"
    f.write_bytes(b" " * pictures.LIMIT_BYTES)
    with pytest.raises(PictureError, match="not under 100000"):
        pictures.check_size(f)


def test_empty_panel_range_fails():
    with pytest.raises(PictureError, match="panel 0 has an empty range"):
        pictures.svg([Panel((0, 1), (1, 1), "x", "y").add("s", [(0, 1), (1, 1)])])


# 4. the layout through KLayout
def test_layout_png_of_the_buffer(tmp_path):
    assert shutil.which("klayout"), "no klayout on PATH"
    assert (ROOT / "build/gds/mcml_buf_1.gds").is_file(), "no build/gds/mcml_buf_1.gds (make gds)"
    png = tmp_path / "buf.png"
    size = pictures.layout_png(ROOT / "build/gds/mcml_buf_1.gds", png, tmp_path / "work")
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")
    # 20.64 x 3.78 um and 0.3 um around it at 44 pixels a micron, give or take the rails
    assert width == pytest.approx((20.64 + 0.6) * 44, rel=0.05)
    assert width > 4 * height
    assert size < pictures.LIMIT_BYTES
