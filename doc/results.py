#!/usr/bin/env python3
"""Write the README's table of results from the values of one or more sign-off runs."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

BENCH_SOURCE = {
    "line": "schematic",
    "loop": "model (settling run) and schematic (ten-cycle run)",
    "rtl": "RTL",
    "ms": "schematic",
    "strobe": "schematic",
    "ripple": "schematic",
    "power": "schematic",
    "model": "model",
    "flow": "routed netlist",
    "rj": "estimate",
    "vtshift": "schematic",
}


def rows():
    found = []
    for name in ("signoff/sabrik.limits.toml", "signoff/sabrik.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def values(paths):
    table = {}
    for path in paths:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                table.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    return table


def worst(row, measured):
    if "max" in row:
        return max(measured)
    return min(measured)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def benches():
    config = tomllib.loads((ROOT / "signoff/sabrik.toml").read_text())
    return {bench["name"] for bench in config.get("bench", [])}


def table(found, measured, pending):
    lines = ["| Row | Limit | Worst figure | Where | Status | Bench | From |", "|---|---|---|---|---|---|---|"]
    for row in found:
        bench = row["figure"].split(".")[0]
        points = measured.get(row["name"], [])
        if points:
            value, where = worst(row, points)
            figure = f"{value:.4g} {row.get('unit', '')}".strip()
            status = "met" if within(row, value) else "unmet"
        else:
            built = bench in benches()
            figure, where, status = "no figure", "", "bench failed" if built else "bench not built"
        if row.get("stretch"):
            status += " (stretch)"
        elif f"sabrik:spec:{row['name']}" in pending:
            status += ", pending"
        lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {figure} | {where} | {status} | "
                     f"`{bench}` | {BENCH_SOURCE.get(bench, 'schematic')} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: results.py VALUES_CSV...", file=sys.stderr)
        return 2
    measured = values(argv[1:])
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    body = table(rows(), measured, pending)
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: f"{BEGIN}\n{body}\n{END}", text, flags=re.S)
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
