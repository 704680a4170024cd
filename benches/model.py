"""INT at the strobe on the driver's Verilog-A model and on the transistors, the model fitted from
block runs at the same corner."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, fit, measure, modeldeck, rawfile, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = {0: "working", 1: "stuck_up", 2: "stuck_down"}
ROUTINGS_PF = (0.5, 5.0)
SUPPLIES = (8.0, 10.0)
CODE = 32
WORKERS = 2

# The model is fitted on the sense fixture's legs (stuck behind 0.5 pF and 5 pF and working behind
# 0.5 pF, at each supply, INT held) and judged on the whole driver's cases whose variant, routing
# and supply no leg has: the stuck-down switch behind both routings and the working one behind 5 pF.
# The cases that share a leg's conditions are printed beside them but judge nothing.
LEGS = [(vhv, variant, cpar_pf) for vhv in SUPPLIES for variant, cpar_pf in ((1, 0.5), (1, 5.0),
                                                                            (0, 0.5))]
INT_HELD = 0.1
# the mirror leg's load steps, each held until the given time, and its KEEP pulse
MIRROR_LOADS = ((1e-6, 60e-6), (100e-9, 140e-6), (10e-9, None))
MIRROR_KEEP = (120e-6, 140e-6)
RAMPS = (10e-9, 3e-9)              # integrator ramps up to RAMP_STOPS; a third has no input
CLAMP_CURRENTS = (1e-6, 10e-6)     # forced into INT until the clamp holds it
RUN_OPENS = 10e-6
RAMP_STOPS = 140e-6
INTEG_STOP = 240e-6

# design values that no block run sets: MP and MN pass a few uA against 1 Mohm, the OTA takes G at
# most 3 V below VHV, and the comparator's decision is sharp
DESIGN = {"vsg_max": 3.0, "r_mp": 5e3, "r_mn": 5e3, "r_reset": 1e3, "v_res": 1e-4}

# the loop's parameters fitted on the sense fixture: their ranges, and their starting values from the
# design (a 30 nA tail floor and a fortieth of M1's current on about 1 pF of G, CM of 1.4 pF, and a
# sink of twelve copies of the OTA's imbalance)
LOOP_RANGE = {"sr_floor": (1e3, 1e7), "sr_adapt": (1e8, 1e13), "k_miller": (0.1, 30.0),
              "v_lin": (0.005, 0.2), "c_sn": (0.3e-12, 5e-12), "i_sink": (1e-9, 1e-6)}
LOOP_START = {"sr_floor": 3e4, "sr_adapt": 2.5e10, "k_miller": 1.4, "v_lin": 0.07, "c_sn": 1.4e-12,
              "i_sink": 1.2e-7}
LOOP_ITERATIONS = 120


# BLOCK DECKS

def _header(vhv):
    return driverdeck.header(vhv) + f"\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def _sequence_lines(vhv):
    case = driverdeck.Case("fixture", vhv=vhv, logic="pwl")
    return [*driverdeck.trim_sources(case), *driverdeck.pwl_sequence(case)], case.t_stop


def sense_deck(vhv):
    sources, stop = _sequence_lines(vhv)
    lines = [
        "mintrip sense block with its bias, level shifters, output and reference",
        _header(vhv),
        "VVHV vhv 0 {vhv}",
        *[f"VVHV{k} vhv{k} 0 {supply:g}" for k, supply in enumerate(SUPPLIES)],
        "VVDD vdd 0 {vdd}",
        f"VPD pd_n 0 PWL(0 0 {driverdeck.T_EN:.9g} 0 {driverdeck.T_EN + 5e-9:.9g} {{vdd}})",
        *sources,
        "",
        "* LEG",
        ".subckt leg vhv vdd pd_n drv rel keep byp refon arm int node sn",
        "XB vdd vhv 0 pd_n nb nbc vr il ig hv_ok mintrip_bias",
        "XLSA vhv 0 drv gp mintrip_lshift",
        "XLSB vhv 0 refon gr mintrip_lshift",
        "XLSC vhv 0 byp gb mintrip_lshift",
        "XS vhv sn int vr nb nbc keep 0 sn mintrip_sense",
        "XO vhv sn gp gb rel out 0 vdd mintrip_out",
        "XR vhv sn gr arm 0 vdd mintrip_ref",
        "Rser out node 1meg",
        ".ends leg",
        ".model switch_v0 actuator variant=0",
        ".model switch_v1 actuator variant=1",
    ]
    saved = ["v(keep)", "v(stb)"]
    for k, (supply, variant, cpar_pf) in enumerate(LEGS, 1):
        lines += [
            f"X{k} vhv{SUPPLIES.index(supply)} vdd pd_n drv rel keep byp refon arm int{k} node{k} "
            f"sn{k} leg",
            f"VI{k} int{k} 0 {INT_HELD}",
            f"C{k} node{k} 0 {cpar_pf:g}p",
            f"N{k} node{k} 0 switch_v{variant}",
        ]
        saved += [f"v(sn{k})", f"v(x{k}.vr)", f"v(x{k}.xs.g)", f"i(vi{k})"]
    points = ["0", f"{MIRROR_LOADS[0][0]:g}"]
    for (current, until), (following, _) in zip(MIRROR_LOADS, MIRROR_LOADS[1:]):
        points += [f"{until:.9g}", f"{current:g}", f"{until + 1e-6:.9g}", f"{following:g}"]
    rise, fall = MIRROR_KEEP
    lines += [
        "",
        "* MIRROR LEG",
        "* SN loaded by a current alone; KEEP high for a while at the middle load",
        "XBM vdd vhv 0 pd_n nbm nbcm vrm ilm igm hv_okm mintrip_bias",
        "XSM vhv snm intm vrm nbm nbcm keepm 0 snm mintrip_sense",
        f"ILM snm 0 PWL({' '.join(points)})",
        f"VKM keepm 0 PWL(0 0 {rise:.9g} 0 {rise + 5e-9:.9g} {{vdd}} {fall:.9g} {{vdd}} "
        f"{fall + 5e-9:.9g} 0)",
        f"VIM intm 0 {INT_HELD}",
        "",
        ".option method=gear",
        ".option klu",
        f".save {' '.join(saved)} i(vim) v(snm) v(vrm) v(xsm.g)",
        ".control",
        f"tran 0.1u {stop:.9g} 0 0.25u",
        "set filetype=binary",
        "write sense.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integ_deck():
    lines = [
        "mintrip integrator with the comparator on INT",
        _header(float(os.environ["SIGNOFF_VHV"])),
        "VVDD vdd 0 {vdd}",
        f"VRUN run_src 0 PWL(0 0 {RUN_OPENS:.9g} 0 {RUN_OPENS + 2e-9:.9g} {{vdd}})",
        "RRUN run_src run 2k",
        "VCK clk 0 0",
        "",
        "* INT AND ITS LOAD",
        "* the comparator's INN sits on a ladder-like tap with its 2 pF",
        ".subckt loaded int run vdd clk",
        "XI int run 0 vdd mintrip_integ",
        "VN tap 0 0.4",
        "RN tap vth 100k",
        "XCN vth 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        "XC vdd 0 int vth clk q mintrip_comp",
        ".ends loaded",
    ]
    for k, current in enumerate(RAMPS, 1):
        lines += [f"X{k} int{k} run vdd clk loaded",
                  f"IIN{k} 0 int{k} PWL(0 {current:g} {RAMP_STOPS:.9g} {current:g} "
                  f"{RAMP_STOPS + 1e-9:.9g} 0)"]
    for k, current in enumerate(CLAMP_CURRENTS, 1):
        lines += [f"XC{k} clamp{k} run vdd clk loaded", f"ICL{k} 0 clamp{k} {current:g}"]
    lines += [
        "X0 int0 run vdd clk loaded",
        "",
        ".option method=gear",
        ".option klu",
        f".save {' '.join(f'v(int{k})' for k in range(len(RAMPS) + 1))} "
        f"{' '.join(f'v(clamp{k})' for k in range(1, len(CLAMP_CURRENTS) + 1))}",
        ".control",
        f"tran 0.1u {INTEG_STOP:.9g} 0 0.5u",
        "set filetype=binary",
        "write integ.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ladder_deck():
    case = driverdeck.Case("ladder", vhv=10.0, sweep=True, logic="pwl")
    lines = [
        "mintrip ladder fed by the bias block's IL, swept over every code at each supply",
        _header(float(os.environ["SIGNOFF_VHV"])),
        "VVDD vdd 0 {vdd}",
        f"VPD pd_n 0 PWL(0 0 {driverdeck.T_EN:.9g} 0 {driverdeck.T_EN + 5e-9:.9g} {{vdd}})",
        *driverdeck.trim_sources(case),
    ]
    saved = []
    for vhv in SUPPLIES:
        k = f"{vhv:g}".replace(".", "p")
        lines += [
            f"VH{k} vhv{k} 0 {vhv:g}",
            f"XB{k} vdd vhv{k} 0 pd_n nb{k} nbc{k} vr{k} il{k} ig{k} hv_ok{k} mintrip_bias",
            f"XD{k} vdd 0 il{k} pd_n t0 t1 t2 t3 t4 t5 vth{k} mintrip_dac",
        ]
        saved += [f"v(vth{k})", f"v(vr{k})"]
    stop = driverdeck.T_ACT + (trim.CODES + 1) * driverdeck.SWEEP_SLOT
    lines += [
        ".option klu",
        f".save {' '.join(saved)}",
        ".control",
        f"tran 0.1u {stop:.9g} 0 0.5u",
        "set filetype=binary",
        "write ladder.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comp_deck():
    """The comparator's own offset bench, run here at the corner."""
    body = (ROOT / "benches" / "mintrip_comp_offset.sp").read_text().split("\n", 1)[1]
    return "mintrip comparator offset\n" + _header(float(os.environ["SIGNOFF_VHV"])) + body


