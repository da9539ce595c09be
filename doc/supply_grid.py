#!/usr/bin/env python3
"""Write the line bench's grid of supply and temperature into doc/supply_grid.md between its markers.

The grid is `make supply-grid`: the line bench at 1.71, 1.8 and 1.89 V and -40, 25 and 125 C on typical,
slow and fast transistors, each with its corner's resistors and capacitors. Each cell gives the fine range
in coarse steps, F (the longer edge) and the bias current, from that run's own log.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import fill  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- supply grid: begin -->", "<!-- supply grid: end -->"
CORNERS = ("tt", "slow", "fast")
SUPPLIES = (1.71, 1.8, 1.89)
TEMPS = (-40.0, 25.0, 125.0)
FIGURES = ("fine_range_coarse", "seg_f_rise_ps", "seg_f_fall_ps", "bias_current_ua")
FOLDER = re.compile(r"^(tt|slow|fast)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")
LIMIT = 1.2


def figures(log):
    """The grid's figures from one run's log; a figure printed twice or not as a number is an error."""
    found = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        if name in found:
            raise ValueError(f"{log}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{log}: {name} is not a number: {value!r}") from None
    return found


def runs(folder):
    """{(corner, vdd, temp): figures} for every grid point that has a run folder."""
    grid = {}
    for run in sorted((folder / "spec" / "line").glob("*")):
        match = FOLDER.match(run.name)
        if not match:
            continue
        corner, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
        log = run / "command.log"
        grid[(corner, vdd, temp)] = figures(log) if log.is_file() else {}
    return grid


def cell(found):
    if "fine_range_coarse" not in found:
        return "no figure"
    text = f"{found['fine_range_coarse']:.3f}"
    if found["fine_range_coarse"] <= LIMIT:
        text += " (unmet)"
    rise, fall = found.get("seg_f_rise_ps"), found.get("seg_f_fall_ps")
    if rise is not None and fall is not None:
        text += f", F {max(rise, fall):.1f} ps"
    if "bias_current_ua" in found:
        text += f", {found['bias_current_ua']:.2f} uA"
    return text


def table(grid):
    head = "| Transistors | Supply | " + " | ".join(f"{temp:.0f} C" for temp in TEMPS) + " |"
    lines = [head, "|---|---|" + "---|" * len(TEMPS)]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            cells = [cell(grid[(corner, vdd, temp)]) if (corner, vdd, temp) in grid else "not run" for temp in TEMPS]
            lines.append(f"| {corner} | {vdd:.2f} V | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: supply_grid.py RUN_FOLDER", file=sys.stderr)
        return 2
    grid = runs(Path(argv[1]))
    if not grid:
        print(f"no grid runs under {argv[1]}", file=sys.stderr)
        return 1
    page = ROOT / "doc" / "supply_grid.md"
    body = table(grid)
    try:
        fill(page, BEGIN, END, body)
    except ValueError as problem:
        print(problem, file=sys.stderr)
        return 1
    missing = sum(1 for corner in CORNERS for vdd in SUPPLIES for temp in TEMPS
                  if "fine_range_coarse" not in grid.get((corner, vdd, temp), {}))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
