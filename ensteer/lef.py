# -----------------------------------------------------------------------------
# lef.py: LEF abstracts from each cell's own GDS
# -----------------------------------------------------------------------------
"""LEF abstracts written from each cell's own GDS."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

SITE = "CoreSite"
SITE_W_UM = 0.48
CELL_H_UM = 3.78
# LEF name: (drawing, pin, text) as (layer, datatype) in the kit's GDS map.
METALS = {
    "Metal1": ((8, 0), (8, 2), (8, 25)),
    "Metal2": ((10, 0), (10, 2), (10, 25)),
}
CUTS = {"Via1": (19, 0)}
# Conductors this writer does not map (Via2, Metal3 to TopMetal2): a cell that draws on them
# would get an abstract that hides them, so it is refused.
UNMAPPED = {(29, 0): "Via2", (30, 0): "Metal3", (49, 0): "Via3", (50, 0): "Metal4",
            (66, 0): "Via4", (67, 0): "Metal5", (125, 0): "TopVia1", (126, 0): "TopMetal1",
            (133, 0): "TopVia2", (134, 0): "TopMetal2"}
BOUNDARY = (189, 4)
DBU = 0.001
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
# A signal pin that runs the cell's whole width (a bias rail, joined by abutment) is given as
# a pin this long at the cell's middle, and OBS either side. Detailed routing's pin access
# tries every track along a full-length pin: 23.5 s for one mcml_buf_1 alone, against 2.3 s
# for pins at its two ends. With pins at the ends the router bridged each abutment with a
# wire of its own and failed on one, so each cell's rail takes its own route instead.
RAIL_PIN_UM = 0.96


class LefError(Exception):
    """The GDS or the Verilog cannot give a true abstract."""


def verilog_ports(path):
    """{port: 'INPUT' | 'OUTPUT' | 'INOUT'} from a Verilog module's declarations."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise LefError(f"cannot read Verilog {path}: {e}") from e
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    ports = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for n in re.sub(r"\bwire\b", "", names).split(","):
            n = n.strip()
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n):
                raise LefError(f"{path}: cannot read port declaration '{kind}{names}'")
            if n in ports:
                raise LefError(f"{path}: port {n} is declared twice")
            ports[n] = kind.upper()
    if not ports:
        raise LefError(f"{path}: no port declarations")
    return ports


