# -----------------------------------------------------------------------------
# test_netcheck.py: the routed block's own net check
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from ensteer import netcheck

ROOT = Path(__file__).resolve().parents[1]
BUF = "mcml_buf_1"


def net(pins=(), ports=()):
    return {"pins": list(pins), "ports": list(ports)}


def clean():
    return {
        "VBN": net([("u0", BUF, "VBN", "SIGNAL"), ("u1", BUF, "VBN", "SIGNAL")], ["VBN"]),
        "VBP": net([("u0", BUF, "VBP", "SIGNAL"), ("u1", BUF, "VBP", "SIGNAL")], ["VBP"]),
        "p0": net([("u0", BUF, "Y", "SIGNAL"), ("u1", BUF, "A", "SIGNAL")]),
        "in_p": net([("u0", BUF, "A", "SIGNAL")], ["in_p"]),
        "VDD": net([("u0", BUF, "VDD", "POWER"), ("k0", "sg13g2_inv_1", "VDD", "POWER")]),
        "q": net([("k0", "sg13g2_inv_1", "Y", "SIGNAL")], ["q"]),
    }


def test_clean_block_passes():
    assert netcheck.check(clean()) == ([], 2, 2)


def test_kit_buffer_on_vbn_fails():
    nets = clean()
    nets["VBN"]["pins"].append(("fb0", "sg13g2_buf_1", "A", "SIGNAL"))
    bad, _, _ = netcheck.check(nets)
    assert bad == ["VBN: bias net VBN reaches sg13g2_buf_1 fb0/A"]


def test_bias_net_on_the_wrong_port_fails():
    nets = clean()
    nets["VBP"]["ports"] = ["VBN"]
    assert netcheck.check(nets)[0] == ["VBP: bias net VBP reaches block port VBN"]


@pytest.mark.parametrize("first, second", [("VBN", "VBP"), ("VBP", "VBN")])
def test_vbn_and_vbp_joined_fails_in_either_order(first, second):
    nets = {"x": net([("u0", BUF, first, "SIGNAL"), ("u1", BUF, second, "SIGNAL")], [first])}
    bad, _, _ = netcheck.check(nets)
    assert "x: joins the bias pins VBN and VBP" in bad


def test_kit_cell_on_an_mcml_net_fails():
    nets = clean()
    nets["p0"]["pins"].append(("fs0", "sg13g2_buf_1", "A", "SIGNAL"))
    assert netcheck.check(nets)[0] == ["p0: MCML-level net reaches sg13g2_buf_1 fs0/A"]


def test_supply_pins_of_mcml_cells_are_not_mcml_nets():
    nets = clean()
    assert netcheck.check({"VDD": nets["VDD"]}) == ([], 0, 0)


def test_database_without_bias_net_fails(monkeypatch, capsys):
    # A database with no MCML cell in it is no pass, though no rule is broken.
    monkeypatch.setattr(netcheck, "load", lambda path: {"q": clean()["q"]})
    assert netcheck.main(["block.odb"]) == 1
    assert "no bias net" in capsys.readouterr().out


def test_missing_database_fails():
    r = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "ensteer/netcheck.py"),
                        "/nonexistent/block.odb"], capture_output=True, text=True, timeout=120)
    assert r.returncode == 2
    assert "no database at" in r.stdout + r.stderr


def test_garbled_database_fails(tmp_path):
    bad = tmp_path / "block.odb"
    bad.write_text("not a database\n")
    r = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "ensteer/netcheck.py"),
                        str(bad)], capture_output=True, text=True, timeout=120)
    assert r.returncode != 0


# converters: a CMOS pin's net may reach kit cells, never an MCML pin
def converter_nets(extra):
    return {"cin": {"pins": [("cb", "sg13g2_buf_1", "X", "SIGNAL"),
                             ("uc", "mcml_c2m_1", "A", "SIGNAL")] + extra, "ports": []}}


def test_c2m_cmos_input_may_be_buffered():
    assert netcheck.check(converter_nets([])) == ([], 0, 0)


def test_c2m_cmos_input_on_an_mcml_pin_fails():
    bad, _, _ = netcheck.check(converter_nets([("ub", "mcml_buf_1", "A", "SIGNAL")]))
    assert bad == ["cin: CMOS net of mcml_c2m_1 uc/A reaches mcml_buf_1 ub/A"]


def test_c2m_mcml_output_may_not_be_buffered():
    nets = {"p": {"pins": [("uc", "mcml_c2m_1", "Y", "SIGNAL"),
                           ("cb", "sg13g2_buf_1", "A", "SIGNAL")], "ports": []}}
    assert netcheck.check(nets)[0] == ["p: MCML-level net reaches sg13g2_buf_1 cb/A"]


def test_m2c_cmos_output_reaches_a_kit_latch():
    nets = {"y": {"pins": [("um", "mcml_m2c_1", "Y", "SIGNAL"),
                           ("cl", "sg13g2_dlhq_1", "D", "SIGNAL")], "ports": []}}
    assert netcheck.check(nets) == ([], 0, 0)
