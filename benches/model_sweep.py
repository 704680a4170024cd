"""Margin over series resistance and the trimmed threshold, on the driver's Verilog-A model fitted
at the corner; with --long, the trim code against the capacitance step as well, plotted."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import diagnosis, model  # noqa: E402
from scripts import driverdeck, measure, modeldeck, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RSER_MOHM = (0.2, 0.5, 1.0, 2.0)
RSER_MOHM_LONG = (0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)
ROUTINGS_PF = (0.5, 5.0)
VOLTAGES = (8.0, 10.0)
TRIM_CPAR_PF = 0.5
COARSE_FF = np.arange(0.0, 301.0, 5.0)
FINE_FF = 0.25


def margins(parameters, workdir, vdd, vhv, code, rsers):
    """Working minus the higher stuck reading for each series resistance and routing."""
    cases = {}
    for rser in rsers:
        for cpar_pf in ROUTINGS_PF:
            for variant, label in diagnosis.VARIANTS.items():
                name = f"{label}_{rser * 1000:.0f}k_{cpar_pf * 10:.0f}"
                cases[(rser, cpar_pf, variant)] = modeldeck.Case(
                    name, vhv=vhv, variant=variant, rser_ohm=rser * 1e6, cpar_pf=cpar_pf,
                    code=code)
    readings = modeldeck.run(parameters, list(cases.values()), workdir, vdd)
    result = {}
    for rser in rsers:
        for cpar_pf in ROUTINGS_PF:
            vint = {v: readings[cases[(rser, cpar_pf, v)].name] for v in diagnosis.VARIANTS}
            bits = {v: vint[v][1] for v in vint}
            result[(rser, cpar_pf)] = (measure.margin_mv(vint[0][0], [vint[1][0], vint[2][0]]),
                                       bits == diagnosis.EXPECTED)
            print(f"{rser:g} Mohm, {cpar_pf:g} pF, {vhv:g} V: INT "
                  + ", ".join(f"{diagnosis.VARIANTS[v]} {vint[v][0]:.4f} V diag {bits[v]}"
                              for v in vint), file=sys.stderr)
    return result


def bits_over_steps(parameters, workdir, vdd, vhv, code, cpar_pf, steps):
    cases = [modeldeck.Case(f"step_{i}", vhv=vhv, variant=1, cpar_pf=cpar_pf, code=code,
                            step_ff=float(step)) for i, step in enumerate(steps)]
    readings = modeldeck.run(parameters, cases, workdir, vdd)
    return [readings[case.name][1] for case in cases]


def flip_ff(parameters, workdir, vdd, vhv, code, cpar_pf):
    """Capacitance step at which the model's bit turns to 1: a coarse grid, then a fine one
    inside the coarse bracket."""
    coarse = measure.flip_from_grid(
        COARSE_FF, bits_over_steps(parameters, workdir, vdd, vhv, code, cpar_pf, COARSE_FF))
    half = 0.5 * (COARSE_FF[1] - COARSE_FF[0])
    fine = np.arange(coarse - half, coarse + half + FINE_FF / 2, FINE_FF)
    return measure.flip_from_grid(
        fine, bits_over_steps(parameters, workdir, vdd, vhv, code, cpar_pf, fine))


def trimmed_code(parameters, workdir, vdd):
    """The trim on the model: the lowest code that reads the reference as 0, and the trim's aim
    above it. The reference's charge is a 50 fF step onto a stuck-up switch's node behind 0.5 pF
    at the trim's VHV."""
    codes = range(1, trim.CODES - 1)
    cases = [modeldeck.Case(f"ref_{code}", vhv=trim.TRIM_VHV, variant=1, cpar_pf=TRIM_CPAR_PF,
                            code=code, step_ff=trim.REFERENCE_FF) for code in codes]
    readings = modeldeck.run(parameters, cases, workdir, vdd)
    bits = [readings[case.name][1] for case in cases]
    if bits[0] != 1 or 0 not in bits or 1 in bits[bits.index(0):]:
        raise trim.TrimError(f"the model reads the reference as {bits} over the codes")
    return codes[bits.index(0)] + trim.AIM_CODES