def _read(gds):
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise LefError(f"cannot read GDS {gds}: {e}") from e
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def _region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _rects(region):
    """Rectangles covering a Manhattan region exactly (horizontal slabs)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = poly.bbox()
        if db.Polygon(box) != poly:
            raise LefError(f"non-rectangular piece {poly} (not Manhattan)")
        out.append(box)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(gds):
    """Read one cell: its size, its pins {name: {layer: [Box]}} and its OBS {layer: [Box]}."""
    layout, cell = _read(gds)
    dbu = layout.dbu
    if abs(dbu - DBU) > 1e-12:
        raise LefError(f"{gds}: database unit {dbu} um, expected {DBU} um")
    for ld, lname in UNMAPPED.items():
        if not _region(layout, cell, ld).is_empty():
            raise LefError(f"{gds}: shapes on {lname}, which this LEF writer does not map")
    bnd = _region(layout, cell, BOUNDARY).merged()
    if bnd.count() != 1 or not bnd[0].is_box():
        raise LefError(f"{gds}: needs one prBoundary box on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = bnd[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: prBoundary does not start at the origin: {box}")
    w_um, h_um = box.width() * dbu, box.height() * dbu
    pins = {}
    obs = {}
    for lef_layer, (drawing, pin_ld, text_ld) in METALS.items():
        metal = _region(layout, cell, drawing)
        pin_shapes = list(_region(layout, cell, pin_ld).merged().each())
        labels = []
        li = layout.find_layer(*text_ld)
        if li is not None:
            for it in cell.begin_shapes_rec(li).each():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    labels.append((t.string, db.Point(t.x, t.y)))
        owner = {}
        for name, pt in labels:
            # Polygon.inside counts a point on the edge as inside.
            hits = [k for k, p in enumerate(pin_shapes) if p.inside(pt)]
            if not hits:
                raise LefError(f"{gds}: label {name} on {lef_layer} lies on no pin shape")
            for k in hits:
                if owner.get(k, name) != name:
                    raise LefError(
                        f"{gds}: one {lef_layer} pin shape carries two labels: "
                        f"{min(owner[k], name)} and {max(owner[k], name)}")
                owner[k] = name
        for k, poly in enumerate(pin_shapes):
            if k not in owner:
                raise LefError(f"{gds}: a {lef_layer} pin shape at {poly.bbox()} has no label")
            pb = poly.bbox()
            if pb.left < box.left or pb.right > box.right:
                raise LefError(f"{gds}: pin {owner[k]} at {pb} reaches past the cell's side")
            # Supply rails are centred on the row's edges, as the kit's are, and only they
            # may reach past the top or bottom: by half their width, into the next row.
            if owner[k] in SUPPLIES:
                on_edge = any(abs(pb.bottom + pb.top - 2 * e) <= 1 for e in (box.bottom, box.top))
                if not on_edge and (pb.bottom < box.bottom or pb.top > box.top):
                    raise LefError(f"{gds}: rail {owner[k]} at {pb} is not centred on an edge")
            elif pb.bottom < box.bottom or pb.top > box.top:
                raise LefError(f"{gds}: pin {owner[k]} at {pb} reaches past the cell's edge")
            if not (db.Region(poly) - metal).is_empty():
                raise LefError(f"{gds}: pin {owner[k]} at {pb} is not on drawn {lef_layer}")
            pins.setdefault(owner[k], {}).setdefault(lef_layer, []).append(poly)
        pin_region = db.Region()
        for poly in pin_shapes:
            pin_region.insert(poly)
        rest = metal - pin_region
        if not rest.is_empty():
            obs[lef_layer] = _rects(rest)
    for lef_layer, ld in CUTS.items():
        cut = _region(layout, cell, ld)
        if not cut.is_empty():
            obs[lef_layer] = _rects(cut)
    pin_rects = {
        n: {lay: _rects(db.Region(polys)) for lay, polys in by_layer.items()}
        for n, by_layer in pins.items()
    }

    # Bias rails: a pin at the middle, OBS either side
    half = round(RAIL_PIN_UM / dbu) // 2
    mid = (box.left + box.right) // 2
    for n, by_layer in pin_rects.items():
        if n in SUPPLIES:
            continue
        for lay, rects in by_layer.items():
            kept = []
            for r in rects:
                if r.left <= box.left and r.right >= box.right and r.width() > 4 * half:
                    kept.append(db.Box(mid - half, r.bottom, mid + half, r.top))
                    obs.setdefault(lay, []).extend([db.Box(r.left, r.bottom, mid - half, r.top),
                                                    db.Box(mid + half, r.bottom, r.right, r.top)])
                else:
                    kept.append(r)
            by_layer[lay] = kept
    return {"name": cell.name, "dbu": dbu, "w": w_um, "h": h_um, "box": box,
            "pins": pin_rects, "obs": obs}


def _um(v, dbu):
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def write_lef(ab, ports, source):
    """LEF text for one abstract; `ports` gives each port's direction."""
    dbu = ab["dbu"]
    name = ab["name"]
    if abs(ab["h"] - CELL_H_UM) > 1e-6:
        raise LefError(f"{name}: height {ab['h']} um is not the row's {CELL_H_UM} um")
    if abs(round(ab["w"] / SITE_W_UM) * SITE_W_UM - ab["w"]) > 1e-6:
        raise LefError(f"{name}: width {ab['w']} um is not a whole number of {SITE_W_UM} um sites")
    labelled = set(ab["pins"])
    missing = sorted(set(ports) - labelled)
    if missing:
        raise LefError(f"{name}: ports with no labelled pin: {', '.join(missing)}")
    extra = sorted(labelled - set(ports) - set(SUPPLIES))
    if extra:
        raise LefError(f"{name}: labelled pins that the Verilog model lacks: {', '.join(extra)}")
    for s in SUPPLIES:
        if s not in labelled:
            raise LefError(f"{name}: no {s} pin")
    box = ab["box"]
    lines = [
        f"# Generated by ensteer/lef.py from {source}; do not edit (make lef).",
        "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;", f"  SITE {SITE} ;",
    ]
    order = [p for p in ports if p in labelled] + [s for s in SUPPLIES if s not in ports]
    for pin in order:
        by_layer = ab["pins"][pin]
        rects = [r for group in by_layer.values() for r in group]
        full = any(r.left <= box.left for r in rects) and any(r.right >= box.right for r in rects)
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;"]
        else:
            lines += [f"    DIRECTION {ports[pin]} ;", "    USE SIGNAL ;"]
        if full:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lay in sorted(by_layer):
            lines.append(f"      LAYER {lay} ;")
            lines += [f"        RECT {_rect(r, dbu)} ;" for r in by_layer[lay]]
        lines += ["    END", f"  END {pin}"]
    if ab["obs"]:
        lines.append("  OBS")
        for lay in list(METALS) + list(CUTS):
            if lay in ab["obs"]:
                lines.append(f"    LAYER {lay} ;")
                lines += [f"      RECT {_rect(r, dbu)} ;" for r in ab["obs"][lay]]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rect(b, dbu):
    return " ".join(_um(v, dbu) for v in (b.left, b.bottom, b.right, b.top))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text = write_lef(abstract(a.gds), verilog_ports(a.verilog), a.gds)
    except LefError as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as e:
        print(f"lef: cannot write {out}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
