# -----------------------------------------------------------------------------
# levers.py: path bench errors under each characterisation lever
# -----------------------------------------------------------------------------
"""Path bench errors under each characterisation lever, one corner a call.
Run from the project's root after `make paths`: python3 study/paths/levers.py CORNER."""

import bisect
import json
import re
import shutil
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ensteer import cells, characterise, liberty, measure, ngspice, paths  # noqa: E402

WORK = ROOT / "build/study/paths"
CELLS = ["mcml_buf_1", "mcml_and2_1"]
RECEIVER_SLEW_NS = 0.15   # a cell's output slew into one input
RECEIVER_LOAD_PF = 0.016  # one input and its wire

# Edge shape of a chain's inner nets at typ_1p20V_25C (chain_buf, s2_p and s2_n, mean of
# both edges): time in 20-80 % times after the 0 % point, share of the swing.
SHAPE = [(0.0, 0.0), (0.065, 0.01), (0.21, 0.05), (0.312, 0.1), (0.45, 0.2), (0.558, 0.3),
         (0.667, 0.4), (0.795, 0.5), (0.958, 0.6), (1.174, 0.7), (1.45, 0.8), (1.85, 0.9),
         (2.2, 0.95), (2.93, 0.99), (3.45, 1.0)]
STRAIGHT = characterise.ramp


def shaped(t0, dur, v0, v1):
    """The chain's edge shape in place of a straight ramp with the same 20-80 % time."""
    slew = dur * characterise.RAMP_SHARE
    pts = ["0", f"{v0:.6g}"]
    for tau, share in SHAPE:
        pts += [f"{t0 + tau * slew:.6g}", f"{v0 + (v1 - v0) * share:.6g}"]
    pts += ["1000", f"{v1:.6g}"]
    return "[ " + " ".join(pts) + " ]"


def library(corner, tag, output_pct, shape):
    """Characterise both cells with one lever set and write their Liberty."""
    characterise.OUTPUT_THRESHOLD_PCT = output_pct
    characterise.ramp = shaped if shape else STRAIGHT
    characterise.SETTLE_S = 3e-9 if shape else 2e-9
    out = WORK / corner / tag
    for c in CELLS:
        characterise.characterise(c, corner, out / "char", jobs=2)
    datas = [json.loads((out / "char" / corner / f"{c}.json").read_text())
             for c in CELLS]
    areas = {c: liberty.lef_area(ROOT / f"build/lef/{c}.lef") for c in CELLS}
    lib = out / f"{liberty.LIBRARY}_{corner}.lib"
    lib.write_text(liberty.library_text(corner, datas, areas, [str(out / "char")]))
    return lib, out / "char" / corner


def receiver_capacitance(char_dir, corner):
    """{(cell, pin, edge): fF}: the charge a pin takes from the start of its edge to its
    50 % point, over the voltage to that point, at RECEIVER_SLEW_NS and RECEIVER_LOAD_PF."""
    vdd = ngspice.corner(corner)["vdd"]
    lo, hi = characterise.levels(vdd)
    k = characterise.SLEWS_NS.index(RECEIVER_SLEW_NS)
    got = {}
    for cell in CELLS:
        desc = cells.cell(cell)
        names = ["in", "in_n"] + [o.lower() for o in desc["outputs"]] + ["iin", "iin_n", "ivdd"]
        for pa, pb in desc["pairs"]:
            for edge in ("rise", "fall"):
                f = (char_dir / cell / f"{pa.lower()}_slew{k}" /
                     f"{pa.lower()}_s{k}_{RECEIVER_LOAD_PF}_{edge}.txt")
                w = measure.read_wrdata(f, names)
                t = w["t"]
                for pin, vec, cur, up in ((pa, "in", "iin", edge == "rise"),
                                          (pb, "in_n", "iin_n", edge != "rise")):
                    tc = measure.crossing(t, w[vec], (lo + hi) / 2, up)
                    q = measure.integrate(t, w[cur], t[0], tc)
                    got[(cell, pin, "rise" if up else "fall")] = abs(q) / ((hi - lo) / 2) * 1e15
    return got


def with_receiver_caps(lib, caps, out):
    """A copy of the Liberty whose rise and fall capacitance are the receiver's."""
    text = lib.read_text()
    for (cell, pin, edge), c in caps.items():
        head = text.index(f"cell ({cell})")
        at = text.index(f"pin ({pin})", head)
        key = f"{edge}_capacitance : "
        k = text.index(key, at)
        end = text.index(";", k)
        text = text[:k] + key + f"{c / 1000:.6g}" + text[end:]
    out.write_text(text)
    return out


def output_crossing(char_dir, corner):
    """The median share of the swing at which a cell's two outputs cross, over every run."""
    shares = []
    for cell in CELLS:
        desc = cells.cell(cell)
        outs = [o.lower() for o in desc["outputs"]]
        names = ["in", "in_n"] + outs + ["iin", "iin_n", "ivdd"]
        for f in sorted(char_dir.glob(f"{cell}/*_slew*/*.txt")):
            w = measure.read_wrdata(f, names)
            t, y, yn = w["t"], w[outs[0]], w[outs[1]]
            diff = [a - b for a, b in zip(y, yn)]
            tc = measure.crossing(t, diff, 0.0, diff[0] < 0)
            j = bisect.bisect(t, tc)
            v = y[j - 1] + (y[j] - y[j - 1]) * (tc - t[j - 1]) / (t[j] - t[j - 1])
            lo, hi = min(y[0], yn[0]), max(y[0], yn[0])
            shares.append((v - lo) / (hi - lo) * 100)
    return statistics.median(shares), min(shares), max(shares), len(shares)


def errors(corner, lib, tag):
    """(least, greatest error in %, worst path) of the path bench's waves timed with lib."""
    work = WORK / corner / tag / "paths"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "build/paths" / corner / paths.WAVES, work / paths.WAVES)
    text = paths.post(corner, work, lib)
    e = [float(x.split("=")[1]) for x in text.splitlines() if x.startswith("path_error_pct")]
    worst = re.search(r"^# worst path (\S+):", text, re.M).group(1)
    return min(e), max(e), worst


def main(corners):
    for corner in corners:
        if not (ROOT / "build/paths" / corner / paths.WAVES).is_file():
            sys.exit(f"levers: no path run at {corner} (make paths)")
        print(f"# corner {corner}")
        variants = []
        for tag, pct, shape in (("first_method", 50, False), ("output_52", 52, False),
                                ("output_54", 54, False), ("output_56", 56, False),
                                ("shape_50", 50, True), ("shape_54", 54, True)):
            lib, char_dir = library(corner, tag, pct, shape)
            variants.append((tag, lib))
            if tag == "first_method":
                med, lo, hi, n = output_crossing(char_dir, corner)
                print(f"output_crossing_median_pct = {med:.1f}")
                print(f"# output crossing over {n} runs: {lo:.1f} to {hi:.1f} %")
            if tag == "output_54":
                caps = receiver_capacitance(char_dir, corner)
                for (cell, pin, edge), c in sorted(caps.items()):
                    print(f"receiver_{cell}_{pin}_{edge}_ff = {c:.2f}")
                variants.append(("output_54_receiver_caps",
                                 with_receiver_caps(lib, caps, lib.with_suffix(".rcap.lib"))))
        for tag, lib in variants:
            lo, hi, worst = errors(corner, lib, tag)
            print(f"{tag}_error_min_pct = {lo:.1f}")
            print(f"{tag}_error_max_pct = {hi:.1f}")
            print(f"# {tag}: worst path {worst}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["typ_1p20V_25C"])
