"""Markdown table of a `signoff sim` run: each row's worst value at each corner, with its limits."""

import csv
import re
import sys

ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: .+? \(([^)]*)\) at ")


def limits_from_log(lines):
    limits = {}
    for line in lines:
        match = ROW.match(line.strip())
        if match:
            limits[match.group(1)] = match.group(3)
    return limits


def bounds(text):
    low = re.search(r"at least (-?[\d.e+-]+)", text)
    high = re.search(r"at most (-?[\d.e+-]+)", text)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def table(values_path, log_lines):
    limits = limits_from_log(log_lines)
    cells, corners, units = {}, [], {}
    with open(values_path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            if corner not in corners:
                corners.append(corner)
            value = float(record["value"])
            units[record["row"]] = record["unit"]
            cells.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not cells:
        raise SystemExit(f"no value in {values_path}")
    failures = [line.strip() for line in log_lines
                if re.search(r"\b(error|failed|timed out|crash)", line, re.IGNORECASE)]

    out = ["| row | limits | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for row in sorted(cells):
        if row not in limits:
            raise SystemExit(f"row {row} has values but no line in the log")
        low, high = bounds(limits[row])
        entries = []
        for corner in corners:
            values = cells[row].get(corner)
            if not values:
                entries.append("not run")
                continue
            worst_low, worst_high = min(values), max(values)
            missed = (low is not None and worst_low < low) or (high is not None and worst_high > high)
            text = f"{worst_low:.4g}" if worst_low == worst_high else f"{worst_low:.4g} to {worst_high:.4g}"
            entries.append(f"**{text} (missed)**" if missed else text)
        unit = units[row]
        out.append(f"| {row} | {limits[row]} {unit} | " + " | ".join(entries) + " |")
    if failures:
        out += ["", "Runs that failed:", ""] + [f"- `{f}`" for f in failures]
    return "\n".join(out)


if __name__ == "__main__":
    with open(sys.argv[2], encoding="utf-8") as log:
        print(table(sys.argv[1], log.readlines()))
