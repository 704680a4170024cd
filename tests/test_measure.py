import numpy as np
import pytest

from scripts import measure, rawfile

# known_charge.sp: 0.648 pC of pull-in charge, then 100 nA from 210 us; strobe rises at 215 us
PULL_IN_CHARGE = 0.5 * 21.6e-9 * 60e-6
RAMP_CHARGE = 100e-9 * 5e-6
CINT = 2e-12
VDD = 1.8


@pytest.fixture
def waves(known_charge):
    return rawfile.read(known_charge / "known_charge.raw")


def test_integrator_reading_at_the_rising_strobe_edge(waves):
    vint = measure.value_at_edge(waves["time"], waves["v(int)"], waves["v(stb)"], VDD / 2)
    assert vint == pytest.approx((PULL_IN_CHARGE + RAMP_CHARGE) / CINT, abs=1e-3)


def test_falling_edge_reads_differently(waves):
    rising = measure.value_at_edge(waves["time"], waves["v(int)"], waves["v(stb)"], VDD / 2)
    falling = measure.value_at_edge(waves["time"], waves["v(int)"], waves["v(stb)"], VDD / 2,
                                    edge="fall")
    assert falling - rising == pytest.approx(0.050, abs=2e-3)


def test_capacitance_from_known_charge():
    # 1.5 x 96 fF x 9 V on 2 pF
    vint = 1.5 * 96e-15 * 9.0 / CINT
    assert measure.capacitance_ff(vint, 9.0) == pytest.approx(96.0, rel=1e-6)


def test_capacitance_catches_a_doubled_mirror_ratio():
    vint = 2 * 1.5 * 96e-15 * 9.0 / CINT
    assert measure.capacitance_ff(vint, 9.0) == pytest.approx(192.0, rel=1e-6)
    assert measure.capacitance_ff(vint, 9.0, beta=3.0) == pytest.approx(96.0, rel=1e-6)


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


@pytest.mark.parametrize("stuck", [[0.10, 0.30], [0.30, 0.10]])
def test_margin_takes_the_higher_stuck_reading_in_either_order(stuck):
    assert measure.margin_mv(0.65, stuck) == pytest.approx(350.0)


def test_margin_without_stuck_reading_fails():
    with pytest.raises(measure.MeasureError):
        measure.margin_mv(0.65, [])


def test_threshold_of_a_known_line():
    steps = [0.0, 100.0]
    vints = [0.05, 0.05 + 100 * 0.0066]
    assert measure.threshold_ff(steps, vints, 0.05 + 50 * 0.0066) == pytest.approx(50.0)


def test_threshold_with_a_falling_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.threshold_ff([0.0, 100.0], [0.5, 0.1], 0.3)


@pytest.mark.parametrize("value,bit", [(0.1, 0), (1.7, 1)])
def test_logic_levels(value, bit):
    assert measure.logic_level(value, VDD) == bit


def test_undecided_logic_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, VDD)


def test_edge_missing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_at_edge(t, t, np.zeros_like(t), 0.9)


def test_gate_source_takes_the_acting_source_whatever_the_names():
    # an NMOS named with drain and source swapped, and a PMOS likewise
    assert measure.gate_source_v("n", [5.0], [0.0], [9.0])[0] == pytest.approx(5.0)
    assert measure.gate_source_v("n", [5.0], [9.0], [0.0])[0] == pytest.approx(5.0)
    assert measure.gate_source_v("p", [4.0], [10.0], [1.0])[0] == pytest.approx(6.0)
    assert measure.gate_source_v("p", [4.0], [1.0], [10.0])[0] == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.gate_source_v("x", [0.0], [0.0], [0.0])


def test_flip_point_gallops_either_way_and_bisects():
    for true in (7.3, 21.0, 49.9):
        calls = []

        def bit(step):
            calls.append(step)
            return step >= true

        for start in (max(true - 20.0, 0.0), true - 8.0, true + 11.0):
            found = measure.flip_point(bit, start, step=3.0, resolution=1.0)
            assert abs(found - true) <= 0.5
    assert len(calls) < 60


def test_flip_point_fails_without_a_flip():
    with pytest.raises(measure.MeasureError):
        measure.flip_point(lambda step: False, 10.0, step=3.0, limit=5)
    with pytest.raises(measure.MeasureError):
        measure.flip_point(lambda step: True, 0.0)


def test_flip_from_grid_known_answer():
    assert measure.flip_from_grid([40, 45, 50, 55], [0, 0, 1, 1]) == 47.5
    assert measure.flip_from_grid([40, 45, 50, 55], [0, 0, 0, 1]) == 52.5


def test_flip_from_grid_rejects_bad_grids():
    with pytest.raises(measure.MeasureError):
        measure.flip_from_grid([40, 45, 50], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_from_grid([40, 45, 50], [0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_from_grid([40, 45, 50], [0, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_from_grid([50, 45, 40], [0, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_from_grid([40, 45], [0, 2])


@pytest.mark.parametrize("true", [48.7, 50.2, 51.1, 52.9, 39.0, 60.5, 12.0, 88.8])
def test_flip_on_grid_finds_the_bracket_of_the_gallop_and_bisection(true):
    """The same bracket as flip_point galloping by twice the resolution and bisecting, whichever
    side of the start the flip lies; two runs within one resolution, few more far away."""
    start = 50.86
    calls = []

    def bit(x):
        calls.append(x)
        return x >= true

    found = measure.flip_on_grid(bit, start, resolution=1.5)
    assert found == pytest.approx(measure.flip_point(lambda x: x >= true, start, step=3.0,
                                                     resolution=1.5, limit=40), abs=1e-9)
    assert abs(found - true) <= 0.75
    assert len(calls) == len(set(calls))
    if abs(true - start) < 1.5:
        assert len(calls) == 2
    assert len(calls) <= 2 * np.log2(abs(true - start) / 1.5 + 1) + 2


@pytest.mark.parametrize("true", [48.7, 50.2, 50.9, 51.1, 52.9, 39.0, 60.5])
def test_flip_on_grid_finds_the_drift_bracket(true):
    """The drift bench's search: a 0.75 fF grid gives the bracket of a 3 fF gallop bisected to
    1 fF, which ends in brackets of 0.75 fF."""
    start = 50.63
    found = measure.flip_on_grid(lambda x: x >= true, start, resolution=0.75, limit=12)
    assert found == pytest.approx(measure.flip_point(lambda x: x >= true, start, step=3.0,
                                                     resolution=1.0, limit=40), abs=1e-9)


def test_flip_on_grid_known_answers():
    assert measure.flip_on_grid(lambda x: x >= 50.0, 50.86) == pytest.approx(50.11)
    assert measure.flip_on_grid(lambda x: x >= 52.0, 50.86) == pytest.approx(51.61)
    assert measure.flip_on_grid(lambda x: x >= 0.5, 3.0, resolution=1.5) == pytest.approx(0.75)


def test_flip_on_grid_fails_on_garbled_bits():
    with pytest.raises(measure.MeasureError, match="did not change"):
        measure.flip_on_grid(lambda x: False, 50.0, limit=8)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.flip_on_grid(lambda x: True, 5.0)
    # a bit that reads 1 below the flip and 0 above it
    with pytest.raises(measure.MeasureError):
        measure.flip_on_grid(lambda x: x < 45.0, 50.0)
