"""Trim search: the 6-bit ladder code nearest the reference's charge, taken in cal mode."""

import numpy as np

CODES = 64
REFERENCE_FF = 50.0
AIM_FF = 2.0        # range check aim above the reference (R23); the bit search ends apart from it
AIM_CODES = 1       # codes above the lowest that reads the reference as 0 (design review R27)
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


def start_code(vint_reference, table):
    """The lowest code whose VTH lies above the reference, where a comparator without offset turns
    to 0: the search starts there and needs two runs when the offset is within a code."""
    table = np.asarray(table, dtype=float)
    above = np.nonzero(table > vint_reference)[0]
    code = int(above[0]) if above.size else CODES - 1
    return min(max(code, 1), CODES - 2)


def bits(code):
    """trim[5:0], MSB first."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} out of range")
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def search(simulate, vdd, sweep_start, sweep_slot):
    """Sweep the ladder and integrate the reference in cal mode, then search the code by the
    comparator's bit for the lowest code that reads the reference as 0.

    simulate(code, sweep) runs one cal-mode actuation at TRIM_VHV and TRIM_TEMP and returns its
    waveforms: time, v(xdut.int), v(xdut.vth), v(stb), v(diag). The INT reading only picks the
    starting code; the comparator's own offset under mismatch can move the result by ten codes.
    """
    from scripts import measure

    waves = simulate(32, True)
    t = waves["time"]
    table = ladder_table(t, waves["v(xdut.vth)"], sweep_start, sweep_slot)
    vint_reference = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    nearest_code(vint_reference, table)         # a monotonic table, and the reference in range
    code = start_code(vint_reference, table)

    seen = {}

    def bit(code):
        if code not in seen:
            waves = simulate(code, False)
            t = waves["time"]
            vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
            if abs(vint - vint_reference) > 0.003:
                raise TrimError(f"reference reads {vint:.4f} V, {vint_reference:.4f} V in the sweep")
            seen[code] = measure.logic_level(waves["v(diag)"][-1], vdd)
        return seen[code]

    # gallop away from the start until the bit changes, then bisect: a code reads the reference
    # as 1 below the threshold and as 0 above it. The answer does not depend on the start.
    first = bit(code)
    direction = -1 if first == 0 else 1
    near, step = code, 1
    while True:
        far = min(max(near + direction * step, 1), CODES - 2)
        if bit(far) != first:
            break
        if far in (1, CODES - 2):
            raise TrimError(f"trim ran out of range at code {far}")
        near, step = far, step * 2
    low, high = sorted((near, far))
    if bit(low) != 1 or bit(high) != 0:
        raise TrimError("the comparator's bit falls as the code falls")
    while high - low > 1:
        middle = (low + high) // 2
        if bit(middle) == 1:
            low = middle
        else:
            high = middle
    found = high

    # the comparator flips somewhere between the two codes' VTH, shifted by its offset. The code
    # is set one above the one found: the reference's MIM pair moves by -13.5 % and +14.7 % over
    # the corners, and one code centres the thresholds at ff_hot behind 5 pF and at ss_cold
    # behind 0.5 pF in the row
    step = table[found] - table[found - 1]
    offset = vint_reference + step / 2 - table[found]
    code = found + AIM_CODES
    if code > CODES - 2:
        raise TrimError(f"trim ran out of range at code {code}")
    return {"code": code, "found": found, "vint_reference": vint_reference, "table": table,
            "v_flip": table[code] + offset, "offset": offset, "step": step}