def run_deck(text, workdir, name, timeout=900):
    """Runs a block deck; its waveforms if it writes NAME.raw, else its printout."""
    log = driverdeck.ngspice(text, workdir, name, timeout=timeout)
    return rawfile.read(Path(workdir) / f"{name}.raw") if f"write {name}.raw" in text else log


# FITS

def edges(waves, vdd):
    """KEEP's fall (the window opens) and the strobe's rise."""
    t = waves["time"]
    opens = measure.crossings(t, waves["v(keep)"], vdd / 2, "fall")
    strobe = measure.crossings(t, waves["v(stb)"], vdd / 2, "rise")
    if len(opens) != 1 or len(strobe) != 1:
        raise measure.MeasureError("the fixture's KEEP and strobe edges are not single")
    return float(opens[0]), float(strobe[0])


def leg_features(t, sn, vr, i_int, beta, opens, strobe):
    """What the loop fit matches: the mirror's charge over the window (C) and SN - VR (V) at the
    window's start, and 10 us and 25 us into it."""
    q = fit.charge(t, i_int, opens, strobe) / beta
    error = np.asarray(sn) - np.asarray(vr)
    samples = [float(np.interp(x, t, error)) for x in (opens - 1e-6, opens + 10e-6, opens + 25e-6)]
    return q, samples


