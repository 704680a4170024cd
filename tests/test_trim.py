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


def fake(vint, diag=None, ladder=LADDER):
    def simulate(code, sweep):
        bit = int(vint > ladder[code]) if diag is None else diag
        return waveforms(vint, lambda k: ladder[k], sweep, code, bit)
    return simulate


def test_picks_the_code_nearest_two_femtofarads_above_the_reference():
    vint_reference = 0.3375              # 50 fF x 9 V x 1.5 / 2 pF
    result = trim.search(fake(vint_reference), VDD, START, SLOT)
    target = vint_reference * 52 / 50
    assert result["code"] == int(np.argmin(np.abs(LADDER - target)))
    assert result["code"] == 25


@pytest.mark.parametrize("vint", [0.05, 0.90])
def test_end_of_range_is_a_failure(vint):
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.search(fake(vint), VDD, START, SLOT)


def test_comparator_disagreeing_with_the_readings_fails():
    with pytest.raises(trim.TrimError, match="comparator"):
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
