# -----------------------------------------------------------------------------
# waves.py: made-up waveforms for the bench tests
# -----------------------------------------------------------------------------


def wave(times, events, lo, hi, ramp=20e-12):
    """A waveform that starts at the first event's level and ramps to each later event's
    level over `ramp` from its time; levels 0 and 1 stand for lo and hi."""
    ramp = max(ramp, 1e-15)
    out = []
    for t in times:
        v = events[0][1]
        for at, new in events[1:]:
            if t < at:
                break
            v = v + (new - v) * min(1.0, (t - at) / ramp)
        out.append(lo + v * (hi - lo))
    return out
