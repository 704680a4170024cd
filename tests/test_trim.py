import numpy as np
import pytest

from scripts import trim

VDD = 1.8
START = 15e-6
SLOT = 2e-6
LADDER = 0.1 + 0.01 * np.arange(64)     # 10 mV a code from 100 mV


def waveforms(vint_at_strobe, vth_of_code, sweep, code, diag):
    """A cal-mode run: the ladder sweep (if any), then INT ramping to its reading at the strobe."""
    t = np.linspace(0, 400e-6, 40001)
    vth = np.full_like(t, vth_of_code(code))
    if sweep:
        for k in range(64):
            inside = (t >= START + k * SLOT) & (t < START + (k + 1) * SLOT)
            vth[inside] = vth_of_code(k)
    strobe_time = 350e-6
    vint = np.clip((t - 150e-6) / (strobe_time - 150e-6), 0, None) * vint_at_strobe
    stb = np.where((t >= strobe_time) & (t < strobe_time + 1e-6), VDD, 0.0)
    return {"time": t, "v(xdut.int)": vint, "v(xdut.vth)": vth, "v(stb)": stb,
            "v(diag)": np.full_like(t, VDD * diag)}


def fake(vint, diag=None, ladder=LADDER, offset=0.0):
    def simulate(code, sweep):
        bit = int(vint > ladder[code] + offset) if diag is None else diag
        return waveforms(vint, lambda k: ladder[k], sweep, code, bit)
    return simulate


def test_picks_the_lowest_code_that_reads_the_reference_as_zero():
    vint_reference = 0.3375              # 50 fF x 9 V x 1.5 / 2 pF
    result = trim.search(fake(vint_reference), VDD, START, SLOT)
    assert result["found"] == 24         # VTH 0.340 V, the first above 0.3375 V
    assert result["v_flip"] == pytest.approx(0.3375 + 0.005 + 0.01 * trim.AIM_CODES, abs=1e-4)


def test_the_code_is_set_the_aim_above_the_code_found():
    result = trim.search(fake(0.3375, offset=0.02), VDD, START, SLOT)
    assert result["code"] == result["found"] + trim.AIM_CODES
    assert result["v_flip"] - result["offset"] == pytest.approx(LADDER[result["code"]])


def test_an_aim_past_the_range_is_a_failure():
    with pytest.raises(trim.TrimError, match="out of range at code 63"):
        trim.search(fake(0.3375, offset=-0.38), VDD, START, SLOT)     # the code found is 62


@pytest.mark.parametrize("offset,code", [(0.02, 22), (-0.02, 26), (-0.1, 34), (0.1, 14)])
def test_comparator_offset_moves_the_code_either_way(offset, code):
    result = trim.search(fake(0.3375, offset=offset), VDD, START, SLOT)
    assert result["found"] == code
    assert result["offset"] == pytest.approx(offset, abs=0.0051)


@pytest.mark.parametrize("vint", [0.05, 0.90])
def test_end_of_range_is_a_failure(vint):
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.search(fake(vint), VDD, START, SLOT)


def test_a_comparator_stuck_at_one_fails():
    with pytest.raises(trim.TrimError):
        trim.search(fake(0.3375, diag=1), VDD, START, SLOT)


def test_non_monotonic_ladder_fails():
    ladder = LADDER.copy()
    ladder[40] = ladder[38]
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.nearest_code(0.3375, ladder)


def test_sweep_cut_short_fails():
    t = np.linspace(0, 100e-6, 101)
    with pytest.raises(trim.TrimError, match="cut short"):
        trim.ladder_table(t, np.zeros_like(t), START, SLOT)


def test_bits_are_msb_first():
    assert trim.bits(25) == [0, 1, 1, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.bits(64)


def test_start_code_is_the_lowest_code_above_the_reference():
    assert trim.start_code(0.3375, LADDER) == 24          # 0.340 V, the first above 0.3375 V
    assert trim.start_code(0.3400, LADDER) == 25          # strictly above
    assert trim.start_code(0.0, LADDER) == 1              # the ends are left for the range check
    assert trim.start_code(9.0, LADDER) == 62


def counting(simulate):
    codes = []

    def counted(code, sweep):
        if not sweep:
            codes.append(code)
        return simulate(code, sweep)
    return counted, codes


@pytest.mark.parametrize("offset", [-0.045, -0.012, -0.004, 0.0, 0.004, 0.012, 0.045])
def test_the_code_does_not_depend_on_the_start(offset):
    """The search from the code nearest 2 fF above the reference (as before) and from the lowest
    code above it end on the same code, the lowest one that reads the reference as 0."""
    found = {}
    for start in (trim.nearest_code, trim.start_code):
        original = trim.start_code
        trim.start_code = start
        try:
            found[start.__name__] = trim.search(fake(0.3375, offset=offset), VDD, START, SLOT)
        finally:
            trim.start_code = original
    codes = {name: result["found"] for name, result in found.items()}
    assert codes["nearest_code"] == codes["start_code"]
    expected = int(np.argmax(LADDER + offset > 0.3375))
    assert codes["start_code"] == expected


@pytest.mark.parametrize("offset,runs", [(0.004, 2), (-0.004, 2), (0.0, 2), (0.012, 4),
                                         (-0.012, 2)])
def test_two_runs_when_the_offset_is_within_a_code(offset, runs):
    simulate, codes = counting(fake(0.3375, offset=offset))
    trim.search(simulate, VDD, START, SLOT)
    assert len(codes) == runs


def test_a_garbled_reading_of_the_reference_fails():
    """A cal run whose INT does not repeat the sweep's reading of the reference stops the search."""
    def simulate(code, sweep):
        return waveforms(0.3375 if sweep else 0.3500, lambda k: LADDER[k], sweep, code,
                         int(0.3375 > LADDER[code]))
    with pytest.raises(trim.TrimError, match="reference reads"):
        trim.search(simulate, VDD, START, SLOT)
