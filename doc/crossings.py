#!/usr/bin/env python3
"""Write the crossing runs' tables into doc/crossings.md between its markers."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from markers import fill  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- crossings: begin -->", "<!-- crossings: end -->"
CORNERS = {
    "slow_cold": "ss, 1.71 V, -40 C, high resistors and capacitors",
    "fast_hot_low": "ff, 1.71 V, 125 C, low resistors and capacitors",
    "ss_low_rc": "ss, 1.71 V, 125 C, low resistors and capacitors",
    "ff_high_rc": "ff, 1.89 V, -40 C, high resistors and capacitors",
}


def section(folder, corner):
    table = folder / corner / "spec" / "table.md"
    log = folder / f"{corner}.log"
    if not table.is_file():
        raise SystemExit(f"no table for {corner}: {table}")
    status = "no log"
    if log.is_file():
        exits = [line for line in log.read_text().splitlines() if line.startswith("exit = ")]
        status = exits[-1] if exits else "no exit status in the log"
    return f"### {corner} ({CORNERS[corner]})\n\nsignoff sim {status.replace('exit = ', 'exit ')}.\n\n{table.read_text().strip()}\n"


def main(argv):
    if len(argv) < 3:
        print("usage: crossings.py RUN_FOLDER CORNER...", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    unknown = [corner for corner in argv[2:] if corner not in CORNERS]
    if unknown:
        print("unknown corners: " + ", ".join(unknown), file=sys.stderr)
        return 2
    page = ROOT / "doc" / "crossings.md"
    body = "\n".join(section(folder, corner) for corner in argv[2:])
    try:
        fill(page, BEGIN, END, body)
    except ValueError as problem:
        print(problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
