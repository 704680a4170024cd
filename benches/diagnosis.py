"""Diagnosis of the three actuator variants behind 1 Mohm with 0.5 pF and 5 pF of routing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure  # noqa: E402

VARIANTS = {0: "working", 1: "stuck_up", 2: "stuck_down"}
EXPECTED = {0: 1, 1: 0, 2: 0}
ROUTINGS_PF = (0.5, 5.0)


def diagnose(workdir, vhv, vdd, code, variant, cpar_pf):
    case = driverdeck.Case(f"{VARIANTS[variant]}_{cpar_pf:g}pF", vhv=vhv, variant=variant,
                           cpar_pf=cpar_pf, code=code)
    waves = driverdeck.run(case, workdir)
    t = waves["time"]
    if measure.logic_level(measure.value_at(t, waves["v(armed)"], case.t_act), vdd) != 1:
        raise driverdeck.SimulationError(f"{case.name}: not armed when act rose")
    vint = measure.value_at_edge(t, waves["v(xdut.int)"], waves["v(stb)"], vdd / 2)
    if measure.logic_level(waves["v(valid)"][-1], vdd) != 1:
        raise driverdeck.SimulationError(f"{case.name}: valid never rose")
    bit = measure.logic_level(waves["v(diag)"][-1], vdd)
    return vint, bit


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vhv = float(os.environ["SIGNOFF_VHV"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = driverdeck.trimmed(workdir, vdd)
    print(f"trim code {result['code']}, reference {result['vint_reference']:.4f} V",
          file=sys.stderr)

    for cpar_pf in ROUTINGS_PF:
        readings = {}
        for variant in VARIANTS:
            vint, bit = diagnose(workdir, vhv, vdd, result["code"], variant, cpar_pf)
            readings[variant] = vint
            print(f"{VARIANTS[variant]} {cpar_pf:g} pF: INT {vint:.4f} V, diag {bit}",
                  file=sys.stderr)
            print(f"correct = {int(bit == EXPECTED[variant])}")
        print(f"margin_mv = {measure.margin_mv(readings[0], [readings[1], readings[2]]):.2f}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "diagnosis")
