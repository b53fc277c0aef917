# -----------------------------------------------------------------------------
# test_energy.py: edge energies against a second simulation
# -----------------------------------------------------------------------------
# Stands in for signoff's AND2 and C2M energy items on the pending list, with a longer settle.

import re
from pathlib import Path

import pytest

from ensteer import characterise as ch, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
SLEW_NS = 0.01
LOAD_PF = 0.001
SETTLE_S = 4e-9


def liberty_text(corner):
    path = ROOT / f"build/lib/ensteer_mcml_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make lib first")
    return path.read_text()


def leakage(lib, when, name="mcml_and2_1"):
    """One leakage state of a cell in W, by its `when`."""
    cell = lib[lib.index(f"cell ({name})"):]
    m = re.search(r"leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : \"" + re.escape(when) + '"', cell)
    if not m:
        pytest.fail(f"no leakage state {when} of {name} in the Liberty")
    return float(m.group(1)) * 1e-9


def energy_entry(lib, pin, related, name="mcml_and2_1"):
    """rise_power of `pin` from `related` at the first slew and load, in J."""
    cell = lib[lib.index(f"cell ({name})"):]
    body = cell[cell.index(f"pin ({pin})"):]
    for m in re.finditer(r"internal_power \(\) \{(.*?)\n      \}", body, re.S):
        if f'related_pin : "{related}";' in m.group(1):
            rise = re.search(r"rise_power \(\w+\) \{.*?values \( \\?\s*\"([^\"]*)\"", m.group(1), re.S)
            return float(rise.group(1).split(",")[0]) * 1e-12
    pytest.fail(f"no internal_power of {pin} from {related}")


def edge_energy(tmp_path, corner_name, pair, rising):
    """Supply energy of one edge of `pair` (A or B), the other pair at 1, beyond the static
    power of the states before and after the edge's midpoint."""
    corner = ngspice.corner(corner_name)
    netlist = ROOT / "build/extracted/mcml_and2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract first")
    lo, hi = ch.levels(corner["vdd"])
    dur = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    t0 = 50e-12
    x0, x1 = (lo, hi) if rising else (hi, lo)
    edge = f"pwl(0 {x0} {t0} {x0} {t0 + dur} {x1})"
    edge_n = f"pwl(0 {x1} {t0} {x1} {t0 + dur} {x0})"
    drive = {"A": (hi, lo), "B": (hi, lo)}
    drive[pair] = (edge, edge_n)
    deck = (f"* {pair} edge of mcml_and2_1\n{ngspice.header(corner)}"
            f".include {netlist}\n.include {ROOT / 'benches/refbias.spice'}\n"
            "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            f"va a 0 {drive['A'][0]}\nvan a_n 0 {drive['A'][1]}\n"
            f"vb b 0 {drive['B'][0]}\nvbsn b_n 0 {drive['B'][1]}\n"
            "xdut a a_n b b_n y y_n vbn vbp vdd 0 mcml_and2_1\n"
            f"cy y 0 {LOAD_PF}p\ncyn y_n 0 {LOAD_PF}p\n"
            f"{ch.TRAN_OPTIONS}\n.control\nset wr_singlescale\n"
            f"tran 2p {t0 + dur + SETTLE_S}\nwrdata e.txt i(vvdd)\n.endc\n.end\n")
    work = tmp_path / ("rise" if rising else "fall")
    ngspice.run(deck, work, "e.sp")
    w = measure.read_wrdata(work / "e.txt", ["ivdd"])
    t = w["t"]
    e_sup = measure.integrate(t, [-corner["vdd"] * i for i in w["ivdd"]], t[0], t[-1])
    lib = liberty_text(corner_name)
    state = {True: "A&!A_N&B&!B_N", False: "!A&A_N&B&!B_N" if pair == "A" else "A&!A_N&!B&B_N"}
    before, after = leakage(lib, state[not rising]), leakage(lib, state[rising])
    mid = t0 + dur / 2
    return e_sup - before * (mid - t[0]) - after * (t[-1] - mid), corner["vdd"]


# A rising edge of either pair (the other at 1) charges Y, a falling one Y_N: each edge's
# energy, less that output's C x VDD^2, is the Liberty's rise_power of that output. The cases
# are the corners and pairs of the five open signoff items.
@pytest.mark.parametrize("corner, pair", [("typ_1p20V_25C", "B"), ("slow_1p08V_125C", "B"),
                                          ("slow_rbcs_1p08V_125C", "A")])
@pytest.mark.parametrize("rising, pin", [(True, "Y"), (False, "Y_N")])
def test_and2_edge_energy_is_the_liberty_entry(tmp_path, corner, pair, rising, pin):
    e, vdd = edge_energy(tmp_path, corner, pair, rising)
    want = e - LOAD_PF * 1e-12 * vdd * vdd
    got = energy_entry(liberty_text(corner), pin, pair)
    assert abs(got - want) <= 0.15 * abs(want) + 0.3e-15, (got, want)


def c2m_edge_energy(tmp_path, corner_name, rising):
    """Supply energy of one edge of the C2M's CMOS input, beyond the static power of the
    states before and after the edge's midpoint."""
    corner = ngspice.corner(corner_name)
    netlist = ROOT / "build/extracted/mcml_c2m_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract first")
    vdd = corner["vdd"]
    dur = SLEW_NS * 1e-9 / ch.RAMP_SHARE
    t0 = 50e-12
    x0, x1 = (0, vdd) if rising else (vdd, 0)
    deck = (f"* A edge of mcml_c2m_1\n{ngspice.header(corner)}"
            f".include {netlist}\n.include {ROOT / 'benches/refbias.spice'}\n"
            "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            f"va a 0 pwl(0 {x0} {t0} {x0} {t0 + dur} {x1})\n"
            "xdut a y y_n vbn vbp vdd 0 mcml_c2m_1\n"
            f"cy y 0 {LOAD_PF}p\ncyn y_n 0 {LOAD_PF}p\n"
            f"{ch.TRAN_OPTIONS}\n.control\nset wr_singlescale\n"
            f"tran 2p {t0 + dur + SETTLE_S}\nwrdata e.txt i(vvdd)\n.endc\n.end\n")
    work = tmp_path / ("rise" if rising else "fall")
    ngspice.run(deck, work, "e.sp")
    w = measure.read_wrdata(work / "e.txt", ["ivdd"])
    t = w["t"]
    e_sup = measure.integrate(t, [-vdd * i for i in w["ivdd"]], t[0], t[-1])
    lib = liberty_text(corner_name)
    before = leakage(lib, "!A" if rising else "A", "mcml_c2m_1")
    after = leakage(lib, "A" if rising else "!A", "mcml_c2m_1")
    mid = t0 + dur / 2
    return e_sup - before * (mid - t[0]) - after * (t[-1] - mid), vdd


# The C2M's A rising charges Y, falling charges Y_N, and on that edge its inverter charges
# a_n: each edge's energy, less that output's C x VDD^2, is that output's rise_power.
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "slow_rbcs_1p08V_125C"])
@pytest.mark.parametrize("rising, pin", [(True, "Y"), (False, "Y_N")])
def test_c2m_edge_energy_is_the_liberty_entry(tmp_path, corner, rising, pin):
    e, vdd = c2m_edge_energy(tmp_path, corner, rising)
    want = e - LOAD_PF * 1e-12 * vdd * vdd
    got = energy_entry(liberty_text(corner), pin, "A", "mcml_c2m_1")
    assert abs(got - want) <= 0.15 * abs(want) + 0.3e-15, (got, want)
