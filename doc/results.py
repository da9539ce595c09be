#!/usr/bin/env python3
"""Write the README's table of results from the values of one or more sign-off runs."""

import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import fill  # noqa: E402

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


# ROWS WITHOUT A FIGURE IN THE REPORT
# values.csv holds a row only when every run of it gave a figure. For a row with a failed run the table takes
# the figures of the runs that gave one from their logs and counts the rest.
RUN_NAME = re.compile(r"^(tt|slow|fast)(?:_fclk_([0-9.e+]+))?$")


def logged(row, spec):
    """(points, runs asked, runs without the figure) from spec/BENCH/RUN/command.log of the row's plain runs."""
    bench, name = row["figure"].split(".", 1)
    rates = row.get("at", {}).get("fclk")
    points, asked, missing = [], 0, 0
    for folder in sorted((spec / bench).iterdir()) if (spec / bench).is_dir() else []:
        match = RUN_NAME.match(folder.name)
        if not match or (rates and match.group(2) is None) or (not rates and match.group(2)):
            continue
        asked += 1
        log = folder / "command.log"
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", log.read_text(errors="replace"), re.M) if log.is_file() else []
        if len(found) != 1:
            missing += 1
            continue
        where = match.group(1) + (f" fclk={match.group(2)}" if match.group(2) else "")
        points.append((float(found[0]), where))
    return points, asked, missing


def table(found, measured, pending, spec=None):
    lines = ["| Row | Limit | Worst figure | Where | Status | Bench | From |", "|---|---|---|---|---|---|---|"]
    for row in found:
        bench = row["figure"].split(".")[0]
        points = measured.get(row["name"], [])
        note, missing = "", 0
        if not points and spec is not None:
            points, asked, missing = logged(row, spec)
            note = " (figure from the bench's log"
            note += f", {missing} of {asked} runs without it)" if missing else ")"
        if points:
            value, where = worst(row, points)
            figure = f"{value:.4g} {row.get('unit', '')}".strip()
            # A run without its figure fails the row, whatever the others read.
            status = ("met" if within(row, value) and not missing else "unmet") + note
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
    body = table(rows(), measured, pending, Path(argv[1]).resolve().parent)
    try:
        fill(readme, BEGIN, END, body)
    except ValueError as problem:
        print(problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
