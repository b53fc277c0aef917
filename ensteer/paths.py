# -----------------------------------------------------------------------------
# paths.py: whole paths, OpenSTA against ngspice
# -----------------------------------------------------------------------------
"""Whole paths: OpenSTA on chain netlists against ngspice on the extracted cells.
Each chain is timed from the rising and the falling edge of in_p to both last outputs."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ensteer import bench, cells, characterise, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CHAIN_DIR = ROOT / "benches/paths"
DECK = CHAIN_DIR / "chains.sp"
LOADS_FF = [2, 8]
SLEW_NS = 0.03          # input transition at in_p and in_n, a point of the Liberty grid
EDGE_S = (1e-9, 4e-9)   # in_p rises at the first time and falls at the second
STOP_S = 7e-9
STEP_S = 5e-12
WAVES = "paths.txt"
STA_TIMEOUT_S = 300


class PathError(Exception):
    """A chain, a run or a report cannot be read, or the two sides disagree on an edge."""


# Library ports, in the order of each cell's .subckt line

def library_ports(cells_dir=ROOT / "cells"):
    ports = {}
    for sp in sorted(Path(cells_dir).glob("*/*.spice")):
        for ln in sp.read_text().splitlines():
            w = ln.split()
            if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == sp.stem:
                ports[w[1]] = w[2:]
    if not ports:
        raise PathError(f"no cell schematics under {cells_dir}")
    return ports


# Chain netlists

_INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)\s*;$")
_CONNECTION = re.compile(r"^\.(\w+)\((\w+)\)$")
_DECLARE = re.compile(r"^(input|output|wire)\s+([\w\s,]+)$")


def read_chain(path, library):
    """{'name', 'inputs', 'outputs', 'instances': [(instance, cell, {pin: net})]} of one
    structural chain. A cell outside the library, a pin it lacks, an open pin or a line
    that is not a declaration or an instance is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise PathError(f"cannot read chain {path}: {e}") from None
    text = re.sub(r"//[^\n]*", "", text)
    statements = [" ".join(s.split()) for s in text.replace("endmodule", ";endmodule;").split(";")]
    statements = [s for s in statements if s]
    if not statements or not statements[0].startswith("module "):
        raise PathError(f"{path}: does not start with a module")
    m = re.match(r"^module (\w+)\s*\(([\w\s,]*)\)$", statements[0])
    if not m:
        raise PathError(f"{path}: cannot read the module line {statements[0]!r}")
    chain = {"name": m.group(1), "inputs": [], "outputs": [], "wires": [], "instances": []}
    if statements[-1] != "endmodule":
        raise PathError(f"{path}: no endmodule")
    for s in statements[1:-1]:
        d = _DECLARE.match(s)
        if d:
            names = [n.strip() for n in d.group(2).split(",")]
            chain[{"input": "inputs", "output": "outputs", "wire": "wires"}[d.group(1)]] += names
            continue
        i = _INSTANCE.match(s + ";")
        if not i:
            raise PathError(f"{path}: cannot read {s!r}")
        cell, inst, body = i.group(1), i.group(2), i.group(3)
        if cell not in library:
            raise PathError(f"{path}: instance {inst} names {cell}, which is not a library cell")
        pins = {}
        for c in [c.strip() for c in body.split(",")]:
            p = _CONNECTION.match(c.replace(" ", ""))
            if not p:
                raise PathError(f"{path}: instance {inst}: cannot read connection {c!r}")
            if p.group(1) not in library[cell]:
                raise PathError(f"{path}: {cell} has no pin {p.group(1)} (instance {inst})")
            pins[p.group(1)] = p.group(2)
        open_pins = [p for p in library[cell] if p not in pins and p not in ("VDD", "VSS")]
        if open_pins:
            raise PathError(f"{path}: instance {inst} leaves {', '.join(open_pins)} open")
        chain["instances"].append((inst, cell, pins))
    for need in ("in_p", "in_n", "vbn", "vbp"):
        if need not in chain["inputs"]:
            raise PathError(f"{path}: no input {need}")
    for need in ("out_p", "out_n"):
        if need not in chain["outputs"]:
            raise PathError(f"{path}: no output {need}")
    known = set(chain["inputs"] + chain["outputs"] + chain["wires"])
    for inst, _, pins in chain["instances"]:
        stray = [n for n in pins.values() if n not in known]
        if stray:
            raise PathError(f"{path}: instance {inst} uses undeclared nets {', '.join(stray)}")
    return chain


