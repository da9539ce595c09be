#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ms
from benches.controller_power import PowerError, controller_power
from benches.line import segment_code
from benches.waves import WaveError, read_wrdata
from model import spice, storage
from model.fit import bench_driver

# SUPPLY GROUPS
# Every instance of the IP's top cell draws from the supply of its group, so the total splits by block. A block
# added to the top cell without a group here stops the bench rather than going uncounted.
GROUPS = {
    "xbias": "bias",
    "xseg0": "master", "xseg1": "master", "xseg2": "master", "xseg3": "master",
    "xdum1": "master", "xdum3": "master", "xdumm": "master",
    "xpd": "detector", "xguard": "detector", "xdiv": "detector",
    "xfilter": "slave", "xseg4": "slave", "xdums": "slave", "xdums2": "slave", "xstrobe": "slave",
}
SUPPLIES = ("bias", "master", "detector", "slave")

CLOCK_START = 1e-9             # ref and dqs stand low before this, so the first samples give the static current
STATIC_AT = 0.5e-9
WARM_CYCLES = 6                # the master latches take the code at their first edges, and the DACs settle
CODE_CHANGE = 1.6              # cycles after the first ref edge, where the master codes move to the lock pair
CODE_EDGE = 50e-12
MEASURE_CYCLES = 8             # one whole div8 cycle, so clk_ctl and hold switch once in the window
DQS_PHASE = 0.3                # of a period after ref
SLD_FALL = 0.4e-9
CONTROLLER_INPUT = 5e-15       # a flop's D or clock pin of the controller, with its wire
CLOCK_LOAD = 20e-15            # clk_ctl into the controller's clock tree, as the loop bench loads it
STROBE_LOAD = 100e-15
WHOLE_IP_GB = 5.0              # as the loop bench's ten-cycle deck


class BenchError(RuntimeError):
    """A run or measurement that can't give its figure."""


# DECK

def top_instances(text=None):
    """The instance lines of the IP's top cell, with continuation lines joined."""
    text = (spice.PARENTS / "sabrik.spice").read_text() if text is None else text
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "sabrik":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        elif inside and not line.startswith("+"):
            body.append(line.strip())
    if not body:
        raise BenchError("no instances found in the top cell sabrik")
    return body


def split_supplies(instances, groups=GROUPS):
    """Each instance with its vdd pins, the supply and any input tied high, moved to the supply of its group.
    Every instance must end in its supply pins and cell name, and every group must be used."""
    split, used = [], set()
    for line in instances:
        words = line.split()
        name = words[0].lower()
        if name not in groups:
            raise BenchError(f"instance {words[0]} of the top cell has no supply group")
        if words[-3:-1] != ["vdd", "vss"]:
            raise BenchError(f"instance {words[0]} does not end in vdd vss and its cell")
        group = groups[name]
        used.add(group)
        split.append(" ".join(f"vdd_{group}" if word == "vdd" else word for word in words))
    missing = sorted(set(groups.values()) - used)
    if missing:
        raise BenchError(f"no instance draws from the supply of {', '.join(missing)}")
    return split


def code_levels(prefix, code, vdd):
    return [(f"{prefix}{8 - index}", vdd * level) for index, level in enumerate(segment_code(*code))]


def code_source(node, first, last, vdd, at):
    """A controller output that moves from its level at power-up to its level at lock at time at."""
    if first == last:
        return f"v{node} {node} 0 {last:g}"
    return f"v{node} {node} 0 pwl(0 {first:g} {at:.6g} {first:g} {at + CODE_EDGE:.6g} {last:g})"


def master_sources(prefix, code, vdd, at):
    """The master codes start one coarse code higher, so every master latch sees its code change once, as after
    acquisition, and its hold stage takes the lock code whatever state it powered up in."""
    start = code_levels(prefix, (code[0] + 1, code[1]), vdd)
    return [code_source(node, first, last, vdd, at)
            for (node, first), (_, last) in zip(start, code_levels(prefix, code, vdd))]


def clock(name, node, vdd, delay, period):
    edge = ms.SOURCE_EDGE
    return (f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.6g} {edge:g} {edge:g} {period / 2 - edge:.6g} "
            f"{period:.6g})\n"
            f"r{name} {name}_source {name}_drive {ms.SOURCE_RESISTANCE}\n"
            f"x{name}driver {name}_drive {node} vdd_bench vss bench_driver")


