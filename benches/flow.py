"""Sequencer through the stock OpenROAD flow: slack at slow and fast corners, DRC, antennas."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = Path("sky130hd") / "mintrip_seq" / "base"

# Slack beyond this means that no path was timed at all
NO_PATH_NS = 1e6

STA = """\
read_liberty {{{lib}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup {{"
check_setup -verbose
puts "}}"

# drivers left without parasitics, dangling outputs aside
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set loaded 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {{$net eq "" || $net eq "NULL"}} continue
  set pins [llength [get_pins -of_objects $net]]
  set ports [llength [get_ports -quiet -of_objects $net]]
  if {{$pins + $ports > 1}} {{ incr loaded }}
}}
puts "unannotated_loaded = $loaded"

report_checks -path_delay max -group_path_count 5 -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {{slew cap}} -digits 3
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
"""

ANTENNA = """\
read_db {{{odb}}}
check_antennas -report_file {{{report}}}
"""


class FlowError(Exception):
    pass


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


def parse_sta(log):
    """Setup and hold slack of one corner's session, in ns."""
    setup = re.search(r"^check_setup \{\n(.*?)^\}$", log, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError("check_setup output missing")
    if setup.group(1).strip():
        raise FlowError(f"constraints incomplete: {setup.group(1).strip().splitlines()[0]}")
    unannotated = int(one_number(log, r"^unannotated_loaded = (\d+)\s*$",
                                 "count of unannotated drivers"))
    if unannotated:
        raise FlowError(f"{unannotated} loaded drivers have no parasitics")

    slack = {}
    for check in ("setup", "hold"):
        text = one_number(log, rf"^{check}_slack = (\S+)\s*$", f"{check}_slack line")
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{check} slack '{text}' is not a number") from error
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{check} slack {value} ns: no path was timed")
        slack[check] = value
    return slack


def worst(slacks):
    """Worst setup and hold slack over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return {check: min(s[check] for s in slacks) for check in ("setup", "hold")}


def parse_drc(metrics, report):
    """Detailed routing's final violation count, which its own report must confirm."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics give {count!r} violations")
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"route metrics give {count} violations, the report lists {listed}")
    return count


def parse_antenna(log):
    return int(one_number(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                          "antenna net count"))


def openroad(script, workdir, name):
    path = workdir / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(path)],
                            cwd=workdir, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad {name} exited with {result.returncode}")
    return log


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    orfs = workdir / "orfs"
    subprocess.run([str(ROOT / "flow" / "run.sh"), str(orfs)], check=True, timeout=1800,
                   stdout=sys.stderr)

    results = orfs / "results" / DESIGN
    odb, spef = need(results / "6_final.odb"), need(results / "6_final.spef")

    # one corner loaded at a time
    slacks = []
    for corner, lib in LIBS.items():
        script = STA.format(lib=lib, odb=odb, sdc=SDC, spef=spef)
        slack = parse_sta(openroad(script, workdir, f"sta_{corner}"))
        print(f"{corner}: setup {slack['setup']} ns, hold {slack['hold']} ns", file=sys.stderr)
        slacks.append(slack)
    slack = worst(slacks)

    drc = parse_drc(read(orfs / "logs" / DESIGN / "5_2_route.json"),
                    read(orfs / "reports" / DESIGN / "5_route_drc.rpt"))
    antenna = parse_antenna(openroad(ANTENNA.format(odb=odb, report=workdir / "antenna.rpt"),
                                     workdir, "antenna"))

    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
