import os
import re
from pathlib import Path

import numpy as np

from benches import line, waves

ROOT = Path(__file__).resolve().parent.parent
RATE = 800e6  # unless the row names fclk
RATE_RANGE = (533e6, 801e6)
CARRY_UP = ((0, 0), (1, 31))
LOAD_END = 0.6e-9  # ld falls here, after the first code is in
FIRST_CHANGE = 0  # cycle of the first code change
MARGIN_OFFSET = -0.25  # of a period before the capture edge, so the change is taken cleanly
SWEEP = (-120e-12, -60e-12, -20e-12, 0.0, 20e-12, 60e-12)  # ascending, so each change is taken at its own edge
PIN_SOURCE = 200  # ohm behind each code pin's inverter
EDGE = 30e-12
PROBE_STEP = 0.3e-9  # the static runs time one spare pin driver from here
PRE_RUN = 0.9e-9  # static run past the source's first falling edge
TAIL = 0.15e-9  # run on past the last capture edge


# RATE

def window_rate(environ=os.environ):
    """Clock rate of the window run: SIGNOFF_FCLK where a row sets it, else 800 MHz."""
    text = environ.get("SIGNOFF_FCLK", "").strip()
    if not text:
        return RATE
    try:
        rate = float(text)
    except ValueError:
        raise line.BenchError(f"SIGNOFF_FCLK is not a number: {text!r}") from None
    if not RATE_RANGE[0] <= rate <= RATE_RANGE[1]:
        raise line.BenchError(f"SIGNOFF_FCLK {rate:.4g} Hz is outside the DLL's 533 to 800 MHz")
    return rate


# NETS

def instance_nets(segment_text, cell):
    """Nets of the one instance of cell in a subcircuit text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", segment_text)
    found = [row.split() for row in joined.splitlines()
             if row.strip() and row.split()[-1] == cell and row.lstrip()[0] in "xX"]
    if len(found) != 1:
        raise line.BenchError(f"expected one {cell} instance in the segment, found {len(found)}")
    return found[0][1:-1]


def latch_outputs(segment_text):
    """Segment nets of the code latch's outputs, by port name."""
    ports = (["ck", "en", "ld"] + [f"c{bit}" for bit in range(8, -1, -1)]
             + [f"sel{tap}" for tap in range(16)] + [f"selb{tap}" for tap in range(16)]
             + [f"grp{group}" for group in range(4)] + [f"grpb{group}" for group in range(4)]
             + [f"f{bit}" for bit in range(4, -1, -1)] + ["vdd", "vss"])
    nets = instance_nets(segment_text, "code_latch")
    if len(nets) != len(ports):
        raise line.BenchError(f"code_latch instance has {len(nets)} nets, its ports are {len(ports)}")
    return {port: net for port, net in zip(ports, nets) if port.startswith(("sel", "grp", "f"))}


def tap_nets(segment_text):
    nets = instance_nets(segment_text, "tap_mux")
    if len(nets) < 16:
        raise line.BenchError("tap_mux instance has fewer than 16 taps")
    return nets[:16]


# DECODE

def selected_taps(levels, vdd):
    """Taps whose leaf and group gates are both fully on, from enable levels by port name."""
    half = vdd / 2
    taps = []
    for tap in range(16):
        group = tap // 4
        leaf = levels[f"sel{tap}"] > half and levels[f"selb{tap}"] < half
        path = levels[f"grp{group}"] > half and levels[f"grpb{group}"] < half
        if leaf and path:
            taps.append(tap)
    return taps


def sample(wave, names, when):
    time = wave["time"]
    if not time[0] <= when <= time[-1]:
        raise line.BenchError(f"no sample at {when * 1e9:.3f} ns")
    return {name: float(np.interp(when, time, wave[column])) for name, column in names.items()}


# SCHEDULE

