# -----------------------------------------------------------------------------
# pictures.py: small datasheet pictures, layout PNG and SVG plots
# -----------------------------------------------------------------------------
"""The layout comes from KLayout's own renderer (klayout -zz with pya.LayoutView) and the
plots are plain SVG written here, so no plotting package is needed."""

import math
import os
import subprocess
from pathlib import Path
from xml.sax.saxutils import escape

from ensteer import ngspice

LIMIT_BYTES = 100_000
PX_PER_UM   = 44
MARGIN_UM   = 0.3

# KLayout runs this with gds, lyp, png, scale and margin given as strings by -rd.
SNAPSHOT = """\
# -----------------------------------------------------------------------------
# snapshot.py: one cell's layout as a PNG, kit layer colours
# -----------------------------------------------------------------------------
import pya

view = pya.LayoutView()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                   ("text-color", "#000000"), ("text-visible", "true")):
    view.set_config(key, value)
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()

# image size from the cell's box
box = view.cellview(0).cell.dbbox().enlarged(float(margin), float(margin))
view.zoom_box(box)
view.save_image(png, int(round(box.width() * float(scale))),
                int(round(box.height() * float(scale))))
"""

PALETTE = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d4880f"]


class PictureError(Exception):
    """A picture could not be made, or it came out too large."""


def check_size(path, limit=LIMIT_BYTES):
    size = Path(path).stat().st_size
    if size >= limit:
        raise PictureError(f"{path} is {size} bytes, not under {limit}")
    return size