def fit_sense(waves, vhv, vdd):
    t = waves["time"]
    opens, strobe = edges(waves, vdd)
    found = {}

    # MIRROR LEG
    # each load's last 20 us, and the last 8 us of KEEP's pulse
    ends = [until if until else t[-1] for _, until in MIRROR_LOADS]
    ends[1] = MIRROR_KEEP[0]
    held = [(end - 20e-6, end - 0.5e-6) for end in ends]
    currents = [fit.mean_over(t, waves["i(vim)"], *span) for span in held]
    ratios = [i / load for i, (load, _) in zip(currents, MIRROR_LOADS)]
    found["beta"] = float(np.mean(ratios[:2]))
    vsg = [vhv - fit.mean_over(t, waves["v(xsm.g)"], *span) for span in held]
    law, law_error = fit.m1_law(vsg, np.array(currents) / found["beta"])
    found.update(law)
    found["v_off"] = (fit.mean_over(t, waves["v(snm)"], *held[1]) -
                      fit.mean_over(t, waves["v(vrm)"], *held[1]))
    keeping = (MIRROR_KEEP[1] - 8e-6, MIRROR_KEEP[1] - 0.5e-6)
    found["i_keep"] = (fit.mean_over(t, waves["i(vim)"], *keeping) - currents[1]) / found["beta"]

    # FIXTURE LEGS
    # the window's end: M1 sits at its clamp and INT sees the mirror's leakage alone
    legs = {k: {"sn": waves[f"v(sn{k})"], "vr": waves[f"v(x{k}.vr)"],
                "vsg": supply - waves[f"v(x{k}.xs.g)"], "i": waves[f"i(vi{k})"]}
            for k, (supply, _, _) in enumerate(LEGS, 1)}
    stuck = [k for k, (supply, variant, _) in enumerate(LEGS, 1) if variant and supply == vhv]
    late = (strobe - 60e-6, strobe - 1e-6)
    inside = (t > late[0]) & (t < late[1])
    found["vsg_min"] = float(min(np.min(legs[k]["vsg"][inside]) for k in stuck))
    # M1's own current at the clamp is part of what INT sees then, and SN's leakage takes it,
    # since SN stands still
    clamped = fit.m1_current(found["vsg_min"], **law)
    found["i_int_leak"] = float(np.mean([fit.mean_over(t, legs[k]["i"], *late) for k in stuck])
                                - found["beta"] * clamped)
    found["i_sn_leak"] = clamped

    features = [leg_features(t, legs[k]["sn"], legs[k]["vr"], legs[k]["i"], found["beta"],
                             opens, strobe) for k in legs]
    return found, features, law_error, ratios


