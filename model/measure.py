from pathlib import Path

import numpy as np

from benches.waves import WaveError, crossings


# WORST OF SEVERAL

def farthest(values, target):
    """The value farthest from target; on a tie, the larger. None or a non-finite value fails."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise WaveError("no finite values to pick from")
    return max(values, key=lambda value: (abs(value - target), value))


# VCD FROM EPRVCD

def read_vcd(path):
    """Changes of each one-bit signal in an ngspice eprvcd file: {name: [(time_s, '0'|'1'|'x'), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such VCD file")
    words = path.read_text().split()
    if "$enddefinitions" not in words:
        raise WaveError(f"{path}: no $enddefinitions, not a VCD file")
    scale = None
    names = {}
    position = 0
    while words[position] != "$enddefinitions":
        word = words[position]
        if word == "$timescale":
            text = "".join(words[position + 1:words.index("$end", position)])
            units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
            number = text.rstrip("fpnums")
            unit = text[len(number):]
            if unit not in units:
                raise WaveError(f"{path}: timescale {text!r} not understood")
            scale = float(number or 1) * units[unit]
        elif word == "$var":
            width, code, name = words[position + 2], words[position + 3], words[position + 4]
            if width != "1":
                raise WaveError(f"{path}: signal {name} is {width} bits wide")
            names[code] = name.lower()
        position += 1
    if scale is None or not names:
        raise WaveError(f"{path}: no timescale or no signals")

    changes = {name: [] for name in names.values()}
    time = 0.0
    for word in words[position + 2:]:
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise WaveError(f"{path}: garbled time {word!r}") from None
            continue
        value, code = word[0].lower(), word[1:]
        if value not in "01xz" or code not in names:
            raise WaveError(f"{path}: garbled value change {word!r}")
        changes[names[code]].append((time, "x" if value == "z" else value))
    return changes


def bus_history(changes, bits):
    """Integer value of a bus (bits listed MSB first) after each time any bit changed; None while a bit is unknown."""
    missing = [bit for bit in bits if bit not in changes]
    if missing:
        raise WaveError(f"no signal {missing[0]} in the VCD")
    times = sorted({time for bit in bits for time, _ in changes[bit]})
    level = {bit: "x" for bit in bits}
    pending = {bit: list(changes[bit]) for bit in bits}
    history = []
    for time in times:
        for bit in bits:
            while pending[bit] and pending[bit][0][0] <= time:
                level[bit] = pending[bit].pop(0)[1]
        word = "".join(level[bit] for bit in bits)
        value = None if "x" in word else int(word, 2)
        if not history or history[-1][1] != value:
            history.append((time, value))
    return history


# SETTLING

def settling(history, release, period, hold_updates=8, widest=2):
    """Cycles from release to the first update onto the pair the code ends on, and that pair.

    history is [(time, code), ...] of the master code; only changes after release count as updates. The
    pair must hold for the last hold_updates updates. After the first update onto it the code may leave
    the pair for single updates (a tie within the detector's resolution); a longer excursion restarts
    the count from the next update onto the pair. widest = 3 lets the held set be three codes, the cycle a
    detector with hysteresis of about a step makes.
    """
    if period <= 0:
        raise WaveError("the reference period must be positive")
    before = [code for time, code in history if time <= release]
    if not before or before[-1] is None:
        raise WaveError("the master code is unknown at release")
    updates = [(time, code) for time, code in history if time > release]
    if any(code is None for _, code in updates):
        raise WaveError("the master code went unknown after release")
    codes = [before[-1]] + [code for _, code in updates]
    times = [release] + [time for time, _ in updates]

    start = len(codes) - 1
    pair = {codes[start]}
    while start > 0 and (codes[start - 1] in pair or len(pair) < widest):
        pair.add(codes[start - 1])
        start -= 1
    if not 2 <= len(pair) <= widest:
        raise WaveError("the master code did not settle on a dither pair")
    held = len(codes) - 1 - start
    if held < hold_updates:
        raise WaveError(f"the pair held for {held} updates, fewer than {hold_updates}")

    arrival = start
    for index in range(start - 1, 0, -1):
        isolated = codes[index - 1] in pair and codes[index + 1] in pair
        if codes[index] in pair:
            arrival = index
        elif not isolated:
            break
    if arrival == 0:
        raise WaveError("the master code started in the pair, so nothing settled")
    return (times[arrival] - release) / period, tuple(sorted(pair)), held


# PER-CYCLE DECISIONS

def cycle_decisions(wave, clock, decision, vdd, settle_fraction=0.5):
    """The logic level of decision at settle_fraction of each clock cycle, one per rising clock edge.

    A level between 20% and 80% of vdd is not a decision and fails.
    """
    for name in (clock, decision):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time = wave["time"]
    edges = crossings(time, wave[clock], 0.5 * vdd, "rise")
    if edges.size < 2:
        raise WaveError(f"fewer than two rising edges on {clock}")
    period = float(np.median(np.diff(edges)))
    found = []
    for edge in edges:
        probe = edge + settle_fraction * period
        if probe > time[-1]:
            break
        level = float(np.interp(probe, time, wave[decision]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError(f"{decision} is at {level:.2f} V, {probe * 1e9:.3f} ns: no decision")
        found.append((float(edge), int(level > 0.5 * vdd)))
    return found


def count_decisions(decisions, first, last, value):
    """How many decisions of the edges first..last (1-based, inclusive) equal value, and how many there were."""
    if first < 1 or last < first:
        raise WaveError(f"no edges {first}..{last}")
    if last > len(decisions):
        raise WaveError(f"edge {last} asked for, {len(decisions)} decided")
    chosen = [level for _, level in decisions[first - 1:last]]
    return sum(level == value for level in chosen), len(chosen)


def edges_between(wave, clock, divided, vdd):
    """Rising clock edges between successive rising edges of the divided clock (a clock edge at or just
    before each divided edge counts in the interval it ends)."""
    for name in (clock, divided):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time = wave["time"]
    clock_edges = crossings(time, wave[clock], 0.5 * vdd, "rise")
    divided_edges = crossings(time, wave[divided], 0.5 * vdd, "rise")
    if divided_edges.size < 2:
        raise WaveError(f"fewer than two rising edges on {divided}")
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(divided_edges[:-1], divided_edges[1:])]
