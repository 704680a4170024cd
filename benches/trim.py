"""Trim search with a working switch on OUT and with a stuck-up one: the codes must agree."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts import driverdeck  # noqa: E402


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    working = driverdeck.trimmed(workdir, vdd, 0)
    stuck = driverdeck.trimmed(workdir, vdd, 1)
    print(f"working: code {working['code']}, stuck-up: code {stuck['code']}", file=sys.stderr)
    print(f"code = {working['code']}")
    print(f"code_delta = {abs(working['code'] - stuck['code'])}")


if __name__ == "__main__":
    driverdeck.bench_main(main, "trim")
