"""Threshold in fF after the trim search and at mid-scale, behind 0.5 pF and 5 pF of routing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure  # noqa: E402

ROUTINGS_PF = (0.5, 5.0)
STEPS_FF = (0.0, 100.0)
GALLOP_FF = 3.0
RESOLUTION_FF = 1.5
VHV = 10.0


def reading(workdir, vdd, code, cpar_pf, step_ff):
    case = driverdeck.Case(f"step_{cpar_pf:g}pF_{step_ff:.1f}fF", vhv=VHV, variant=1,
                           cpar_pf=cpar_pf, code=code, step_ff=step_ff, logic="pwl")
    return driverdeck.strobe_reading(case, workdir, vdd)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    result = driverdeck.trimmed(workdir, vdd)
    code = result["code"]
    print(f"trim code {code}", file=sys.stderr)

    for cpar_pf in ROUTINGS_PF:
        readings = [reading(workdir, vdd, code, cpar_pf, step) for step in STEPS_FF]
        vints = [r[0] for r in readings]
        # the linear reading, with the comparator's offset from the trim's bit walk, starts the
        # search; the figure is where the comparator's bit flips
        estimate = measure.threshold_ff(STEPS_FF, vints, result["v_flip"])
        trimmed = measure.flip_point(
            lambda step: reading(workdir, vdd, code, cpar_pf, step)[2], estimate,
            step=GALLOP_FF, resolution=RESOLUTION_FF)
        untrimmed = measure.threshold_ff(STEPS_FF, vints, result["table"][32] + result["offset"])

        print(f"{cpar_pf:g} pF: linear {estimate:.2f} fF, bit flips at {trimmed:.2f} fF, "
              f"mid-scale {untrimmed:.2f} fF",
              file=sys.stderr)
        print(f"trimmed_ff = {trimmed:.3f}")
        print(f"untrimmed_ff = {untrimmed:.3f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "threshold")
