"""Decks of the Verilog-A driver model (models/mintrip_model.va), run in ngspice."""

import re
from dataclasses import dataclass
from pathlib import Path

from scripts import driverdeck, measure, rawfile

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "models" / "mintrip_model.va"
OSDI = ROOT / "build" / "osdi" / "mintrip_model.osdi"

# the model's parameters, as models/mintrip_model.va names them
PARAMETERS = (
    "vr_drop", "vr_slope",
    "i_spec", "vt_m1", "n_ut", "vsg_min", "vsg_max",
    "v_off", "v_lin", "sr_floor", "sr_adapt", "k_miller", "i_sink", "c_sn", "i_keep", "i_sn_leak",
    "r_mp", "r_mn",
    "beta", "i_int_leak", "g_int_leak", "c_int", "c_int_v", "v_ped", "r_reset",
    "v_clamp", "i_clamp", "n_clamp",
    "lsb_per_volt", "v_il", "n_base",
    "v_os0", "v_os1", "v_res",
)


class ModelError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    vhv: float
    variant: int = 0             # actuator: 0 working, 1 stuck-up, 2 stuck-down
    rser_ohm: float = 1.0e6
    cpar_pf: float = 5.0
    code: int = 32
    step_ff: float = 0.0         # capacitance switched onto the actuator node
    step_delay: float = 100e-6   # after act


def sequence(case):
    """The driver deck's case with the sequencer's counts as sources, so that the model and the
    transistors see the same timing."""
    return driverdeck.Case(case.name, vhv=case.vhv, variant=case.variant, cpar_pf=case.cpar_pf,
                           code=case.code, step_ff=case.step_ff, step_delay=case.step_delay,
                           logic="pwl")


def _subcircuit(case):
    timed = sequence(case)
    lines = [
        f".subckt case_{case.name} vdd",
        f"VVHV vhv 0 {case.vhv:g}",
        *driverdeck.trim_sources(timed),
        *driverdeck.pwl_sequence(timed),
        "NDRV vhv vdd 0 out drv rel keep run stb d5 d4 d3 d2 d1 d0 comp sn g int vth driver",
        f"Rser out node {case.rser_ohm:g}",
        f"Cpar node 0 {case.cpar_pf:g}p",
        f"NACT node 0 switch_v{case.variant}",
    ]
    if case.step_ff:
        on = timed.t_act + case.step_delay
        lines += [
            f"Vstep step_ctl 0 PWL(0 0 {on:.9g} 0 {on + 10e-9:.9g} 1)",
            "Sstep node step_top step_ctl 0 step_switch",
            f"Cstep step_top 0 {case.step_ff:g}f",
            "Rstep step_top 0 1e12",
        ]
    lines.append(".ends")
    return lines


def model_card(parameters, name="driver"):
    missing = [p for p in PARAMETERS if p not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    values = " ".join(f"{p}={parameters[p]:.8g}" for p in PARAMETERS)
    return f".model {name} mintrip_model {values}"


def deck(parameters, cases, vdd):
    """One deck that runs every case side by side, each from its own sources."""
    names = [case.name for case in cases]
    if len(set(names)) != len(names) or not all(re.fullmatch(r"\w+", n) for n in names):
        raise ModelError("case names must be distinct words")
    stop = max(sequence(case).t_stop for case in cases)
    lines = [
        "mintrip driver model",
        f".param vdd={vdd:g}",
        "VVDD vdd 0 {vdd}",
        model_card(parameters),
        ".model switch_v0 actuator variant=0",
        ".model switch_v1 actuator variant=1",
        ".model switch_v2 actuator variant=2",
        ".model step_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e14)",     # the step, bench stimulus
    ]
    for case in cases:
        lines += _subcircuit(case)
        lines.append(f"X{case.name} vdd case_{case.name}")
    saved = " ".join(f"v(x{n}.{node})" for n in names for node in ("int", "stb", "comp"))
    lines += [
        ".option method=gear",
        f".save {saved}",
        ".control",
        f"tran 0.1u {stop:.9g} 0 0.5u",
        "set filetype=binary",
        "write model.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, workdir, name, timeout=600):
    """Runs a deck that writes NAME.raw, with the model and the actuator loaded; its waveforms."""
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is missing or older than {SOURCE.name}: run make")
    try:
        driverdeck.ngspice(text, workdir, name, osdi=(driverdeck.OSDI, OSDI), timeout=timeout)
    except driverdeck.SimulationError as error:
        raise ModelError(str(error)) from error
    return rawfile.read(Path(workdir) / f"{name}.raw")


def run(parameters, cases, workdir, vdd):
    """INT at the strobe and the diagnosis bit of each case, as {name: (vint, bit)}."""
    waves = simulate(deck(parameters, cases, vdd), workdir, "model")
    t = waves["time"]
    readings = {}
    for case in cases:
        x = f"x{case.name}".lower()
        vint = measure.value_at_edge(t, waves[f"v({x}.int)"], waves[f"v({x}.stb)"], vdd / 2)
        # the model's comparator is a tanh of 0.1 mV, so a step that lands on its threshold
        # reads between the levels; it is taken as the side it leans to
        comp = waves[f"v({x}.comp)"][-1]
        if not -0.01 * vdd < comp < 1.01 * vdd:
            raise ModelError(f"{case.name}: comparator output {comp:.3f} V outside the supply")
        bit = int(comp > 0.5 * vdd)
        readings[case.name] = (vint, bit)
    return readings


def reading(parameters, case, workdir, vdd):
    """INT at the strobe and the diagnosis bit of one case."""
    return run(parameters, [case], workdir, vdd)[case.name]
