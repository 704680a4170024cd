"""Trim search with a working switch on OUT and with a stuck-up one: the codes must agree."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck, measure, trim  # noqa: E402


def search(workdir, vdd, variant):
    def simulate(code, sweep):
        case = driverdeck.Case(f"trim_v{variant}_{code}_{int(sweep)}", vhv=trim.TRIM_VHV,
                               variant=variant, cal=True, code=code, sweep=sweep,
                               temp=trim.TRIM_TEMP, logic="pwl")
        return driverdeck.run(case, workdir)

    return trim.search(simulate, vdd, driverdeck.T_ACT, driverdeck.SWEEP_SLOT)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    working = search(workdir, vdd, 0)
    stuck = search(workdir, vdd, 1)
    print(f"working: code {working['code']}, stuck-up: code {stuck['code']}", file=sys.stderr)
    print(f"code = {working['code']}")
    print(f"code_delta = {abs(working['code'] - stuck['code'])}")


if __name__ == "__main__":
    try:
        main()
    except (driverdeck.SimulationError, measure.MeasureError, trim.TrimError, KeyError,
            OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