def schedule(period):
    """Code changes as (cycle, offset from the capture edge, old code, new code).

    The first two are the carries, one period apart; the sweep follows,
    alternating the same two codes.
    """
    low, high = CARRY_UP
    offsets = [MARGIN_OFFSET * period, MARGIN_OFFSET * period] + list(SWEEP)
    changes, code = [], low
    for index, offset in enumerate(offsets):
        new = high if code == low else low
        changes.append((FIRST_CHANGE + index, offset, code, new))
        code = new
    return changes


def source_fall(cycle, period):
    """Mid-rail time of the source's falling edge in a cycle (pulse starts at 50 ps with 30 ps edges)."""
    return 50e-12 + EDGE / 2 + period / 2 + cycle * period


def in_force(changes, cycle):
    """Code that sets the rising lck edge of a cycle: the one taken at the edge before it.

    A change at or before its capture edge is taken there, a later one at the next edge.
    """
    code = CARRY_UP[0]
    for changed, offset, _, new in changes:
        taken = changed if offset <= 0 else changed + 1
        if taken <= cycle - 1:
            code = new
    return code


def code_sources(changes, period, vdd):
    """PWL sources for c8..c0, ld and a spare probe pin, each into a pin driver, with inverted levels.

    The first code and the change times are parameters, so one session can first
    hold either carry code with ld high and then run the sequence.
    """
    names = [f"c{bit}v" for bit in range(8, -1, -1)]
    first = line.segment_code(*CARRY_UP[0])
    # These follow the shared parts and so replace their width and period, which
    # saves the reset that alterparam would need before the first run.
    lines = [f".param width={period / 2 - EDGE:.5g} period={period:.5g}"]
    lines += [".param " + " ".join(f"{name}={level}" for name, level in zip(names, first)) + " ldend=1e-6 "
              + " ".join(f"t{index}={1e-6 + index * 1e-9:.4g}" for index in range(len(changes)))]
    words = [line.segment_code(*new) for _, _, _, new in changes]
    for index in range(9):
        pin = f"c{8 - index}"
        level = f"{{vsup*(1-{names[index]})}}"
        points = [f"0 {level}"]
        previous = line.segment_code(*CARRY_UP[0])[index]
        for number, word in enumerate(words):
            if word[index] != previous:
                new = f"{vdd * (1 - word[index]):.4g}"
                points.append(f"{{t{number}}} {level} {{t{number}+{EDGE:.3g}}} {new}")
                level, previous = new, word[index]
        lines += [f"v{pin} {pin}s 0 pwl({' '.join(points)})", f"r{pin} {pin}s {pin}g {PIN_SOURCE}",
                  f"x{pin} {pin}g {pin} vdd 0 window_pin"]
    lines += [f"vld lds 0 pwl(0 0 {{ldend}} 0 {{ldend+{EDGE:.3g}}} {{vsup}})",
              f"rld lds ldg {PIN_SOURCE}", "xld ldg ld vdd 0 window_pin"]
    lines += [f"vprobe probes 0 pwl(0 {{vsup}} {PROBE_STEP:.4g} {{vsup}} {PROBE_STEP + EDGE:.4g} 0)",
              f"rprobe probes probeg {PIN_SOURCE}", "xprobe probeg probe vdd 0 window_pin"]
    return "\n".join(lines)


