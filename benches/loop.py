#!/usr/bin/env python3
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.waves import WaveError, crossings, read_wrdata
from model import spice
from model.behaviour import detector_model
from model.fit import DividerFit, detector_skew, divider_delays, fit_segment_at, out_buffer_copy, reference_edge
from model.loop import (CTRL, ENABLE, MCODE, OVERRIDE, SCODE, bus_program, bus_source,
                        controller, run_settling, transistor_detector)
from model.measure import count_decisions, cycle_decisions, edges_between, farthest
from model.segment import SegmentFit, lock_pair, preset_code, register_code

PHASE_STEP = -64e-12          # preset master delay against the lock pair
LOW_EDGES = 4                 # ref edges launched at the low-delay code
HIGH_EDGES = 4
CODE_EDGE = 50e-12            # controller output edges
SOURCE_EDGE = 100e-12
# Ref falls from its held high level and stays low this long, so every latch has loaded the low code
# and the DAC has settled from the power-up code before the first counted edge.
FIRST_LOW = 3e-9

# div8's state that makes clk_ctl rise after ref edges 1 and 9, found by running div8 from each state
DIVIDER_START = {"qb3": 1.0, "qb2": 0.0, "qb1": 0.0, "clk_next": 0.0, "hold_q": 0.0}


# TEN-CYCLE RUN

@dataclass
class TenCycle:
    low_added: int
    low_cycles: int
    high_removed: int
    high_cycles: int
    clk_ctl_edges: int
    ref_per_clk_ctl: list
    low_master: float             # ref to master delay of the low-code edges
    high_master: float

    @property
    def passed(self):
        return (self.low_added == self.low_cycles and self.high_removed == self.high_cycles
                and self.ref_per_clk_ctl and all(count == 8 for count in self.ref_per_clk_ctl))


