import pytest

from scripts import driverdeck, modeldeck

PARAMETERS = {name: 1.0 for name in modeldeck.PARAMETERS}


def test_deck_runs_each_case_from_the_sequencers_counts():
    cases = [modeldeck.Case("a", vhv=8.0, variant=1, cpar_pf=0.5),
             modeldeck.Case("b", vhv=10.0, step_ff=50.0, code=25)]
    text = modeldeck.deck(PARAMETERS, cases, 1.8)
    assert text.count(".subckt case_") == 2
    for case in cases:
        for line in driverdeck.pwl_sequence(modeldeck.sequence(case)):
            assert line in text
    assert "Cstep step_top 0 50f" in text
    assert "NACT node 0 switch_v1" in text


def test_deck_refuses_a_missing_parameter():
    parameters = dict(PARAMETERS)
    del parameters["beta"]
    with pytest.raises(modeldeck.ModelError, match="beta"):
        modeldeck.deck(parameters, [modeldeck.Case("a", vhv=10.0)], 1.8)


def test_deck_refuses_repeated_names():
    with pytest.raises(modeldeck.ModelError):
        modeldeck.deck(PARAMETERS, [modeldeck.Case("a", vhv=10.0), modeldeck.Case("a", vhv=8.0)],
                       1.8)
