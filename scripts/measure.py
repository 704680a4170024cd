"""Measurements on driver waveforms: edges, values at edges, charge, margin, threshold."""

import numpy as np

BETA = 1.5         # mirror ratio, INT current over SN current
CINT = 2.0e-12     # integrator capacitor (F)


class MeasureError(ValueError):
    pass


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value vectors differ in length or are too short")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def value_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def value_at_edge(t, v, clock, level, edge="rise", index=0):
    """v at the index-th edge of clock through level."""
    times = crossings(t, clock, level, edge)
    if len(times) <= index:
        raise MeasureError(f"clock has {len(times)} {edge} edges, edge {index} asked for")
    return value_at(t, v, times[index])


def logic_level(value, vdd):
    """0 or 1 for a logic voltage; a level between 30% and 70% of vdd is an error."""
    if value <= 0.3 * vdd:
        return 0
    if value >= 0.7 * vdd:
        return 1
    raise MeasureError(f"logic level {value:.3f} V is undecided at vdd = {vdd} V")


def capacitance_ff(vint, vact, beta=BETA, cint=CINT):
    """Capacitance step on the actuation node that leaves vint on the integrator."""
    if vact <= 0:
        raise MeasureError("actuation voltage must be positive")
    return vint * cint / beta / vact * 1e15


def margin_mv(working, stuck):
    """Working minus the highest stuck reading, in mV."""
    stuck = list(stuck)
    if not stuck:
        raise MeasureError("no stuck reading given")
    return (working - max(stuck)) * 1e3


def threshold_ff(steps_ff, vints, vth):
    """Step at which a straight line through (step, vint) reaches vth."""
    steps_ff = np.asarray(steps_ff, dtype=float)
    vints = np.asarray(vints, dtype=float)
    if steps_ff.size < 2 or steps_ff.size != vints.size:
        raise MeasureError("need two or more steps with one reading each")
    slope, offset = np.polyfit(steps_ff, vints, 1)
    if slope <= 0:
        raise MeasureError(f"integrator reading does not rise with the step (slope {slope:g})")
    return float((vth - offset) / slope)


def gate_source_v(kind, gate, drain, source):
    """|Vgs| against the diffusion that acts as the source: the lower for an NMOS, the higher for a
    PMOS, whichever the netlist calls the source."""
    gate, drain, source = (np.asarray(x, dtype=float) for x in (gate, drain, source))
    if kind == "n":
        return np.abs(gate - np.minimum(drain, source))
    if kind == "p":
        return np.abs(np.maximum(drain, source) - gate)
    raise MeasureError(f"unknown transistor type {kind!r}")


def flip_point(bit_at, start, step=3.0, resolution=1.5, limit=10):
    """Step at which bit_at(step) turns from 0 to 1: gallop from start until the bit changes, then
    bisect to the resolution. The answer is the middle of the last bracket."""
    low, high = None, None
    x = max(start, 0.0)
    for _ in range(limit):
        if bit_at(x):
            high = x
            if low is not None:
                break
            if x == 0.0:
                raise MeasureError("the bit is 1 with no step at all")
            x = max(x - step, 0.0)
        else:
            low = x
            if high is not None:
                break
            x += step
    if low is None or high is None:
        raise MeasureError(f"the bit did not change within {limit} steps of {start:.1f}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if bit_at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def flip_on_grid(bit_at, start, resolution=1.5, limit=20):
    """Step at which bit_at(step) turns from 0 to 1, as the middle of the bracket between two
    neighbours of the grid start + k resolution (steps below 0 taken as 0): gallop from the start
    by 1, 2, 4 ... grid steps until the bit changes, then bisect on the grid. This is the bracket
    that flip_point finds with a step of any whole number of resolutions, in two runs when the
    flip lies within one resolution of the start, and in few more when it lies far."""
    seen = {}

    def at(k):
        x = max(start + k * resolution, 0.0)
        if k not in seen:
            if len(seen) >= limit:
                raise MeasureError(f"the bit did not change within {limit} runs of {start:.1f}")
            seen[k] = int(bool(bit_at(x)))
        return seen[k]

    if start + resolution <= 0:
        raise MeasureError(f"the search starts at {start:.1f}, below one resolution")
    first = at(0)
    direction = -1 if first else 1
    near, reach = 0, 1
    while True:
        far = direction * reach
        if at(far) != first:
            break
        if first and start + far * resolution <= 0:
            raise MeasureError("the bit is 1 with no step at all")
        near, reach = far, reach * 2
    low, high = sorted((near, far))
    if at(low) != 0 or at(high) != 1:
        raise MeasureError("the bit falls as the step rises")
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (max(start + low * resolution, 0.0) + max(start + high * resolution, 0.0))


def flip_from_grid(steps, bits):
    """Step at which a bit read on a rising grid of steps turns from 0 to 1, as the middle of the
    bracket. The bits must be 0 up to the flip and 1 after it."""
    steps = np.asarray(steps, dtype=float)
    bits = [int(b) for b in bits]
    if steps.size < 2 or steps.size != len(bits):
        raise MeasureError("a flip needs at least two steps, each with a bit")
    if np.any(np.diff(steps) <= 0):
        raise MeasureError("the steps do not rise")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("a bit is neither 0 nor 1")
    first = bits.index(1) if 1 in bits else None
    if first is None or first == 0:
        raise MeasureError("the bit does not turn from 0 to 1 inside the grid")
    if 0 in bits[first:]:
        raise MeasureError("the bit falls back to 0 above its flip")
    return 0.5 * (steps[first - 1] + steps[first])

