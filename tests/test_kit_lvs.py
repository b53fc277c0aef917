# -----------------------------------------------------------------------------
# test_kit_lvs.py: the kit's LVS deck on our cells and CDL
# -----------------------------------------------------------------------------
# A user runs the kit's KLayout LVS on a block that holds the cells, with the CDL view as the
# schematic (Ensteer architecture, section 4; design review of the plan, R2-4).

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["mcml_buf_1", "mcml_and2_1", "mcml_dlat_1", "mcml_c2m_1", "mcml_m2c_1"]


def run_lvs(tmp_path, cell, cdl):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set: the kit's run_lvs.py needs the Python that has klayout")
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    gds = ROOT / f"build/gds/{cell}.gds"
    for f in (deck, gds, cdl):
        if not Path(f).is_file():
            pytest.fail(f"{f} is missing (make gds cdl)")
    r = subprocess.run([python, str(deck), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={cell}", f"--run_dir={tmp_path / cell}"],
                       capture_output=True, text=True, timeout=600)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_the_cdl(tmp_path, cell):
    code, out = run_lvs(tmp_path, cell, ROOT / "build/cdl/ensteer_mcml.cdl")
    assert "netlists match" in out, out[-2000:]


# A CDL with one load resistor drawn a leg longer than the layout: the deck must refuse it.
def test_kit_lvs_refuses_a_wrong_resistor(tmp_path):
    text = (ROOT / "build/cdl/ensteer_mcml.cdl").read_text()
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("RL ") and " rppd " in ln)
    lines[k] = lines[k].replace(" b=5", " b=7")
    bad = tmp_path / "bad.cdl"
    bad.write_text("\n".join(lines) + "\n")
    code, out = run_lvs(tmp_path, "mcml_buf_1", bad)
    assert "netlists match" not in out
    assert "FAIL" in out