def control(changes, period, vdd, files, vectors):
    """Two static runs that time the capture edge at both carry codes, then the sequence,
    placed from those times in the same session."""
    half = f"{vdd / 2:.4g}"
    names = [f"c{bit}v" for bit in range(8, -1, -1)]
    lines = []
    for code, label in zip(CARRY_UP, ("a", "b")):
        if code != CARRY_UP[0]:
            lines += [f"alterparam {name}={level}" for name, level in zip(names, line.segment_code(*code))]
            lines += ["reset"]
        lines += ["save v(src) v(lck) v(probe)", f"tran 10p {source_fall(0, period) + PRE_RUN:.4g} 0 20p",
                  f"wrdata {files[code]} v(src) v(lck) v(probe)",
                  f"meas tran lck_{label} when v(lck)={half} rise=1",
                  f"meas tran probe_{label} when v(probe)={half} rise=1"]
    # each measure lives in its own run's plot
    lines += [f"let delay_a = tran1.lck_a - {source_fall(0, period):.6g}",
              f"let delay_b = tran2.lck_b - {source_fall(0, period):.6g}",
              f"let pin = tran1.probe_a - {PROBE_STEP + EDGE / 2:.6g}"]
    for index, (cycle, offset, _, _) in enumerate(changes):
        delay = "delay_a" if in_force(changes, cycle) == CARRY_UP[0] else "delay_b"
        lines += [f"let start{index} = {source_fall(cycle, period) + offset:.6g} + {delay} - pin",
                  f"alterparam t{index} = $&start{index}"]
    lines += [f"let stop = {source_fall(changes[-1][0] + 2, period):.6g} + delay_a + {TAIL:.3g}"]
    lines += [f"alterparam {name}={level}" for name, level in zip(names, line.segment_code(*CARRY_UP[0]))]
    lines += [f"alterparam ldend={LOAD_END:.4g}", "reset", "save " + " ".join(vectors), "tran 10p $&stop 0 20p",
              f"wrdata {files['window']} {' '.join(vectors)}"]
    return lines


# FIGURES

def crossing_times(wave, names, level, start, stop):
    found = []
    for name in names:
        if name not in wave:
            raise waves.WaveError(f"no signal {name} in the waveform")
        times = waves.crossings(wave["time"], wave[name], level, "both")
        found += [when for when in times if start < when < stop]
    return found


def margin(wave, outputs, old_tap, new_tap, launch, stop, level):
    """Smallest gap between the outputs' moves after launch and the both-low window of the two taps.

    Each tap's low phase is the one that ends at its first rise after launch.
    The window opens when the later of the two taps has fallen and closes
    when the earlier rises again. Negative when an output moves outside it.
    """
    moves = crossing_times(wave, outputs, level, launch, stop)
    if not moves:
        raise line.BenchError(f"no enable or fine bit moved after the edge at {launch * 1e9:.3f} ns")
    first, last = min(moves), max(moves)
    opens, closes = [], []
    for tap in (old_tap, new_tap):
        if tap not in wave:
            raise waves.WaveError(f"no signal {tap} in the waveform")
        rises = waves.crossings(wave["time"], wave[tap], level, "rise")
        rises = rises[rises > launch]
        if rises.size == 0:
            raise line.BenchError(f"{tap} does not rise after the edge at {launch * 1e9:.3f} ns")
        falls = waves.crossings(wave["time"], wave[tap], level, "fall")
        falls = falls[falls < rises[0]]
        if falls.size == 0:
            raise line.BenchError(f"{tap} has no low phase before it rises at {rises[0] * 1e9:.3f} ns")
        opens.append(falls[-1])
        closes.append(rises[0])
    return min(min(closes) - last, first - max(opens))


def offset_to_capture(change, captures):
    """Signed time from the nearest capture edge to the code change."""
    captures = np.asarray(captures, float)
    if captures.size == 0:
        raise line.BenchError("no capture edges")
    nearest = captures[np.argmin(np.abs(captures - change))]
    return change - nearest


def no_tap_cases(states, case_cycles):
    """Cases with a sampled state that selects no tap; states maps a cycle to the selected taps."""
    count = 0
    for cycles in case_cycles:
        if any(cycle not in states or not states[cycle] for cycle in cycles):
            count += 1
    return count


# MEASURE