def power_deck(cond, master_a, master_b, slave, name="power"):
    vdd, period = cond.vdd, cond.period
    stop = CLOCK_START + (WARM_CYCLES + MEASURE_CYCLES) * period
    change = CLOCK_START + CODE_CHANGE * period
    codes = master_sources("mcode_a", master_a, vdd, change) + master_sources("mcode_b", master_b, vdd, change) \
        + [f"v{node} {node} 0 {level:g}" for node, level in code_levels("scode", slave, vdd)]
    instances = split_supplies(top_instances())
    includes = spice.includes(cond, ["segment"])
    lines = [f"* power bench {name}", includes, spice.OPTIONS, bench_driver(),
             *(f"vsupply_{group} vdd_{group} 0 {vdd}" for group in SUPPLIES),
             f"vsupply_bench vdd_bench 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
             clock("ref", "ref", vdd, CLOCK_START, period),
             clock("dqs", "dqs", vdd, CLOCK_START + DQS_PHASE * period, period),
             *codes,
             f"vsld sld 0 pwl(0 {vdd} {SLD_FALL:g} {vdd} {SLD_FALL + 50e-12:g} 0)",
             "vpark park 0 0",
             *instances,
             f"cstrobe strobe 0 {STROBE_LOAD:g}", f"cclock clk_ctl 0 {CLOCK_LOAD:g}",
             f"chold hold 0 {CONTROLLER_INPUT:g}", f"cpd pd_q 0 {CONTROLLER_INPUT:g}",
             f"cguard guard_q 0 {CONTROLLER_INPUT:g}",
             storage.deck_ic(includes, cond.header, instances, vdd),
             ".control", spice.transient(period, stop, period / 100),
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat v(ref) " + " ".join(f"i(vsupply_{group})" for group in SUPPLIES),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def window_average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal, with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two samples or more")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start))


def supply_power(wave, vdd, start, stop, static_at):
    """Power drawn from each group's supply over the window and at static_at, in watts. A source's current
    is negative while it delivers power."""
    found = {}
    for group in SUPPLIES:
        column = f"i(vsupply_{group})"
        if column not in wave:
            raise WaveError(f"no current {column} in the waveform")
        running = -vdd * window_average(wave["time"], wave[column], start, stop)
        static = -vdd * float(np.interp(static_at, wave["time"], wave[column]))
        if running <= 0 or static < 0:
            raise WaveError(f"supply of {group} delivers {running:.4g} W running and {static:.4g} W static")
        found[group] = (running, static)
    return found


def breakdown(supplies, controller_w):
    """The figures in milliwatts: total, its parts by block, and the static share."""
    milli = {group: (running * 1e3, static * 1e3) for group, (running, static) in supplies.items()}
    analog = sum(running for running, _ in milli.values())
    return {
        "total_mw": analog + controller_w * 1e3,
        "analog_mw": analog,
        "static_mw": sum(static for _, static in milli.values()),
        "bias_mw": milli["bias"][0],
        "master_mw": milli["master"][0],
        "detector_mw": milli["detector"][0],
        "slave_mw": milli["slave"][0],
        "segments_static_mw": milli["master"][1] + milli["slave"][1],
        "master_switching_mw": milli["master"][0] - milli["master"][1],
        "slave_switching_mw": milli["slave"][0] - milli["slave"][1],
        "controller_mw": controller_w * 1e3,
    }


# LOCK PAIR

def lock_pair(cond):
    """The pair the ms bench's segment search aims at with its first guess of the master's offset: one
    segment's delay against a quarter of the period less that offset."""
    sessions = iter(range(100))
    offset = ms.CORNER_SCALE.get(cond.corner, 1.5) * ms.GUESS["offset"]
    search = ms.search_lock(lambda codes: ms.measure_segments(cond, codes, f"segment{next(sessions)}"),
                            (cond.period - offset) / 4)
    if search.pair is None:
        raise BenchError("no lock pair on one segment at this corner and rate")
    return search.pair


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    try:
        cond = spice.Conditions.from_environment()
    except spice.SimulationError as problem:
        print(f"power.py: {problem}", file=sys.stderr)
        return 2
    try:
        higher, lower = lock_pair(cond)
        figure("pair_coarse", lower[0])
        figure("pair_fine_low_delay", lower[1])
        figure("pair_fine_high_delay", higher[1])

        # the controller's share is a Liberty estimate from its synthesised netlist
        controller = controller_power(cond.folder / "controller", cond.fclk)
        print(f"controller power: {controller.pop('basis')}", flush=True)
        for name, value in controller.items():
            figure(name if name.startswith("controller") else f"controller_{name}", value)

        spice.run(power_deck(cond, higher, lower, lower), cond.folder, "power", memory_gb=WHOLE_IP_GB)
        wave = read_wrdata(cond.folder / "power.dat")
        start = CLOCK_START + WARM_CYCLES * cond.period
        supplies = supply_power(wave, cond.vdd, start, start + MEASURE_CYCLES * cond.period, STATIC_AT)
        for name, value in breakdown(supplies, controller["controller_mw"] * 1e-3).items():
            figure(name, value)
    except (BenchError, WaveError, spice.SimulationError, ms.BenchError, PowerError, storage.StorageError) as problem:
        print(f"power.py: {problem}", file=sys.stderr)
        figure("cpu_s", spice.child_cpu() + spice.own_cpu())
        return 1
    figure("cpu_s", spice.child_cpu() + spice.own_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
