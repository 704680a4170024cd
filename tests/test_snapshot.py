"""Saved states and branches of a run (driverdeck.saving_deck, branch_start), on a small circuit."""

import numpy as np
import pytest

from scripts import driverdeck, rawfile

# a step into an RC, and a switch that closes at 3 us onto a capacitor: flat in the saved run
DECK = """snapshot test
Vin in 0 PWL(0 0 1u 0 1.01u 1)
R1 in a 1k
C1 a 0 1n
Vs s 0 PWL(0 0 3u 0 3.01u {close})
Sx a b s 0 swm
.model swm sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
C2 b 0 {c2}p
R3 b 0 1meg
.control
tran 10n 6u 0 0.1u
set filetype=binary
write {name}.raw v(a) v(b)
.endc
.end
"""


def deck(name, close, c2):
    return DECK.format(name=name, close=close, c2=c2)


def test_saving_deck_known_text():
    text, circuit = driverdeck.saving_deck(deck("run", 0, 1), "Run", save=[2e-6, 3e-6])
    assert circuit is None
    control = text.split(".control")[1].split(".endc")[0].split("\n")
    assert control[1:7] == ["stop when time = 2e-06", "stop when time = 3e-06",
                            "tran 10n 6u 0 0.1u", "snsave run.1.snap", "resume",
                            "snsave run.2.snap"]
    text, circuit = driverdeck.saving_deck(deck("br", 1, 2), "Br", start=("Run", 2))
    assert text.startswith("*ng_script\n.control\nsnload br.cir run.2.snap\nresume\n")
    assert text.endswith("quit\n.endc\n")
    assert "tran " not in text and ".control" not in circuit and circuit.endswith(".end\n")


@pytest.mark.parametrize("text", [
    DECK.replace("tran 10n 6u 0 0.1u\n", ""),
    DECK.replace("tran 10n 6u 0 0.1u\n", "tran 10n 6u 0 0.1u\ntran 10n 6u\n"),
    DECK.replace(".control\n", ""),
    DECK.replace(".end\n", ".control\nquit\n.endc\n.end\n"),
])
def test_saving_deck_garbled_fails(text):
    with pytest.raises(driverdeck.SimulationError):
        driverdeck.saving_deck(text, "x", save=[1e-6])


def test_branch_start_is_the_last_run_point_before_the_branch():
    run = [0.0, 1e-6, 2e-6, 3e-6, 3.5e-6]
    assert driverdeck.branch_start(run, [3.2e-6, 4e-6]) == 3e-6
    assert driverdeck.branch_start(run, [3e-6, 4e-6]) == 2e-6      # on a point: the one before
    assert driverdeck.branch_start(run, [9e-6]) == 3.5e-6
    with pytest.raises(driverdeck.SimulationError):
        driverdeck.branch_start(run, [0.0])


def test_branch_runs_on_as_a_whole_run(tmp_path):
    """A branch of the saved run, with the switch closing and another capacitor, against the same
    deck run from the start."""
    text, _ = driverdeck.saving_deck(deck("run", 0, 1), "run", save=[3e-6])
    log = driverdeck.ngspice(text, tmp_path, "run", osdi=())
    assert "Snapshot saved to run.1.snap" in log
    text, circuit = driverdeck.saving_deck(deck("br", 1, 2), "br", start=("run", 1))
    (tmp_path / "br.cir").write_text(circuit)
    driverdeck.ngspice(text, tmp_path, "br", osdi=())
    driverdeck.ngspice(deck("whole", 1, 2), tmp_path, "whole", osdi=())

    run, branch, whole = (rawfile.read(tmp_path / f"{name}.raw") for name in ("run", "br", "whole"))
    assert driverdeck.branch_start(run["time"], branch["time"]) == pytest.approx(3e-6)
    for node in ("v(a)", "v(b)"):
        assert np.interp(branch["time"], whole["time"], whole[node]) == pytest.approx(
            branch[node], abs=1e-6)
    # the switch closed in the branch only: the saved run's C2 stays at its leakage level
    assert branch["v(b)"][-1] > 0.2 and run["v(b)"][-1] < 0.01


@pytest.mark.parametrize("temp, branches", [(27.0, True), (85.0, False), (0.0, False)])
def test_branch_only_at_nominal_temperature(monkeypatch, tmp_path, temp, branches):
    decks = []

    def ngspice(text, workdir, name, timeout=900):
        decks.append(text)
        return ""

    t = np.linspace(0.0, 300e-6, 301)
    waves = {"time": t, "v(comp)": np.zeros_like(t)}
    monkeypatch.setattr(driverdeck, "ngspice", ngspice)
    monkeypatch.setattr(driverdeck, "deck", lambda case, netlist, klu=True: deck(case.name, 1, 2))
    monkeypatch.setattr(driverdeck, "branch_start", lambda run_times, times: 0.0)
    monkeypatch.setattr(rawfile, "read", lambda path: dict(waves))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    case = driverdeck.Case("branch", vhv=10.0, logic="pwl", temp=temp, stop=250e-6)
    driverdeck.run_pwl(case, tmp_path, start=("run", 1, 100e-6))
    assert decks[0].startswith("*ng_script") == branches
    assert ("snload" in decks[0]) == branches