def capture_delay(wave, period, level):
    """Source falling edge of cycle 0 to the first rising lck edge, from a static run."""
    start = source_fall(0, period)
    rises = waves.crossings(wave["time"], wave["v(lck)"], level, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise line.BenchError("lck did not rise after the source fell in a static run")
    return rises[0] - start


def measure(cond, environ=os.environ):
    rate = window_rate(environ)
    period = 1 / rate
    vdd = cond["vdd"]
    level = vdd / 2
    segment_text = (ROOT / "cells" / "segment.spice").read_text()
    outputs = latch_outputs(segment_text)
    taps = tap_nets(segment_text)

    changes = schedule(period)
    files = {code: cond["dir"] / f"window_static_{code[0]}_{code[1]}.dat" for code in CARRY_UP}
    files["window"] = cond["dir"] / "window.dat"
    vectors = ["v(src)", "v(lck)"] + [f"v(c{bit})" for bit in range(8, -1, -1)]
    vectors += [f"v(xseg.{taps[tap]})" for tap in sorted({CARRY_UP[0][0], CARRY_UP[1][0]})]
    vectors += [f"v(xseg.{net})" for net in outputs.values()]
    runs = control(changes, period, vdd, files, vectors)
    line.run_deck(line.write_deck("window", cond, runs, {"@CODES@": code_sources(changes, period, vdd)}))

    delay = {code: capture_delay(waves.read_wrdata(files[code]), period, level) for code in CARRY_UP}
    wave = waves.read_wrdata(files["window"])
    columns = {port: f"v(xseg.{net})".lower() for port, net in outputs.items()}
    captures = waves.crossings(wave["time"], wave["v(lck)"], level, "rise")
    launches = waves.crossings(wave["time"], wave["v(lck)"], level, "fall")
    captures, launches = captures[captures > LOAD_END], launches[launches > LOAD_END]
    expected = changes[-1][0] + 3
    if captures.size < expected or launches.size < expected - 1:
        raise line.BenchError(f"lck rose {captures.size} times where {expected} edges were due, the segment stopped")

    # state held through each high phase, by the cycle of its capture edge
    states = {}
    for edge in captures:
        cycle = int(round((edge - source_fall(0, period) - delay[CARRY_UP[0]]) / period))
        taps_on = selected_taps(sample(wave, columns, edge - 2e-12), vdd)
        if len(taps_on) > 1:
            raise line.BenchError(f"taps {taps_on} selected together before the edge at {edge * 1e9:.3f} ns")
        states[cycle] = taps_on

    # moment each change reached the pins
    moved = []
    for cycle, _, old, new in changes:
        pins = [f"v(c{8 - index})" for index, (a, b) in
                enumerate(zip(line.segment_code(*old), line.segment_code(*new))) if a != b]
        near = source_fall(cycle, period) + delay[old]
        found = crossing_times(wave, pins, level, near - period / 2, near + period / 2)
        if not found:
            raise line.BenchError(f"the code pins did not move in cycle {cycle}")
        moved.append(max(found))

    # carries: both changes were placed well ahead of their capture edge
    figures = {}
    tap_column = {tap: f"v(xseg.{taps[tap]})".lower() for tap in (CARRY_UP[0][0], CARRY_UP[1][0])}
    for name, (cycle, _, old, new), when in zip(("up", "down"), changes[:2], moved[:2]):
        launch = launches[launches > when][0]
        after = captures[captures > launch]
        stop = after[0] if after.size else wave["time"][-1]
        if states.get(cycle + 1) != [new[0]]:
            raise line.BenchError(f"the {name} carry did not select tap {new[0]} (got {states.get(cycle + 1)})")
        gap = margin(wave, list(columns.values()), tap_column[old[0]], tap_column[new[0]], launch, stop, level)
        figures[f"window_margin_{name}_ps"] = gap * 1e12
    figures["window_margin_ps"] = min(figures["window_margin_up_ps"], figures["window_margin_down_ps"])

    # sweep across the capture edge
    offsets = [offset_to_capture(when, captures) for when in moved[2:]]
    if not min(offsets) < 0 < max(offsets):
        raise line.BenchError(f"the sweep did not straddle the capture edge ({min(offsets) * 1e12:.0f} to "
                              f"{max(offsets) * 1e12:.0f} ps)")
    case_cycles = [[cycle + 1, cycle + 2] for cycle, _, _, _ in changes[2:]]
    figures["window_no_tap"] = no_tap_cases(states, case_cycles)
    figures["window_sweep_min_ps"] = min(offsets) * 1e12
    figures["window_sweep_max_ps"] = max(offsets) * 1e12
    figures["window_fclk_mhz"] = rate / 1e6
    return figures
