# -----------------------------------------------------------------------------
# measure.py: waveform measurements for characterisation and datasheets
# -----------------------------------------------------------------------------
# MCML pins swing between their own 0 and 1, not between the rails, so thresholds are shares
# of each pin's own levels.

import math


class MeasureError(Exception):
    """A waveform does not give the figure asked for."""


def read_wrdata(path, names):
    """ngspice `wrdata` with `set wr_singlescale`: a time column, then one column per vector.
    Returns {'t': [...], name: [...]}; a short, ragged or non-numeric file is an error."""
    if "t" in names or len(set(names)) != len(names):
        raise MeasureError(f"vector names {names} repeat or hide the time column")
    cols = {n: [] for n in ["t"] + list(names)}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    for k, ln in enumerate(lines):
        w = ln.split()
        if not w:
            continue
        if len(w) != len(cols):
            raise MeasureError(f"{path}:{k + 1}: {len(w)} columns, expected {len(cols)}")
        try:
            vals = [float(x) for x in w]
        except ValueError:
            if k == 0:
                continue  # a header line
            raise MeasureError(f"{path}:{k + 1}: not numbers: {ln!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{k + 1}: not finite: {ln!r}")
        for n, v in zip(cols, vals):
            cols[n].append(v)
    if len(cols["t"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(b < a for a, b in zip(cols["t"], cols["t"][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return cols


def crossings(t, v, level, rising, after=0.0):
    """Every time after `after` at which v crosses `level` going up (rising) or down."""
    for k in range(1, len(t)):
        if t[k] < after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
            # `after` may fall inside this segment, past a crossing that it is meant to skip.
            if tc >= after:
                yield tc


def crossing(t, v, level, rising, after=0.0):
    """First time after `after` at which v crosses `level` going up (rising) or down."""
    for tc in crossings(t, v, level, rising, after):
        return tc
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.6g} V after {after:.6g} s")


def last_crossing(t, v, level, rising, after=0.0):
    """Last time after `after` at which v crosses `level` going up (rising) or down."""
    found = list(crossings(t, v, level, rising, after))
    if not found:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.6g} V after {after:.6g} s")
    return found[-1]


def share(lo, hi, pct):
    """The voltage `pct` percent of the way from a pin's 0 level to its 1 level."""
    if not hi > lo:
        raise MeasureError(f"levels do not rise: 0 at {lo} V, 1 at {hi} V")
    return lo + (hi - lo) * pct / 100.0


def delay(t, vin, vout, in_levels, out_levels, in_rising, out_rising, in_pct=50, out_pct=50):
    """in_pct of the input's swing to out_pct of the output's swing."""
    t_in = crossing(t, vin, share(*in_levels, in_pct), in_rising)
    # The output may cross before the input's midpoint (a fast cell on a slow ramp), so its
    # crossing is looked for from the start of the run.
    t_out = crossing(t, vout, share(*out_levels, out_pct), out_rising, after=t[0])
    return t_out - t_in


def slew(t, v, levels, rising, lo_pct=20, hi_pct=80, after=0.0):
    """Time between the 20 % and 80 % crossings of a pin's own swing."""
    first, second = (lo_pct, hi_pct) if rising else (hi_pct, lo_pct)
    t1 = crossing(t, v, share(*levels, first), rising, after)
    t2 = crossing(t, v, share(*levels, second), rising, t1)
    return t2 - t1


def integrate(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.6g} .. {t1:.6g} s lies outside the run "
                           f"{t[0]:.6g} .. {t[-1]:.6g} s")
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t0), min(t[k], t1)
        if b <= a:
            continue
        ya = _at(t, y, k, a)
        yb = _at(t, y, k, b)
        total += 0.5 * (ya + yb) * (b - a)
    return total


def _at(t, y, k, x):
    if t[k] == t[k - 1]:
        return y[k]
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
