# -----------------------------------------------------------------------------
# test_generator.py: the layout generator on good and bad size tables
# -----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HEADER = "cell,device,model,ng,l_um,wf_um\n"
GOOD = (HEADER + "mcml_buf_1,tail,sg13_lv_nmos,2,0.50,0.96\n"
        "mcml_buf_1,pair,sg13_lv_nmos,2,0.13,0.96\n"
        "mcml_buf_1,load,sg13_lv_pmos,4,0.13,0.58\n"
        "mcml_buf_1,rload,rppd,6,1.27,0.50\n")


def generate(tmp_path, table, cell="mcml_buf_1", pcells=True):
    """One generator run. Without `pcells` the kit's PCell library is not loaded, which saves
    its 4 s start-up where the table must be refused before any device is placed."""
    sizes = tmp_path / "sizes.csv"
    sizes.write_text(table)
    out = tmp_path / f"{cell}.gds"
    kit = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout" if pcells else str(tmp_path)
    # Its own temporary folder, as layout/gen.sh gives the build: the kit's PCell library
    # writes preprocessed code there under fixed names.
    env = dict(os.environ, KLAYOUT_PATH=kit, TMPDIR=str(tmp_path))
    r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/gen.rb"), "-rd", f"cell={cell}",
                        "-rd", f"out={out}", "-rd", f"sizes={sizes}"],
                       capture_output=True, text=True, env=env, timeout=120)
    return r, out


def test_good_table_draws(tmp_path):
    r, out = generate(tmp_path, GOOD)
    assert r.returncode == 0, r.stderr
    assert out.is_file()
    # Half width: the core's VBP pads (PMOS strip 2.19 + 0.30 + 0.15 = 2.64, wider than the
    # 2-finger NMOS strip's 2.05), gap 0.20, rppd 3.90 with 0.20 each side, edge 0.61: 7.75,
    # rounded up to 33 half sites of 0.24; at that axis the pads keep apart.
    assert "15.84 x 3.78 um" in r.stdout


@pytest.mark.parametrize("table, says", [
    ("cell,device,model,ng,l_um\n", "header is"),
    (HEADER + "mcml_buf_1,tail,sg13_lv_nmos,2,0.50\n", "5 fields, expected 6"),
    (HEADER + "mcml_buf_1,tail,sg13_lv_nmos,two,0.50,0.96\n", "invalid value for Integer"),
    (HEADER + "mcml_buf_1,tail,sg13_lv_nmos,2,0.50,0\n", "sizes must be positive"),
    (GOOD + "mcml_buf_1,tail,sg13_lv_nmos,2,0.50,0.96\n", "tail given twice"),
    (GOOD.replace("mcml_buf_1,pair,sg13_lv_nmos,2,0.13,0.96\n", ""), "no pair"),
    (HEADER, "no sizes for mcml_buf_1"),
    (GOOD.replace("sg13_lv_pmos", "nokit_pmos"), "model nokit_pmos is not one of the kit's devices"),
])
def test_bad_table_draws_nothing(tmp_path, table, says):
    r, out = generate(tmp_path, table, pcells=False)
    assert r.returncode != 0
    assert says in r.stderr + r.stdout
    assert not out.exists()


# The row limits: a finger just past the row's height is refused, one at it is drawn.
@pytest.mark.parametrize("wf, ok", [("0.96", True), ("0.965", False)])
def test_nmos_finger_at_and_past_row(tmp_path, wf, ok):
    table = GOOD.replace("0.50,0.96", f"0.50,{wf}").replace("0.13,0.96", f"0.13,{wf}")
    r, out = generate(tmp_path, table, pcells=ok)
    assert (r.returncode == 0) == ok, r.stderr
    assert out.exists() == ok
    if not ok:
        assert "taller than the row" in r.stderr


@pytest.mark.parametrize("wf, ok", [("0.58", True), ("0.585", False)])
def test_pmos_finger_at_and_past_row(tmp_path, wf, ok):
    r, out = generate(tmp_path, GOOD.replace("0.13,0.58", f"0.13,{wf}"), pcells=ok)
    assert (r.returncode == 0) == ok, r.stderr
    if not ok:
        assert "taller than the row" in r.stderr


def test_unknown_cell_draws_nothing(tmp_path):
    r, out = generate(tmp_path, GOOD.replace("mcml_buf_1", "nokit_cell_1"), cell="nokit_cell_1",
                      pcells=False)
    assert r.returncode != 0
    assert "no generator for nokit_cell_1" in r.stderr
    assert not out.exists()


