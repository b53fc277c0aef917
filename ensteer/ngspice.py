# -----------------------------------------------------------------------------
# ngspice.py: runs one ngspice deck and reads its figures
# -----------------------------------------------------------------------------
# ngspice finds the kit's compiled models (PSP) only through a .spiceinit in its working
# folder, so every run folder gets a copy of the kit's, and PDK names the kit it points at.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# Lines of ngspice's own that mean the run is void, whatever it printed afterwards.
VOID = re.compile(r"^(Error|ERROR|.*fatal error|.*doAnalyses: |.*Timestep too small|"
                  r".*simulation\(s\) aborted|.*no such vector)", re.I)


class SpiceError(Exception):
    """The run failed, or its output cannot be read."""


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SpiceError(f"no {KIT} kit under PDK_ROOT ({root!r})")
    return Path(root, KIT)


def run(deck_text, workdir, name="deck.sp", runs=1):
    """Write the deck into workdir, run it, and return ngspice's output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # This ngspice is built with OpenMP and ignores OMP_NUM_THREADS: one thread a run is set here.
    init = (kit_dir() / "libs.tech/ngspice/.spiceinit").read_text()
    (workdir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    deck = workdir / name
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        r = subprocess.run(["ngspice", "-b", name], cwd=workdir, env=env, capture_output=True,
                           text=True, timeout=600 * runs)
    except FileNotFoundError as e:
        raise SpiceError("ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"ngspice did not finish {name} within its limit") from e
    out = r.stdout + r.stderr
    (workdir / (Path(name).stem + ".out")).write_text(out)
    if r.returncode != 0:
        raise SpiceError(f"ngspice exit {r.returncode} on {deck}:\n{_tail(out)}")
    bad = [ln for ln in out.splitlines() if VOID.match(ln.strip())]
    if bad:
        raise SpiceError(f"ngspice reported on {deck}: {bad[0]}")
    return out


def subckt(text, cell):
    """(ports, device lines) of one .subckt in a netlist's text, continuation lines joined."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    start = None
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            start = i
            ports = w[2:]
            break
    if start is None:
        raise SpiceError(f"no .subckt {cell} in the netlist")
    body = []
    for ln in lines[start + 1:]:
        w = ln.split()
        if w and w[0].lower() == ".ends":
            return ports, body
        body.append(ln)
    raise SpiceError(f".subckt {cell} has no .ends")


def _number(text, what):
    """A finite number read from ngspice's output; `what` names it in the error."""
    try:
        v = float(text)
    except ValueError:
        raise SpiceError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(v):
        raise SpiceError(f"{what} is not finite: {text!r}")
    return v


def figures(out, names):
    """{name: [values]} for each expected name, in print order. A figure line that does not
    read as a finite number, or a name printed nowhere, is an error."""
    got = {n: [] for n in names}
    for ln in out.splitlines():
        m = FIGURE.match(ln.strip())
        if not m or m.group(1) not in got:
            continue
        got[m.group(1)].append(_number(m.group(2), f"figure {m.group(1)}"))
    missing = [n for n, v in got.items() if not v]
    if missing:
        raise SpiceError(f"figures never printed: {', '.join(missing)}")
    return got


# Settled states. `wrnodev` writes every node of a solved circuit as `.ic v(node) = value`;
# a later deck that starts from the same state takes those lines, renamed to its own copy,
# and its operating point then converges at once instead of by gmin stepping.
NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)
FIXTURE_NODES = ("vbn", "vbp", "vddb")


