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


# MEASUREMENTS

def pair_delay(wave, source, target, level):
    """Mean of the first rise-to-rise and fall-to-fall delays."""
    rise = waves.edge_delay(wave, source, target, level, "rise", "rise")
    fall = waves.edge_delay(wave, source, target, level, "fall", "fall")
    return 0.5 * (rise[0] + fall[0])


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


def edge_time(time, value, vdd):
    """20 to 80 percent time of the first rising edge."""
    low = waves.crossings(time, value, 0.2 * vdd, "rise")
    high = waves.crossings(time, value, 0.8 * vdd, "rise")
    if low.size == 0 or high.size == 0:
        raise BenchError("no rising edge to time")
    later = high[high > low[0]]
    if later.size == 0:
        raise BenchError("edge never reaches 80 percent")
    return later[0] - low[0]


# DECKS

def write_deck(name, cond, runs, width, period, extra=None):
    text = (HERE / f"line_{name}.cir").read_text()
    parts = (HERE / "line_parts.cir").read_text()
    parts = parts.replace("@VDD@", repr(cond["vdd"])).replace("@WIDTH@", width).replace("@PERIOD@", period)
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


def tran_run(alters, tran, data, vectors):
    lines = [f"alterparam {name}={value}" for name, value in alters]
    lines += ["reset", f"tran {tran}", f"wrdata {data} {' '.join(vectors)}"]
    return lines


# FINE STEPS

def measure_fine(cond):
    runs, files = [], []
    for code in range(32):
        bits = [(code >> bit) & 1 for bit in range(5)]
        data = cond["dir"] / f"fine_{code:02d}.dat"
        files.append(data)
        runs += tran_run([(f"b{bit}", level) for bit, level in enumerate(bits)],
                         "10p 1.4n", data, ["v(fin)", "v(fout)"])
    run_deck(write_deck("fine", cond, runs, "650p", "1.4n"))
    level = cond["vdd"] / 2
    delays = [pair_delay(waves.read_wrdata(data), "v(fin)", "v(fout)", level) for data in files]
    steps = fine_steps(delays)
    return {"fine_step_min_ps": steps.min() * 1e12, "fine_step_max_ps": steps.max() * 1e12}


# COARSE STEPS AND EDGE

def measure_coarse(cond):
    runs, files = [], []
    for coarse in range(16):
        levels = gray(coarse, 4)
        data = cond["dir"] / f"coarse_{coarse:02d}.dat"
        files.append(data)
        alters = [("cedge", 0)] + [(f"c{8 - index}v", level) for index, level in enumerate(levels)]
        runs += tran_run(alters, "10p 3n", data, ["v(din)", "v(t0)", "v(mout)"])
    edge_files = []
    for load in (0.0, EDGE_LOAD):
        data = cond["dir"] / f"edge_{load * 1e15:.0f}f.dat"
        edge_files.append(data)
        runs += tran_run([("cedge", load)] + [(f"c{bit}v", 0) for bit in (8, 7, 6, 5)],
                         "5p 1n", data, ["v(din)", "v(t0)"])
    run_deck(write_deck("coarse", cond, runs, "1.5n", "3n"))

    level = cond["vdd"] / 2
    delays = [pair_delay(waves.read_wrdata(data), "v(din)", "v(mout)", level) for data in files]
    steps = coarse_steps(delays)
    edges, stage = [], []
    for data in edge_files:
        wave = waves.read_wrdata(data)
        edges.append(edge_time(wave["time"], wave["v(din)"], cond["vdd"]))
        stage.append(waves.edge_delay(wave, "v(din)", "v(t0)", level, "rise", "rise")[0])
    if edges[1] - edges[0] < 2e-12:
        raise BenchError("the extra load did not slow the input edge")
    return {
        "tc_min_ps": steps.min() * 1e12,
        "tc_max_ps": steps.max() * 1e12,
        "tc_mean_ps": steps.mean() * 1e12,
        "edge_sens_ps_per_ps": (stage[1] - stage[0]) / (edges[1] - edges[0]),
    }


# SEGMENT

def measure_segment(cond):
    vdd = cond["vdd"]
    cases = {
        "base": (0, 31, vdd),
        "slow": (0, 0, vdd),
        "next": (1, 31, vdd),
        "mid": (*MID_CODE, vdd),
        "mid_low": (*MID_CODE, vdd * (1 - SUPPLY_STEP)),
        "mid_high": (*MID_CODE, vdd * (1 + SUPPLY_STEP)),
    }
    runs, files = [], {}
    for name, (coarse, fine, supply) in cases.items():
        data = cond["dir"] / f"segment_{name}.dat"
        files[name] = data
        levels = segment_code(coarse, fine)
        alters = [("vsup", repr(supply))] + [(f"c{8 - index}v", level) for index, level in enumerate(levels)]
        runs += tran_run(alters, "10p 3.2n", data, ["v(din)", "v(sout)"])
    run_deck(write_deck("segment", cond, runs, "1.6n", "3.2n"))

    delay = {}
    for name, (_, _, supply) in cases.items():
        delay[name] = pair_delay(waves.read_wrdata(files[name]), "v(din)", "v(sout)", supply / 2)
    fixed = delay["base"]
    step = delay["next"] - delay["base"]
    span = delay["slow"] - delay["base"]
    sens = relative_sensitivity(delay["mid_low"], delay["mid_high"], delay["mid"],
                                vdd * (1 - SUPPLY_STEP), vdd * (1 + SUPPLY_STEP), vdd)
    return {
        "seg_f_ps": fixed * 1e12,
        "seg_tc_ps": step * 1e12,
        "seg_r_ps": span * 1e12,
        "vdd_sens_pct_per_pct": sens,
    }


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
    run_deck(write_deck("settle", cond, runs, "650p", "1.4n", extra))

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


def measure_low_passives(cond):
    header = cond["dir"] / "header_low_passives.spice"
    header.write_text(low_passives(cond["header"].read_text()))
    crossing = dict(cond, header=header, dir=cond["dir"] / "low_passives")
    crossing["dir"].mkdir(exist_ok=True)
    (crossing["dir"] / ".spiceinit").write_text((cond["dir"] / ".spiceinit").read_text())
    segment = measure_segment(crossing)
    return {"low_res_range_coarse": segment["seg_r_ps"] / segment["seg_tc_ps"]}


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
    steps = [("fine", lambda: measure_fine(cond))]
    if not cond["sample"]:
        steps += [
            ("coarse", lambda: measure_coarse(cond)),
            ("segment", lambda: measure_segment(cond)),
            ("settle", lambda: measure_settle(cond)),
        ]
    # Slow transistors also meet low resistors, where the compensated bias gives the least fine range.
    if cond["corner"] == "slow" and not cond["sample"]:
        steps.append(("low_passives", lambda: measure_low_passives(cond)))
    for name, step in steps:
        try:
            figures.update(step())
        except (BenchError, waves.WaveError, KeyError, OSError) as problem:
            failed.append(name)
            print(f"line.py: {name}: {problem}", file=sys.stderr)

    if "seg_r_ps" in figures and "tc_max_ps" in figures:
        if figures["tc_max_ps"] <= 0:
            failed.append("range")
            print("line.py: largest coarse step is not positive", file=sys.stderr)
        else:
            figures["fine_range_coarse"] = figures["seg_r_ps"] / figures["tc_max_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if not cond["sample"]:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
