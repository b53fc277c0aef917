# -----------------------------------------------------------------------------
# test_fixture_state.py: the fixture's settled state for bench decks
# -----------------------------------------------------------------------------
import re

import pytest

from ensteer import bench, ngspice

ROOT = bench.ROOT
TT = ngspice.corner("typ_1p20V_25C")


def test_fixture_state_names_its_outputs_as_asked():
    plain = bench.fixture_ic(TT)
    named = bench.fixture_ic(TT, "vbn_f", "vbp_f")
    assert re.search(r"^\.ic v\(vbn\) = 0\.\d+$", plain, re.M)
    assert re.search(r"^\.ic v\(xbias\.rep\) = ", plain, re.M)
    assert ".ic v(vbn_f) = " in named and ".ic v(vbp_f) = " in named
    assert "v(vbn)" not in named and "v(vdd)" not in plain and "v(vddb)" not in plain


def test_fixture_state_is_the_operating_point(tmp_path):
    # a second operating point of the fixture, without any .ic, prints its outputs
    deck = ("* fixture op\n" + ngspice.header(TT)
            + f".include {ROOT / 'benches/refbias.spice'}\n"
            + "vvdd vdd 0 {vdd}\nevddb vddb 0 vdd 0 1\nxbias vddb 0 vbn vbp mcml_refbias\n"
            + ".control\nop\nlet a = v(vbn)\necho \"vbn = $&a\"\nlet b = v(vbp)\n"
            + "echo \"vbp = $&b\"\n.endc\n.end\n")
    got = ngspice.figures(ngspice.run(deck, tmp_path, "op.sp"), ["vbn", "vbp"])
    lines = dict(re.findall(r"^\.ic v\((\w+)\) = (\S+)$", bench.fixture_ic(TT), re.M))
    for node in ("vbn", "vbp"):
        assert float(lines[node]) == pytest.approx(got[node][0], abs=1e-5), node


def test_a_failing_fixture_run_fails(monkeypatch):
    def broken(*args, **kwargs):
        raise ngspice.SpiceError("ngspice reported on fixture.sp: Error: no such model")

    corner = dict(TT, temp=-273)
    monkeypatch.setattr(bench.ngspice, "run", broken)
    with pytest.raises(bench.BenchError, match="the fixture's settled state: .*no such model"):
        bench.fixture_ic(corner)