def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def long_sweep(parameters, workdir, vdd, code, out):
    """Every code's threshold at both voltages, and the margin over the long list of series
    resistances, written as CSV and plotted."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    thresholds = {}
    for vhv in VOLTAGES:
        for c in range(trim.CODES):
            thresholds[(vhv, c)] = flip_ff(parameters, workdir / f"code_{vhv:g}v_{c}", vdd, vhv,
                                           c, TRIM_CPAR_PF)
    with open(out / "threshold_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vhv_v", "code", "threshold_ff"])
        for (vhv, c), value in thresholds.items():
            writer.writerow([vhv, c, f"{value:.3f}"])

    swept = {vhv: margins(parameters, workdir / f"rser_{vhv:g}v", vdd, vhv, code, RSER_MOHM_LONG)
             for vhv in VOLTAGES}
    with open(out / "margin_rser.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vhv_v", "rser_mohm", "cpar_pf", "margin_mv", "bits_right"])
        for vhv, table in swept.items():
            for (rser, cpar_pf), (margin, right) in table.items():
                writer.writerow([vhv, rser, cpar_pf, f"{margin:.2f}", int(right)])

    figure, axes = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for vhv in VOLTAGES:
        axes.plot(range(trim.CODES), [thresholds[(vhv, c)] for c in range(trim.CODES)],
                  marker=".", label=f"VHV {vhv:g} V")
    axes.axvline(code, color="grey", linestyle="--", label=f"trimmed code {code}")
    axes.axhline(trim.REFERENCE_FF, color="grey", linestyle=":")
    finish(figure, axes, "trim code", "threshold (fF)",
           f"model, {corner}, {TRIM_CPAR_PF:g} pF, 1 Mohm", out / "model_threshold_code.png")

    figure, axes = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for vhv, table in swept.items():
        for cpar_pf in ROUTINGS_PF:
            axes.plot(RSER_MOHM_LONG, [table[(r, cpar_pf)][0] for r in RSER_MOHM_LONG],
                      marker=".", label=f"{vhv:g} V, {cpar_pf:g} pF")
    wrong = [(r, margin) for table in swept.values() for (r, _), (margin, right) in table.items()
             if not right]
    if wrong:
        axes.plot(*zip(*wrong), "kx", markersize=8, label="diagnosis wrong")
    axes.axhline(250, color="grey", linestyle="--", label="250 mV")
    finish(figure, axes, "series resistance (Mohm)", "working minus stuck (mV)",
           f"model, {corner}, trim code {code}", out / "model_margin_rser.png")
    print(f"long sweep written to {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--long", action="store_true", help="every code and more resistances")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vhv = float(os.environ["SIGNOFF_VHV"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    parameters = model.model_parameters(workdir / "fit", vhv, vdd)
    code = trimmed_code(parameters, workdir / "trim", vdd)
    print(f"model trim code {code}", file=sys.stderr)

    for (rser, cpar_pf), (margin, right) in margins(parameters, workdir / "rser", vdd, vhv, code,
                                                    RSER_MOHM).items():
        print(f"{rser:g} Mohm, {cpar_pf:g} pF: margin {margin:.1f} mV, bits "
              f"{'right' if right else 'WRONG'}", file=sys.stderr)
        print(f"margin_mv = {margin:.2f}")
        print(f"correct = {int(right)}")

    for cpar_pf in ROUTINGS_PF:
        threshold = flip_ff(parameters, workdir / f"threshold_{cpar_pf:g}", vdd, trim.TRIM_VHV,
                            code, cpar_pf)
        print(f"{cpar_pf:g} pF: trimmed threshold {threshold:.2f} fF", file=sys.stderr)
        print(f"threshold_ff = {threshold:.3f}")

    if args.long:
        long_sweep(parameters, workdir / "long", vdd, code,
                   ROOT / "build" / "model_sweep" / os.environ.get("SIGNOFF_CORNER", "corner"))


def checked_main():
    try:
        main()
    except (modeldeck.ModelError, model.fit.FitError) as error:
        raise driverdeck.SimulationError(str(error)) from error


if __name__ == "__main__":
    driverdeck.bench_main(checked_main, "model_sweep")
