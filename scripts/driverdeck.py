"""Whole-driver decks for the command benches, run in ngspice with the sequencer in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from scripts import rawfile

ROOT = Path(__file__).resolve().parents[1]
SEQ_IMAGE = ROOT / "build" / "seq" / "mintrip_seq.vvp"
OSDI = ROOT / "build" / "osdi" / "actuator.osdi"

T_EN = 1e-6            # en rises
T_BLANK_COUNTS = 35    # the sequencer's counts, for decks that run without it
T_STROBE_COUNTS = 215
T_ACT = 15e-6          # act rises, once armed
T_ACT_CAL = 400e-6     # cal: SN starts near VHV after a wake and must sit at VR before the reference
T_CYCLE = 222e-6       # act to valid, with two cycles to spare
T_NOMINAL = 27.0       # the kit's TNOM, the only temperature at which a saved state loads right
SWEEP_SLOT = 2e-6      # ladder sweep: one code each slot
SAVED = ["v(xdut.int)", "v(xdut.vth)", "v(stb)", "v(valid)", "v(diag)", "v(armed)"]


class SimulationError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    vhv: float
    variant: int = 0                 # actuator: 0 working, 1 stuck-up, 2 stuck-down
    cpar_pf: float = 5.0
    cal: bool = False
    code: int = 32
    sweep: bool = False              # ladder sweep over every code before act
    step_ff: float = 0.0             # capacitance switched onto the actuator node
    step_delay: float = 100e-6       # after act
    temp: float | None = None        # None keeps the corner's temperature
    sources: dict = field(default_factory=dict)   # replaces a default source: vhv, en, act, clk
    extra: list = field(default_factory=list)
    saved: list = field(default_factory=lambda: list(SAVED))
    stop: float | None = None
    logic: str = "cosim"             # cosim: the sequencer in Icarus; pwl: its counts as sources
    recode: tuple | None = None      # (time, code): the trim code is written again at that time
    step_network: bool = False       # the step's switch and capacitor even with no step (branches)
    max_step: str | None = None      # None: 0.1u co-simulated, 0.5u with the counts (see deck)

    @property
    def t_act(self):
        return T_ACT_CAL if self.cal else T_ACT

    @property
    def t_stop(self):
        return self.stop if self.stop is not None else self.t_act + T_CYCLE

    def source(self, name, default):
        return self.sources.get(name, default)


def header(vhv, temp=None):
    """The corner's header from signoff, with VHV (and the temperature) set for this case."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"(?im)^\.param\s+vhv\s*=.*$", f".param vhv={vhv}", text)
    if count != 1:
        raise SimulationError("the header sets no single .param vhv")
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+.*$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header sets no single .temp")
    return text


