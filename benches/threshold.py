"""Threshold in fF after the trim search and at mid-scale, behind 0.5 pF and 5 pF of routing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure  # noqa: E402

ROUTINGS_PF = (0.5, 5.0)
STEPS_FF = (0.0, 100.0)
CONFIRM_FF = 6.0          # confirming runs this far either side of the threshold
VHV = 10.0


def reading(workdir, vdd, code, cpar_pf, step_ff):
    case = driverdeck.Case(f"step_{cpar_pf:g}pF_{step_ff:.1f}fF", vhv=VHV, variant=1,
                           cpar_pf=cpar_pf, code=code, step_ff=step_ff, logic="pwl")
    waves = driverdeck.run(case, workdir)
    t = waves["time"]
    vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    vth = measure.value_at_edge(t, waves["v(xdut.vth)"], waves["v(stb)"], vdd / 2)
    bit = measure.logic_level(waves["v(diag)"][-1], vdd)
    return vint, vth, bit


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    result = driverdeck.trimmed(workdir, vdd)
    code = result["code"]
    print(f"trim code {code}", file=sys.stderr)

    for cpar_pf in ROUTINGS_PF:
        readings = [reading(workdir, vdd, code, cpar_pf, step) for step in STEPS_FF]
        vints = [r[0] for r in readings]
        # the comparator flips at VTH plus its own offset, taken from the trim's bit walk
        trimmed = measure.threshold_ff(STEPS_FF, vints, result["v_flip"])
        untrimmed = measure.threshold_ff(STEPS_FF, vints, result["table"][32] + result["offset"])

        # the comparator must agree with the linear reading on both sides
        for sign, expected in ((-1, 0), (1, 1)):
            step = max(trimmed + sign * CONFIRM_FF, 0.0)
            if step == 0.0 and expected == 0:
                continue
            _, _, bit = reading(workdir, vdd, code, cpar_pf, step)
            if bit != expected:
                raise measure.MeasureError(
                    f"{cpar_pf:g} pF: bit {bit} at {step:.1f} fF, threshold read {trimmed:.1f} fF")

        print(f"{cpar_pf:g} pF: trimmed {trimmed:.2f} fF, mid-scale {untrimmed:.2f} fF",
              file=sys.stderr)
        print(f"trimmed_ff = {trimmed:.3f}")
        print(f"untrimmed_ff = {untrimmed:.3f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "threshold")