def test_table_without_resistor_draws_nothing(tmp_path):
    r, out = generate(tmp_path, GOOD.replace("mcml_buf_1,rload,rppd,6,1.27,0.50\n", ""),
                      pcells=False)
    assert r.returncode != 0
    assert "no rload" in r.stderr
    assert not out.exists()


# Both heads of a folded rppd lie at one end only with an even count of legs.
@pytest.mark.parametrize("legs, ok", [("6", True), ("5", False)])
def test_resistor_legs_even_or_refused(tmp_path, legs, ok):
    r, out = generate(tmp_path, GOOD.replace("rppd,6,", f"rppd,{legs},"))
    assert (r.returncode == 0) == ok, r.stderr
    assert out.exists() == ok
    if not ok:
        assert "even number of legs" in r.stderr


AND2 = (HEADER + "mcml_and2_1,tail,sg13_lv_nmos,2,0.50,0.96\n"
        "mcml_and2_1,lower,sg13_lv_nmos,8,0.13,0.96\n"
        "mcml_and2_1,pair,sg13_lv_nmos,8,0.13,0.96\n"
        "mcml_and2_1,load,sg13_lv_pmos,4,0.13,0.58\n"
        "mcml_and2_1,rload,rppd,6,1.20,0.50\n")


def test_and2_table_draws(tmp_path):
    r, out = generate(tmp_path, AND2, cell="mcml_and2_1")
    assert r.returncode == 0, r.stderr
    # Half width: C strip 5.11 (two 8-finger lower devices and the tail halves), gap 0.60,
    # side strip 8.46, I1 contact 0.30 out, the farthest pad 0.48 + 0.145, then the resistor
    # column 5.11: 20.205, rounded up to 85 half sites of 0.24.
    assert "40.80 x 3.78 um" in r.stdout


@pytest.mark.parametrize("drop, says", [("lower", "no lower"), ("pair", "no pair")])
def test_and2_table_without_a_device_draws_nothing(tmp_path, drop, says):
    table = "".join(ln + "\n" for ln in AND2.splitlines() if f",{drop}," not in ln)
    r, out = generate(tmp_path, table, cell="mcml_and2_1", pcells=False)
    assert r.returncode != 0
    assert says in r.stderr
    assert not out.exists()


def test_and2_odd_lower_pair_draws_nothing(tmp_path):
    r, out = generate(tmp_path, AND2.replace("lower,sg13_lv_nmos,8,", "lower,sg13_lv_nmos,7,"),
                      cell="mcml_and2_1", pcells=False)
    assert r.returncode != 0
    assert "lower ng must be even" in r.stderr


# Neighbours sharing a diffusion each draw its contacts: the generator keeps one of each.
def test_no_shape_drawn_twice(tmp_path):
    import klayout.db as db
    r, out = generate(tmp_path, GOOD)
    assert r.returncode == 0, r.stderr
    ly = db.Layout()
    ly.read(str(out))
    for li in ly.layer_indexes():
        boxes = [str(s.box) for s in ly.top_cell().shapes(li).each() if s.is_box()]
        assert len(boxes) == len(set(boxes)), ly.get_info(li)


# The D-latch: the universal gate with the latch's pins and its hold pair cross-coupled
DLAT = AND2.replace("mcml_and2_1", "mcml_dlat_1")


def test_dlat_table_draws_with_the_latch_pins(tmp_path):
    import klayout.db as db
    r, out = generate(tmp_path, DLAT, cell="mcml_dlat_1")
    assert r.returncode == 0, r.stderr
    assert "40.80 x 3.78 um" in r.stdout
    ly = db.Layout()
    ly.read(str(out))
    labels = {s.text.string for li in ly.layer_indexes()
              for s in ly.top_cell().shapes(li).each() if s.is_text()}
    assert {"D", "D_N", "CLK", "CLK_N", "Q", "Q_N"} <= labels
    assert not labels & {"A", "A_N", "B", "B_N", "Y", "Y_N"}


def test_dlat_table_without_lower_pair_draws_nothing(tmp_path):
    table = "".join(ln + "\n" for ln in DLAT.splitlines() if ",lower," not in ln)
    r, out = generate(tmp_path, table, cell="mcml_dlat_1", pcells=False)
    assert r.returncode != 0
    assert "no lower" in r.stderr


# The CMOS-to-MCML converter: the buffer with an inverter making a_n from A inside the cell
C2M = (HEADER + "mcml_c2m_1,tail,sg13_lv_nmos,2,0.52,0.96\n"
       "mcml_c2m_1,pair,sg13_lv_nmos,8,0.13,0.96\n"
       "mcml_c2m_1,load,sg13_lv_pmos,4,0.13,0.58\n"
       "mcml_c2m_1,rload,rppd,6,1.20,0.50\n"
       "mcml_c2m_1,inv_n,sg13_lv_nmos,2,0.13,0.74\n"
       "mcml_c2m_1,inv_p,sg13_lv_pmos,4,0.13,0.58\n")


