"""One actuation of each actuator variant at 8.0 V and 10.0 V, at the corner signoff sets,
diagnosed and plotted."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import diagnosis  # noqa: E402
from scripts import driverdeck, measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "build" / "demo" / "demo_int.png"
CPAR_PF = 5.0
VOLTAGES = (8.0, 10.0)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = driverdeck.trimmed(workdir, vdd)["code"]
    print(f"trim_code = {code}")

    figure, panels = plt.subplots(1, len(VOLTAGES), figsize=(8.0, 3.2), dpi=100, sharey=True)
    for axes, vhv in zip(panels, VOLTAGES):
        for variant, label in diagnosis.VARIANTS.items():
            case = driverdeck.Case(f"demo_{label}_{vhv:g}v", vhv=vhv, variant=variant,
                                   cpar_pf=CPAR_PF, code=code)
            waves = driverdeck.run(case, workdir)
            t = waves["time"]
            vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
            bit = measure.logic_level(waves["v(diag)"][-1], vdd)
            print(f"{label}_{vhv:g}v_int_v = {vint:.4f}")
            print(f"{label}_{vhv:g}v_diag = {bit}")
            axes.plot((t - case.t_act) * 1e6, waves["v(xdut.int)"],
                      label=f"{label.replace('_', '-')}, diag {bit}")
            vth = waves["v(xdut.vth)"][-1]
        axes.axhline(vth, color="grey", linestyle="--", label=f"VTH, code {code}")
        axes.set_xlabel("time after act (us)")
        axes.set_title(f"{os.environ.get('SIGNOFF_CORNER', '')}, VHV {vhv:g} V, 1 Mohm, "
                       f"{CPAR_PF:g} pF", fontsize=9)
        axes.legend(fontsize=7, loc="upper left")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("INT (V)")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"plot written to {PLOT}", file=sys.stderr)


if __name__ == "__main__":
    driverdeck.bench_main(main, "demo")