def ten_cycle_deck(conditions, fit, pair, name):
    """The whole IP from a held reference: the low-delay code is written while ref is high and still, ref
    falls and then runs at the period, and the high-delay code is written between the master's last
    low-code load and seg0's first high-code load."""
    vdd, period = conditions.vdd, conditions.period
    low, high = pair
    start = 3.5e-9
    first_rise = start + FIRST_LOW

    def rise(edge):
        return first_rise + (edge - 1) * period

    last_low = rise(LOW_EDGES)
    fall_delay = fit.delay(*low) + fit.fall_offset
    earliest = last_low - period / 2 + 4 * fall_delay
    latest = last_low + period / 2 + fall_delay
    if latest - earliest < 4 * CODE_EDGE:
        raise WaveError("ten-cycle run: no room to change the code between two master loads")
    write = 0.5 * (earliest + latest) - CODE_EDGE
    edges = [1e-9, 2e-9, 3e-9, write]
    writes = [(0, CTRL, ENABLE | OVERRIDE), (1, MCODE, register_code(*low)), (2, SCODE, register_code(*low)),
              (3, MCODE, register_code(*high))]
    bus_program(conditions.folder / f"{name}_bus.txt", edges, 0.5e-9, writes)
    stop = rise(LOW_EDGES + HIGH_EDGES + 1) + 0.6 * period

    codes = ([f"mcode_a{bit}" for bit in range(8, -1, -1)] + [f"mcode_b{bit}" for bit in range(8, -1, -1)]
             + [f"scode{bit}" for bit in range(8, -1, -1)] + ["sld", "park"])
    initial = " ".join(f"v(xip.xdiv.{node})={level * vdd:g}" for node, level in DIVIDER_START.items())
    lines = [f"* ten-cycle run {name}", spice.includes(conditions, ["segment", "sabrik"]), spice.OPTIONS,
             f".model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={CODE_EDGE:g} t_fall={CODE_EDGE:g}",
             f".model clock_bridge adc_bridge in_low={0.5 * vdd - 0.01:.4f} in_high={0.5 * vdd + 0.01:.4f} "
             "rise_delay=1e-12 fall_delay=1e-12",
             out_buffer_copy(), f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
             f"vref ref_source 0 pwl({reference_wave(vdd, start, first_rise, period, stop)})",
             f"rref ref_source ref_drive {50}", "xrefdriver ref_drive ref vdd vss bench_driver",
             "vdqs dqs_drive 0 0", "xdqsdriver dqs_drive dqs vdd vss bench_driver",
             f"xip ref dqs strobe clk_ctl hold pd_q {' '.join(codes)} en vdd vss sabrik",
             "cstrobe strobe 0 100f", "cclock clk_ctl 0 20f",
             f"acodes [{' '.join('d_' + code for code in codes)}] [{' '.join(codes)}] code_bridge",
             "aclock [clk_ctl pd_q] [d_clk_ctl d_pd_q] clock_bridge",
             controller({"clk_ctl": "d_clk_ctl", "pd_q_logic": "d_pd_q", **{code: "d_" + code for code in codes}}),
             bus_source(f"{name}_bus.txt"),
             f".ic {initial}",
             ".control",
             spice.transient(period, stop),
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat v(ref) v(clk_ctl) v(hold) v(pd_q) v(xip.xpd.sample) v(xip.m1) v(xip.m2) v(xip.m3) "
             "v(xip.master)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_wave(vdd, fall, first_rise, period, stop):
    """PWL points of ref: high, falling at fall, then rising at first_rise and every period after."""
    half = SOURCE_EDGE / 2
    points = [(0.0, vdd), (fall - half, vdd), (fall + half, 0.0)]
    rise = first_rise
    while rise < stop:
        points += [(rise - half, 0.0), (rise + half, vdd), (rise + period / 2 - half, vdd),
                   (rise + period / 2 + half, 0.0)]
        rise += period
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def run_ten_cycle(conditions, fit, pair, name="tencycle"):
    spice.run(ten_cycle_deck(conditions, fit, pair, name), conditions.folder, name)
    return measure_ten_cycle(read_wrdata(conditions.folder / f"{name}.dat"), conditions.vdd)


def measure_ten_cycle(wave, vdd):
    """Decisions of ref edges 2..LOW_EDGES+1 sample low-code master edges (must add delay, 1), and the next
    HIGH_EDGES sample high-code edges (must remove, 0). Edge 1 samples the line's start-up and is left out."""
    decisions = cycle_decisions(wave, "v(ref)", "v(xip.xpd.sample)", vdd)
    low_added, low_cycles = count_decisions(decisions, 2, LOW_EDGES + 1, 1)
    high_removed, high_cycles = count_decisions(decisions, LOW_EDGES + 2, LOW_EDGES + HIGH_EDGES + 1, 0)
    spacing = edges_between(wave, "v(ref)", "v(clk_ctl)", vdd)
    launched = master_delays(wave, vdd)
    low = [launched[edge] for edge in range(2, LOW_EDGES + 1) if edge in launched]
    high = [launched[edge] for edge in range(LOW_EDGES + 1, LOW_EDGES + HIGH_EDGES + 1) if edge in launched]
    if not low or not high:
        raise WaveError("ten-cycle run: no master edge to time at one of the codes")
    return TenCycle(low_added, low_cycles, high_removed, high_cycles, len(spacing) + 1, spacing,
                    float(np.median(low)), float(np.median(high)))


def master_delays(wave, vdd):
    """{ref edge number (from 1): delay to the master edge it launched, half to one and a half periods on}."""
    time = wave["time"]
    ref = crossings(time, wave["v(ref)"], 0.5 * vdd, "rise")
    master = crossings(time, wave["v(xip.master)"], 0.5 * vdd, "rise")
    period = float(np.median(np.diff(ref)))
    found = {}
    for number, edge in enumerate(ref, start=1):
        arrived = master[(master > edge + 0.5 * period) & (master < edge + 1.5 * period)]
        if arrived.size:
            found[number] = float(arrived[0] - edge)
    return found


# REPORT

def save_fit(path, fit, divider, skew, edge):
    """The fitted figures, kept beside the run for reruns of the model alone."""
    record = {"segment": {name: (value.tolist() if hasattr(value, "tolist") else value)
                          for name, value in vars(fit).items() if name != "measured"},
              "measured": [[*code, value] for code, value in fit.measured.items()],
              "divider": vars(divider), "detector_skew": skew, "reference_edge": edge}
    path.write_text(json.dumps(record, indent=1))


def load_fit(path):
    record = json.loads(Path(path).read_text())
    segment = dict(record["segment"])
    for name in ("residual_max", "residual_min", "residual_fine"):
        segment[name] = np.array(segment[name])
    fit = SegmentFit(**segment, measured={(k, f): value for k, f, value in record["measured"]})
    return fit, DividerFit(**record["divider"]), record["detector_skew"], record["reference_edge"]


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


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
    top.set_title(f"Settling run: pair {settling.pair[0]} / {settling.pair[1]} after {settling.cycles:.0f} cycles")
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="write the settling run's lock transient here")
    parser.add_argument("--fit", type=Path, help="reuse the fit a previous run saved (fit.json)")
    arguments = parser.parse_args()

    conditions = spice.Conditions.from_environment()
    cpu_start = spice.own_cpu() + spice.child_cpu()
    period = conditions.period

    # FIT
    if arguments.fit:
        fit, divider, skew, edge = load_fit(arguments.fit)
        repeat = 0.0
    else:
        fit, repeat = fit_segment_at(conditions)
        divider = divider_delays(conditions)
        skew = detector_skew(conditions)
        edge = reference_edge(conditions)
        save_fit(conditions.folder / "fit.json", fit, divider, skew, edge)
    figure("fit_fixed_ps", 1e12 * fit.fixed)
    figure("fit_coarse_step_ps", 1e12 * fit.coarse_step)
    figure("fit_fine_range_ps", 1e12 * fit.fine_range)
    residuals = [*fit.residual_max, *fit.residual_min, *fit.residual_fine]
    figure("fit_residual_max_ps", 1e12 * abs(farthest(residuals, 0.0)))
    figure("fit_repeat_ps", 1e12 * repeat)
    figure("fit_lock_coarse", fit.lock_coarse)
    figure("fit_divider_delay_ps", 1e12 * divider.clock_rise)
    figure("fit_detector_skew_ps", 1e12 * skew)
    figure("fit_reference_edge_ps", 1e12 * edge)
    carry = fit.carry_codes()
    try:
        pair = lock_pair(fit, period, carry, offset=skew)
    except ValueError as problem:
        print(f"no lock pair in the fitted line: {problem}", file=sys.stderr)
        figure("locked", 0)
        figure("cpu_s", spice.own_cpu() + spice.child_cpu() - cpu_start)
        return 0
    preset = preset_code(fit, pair, PHASE_STEP, carry, period, skew)
    figure("fit_preset_step_ps", 1e12 * (fit.master(*preset) - 0.5 * (fit.master(*pair[0]) + fit.master(*pair[1]))))

    # SETTLING RUN
    settled = None
    try:
        settled = run_settling(conditions, fit, divider, preset, carry, pair, transistor_detector(), "settling",
                               skew=skew, reference_edge=edge)
        figure("settling_cycles", settled.cycles)
        figure("settling_held_updates", settled.held)
        for side, code in zip(("low", "high"), settled.pair):
            figure(f"settling_{side}_coarse", code[0])
            figure(f"settling_{side}_fine", code[1])
    except WaveError as problem:
        print(f"settling run did not settle: {problem}", file=sys.stderr)
    if settled:
        plot_settling(settled, period, arguments.plot or conditions.folder / "lock.png")

    # MODEL
    model = None
    try:
        model = run_settling(conditions, fit, divider, preset, carry, pair,
                             detector_model(conditions.vdd, period, skew + edge) + "\nxpd master ref hold pd_q vdd vss detector_model",
                             "model", skew=skew, reference_edge=edge)
        figure("model_settling_cycles", model.cycles)
    except WaveError as problem:
        print(f"model run did not settle: {problem}", file=sys.stderr)

    # TEN-CYCLE RUN
    ten = None
    if settled:
        ten = run_ten_cycle(conditions, fit, settled.pair)
        figure("tencycle_low_decisions", ten.low_added)
        figure("tencycle_low_cycles", ten.low_cycles)
        figure("tencycle_high_decisions", ten.high_removed)
        figure("tencycle_high_cycles", ten.high_cycles)
        figure("tencycle_clk_ctl_edges", ten.clk_ctl_edges)
        figure("tencycle_ref_per_clk_ctl", farthest(ten.ref_per_clk_ctl, 8))
        figure("tencycle_low_master_error_ps", 1e12 * (ten.low_master - fit.master(*settled.pair[0]) - edge))
        figure("tencycle_high_master_error_ps", 1e12 * (ten.high_master - fit.master(*settled.pair[1]) - edge))

    locked = bool(settled and ten and ten.passed)
    figure("locked", int(locked))
    if settled and model:
        figure("settle_error_pct", 100 * abs(model.cycles - settled.cycles) / settled.cycles)
        if ten:
            figure("same_pair", int(ten.passed and model.pair == settled.pair))
    figure("cpu_s", spice.own_cpu() + spice.child_cpu() - cpu_start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
