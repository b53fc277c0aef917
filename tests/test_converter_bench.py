# -----------------------------------------------------------------------------
# test_converter_bench.py: the converters' benches on made-up waveforms
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from waves import wave

from ensteer import converter_bench as cb
from ensteer.bench import BenchError

CORNER = {"process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ"}
NS = 1e-9
PS = 1e-12


def element(tmp_path, name, ports):
    (tmp_path / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    return cb.Element(name, CORNER, tmp_path)


def writer(name, columns):
    """A stand-in for ngspice.run that writes name.txt from columns(t)."""
    def run(deck, work, deck_name):
        Path(work).mkdir(parents=True, exist_ok=True)
        t = [k * 5 * PS for k in range(int(cb.STOP_NS * NS / (5 * PS)) + 1)]
        cols = columns(t)
        Path(work, f"{name}.txt").write_text("\n".join(
            " ".join(f"{x:.6e}" for x in [tt] + [c[k] for c in cols]) for k, tt in enumerate(t)))
    return run


# 1. pins and decks
def test_unknown_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench entry"):
        cb.Element("nokit_buf_1", CORNER, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        cb.Element("sg13g2_buf_1", CORNER, tmp_path)


def test_netlist_without_the_held_pin_fails(tmp_path):
    with pytest.raises(BenchError, match="no pin GATE"):
        element(tmp_path, "sg13g2_dlhq_1", ["Q", "D", "VDD", "VSS"])


def test_m2c_deck_drives_the_pair_at_the_weakest_levels_and_holds_nothing(tmp_path):
    e = element(tmp_path, "mcml_m2c_1", ["A", "A_N", "Y", "VBN", "VBP", "VDD", "VSS"])
    deck = e.deck("t", [(0.0, 1), (1e-9, 1)], 0.008, "op\n")
    assert f"vin in 0 pwl(0 {e.hi:.6g}" in deck and f"vin_n in_n 0 pwl(0 {e.lo:.6g}" in deck
    assert "xdut in in_n y vbn vbp vdd 0 mcml_m2c_1" in deck and "mcml_refbias" in deck


def test_c2m_and_kit_latch_are_driven_at_the_rails(tmp_path):
    e = element(tmp_path, "mcml_c2m_1", ["A", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"])
    assert (e.lo, e.hi) == (0.0, 1.2) and "in_n" not in e.deck("t", [(0, 1), (1e-9, 1)], 0.008, "")
    k = element(tmp_path, "sg13g2_dlhq_1", ["Q", "D", "GATE", "VDD", "VSS"])
    deck = k.deck("t", [(0, 1), (1e-9, 1)], 0.008, "")
    assert "vgate gate 0 {vdd}" in deck and "mcml_refbias" not in deck


def test_a_port_the_bench_does_not_drive_fails(tmp_path):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "EN", "VDD", "VSS"])
    with pytest.raises(BenchError, match="pin EN"):
        e.deck("t", [(0, 1), (1e-9, 1)], 0.008, "")


# 2. delays
@pytest.mark.parametrize("rise_ps,fall_ps", [(60, 90), (90, 60)])
def test_delays_keyed_by_the_outputs_edge(tmp_path, monkeypatch, rise_ps, fall_ps):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])

    def columns(t):
        vin = wave(t, [(0, 0), (cb.RISE_NS * NS, 1), (cb.FALL_NS * NS, 0)], 0, 1.2, ramp=0)
        out = wave(t, [(0, 0), (cb.RISE_NS * NS + rise_ps * PS, 1),
                       (cb.FALL_NS * NS + fall_ps * PS, 0)], 0, 1.2, ramp=0)
        return [vin, out]
    monkeypatch.setattr(cb.ngspice, "run", writer("delay", columns))
    got = cb.delays(e, tmp_path / "w", (50, 50))
    assert got["rise"] == pytest.approx(rise_ps * PS, abs=6 * PS)
    assert got["fall"] == pytest.approx(fall_ps * PS, abs=6 * PS)


def test_an_output_that_stays_put_fails(tmp_path, monkeypatch):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])

    def columns(t):
        return [wave(t, [(0, 0), (cb.RISE_NS * NS, 1), (cb.FALL_NS * NS, 0)], 0, 1.2), [0.0] * len(t)]
    monkeypatch.setattr(cb.ngspice, "run", writer("delay", columns))
    with pytest.raises(BenchError, match="does not follow"):
        cb.delays(e, tmp_path / "w", (50, 50))


