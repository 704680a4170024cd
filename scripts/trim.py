"""Trim search: the 6-bit ladder code nearest the reference's charge, taken in cal mode."""

import numpy as np

CODES = 64
REFERENCE_FF = 50.0
AIM_FF = 2.0        # one-sided stuck reading at 5 pF (design review R23)
TRIM_VHV = 10.0
TRIM_TEMP = 27.0


class TrimError(RuntimeError):
    pass


def ladder_table(t, vth, start, slot, codes=CODES, settle=0.9):
    """VTH for each code of a sweep that holds code k from start + k slot for one slot."""
    t = np.asarray(t, dtype=float)
    samples = start + (np.arange(codes) + settle) * slot
    if samples[-1] > t[-1]:
        raise TrimError("the ladder sweep is cut short")
    return np.interp(samples, t, vth)


def target_vth(vint_reference):
    return vint_reference * (REFERENCE_FF + AIM_FF) / REFERENCE_FF


def nearest_code(vint_reference, table):
    """Code whose VTH lies nearest the target; codes 0 and 63 mean the range is exhausted."""
    table = np.asarray(table, dtype=float)
    if table.size != CODES:
        raise TrimError(f"ladder table has {table.size} entries, not {CODES}")
    if np.any(np.diff(table) <= 0):
        raise TrimError("ladder table is not monotonic")
    code = int(np.argmin(np.abs(table - target_vth(vint_reference))))
    if code in (0, CODES - 1):
        raise TrimError(f"trim ran out of range at code {code}")
    return code


def confirm(vint, vth, bit, offset=0.003):
    """The comparator's bit must agree with the readings unless they lie within its offset."""
    if abs(vint - vth) > offset and bit != int(vint > vth):
        raise TrimError(f"comparator said {bit} with INT {vint:.4f} V against VTH {vth:.4f} V")


def bits(code):
    """trim[5:0], MSB first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} out of range")
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def search(simulate, vdd, sweep_start, sweep_slot):
    """Sweep the ladder and integrate the reference in cal mode, pick the code, confirm it.

    simulate(code, sweep) runs one cal-mode actuation at TRIM_VHV and TRIM_TEMP and returns its
    waveforms: time, v(xdut.int), v(xdut.vth), v(stb), v(diag).
    """
    from scripts import measure

    waves = simulate(32, True)
    t = waves["time"]
    table = ladder_table(t, waves["v(xdut.vth)"], sweep_start, sweep_slot)
    vint_reference = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    code = nearest_code(vint_reference, table)

    waves = simulate(code, False)
    t = waves["time"]
    vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    vth = measure.value_at_edge(t, waves["v(xdut.vth)"], waves["v(stb)"], vdd / 2)
    if abs(vint - vint_reference) > 0.003:
        raise TrimError(f"reference reads {vint:.4f} V, {vint_reference:.4f} V in the sweep run")
    bit = measure.logic_level(waves["v(diag)"][-1], vdd)
    confirm(vint, vth, bit)
    return {"code": code, "vint_reference": vint_reference, "vth": vth, "table": table}
