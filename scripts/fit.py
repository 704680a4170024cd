"""Fits of the driver model's parameters to block simulations."""

import numpy as np


class FitError(ValueError):
    pass


def _vectors(*arrays, size=2):
    vectors = [np.asarray(a, dtype=float) for a in arrays]
    if any(v.shape != vectors[0].shape or v.ndim != 1 for v in vectors):
        raise FitError("vectors differ in shape")
    if vectors[0].size < size:
        raise FitError(f"{vectors[0].size} points, {size} at least needed")
    if not all(np.all(np.isfinite(v)) for v in vectors):
        raise FitError("values that are not finite")
    return vectors


def _window(t, start, stop):
    t = np.asarray(t, dtype=float)
    if np.any(np.diff(t) <= 0):
        raise FitError("time does not increase")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise FitError(f"window {start:g} to {stop:g} s lies outside the run")
    return (t >= start) & (t <= stop)


def mean_over(t, v, start, stop):
    t, v = _vectors(t, v)
    inside = _window(t, start, stop)
    if inside.sum() < 2:
        raise FitError("fewer than two points in the window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def charge(t, i, start, stop):
    """Integral of i from start to stop."""
    t, i = _vectors(t, i)
    _window(t, start, stop)
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return float(np.interp(stop, t, q) - np.interp(start, t, q))


def reference(vr_by_vhv):
    """VHV - VR as a straight line in VHV: (its value at 10 V, its slope)."""
    vhv = np.array(sorted(vr_by_vhv), dtype=float)
    if vhv.size < 2:
        raise FitError("VR at two supplies at least")
    drop = vhv - np.array([vr_by_vhv[v] for v in vhv], dtype=float)
    if not np.all(np.isfinite(drop)) or np.any(drop <= 0) or np.any(drop > 3):
        raise FitError(f"VHV - VR of {drop} V is no reference")
    slope, at10 = np.polyfit(vhv - 10.0, drop, 1)
    return float(at10), float(slope)


def ladder(tables):
    """VTH = lsb_per_volt (VHV - v_il) (code + n_base), fitted to the ladder's table at each VHV.
    Returns the three parameters and the largest deviation of the tables from the law (V)."""
    if len(tables) < 2:
        raise FitError("ladder tables at two supplies at least")
    codes = np.arange(64)
    slopes, offsets = [], []
    for vhv in sorted(tables):
        (table,) = _vectors(tables[vhv], size=64)
        if table.size != 64:
            raise FitError(f"ladder table at {vhv:g} V has {table.size} entries, not 64")
        if np.any(np.diff(table) <= 0):
            raise FitError(f"ladder table at {vhv:g} V is not monotonic")
        slope, offset = np.polyfit(codes, table, 1)
        slopes.append(slope)
        offsets.append(offset)
    vhv = np.array(sorted(tables), dtype=float)
    lsb_per_volt, intercept = np.polyfit(vhv, slopes, 1)
    if lsb_per_volt <= 0:
        raise FitError("the ladder's step does not grow with VHV")
    v_il = -intercept / lsb_per_volt
    n_base = float(np.mean(np.array(offsets) / np.array(slopes)))
    law = {v: lsb_per_volt * (v - v_il) * (codes + n_base) for v in vhv}
    deviation = max(float(np.max(np.abs(np.asarray(tables[v]) - law[v]))) for v in vhv)
    return {"lsb_per_volt": float(lsb_per_volt), "v_il": float(v_il), "n_base": n_base}, deviation


def integrator(t, runs, t_open, settle=2e-6):
    """INT's charge law q = c_int V + c_int_v V^2 / 2 and its leakage g V - i0, from runs
    [(vint, charge in)] that start as the reset opens at t_open. The runs must differ in their
    charge against time, for example by a ramp that stops, so that the leakage separates from the
    capacitance. Returns c_int, c_int_v, g, i0."""
    if len(runs) < 2:
        raise FitError("two runs at least")
    rows, target = [], []
    for k, (vint, charge_in) in enumerate(runs):
        tt, vint, charge_in = _vectors(t, vint, charge_in)
        inside = _window(tt, t_open + settle, tt[-1])
        area = np.concatenate([[0.0], np.cumsum(0.5 * (vint[1:] + vint[:-1]) * np.diff(tt))])
        area -= np.interp(t_open, tt, area)
        ones = np.zeros((inside.sum(), len(runs)))
        ones[:, k] = 1.0
        rows.append(np.column_stack([vint[inside], 0.5 * vint[inside] ** 2, area[inside],
                                     -(tt[inside] - t_open), ones]))
        target.append(charge_in[inside])
    a, b = np.vstack(rows), np.concatenate(target)
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    c_int, c_int_v, g, i0 = (float(x) for x in solution[:4])
    if not 0.5e-12 < c_int < 10e-12:
        raise FitError(f"INT capacitance of {c_int * 1e12:.3g} pF")
    return c_int, c_int_v, g, i0


def clamp(above_vdd, currents):
    """The INT clamp as i_clamp exp((V - VDD - v_clamp) / n_clamp), from INT above VDD where two
    forced currents are held."""
    volts, amps = _vectors(above_vdd, currents)
    if volts.size != 2:
        raise FitError("the clamp takes two points")
    (v1, v2), (i1, i2) = volts, amps
    if not 0 < i1 < i2:
        raise FitError("the clamp's currents must rise")
    if not 0 < v2 - v1 < 1.0:
        raise FitError(f"the clamp holds {v1:.3f} V and {v2:.3f} V above VDD")
    return {"v_clamp": float(v1), "i_clamp": float(i1), "n_clamp": float((v2 - v1) / np.log(i2 / i1))}


def offset(offsets_by_vth):
    """The comparator's offset as v_os0 + v_os1 VTH."""
    vth = np.array(sorted(offsets_by_vth), dtype=float)
    if vth.size < 2:
        raise FitError("the offset at two thresholds at least")
    values = np.array([offsets_by_vth[v] for v in vth], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 0.05):
        raise FitError(f"offsets {values} V outside the bisection's range")
    v_os1, v_os0 = np.polyfit(vth, values, 1)
    return float(v_os0), float(v_os1)


def m1_current(vsg, i_spec, vt_m1, n_ut):
    """M1's current by the law that m1_law fits."""
    u = (np.asarray(vsg, dtype=float) - vt_m1) / (2.0 * n_ut)
    return i_spec * np.where(u > 30, u, np.log1p(np.exp(np.minimum(u, 30)))) ** 2


def m1_law(vsg, current, floor=1e-9):
    """M1's current against its source-gate voltage, i_spec ln^2(1 + exp((vsg - vt) / 2 n_ut)),
    fitted in the log of the current to the points above floor. Returns the parameters and the
    rms error of ln(current)."""
    vsg, current = _vectors(vsg, current)
    keep = current > floor
    vsg, current = vsg[keep], current[keep]
    if vsg.size < 3 or current.max() < 30 * current.min():
        raise FitError("M1's current at three points spanning a factor of 30 at least")
    logs = np.log(current)
    best = None
    for n_ut in np.linspace(0.02, 0.12, 51):
        for vt in np.linspace(vsg.min() - 0.3, vsg.max() + 0.3, 121):
            u = (vsg - vt) / (2.0 * n_ut)
            shape = 2.0 * np.log(np.where(u > 30, u, np.log1p(np.exp(np.minimum(u, 30)))))
            scale = np.mean(logs - shape)
            error = float(np.sqrt(np.mean((logs - shape - scale) ** 2)))
            if best is None or error < best[0]:
                best = (error, float(n_ut), float(vt), float(np.exp(scale)))
    error, n_ut, vt, i_spec = best
    return {"i_spec": i_spec, "vt_m1": vt, "n_ut": n_ut}, error


def nelder_mead(cost, start, steps, iterations=80):
    """Minimum of cost by the Nelder-Mead simplex, a fixed number of iterations from start."""
    start = np.asarray(start, dtype=float)
    points = [start] + [start + step * unit for step, unit in zip(steps, np.eye(start.size))]
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [points[0] + 0.5 * (p - points[0]) for p in points[1:]]
                values = [values[0]] + [cost(p) for p in points[1:]]
    best = int(np.argmin(values))
    if not np.isfinite(values[best]):
        raise FitError("no finite cost anywhere in the simplex")
    return points[best], float(values[best])


def parameters(workdir, vdd):
    """Every parameter of the model at the corner that signoff sets, from the model bench's block
    runs in workdir."""
    import os

    from benches import model

    return model.model_parameters(workdir, float(os.environ["SIGNOFF_VHV"]), vdd)