def test_c2m_table_draws_with_a_n_inside(tmp_path):
    import klayout.db as db
    r, out = generate(tmp_path, C2M, cell="mcml_c2m_1")
    assert r.returncode == 0, r.stderr
    # Axis: NMOS strip half 5.13, gap 0.21, inverter NMOS 1.32 and the resistor column 5.11:
    # 11.77, up to 50 half sites of 0.24, where the pads keep apart. Then the strip's other
    # half and its column, 10.24: 22.24, rounded up to 47 sites.
    assert "22.56 x 3.78 um" in r.stdout
    ly = db.Layout()
    ly.read(str(out))
    labels = {s.text.string for li in ly.layer_indexes()
              for s in ly.top_cell().shapes(li).each() if s.is_text()}
    assert labels == {"A", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"}


@pytest.mark.parametrize("table, says", [
    ("".join(ln + "\n" for ln in C2M.splitlines() if ",inv_n," not in ln), "no inv_n"),
    ("".join(ln + "\n" for ln in C2M.splitlines() if ",inv_p," not in ln), "no inv_p"),
    (C2M.replace("inv_n,sg13_lv_nmos,2,", "inv_n,sg13_lv_nmos,3,"), "inv_n ng must be even"),
    (C2M.replace("inv_p,sg13_lv_pmos", "inv_p,sg13_lv_nmos"), "inv_p must be the kit's sg13_lv_pmos"),
])
def test_c2m_bad_inverter_draws_nothing(tmp_path, table, says):
    r, out = generate(tmp_path, table, cell="mcml_c2m_1", pcells=False)
    assert r.returncode != 0
    assert says in r.stderr
    assert not out.exists()



# The MCML-to-CMOS converter: the pair on the axis, the inverter's column to its left
M2C = (HEADER + "mcml_m2c_1,tail,sg13_lv_nmos,2,0.52,0.96\n"
       "mcml_m2c_1,pair,sg13_lv_nmos,2,0.13,0.96\n"
       "mcml_m2c_1,mirror,sg13_lv_pmos,2,0.13,0.58\n"
       "mcml_m2c_1,inv_n,sg13_lv_nmos,2,0.13,0.37\n"
       "mcml_m2c_1,inv_p,sg13_lv_pmos,2,0.13,0.58\n")


def test_m2c_table_draws_with_symmetric_inputs(tmp_path):
    import klayout.db as db
    r, out = generate(tmp_path, M2C, cell="mcml_m2c_1")
    assert r.returncode == 0, r.stderr
    # Half width: NMOS strip 2.07 (tail halves and two 2-finger pair devices), gap 0.30,
    # inverter 1.32, keep-out 0.55: 4.24, rounded up to 18 half sites of 0.24.
    assert "8.64 x 3.78 um" in r.stdout
    ly = db.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    pins = {}
    for s in top.shapes(ly.find_layer(10, 25)).each():
        if s.is_text():
            pins[s.text.string] = s.text.x
    assert set(pins) == {"A", "A_N", "Y", "VBN", "VBP"}
    assert pins["A"] + pins["A_N"] == 8640
    assert pins["Y"] < pins["A"]


@pytest.mark.parametrize("edit, says", [
    (("mirror,sg13_lv_pmos,2,", "mirror,sg13_lv_pmos,4,"), "mirror ng must equal pair ng"),
    (("inv_p,sg13_lv_pmos,2,", "inv_p,sg13_lv_pmos,4,"), "inv_n and inv_p share their gates"),
    (("inv_n,sg13_lv_nmos,2,0.13,0.37\nmcml_m2c_1,inv_p,sg13_lv_pmos,2,",
      "inv_n,sg13_lv_nmos,4,0.13,0.37\nmcml_m2c_1,inv_p,sg13_lv_pmos,4,"), "inverter ng must be 2"),
    (("inv_p,sg13_lv_pmos,2,0.13,0.58", "inv_p,sg13_lv_pmos,2,0.13,0.50"), "one finger width"),
    (("mcml_m2c_1,mirror,sg13_lv_pmos,2,0.13,0.58\n", ""), "no mirror"),
])
def test_m2c_bad_table_draws_nothing(tmp_path, edit, says):
    r, out = generate(tmp_path, M2C.replace(*edit), cell="mcml_m2c_1", pcells=False)
    assert r.returncode != 0
    assert says in r.stderr
    assert not out.exists()