def read_nodes(path):
    """{node: volts} of a `wrnodev` file; a line that is neither a comment nor a node is an
    error, and so is a file without nodes."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SpiceError(f"cannot read the settled state {path}: {e}") from None
    got = {}
    for k, ln in enumerate(text.splitlines()):
        if not ln.strip() or ln.startswith("*"):
            continue
        m = NODE_LINE.match(ln.strip())
        if not m:
            raise SpiceError(f"{path}:{k + 1}: not a node line: {ln!r}")
        got[m.group(1).lower()] = _number(m.group(2), f"{path}:{k + 1}: {ln!r}")
    if not got:
        raise SpiceError(f"{path}: no nodes")
    return got


def copy_state(nodes, source, target, vdd="vdd"):
    """{node: volts} of one copy of a cell and of the bias fixture, renamed from the copy
    `source` (instance, node suffix) to `target`; the copy's supply becomes `vdd`."""
    (s_inst, s_suffix), (t_inst, t_suffix) = source, target
    if not s_suffix:
        raise SpiceError("a source copy needs a node suffix of its own")
    got = {}
    for n, v in nodes.items():
        if n in FIXTURE_NODES or n.startswith("xbias."):
            got[n] = v
        elif n.startswith(s_inst + "."):
            got[t_inst + n[len(s_inst):]] = v
        elif "." not in n and n.endswith(s_suffix):
            base = n[:-len(s_suffix)]
            got[vdd if base == "vdd" else base + t_suffix] = v
    if not any(n.startswith(t_inst + ".") for n in got):
        raise SpiceError(f"the settled state has no node of copy {s_inst}")
    return got


def command_environment(tool, names):
    """The values of SIGNOFF_NAME for each of `names` that signoff gives a command bench, or
    None after saying on stderr which one is missing."""
    try:
        return [os.environ[f"SIGNOFF_{n}"] for n in names]
    except KeyError as e:
        print(f"{tool}: {e.args[0]} is not set (run as a signoff command bench)",
              file=sys.stderr)
        return None


def included(header):
    """Resolved paths that a header file .include's."""
    try:
        text = Path(header).read_text()
    except OSError as e:
        raise SpiceError(f"cannot read header {header}: {e}") from None
    paths = set()
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".include":
            paths.add(Path(w[1].strip("'\"")).resolve())
    return paths


def ic_lines(state):
    """`.ic` lines of a settled state, one node a line."""
    return "".join(f".ic v({n}) = {v:.9g}\n" for n, v in sorted(state.items()))


def _tail(text, n=15):
    return "\n".join(text.splitlines()[-n:])


def corners(limits=ROOT / "signoff/ensteer.limits.toml", config=ROOT / "signoff/ensteer.toml"):
    """{name: {'process', 'vdd', 'temp', 'res', 'cap'}}: the locked corners, then the
    project's own corners that the configuration defines in full."""
    import tomllib
    found = {}
    for path in (limits, config):
        if path is None:
            continue
        with open(Path(path), "rb") as f:
            data = tomllib.load(f)
        for c in data.get("corner", []):
            if "process" not in c:
                continue
            found[c["name"]] = {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                                "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}
    return found


def corner(name, table=None):
    """One corner by name; an unknown name lists the known ones."""
    table = corners() if table is None else table
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}; known corners: {', '.join(table)}")
    return table[name]


def header(corner):
    """What signoff puts before a bench: the kit's MOS, resistor and capacitor corners, the
    temperature and vdd."""
    return (f".lib cornerMOSlv.lib mos_{corner['process']}\n"
            f".lib cornerRES.lib res_{corner.get('res', 'typ')}\n"
            f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def bench_deck(bench, corner, includes, edit=None):
    """A bench deck made runnable outside signoff: its title, the corner's header, the given
    netlists and includes, then the deck's own lines. `edit` (old, new) replaces one line."""
    lines = Path(bench).read_text().splitlines()
    body = lines[1:]
    if edit:
        old, new = edit
        if old not in body:
            raise SpiceError(f"{bench} has no line {old!r}")
        body = [new if ln == old else ln for ln in body]
    inc = [f".include {Path(p).resolve()}" for p in includes]
    return "\n".join([lines[0], header(corner).rstrip()] + inc + body) + "\n"