def trim_sources(case):
    lines = []
    for bit, name in zip(range(5, -1, -1), ["t5", "t4", "t3", "t2", "t1", "t0"]):
        if case.sweep:
            points = ["0 0"]
            for code in range(64):
                level = "{vdd}" if (code >> bit) & 1 else "0"
                t0 = T_ACT + code * SWEEP_SLOT
                points.append(f"{t0 + 5e-9:.9g} {level} {t0 + SWEEP_SLOT:.9g} {level}")
            level = "{vdd}" if (case.code >> bit) & 1 else "0"
            points.append(f"{T_ACT + 64 * SWEEP_SLOT + 5e-9:.9g} {level}")
            points += recoded(case, bit)
            lines.append(f"V{name} {name}_src 0 PWL({' '.join(points)})")
        elif case.recode:
            level = "{vdd}" if (case.code >> bit) & 1 else "0"
            lines.append(f"V{name} {name}_src 0 PWL(0 {level} {' '.join(recoded(case, bit))})")
        else:
            level = "{vdd}" if (case.code >> bit) & 1 else "0"
            lines.append(f"V{name} {name}_src 0 {level}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def recoded(case, bit):
    """PWL points that take one trim bit from case.code to the code of case.recode, in 5 ns."""
    if not case.recode:
        return []
    when, code = case.recode
    old = "{vdd}" if (case.code >> bit) & 1 else "0"
    new = "{vdd}" if (code >> bit) & 1 else "0"
    return [f"{when:.9g} {old} {when + 5e-9:.9g} {new}"]


def pwl_sequence(case):
    """The sequencer's outputs at its counts, as bench stimulus: sources with standard-cell edges."""
    drv = case.t_act + 2.5e-6
    blank = drv + T_BLANK_COUNTS * 1e-6
    strobe = drv + T_STROBE_COUNTS * 1e-6
    keep_on = T_EN + 6e-6

    def step(*times):
        points = ["0 0"]
        level = 0
        for t in times:
            points.append(f"{t:.9g} {'{vdd}' if level else 0}")
            level = 1 - level
            points.append(f"{t + 2e-9:.9g} {'{vdd}' if level else 0}")
        return f"PWL({' '.join(points)})"

    never = []
    waves = {
        "rel": step(drv - 1e-6) if not case.cal else step(*never),
        "drv": step(drv) if not case.cal else step(*never),
        "keep": step(keep_on, blank),
        "run": step(blank),
        "arm": step(blank) if case.cal else step(*never),
        "refon": step(blank + 1e-6) if case.cal else step(*never),
        "stb": step(strobe, strobe + 1e-6),
        "byp": step(*never),
    }
    lines = []
    for name, wave in waves.items():
        lines += [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {name} 2k"]
    for name in ["d5", "d4", "d3", "d2", "d1", "d0"]:
        lines.append(f"V{name}_link t{name[1]} {name} 0")
    lines += ["Rvdds_load vdds 0 900k", "Cvdds_load vdds 0 20p"]
    return lines


def deck(case, netlist, klu=True):
    act = case.t_act
    # the sequencer's clock: the include's digital 1 MHz clock, or sources["clk"] through 1 kohm
    # and the sequencer's input threshold; the pwl logic has none, as an XSPICE device would
    # lower trtol to 1 for the whole deck
    if case.logic != "cosim":
        clock = []
    elif "clk" in case.sources:
        clock = ["Vclk clk_src 0 " + case.sources["clk"], "Rclk clk_src clk_in 1k",
                 ".model clk_in_bridge adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1n"
                 " fall_delay=1n)",
                 "Aclk_in [clk_in] [clk] clk_in_bridge"]
    else:
        clock = ["Vclk_gate clk_gate 0 {vdd}", "Xclk clk_gate clk mintrip_host_clock"]
    lines = [
        f"mintrip driver case {case.name}",
        header(case.vhv, case.temp),
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'mintrip_analog.spice'}",
        (ROOT / "benches" / "mintrip_seq_cosim.inc").read_text().replace("$ROOT", str(ROOT)),
        "",
        "* The comparator's floating tail rings under the trapezoidal rule.",
        ".option method=gear",
        *(["* KLU factors this matrix in less time than Sparse 1.3", ".option klu"] if klu else []),
        "",
        "* SUPPLIES",
        "VVHV vhv_src 0 " + case.source("vhv", "{vhv}"),
        "RVHV vhv_src vhv 10",
        "VVDD vdd_src 0 {vdd}",
        "RVDD vdd_src vdd 1",
        "",
        "* HOST",
        *clock,
        "Ven en_src 0 " + case.source("en", f"PWL(0 0 {T_EN:.9g} 0 {T_EN + 5e-9:.9g} {{vdd}})"),
        "Ren en_src en 1k",
        "Vrst rst_src 0 {vdd}",
        "Rrst rst_src rst_n 1k",
        "Vact act_src 0 " + case.source("act", f"PWL(0 0 {act:.9g} 0 {act + 5e-9:.9g} {{vdd}})"),
        "Ract act_src act 1k",
        "Vcal cal_src 0 " + case.source("cal", "{vdd}" if case.cal else "0"),
        "Rcal cal_src cal 1k",
        *trim_sources(case),
        "",
        "* SEQUENCER AND DRIVER",
        *(["Xseq clk rst_n por_n en act cal t5 t4 t3 t2 t1 t0 comp hv_ok guard vdds",
            "+ drv rel keep run arm refon stb d5 d4 d3 d2 d1 d0 byp armed diag valid mintrip_seq"]
          if case.logic == "cosim" else pwl_sequence(case)),
        "Xdut vhv vdd 0 out en drv rel keep run arm refon stb byp d5 d4 d3 d2 d1 d0",
        "+ comp hv_ok guard por_n vdds mintrip_analog",
        "",
        "* ROUTING AND SWITCH",
        "Rser out node 1meg",
        f"Cpar node 0 {case.cpar_pf}p",
        f".model switch_model actuator variant={case.variant}",
        "NACT node 0 switch_model",
    ]
    # the capacitance step is bench stimulus, put onto the actuator's node by an ideal switch
    if case.step_ff:
        on = act + case.step_delay
        lines += [
            f"Vstep step_ctl 0 PWL(0 0 {on:.9g} 0 {on + 10e-9:.9g} 1)",
            "Sstep node step_top step_ctl 0 step_switch",
            ".model step_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e14)",
            f"Cstep step_top 0 {case.step_ff}f",
            "Rstep step_top 0 1e12",
        ]
    elif case.step_network:
        # no step: the switch stays open, so that a branch with a step has the same circuit, and
        # its control has the same corners, so that a saved state holds the same breakpoints
        on = act + case.step_delay
        lines += [
            f"Vstep step_ctl 0 PWL(0 0 {on:.9g} 0 {on + 10e-9:.9g} 0)",
            "Sstep node step_top step_ctl 0 step_switch",
            ".model step_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e14)",
            "Cstep step_top 0 1f",
            "Rstep step_top 0 1e12",
        ]
    lines += case.extra
    saved = " ".join(case.saved if case.logic == "cosim" else
                     [v for v in case.saved if v not in ("v(valid)", "v(diag)", "v(armed)")] +
                     ["v(comp)"])
    # INT integrates the sense current through the window, and the step there sets its error:
    # against a run at 0.02 us, 0.5 us steps read a stuck actuator at 5 pF 4.6 mV high and the
    # working one 10 to 14 mV low. The analog clock's 5 ns edges used to hold the co-simulated cases' steps
    # near 0.2 us; at 0.1 us they read as close to the fine run as they did then. The counts as
    # sources keep 0.5 us, with which the trim and the threshold benches were taken.
    max_step = case.max_step or ("0.1u" if case.logic == "cosim" else "0.5u")
    lines += [
        "",
        f".save {saved}" if saved != "all" else "",
        ".control",
        f"tran 0.1u {case.t_stop:.9g} 0 {max_step}",
        "set filetype=binary",
        f"write {case.name}.raw {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(text, workdir, name, osdi=(OSDI,), timeout=900):
    """Runs deck text as NAME.sp in workdir, one thread, with the OSDI models loaded; its log.
    A run that fails or prints an error raises, and no older NAME.raw is left to be read."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
        + "".join(f"osdi '{model}'\n" for model in osdi))
    (workdir / f"{name}.sp").write_text(text)
    (workdir / f"{name}.raw").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)\berror\b|aborted|too small|unable to open", log):
        raise SimulationError(f"{name}: ngspice failed, see {workdir / name}.log")
    return log


def run(case, workdir, timeout=900):
    """Simulate one case in workdir and return its waveforms."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    ngspice(deck(case, netlist), workdir, case.name, timeout=timeout)
    raw = Path(workdir) / f"{case.name}.raw"
    waves = rawfile.read(raw)
    if case.logic == "pwl":
        waves["v(diag)"] = waves["v(comp)"]
    if waves["time"][-1] < 0.999 * case.t_stop:
        raise SimulationError(f"{case.name}: the run stopped at {waves['time'][-1]:g} s")
    return waves


# SNAPSHOTS
# A run of a pwl case can save its state (ngspice's snsave) at times before anything that its
# branches change; a branch loads one of those states into its own deck (snload) and runs on from
# there, without the operating point and what came before. A branch must differ from the run only
# after the saved time and only in values (a source's waveform, a capacitor), never in its devices
# or nodes, and it keeps the run's solver settings. A source's corners are breakpoints that ngspice
# sets one ahead as it passes them, so a branch's sources need the run's corners (flat ones where
# the run has no change), and a state is best saved at a corner, where a stop adds none. ngspice
# saves no XSPICE state, so the cosim logic cannot branch, and it loads no KLU matrix, so these
# decks keep the default solver. It lowers the case of the file names in its commands, so the
# snapshots and a branch's circuit have lower-case names.

def snapshot(name, index):
    """File of the index-th state (from 1) that the run NAME saved."""
    return f"{name.lower()}.{index}.snap"


def saving_deck(text, name, save=(), start=None):
    """Deck text that saves the state at each time in `save` as snapshot(name, 1), ...; with
    start = (run, index), a script that loads the index-th state of the run into the circuit part
    of the deck, written to NAME.cir (lower case), and runs on. Returns (text, circuit or None)."""
    parts = re.split(r"(?m)^\.control$|^\.endc$", text)
    if len(parts) != 3:
        raise SimulationError(f"{name}: the deck has no single control block")
    head, control, tail = parts
    lines = control.split("\n")
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(tran) != 1:
        raise SimulationError(f"{name}: the deck has no single tran line to save or branch")
    circuit = f"{name.lower()}.cir"
    run = [f"snload {circuit} {snapshot(*start)}"] if start else []
    run += [f"stop when time = {at:.9g}" for at in save]
    run += ["resume"] if start else [lines[tran[0]]]
    for k in range(1, len(save) + 1):
        run += [f"snsave {snapshot(name, k)}", "resume"]
    control = "\n".join(lines[:tran[0]] + run + lines[tran[0] + 1:])
    if start is None:
        return f"{head}.control{control}.endc{tail}", None
    return f"*ng_script\n.control{control}quit\n.endc\n", head + ".end\n"


def run_pwl(case, workdir, save=(), start=None, timeout=900):
    """Simulate a pwl case in workdir and return its waveforms, saving its state at each time in
    `save` (see snapshot()). With start = (run, index, departs) it is a branch: it starts from the
    index-th state that the run saved, and departs from that run at `departs` (s) or later; its
    waveforms then begin at the saved time."""
    if case.logic != "pwl":
        raise SimulationError(f"{case.name}: only a pwl case can save its state or branch")
    temp = case.temp if case.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    if start is not None and temp != T_NOMINAL:
        # snload keeps the devices' parameters at TNOM, so away from 27 C a branch drifts to
        # another VTH (6 mV at 85 C); the case runs whole from power-up instead
        start = None
    workdir = Path(workdir)
    for k in range(1, len(save) + 1):
        (workdir / snapshot(case.name, k)).unlink(missing_ok=True)
    # Sparse, not KLU: ngspice loads a saved state (snload) only into its default solver
    text = deck(case, os.environ["SIGNOFF_NETLIST"], klu=False)
    text, circuit = saving_deck(text, case.name, save, start and start[:2])
    if circuit is not None:
        (workdir / f"{case.name.lower()}.cir").write_text(circuit)
    log = ngspice(text, workdir, case.name, timeout=timeout)
    if start is not None:
        run, index, departs = start
        if re.search(r"(?i)but got|size for vector|different version|no circuit|setup fncts",
                     log):
            raise SimulationError(f"{case.name}: the state that {run} saved did not load, "
                                  "see its log")
    saved = len(re.findall(r"(?m)^Snapshot saved to ", log))
    if saved != len(save):
        raise SimulationError(f"{case.name}: ngspice saved {saved} of {len(save)} states, "
                              "see its log")
    waves = rawfile.read(workdir / f"{case.name}.raw")
    waves["v(diag)"] = waves["v(comp)"]
    if waves["time"][-1] < 0.999 * case.t_stop:
        raise SimulationError(f"{case.name}: the run stopped at {waves['time'][-1]:g} s")
    if start is not None:
        saved_at = branch_start(rawfile.read(workdir / f"{run}.raw")["time"], waves["time"])
        if saved_at > departs * (1 + 1e-9):
            raise SimulationError(f"{case.name}: the state of {run} was saved at {saved_at:g} s, "
                                  f"after {departs:g} s where the branch departs from it")
    return waves


def branch_start(run_times, branch_times):
    """Time at which a branch's state was saved: the run's last time point before the branch's
    first one (a branch's waveforms begin after the saved point)."""
    run_times = np.asarray(run_times, dtype=float)
    earlier = run_times[run_times < branch_times[0]]
    if not earlier.size:
        raise SimulationError("the branch begins before the run that it branches from")
    return float(earlier[-1])


def reading_of(waves, vdd):
    """INT and VTH at the strobe's rising edge, and the diagnosis bit at the end of the run."""
    from scripts import measure

    t = waves["time"]
    vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    vth = measure.value_at_edge(t, waves["v(xdut.vth)"], waves["v(stb)"], vdd / 2)
    bit = measure.logic_level(waves["v(diag)"][-1], vdd)
    return vint, vth, bit


def strobe_reading(case, workdir, vdd):
    """INT and VTH at the strobe's rising edge, and the diagnosis bit at the end of the run."""
    from scripts import measure

    waves = run(case, workdir)
    t = waves["time"]
    vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    vth = measure.value_at_edge(t, waves["v(xdut.vth)"], waves["v(stb)"], vdd / 2)
    bit = measure.logic_level(waves["v(diag)"][-1], vdd)
    return vint, vth, bit


def trimmed(workdir, vdd, variant=0):
    """Production trim of one die: cal mode at 10.0 V and 27 C, the sequencer's counts as sources.

    The ladder sweep's run saves its state 1 us before act, and each code that the search asks for
    is written there in a branch of that run, in place of a run of its own from power-up."""
    from scripts import trim

    saved = f"trim_v{variant}_32_1"
    departs = T_ACT_CAL - 1e-6

    def simulate(code, sweep):
        # the sweep's run writes code 32 again, so that its saved state holds the breakpoints
        case = Case(saved if sweep else f"trim_v{variant}_{code}_0", vhv=trim.TRIM_VHV,
                    variant=variant, cal=True, code=32, sweep=True, temp=trim.TRIM_TEMP,
                    logic="pwl", recode=(departs, 32 if sweep else code))
        if sweep:
            return run_pwl(case, workdir, save=[departs])
        return run_pwl(case, workdir, start=(saved, 1, departs))

    return trim.search(simulate, vdd, T_ACT, SWEEP_SLOT)


def bench_main(main, name):
    """Runs a command bench; a failed simulation, measure or trim exits non-zero."""
    from scripts import measure, netlist, trim

    try:
        main()
    except (SimulationError, measure.MeasureError, trim.TrimError, netlist.NetlistError,
            KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
