# -----------------------------------------------------------------------------
# test_energy.py: edge energies against a second simulation
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ensteer import characterise as ch, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
CORNERS       = ["typ_1p20V_25C", "slow_1p08V_125C", "slow_rbcs_1p08V_125C"]
SLEW_NS       = 0.01
LOAD_PF       = 0.001
START_S       = 50e-12
SETTLE_S      = 4e-9
PERIOD_S      = 1e-9
EDGE_SHARE    = 0.15
EDGE_FLOOR_J  = 0.3e-15
STA_TOLERANCE = 0.15


def liberty_text(corner):
    path = ROOT / f"build/lib/ensteer_mcml_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib first")
    return path.read_text()


def extracted(name):
    path = ROOT / f"build/extracted/{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    return path


def leakage(lib, when, name):
    """One leakage state of a cell in W, by its `when`."""
    cell = lib[lib.index(f"cell ({name})"):]
    m = re.search(r"leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : \"" + re.escape(when) + '"', cell)
    if not m:
        pytest.fail(f"no leakage state {when} of {name} in the Liberty")
    return float(m.group(1)) * 1e-9


def power_group(lib, pin, related, name):
    """The internal_power group of `pin` from `related`."""
    cell = lib[lib.index(f"cell ({name})"):]
    body = cell[cell.index(f"pin ({pin})"):]
    for m in re.finditer(r"internal_power \(\) \{(.*?)\n      \}", body, re.S):
        if f'related_pin : "{related}";' in m.group(1):
            return m.group(1)
    pytest.fail(f"no internal_power of {pin} from {related}")


def first_entry(group, kind):
    """One power table of a group at the first slew and load, in J."""
    m = re.search(kind + r" \(\w+\) \{.*?values \( \\?\s*\"([^\"]*)\"", group, re.S)
    if not m:
        pytest.fail(f"no {kind} in the group")
    return float(m.group(1).split(",")[0]) * 1e-12


def ramp(x0, x1):
    """One input edge of the first grid slew from START_S."""
    dur = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    return f"pwl(0 {x0} {START_S} {x0} {START_S + dur} {x1})"


