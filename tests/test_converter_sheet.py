# -----------------------------------------------------------------------------
# test_converter_sheet.py: the converters' sheet, its rows and cross-checks
# -----------------------------------------------------------------------------

import pytest

from ensteer.sheets import SheetError, gather, runs

PS = 1e-12


def row(e_bit, static=(50e-6, 50e-6), delay=(100 * PS, 80 * PS), lib=(100 * PS, 80 * PS)):
    return {"delay": dict(zip(("rise", "fall"), delay)), "lib_delay": dict(zip(("rise", "fall"), lib)),
            "e_bit": e_bit, "static": dict(enumerate(static)), "rate": 3e9, "lib_slew": 0.08}


def verdicts(checks):
    return {fig: ok for fig, _, _, _, ok in checks}


def test_rows_of_each_converter_take_their_own_prefix():
    spec = {("c2m_swing", "tt"): [0.4], ("m2c_duty", "tt"): [50.0], ("swing", "tt"): [0.4]}
    assert runs.converter_rows("mcml_c2m_1", spec) == {"swing": "c2m_swing"}
    assert runs.converter_rows("mcml_m2c_1", spec) == {"duty": "m2c_duty"}


@pytest.mark.parametrize("share,ok", [(gather.CONVERTER_ENERGY_SHARE * 0.99, True), (gather.CONVERTER_ENERGY_SHARE * 1.01, False)])
def test_energy_just_either_side_of_its_tolerance(share, ok):
    hand = 1.2 * 50e-6 / 2e9
    got = verdicts(gather.converter_checks(row(hand * (1 + share)), {}, 1.2))
    assert got["energy per bit"] is ok


def test_swapped_delay_edges_fail():
    got = verdicts(gather.converter_checks(row(30e-15, delay=(80 * PS, 100 * PS)), {}, 1.2))
    assert got["delay, output rise"] is False and got["delay, output fall"] is False


def test_energy_takes_the_mean_of_both_states():
    # 40 and 60 uA: the mean, 50 uA, gives 30 fJ at 2 Gb/s; either state alone misses 15 %
    got = verdicts(gather.converter_checks(row(30e-15, static=(40e-6, 60e-6)), {}, 1.2))
    assert got["energy per bit"] is True


@pytest.mark.parametrize("mine,theirs,ok", [(2.0e9 * (1 + gather.RATE_SHARE * 0.99), 2.0e9, True),
                                             (2.0e9 * (1 + gather.RATE_SHARE * 1.01), 2.0e9, False),
                                             (2.0e9, 2.0e9 / (1 - gather.RATE_SHARE) * 1.01, False)])
def test_rate_second_simulation_just_either_side(mine, theirs, ok):
    got = verdicts(gather.converter_checks(row(30e-15), {}, 1.2, (mine, theirs)))
    assert got["highest rate, this rate bench on mcml_buf_1"] is ok


def test_rate_check_only_where_the_pair_is_given():
    assert not any("rate" in k for k in verdicts(gather.converter_checks(row(30e-15), {}, 1.2)))


def test_sheet_without_its_rows_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build/signoff/ensteer/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value\nswing,typ_1p20V_25C,0.44\n")
    (tmp_path / "build/signoff/ensteer/report.json").write_text(
        '{"version": "1.6c", "verdict": "OPEN", "checks": {"spec": {"status": "pass"}}}')
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(SheetError, match="no row m2c_"):
        gather.converter_collect("mcml_m2c_1", gather.signoff_inputs(tmp_path / "work"), {})


def test_garbled_report_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build/signoff/ensteer"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text('{"version": ')
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(SheetError, match="not JSON"):
        gather.signoff_inputs(tmp_path / "work")
