# -----------------------------------------------------------------------------
# swing_ratio.py: swing-ratio command bench for MCML cells
# -----------------------------------------------------------------------------
# No port carries a branch current and `signoff extract` renumbers devices (design review,
# DR-7), so the load devices are found in $SIGNOFF_NETLIST by their connections and probed
# with 0 V sources. With parasitics = "rc" a net N reaches devices through pieces N__*.

import argparse
import re
import sys
from pathlib import Path

from ensteer import ngspice

ROOT = Path(__file__).resolve().parents[1]
SUPPLY, BIAS_P, BIAS_N, GROUND = "VDD", "VBP", "VBN", "VSS"
RESISTOR = "rppd"

# Terminals that carry a load's current, node count of each kind, and words for messages
BRANCH = {"pmos": (1, 3), RESISTOR: (1, 2)}
NODES  = {"pmos": 4, "nmos": 4, RESISTOR: 3}
DEVICE = {"pmos": f"a PMOS on {BIAS_P}", RESISTOR: f"an {RESISTOR}"}
LOAD   = {"pmos": f"PMOS load (gate on {BIAS_P}) from {SUPPLY}",
          RESISTOR: f"{RESISTOR} load from {SUPPLY}"}


class RatioError(Exception):
    """The netlist or the states cannot give a swing ratio."""


def subckt(text, cell):
    """(ports, device lines) of one .subckt; see ngspice.subckt."""
    try:
        return ngspice.subckt(text, cell)
    except ngspice.SpiceError as e:
        raise RatioError(str(e)) from None


def piece_of(name, net):
    """True when name is net or one of its pieces (net__...); SPICE names ignore case."""
    name, net = name.lower(), net.lower()
    return name == net or name.startswith(net + "__")


def fields(line):
    """Words of a line without its inline comment, `l = 1u` read as `l=1u`."""
    line = re.split(r";|\s\$", line, maxsplit=1)[0]
    return re.sub(r"\s*=\s*", "=", line).split()


def kind(model):
    model = model.lower()
    if model == RESISTOR:
        return RESISTOR
    return next((k for k in ("pmos", "nmos") if k in model), None)


def devices(body, ports):
    """[(line index, words, model kind)] of the X and M lines; refuses a line cut short."""
    parsed = []
    nets = {p.lower() for p in ports}
    for i, ln in enumerate(body):
        w = fields(ln)
        if not w or w[0][0].lower() not in "xm":
            if len(w) >= 3 and w[0][0].lower() in "rclvib":
                nets.update(n.lower() for n in w[1:3])
            continue
        first = next((k for k, t in enumerate(w) if "=" in t), len(w))
        params = w[first:]
        nodes, model = w[1:first - 1], w[first - 1]
        if (not nodes or any(t.startswith("=") or t.endswith("=") for t in params)
                or len(nodes) != NODES.get(kind(model), len(nodes))):
            raise RatioError(f"cannot read device line: {ln.strip()!r}")
        nets.update(n.lower() for n in nodes)
        parsed.append((i, w, model))

    # A line cut short takes its last node for the model name
    out = []
    for i, w, model in parsed:
        if model.lower() in nets or any(piece_of(model, p) for p in ports):
            raise RatioError(f"cannot read device line, {model} is a net: {body[i].strip()!r}")
        out.append((i, w, kind(model)))
    return out


def owner(node, outputs):
    """The output that node is a piece of, or None."""
    hits = [o for o in outputs if piece_of(node, o)]
    return max(hits, key=len) if hits else None


def loads(body, outputs, ports=()):
    """{output: [(line index, terminal index)]}: each PMOS with its gate on VBP and each rppd,
    one side on VDD and the other on an output. Terminals count from 1 after the name."""
    found = {o: [] for o in outputs}
    kinds = {o: set() for o in outputs}
    for i, w, k in devices(body, ports):
        if k not in BRANCH or (k == "pmos" and not piece_of(w[2], BIAS_P)):
            continue
        sides = BRANCH[k]
        outs = [t for t in sides if owner(w[t], outputs)]
        if k == RESISTOR and not outs:
            continue
        if len(outs) != 1 or not piece_of(w[sum(sides) - outs[0]], SUPPLY):
            raise RatioError(f"{DEVICE[k]} is not a load from {SUPPLY} to one output: "
                             f"{body[i].strip()!r}")
        out = owner(w[outs[0]], outputs)
        found[out].append((i, outs[0]))
        kinds[out].add(k)

    # Every output needs both its PMOS and its resistor
    missing = [f"{o} has no {LOAD[k]}" for o in outputs for k in BRANCH if k not in kinds[o]]
    if missing:
        raise RatioError(", ".join(missing))
    return found


def probed(cell, ports, body, found):
    """The subcircuit again, each load's output side through its own 0 V source."""
    body = list(body)
    taken = {t.lower() for ln in body for t in fields(ln)}
    probes = {}
    extra = []
    for out, devs in found.items():
        for k, (i, term) in enumerate(devs):
            node = f"{out}__probe{k}"
            name = f"vprobe_{out}_{k}"
            if node.lower() in taken or name.lower() in taken:
                raise RatioError(f"the netlist already uses the probe name {node} or {name}")
            w = fields(body[i])
            net = w[term]
            w[term] = node
            body[i] = " ".join(w)
            extra.append(f"{name} {node} {net} 0")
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
    found = loads(body, outputs, ports)
    sub, probes = probed(cell, ports, body, found)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "probed.spice").write_text(sub)

    # Fixture and levels come with signoff's header where [spice] include names them
    header = ngspice.included(header_path)
    extra = [ROOT / f for f in ("benches/refbias.spice", "benches/levels.spice")
             if (ROOT / f).resolve() not in header]
    out = ngspice.run(deck(cell, ports, states, probes, header_path,
                           workdir / "probed.spice", extra), workdir, "swing_ratio.sp")
    vals = ngspice.figures(out, ["swing_ratio"])["swing_ratio"]
    if len(vals) != len(states):
        raise RatioError(f"{len(vals)} ratios printed for {len(states)} states")
    return vals


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Swing ratio of an MCML cell, one per input state, as `swing_ratio = R`.")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--state", action="append", default=[],
                    help="inputs and the output whose branch is ON, e.g. A=1,A_N=0:Y_N")
    a = ap.parse_args(argv)
    env = ngspice.command_environment("swing_ratio", ("NETLIST", "HEADER", "DIR"))
    if env is None:
        return 2
    netlist, header, workdir = env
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
