from benches import model


def test_judged_cases_share_no_leg_of_the_fit():
    judged = [case for case in model.cases() if not model.fitted(case)]
    fit = [case for case in model.cases() if model.fitted(case)]
    assert len(judged) == 6 and len(fit) == 6
    legs = set(model.LEGS)
    assert all((case.vhv, case.variant, case.cpar_pf) not in legs for case in judged)


def test_judged_cases_cover_both_routings_and_supplies():
    judged = [case for case in model.cases() if not model.fitted(case)]
    assert {case.cpar_pf for case in judged} == set(model.ROUTINGS_PF)
    assert {case.vhv for case in judged} == set(model.SUPPLIES)
    assert {case.variant for case in judged} == {0, 2}
