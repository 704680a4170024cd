import numpy as np
import pytest

from scripts import fit

CODES = np.arange(64)


def law_table(vhv, lsb_per_volt=1.0e-3, v_il=0.5, n_base=10.0):
    return lsb_per_volt * (vhv - v_il) * (CODES + n_base)


def test_ladder_recovers_its_law():
    law, deviation = fit.ladder({8.0: law_table(8.0), 10.0: law_table(10.0)})
    assert law["lsb_per_volt"] == pytest.approx(1.0e-3)
    assert law["v_il"] == pytest.approx(0.5)
    assert law["n_base"] == pytest.approx(10.0)
    assert deviation < 1e-9


@pytest.mark.parametrize("tables", [
    {10.0: law_table(10.0)},
    {8.0: law_table(8.0), 10.0: law_table(10.0)[:40]},
    {8.0: law_table(8.0)[::-1], 10.0: law_table(10.0)},
    {8.0: law_table(8.0), 10.0: np.full(64, np.nan)},
])
def test_ladder_refuses_garbled_tables(tables):
    with pytest.raises(fit.FitError):
        fit.ladder(tables)


def test_reference_drop_and_slope():
    drop, slope = fit.reference({8.0: 8.0 - 0.98, 10.0: 10.0 - 0.99})
    assert drop == pytest.approx(0.99)
    assert slope == pytest.approx(0.005)
    with pytest.raises(fit.FitError):
        fit.reference({8.0: 9.0, 10.0: 9.0})


def test_integrator_separates_capacitance_and_leakage():
    t = np.linspace(0, 240e-6, 4801)
    t_open, c_int, c_int_v, g, i0 = 10e-6, 2.2e-12, 0.1e-12, 150e-12, 3e-12
    runs = []
    for current in (10e-9, 3e-9, 0.0):
        source = np.where((t > t_open) & (t < 140e-6), current, 0.0)
        v = np.zeros_like(t)
        for k in range(1, t.size):       # q(V) = c V + c_v V^2 / 2, dq/dt = I - g V + i0
            if t[k] <= t_open:
                continue
            dq = (source[k] - g * v[k - 1] + i0) * (t[k] - t[k - 1])
            v[k] = v[k - 1] + dq / (c_int + c_int_v * v[k - 1])
        charge_in = np.concatenate([[0.0], np.cumsum(source[1:] * np.diff(t))])
        runs.append((v, charge_in))
    found = fit.integrator(t, runs, t_open)
    assert found[0] == pytest.approx(c_int, rel=0.01)
    assert found[1] == pytest.approx(c_int_v, rel=0.1)
    assert found[2] == pytest.approx(g, rel=0.05)
    assert found[3] == pytest.approx(i0, rel=0.1)


def test_integrator_refuses_a_single_run():
    t = np.linspace(0, 100e-6, 101)
    with pytest.raises(fit.FitError):
        fit.integrator(t, [(t * 1e3, t * 1e-9)], 10e-6)


def test_m1_law_recovers_its_parameters():
    vsg = np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    current = fit.m1_current(vsg, 2e-7, 1.0, 0.045)
    law, error = fit.m1_law(vsg, current)
    assert error < 0.02
    assert fit.m1_current(0.95, **law) == pytest.approx(fit.m1_current(0.95, 2e-7, 1.0, 0.045),
                                                         rel=0.05)


def test_m1_law_refuses_a_narrow_range():
    with pytest.raises(fit.FitError):
        fit.m1_law([1.0, 1.01, 1.02], [1e-7, 1.1e-7, 1.2e-7])


def test_offset_line_and_range():
    v_os0, v_os1 = fit.offset({0.1: 0.001, 0.75: 0.0023})
    assert v_os0 + v_os1 * 0.75 == pytest.approx(0.0023)
    with pytest.raises(fit.FitError):
        fit.offset({0.1: 0.2, 0.75: 0.0})


def test_nelder_mead_finds_a_quadratic_minimum():
    best, value = fit.nelder_mead(lambda x: (x[0] - 1) ** 2 + 3 * (x[1] + 2) ** 2, [0, 0],
                                  [0.5, 0.5], 200)
    assert best == pytest.approx([1, -2], abs=1e-3)
    assert value < 1e-6


def test_nelder_mead_fails_where_every_cost_is_infinite():
    with pytest.raises(fit.FitError):
        fit.nelder_mead(lambda x: np.inf, [0, 0], [1, 1], 5)


def test_charge_and_window_checks():
    t = np.linspace(0, 1e-3, 1001)
    assert fit.charge(t, np.full_like(t, 1e-9), 0.2e-3, 0.7e-3) == pytest.approx(0.5e-12)
    with pytest.raises(fit.FitError):
        fit.mean_over(t, np.ones_like(t), 0.5e-3, 2e-3)
    with pytest.raises(fit.FitError):
        fit.charge(t[::-1], np.ones_like(t), 0.2e-3, 0.7e-3)


def test_clamp_known_answer():
    law = fit.clamp([0.40, 0.40 + 0.06 * np.log(10)], [1e-6, 1e-5])
    assert law["v_clamp"] == pytest.approx(0.40)
    assert law["i_clamp"] == pytest.approx(1e-6)
    assert law["n_clamp"] == pytest.approx(0.06)


def test_clamp_rejects_bad_points():
    with pytest.raises(fit.FitError):
        fit.clamp([0.5, 0.4], [1e-6, 1e-5])
    with pytest.raises(fit.FitError):
        fit.clamp([0.4, 0.5], [1e-5, 1e-6])
    with pytest.raises(fit.FitError):
        fit.clamp([0.4], [1e-6])