def chain_files(folder=CHAIN_DIR):
    files = sorted(Path(folder).glob("chain_*.v"))
    if not files:
        raise PathError(f"no chain netlists in {folder}")
    return files


def copies(chains):
    """(copy name, chain, load in fF) for every chain at every load."""
    return [(f"{c['name']}_{load}f", c, load) for c in chains for load in LOADS_FF]


def node(copy, net):
    shared = {"in_p", "in_n", "on_p", "on_n", "vbn", "vbp"}
    return net if net in shared else f"{copy}_{net}"


def signal_nets(chain):
    """The nets that in_p's edges reach, in the order of the chain's declarations."""
    reached = {"in_p", "in_n"}
    grew = True
    while grew:
        grew = False
        for _, cell, pins in chain["instances"]:
            outs = cells.CELLS[cell]["outputs"]
            if any(n in reached for p, n in pins.items() if p not in outs):
                for p in outs:
                    if pins[p] not in reached:
                        reached.add(pins[p])
                        grew = True
    return [n for n in chain["wires"] + chain["outputs"] if n in reached]


# The ngspice deck

def deck(chains, library):
    """The path deck: every chain at every load on one bias fixture, in_p and in_n from
    ideal ramps at the weakest levels, the enables held at 1."""
    dur = SLEW_NS * 1e-9 / characterise.RAMP_SHARE
    t1, t2 = EDGE_S
    lines = [
        "* " + "-" * 77,
        "* chains.sp: whole paths of extracted cells, ideal ramps at in_p",
        "* " + "-" * 77,
        "* Generated by ensteer/paths.py from benches/paths/chain_*.v; do not edit",
        "* (python3 -m ensteer.paths --write-deck).",
        "",
        "* supplies and bias",
        "vvdd  vdd  0 {vdd}",
        "evddb vddb 0 vdd 0 1",
        "xbias vddb 0 vbn vbp mcml_refbias",
        "",
        "* inputs",
        f"vin_p in_p 0 pwl(0 {{hi0}} {t1:g} {{hi0}} {t1 + dur:g} {{lo1}} "
        f"{t2:g} {{lo1}} {t2 + dur:g} {{hi0}})",
        f"vin_n in_n 0 pwl(0 {{lo1}} {t1:g} {{lo1}} {t1 + dur:g} {{hi0}} "
        f"{t2:g} {{hi0}} {t2 + dur:g} {{lo1}})",
        "von_p on_p 0 {lo1}",
        "von_n on_n 0 {hi0}",
    ]
    vectors = ["v(in_p)"]
    for copy, chain, load in copies(chains):
        lines += ["", f"* {chain['name']}, {load} fF on each last output"]
        for inst, cell, pins in chain["instances"]:
            nodes = []
            for p in library[cell]:
                if p == "VDD":
                    nodes.append("vdd")
                elif p == "VSS":
                    nodes.append("0")
                else:
                    nodes.append(node(copy, pins[p]))
            lines.append(f"x{copy}_{inst} {' '.join(nodes)} {cell}")
        for o in chain["outputs"]:
            lines.append(f"c{copy}_{o} {node(copy, o)} 0 {load}f")
        vectors += [f"v({node(copy, n)})" for n in signal_nets(chain)]
    lines += ["", characterise.TRAN_OPTIONS, ".control", "set wr_singlescale",
              f"tran {STEP_S:g} {STOP_S:g}"]
    lines.append(f"wrdata {WAVES} " + " ".join(vectors))
    lines += ["echo \"paths_run = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms: crossings and slews

def waves_names(chains):
    names = ["in_p"]
    for copy, chain, _ in copies(chains):
        names += [node(copy, n) for n in signal_nets(chain)]
    return names


def thresholds(lib):
    """The Liberty's delay and slew thresholds in % of a pin's own swing."""
    try:
        text = Path(lib).read_text()
    except OSError as e:
        raise PathError(f"cannot read {lib}: {e}") from None
    got = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        m = re.findall(rf"^\s*{key}\s*:\s*([0-9.]+)\s*;", text, re.M)
        if len(m) != 1:
            raise PathError(f"{lib}: {key} is given {len(m)} times, not once")
        got[key] = float(m[0])
    return got


def spice_edges(waves, chains, vdd, thresholds):
    """{copy: {edge: {net: (time after in_p's threshold in ps, slew in ps, rising)}}} for the
    rise and the fall of in_p. Thresholds are the Liberty's, in % of each net's own levels,
    in_p's being the weakest levels that the ramp runs between."""
    t = waves["t"]
    th = thresholds
    in_lo, in_hi = bench.levels(vdd)
    out = {}
    for copy, chain, _ in copies(chains):
        out[copy] = {}
        for edge, t_edge in zip(("rise", "fall"), EDGE_S):
            start = t_edge - 0.05e-9
            t_in = measure.crossing(t, waves["in_p"],
                                    measure.share(in_lo, in_hi, th[f"input_threshold_pct_{edge}"]),
                                    edge == "rise", start)
            nets = {}
            for n in signal_nets(chain):
                v = waves[node(copy, n)]
                before = bench.level_at(t, v, EDGE_S[0] - 0.05e-9)
                after = bench.level_at(t, v, EDGE_S[1] - 0.05e-9)
                lo, hi = min(before, after), max(before, after)
                if hi - lo < 0.1:
                    raise PathError(f"{copy}: net {n} does not switch ({before:.3f} V, "
                                    f"{after:.3f} V)")
                rising = (after > before) == (edge == "rise")
                kind = "rise" if rising else "fall"
                tc = measure.crossing(t, v, measure.share(lo, hi, th[f"output_threshold_pct_{kind}"]),
                                      rising, start)
                sl = measure.slew(t, v, (lo, hi), rising, th[f"slew_lower_threshold_pct_{kind}"],
                                  th[f"slew_upper_threshold_pct_{kind}"], after=start)
                nets[n] = ((tc - t_in) * 1e12, sl * 1e12, rising)
            out[copy][edge] = nets
    return out


# OpenSTA

def sta_script(chains, lib):
    s = [f"read_liberty {lib}"]
    for c in chains:
        # read_verilog forgets the modules of the file before, so each chain is read and
        # linked in turn
        s += [f"read_verilog {c['path']}", f"link_design {c['name']}",
              f"set_input_transition {SLEW_NS} [get_ports {{in_p in_n on_p on_n}}]"]
        for load in LOADS_FF:
            s.append(f"set_load {load / 1000:g} [get_ports {{out_p out_n}}]")
            for edge in ("rise", "fall"):
                for end in ("out_p", "out_n"):
                    s.append(f'puts "### {c["name"]}_{load}f {edge} {end}"')
                    s.append(f"report_checks -unconstrained -{edge}_from [get_ports in_p] "
                             f"-to [get_ports {end}] -format full -fields {{slew}} -digits 5")
    s.append('puts "### end"')
    return "\n".join(s) + "\n"


# A pin's line: slew, delay, time, edge, pin and (cell); with -fields {slew} each pin has a slew.
_STA_PIN = re.compile(r"^\s*([\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
_STA_SKIP = re.compile(r"^\s*$|^-+$|^\s*Slew\s+Delay\s+Time\s+Description$|"
                       r"^(Startpoint|Endpoint|Path Group|Path Type): |^\(Path is unconstrained\)$|"
                       r"^\s*-?[\d.]+\s+-?[\d.]+\s+[\^v] input external delay$")


def read_sta(text):
    """{(copy, edge, end): {'arrival_ps', 'end_rising', 'pins': [(pin, time ps, slew ps,
    rising)]}} from the marked reports. A report without a path, or a line inside one that
    is not understood, is an error."""
    got = {}
    key = None
    for ln in text.splitlines():
        if ln.startswith("### "):
            w = ln[4:].split()
            key = None if w == ["end"] else tuple(w)
            if key is not None:
                if len(key) != 3 or key in got:
                    raise PathError(f"STA report: bad marker {ln!r}")
                got[key] = {"arrival_ps": None, "pins": []}
            continue
        if key is None:
            continue
        rec = got[key]
        a = re.match(r"^\s*(-?[\d.]+)\s+data arrival time$", ln)
        if a:
            rec["arrival_ps"] = float(a.group(1)) * 1000
            continue
        p = _STA_PIN.match(ln)
        if p:
            rec["pins"].append((p.group(5), float(p.group(3)) * 1000,
                                float(p.group(1)) * 1000, p.group(4) == "^"))
            continue
        if ln.strip() == "No paths found.":
            raise PathError(f"STA found no path for {' '.join(key)}")
        if not _STA_SKIP.match(ln):
            raise PathError(f"STA report for {' '.join(key)}: cannot read {ln!r}")
    for k, rec in got.items():
        if rec["arrival_ps"] is None or not rec["pins"]:
            raise PathError(f"STA report for {' '.join(k)} has no data arrival time")
        rec["end_rising"] = rec["pins"][-1][3]
    return got


def run_sta(chains, lib, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(lib).is_file():
        raise PathError(f"no Liberty {lib}")
    script = workdir / "paths.tcl"
    script.write_text(sta_script(chains, Path(lib).resolve()))
    try:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish within {STA_TIMEOUT_S} s") from None
    out = r.stdout + r.stderr
    (workdir / "paths.sta.log").write_text(out)
    if r.returncode != 0:
        raise PathError(f"OpenSTA exit {r.returncode}; see {workdir / 'paths.sta.log'}")
    bad = [ln for ln in out.splitlines() if re.match(r"^(Error|Warning)\b", ln)]
    if bad:
        raise PathError(f"OpenSTA: {bad[0]}")
    if "### end" not in out:
        raise PathError("OpenSTA stopped before the last report")
    return read_sta(out)


# Comparison

def compare(sta, spice):
    """One row a path: both delays in ps, their ratio and the error in % of ngspice. The
    end's edge must be the same on both sides."""
    rows = []
    for (copy, edge, end), rec in sorted(sta.items()):
        if copy not in spice or edge not in spice[copy] or end not in spice[copy][edge]:
            raise PathError(f"ngspice has no {end} of {copy} for the {edge} of in_p")
        t_spice, _, rising = spice[copy][edge][end]
        if rising != rec["end_rising"]:
            raise PathError(f"{copy} {edge} {end}: ngspice sees the output "
                            f"{'rise' if rising else 'fall'}, OpenSTA the other edge")
        if t_spice <= 0:
            raise PathError(f"{copy} {edge} {end}: ngspice delay {t_spice:.1f} ps is not positive")
        rows.append({"path": f"{copy}_{edge}_{end}", "copy": copy, "edge": edge, "end": end,
                     "end_edge": "rise" if rising else "fall",
                     "sta_ps": rec["arrival_ps"], "spice_ps": t_spice,
                     "ratio": rec["arrival_ps"] / t_spice,
                     "error_pct": (rec["arrival_ps"] - t_spice) / t_spice * 100})
    if not rows:
        raise PathError("no paths to compare")
    return rows


def worst(rows):
    """The row of the largest error in size."""
    if not rows:
        raise PathError("no paths to compare")
    return max(rows, key=lambda r: abs(r["error_pct"]))


def report(rows):
    lines = []
    for r in rows:
        p = r["path"]
        lines += [f"{p}_sta_ps = {r['sta_ps']:.2f}", f"{p}_spice_ps = {r['spice_ps']:.2f}",
                  f"{p}_ratio = {r['ratio']:.4f}"]
    for r in rows:
        lines.append(f"path_error_pct = {r['error_pct']:.2f}")
    w = worst(rows)
    lines.append(f"path_error_worst_pct = {w['error_pct']:.2f}")
    lines.append(f"# worst path {w['path']}: OpenSTA {w['sta_ps']:.1f} ps, ngspice "
                 f"{w['spice_ps']:.1f} ps")
    return "\n".join(lines)


# Driver

def load_chains():
    library = library_ports()
    chains = []
    for f in chain_files():
        c = read_chain(f, library)
        c["path"] = f.resolve()
        chains.append(c)
    return chains, library


def liberty(corner_name):
    return ROOT / f"lib/ensteer_mcml_{corner_name}.lib"


def post(corner_name, workdir, lib=None):
    """Measure the waves in workdir, time the chains, write paths.json and return the
    report's lines."""
    chains, _ = load_chains()
    corner = ngspice.corner(corner_name)
    workdir = Path(workdir)
    try:
        waves = measure.read_wrdata(workdir / WAVES, waves_names(chains))
    except measure.MeasureError as e:
        raise PathError(str(e)) from None
    lib = lib or liberty(corner_name)
    spice = spice_edges(waves, chains, corner["vdd"], thresholds(lib))
    sta = run_sta(chains, lib, workdir)
    rows = compare(sta, spice)
    (workdir / "paths.json").write_text(json.dumps(
        {"corner": corner_name, "slew_ns": SLEW_NS, "loads_ff": LOADS_FF, "rows": rows,
         "spice": spice,
         "sta": {" ".join(k): v for k, v in sta.items()}}, indent=1) + "\n")
    return report(rows)


def run(corner_name, outdir, lib=None):
    """The whole bench outside signoff: the committed deck on build/extracted."""
    chains, library = load_chains()
    corner = ngspice.corner(corner_name)
    work = Path(outdir) / corner_name
    cells = sorted({c for ch in chains for _, c, _ in ch["instances"]})
    netlists = [ROOT / f"build/extracted/{c}.spice" for c in cells]
    missing = [str(n) for n in netlists if not n.is_file()]
    if missing:
        raise PathError(f"no extracted netlist {', '.join(missing)} (make extract)")
    if DECK.read_text() != deck(chains, library):
        raise PathError(f"{DECK} is not the deck of the chains (python3 -m ensteer.paths "
                        f"--write-deck)")
    includes = netlists + [ROOT / "benches/refbias.spice", ROOT / "benches/levels.spice"]
    ngspice.run(ngspice.bench_deck(DECK, corner, includes), work, "chains.sp")
    return post(corner_name, work, lib)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="run the bench at this corner")
    ap.add_argument("--out", default="build/paths")
    ap.add_argument("--lib", help="this Liberty instead of lib/ensteer_mcml_CORNER.lib")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--post", action="store_true",
                    help="measure the waves that signoff's run of the deck left in SIGNOFF_DIR")
    ap.add_argument("--write-deck", action="store_true", help="write benches/paths/chains.sp")
    a = ap.parse_args(argv)
    if a.lib and a.corner and len(a.corner) != 1:
        ap.error("--lib takes exactly one --corner")
    try:
        if a.write_deck:
            chains, library = load_chains()
            DECK.write_text(deck(chains, library))
            print(f"wrote {DECK.relative_to(ROOT)}")
        elif a.post:
            corner_name = os.environ.get("SIGNOFF_CORNER")
            workdir = os.environ.get("SIGNOFF_DIR")
            if not corner_name or not workdir:
                raise PathError("--post needs SIGNOFF_CORNER and SIGNOFF_DIR")
            print(post(corner_name, workdir, a.lib))
        elif a.corner:
            with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                done = list(ex.map(lambda c: (c, run(c, a.out, a.lib)), a.corner))
            for c, text in done:
                print(f"== paths {c}\n{text}")
        else:
            ap.error("give --corner, --post or --write-deck")
    except (PathError, ngspice.SpiceError, measure.MeasureError, characterise.CharError,
            bench.BenchError) as e:
        print(f"paths: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
