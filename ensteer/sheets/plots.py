# -----------------------------------------------------------------------------
# plots.py: the gates' transfer curve and PRBS waveform pictures
# -----------------------------------------------------------------------------

import math

from ensteer import gate_bench as gb
from ensteer import pictures as pic
from ensteer.sheets.gather import CHECK_CORNER
from ensteer.sheets.sections import PICTURE_BITS


def window(t, ys, t_end):
    """(t, y) pairs of one waveform up to t_end."""
    return [(a, b) for a, b in zip(t, ys) if a <= t_end]


def transfer(s, out_dir):
    """The DC transfer curve at every corner."""
    outs = list(s.desc["outputs"])
    first, first_n = s.desc["pairs"][0]
    lo, hi = s.rows[0]["in_levels"]
    top = max(abs(v) for r in s.rows for v in r["transfer"][1])
    top = math.ceil(top * 10 + 0.5) / 10
    panel = pic.Panel((-gb.DC_SPAN, gb.DC_SPAN), (-top, top), f"{first} - {first_n} (V)",
                      f"{outs[0]} - {outs[1]} (V)", height=240)
    for r in s.rows:
        panel.add(r["corner"], zip(*r["transfer"]))
    panel.mark("x", -(hi - lo), "weakest 0").mark("x", hi - lo, "weakest 1")
    f = f"{s.name}_transfer.svg"
    return f, pic.write_svg(out_dir / f, [panel])


def prbs(s, out_dir):
    """The PRBS waveform at the check corner, the kit cell's supply current beside ours."""
    outs = list(s.desc["outputs"])
    r = next(x for x in s.rows if x["corner"] == CHECK_CORNER)
    k = next(x for x in s.kit_rows if x["corner"] == CHECK_CORNER)
    t_end = PICTURE_BITS / gb.BIT_RATE * 1e9
    w, kw = r["wave"], k["wave"]
    ns = [t * 1e9 for t in w["t"]]
    kns = [t * 1e9 for t in kw["t"]]
    v_lo = min(min(w[o]) for o in outs)
    v_hi = max(max(w[o]) for o in outs)
    volts = pic.Panel((0, t_end), (math.floor(v_lo * 10) / 10, math.ceil(v_hi * 10) / 10),
                      "time from the PRBS period's start (ns)", "output (V)", height=150)
    for o in outs:
        volts.add(o, window(ns, w[o], t_end))
    i_lo = min(0.0, min(kw["supply"]), min(w["supply"])) * 1e6
    i_hi = max(max(kw["supply"]), max(w["supply"])) * 1e6
    amps = pic.Panel((0, t_end), (math.floor(i_lo / 50) * 50, math.ceil(i_hi / 50) * 50),
                     "time from the PRBS period's start (ns)", "supply current (uA)", height=150)
    amps.add(s.kit, window(kns, [i * 1e6 for i in kw["supply"]], t_end), colour="#999999")
    amps.add(s.name, window(ns, [i * 1e6 for i in w["supply"]], t_end), colour=pic.PALETTE[0])
    f = f"{s.name}_prbs.svg"
    return f, pic.write_svg(out_dir / f, [volts, amps])
