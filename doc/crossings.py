#!/usr/bin/env python3
"""Write the crossing runs' tables into doc/crossings.md between its markers."""

import re
import sys
from pathlib import Path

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
    text = page.read_text()
    if BEGIN not in text or END not in text:
        print("doc/crossings.md has no crossings markers", file=sys.stderr)
        return 1
    body = "\n".join(section(folder, corner) for corner in argv[2:])
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: f"{BEGIN}\n{body}\n{END}", text, flags=re.S)
    page.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
