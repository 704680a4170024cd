"""CPU and wall time of each bench, block configuration and tool from a CI run's tool log.

The log comes from scripts/ci_cpu.sh, which puts a timing wrapper ahead of each simulation and
layout tool on the path: one line a run, TOOL|FOLDER|USER SYSTEM WALL|ARGUMENTS.
"""

import re
import sys
from collections import defaultdict


class LogError(ValueError):
    pass


def group(tool, folder):
    """The bench, fault or step that a run belongs to, from the folder it ran in."""
    match = re.search(r"build/signoff/([^/]+)/spec/([^/]+)/", folder + "/")
    if match:
        return f"{match.group(1)}: {match.group(2)}"
    match = re.search(r"build/signoff/([^/]+)/faults/([^/]+)/", folder + "/")
    if match:
        return f"{match.group(1)}: fault {match.group(2)}"
    match = re.search(r"build/signoff/([^/]+)/", folder + "/")
    if match:
        return f"{match.group(1)}: {tool} (DRC, LVS, extraction)"
    if "signoff-" in folder:
        return f"faults: {tool} on patched copies"
    if "pytest-of-" in folder:
        return "pytest"
    return f"other: {tool}"


def parse(lines):
    """Rows of (group, cpu_s, wall_s) from the log's lines."""
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.rstrip("\n").split("|")
        if len(fields) < 3:
            raise LogError(f"line {number}: {len(fields)} fields")
        times = fields[2].split()
        if len(times) != 3:
            raise LogError(f"line {number}: no user, system and wall time")
        try:
            user, system, wall = (float(value) for value in times)
        except ValueError as error:
            raise LogError(f"line {number}: {error}") from error
        rows.append((group(fields[0], fields[1]), user + system, wall))
    if not rows:
        raise LogError("the log holds no run")
    return rows


def table(rows):
    runs = defaultdict(int)
    cpu = defaultdict(float)
    wall = defaultdict(float)
    for name, cpu_s, wall_s in rows:
        runs[name] += 1
        cpu[name] += cpu_s
        wall[name] += wall_s
    lines = ["| bench or step | runs | CPU s | run wall s |", "|---|---|---|---|"]
    for name in sorted(cpu, key=lambda key: -cpu[key]):
        lines.append(f"| {name} | {runs[name]} | {cpu[name]:.0f} | {wall[name]:.0f} |")
    lines.append(f"| all tool runs | {sum(runs.values())} | {sum(cpu.values()):.0f} | "
                 f"{sum(wall.values()):.0f} |")
    return "\n".join(lines)


def main(path):
    with open(path, encoding="utf-8") as log:
        print(table(parse(log.readlines())))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (LogError, OSError, IndexError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
