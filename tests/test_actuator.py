"""Checks of the bench actuator model models/actuator.va.

The model is compiled with OpenVAF into a temporary folder laid out like the project
(build/osdi/actuator.osdi) and benches/actuator_qs.sp is run there by ngspice in batch mode.

Loading OSDI in ngspice 45: both ways work, checked on this machine.
  - in the deck:      .control / pre_osdi build/osdi/actuator.osdi / ... / .endc
    (pre_ commands run before the netlist is parsed; this is what actuator_qs.sp does)
  - in .spiceinit:    osdi build/osdi/actuator.osdi
    (read at start-up from the working folder or $HOME; used by the last test here)
Paths are relative to ngspice's working folder.

A missing openvaf or ngspice fails these tests; they never skip.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "actuator.va"
DECK = ROOT / "benches" / "actuator_qs.sp"

C_UP_FF = 16.1
C_DOWN_FF = 116.1
V_PULLIN = 5.0


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH (the actuator tests need it)"
    return path


def _figures(text):
    """Lines of the form `name = number` printed by the deck's echo lines."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def _run_deck(folder, deck_text):
    (folder / "deck.sp").write_text(deck_text)
    proc = subprocess.run([_tool("ngspice"), "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out[-3000:]
    return _figures(out), out


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("actuator")
    osdi = folder / "build" / "osdi" / "actuator.osdi"
    osdi.parent.mkdir(parents=True)
    proc = subprocess.run([_tool("openvaf"), str(MODEL), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0 and osdi.exists(), proc.stdout + proc.stderr
    return folder


@pytest.fixture(scope="module")
def qs(work):
    figs, out = _run_deck(work, DECK.read_text())
    needed = ["c_up_ff", "c_stuckup_1v_ff", "c_stuckdown_1v_ff", "c_work_10v_ff",
              "c_stuckup_10v_ff", "c_stuckdown_10v_ff", "v_pullin", "t_stop_us"]
    missing = [n for n in needed if n not in figs]
    assert not missing, f"deck printed no {missing}:\n{out[-3000:]}"
    return figs


def _within(value, target, rel):
    return abs(value - target) <= rel * target


def test_up_capacitance(qs):
    # working beam at 1 V (it has moved 18 nm: +0.5%) and the stuck-up variant
    assert _within(qs["c_up_ff"], C_UP_FF, 0.02), qs["c_up_ff"]
    assert _within(qs["c_stuckup_1v_ff"], C_UP_FF, 0.02), qs["c_stuckup_1v_ff"]


def test_down_capacitance(qs):
    # working beam on its stop at 10 V, stuck-down at 1 V and at 10 V
    assert _within(qs["c_work_10v_ff"], C_DOWN_FF, 0.02), qs["c_work_10v_ff"]
    assert _within(qs["c_stuckdown_1v_ff"], C_DOWN_FF, 0.02), qs["c_stuckdown_1v_ff"]
    assert _within(qs["c_stuckdown_10v_ff"], C_DOWN_FF, 0.02), qs["c_stuckdown_10v_ff"]


def test_pull_in_voltage(qs):
    assert abs(qs["v_pullin"] - V_PULLIN) <= 0.1, qs["v_pullin"]


def test_stuck_up_stays_up_at_10v(qs):
    assert _within(qs["c_stuckup_10v_ff"], C_UP_FF, 0.02), qs["c_stuckup_10v_ff"]


def test_step_reaches_stop(qs):
    # 10 V step through 1 Mohm: the working beam is on its stop within about 100 us
    assert 0.0 < qs["t_stop_us"] < 100.0, qs["t_stop_us"]


def test_spiceinit_loading(work):
    """The other way to load the model: an `osdi` line in .spiceinit."""
    sub = work / "spiceinit"
    (sub / "build" / "osdi").mkdir(parents=True, exist_ok=True)
    shutil.copy(work / "build" / "osdi" / "actuator.osdi", sub / "build" / "osdi")
    (sub / ".spiceinit").write_text("set num_threads=1\nosdi build/osdi/actuator.osdi\n")
    deck = (
        "actuator loaded from .spiceinit\n"
        ".model act_up actuator variant=1\n"
        "V1 a 0 10\n"
        "N1 a 0 act_up\n"
        ".control\n"
        "op\n"
        "let i0 = i(V1)\n"
        "echo \"i_dc = $&i0\"\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )
    figs, out = _run_deck(sub, deck)
    assert "i_dc" in figs, out[-3000:]
    assert abs(figs["i_dc"]) < 1e-12, figs["i_dc"]
