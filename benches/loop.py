#!/usr/bin/env python3
import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.waves import WaveError, crossings, read_wrdata
from model import spice, storage
from model.fit import bench_driver, blocks_at, fit_segment_at, replay_at
from model.loop import (CARRY, CODES, CTRL, ENABLE, MCODE, OVERRIDE, SCODE, bus_program, bus_source, controller,
                        model_detector, run_scenario, run_settling, transistor_detector)
from model.measure import bus_history, read_vcd
from model.segment import (FINE_CODES, acquisition_coarse, carry_codes, decode_word, detector_high, lock_pair,
                           multiple_of_period, preset_code, register_code, replay_codes, step, track)

PHASE_STEP = -64e-12          # preset master delay against the lock pair
REFUSED_AT = (0, FINE_CODES - 1)   # the minimum code, where the controller reads the guard
DUTY_RANGE = (0.49, 0.51)     # ref duty at both ends of the datasheet's range
LOCK_SPAN = 1100              # cycles simulated for lock from reset, and again after the reference returns
ACQUIRE_SPAN = 1100
SOURCE_EDGE = 100e-12
CODE_EDGE = 50e-12

# TEN-CYCLE RUN
# clk_ctl must first rise after ref edge 4 or 5 (edge 0 is the first), so that the held decision comes from a
# master edge launched at the written code, and again eight edges later. Edge 4 is taken where div8 allows it,
# because every ref cycle costs about 5% of the run.
FIRST_HOLD_EDGES = (4, 5)
LAST_EDGE = 13                # div8's start states are run to this ref edge
HOLD_SPACING = 8              # ref edges from one clk_ctl edge to the next
READ_MARGIN = 0.6             # periods after the last clk_ctl's ref edge, for div8's delay and the pd_q read
# ref's period is 3% long up to edge 7 and 3% short after it, so the held decisions must be 1 and then 0 while
# the whole IP's master is within about 2% of the period. The settling run's replayed segments put the lock pair
# up to 18 ps away from the whole IP's (tt), which same_pair judges.
PERIOD_STEP = 0.03
STEP_EDGE = 7
ENABLE_EDGE = 3               # the IP's clk_ctl reaches the controller from here on, while it is low
REFERENCE_FALL = 9e-9
# The latches take the written code at the loading pulses, and the master was still 70 ps long 2 ns later and 8 ps
# long 3.3 ns later (tt, 800 MHz), so ref stays low 6 ns before edge 0.
DAC_SETTLE = 6e-9
# The first pulse runs with the code latches in their power-up state, and at 800 MHz seg3 swallowed its narrowed
# pulse and kept fine code 0 until edge 1, so two more pulses follow it. Edges are numbered from the last.
EXTRA_PULSES = 3
# Controller clock edges before ref starts: reset, the override's synchroniser and entry, its release, and
# one tracking cycle without an update, so the first clk_ctl edge of the run is an update.
PRESET_CLOCKS = (0.5e-9, 2.5e-9, 3.0e-9, 3.5e-9, 6.5e-9, 7.0e-9, 7.5e-9, 8.0e-9)
REGISTER_EDGES = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9)


@dataclass
class TenCycle:
    first_decision: int           # pd_q at the first clk_ctl edge (written code, the pair's low-delay code)
    second_decision: int          # pd_q at the second (after the update)
    ref_per_clk_ctl: int
    clk_ctl_edges: int
    code_after: tuple             # master code after the update
    master_before: float          # ref to master, launched at the written code
    master_after: float           # the same after the update

    def passed(self, written, carry):
        asked = step(written, bool(self.first_decision), carry)
        moved = self.master_after - self.master_before
        right_sign = moved > 0 if self.first_decision else moved < 0
        return (self.first_decision == 1 and self.second_decision == 0 and self.ref_per_clk_ctl == 8
                and self.clk_ctl_edges == 2 and self.code_after == asked and right_sign)


def divider_states():
    """div8's count states as initial levels of its ripple counter (count = not qb3 qb2 qb1) and retimed outputs."""
    states = []
    for count in range(8):
        qb = [1 - (count >> bit & 1) for bit in (2, 1, 0)]
        states.append({"qb3": qb[0], "qb2": qb[1], "qb1": qb[2], "clk_next": count >> 2 & 1,
                       "hold_q": int(count == 3)})
    return states