def layout_png(gds, png, work, scale=PX_PER_UM, klayout="klayout"):
    """The GDS's top cell drawn with the kit's layer properties, `scale` pixels a micron."""
    lyp = ngspice.kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        raise PictureError(f"no kit layer properties {lyp}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    script = work / "snapshot.py"
    script.write_text(SNAPSHOT)
    png = Path(png).resolve()
    png.unlink(missing_ok=True)
    cmd = [os.environ.get("KLAYOUT", klayout), "-zz", "-r", str(script),
           "-rd", f"gds={Path(gds).resolve()}", "-rd", f"lyp={lyp}", "-rd", f"png={png}",
           "-rd", f"scale={scale}", "-rd", f"margin={MARGIN_UM}"]
    try:
        r = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise PictureError(f"{cmd[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PictureError(f"klayout did not draw {gds} within 300 s") from None
    (work / "snapshot.out").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not png.is_file():
        raise PictureError(f"klayout exit {r.returncode} drawing {gds}: "
                           f"{(r.stdout + r.stderr).strip()[-400:]}")
    return check_size(png)


def nice_ticks(lo, hi, count=5):
    """Round tick values covering lo .. hi, steps of 1, 2 or 5 times a power of ten."""
    if not hi > lo:
        raise PictureError(f"empty axis {lo} .. {hi}")
    raw = (hi - lo) / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(m * power for m in (1, 2, 5, 10) if m * power >= raw)
    first = math.ceil(lo / step - 1e-9)
    last = math.floor(hi / step + 1e-9)
    return [round(k * step, 12) for k in range(first, last + 1)], step


def tick_text(value, step):
    places = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{value:.{places}f}"


def simplify(points, tolerance):
    """Ramer-Douglas-Peucker on (x, y) points in pixels: drops each point that lies within
    `tolerance` of the chord between the points kept around it; the ends always stay."""
    if len(points) < 3:
        return list(points)
    keep = [False] * len(points)
    keep[0] = keep[-1] = True
    stack = [(0, len(points) - 1)]
    while stack:
        a, b = stack.pop()
        (xa, ya), (xb, yb) = points[a], points[b]
        dx, dy = xb - xa, yb - ya
        norm = math.hypot(dx, dy)
        worst, at = -1.0, None
        for k in range(a + 1, b):
            x, y = points[k]
            d = (abs(dy * (x - xa) - dx * (y - ya)) / norm if norm
                 else math.hypot(x - xa, y - ya))
            if d > worst:
                worst, at = d, k
        if at is not None and worst > tolerance:
            keep[at] = True
            stack += [(a, at), (at, b)]
    return [p for p, k in zip(points, keep) if k]


class Panel:
    """One plot area: series of (label, colour, [(x, y)], dashed), x and y ranges, axis labels
    and marks (('x' or 'y', value, label)) drawn as thin dashed lines."""

    def __init__(self, x_range, y_range, x_label, y_label, height=200):
        self.x_range, self.y_range = x_range, y_range
        self.x_label, self.y_label = x_label, y_label
        self.height = height
        self.series = []
        self.marks = []

    def add(self, label, points, colour=None, dashed=False):
        colour = colour or PALETTE[len(self.series) % len(PALETTE)]
        self.series.append((label, colour, list(points), dashed))
        return self

    def mark(self, axis, value, label=""):
        self.marks.append((axis, value, label))
        return self


def marks_svg(p, px, py, left, plot_w, y0):
    """The dashed lines and labels of a panel's marks."""
    out = []
    for axis, value, label in p.marks:
        if axis == "x":
            X = px(value)
            out.append(f'<line x1="{X:.1f}" y1="{y0}" x2="{X:.1f}" y2="{y0 + p.height}" '
                       f'stroke="#777777" stroke-dasharray="4 3"/>')
            if label:
                right_half = X > left + plot_w / 2
                out.append(f'<text x="{X - 3 if right_half else X + 3:.1f}" y="{y0 + 11}" '
                           f'text-anchor="{"end" if right_half else "start"}" '
                           f'fill="#555555">{escape(label)}</text>')
        else:
            Y = py(value)
            out.append(f'<line x1="{left}" y1="{Y:.1f}" x2="{left + plot_w}" '
                       f'y2="{Y:.1f}" stroke="#777777" stroke-dasharray="4 3"/>')
            if label:
                out.append(f'<text x="{left + 3}" y="{Y - 3:.1f}" fill="#555555">'
                           f'{escape(label)}</text>')
    return out


def svg(panels, width=680, left=64, top=14, gap=44, bottom=40, tolerance=0.25):
    """SVG text of panels stacked on one another, each with its axes, ticks, grid, marks and
    legend to the right; each series is held inside its panel and simplified to `tolerance`
    pixels."""
    longest = max((len(s[0]) for p in panels for s in p.series), default=0)
    right = 50 + 7 * longest
    plot_w = width - left - right
    height = top + sum(p.height for p in panels) + gap * (len(panels) - 1) + bottom
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="#ffffff"/>']
    y0 = top
    for n, p in enumerate(panels):
        (xa, xb), (ya, yb) = p.x_range, p.y_range
        if not (xb > xa and yb > ya):
            raise PictureError(f"panel {n} has an empty range")

        def px(x, xa=xa, xb=xb):
            return left + (x - xa) / (xb - xa) * plot_w

        def py(y, ya=ya, yb=yb, y0=y0, h=p.height):
            return y0 + h - (y - ya) / (yb - ya) * h

        # grid and ticks
        xt, xs = nice_ticks(xa, xb)
        yt, ys = nice_ticks(ya, yb)
        for x in xt:
            X = px(x)
            out.append(f'<line x1="{X:.1f}" y1="{y0}" x2="{X:.1f}" y2="{y0 + p.height}" '
                       f'stroke="#e4e4e4"/>')
            out.append(f'<text x="{X:.1f}" y="{y0 + p.height + 14}" '
                       f'text-anchor="middle">{tick_text(x, xs)}</text>')
        for y in yt:
            Y = py(y)
            out.append(f'<line x1="{left}" y1="{Y:.1f}" x2="{left + plot_w}" y2="{Y:.1f}" '
                       f'stroke="#e4e4e4"/>')
            out.append(f'<text x="{left - 5}" y="{Y + 4:.1f}" '
                       f'text-anchor="end">{tick_text(y, ys)}</text>')

        out += marks_svg(p, px, py, left, plot_w, y0)

        # Series are clamped to the panel in the points themselves, since some renderers draw a
        # clipPath's own shape.
        for label, colour, points, dashed in p.series:
            pix = simplify([(min(max(px(x), left), left + plot_w),
                             min(max(py(y), y0), y0 + p.height)) for x, y in points], tolerance)
            dash = ' stroke-dasharray="6 3"' if dashed else ""
            coords = " ".join(f"{x:.1f},{y:.1f}" for x, y in pix)
            out.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.3"{dash} '
                       f'points="{coords}"/>')

        # frame, labels, legend
        out.append(f'<rect x="{left}" y="{y0}" width="{plot_w}" height="{p.height}" '
                   f'fill="none" stroke="#333333"/>')
        out.append(f'<text x="{left + plot_w / 2:.1f}" y="{y0 + p.height + 30}" '
                   f'text-anchor="middle">{escape(p.x_label)}</text>')
        yc = y0 + p.height / 2
        out.append(f'<text x="14" y="{yc:.1f}" text-anchor="middle" '
                   f'transform="rotate(-90 14 {yc:.1f})">{escape(p.y_label)}</text>')
        for k, (label, colour, _, dashed) in enumerate(p.series):
            ly = y0 + 12 + 16 * k
            dash = ' stroke-dasharray="6 3"' if dashed else ""
            out.append(f'<line x1="{left + plot_w + 10}" y1="{ly - 4}" '
                       f'x2="{left + plot_w + 30}" y2="{ly - 4}" stroke="{colour}" '
                       f'stroke-width="2"{dash}/>')
            out.append(f'<text x="{left + plot_w + 35}" y="{ly}">{escape(label)}</text>')
        y0 += p.height + gap
    out.append("</svg>")
    return "\n".join(out) + "\n"


def write_svg(path, panels, **kw):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(svg(panels, **kw))
    return check_size(path)
