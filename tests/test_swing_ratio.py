"""The swing-ratio command bench (ensteer/swing_ratio.py): finding loads by connection,
refusing what it cannot read, and its ratio against a hand calculation."""

from pathlib import Path

import pytest

from ensteer import ngspice, swing_ratio as sr

ROOT = Path(__file__).resolve().parents[1]
STATES = ["A=1,A_N=0:Y_N", "A=0,A_N=1:Y"]
CORNERS = ngspice.corners(ROOT / "signoff/ensteer.limits.toml")
PORTS = "A A_N Y Y_N VBN VBP VDD VSS"


def cell(body, ports=PORTS, name="mcml_buf_1"):
    return f"* test cell\n.subckt {name} {ports}\n{body}\n.ends {name}\n"


# Extracted devices come in either orientation: the output may be the drain or the source.
LOADS = ("X0 Y_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
         "X1 VDD VBP Y VDD sg13_lv_pmos w=1u l=0.13u")


def measure(tmp_path, netlist_text, corner="typ_1p20V_25C", states=STATES):
    net = tmp_path / "cells.spice"
    net.write_text(netlist_text)
    hdr = tmp_path / "header.spice"
    hdr.write_text(ngspice.header(CORNERS[corner]))
    return sr.measure("mcml_buf_1", states, net, hdr, tmp_path / "run")


# Reading the netlist.
def test_loads_found_in_either_orientation():
    ports, body = sr.subckt(cell(LOADS), "mcml_buf_1")
    assert ports == PORTS.split()
    assert sr.loads(body, ["Y", "Y_N"]) == {"Y": [(1, 3)], "Y_N": [(0, 1)]}


def test_probes_replace_only_the_output_side():
    ports, body = sr.subckt(cell(LOADS), "mcml_buf_1")
    text, probes = sr.probed("mcml_buf_1", ports, body, sr.loads(body, ["Y", "Y_N"]))
    assert "X0 Y_N__probe0 VBP VDD VDD sg13_lv_pmos w=1u l=0.13u" in text
    assert "X1 VDD VBP Y__probe0 VDD sg13_lv_pmos w=1u l=0.13u" in text
    assert "vprobe_Y_N_0 Y_N__probe0 Y_N 0" in text
    assert probes == {"Y": ["vprobe_Y_0"], "Y_N": ["vprobe_Y_N_0"]}


def test_continuation_lines_are_joined():
    ports, body = sr.subckt(cell("X0 Y_N VBP\n+ VDD VDD sg13_lv_pmos w=1u l=0.13u\nX1 VDD VBP Y VDD "
                                 "sg13_lv_pmos w=1u l=0.13u"), "mcml_buf_1")
    assert sr.loads(body, ["Y", "Y_N"])["Y_N"] == [(0, 1)]


@pytest.mark.parametrize("text, says", [
    ("* nothing here\n", "no .subckt mcml_buf_1"),
    (cell(LOADS, name="other_1"), "no .subckt mcml_buf_1"),
    (cell(LOADS).replace(".ends mcml_buf_1\n", ""), "has no .ends"),
    (cell(LOADS + "\nX2 Y VBP"), "cannot read device line"),
    (cell("X0 Y_N VBP VDD VDD sg13_lv_pmos w=1u l=0.13u"), "no load device on Y"),
    (cell(LOADS + "\nX2 Y VBP Y_N VDD sg13_lv_pmos w=1u l=0.13u"), "is not a load from VDD"),
    (cell(LOADS + "\nX2 Y VBP t VDD sg13_lv_pmos w=1u l=0.13u"), "is not a load from VDD"),
])
def test_garbled_netlist_fails(tmp_path, text, says):
    with pytest.raises(sr.RatioError, match=says):
        measure(tmp_path, text)


@pytest.mark.parametrize("state, says", [
    ("A=1,A_N=0", "cannot read state"),
    ("A=2,A_N=0:Y_N", "cannot read input"),
    ("B=1:Y_N", "cannot read input"),
    ("A=1,A_N=0:Z", "names no port Z"),
])
def test_garbled_state_fails(state, says):
    with pytest.raises(sr.RatioError, match=says):
        sr.parse_state(state, PORTS.split())


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for v in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(v, raising=False)
    assert sr.main(["--cell", "mcml_buf_1", "--state", STATES[0]]) == 2
    assert "not set" in capsys.readouterr().err


def test_main_on_unreadable_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.hdr"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sr.main(["--cell", "mcml_buf_1", "--state", STATES[0]]) == 1
    assert "cannot read netlist" in capsys.readouterr().err


# Against a hand calculation: a stand-in cell whose branch currents are set by ideal sinks,
# 90 uA on the branch the function turns ON and 10 uA on the other. Computed here, the ratio is
# 90 / (90 + 10) = 0.9 in both states; a bench that took the wrong branch would print 0.1.
SINKS = LOADS + ("\nBon Y_N VSS I = v(A) > v(A_N) ? 90u : 10u"
                 "\nBoff Y VSS I = v(A) > v(A_N) ? 10u : 90u")


def test_ratio_matches_hand_calculation(tmp_path):
    assert measure(tmp_path, cell(SINKS)) == pytest.approx([0.9, 0.9], abs=1e-3)


def test_ratio_with_branches_swapped_by_the_cell(tmp_path):
    swapped = SINKS.replace("? 90u : 10u", "? TMP").replace("? 10u : 90u", "? 90u : 10u")
    swapped = swapped.replace("? TMP", "? 10u : 90u")
    assert measure(tmp_path, cell(swapped)) == pytest.approx([0.1, 0.1], abs=1e-3)


# The buffer itself, and the buffer with its pair's gates exchanged (A drives the Y side):
# the function's ON branch then carries almost nothing.
def buffer_netlist():
    ext = ROOT / "build/extracted/mcml_buf_1.spice"
    return (ext if ext.is_file() else ROOT / "cells/mcml_buf_1/mcml_buf_1.spice").read_text()


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_buffer_ratio_near_one(tmp_path, corner):
    assert all(0.9 < r < 1.0 for r in measure(tmp_path, buffer_netlist(), corner))


def test_buffer_with_swapped_branches_reads_near_zero(tmp_path):
    text = buffer_netlist()
    ports, body = sr.subckt(text, "mcml_buf_1")
    flip = {"A": "A_N", "A_N": "A"}
    body = [" ".join([w[0], w[1], flip.get(w[2], w[2])] + w[3:]) if (w := ln.split()) and
            w[0][0] in "Xx" else ln for ln in body]
    swapped = cell("\n".join(body), " ".join(ports))
    assert all(r < 0.1 for r in measure(tmp_path, swapped))