def divider_start_deck(conditions, name):
    """div8 from each count state at once, clocked like the ten-cycle run's ref."""
    vdd, period = conditions.vdd, conditions.period
    first_rise = REFERENCE_FALL + EXTRA_PULSES * period + DAC_SETTLE
    stop = first_rise + (LAST_EDGE + 0.6) * period
    states = divider_states()
    instances = [f"xdiv{count} ref vss clk{count} hold{count} vdd vss div8" for count in range(len(states))]
    initial = " ".join(f"v(xdiv{count}.{node})={level * vdd:g}" for count, state in enumerate(states)
                       for node, level in state.items())
    lines = [f"* divider start {name}", spice.includes(conditions), spice.OPTIONS, bench_driver(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vref ref_source 0 pwl({reference_wave(vdd, REFERENCE_FALL, first_rise, period, stop)})",
             "rref ref_source ref_drive 50", "xrefdriver ref_drive ref vdd vss bench_driver",
             *instances, f".ic {initial}", ".control", spice.transient(period, stop),
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat v(ref) " + " ".join(f"v(clk{count})" for count in range(len(states))),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_start(conditions, name="divider_start"):
    """The initial state of div8 that makes clk_ctl rise after ref edge 5 (or 4) and eight edges later, counting
    only from ENABLE_EDGE on, and that edge. Found by running every state, because a state set on the ripple
    counter and the retiming flops alone settles in the operating point in ways that are hard to foresee."""
    spice.run(divider_start_deck(conditions, name), conditions.folder, name)
    wave = read_wrdata(conditions.folder / f"{name}.dat")
    ref = ref_edges(wave["time"], wave["v(ref)"], conditions.vdd)
    if ref.size <= LAST_EDGE:
        raise WaveError(f"divider start: {ref.size} ref edges, fewer than {LAST_EDGE + 1}")
    found = {}
    for count, state in enumerate(divider_states()):
        clock = crossings(wave["time"], wave[f"v(clk{count})"], 0.5 * conditions.vdd, "rise")
        clock = clock[clock > ref[ENABLE_EDGE]]
        after = [int(np.count_nonzero(ref < edge)) - 1 for edge in clock]
        if len(after) == 2 and after[1] == after[0] + 8:
            found.setdefault(after[0], state)
    for first in FIRST_HOLD_EDGES:
        if first in found:
            return found[first], first
    raise WaveError(f"divider start: no state of div8 puts clk_ctl after ref edge {FIRST_HOLD_EDGES} and eight later")


def ten_cycle_stop(period, first):
    """The run ends once the second clk_ctl edge, which follows ref edge first + 8, has taken its decision."""
    first_rise = REFERENCE_FALL + EXTRA_PULSES * period + DAC_SETTLE
    return first_rise + (first + HOLD_SPACING - 1 + READ_MARGIN) * period


def ten_cycle_program(conditions, pair, carry, name):
    """The register writes of the ten-cycle run: the low-delay code of the pair through the override."""
    low = pair[0]
    fine_up, fine_down = carry
    writes = [(1, CTRL, ENABLE | OVERRIDE), (2, MCODE, register_code(*low)), (3, SCODE, register_code(*low)),
              (4, CARRY, fine_down << 5 | fine_up), (5, CTRL, ENABLE)]
    bus_program(conditions.folder / f"{name}_bus.txt", list(REGISTER_EDGES), 1.5e-9, writes)


def ten_cycle_deck(conditions, name, divider, first):
    """The whole IP from a held reference, with its code written through the register bus. The deck holds no
    analysis, so that it can be parsed before the pair is known."""
    vdd, period = conditions.vdd, conditions.period
    first_rise = REFERENCE_FALL + EXTRA_PULSES * period + DAC_SETTLE
    stop = ten_cycle_stop(period, first)
    preset = " ".join(f"{time - 20e-12:.4g} 0 {time:.4g} {vdd} {time + 150e-12:.4g} {vdd} {time + 170e-12:.4g} 0"
                      for time in PRESET_CLOCKS)
    enable = first_rise + ENABLE_EDGE * period
    initial = " ".join(f"v(xip.xdiv.{node})={level * vdd:g}" for node, level in divider.items())
    codes = " ".join(CODES)
    includes = spice.includes(conditions, ["segment", "sabrik"])
    ip = f"xip ref dqs strobe clk_ctl hold pd_q guard_q {codes} sld park en vdd vss sabrik"
    latches = storage.deck_ic(includes, conditions.header, [ip], vdd, [f"xip.xdiv.{node}" for node in divider])
    lines = [f"* ten-cycle run {name}", includes, spice.OPTIONS,
             bench_driver(),
             f".model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={CODE_EDGE:g} t_fall={CODE_EDGE:g}",
             f".model clock_bridge adc_bridge in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} "
             "rise_delay=1e-12 fall_delay=1e-12",
             ".model clock_or d_or rise_delay=1e-12 fall_delay=1e-12",
             ".model clock_and d_and rise_delay=1e-12 fall_delay=1e-12",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
             f"vref ref_source 0 pwl({reference_wave(vdd, REFERENCE_FALL, first_rise, period, stop)})",
             "rref ref_source ref_drive 50", "xrefdriver ref_drive ref vdd vss bench_driver",
             "vdqs dqs_drive 0 0", "xdqsdriver dqs_drive dqs vdd vss bench_driver",
             ip,
             "cstrobe strobe 0 100f", "cclock clk_ctl 0 20f",
             f"acodes [{' '.join('d_' + code for code in CODES)} d_sld d_park] [{codes} sld park] code_bridge",
             f"vpreset preset 0 pwl(0 0 {preset})",
             f"venable enable 0 pwl(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {vdd})",
             "aclock [clk_ctl pd_q guard_q preset enable] [d_clk_ip d_pd_q d_guard_q d_preset d_enable] clock_bridge",
             "agate [d_clk_ip d_enable] d_clk_gated clock_and",
             "aor [d_clk_gated d_preset] clk_logic clock_or",
             controller({"clk_ctl": "clk_logic", "pd_q_logic": "d_pd_q", "guard_q_logic": "d_guard_q",
                         "sld": "d_sld", "park": "d_park",
                         "locked": "d_locked", "ref_lost": "d_ref_lost", "cal_fail": "d_cal_fail"}),
             bus_source(f"{name}_bus.txt"),
             f".ic {initial}", latches,
             ".control", "set wr_singlescale", "set wr_vecnames", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ten_cycle_commands(conditions, name, first):
    recorded = " ".join(["d_" + code for code in CODES[:9]] + ["clk_logic"])
    return [spice.transient(conditions.period, ten_cycle_stop(conditions.period, first)),
            f"eprvcd {recorded} > {name}.vcd",
            f"wrdata {name}.dat v(ref) v(clk_ctl) v(pd_q) v(xip.master) v(xip.m1) v(xip.m2) v(xip.m3)"]


def reference_wave(vdd, fall, first_rise, period, stop, step=PERIOD_STEP, pulses=EXTRA_PULSES):
    """PWL points of ref: high, falling at fall, pulses more pulses, then low until first_rise and rising there,
    with the period longer by step up to STEP_EDGE and shorter by step after it. The pulses give every master latch
    the edges it loads on, and the low time lets the DACs settle to the written code before edge 0."""
    half = SOURCE_EDGE / 2
    points = [(0.0, vdd), (fall - half, vdd), (fall + half, 0.0)]
    for pulse in range(pulses):
        start = fall + pulse * period
        points += [(start + period / 2 - half, 0.0), (start + period / 2 + half, vdd),
                   (start + period - half, vdd), (start + period + half, 0.0)]
    rise, edge = first_rise, 0
    while rise < stop:
        cycle = period * (1 + step if edge < STEP_EDGE else 1 - step)
        points += [(rise - half, 0.0), (rise + half, vdd), (rise + cycle / 2 - half, vdd),
                   (rise + cycle / 2 + half, 0.0)]
        rise += cycle
        edge += 1
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def ref_edges(time, ref, vdd):
    """ref's rising edges, numbered from the last loading pulse's."""
    return crossings(time, ref, 0.5 * vdd, "rise")[EXTRA_PULSES - 1:]


WHOLE_IP_GB = 5.0            # ngspice's peak on the whole IP's deck (4.86 GB measured at fast)


class TenCycleSession:
    """The whole IP parsed once, with the 27 C guess where this run's decks need it, beside the settling run;
    its one transient runs at the pair the settling run ends on, so no guess, parse or transient is spent on
    a pair that is not used. The register bus file is read when the transient starts, so it is written then."""

    def __init__(self, conditions, divider_found, name="tencycle"):
        self.conditions, self.name = conditions, name
        self.divider, self.first = divider_found
        # an idle bus until the pair is known
        bus_program(conditions.folder / f"{name}_bus.txt", list(REGISTER_EDGES), 1.5e-9, [])
        self.session = spice.Session(ten_cycle_deck(conditions, name, self.divider, self.first), conditions.folder,
                                     name, memory_gb=WHOLE_IP_GB)

    def run(self, pair, carry):
        conditions, name = self.conditions, self.name
        try:
            ten_cycle_program(conditions, pair, carry, name)
            self.session.send(ten_cycle_commands(conditions, name, self.first))
        finally:
            self.close()
        wave = read_wrdata(conditions.folder / f"{name}.dat")
        changes = read_vcd(conditions.folder / f"{name}.vcd")
        return measure_ten_cycle(wave, changes, conditions.vdd, self.first)

    def close(self):
        self.session.close(kill=True)


def measure_ten_cycle(wave, changes, vdd, first=FIRST_HOLD_EDGES[0]):
    """pd_q read where the controller reads it, at each rising edge of clk_ctl; the ref edges between the two;
    the master code after the first update; and the master delay before it and after it has reached every
    segment."""
    for name in ("v(ref)", "v(clk_ctl)", "v(pd_q)", "v(xip.master)"):
        if name not in wave:
            raise WaveError(f"ten-cycle run: no signal {name}")
    time = wave["time"]
    ref = ref_edges(time, wave["v(ref)"], vdd)
    if ref.size < first + 9:
        raise WaveError(f"ten-cycle run: {ref.size} ref edges, fewer than {first + 9}")
    clock = crossings(time, wave["v(clk_ctl)"], 0.5 * vdd, "rise")
    clock = clock[clock > ref[ENABLE_EDGE]]
    if clock.size != 2:
        raise WaveError(f"ten-cycle run: clk_ctl rose {clock.size} times, not twice")
    decisions = []
    for edge in clock:
        level = float(np.interp(edge - 20e-12, time, wave["v(pd_q)"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError(f"ten-cycle run: pd_q at {level:.2f} V at clk_ctl's edge, no decision")
        decisions.append(int(level > 0.5 * vdd))
    between = int(np.count_nonzero((ref > clock[0]) & (ref < clock[1])))
    if not (ref[first] < clock[0] < ref[first + 1]):
        raise WaveError(f"ten-cycle run: the first clk_ctl edge does not follow ref edge {first}, so div8 did "
                        "not start where it was set")
    history = bus_history(changes, ["d_" + code for code in CODES[:9]])
    code_after = [value for when, value in history if when < clock[1]][-1]
    if code_after is None:
        raise WaveError("ten-cycle run: the master code is unknown after the update")
    delays = master_delays(wave, vdd)
    # launched at the written code, and once every segment holds the updated code
    before = [delays.get(edge) for edge in range(first - 3, first)]
    after = [delays.get(edge) for edge in range(first + 4, first + 7)]
    if None in before or None in after:
        raise WaveError("ten-cycle run: a master edge to time is missing")
    return TenCycle(decisions[0], decisions[1], between, int(clock.size), decode_word(code_after),
                    float(np.mean(before)), float(np.mean(after)))


def master_delays(wave, vdd):
    """{ref edge number (from 0): delay to the master edge it launched, half to one and a half periods on}."""
    time = wave["time"]
    ref = ref_edges(time, wave["v(ref)"], vdd)
    master = crossings(time, wave["v(xip.master)"], 0.5 * vdd, "rise")
    if ref.size < 2:
        raise WaveError("fewer than two ref edges")
    period = float(np.median(np.diff(ref)))
    found = {}
    for number, edge in enumerate(ref):
        arrived = master[(master > edge + 0.5 * period) & (master < edge + 1.5 * period)]
        if arrived.size:
            found[number] = float(arrived[0] - edge)
    return found


# REPORT

def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def print_fit(line, blocks):
    for edge in ("rise", "fall"):
        terms = getattr(line, edge)
        figure(f"fit_fixed_{edge}_ps", 1e12 * terms.fixed)
        figure(f"fit_coarse_step_{edge}_ps", 1e12 * terms.coarse_step)
        figure(f"fit_fine_range_{edge}_ps", 1e12 * terms.fine_range)
        figure(f"fit_bow_{edge}_ps", 1e12 * terms.bow)
    figure("fit_inverting", int(line.inverting))
    figure("fit_divider_delay_ps", 1e12 * blocks.divider.clock_rise)
    figure("fit_detector_skew_ps", 1e12 * blocks.detector_skew)
    figure("fit_detector_hysteresis_ps", 1e12 * (blocks.detector_skew - blocks.detector_return))
    figure("fit_guard_skew_ps", 1e12 * blocks.guard_skew)
    figure("fit_reference_rise_ps", 1e12 * blocks.reference_rise)
    figure("fit_reference_fall_ps", 1e12 * blocks.reference_fall)


def straddling(line, codes, target):
    """The two neighbouring codes of a settled set (two or three codes, shorter delay first) whose master delays
    lie either side of target."""
    if len(codes) == 2:
        return tuple(codes)
    return (codes[1], codes[2]) if line.master(*codes[1]) < target else (codes[0], codes[1])


def guard_refuses(line, blocks, period, high_fraction):
    """The model's range guard at the minimum code: its core reads m2 high (m2 falls later than the core's
    skew) and pd reads the master low, which past a period it does at every duty."""
    late = line.guard_lateness(period, high_fraction, blocks.reference_fall) > blocks.guard_skew
    return late and not detector_high(line.master(*REFUSED_AT), period, blocks.detector_skew, high_fraction)


def model_pair(line, blocks, period):
    """(pair, carry) as the model's acquisition and tracking find them, or None where there is no pair."""
    if guard_refuses(line, blocks, period, 0.5):
        return None
    try:
        coarse = acquisition_coarse(line, period, blocks.detector_skew)
        carry = carry_codes(line, coarse)
        return lock_pair(line, period, carry, (coarse, FINE_CODES - 1), blocks.detector_skew), carry
    except ValueError:
        return None


def false_lock(scenario, line, period):
    if scenario.locked is None:
        return 0
    return int(multiple_of_period(line.master(*scenario.lock_code), period) > 1)


def plot_settling(settling, period, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = [cycle for cycle, _ in settling.phase_errors]
    errors = [1e12 * error for _, error in settling.phase_errors]
    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(cycles, errors, ".", markersize=2)
    top.axhline(0, color="gray", linewidth=0.5)
    after = [error for cycle, error in zip(cycles, errors) if cycle > 0]
    if after:
        top.set_ylim(min(after) - 20, max(after) + 20)
    top.set_ylabel("master - ref edge (ps)")
    times = [(time - settling.release) / period for time, _ in settling.history]
    fine = [code[1] + 32 * code[0] for _, code in settling.history]
    bottom.step(times, fine, where="post")
    bottom.axvline(settling.cycles, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("master code, 32 k + f")
    bottom.set_xlabel("reference cycles after release")
    bottom.set_xlim(left=-20)
    codes = " / ".join(str(code) for code in settling.pair)
    top.set_title(f"Settling run: codes {codes} after {settling.cycles:.0f} cycles")
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)


# BENCHES

def acquisition_name(high_fraction):
    return f"acquire_{round(100 * high_fraction)}"


def acquisition_without_pair(conditions, line, blocks):
    """No lock pair: acquisition from reset in the model at both ends of ref's duty range, where the guard must
    refuse. Returns (locked, cal_fail, false_lock), each the worst of the runs, and the run at 50% duty."""
    period = conditions.period
    worst, nominal = [0, 1, 0], None
    for high_fraction in (0.5, *DUTY_RANGE):
        name = acquisition_name(high_fraction)
        scenario = run_scenario(conditions, line, blocks, name, ACQUIRE_SPAN, loss=False, high_fraction=high_fraction)
        nominal = nominal or scenario
        locked, failed, wrong = int(scenario.locked is not None), int(scenario.cal_fail is not None), \
            false_lock(scenario, line, period)
        figure(f"{name}_locked", locked)
        figure(f"{name}_cal_fail", failed)
        figure(f"{name}_false_lock", wrong)
        worst = [max(worst[0], locked), min(worst[1], failed), max(worst[2], wrong)]
    return worst, nominal


def codes_held(history, after, before=None):
    """Codes of a bus history [(time, word)] held at any time from after to before: the one in place at after
    and every later one."""
    held, current = set(), None
    for time, word in history:
        if before is not None and time >= before:
            break
        if time <= after:
            current = word
            continue
        if word is not None:
            held.add(decode_word(word))
    if current is not None:
        held.add(decode_word(current))
    return held


def visited_codes(folder, name, after, before=None):
    """Master codes a run from reset held after the reset's release (and before before)."""
    changes = read_vcd(folder / f"{name}.vcd")
    return codes_held(bus_history(changes, ["d_" + code for code in CODES[:9]]), after, before)


def refusal_agreement(conditions, line, blocks, model):
    """Where there is no pair, the settling run's counterpart: acquisition from reset with pd and pd_guard on
    transistors and the segments replayed at the minimum code, where the controller reads the guard. Returns
    (settle_error_pct, same_pair, false_lock): the cycles from reset to cal_fail against the model's, and 1 for
    same_pair only where both refuse without locking and the transistor run holds the codes the model held. A
    transistor run that walks past the minimum has already parted from the model; the codes it walks through
    come from the equations and are counted, not replayed."""
    period = conditions.period
    replay = replay_at(conditions, line, [REFUSED_AT])
    run = run_scenario(conditions, replay, blocks, "acquire_transistor", ACQUIRE_SPAN, loss=False, transistors=True)
    held = visited_codes(conditions.folder, "acquire_transistor", run.reset_release, run.cal_fail)
    model_held = visited_codes(conditions.folder, acquisition_name(0.5), model.reset_release, model.cal_fail)
    figure("acquire_transistor_locked", int(run.locked is not None))
    figure("acquire_transistor_cal_fail", int(run.cal_fail is not None))
    figure("acquire_transistor_codes", len(held))
    figure("acquire_model_codes", len(model_held))
    for name, scenario in (("transistor", run), ("model", model)):
        if scenario.cal_fail is not None:
            figure(f"acquire_{name}_cal_fail_cycles", (scenario.cal_fail - scenario.reset_release) / period)
    error, same = refusal_figures(run, model, period)
    return error, int(same and held == model_held), int(run.locked is not None)


def refusal_figures(transistor, model, period):
    """(settle_error_pct, same_pair) of two acquisitions from reset that both ought to refuse: the model's
    cycles to cal_fail against the transistor run's, and 1 only where both refuse and neither locks. A run
    without cal_fail gives 100% and 0."""
    if transistor.cal_fail is None or model.cal_fail is None:
        return 100.0, 0
    cycles = (transistor.cal_fail - transistor.reset_release) / period
    model_cycles = (model.cal_fail - model.reset_release) / period
    if cycles <= 0 or model_cycles <= 0:
        raise WaveError("cal_fail rose before the reset was released")
    same = int(transistor.locked is None and model.locked is None)
    return 100 * abs(model_cycles - cycles) / cycles, same


def loop_bench(conditions, line, blocks, divider, arguments):
    period = conditions.period
    found = model_pair(line, blocks, period)
    if found is None:
        print("no lock pair in the model: acquisition from reset, in the model and with pd and pd_guard on transistors",
              file=sys.stderr)
        (locked, failed, wrong), nominal = acquisition_without_pair(conditions, line, blocks)
        error, same, wrong_transistor = refusal_agreement(conditions, line, blocks, nominal)
        figure("locked", 0)
        figure("cal_fail", failed)
        figure("false_lock", max(wrong, wrong_transistor))
        figure("settle_error_pct", error)
        figure("same_pair", same)
        return
    pair, carry = found
    skew = blocks.detector_skew
    figure("model_low_coarse", pair[0][0])
    figure("model_low_fine", pair[0][1])
    figure("model_high_fine", pair[1][1])
    preset = preset_code(line, pair, PHASE_STEP, carry, period, skew)
    figure("preset_step_ps", 1e12 * (line.master(*preset) - 0.5 * (line.master(*pair[0]) + line.master(*pair[1]))))

    # The model run needs only the fit, so it goes beside the replay and the settling run. The whole IP's
    # session opens beside the settling run, once the replay is done, because a whole-IP deck queued first held
    # the replay's memory back for 15 minutes at fast in a loaded sign-off run. Its one transient runs at the
    # pair the settling run ends on; where that run does not settle, the session is ended unused.
    unused = threading.Event()
    ten = None
    with ThreadPoolExecutor(max_workers=2) as pool:
        modelled = pool.submit(spice.branch(model_run), conditions, line, blocks, preset, carry, pair)
        opening = None
        try:
            # CODES THE RUNS VISIT
            replay = replay_at(conditions, line, replay_codes(line, period, preset, carry, skew))
            residuals = [1e12 * (line.delay(*code, edge) - replay.delay(*code, edge))
                         for code in replay.measured for edge in ("rise", "fall")]
            figure("fit_residual_max_ps", max(residuals, key=abs))
            try:
                replay_pair = lock_pair(replay, period, carry, preset, skew)
                walk_line = replay
            except (KeyError, ValueError):
                replay_pair, walk_line = pair, line
            opening = pool.submit(spice.branch(TenCycleSession, unused), conditions, divider)

            # SETTLING RUN
            settled = None
            try:
                settled = run_settling(conditions, replay, blocks, preset, carry, walk_line, replay_pair,
                                       transistor_detector(), "settling")
                unmeasured = sorted(settled.visited - set(replay.measured))
                if unmeasured:
                    raise WaveError(f"the settling run visited codes {unmeasured} that were not measured")
                figure("settling_cycles", settled.cycles)
                figure("settling_held_updates", settled.held)
                figure("settling_codes", len(settled.pair))
                for side, code in zip(("low", "high"), (settled.pair[0], settled.pair[-1])):
                    figure(f"settling_{side}_coarse", code[0])
                    figure(f"settling_{side}_fine", code[1])
                try:
                    plot_settling(settled, period, arguments.plot or conditions.folder / "lock.png")
                except ImportError:
                    print("matplotlib is not installed, so the lock transient was not plotted", file=sys.stderr)
            except (WaveError, ValueError) as problem:
                print(f"settling run did not settle: {problem}", file=sys.stderr)
                settled = None

            # TEN-CYCLE RUN
            if settled:
                pair = straddling(replay, settled.pair, period + skew)
                ten = spice.joined(opening).run(pair, carry)
            model = spice.joined(modelled)
        finally:
            unused.set()
            if opening is not None and ten is None:
                end_unused(opening)

    # MODEL RUN
    if model:
        figure("model_settling_cycles", model.cycles)
        figure("model_settling_codes", len(model.pair))
        for side, code in zip(("low", "high"), (model.pair[0], model.pair[-1])):
            figure(f"model_settling_{side}_coarse", code[0])
            figure(f"model_settling_{side}_fine", code[1])
    if ten:
        figure("tencycle_first_decision", ten.first_decision)
        figure("tencycle_second_decision", ten.second_decision)
        figure("tencycle_ref_per_clk_ctl", ten.ref_per_clk_ctl)
        figure("tencycle_correction_ps", 1e12 * (ten.master_after - ten.master_before))
        figure("tencycle_master_error_ps", 1e12 * (ten.master_before - replay.master(*pair[0])
                                                   - blocks.reference_rise))

    # A cycle over three codes settles, and is compared with the model, but it is not a lock on a pair.
    locked = bool(settled and len(settled.pair) == 2 and ten and ten.passed(pair[0], carry))
    figure("locked", int(locked))
    if settled:
        figure("false_lock", int(multiple_of_period(replay.master(*settled.pair[-1]), period) > 1))
    if settled and model:
        figure("settle_error_pct", 100 * abs(model.cycles - settled.cycles) / settled.cycles)
        if ten:
            # The whole IP's master, launched at each code of the pair, must straddle the period as well.
            straddles = (ten.code_after == pair[1]
                         and ten.master_before - blocks.reference_rise < period + skew
                         < ten.master_after - blocks.reference_rise)
            figure("same_pair", int(model.pair == settled.pair and straddles))


def end_unused(opening):
    """Ends the whole IP's session of a ten-cycle run that will not be made. A failure to open it is not this
    run's result, since nothing uses the session."""
    try:
        session, _ = opening.result()
    except (spice.SimulationError, WaveError, ValueError):
        return
    session.close()


def model_run(conditions, line, blocks, preset, carry, pair):
    """The settling run on the model's own segments and detector, or None where it does not settle."""
    try:
        return run_settling(conditions, line, blocks, preset, carry, line, pair,
                            model_detector(conditions.vdd, conditions.period, blocks), "model", spare_updates=16)
    except (WaveError, ValueError) as problem:
        print(f"model run did not settle: {problem}", file=sys.stderr)
        return None


def model_bench(conditions, line, blocks):
    period = conditions.period
    scenario = run_scenario(conditions, line, blocks, "scenario", LOCK_SPAN)
    simulated = (scenario.stop - scenario.reset_release) / period
    if scenario.locked is None:
        print(f"no lock within {LOCK_SPAN} cycles of reset (cal_fail {int(scenario.cal_fail is not None)})",
              file=sys.stderr)
        figure("lock_cycles", float(LOCK_SPAN))
    else:
        figure("lock_cycles", (scenario.locked - scenario.reset_release) / period)
        figure("lock_coarse", scenario.lock_code[0])
        figure("lock_fine", scenario.lock_code[1])
    figure("cal_fail", int(scenario.cal_fail is not None))
    if scenario.ref_lost is None:
        raise WaveError("ref_lost never rose after the reference stopped")
    figure("refloss_flag_ns", 1e9 * (scenario.ref_lost - scenario.ref_stop))
    figure("strobe_parked", int(not scenario.strobe_high_while_parked))
    if scenario.relocked is None:
        print(f"no relock within {LOCK_SPAN} cycles of the reference's return", file=sys.stderr)
        figure("relock_cycles", float(LOCK_SPAN))
    else:
        figure("relock_cycles", (scenario.relocked - scenario.ref_back) / period)
    if scenario.released is not None and scenario.relocked is not None:
        figure("park_release_lead_cycles", (scenario.relocked - scenario.released) / period)
    figure("false_lock", false_lock(scenario, line, period))
    figure("simulated_cycles", simulated)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="the model bench: fit, then the model from reset")
    parser.add_argument("--plot", type=Path, help="write the settling run's lock transient here")
    arguments = parser.parse_args()

    conditions = spice.Conditions.from_environment()
    cpu_start = spice.own_cpu() + spice.child_cpu()

    # FIT
    with ThreadPoolExecutor(max_workers=3) as pool:
        fitted = pool.submit(spice.branch(fit_segment_at), conditions)
        measured = pool.submit(spice.branch(blocks_at), conditions)
        started = None if arguments.model else pool.submit(spice.branch(divider_start), conditions)
        line, blocks = spice.joined(fitted)[0], spice.joined(measured)
        divider = started and spice.joined(started)
    print_fit(line, blocks)

    if arguments.model:
        model_bench(conditions, line, blocks)
    else:
        loop_bench(conditions, line, blocks, divider, arguments)
    figure("cpu_s", spice.own_cpu() + spice.child_cpu() - cpu_start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