# 3. energy
def energy_run(current, flip=None):
    bits = [0] * cb.LEAD_BITS + cb.prbs7(127)
    period = 1 / cb.BIT_RATE

    def run(deck, work, name):
        rows = []
        for k in range(len(bits) * 50 + 1):
            t = k * period / 50
            b = bits[min(int(t / period), len(bits) - 1)]
            if flip is not None and int(t / period) == flip:
                b = 1 - b
            rows.append(f"{t:.6e} {-current:.6e} {1.2 if b else 0.0:.3f}")
        Path(work).mkdir(parents=True, exist_ok=True)
        Path(work, "energy.txt").write_text("\n".join(rows) + "\n")
    return run


def test_energy_per_bit_is_vdd_times_current_over_the_rate(tmp_path, monkeypatch):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    monkeypatch.setattr(cb.ngspice, "run", energy_run(50e-6))
    e_bit, supply = cb.energy(e, tmp_path / "w")
    assert e_bit == pytest.approx(1.2 * 50e-6 / cb.BIT_RATE, rel=1e-3)
    assert supply == pytest.approx(50e-6, rel=1e-3)


def test_a_wrong_bit_fails(tmp_path, monkeypatch):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    monkeypatch.setattr(cb.ngspice, "run", energy_run(50e-6, flip=30))
    with pytest.raises(BenchError, match="wrong value in 1 of 127"):
        cb.energy(e, tmp_path / "w")


# 4. the rate search
def test_rate_search_finds_a_boundary_between_the_bounds(tmp_path, monkeypatch):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    monkeypatch.setattr(cb, "toggles", lambda el, work, f: f <= 3e9)
    lo, hi = cb.highest_rate(e, tmp_path)
    assert lo <= 3e9 < hi and hi / lo < 1.02


@pytest.mark.parametrize("limit,says", [(0.1e9, "does not toggle"), (20e9, "still toggles")])
def test_rate_search_with_a_bound_on_the_wrong_side_fails(tmp_path, monkeypatch, limit, says):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    monkeypatch.setattr(cb, "toggles", lambda el, work, f: f <= limit)
    with pytest.raises(BenchError, match=says):
        cb.highest_rate(e, tmp_path)


def toggle_run(share):
    """An output that follows a square wave, reaching `share` of the rails."""
    def run(deck, work, name):
        f = float(deck.split("toggle sg13g2_buf_1 ")[1].split(" Hz")[0])
        period = 1 / f
        stop = (cb.TOGGLE_PERIODS + 0.5) * period
        rows = []
        for k in range(2001):
            t = k * stop / 2000
            half = int(t / (period / 2))
            level = half % 2
            v = 0.6 + (share * 0.6 if level else -share * 0.6)
            rows.append(f"{t:.6e} {v:.4f}")
        Path(work).mkdir(parents=True, exist_ok=True)
        Path(work, "toggle.txt").write_text("\n".join(rows) + "\n")
    return run


@pytest.mark.parametrize("share,ok", [(cb.SWING_SHARE * 1.01, True), (cb.SWING_SHARE * 0.99, False)])
def test_toggle_swing_just_either_side_of_its_share(tmp_path, monkeypatch, share, ok):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    monkeypatch.setattr(cb.ngspice, "run", toggle_run(share))
    assert cb.toggles(e, tmp_path / "w", 1e9) is ok


def test_toggle_input_moves_every_half_period_until_half_a_period_before_the_end(
        tmp_path, monkeypatch):
    e = element(tmp_path, "sg13g2_buf_1", ["X", "A", "VDD", "VSS"])
    decks = []

    def run(deck, work, name):
        decks.append(deck)
        toggle_run(1.0)(deck, work, name)
    monkeypatch.setattr(cb.ngspice, "run", run)
    cb.toggles(e, tmp_path / "w", 1e9)
    line = next(ln for ln in decks[0].splitlines() if ln.startswith("vin "))
    nums = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    times = nums[::2]
    middles = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    stop = float(next(ln for ln in decks[0].splitlines() if ln.startswith("tran ")).split()[2])
    period = 1e-9
    assert middles == pytest.approx([(k + 1) * period / 2 for k in range(2 * cb.TOGGLE_PERIODS)])
    assert stop - middles[-1] == pytest.approx(period / 2)
    assert sum(stop - 2 * period < m < stop for m in middles) == 3
