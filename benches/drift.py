"""Threshold of one die trimmed at 10.0 V and 27 C, then read at 8.0 V and at 0 C and 85 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure  # noqa: E402

CPAR_PF = 0.5
STEPS_FF = (0.0, 100.0)
RESOLUTION_FF = 0.75    # the bracket of a 3 fF gallop bisected to 1 fF
SEARCH_LIMIT = 12       # runs of the flip search
CONDITIONS = {            # figure name: (VHV, temperature)
    "threshold_10v_27c_ff": (10.0, 27.0),
    "threshold_8v_27c_ff": (8.0, 27.0),
    "threshold_10v_0c_ff": (10.0, 0.0),
    "threshold_10v_85c_ff": (10.0, 85.0),
    "threshold_8v_85c_ff": (8.0, 85.0),
}


def reading(workdir, vdd, code, vhv, temp, step_ff):
    case = driverdeck.Case(f"drift_{vhv:g}v_{temp:g}c_{step_ff:.1f}fF", vhv=vhv, variant=1,
                           cpar_pf=CPAR_PF, code=code, step_ff=step_ff, temp=temp, logic="pwl")
    return driverdeck.strobe_reading(case, workdir, vdd)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = driverdeck.trimmed(workdir, vdd)
    code = result["code"]
    print(f"trim code {code}", file=sys.stderr)

    for figure, (vhv, temp) in CONDITIONS.items():
        readings = [reading(workdir, vdd, code, vhv, temp, step) for step in STEPS_FF]
        # the linear reading with the trim's comparator offset is only the start: the offset and
        # the leakage into INT move with temperature, so the bit itself is searched
        vth = readings[0][1]
        estimate = measure.threshold_ff(STEPS_FF, [r[0] for r in readings], vth + result["offset"])
        # the figure is the middle of the 0.75 fF bracket, on the grid from the estimate, in which
        # the bit flips (the bracket that galloping by 3 fF and bisecting to 1 fF found before)
        threshold = measure.flip_on_grid(
            lambda step: reading(workdir, vdd, code, vhv, temp, step)[2], estimate,
            resolution=RESOLUTION_FF, limit=SEARCH_LIMIT)
        print(f"{vhv:g} V, {temp:g} C: VTH {vth:.4f} V, linear {estimate:.2f} fF, "
              f"bit flips at {threshold:.2f} fF", file=sys.stderr)
        print(f"{figure} = {threshold:.3f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "drift")
