"""Swing ratio: the current in a cell's ON branch over its tail current (design review, DR-7).

No port carries a branch current and `signoff extract` renumbers devices, so this signoff
`command` bench finds the load devices in $SIGNOFF_NETLIST by their connections (a PMOS whose
gate is on VBP, one side on VDD and the other on an output), puts a 0 V source in series with
each, and simulates the cell on the reference-bias fixture with its inputs at the weakest
levels (benches/levels.spice). Which branch is ON follows from the cell's function, given per
input state: a cell whose branches are swapped shows a ratio near 0, not near 1.

    python3 -m ensteer.swing_ratio --cell mcml_buf_1 --state A=1,A_N=0:Y_N --state A=0,A_N=1:Y

Prints `swing_ratio = R` once per state; exits non-zero when it cannot measure.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from ensteer import ngspice

ROOT = Path(__file__).resolve().parents[1]
SUPPLY, BIAS_P, BIAS_N, GROUND = "VDD", "VBP", "VBN", "VSS"


class RatioError(Exception):
    """The netlist or the states cannot give a swing ratio."""


def subckt(text, cell):
    """(ports, device lines) of one .subckt; see ngspice.subckt."""
    try:
        return ngspice.subckt(text, cell)
    except ngspice.SpiceError as e:
        raise RatioError(str(e)) from None


def loads(body, outputs):
    """{output: [(line index, terminal index)]}: each PMOS with its gate on VBP, one side on
    VDD and the other on an output. Terminals are 1 (drain) and 3 (source) of `X d g s b`."""
    found = {o: [] for o in outputs}
    for i, ln in enumerate(body):
        w = ln.split()
        if not w or w[0][0].lower() not in "xm":
            continue
        if len(w) < 6:
            raise RatioError(f"cannot read device line: {ln.strip()!r}")
        model = w[5].lower()
        if "pmos" not in model or w[2] != BIAS_P:
            continue
        sides = {1: w[1], 3: w[3]}
        outs = [k for k, n in sides.items() if n in outputs]
        if len(outs) != 1 or sides[4 - outs[0]] != SUPPLY:
            raise RatioError(f"a PMOS on {BIAS_P} is not a load from {SUPPLY} to one output: "
                             f"{ln.strip()!r}")
        found[sides[outs[0]]].append((i, outs[0]))
    empty = [o for o, v in found.items() if not v]
    if empty:
        raise RatioError(f"no load device on {', '.join(empty)}")
    return found


def probed(cell, ports, body, found):
    """The subcircuit again, each load's output side through its own 0 V source."""
    body = list(body)
    probes = {}
    extra = []
    for out, devs in found.items():
        for k, (i, term) in enumerate(devs):
            node = f"{out}__probe{k}"
            w = body[i].split()
            w[term] = node
            body[i] = " ".join(w)
            name = f"vprobe_{out}_{k}"
            extra.append(f"{name} {node} {out} 0")
            probes.setdefault(out, []).append(name)
    text = "\n".join([f".subckt {cell} {' '.join(ports)}"] + body + extra + [f".ends {cell}", ""])
    return text, probes


def parse_state(s, ports):
    """'A=1,A_N=0:Y_N' -> ({'A': 1, 'A_N': 0}, 'Y_N')."""
    m = re.fullmatch(r"([^:]+):(\S+)", s)
    if not m:
        raise RatioError(f"cannot read state {s!r} (want A=1,A_N=0:Y_N)")
    drive = {}
    for item in m.group(1).split(","):
        k, _, v = item.partition("=")
        if k not in ports or v not in ("0", "1"):
            raise RatioError(f"cannot read input {item!r} of state {s!r}")
        drive[k] = int(v)
    if m.group(2) not in ports:
        raise RatioError(f"state {s!r} names no port {m.group(2)}")
    return drive, m.group(2)


def deck(cell, ports, states, probes, header, netlist, extra):
    """One deck: every state on its own copy of the cell and its own supply, one fixture."""
    lines = [f"* swing ratio of {cell}", f".include {header}", f".include {netlist}"]
    lines += [f".include {f}" for f in extra]
    lines += ["vdd_b vdd_b 0 {vdd}", "evddb vddb 0 vdd_b 0 1",
              "xbias vddb 0 vbn vbp mcml_refbias"]
    ratios = []
    for n, (drive, on) in enumerate(states):
        conn = []
        for p in ports:
            if p in drive:
                lines.append(f"vin{n}_{p} in{n}_{p} 0 {{{'lo1' if drive[p] else 'hi0'}}}")
                conn.append(f"in{n}_{p}")
            elif p == SUPPLY:
                lines.append(f"vsup{n} sup{n} 0 {{vdd}}")
                conn.append(f"sup{n}")
            elif p == GROUND:
                conn.append("0")
            elif p in (BIAS_N, BIAS_P):
                conn.append(p.lower())
            else:
                conn.append(f"out{n}_{p}")
        lines.append(f"xdut{n} {' '.join(conn)} {cell}")
        on_sum = " + ".join(f"i(v.xdut{n}.{v})" for v in probes[on])
        all_sum = " + ".join(f"i(v.xdut{n}.{v})" for vs in probes.values() for v in vs)
        ratios.append((on_sum, all_sum))
    lines += [".control", "op"]
    for n, (on_sum, all_sum) in enumerate(ratios):
        lines += [f"let r{n} = ({on_sum}) / ({all_sum})", f'echo "swing_ratio = $&r{n}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(cell, state_args, netlist_path, header_path, workdir):
    """[ratio per state], in the order of the states."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as e:
        raise RatioError(f"cannot read netlist {netlist_path}: {e}") from e
    ports, body = subckt(text, cell)
    states = [parse_state(s, ports) for s in state_args]
    if not states:
        raise RatioError("no input state given")
    outputs = sorted({on for _, on in states})
    found = loads(body, outputs)
    sub, probes = probed(cell, ports, body, found)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "probed.spice").write_text(sub)
    # The fixture and the levels come with signoff's header where [spice] include names them.
    header = _included(header_path)
    extra = [ROOT / f for f in ("benches/refbias.spice", "benches/levels.spice")
             if (ROOT / f).resolve() not in header]
    out = ngspice.run(deck(cell, ports, states, probes, header_path,
                           workdir / "probed.spice", extra), workdir, "swing_ratio.sp")
    vals = ngspice.figures(out, ["swing_ratio"])["swing_ratio"]
    if len(vals) != len(states):
        raise RatioError(f"{len(vals)} ratios printed for {len(states)} states")
    return vals


def _included(header_path):
    """Resolved paths that a header file .include's."""
    try:
        text = Path(header_path).read_text()
    except OSError as e:
        raise RatioError(f"cannot read header {header_path}: {e}") from e
    paths = set()
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".include":
            paths.add(Path(w[1].strip("'\"")).resolve())
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--state", action="append", default=[],
                    help="inputs and the output whose branch is ON, e.g. A=1,A_N=0:Y_N")
    a = ap.parse_args(argv)
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        print(f"swing_ratio: {e.args[0]} is not set (run as a signoff command bench)",
              file=sys.stderr)
        return 2
    try:
        vals = measure(a.cell, a.state, netlist, header, workdir)
    except (RatioError, ngspice.SpiceError) as e:
        print(f"swing_ratio: {e}", file=sys.stderr)
        return 1
    for v in vals:
        print(f"swing_ratio = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
