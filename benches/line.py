#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import waves  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SETTLE_BAND = 0.02  # of the bias step, about 1.5 ps of line delay
SUPPLY_STEP = 0.01  # relative, each side of the nominal supply
EDGE_LOAD = 10e-15  # extra load that slows the input edge
MID_CODE = (7, 16)
MID_COARSE = 7
MID_FINE = (0, 8, 16, 24, 31)  # fine codes of the split at the mid coarse code
PULSE_WIDTH = 1.0e-9  # x1 settles fully at f = 0 before the second edge
RUN_BASE = 1.8e-9  # run length at k = 0, slow, f = 0, with margin
RUN_STEP = 0.075e-9  # added per coarse code


class BenchError(RuntimeError):
    """A simulation or measurement that can't give its figure."""


# CONDITIONS

def conditions(environ=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD out of range: {vdd}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise BenchError(f"{name} is not a file: {environ[name]}")
    seed = environ.get("SIGNOFF_SEED", "").strip()
    return {
        "header": Path(environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(environ["SIGNOFF_NETLIST"]).resolve(),
        "dir": Path(environ["SIGNOFF_DIR"]).resolve(),
        "corner": environ["SIGNOFF_CORNER"],
        "vdd": vdd,
        "sample": bool(seed),
    }


# CODES

def gray(value, bits):
    if not 0 <= value < (1 << bits):
        raise ValueError(f"code {value} does not fit in {bits} bits")
    coded = value ^ (value >> 1)
    return [(coded >> bit) & 1 for bit in reversed(range(bits))]


def segment_code(coarse, fine):
    """Levels of c8..c0 for coarse code k and fine code f, both Gray coded."""
    return gray(coarse, 4) + gray(fine, 5)


def path_levels(coarse, fine):
    """Parameters of the path deck: one-hot tap enables, group enables and binary fine bits."""
    if not 0 <= coarse < 16 or not 0 <= fine < 32:
        raise ValueError(f"code ({coarse}, {fine}) is out of range")
    levels = [(f"s{tap}", int(tap == coarse)) for tap in range(16)]
    levels += [(f"g{group}", int(group == coarse // 4)) for group in range(4)]
    levels += [(f"b{bit}", (fine >> bit) & 1) for bit in range(5)]
    return levels


# MEASUREMENTS

def inverting_delays(wave, source, target, level):
    """(rise, fall) delays of an inverting path driven by one positive pulse.

    rise runs from the source's falling edge to the target's rising edge, fall
    from the source's rising edge to the target's falling edge.
    """
    time = wave["time"]
    for name in (source, target):
        if name not in wave:
            raise waves.WaveError(f"no signal {name} in the waveform")
    source_rise = waves.crossings(time, wave[source], level, "rise")
    source_fall = waves.crossings(time, wave[source], level, "fall")
    if source_rise.size != 1 or source_fall.size != 1 or source_fall[0] < source_rise[0]:
        raise BenchError(f"{source} is not one positive pulse")
    target_rise = waves.crossings(time, wave[target], level, "rise")
    target_fall = waves.crossings(time, wave[target], level, "fall")
    target_rise = target_rise[target_rise > source_rise[0]]
    target_fall = target_fall[target_fall > source_rise[0]]
    if target_rise.size != 1 or target_fall.size != 1:
        raise BenchError(f"{target} does not answer the pulse with one fall and one rise")
    if target_rise[0] < target_fall[0]:
        raise BenchError(f"{target} rises before it falls, so the path does not invert")
    rise = target_rise[0] - source_fall[0]
    fall = target_fall[0] - source_rise[0]
    if rise <= 0:
        raise BenchError(f"{target} rises before {source} falls")
    return rise, fall


def fine_steps(delays):
    """Steps d(f) - d(f+1) over the 32 fine codes; positive when delay falls with code."""
    delays = np.asarray(delays, float)
    if delays.shape != (32,):
        raise BenchError(f"need 32 fine delays, got {delays.size}")
    return delays[:-1] - delays[1:]


def coarse_steps(delays):
    """Steps d(k+1) - d(k) over the 16 coarse codes; positive when delay rises with code."""
    delays = np.asarray(delays, float)
    if delays.shape != (16,):
        raise BenchError(f"need 16 coarse delays, got {delays.size}")
    return delays[1:] - delays[:-1]


def step_extremes(rise_steps, fall_steps):
    """(smallest, largest) fine step over both edges."""
    rise_steps, fall_steps = np.asarray(rise_steps, float), np.asarray(fall_steps, float)
    if rise_steps.size == 0 or fall_steps.size == 0:
        raise BenchError("no fine steps on one edge")
    both = np.concatenate([rise_steps, fall_steps])
    if not np.all(np.isfinite(both)):
        raise BenchError("a fine step is not finite")
    return float(both.min()), float(both.max())


def split(rise, fall):
    """Largest |rise - fall| over codes measured on both edges."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if rise.shape != fall.shape or rise.size == 0:
        raise BenchError("split needs the same codes on both edges")
    if not np.all(np.isfinite(rise)) or not np.all(np.isfinite(fall)):
        raise BenchError("split of a delay that is not finite")
    return float(np.max(np.abs(rise - fall)))


def settle_time(time, value, start, stop, band=SETTLE_BAND):
    """Time after start until value stays within band of its step, judged on the value at stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError("too few samples to judge settling")
    before = np.interp(start, time, value)
    final = np.interp(stop, time, value)
    step = final - before
    if abs(step) < 1e-3:
        raise BenchError(f"bias node moved only {step * 1e3:.2f} mV")
    tail = np.interp(stop - 0.2 * (stop - start), time, value)
    if abs(final - tail) > band * abs(step):
        raise BenchError("bias node still moving at the end of the window")
    outside = np.nonzero(window & (np.abs(value - final) > band * abs(step)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= stop:
        raise BenchError("bias node not settled by the end of the window")
    return time[last + 1] - start


def relative_sensitivity(low, high, nominal, x_low, x_high, x_nominal):
    """(dy/y) / (dx/x) from two points either side of the nominal."""
    if nominal <= 0 or x_nominal <= 0 or x_high == x_low:
        raise BenchError("sensitivity needs positive nominal values and two distinct points")
    return ((high - low) / nominal) / ((x_high - x_low) / x_nominal)


def edge_time(time, value, vdd, edge="rise"):
    """20 to 80 percent time of the first rising edge, or 80 to 20 of the first falling one."""
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge must be rise or fall, not {edge!r}")
    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    start = waves.crossings(time, value, first * vdd, edge)
    end = waves.crossings(time, value, last * vdd, edge)
    if start.size == 0 or end.size == 0:
        raise BenchError(f"no {edge} edge to time")
    later = end[end > start[0]]
    if later.size == 0:
        raise BenchError(f"{edge} edge never completes")
    return later[0] - start[0]


def largest_magnitude(values):
    """The value farthest from zero, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite values to pick from")
    return max(values, key=abs)


# DECKS

def write_deck(name, cond, runs, extra=None):
    text = (HERE / f"line_{name}.cir").read_text()
    parts = (HERE / "line_parts.cir").read_text().replace("@VDD@", repr(cond["vdd"]))
    parts_path = cond["dir"] / "line_parts.cir"
    parts_path.write_text(parts)
    swaps = {
        "@HEADER@": str(cond["header"]),
        "@NETLIST@": str(cond["netlist"]),
        "@SEGMENT@": str(ROOT / "cells" / "segment.spice"),
        "@PARTS@": str(parts_path),
        "@RUNS@": "\n".join(runs),
    }
    swaps.update(extra or {})
    for key, value in swaps.items():
        text = text.replace(key, value)
    path = cond["dir"] / f"line_{name}.cir"
    path.write_text(text)
    return path


def run_deck(path):
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    (path.parent / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") and "measure" not in lowered:
            raise BenchError(f"{path.name}: {line.strip()}")


def pulse_run(alters, coarse, data, vectors):
    """One positive pulse on din, long enough for both edges of a segment at coarse code k."""
    stop = RUN_BASE + coarse * RUN_STEP
    lines = [f"alterparam {name}={value}" for name, value in alters]
    lines += [f"alterparam width={PULSE_WIDTH:.4g}", f"alterparam period={4 * stop:.4g}"]
    lines += ["reset", f"tran 5p {stop:.4g}", f"wrdata {data} {' '.join(vectors)}"]
    return lines


def pair(cond, data, source="v(din)", target="v(out)", level=None):
    wave = waves.read_wrdata(data)
    return inverting_delays(wave, source, target, cond["vdd"] / 2 if level is None else level)


# PATH: FINE STEPS, COARSE STEPS, SPLIT AND EDGE

def path_cases(cond):
    """Runs of the path deck: every fine code at k = 0, and on a corner run the coarse codes,
    the split at the mid coarse code and the two input edges."""
    cases = [("fine", (0, fine), 0.0) for fine in range(32)]
    if not cond["sample"]:
        cases += [("coarse", (coarse, 31), 0.0) for coarse in range(1, 16)]
        cases += [("mid", (MID_COARSE, fine), 0.0) for fine in MID_FINE]
        cases += [("edge", (0, 31), EDGE_LOAD)]
        cases += [(f"supply_{side}", MID_CODE, 0.0) for side in ("low", "mid", "high")]
    return cases


def supply_level(kind, vdd):
    return {"supply_low": vdd * (1 - SUPPLY_STEP), "supply_high": vdd * (1 + SUPPLY_STEP)}.get(kind, vdd)


def measure_path(cond):
    runs, files = [], []
    for index, (kind, (coarse, fine), load) in enumerate(path_cases(cond)):
        data = cond["dir"] / f"path_{index:02d}.dat"
        files.append(data)
        alters = path_levels(coarse, fine) + [("cedge", load), ("vsup", repr(supply_level(kind, cond["vdd"])))]
        runs += pulse_run(alters, coarse, data, ["v(din)", "v(t0)", "v(out)", "v(xnext.n0)"])
    run_deck(write_deck("path", cond, runs))

    delays = {}
    for (kind, code, load), data in zip(path_cases(cond), files):
        delays[(kind, code)] = pair(cond, data, level=supply_level(kind, cond["vdd"]) / 2)
    rise = np.array([delays[("fine", (0, fine))][0] for fine in range(32)])
    fall = np.array([delays[("fine", (0, fine))][1] for fine in range(32)])
    steps = {"rise": fine_steps(rise), "fall": fine_steps(fall)}
    figures = {}
    for edge in ("rise", "fall"):
        figures[f"fine_step_min_{edge}_ps"] = steps[edge].min() * 1e12
        figures[f"fine_step_max_{edge}_ps"] = steps[edge].max() * 1e12
    smallest, largest = step_extremes(steps["rise"], steps["fall"])
    figures["fine_step_min_ps"] = smallest * 1e12
    figures["fine_step_max_ps"] = largest * 1e12
    figures["split_k0_ps"] = split(rise, fall) * 1e12
    if cond["sample"]:
        return figures

    # the next input stage's delay over the fine range, from the slope of out
    level = cond["vdd"] / 2
    shift = []
    ends = [files[path_cases(cond).index(("fine", (0, fine), 0.0))] for fine in (0, 31)]
    for out_edge, next_edge in (("fall", "rise"), ("rise", "fall")):
        stage = [waves.edge_delay(waves.read_wrdata(data), "v(out)", "v(xnext.n0)", level,
                                  out_edge, next_edge)[0] for data in ends]
        shift.append(abs(stage[0] - stage[1]))
    figures["next_shift_ps"] = max(shift) * 1e12

    for position, edge in enumerate(("rise", "fall")):
        coarse = [delays[("fine", (0, 31))][position]]
        coarse += [delays[("coarse", (k, 31))][position] for k in range(1, 16)]
        tc = coarse_steps(coarse)
        figures[f"tc_min_{edge}_ps"] = tc.min() * 1e12
        figures[f"tc_max_{edge}_ps"] = tc.max() * 1e12
        figures[f"tc_mean_{edge}_ps"] = tc.mean() * 1e12
    figures["tc_min_ps"] = min(figures["tc_min_rise_ps"], figures["tc_min_fall_ps"])
    figures["tc_max_ps"] = max(figures["tc_max_rise_ps"], figures["tc_max_fall_ps"])

    for position, edge in enumerate(("rise", "fall")):
        base = delays[("fine", (0, 31))][position]
        figures[f"seg_r_{edge}_ps"] = (delays[("fine", (0, 0))][position] - base) * 1e12
        figures[f"seg_tc_{edge}_ps"] = (delays[("coarse", (1, 31))][position] - base) * 1e12
    figures["fine_range_coarse"] = fine_range(figures["seg_r_rise_ps"], figures["seg_r_fall_ps"],
                                              figures["tc_max_ps"])

    mid_rise = [delays[("mid", (MID_COARSE, fine))][0] for fine in MID_FINE]
    mid_fall = [delays[("mid", (MID_COARSE, fine))][1] for fine in MID_FINE]
    figures["split_mid_ps"] = split(mid_rise, mid_fall) * 1e12
    figures["split_max_ps"] = max(figures["split_k0_ps"], figures["split_mid_ps"])

    # input stage delay against the 20-80 time of its input edge, per input edge
    index_plain = path_cases(cond).index(("fine", (0, 31), 0.0))
    index_slow = path_cases(cond).index(("edge", (0, 31), EDGE_LOAD))
    sens = {}
    for edge, stage_edge in (("rise", "fall"), ("fall", "rise")):
        times, stage = [], []
        for index in (index_plain, index_slow):
            wave = waves.read_wrdata(files[index])
            times.append(edge_time(wave["time"], wave["v(din)"], cond["vdd"], edge))
            stage.append(waves.edge_delay(wave, "v(din)", "v(t0)", level, edge, stage_edge)[0])
        if times[1] - times[0] < 2e-12:
            raise BenchError(f"the extra load did not slow the input's {edge} edge")
        sens[edge] = (stage[1] - stage[0]) / (times[1] - times[0])
        figures[f"edge_sens_in_{edge}_ps_per_ps"] = sens[edge]
    figures["edge_sens_ps_per_ps"] = largest_magnitude(sens.values())

    vdd = cond["vdd"]
    for position, edge in enumerate(("rise", "fall")):
        low, mid, high = (delays[(f"supply_{side}", MID_CODE)][position] for side in ("low", "mid", "high"))
        figures[f"vdd_sens_{edge}_pct_per_pct"] = relative_sensitivity(
            low, high, mid, vdd * (1 - SUPPLY_STEP), vdd * (1 + SUPPLY_STEP), vdd)
    figures["vdd_sens_pct_per_pct"] = largest_magnitude(
        [figures["vdd_sens_rise_pct_per_pct"], figures["vdd_sens_fall_pct_per_pct"]])
    return figures


# SEGMENT

def measure_segment(cond):
    """F of the whole segment, its code latch included, and the lag of lck behind out."""
    data = cond["dir"] / "segment_base.dat"
    alters = [(f"c{8 - index}v", bit) for index, bit in enumerate(segment_code(0, 31))]
    run_deck(write_deck("segment", cond, pulse_run(alters, 0, data, ["v(din)", "v(out)", "v(lck)"])))

    rise, fall = pair(cond, data)
    figures = {"seg_f_rise_ps": rise * 1e12, "seg_f_fall_ps": fall * 1e12}
    # lck must follow out, not lead or invert it
    wave = waves.read_wrdata(data)
    lag = waves.edge_delay(wave, "v(out)", "v(lck)", cond["vdd"] / 2, "rise", "rise")[0]
    if not 0 < lag < 200e-12:
        raise BenchError(f"lck is not in phase with out (lag {lag * 1e12:.0f} ps)")
    figures["lck_lag_ps"] = lag * 1e12
    return figures


def measure_range(cond):
    """R of each edge from the path deck alone, at (0, 31) and (0, 0)."""
    runs, files = [], []
    for fine in (31, 0):
        data = cond["dir"] / f"range_{fine:02d}.dat"
        files.append(data)
        alters = path_levels(0, fine) + [("cedge", 0.0), ("vsup", repr(cond["vdd"]))]
        runs += pulse_run(alters, 0, data, ["v(din)", "v(out)"])
    run_deck(write_deck("path", cond, runs))
    short, long = (pair(cond, data) for data in files)
    return {"rise": long[0] - short[0], "fall": long[1] - short[1]}


def fine_range(r_rise, r_fall, tc_max):
    """R in coarse steps: the smaller edge's R over the largest coarse step of either edge."""
    if tc_max <= 0:
        raise BenchError("largest coarse step is not positive")
    return min(r_rise, r_fall) / tc_max


# BIAS SETTLING

def measure_settle(cond):
    up, down, end = 2e-9, 5.5e-9, 9e-9
    edge = 30e-12
    data = cond["dir"] / "settle.dat"
    runs = [f"tran 5p {end:.3g}", f"wrdata {data} v(f0) v(f1) v(f2) v(f3) v(f4) v(xfine.vbp) v(xfine.vbn)"]
    extra = {
        "@STEP_UP@": f"{up:.4g}", "@STEP_UP_END@": f"{up + edge:.4g}",
        "@STEP_DOWN@": f"{down:.4g}", "@STEP_DOWN_END@": f"{down + edge:.4g}",
    }
    run_deck(write_deck("settle", cond, runs, extra))

    wave = waves.read_wrdata(data)
    time, level = wave["time"], cond["vdd"] / 2
    worst = []
    for start, stop in ((up, down), (down, end)):
        moves = []
        for bit in range(5):
            found = waves.crossings(time, wave[f"v(f{bit})"], level, "both")
            found = found[(found > start) & (found < stop)]
            if found.size == 0:
                raise BenchError(f"fine bit f{bit} did not change after {start * 1e9:.0f} ns")
            moves.append(found[-1])
        last = max(moves)
        for node in ("v(xfine.vbp)", "v(xfine.vbn)"):
            worst.append(settle_time(time, wave[node], last, stop - 0.1e-9))
    return {"bias_settle_ps": max(worst) * 1e12}


# PASSIVE CROSSING

def low_passives(header_text):
    """The slow corner's model lines with low resistors and capacitors in place of high ones."""
    if "res_high" not in header_text or "cap_high" not in header_text:
        raise BenchError("the header names no high resistor and capacitor corner to swap")
    return header_text.replace("res_high", "res_low").replace("cap_high", "cap_low")


def measure_low_passives(cond, tc_max_ps):
    header = cond["dir"] / "header_low_passives.spice"
    header.write_text(low_passives(cond["header"].read_text()))
    crossing = dict(cond, header=header, dir=cond["dir"] / "low_passives")
    crossing["dir"].mkdir(exist_ok=True)
    (crossing["dir"] / ".spiceinit").write_text((cond["dir"] / ".spiceinit").read_text())
    span = measure_range(crossing)
    return {"low_res_range_coarse": fine_range(span["rise"] * 1e12, span["fall"] * 1e12, tc_max_ps)}


# MAIN

def main():
    try:
        cond = conditions()
    except BenchError as problem:
        print(f"line.py: {problem}", file=sys.stderr)
        return 2
    cond["dir"].mkdir(parents=True, exist_ok=True)
    init = cond["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    figures, failed = {}, []
    steps = [("path", lambda: measure_path(cond))]
    if not cond["sample"]:
        steps += [
            ("segment", lambda: measure_segment(cond)),
            ("settle", lambda: measure_settle(cond)),
        ]
    # Slow transistors also meet low resistors, where the compensated bias gives the least fine range.
    if cond["corner"] == "slow" and not cond["sample"]:
        steps.append(("low_passives", lambda: measure_low_passives(cond, figures["tc_max_ps"])))
    if not cond["sample"]:
        from benches import line_bias, line_window
        steps += [("window", lambda: line_window.measure(cond)), ("bias", lambda: line_bias.measure(cond)),
                  ("starved", lambda: line_bias.measure_starved(cond))]
    for name, step in steps:
        try:
            figures.update(step())
        except (BenchError, waves.WaveError, KeyError, OSError) as problem:
            failed.append(name)
            print(f"line.py: {name}: {problem!r}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    # Run the imported module's main, so the window and bias measurements raise the same BenchError.
    from benches import line as bench
    sys.exit(bench.main())