def edge_energy(tmp_path, corner_name, name, drive, states, ic=""):
    """Supply energy of one edge of `name`, its inputs driven by `drive` {pin: source}, beyond
    the static power of the Liberty states (before, after) either side of the edge's midpoint."""
    corner = ngspice.corner(corner_name)
    netlist = extracted(name)
    vdd = corner["vdd"]
    ports = ch.subckt_ports(netlist, name)
    nodes = [{"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in ports]
    outs = [p for p in ports if p not in drive and p not in ("VBN", "VBP", "VDD", "VSS")]
    dur = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    deck = (f"* one edge of {name}\n{ngspice.header(corner)}"
            f".include {netlist}\n.include {ROOT / 'benches/refbias.spice'}\n"
            "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            + "".join(f"v{p.lower()} {p.lower()} 0 {src}\n" for p, src in drive.items())
            + f"xdut {' '.join(nodes)} {name}\n"
            + "".join(f"c{o.lower()} {o.lower()} 0 {LOAD_PF}p\n" for o in outs)
            + ic + f"{ch.TRAN_OPTIONS}\n.control\nset wr_singlescale\n"
            f"tran 2p {START_S + dur + SETTLE_S}\nwrdata e.txt i(vvdd)\n.endc\n.end\n")
    work = tmp_path / "edge"
    ngspice.run(deck, work, "e.sp")
    w = measure.read_wrdata(work / "e.txt", ["ivdd"])
    t = w["t"]
    e_sup = measure.integrate(t, [-vdd * i for i in w["ivdd"]], t[0], t[-1])
    lib = liberty_text(corner_name)
    before, after = (leakage(lib, s, name) for s in states)
    mid = START_S + dur / 2
    return e_sup - before * (mid - t[0]) - after * (t[-1] - mid), vdd


def assert_split(corner, name, related, rises, falls, e, vdd):
    """Half the edge's energy, less C x VDD^2 for the output it charges, is the rise_power of
    the output that rises and the fall_power of the one that falls."""
    lib = liberty_text(corner)
    want = (e - LOAD_PF * 1e-12 * vdd * vdd) / 2
    for pin, kind in ((rises, "rise_power"), (falls, "fall_power")):
        got = first_entry(power_group(lib, pin, related, name), kind)
        assert abs(got - want) <= EDGE_SHARE * abs(want) + EDGE_FLOOR_J, (pin, kind, got, want)


# Each edge's energy is split evenly between the two outputs that switch on it
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rising", [True, False])
def test_buffer_edge_is_split_between_its_outputs(tmp_path, corner, rising):
    lo, hi = ch.levels(ngspice.corner(corner)["vdd"])
    x0, x1 = (lo, hi) if rising else (hi, lo)
    drive = {"A": ramp(x0, x1), "A_N": ramp(x1, x0)}
    states = ("!A&A_N", "A&!A_N") if rising else ("A&!A_N", "!A&A_N")
    e, vdd = edge_energy(tmp_path, corner, "mcml_buf_1", drive, states)
    rises, falls = ("Y", "Y_N") if rising else ("Y_N", "Y")
    assert_split(corner, "mcml_buf_1", "A", rises, falls, e, vdd)


# Either pair of the AND2 switches with the other at 1
AND2_STATES = {"A": ("!A&A_N&B&!B_N", "A&!A_N&B&!B_N"),
               "B": ("A&!A_N&!B&B_N", "A&!A_N&B&!B_N")}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pair", ["A", "B"])
@pytest.mark.parametrize("rising", [True, False])
def test_and2_edge_is_split_between_its_outputs(tmp_path, corner, pair, rising):
    lo, hi = ch.levels(ngspice.corner(corner)["vdd"])
    x0, x1 = (lo, hi) if rising else (hi, lo)
    drive = {"A": hi, "A_N": lo, "B": hi, "B_N": lo}
    drive.update({pair: ramp(x0, x1), f"{pair}_N": ramp(x1, x0)})
    low, high = AND2_STATES[pair]
    states = (low, high) if rising else (high, low)
    e, vdd = edge_energy(tmp_path, corner, "mcml_and2_1", drive, states)
    rises, falls = ("Y", "Y_N") if rising else ("Y_N", "Y")
    assert_split(corner, "mcml_and2_1", pair, rises, falls, e, vdd)


# On A's falling edge the C2M's inverter also charges a_n
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rising", [True, False])
def test_c2m_edge_is_split_between_its_outputs(tmp_path, corner, rising):
    vdd = ngspice.corner(corner)["vdd"]
    x0, x1 = (0, vdd) if rising else (vdd, 0)
    states = ("!A", "A") if rising else ("A", "!A")
    e, vdd = edge_energy(tmp_path, corner, "mcml_c2m_1", {"A": ramp(x0, x1)}, states)
    rises, falls = ("Y", "Y_N") if rising else ("Y_N", "Y")
    assert_split(corner, "mcml_c2m_1", "A", rises, falls, e, vdd)


# The latch: D switching while CLK is 1, and CLK opening on the other stored value
LATCH_OPEN = {1: "D&!D_N&CLK&!CLK_N", 0: "!D&D_N&CLK&!CLK_N"}
LATCH_HELD = {1: "!CLK&CLK_N&Q&!Q_N", 0: "!CLK&CLK_N&!Q&Q_N"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("related", ["D", "CLK"])
@pytest.mark.parametrize("q_rises", [True, False])
def test_latch_edge_is_split_between_its_outputs(tmp_path, corner, related, q_rises):
    vdd = ngspice.corner(corner)["vdd"]
    lo, hi = ch.levels(vdd)
    new = int(q_rises)
    if related == "D":
        x0, x1 = (lo, hi) if q_rises else (hi, lo)
        drive = {"D": ramp(x0, x1), "D_N": ramp(x1, x0), "CLK": hi, "CLK_N": lo}
        states, ic = (LATCH_OPEN[1 - new], LATCH_OPEN[new]), ""
    else:
        # The held value comes from .ic, as in the characteriser, since an operating point in
        # hold settles on the value that D drives.
        drive = {"D": hi if new else lo, "D_N": lo if new else hi,
                 "CLK": ramp(lo, hi), "CLK_N": ramp(hi, lo)}
        q, q_n = (vdd - 0.45, vdd) if new else (vdd, vdd - 0.45)
        states = (LATCH_HELD[1 - new], LATCH_OPEN[new])
        ic = f".ic v(q)={q:.4g} v(q_n)={q_n:.4g}\n"
    e, vdd = edge_energy(tmp_path, corner, "mcml_dlat_1", drive, states, ic)
    rises, falls = ("Q", "Q_N") if q_rises else ("Q_N", "Q")
    assert_split(corner, "mcml_dlat_1", related, rises, falls, e, vdd)


def c2m_cycle_energy(tmp_path, corner_name, load_pf):
    """Supply energy of the C2M over its third input cycle, A a square wave of PERIOD_S
    between the rails with ramps of the first grid slew."""
    corner = ngspice.corner(corner_name)
    netlist = extracted("mcml_c2m_1")
    vdd = corner["vdd"]
    dur = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    deck = (f"* A cycles of mcml_c2m_1\n{ngspice.header(corner)}"
            f".include {netlist}\n.include {ROOT / 'benches/refbias.spice'}\n"
            "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            f"va a 0 pulse(0 {vdd} {PERIOD_S / 4} {dur} {dur} {PERIOD_S / 2 - dur} {PERIOD_S})\n"
            "xdut a y y_n vbn vbp vdd 0 mcml_c2m_1\n"
            f"cy y 0 {load_pf}p\ncyn y_n 0 {load_pf}p\n"
            f"{ch.TRAN_OPTIONS}\n.control\nset wr_singlescale\n"
            f"tran 1p {3.2 * PERIOD_S}\nwrdata e.txt i(vvdd)\n.endc\n.end\n")
    work = tmp_path / "cycles"
    ngspice.run(deck, work, "e.sp")
    w = measure.read_wrdata(work / "e.txt", ["ivdd"])
    t = w["t"]
    return measure.integrate(t, [-vdd * i for i in w["ivdd"]], 2 * PERIOD_S, 3 * PERIOD_S), vdd


def sta_power(tmp_path, lib_path, load_pf):
    """(internal, switching, leakage, total) in W of one C2M in OpenSTA, A at the first grid
    slew and two transitions a PERIOD_S, each output loaded with load_pf."""
    sta = shutil.which("sta")
    if not sta:
        pytest.fail("OpenSTA (sta) is not on PATH")
    work = tmp_path / "sta"
    work.mkdir()
    (work / "top.v").write_text("module top (A, Y, Y_N);\n  input A;\n  output Y, Y_N;\n"
                                "  mcml_c2m_1 u1 (.A(A), .Y(Y), .Y_N(Y_N));\nendmodule\n")
    (work / "power.tcl").write_text(
        f"read_liberty {lib_path}\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {SLEW_NS} [get_ports A]\n"
        f"set_load {load_pf} [get_ports {{Y Y_N}}]\n"
        f"set_power_activity -input_ports A -density {2e-9 / PERIOD_S:g} -duty 0.5\n"
        "report_power -instances u1 -digits 6\n")
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=60)
    m = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        pytest.fail(f"OpenSTA gave no power of u1 (exit {r.returncode}):\n{r.stdout}{r.stderr}")
    return tuple(float(v) for v in m.groups())


# OpenSTA's report_power of one C2M, A toggling at 1 GHz with a 10 ps slew and 1 fF on each
# output, against ngspice's supply power. Its internal power is held to ngspice's less the
# two states' static power and 1/2 C x VDD^2 for each of the four output transitions a period.
# A booking that counted an edge on both outputs whole would double the internal power.
def test_opensta_power_of_the_c2m_matches_ngspice(tmp_path):
    corner = "typ_1p20V_25C"
    lib_path = ROOT / f"build/lib/ensteer_mcml_{corner}.lib"
    lib = liberty_text(corner)
    internal, _, _, total = sta_power(tmp_path, lib_path, LOAD_PF)
    e, vdd = c2m_cycle_energy(tmp_path, corner, LOAD_PF)
    static = (leakage(lib, "A", "mcml_c2m_1") + leakage(lib, "!A", "mcml_c2m_1")) / 2
    switching = 4 * 0.5 * LOAD_PF * 1e-12 * vdd * vdd / PERIOD_S
    want_total = e / PERIOD_S
    want_internal = want_total - static - switching
    assert abs(total - want_total) <= STA_TOLERANCE * want_total, (total, want_total)
    assert abs(internal - want_internal) <= STA_TOLERANCE * abs(want_internal), \
        (internal, want_internal)
