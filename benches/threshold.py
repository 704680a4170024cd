"""Threshold in fF after the trim search and at mid-scale, behind 0.5 pF and 5 pF of routing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure  # noqa: E402

ROUTINGS_PF = (0.5, 5.0)
STEPS_FF = (0.0, 100.0)
RESOLUTION_FF = 1.5
SEARCH_LIMIT = 12       # runs of the flip search
VHV = 10.0


class Readings:
    """Readings of one routing behind the trimmed code. The first run saves its state where the
    step switches in, and every other step is a branch of it from there. The first routing's run
    also saves its state where act rises, and the next routing's run starts there: until act the
    actuator's node sits at 0.1 mV, so its routing has not yet mattered."""

    def __init__(self, workdir, vdd, code, cpar_pf, wake=None):
        self.workdir, self.vdd, self.code, self.cpar_pf = workdir, vdd, code, cpar_pf
        self.first = self.case(0.0)
        self.departs = self.first.t_act + self.first.step_delay
        if wake is None:
            waves = driverdeck.run_pwl(self.first, workdir, save=[self.first.t_act, self.departs])
            self.wake = (self.first.name, 1, self.first.t_act)
            self.saved = (self.first.name, 2, self.departs)
        else:
            waves = driverdeck.run_pwl(self.first, workdir, save=[self.departs], start=wake)
            self.wake = wake
            self.saved = (self.first.name, 1, self.departs)
        self.seen = {0.0: driverdeck.reading_of(waves, vdd)}
        self.names = {self.first.name: 0.0}

    def case(self, step_ff):
        return driverdeck.Case(f"step_{self.cpar_pf:g}pF_{step_ff:.1f}fF", vhv=VHV, variant=1,
                               cpar_pf=self.cpar_pf, code=self.code, step_ff=step_ff,
                               logic="pwl", step_network=True)

    def __call__(self, step_ff):
        """INT and VTH at the strobe, and the comparator's bit, with this step."""
        if step_ff not in self.seen:
            case = self.case(step_ff)
            if self.names.setdefault(case.name, step_ff) != step_ff:
                raise driverdeck.SimulationError(f"{case.name} names two steps")
            self.seen[step_ff] = driverdeck.reading_of(
                driverdeck.run_pwl(case, self.workdir, start=self.saved), self.vdd)
        return self.seen[step_ff]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    result = driverdeck.trimmed(workdir, vdd)
    code = result["code"]
    print(f"trim code {code}", file=sys.stderr)

    wake = None
    for cpar_pf in ROUTINGS_PF:
        reading = Readings(workdir, vdd, code, cpar_pf, wake)
        wake = reading.wake
        vints = [reading(step)[0] for step in STEPS_FF]
        # the linear reading, with the comparator's offset from the trim's bit search, starts the
        # search; the figure is the middle of the 1.5 fF bracket, on the grid from that start, in
        # which the comparator's bit flips, with a run on each side (the bracket that galloping by
        # 3 fF and bisecting found before, in two runs where that took three)
        estimate = measure.threshold_ff(STEPS_FF, vints, result["v_flip"])
        trimmed = measure.flip_on_grid(lambda step: reading(step)[2], estimate,
                                       resolution=RESOLUTION_FF, limit=SEARCH_LIMIT)
        untrimmed = measure.threshold_ff(STEPS_FF, vints, result["table"][32] + result["offset"])

        print(f"{cpar_pf:g} pF: linear {estimate:.2f} fF, bit flips at {trimmed:.2f} fF, "
              f"mid-scale {untrimmed:.2f} fF, {len(reading.seen)} runs",
              file=sys.stderr)
        print(f"trimmed_ff = {trimmed:.3f}")
        print(f"untrimmed_ff = {untrimmed:.3f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "threshold")