def model_fixture_deck(parameters, vhv):
    """The sense fixture with the model in place of the blocks."""
    sources, stop = _sequence_lines(vhv)
    lines = [
        "mintrip model on the sense fixture",
        f".param vdd={float(os.environ['SIGNOFF_VDD']):g}",
        "VVDD vdd 0 {vdd}",
        *[f"VVHV{k} vhv{k} 0 {supply:g}" for k, supply in enumerate(SUPPLIES)],
        *sources,
        modeldeck.model_card(parameters),
        ".model switch_v0 actuator variant=0",
        ".model switch_v1 actuator variant=1",
    ]
    saved = ["v(keep)", "v(stb)"]
    for k, (supply, variant, cpar_pf) in enumerate(LEGS, 1):
        lines += [
            f"NDRV{k} vhv{SUPPLIES.index(supply)} vdd 0 out{k} drv rel keep vdd stb d5 d4 d3 d2 d1 d0"
            f" comp{k} sn{k} g{k} int{k} vth{k} driver",
            f"VI{k} int{k} 0 {INT_HELD}",
            f"Rser{k} out{k} node{k} 1meg",
            f"C{k} node{k} 0 {cpar_pf:g}p",
            f"N{k} node{k} 0 switch_v{variant}",
        ]
        saved += [f"v(sn{k})", f"i(vi{k})"]
    lines += [
        ".option method=gear",
        f".save {' '.join(saved)}",
        ".control",
        f"tran 0.1u {stop:.9g} 0 0.5u",
        "set filetype=binary",
        "write fixture.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_loop(parameters, targets, vhv, vdd, workdir):
    """The loop's rates, SN's capacitance and the sink for which the model on the sense fixture
    gives the blocks' window charge and SN, by a fixed number of simplex steps. Each parameter
    moves in the log of its range."""
    names = list(LOOP_RANGE)
    low = np.log([LOOP_RANGE[n][0] for n in names])
    span = np.log([LOOP_RANGE[n][1] for n in names]) - low
    vr = [supply - parameters["vr_drop"] - parameters["vr_slope"] * (supply - 10.0)
          for supply, _, _ in LEGS]

    def values(x):
        return dict(zip(names, np.exp(low + span / (1.0 + np.exp(-np.asarray(x)))).tolist()))

    def trial(x):
        waves = modeldeck.simulate(model_fixture_deck(dict(parameters, **values(x)), vhv), workdir,
                                   "fixture")
        t = waves["time"]
        opens, strobe = edges(waves, vdd)
        return [leg_features(t, waves[f"v(sn{k})"], np.full_like(t, vr[k - 1]),
                             waves[f"i(vi{k})"], parameters["beta"], opens, strobe)
                for k in range(1, len(LEGS) + 1)]

    def cost(x):
        try:
            features = trial(x)
        except (modeldeck.ModelError, rawfile.RawFileError, measure.MeasureError):
            return np.inf
        total = 0.0
        for (q, samples), (q_block, samples_block) in zip(features, targets):
            total += ((q - q_block) / (2e-15 + 0.005 * abs(q_block))) ** 2
            total += sum(((a - b) / 5e-3) ** 2 for a, b in zip(samples, samples_block))
        return total

    fraction = (np.log([LOOP_START[n] for n in names]) - low) / span
    start = np.log(fraction / (1.0 - fraction))
    best, value = fit.nelder_mead(cost, start, [1.0] * len(names), LOOP_ITERATIONS)
    return values(best), value, trial(best)


def fit_blocks(workdir, blocks, vhv, vdd):
    parameters = dict(DESIGN)

    waves = blocks["ladder"]
    t = waves["time"]
    tables, references = {}, {}
    for supply in SUPPLIES:
        k = f"{supply:g}".replace(".", "p")
        tables[supply] = trim.ladder_table(t, waves[f"v(vth{k})"], driverdeck.T_ACT,
                                           driverdeck.SWEEP_SLOT)
        references[supply] = fit.mean_over(t, waves[f"v(vr{k})"], driverdeck.T_ACT, t[-1])
    law, ladder_deviation = fit.ladder(tables)
    parameters.update(law)
    parameters["vr_drop"], parameters["vr_slope"] = fit.reference(references)

    offsets = [float(x) * 1e-3 for x in re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", blocks["comp"])]
    if len(offsets) != 2:
        raise measure.MeasureError(f"the offset bench printed {len(offsets)} offsets, not 2")
    parameters["v_os0"], parameters["v_os1"] = fit.offset(dict(zip((0.1, 0.75), offsets)))

    waves = blocks["integ"]
    t = waves["time"]
    held = [fit.mean_over(t, waves[f"v(clamp{k})"], INTEG_STOP - 20e-6, INTEG_STOP) - vdd
            for k in range(1, len(CLAMP_CURRENTS) + 1)]
    parameters.update(fit.clamp(held, CLAMP_CURRENTS))

    # the sense fixture holds INT, so the loop is fitted before the integrator's own terms
    sense, targets, law_error, ratios = fit_sense(blocks["sense"], vhv, vdd)
    parameters.update(sense, g_int_leak=0.0, c_int=2e-12, c_int_v=0.0, v_ped=0.0)
    loop, cost, features = fit_loop(parameters, targets, vhv, vdd, Path(workdir) / "fixture")
    parameters.update(loop)

    runs = [(waves[f"v(int{k})"], current * np.clip(t, RUN_OPENS, RAMP_STOPS) - current * RUN_OPENS)
            for k, current in enumerate(RAMPS, 1)]
    runs.append((waves["v(int0)"], np.zeros_like(t)))
    c_int, c_int_v, g_int_leak, int_leak = fit.integrator(t, runs, RUN_OPENS)
    parameters.update(c_int=c_int, c_int_v=c_int_v, g_int_leak=g_int_leak)
    parameters["v_ped"] = float(np.interp(RUN_OPENS + 5e-6, t, waves["v(int0)"]))
    # the mirror's leakage and the integrator's own current at 0 V both enter INT
    parameters["i_int_leak"] += int_leak

    print(f"ladder: {ladder_deviation * 1e3:.2f} mV largest deviation from the law; "
          f"M1 law: {law_error:.3f} rms in ln(I); mirror: "
          f"{', '.join(f'{r:.4f} at {load * 1e9:g} nA' for r, (load, _) in zip(ratios, MIRROR_LOADS))}; "
          f"integrator leakage {g_int_leak * 1e12:.1f} pS and {int_leak * 1e12:.2f} pA in",
          file=sys.stderr)
    for k, ((q, sn), (q_block, sn_block)) in enumerate(zip(features, targets), 1):
        print(f"fixture leg {k}: window charge {q * 1e15:.1f} fC model, {q_block * 1e15:.1f} fC "
              f"block; SN - VR {' '.join(f'{x * 1e3:.1f}' for x in sn)} mV model, "
              f"{' '.join(f'{x * 1e3:.1f}' for x in sn_block)} mV block", file=sys.stderr)
    print(f"loop fit cost {cost:.3g}", file=sys.stderr)
    return parameters


# CASES

def cases():
    result = []
    for vhv in SUPPLIES:
        for cpar_pf in ROUTINGS_PF:
            for variant, label in VARIANTS.items():
                name = f"{label}_{cpar_pf:g}pF_{vhv:g}V".replace(".", "p")
                result.append(modeldeck.Case(name, vhv=vhv, variant=variant, cpar_pf=cpar_pf,
                                             code=CODE))
    return result


def fitted(case):
    """True for a case whose supply, variant and routing a fixture leg shares."""
    return (case.vhv, case.variant, case.cpar_pf) in LEGS


def transistors(case, workdir, vdd):
    # modeldeck.sequence gives the transistors the sequencer's counts as sources, as the model
    # has them, so that both see exactly the same timing; the driver deck's series resistor is
    # fixed at 1 Mohm
    if case.rser_ohm != 1.0e6:
        raise driverdeck.SimulationError(f"{case.name}: the driver deck has 1 Mohm in series")
    timed = modeldeck.sequence(case)
    waves = driverdeck.run(timed, Path(workdir) / case.name)
    t = waves["time"]
    return measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)


def block_jobs(workdir, vhv):
    blockdir = Path(workdir) / "blocks"
    return {"sense": lambda: run_deck(sense_deck(vhv), blockdir / "sense", "sense"),
            "integ": lambda: run_deck(integ_deck(), blockdir / "integ", "integ"),
            "ladder": lambda: run_deck(ladder_deck(), blockdir / "ladder", "ladder"),
            "comp": lambda: run_deck(comp_deck(), blockdir / "comp", "comp")}


def model_parameters(workdir, vhv, vdd):
    """The model's parameters at the corner that signoff sets, from its block runs."""
    with ThreadPoolExecutor(WORKERS) as pool:
        pending = {name: pool.submit(job) for name, job in block_jobs(workdir, vhv).items()}
        blocks = {name: future.result() for name, future in pending.items()}
    return fit_blocks(workdir, blocks, vhv, vdd)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vhv = float(os.environ["SIGNOFF_VHV"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    with ThreadPoolExecutor(WORKERS) as pool:
        pending = {name: pool.submit(job) for name, job in block_jobs(workdir, vhv).items()}
        measured = {case.name: pool.submit(transistors, case, workdir / "transistors", vdd)
                    for case in cases()}
        blocks = {name: future.result() for name, future in pending.items()}
        readings = {name: future.result() for name, future in measured.items()}

    parameters = fit_blocks(workdir, blocks, vhv, vdd)
    print("fitted: " + " ".join(f"{name}={parameters[name]:.5g}" for name in modeldeck.PARAMETERS),
          file=sys.stderr)

    modelled = modeldeck.run(parameters, cases(), workdir / "model", vdd)
    for case in cases():
        vint_model, bit = modelled[case.name]
        error = (vint_model - readings[case.name]) * 1e3
        role = "fit" if fitted(case) else "judged"
        print(f"{case.name} ({role}): INT {vint_model * 1e3:.2f} mV model, "
              f"{readings[case.name] * 1e3:.2f} mV transistors, diag {bit}", file=sys.stderr)
        print(f"{'fit_error_mv' if fitted(case) else 'vint_error_mv'} = {abs(error):.3f}")


def checked_main():
    try:
        main()
    except (fit.FitError, modeldeck.ModelError, rawfile.RawFileError) as error:
        raise driverdeck.SimulationError(str(error)) from error


if __name__ == "__main__":
    driverdeck.bench_main(checked_main, "model")
