"""Sequencer testbench in Icarus: prints sequencer.failures and sequencer.unknown_outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tb_mintrip_seq.sv", ROOT / "rtl" / "mintrip_seq.sv"]
FIGURES = ("failures", "unknown_outputs")


def run(workdir):
    image = workdir / "tb_mintrip_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    (workdir / "tb.log").write_text(result.stdout + result.stderr)
    return result.stdout, result.returncode


def parse(log, returncode):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} = N' line, found {len(found)}")
        values[name] = int(found[0])
    summary = re.search(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if summary is None or int(summary.group(2)) != values["failures"]:
        raise ValueError("summary line missing or disagrees with the failure count")

    # The testbench ends with $fatal when a check failed, so only then may vvp exit non-zero.
    if returncode != 0 and values["failures"] == 0:
        raise ValueError(f"vvp exited with {returncode} and no failed check")
    return values


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    workdir.mkdir(parents=True, exist_ok=True)
    values = parse(*run(workdir))
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, ValueError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
