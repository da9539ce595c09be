#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ms, strobe, waves  # noqa: E402
from model import spice  # noqa: E402
from model.loop import UPDATE_CYCLES  # noqa: E402
from model.segment import FINE_CODES, acquisition_coarse, carry_codes, lock_pair, step  # noqa: E402

HERE = ROOT / "benches"
RIPPLE_PP = 50e-3
RIPPLE_FREQUENCY = 20e6
# Package, bond wire and the chip's grid up to the IP's pins. The IP has no decoupling of its own, so the same
# resistance carries the slave's switching current, and the rail bounces with its own edges (53 mV pk-pk at
# tt). With 0.5 ohm the figure read 0.4 ps lower at tt.
SUPPLY_RESISTANCE = 2.0
FIT_CODES = (ms.MINIMUM, ms.STEP_CODE, (0, 0))
NEAR_FINE = range(-3, 5)           # fine codes about the pair measured on transistors
SENSE_START = 5e-9                 # first DQS edge of the sensitivity run that is judged
FIRST_DQS = 1.5e-9                 # after park's release
SETTLE_CYCLES = 4                  # DQS cycles after the first left out of the figure
WINDOW_PERIODS = 3                 # ripple periods judged
STEPS_PER_PERIOD = 200             # for jitter; the edges in flight hold the step near this anyway
EDGE_ORDER = ("fall", "rise", "fall", "rise")   # master segments' output edges after a rising ref edge

# LOOP TIMING
# An update at a clk_ctl edge uses pd_q, which holds the decision on the master edge launched three ref
# cycles earlier (sampled at the next ref edge, resolved at the one after, held in the hold cycle).
DECISION_LEAD = 3
# The filter samples scode as lck falls (after the slave's falling output edge), loads once two samples agree,
# and the latch moves the enables after the next falling output edge, so the DQS falling edge that follows is
# the first at the new code: 2.5 periods after the rising DQS edge whose sample first saw it.
APPLY_PERIODS = 2.5
SETUP = 50e-12                     # scode ahead of the filter's sampling edge
SWEEP_OFFSETS = 120                # first update times tried across one update interval
SWEEP_CODES = 5                    # start codes either side of the pair
WARMUP_UPDATES = 40
FIRST_UPDATE = 2e-9                # earliest update of the sweep, after the sld load and park's release
# One transistor run at the worst case. A second at the next worst case with its updates at least RUN_SPACING
# away read within 0.02 ps of the first at tt and fast, and cost 130 to 230 CPU s more, so CI runs one.
TRANSISTOR_RUNS = 1
RUN_SPACING = 4e-9


class BenchError(RuntimeError):
    """A run or measurement that can't give its figure."""


def figure(name, value):
    print(f"{name} = {value:.6g}")


# DELAY TABLE

def output_edges(delay):
    """{'rise': d, 'fall': d} by the slave's output edge, from an ms.SegmentDelay keyed by the input edge."""
    if delay.inverting:
        return {"rise": delay.in_fall, "fall": delay.in_rise}
    return {"rise": delay.in_rise, "fall": delay.in_fall}


@dataclass
class DelayTable:
    """Each output edge's delay against code, measured where a run measured it and F + k*tc + R*s(f) elsewhere.
    The master is four such segments plus the offset of its own edges and loads."""

    fits: dict                     # edge -> strobe.LineFit
    measured: dict = field(default_factory=dict)     # code -> {'rise': d, 'fall': d}
    master_offset: float = 0.0

    @classmethod
    def from_codes(cls, delays, master_offset=0.0):
        minimum, coarse_code, longest = (delays[code] for code in FIT_CODES)
        fits = {}
        for edge in ("rise", "fall"):
            step_size = (coarse_code[edge] - minimum[edge]) / ms.STEP_CODE[0]
            span = longest[edge] - minimum[edge]
            if step_size <= 0 or span <= 0:
                raise BenchError(f"{edge} edge: coarse step {step_size * 1e12:.1f} ps and fine range "
                                 f"{span * 1e12:.1f} ps, not a delay line")
            fits[edge] = strobe.LineFit(minimum[edge], step_size, span)
        return cls(fits, dict(delays), master_offset)

    def delay(self, code, edge):
        if code in self.measured:
            return self.measured[code][edge]
        return self.fits[edge].delay(code)

    def master(self, coarse, fine):
        return 2.0 * (self.delay((coarse, fine), "rise") + self.delay((coarse, fine), "fall")) + self.master_offset


def find_pair(table, period):
    """The pair tracking settles on without ripple, (low-delay code, high-delay code), and the carries."""
    try:
        coarse = acquisition_coarse(table, period)
        carry = carry_codes(table, coarse)
        pair = lock_pair(table, period, carry, (coarse, FINE_CODES - 1))
    except ValueError as problem:
        raise BenchError(str(problem)) from None
    return pair, carry


def near_codes(pair):
    coarse, fine = pair[0]
    return [(coarse, fine + offset) for offset in NEAR_FINE if 0 <= fine + offset < FINE_CODES]


# SUPPLY SENSITIVITY

def sine_fit(times, values, frequency):
    """Least-squares mean + c*cos(wt) + s*sin(wt): (mean, c, s, rms residual). It needs five points or more
    spread over a quarter period at least."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.size < 5:
        raise BenchError("a sine fit needs five points or more")
    if not np.all(np.isfinite(values)):
        raise BenchError("a delay to fit is not finite")
    if (times.max() - times.min()) * frequency < 0.25:
        raise BenchError("the points span less than a quarter of the ripple period")
    omega = 2 * math.pi * frequency
    design = np.column_stack([np.ones_like(times), np.cos(omega * times), np.sin(omega * times)])
    (mean, cosine, sine), *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ np.array([mean, cosine, sine])
    return float(mean), float(cosine), float(sine), float(np.sqrt(np.mean(residual ** 2)))


@dataclass
class Ripple:
    """Delay added to each output edge by the ripple, c*cos(wt) + s*sin(wt), t being the DQS edge's time and
    the supply rising through its mean at t = 0."""

    terms: dict                    # edge -> (c, s)
    frequency: float = RIPPLE_FREQUENCY

    def slave(self, edge, time):
        cosine, sine = self.terms[edge]
        phase = 2 * math.pi * self.frequency * np.asarray(time, float)
        return cosine * np.cos(phase) + sine * np.sin(phase)

    def master(self, launch, period, inverting=True):
        """The four master segments' ripple on an edge launched from ref at the given time."""
        order = EDGE_ORDER if inverting else ("rise",) * 4
        return sum(self.slave(edge, launch + index * period / 4) for index, edge in enumerate(order))


def paired_from_source(time, source, target, level, source_times):
    """Delay from each ideal source edge to the slave edge it caused, with that edge's direction."""
    starts, delays, senses = strobe.paired_edges(time, source, target, level)
    source_times = np.sort(np.asarray(source_times, float))
    if starts.size != source_times.size:
        raise BenchError(f"{starts.size} DQS edges at the pin for {source_times.size} source edges")
    return source_times, starts + delays - source_times, senses


# TIME INTERVAL ERROR

def edge_ties(starts, delays, senses, begin, end):
    """Each output edge's TIE in the window [begin, end) of source times: its delay less the mean delay of its
    own sense there, so the split between the edges stays out. {1: rising, 0: falling}."""
    starts, delays, senses = (np.asarray(values) for values in (starts, delays, senses))
    if not (starts.shape == delays.shape == senses.shape):
        raise BenchError("starts, delays and senses differ in length")
    inside = (starts >= begin) & (starts < end)
    found = {}
    for sense in (0, 1):
        chosen = delays[inside & (senses == sense)].astype(float)
        if chosen.size < 2:
            raise BenchError(f"fewer than two {'rising' if sense else 'falling'} edges in the window")
        if not np.all(np.isfinite(chosen)):
            raise BenchError("a delay in the window is not finite")
        found[sense] = chosen - chosen.mean()
    return found


def jitter(ties):
    """Peak-to-peak TIE of the rising edges, the falling edges, and of both together."""
    if set(ties) != {0, 1}:
        raise BenchError("TIE of both edges is needed")
    both = np.concatenate([ties[0], ties[1]])
    return {"rise": float(np.ptp(ties[1])), "fall": float(np.ptp(ties[0])), "both": float(np.ptp(both))}


# CODE SEQUENCE

def loop_codes(table, period, master_ripple, start, carry, times, lead=DECISION_LEAD):
    """The master's (and scode's) code after each update at the given times, from start: one fine step toward
    a master delay of one period, on the decision about the master edge launched lead periods earlier, which
    carries master_ripple(launch time)."""
    code, found = start, []
    for time in times:
        early = table.master(*code) + master_ripple(time - lead * period) < period
        code = step(code, early, carry)
        found.append((float(time), code))
    return found


def applied_time(change, first_rise, period, slave_delay):
    """Source time of the first DQS edge that passes the slave at a code put on scode at change."""
    index = max(0, math.ceil((change + SETUP - slave_delay - first_rise) / period))
    return first_rise + (index + APPLY_PERIODS) * period


def dqs_edges(first_rise, period, end):
    """Source times and levels (1 rising) of a DQS clock from first_rise up to end."""
    count = int(math.floor((end - first_rise) / (period / 2))) + 1
    times = first_rise + 0.5 * period * np.arange(count)
    times = times[times < end]
    return times, (np.arange(times.size) % 2 == 0).astype(int)


def slave_delays(table, ripple, first_code, changes, source_times, source_levels, period, inverting=True):
    """The slave's delay for each source edge, with each change of scode taking effect as the filter lets it,
    and its output's direction (1 rising)."""
    slave_delay = table.delay(first_code, "fall" if inverting else "rise")
    applied = [(applied_time(time, source_times[0], period, slave_delay), code) for time, code in changes]
    delays, senses = [], []
    for time, level in zip(source_times, source_levels):
        code = first_code
        for when, new in applied:
            if when <= time + 1e-15:
                code = new
        up = bool(level) != inverting
        edge = "rise" if up else "fall"
        delays.append(table.delay(code, edge) + float(ripple.slave(edge, time)))
        senses.append(int(up))
    return np.array(delays), np.array(senses)


@dataclass
class Case:
    offset: float                  # first update at or after FIRST_UPDATE
    start: tuple                   # code the warm-up began on
    first: tuple                   # scode at t = 0
    changes: list                  # (time, code) of each update within the run
    figures: dict = field(default_factory=dict)


def window(period):
    begin = FIRST_DQS + SETTLE_CYCLES * period
    return begin, begin + WINDOW_PERIODS / RIPPLE_FREQUENCY


def sequence(table, ripple, period, carry, start, offset, end, inverting=True):
    """The loop's codes from WARMUP_UPDATES updates before the run: scode at t = 0 and the updates up to end."""
    interval = UPDATE_CYCLES * period
    count = WARMUP_UPDATES + int(math.ceil((end - offset) / interval))
    times = offset + interval * (np.arange(count) - WARMUP_UPDATES)
    history = loop_codes(table, period, lambda launch: ripple.master(launch, period, inverting), start, carry, times)
    before = [code for time, code in history if time < 0]
    first = before[-1] if before else start
    return first, [(time, code) for time, code in history if 0 <= time < end]


def predict(table, ripple, period, case, inverting=True, held=False, quiet=False):
    """Jitter figures of a case on the behavioural level; held keeps scode at its first code, quiet drops the
    ripple from the slave itself (code motion alone)."""
    begin, end = window(period)
    times, levels = dqs_edges(FIRST_DQS, period, end)
    terms = {edge: (0.0, 0.0) for edge in ripple.terms} if quiet else ripple.terms
    delays, senses = slave_delays(table, Ripple(terms, ripple.frequency), case.first, [] if held else case.changes,
                                  times, levels, period, inverting)
    return jitter(edge_ties(times, delays, senses, begin, end))


def sweep(table, ripple, period, pair, carry, inverting=True, offsets=SWEEP_OFFSETS, spread=SWEEP_CODES):
    """Every first-update time across one update interval against every start code about the pair."""
    _, end = window(period)
    interval = UPDATE_CYCLES * period
    coarse, fine = pair[0]
    starts = [(coarse, f) for f in range(fine - spread, fine + spread + 1) if 0 <= f < FINE_CODES]
    cases = []
    for index in range(offsets):
        offset = FIRST_UPDATE + interval * index / offsets
        for start in starts:
            first, changes = sequence(table, ripple, period, carry, start, offset, end, inverting)
            case = Case(offset, start, first, changes)
            case.figures = predict(table, ripple, period, case, inverting)
            cases.append(case)
    return cases


def worst_cases(cases, interval, count=TRANSISTOR_RUNS, spacing=RUN_SPACING):
    """The cases of largest jitter of both edges, each first update at least spacing from those picked before
    it over the update interval, the earliest kept on a tie."""
    if not cases:
        raise BenchError("no case to pick the worst of")
    order = sorted(range(len(cases)), key=lambda index: (-cases[index].figures["both"], index))
    picked = []
    for index in order:
        case = cases[index]
        apart = [abs(case.offset - other.offset) % interval for other in picked]
        if all(min(gap, interval - gap) >= spacing for gap in apart):
            picked.append(case)
        if len(picked) == count:
            break
    return picked


def visited(case):
    return sorted({case.first} | {code for _, code in case.changes})


# SIMULATION

def common_swaps(cond, amplitude):
    return {
        "INCLUDES": spice.includes(cond, ["segment"]),
        "PARTS": HERE / "ms_parts.cir",
        "OPTIONS": spice.OPTIONS,
        "VDD": repr(cond.vdd),
        "AMPLITUDE": f"{amplitude:g}",
        "FREQUENCY": f"{RIPPLE_FREQUENCY:g}",
        "RESISTANCE": f"{SUPPLY_RESISTANCE:g}",
        "SOURCE_RESISTANCE": ms.SOURCE_RESISTANCE,
        "EDGE": f"{ms.SOURCE_EDGE:g}",
    }


def ripple_alter(vdd, amplitude):
    return f"alter @vsupply[sin] = [ {vdd!r} {amplitude:g} {RIPPLE_FREQUENCY:g} 0 0 0 ]"


def tran_lines(cond, code, stop, data, vectors):
    return ms.code_alters(code, cond.vdd) + [spice.transient(cond.period, stop, cond.period / STEPS_PER_PERIOD),
                                             f"wrdata {data} {' '.join(vectors)}"]


class SegmentRuns:
    """The slave segment with its loads and codes held, in one session: one DQS pulse at each code with a
    quiet supply, and a train of edges under the ripple."""

    START = 100e-12

    def __init__(self, cond, first_code):
        self.cond = cond
        swaps = common_swaps(cond, 0.0)
        swaps.update(ms.pulse_swaps(cond, self.START))
        swaps.update({"CODE": ms.code_sources(first_code, cond.vdd), "RUNS": ""})
        self.session = spice.Session(ms.fill("ripple_segment.cir", swaps), cond.folder, "segment")

    def close(self):
        self.session.close()

    def delays(self, codes):
        """{code: {'rise': d, 'fall': d}} by output edge, and whether the segment inverts."""
        cond, found, inverting = self.cond, {}, set()
        for code in codes:
            data = ms.code_file("segment", code)
            stop = self.START + cond.period / 2 + 1.2 * ms.guess_delay(cond.corner, code) + 200e-12
            self.session.send(tran_lines(cond, code, stop, data, ["v(dqs)", "v(slave)"]))
            wave = waves.read_wrdata(cond.folder / data)
            ms.settled_start(wave, cond.vdd, ["v(dqs)", "v(slave)"])
            delay = ms.segment_delay(wave, cond.vdd, "v(dqs)", "v(slave)")
            found[code] = output_edges(delay)
            inverting.add(delay.inverting)
        if len(inverting) != 1:
            raise BenchError("the segment's polarity changed between codes")
        return found, inverting.pop()

    def under_ripple(self, code):
        """Delay of every DQS edge at one code across a ripple period, after SENSE_START: source-pin times,
        delays and output senses."""
        cond = self.cond
        stop = SENSE_START + 1.0 / RIPPLE_FREQUENCY + 1.5 * ms.guess_delay(cond.corner, code)
        data = "segment_ripple.dat"
        self.session.send([ripple_alter(cond.vdd, RIPPLE_PP / 2)]
                          + tran_lines(cond, code, stop, data, ["v(dqs)", "v(slave)", "v(vdd)"]))
        wave = waves.read_wrdata(cond.folder / data)
        ms.settled_start(wave, cond.vdd, ["v(dqs)", "v(slave)"])
        starts, delays, senses = strobe.paired_edges(wave["time"], wave["v(dqs)"], wave["v(slave)"], cond.vdd / 2)
        keep = (starts >= SENSE_START) & (starts + delays < wave["time"][-1])
        return starts[keep], delays[keep], senses[keep], wave


def sensitivity(starts, delays, senses, frequency=RIPPLE_FREQUENCY):
    """Ripple terms and fit of each output edge: {edge: (mean, c, s, residual)}."""
    found = {}
    for sense, edge in ((1, "rise"), (0, "fall")):
        chosen = senses == sense
        found[edge] = sine_fit(starts[chosen], delays[chosen], frequency)
    return found


def slave_timeline(cond, case, end):
    line = strobe.Timeline(cond.period)
    line.park += [(0.0, 1), (0.8e-9, 0)]
    line.sld += [(0.0, 1), (0.4e-9, 0)]
    line.scode.append((0.0, case.first))
    line.scode += [(time, code) for time, code in case.changes]
    times, levels = dqs_edges(FIRST_DQS, cond.period, end)
    line.dqs = list(zip(times.tolist(), levels.tolist()))
    line.end = end
    return line


def run_slave(cond, case, name, slowest):
    _, end = window(cond.period)
    line = slave_timeline(cond, case, end)
    stop = end + 1.5 * slowest + 200e-12
    swaps = common_swaps(cond, RIPPLE_PP / 2)
    swaps.update({
        "STIMULUS": strobe.stimulus(line, cond.vdd),
        "RUNS": "\n".join([spice.transient(cond.period, stop, cond.period / STEPS_PER_PERIOD),
                           f"wrdata {name}.dat v(dqs) v(slave)"]),
    })
    spice.run(ms.fill("ripple_slave.cir", swaps), cond.folder, name)
    wave = waves.read_wrdata(cond.folder / f"{name}.dat")
    ms.settled_start(wave, cond.vdd, ["v(dqs)", "v(slave)"])
    times = [time for time, _ in line.dqs]
    starts, delays, senses = paired_from_source(wave["time"], wave["v(dqs)"], wave["v(slave)"], cond.vdd / 2, times)
    return starts, delays, senses, wave


# MAIN

def judge_case(cond, table, ripple, case, name, inverting):
    """A case on transistors: its jitter figures, the rms gap between its TIE and the model's, each edge's
    drift against the model, and the figures with that drift taken out."""
    begin, end = window(cond.period)
    slowest = max(max(value.values()) for value in table.measured.values())
    source, measured, directions, _ = run_slave(cond, case, name, slowest)
    levels = (np.arange(source.size) % 2 == 0).astype(int)
    model, senses = slave_delays(table, ripple, case.first, case.changes, source, levels, cond.period, inverting)
    if not np.array_equal(senses, directions):
        raise BenchError("the slave's output edges do not follow DQS as the model's do")
    model_ties = edge_ties(source, model, directions, begin, end)
    measured_ties = edge_ties(source, measured, directions, begin, end)
    error = np.concatenate([measured_ties[sense] - model_ties[sense] for sense in (0, 1)])
    inside = (source >= begin) & (source < end)
    times = {sense: source[inside & (directions == sense)] for sense in (0, 1)}
    drifts, steady = drift_lines(times, measured_ties, model_ties, end - begin)
    return jitter(measured_ties), float(np.sqrt(np.mean(error ** 2))), drifts, jitter(steady)


def drift_lines(times, measured, model, span):
    """The slow drift of the transistor TIE that the model lacks: a line fitted to each edge's measured less
    modelled TIE, its change over the span, and the measured TIE with that line taken out."""
    drifts, steady = {}, {}
    for sense in (0, 1):
        slope, intercept = np.polyfit(times[sense], measured[sense] - model[sense], 1)
        drifts[sense] = float(slope * span)
        steady[sense] = measured[sense] - (slope * times[sense] + intercept)
    return drifts, steady


def main():
    cond = spice.Conditions.from_environment()
    period = cond.period

    # DELAYS AND THE PAIR
    runs = SegmentRuns(cond, FIT_CODES[0])
    try:
        delays, inverting = runs.delays(FIT_CODES)
        offset = ms.CORNER_SCALE.get(cond.corner, 1.5) * ms.GUESS["offset"]
        table = DelayTable.from_codes(delays, offset)
        guess, _ = find_pair(table, period)
        near, _ = runs.delays([code for code in near_codes(guess) if code not in table.measured])
        table.measured.update(near)
        pair, carry = find_pair(table, period)

        # SENSITIVITY AT THE PAIR
        starts, sense_delays, senses, sense_wave = runs.under_ripple(pair[0])
    finally:
        runs.close()
    fits = sensitivity(starts, sense_delays, senses)
    ripple = Ripple({edge: fits[edge][1:3] for edge in fits})
    held = jitter(edge_ties(starts, sense_delays, senses, SENSE_START, np.inf))
    rail = sense_wave["v(vdd)"][sense_wave["time"] >= SENSE_START]

    figure("ripple_pp_mv", RIPPLE_PP * 1e3)
    figure("rail_pp_mv", float(np.ptp(rail)) * 1e3)
    figure("pair_coarse", pair[0][0])
    figure("pair_fine_low_delay", pair[0][1])
    figure("pair_fine_high_delay", pair[1][1])
    figure("carry_fine_up", carry[0])
    figure("carry_fine_down", carry[1])
    for edge in ("rise", "fall"):
        mean, cosine, sine, residual = fits[edge]
        figure(f"segment_{edge}_ps", mean * 1e12)
        figure(f"segment_{edge}_ripple_pp_ps", 2 * math.hypot(cosine, sine) * 1e12)
        figure(f"segment_{edge}_sens_pct_per_pct", (sine / mean) / (RIPPLE_PP / 2 / cond.vdd))
        figure(f"segment_{edge}_quadrature_pct_per_pct", (cosine / mean) / (RIPPLE_PP / 2 / cond.vdd))
        figure(f"segment_{edge}_fit_residual_ps", residual * 1e12)
    figure("fine_step_ps", abs(table.delay(pair[0], "rise") + table.delay(pair[0], "fall")
                               - table.delay(pair[1], "rise") - table.delay(pair[1], "fall")) / 2 * 1e12)
    figure("held_pp_ps", held["both"] * 1e12)
    spent = spice.child_cpu()
    figure("segment_cpu_s", spent)

    # WORST PHASES ON THE BEHAVIOURAL LEVEL
    cases = sweep(table, ripple, period, pair, carry, inverting)
    picked = worst_cases(cases, UPDATE_CYCLES * period)
    figure("sweep_cases", len(cases))
    figure("model_best_pp_ps", min(case.figures["both"] for case in cases) * 1e12)

    # TRANSISTORS AT THOSE PHASES
    results = []
    for number, case in enumerate(picked):
        for code in visited(case):
            if code not in table.measured:
                print(f"# code {code} comes from the segment's fit, not from a measured delay")
        print(f"# run {number}: scode at 0 ns {case.first}, then "
              + ", ".join(f"{code} at {time * 1e9:.2f} ns" for time, code in case.changes))
        figure(f"run{number}_first_update_ns", case.offset * 1e9)
        figure(f"run{number}_codes_visited", len(visited(case)))
        figure(f"run{number}_model_pp_ps", case.figures["both"] * 1e12)
        held_model = predict(table, ripple, period, case, inverting, held=True)
        codes_only = predict(table, ripple, period, case, inverting, quiet=True)
        figure(f"run{number}_model_held_pp_ps", held_model["both"] * 1e12)
        figure(f"run{number}_model_codes_only_pp_ps", codes_only["both"] * 1e12)
        found, error, drifts, steady = judge_case(cond, table, ripple, case, f"slave{number}", inverting)
        figure(f"run{number}_model_error_rms_ps", error * 1e12)
        figure(f"run{number}_drift_rise_ps", drifts[1] * 1e12)
        figure(f"run{number}_drift_fall_ps", drifts[0] * 1e12)
        figure(f"run{number}_without_drift_pp_ps", steady["both"] * 1e12)
        for edge in ("rise", "fall", "both"):
            figure(f"run{number}_{edge}_pp_ps", found[edge] * 1e12)
        results.append(found)
        figure(f"run{number}_cpu_s", spice.child_cpu() - spent)
        spent = spice.child_cpu()

    # FIGURES
    print("# jitter_pp_ps is ripple jitter from a noiseless transient at node slave (the strobe buffer's input): "
          "the slave on transistors, with the code motion of the loop under the same ripple, and no random jitter")
    figure("jitter_rise_pp_ps", max(found["rise"] for found in results) * 1e12)
    figure("jitter_fall_pp_ps", max(found["fall"] for found in results) * 1e12)
    figure("jitter_pp_ps", max(found["both"] for found in results) * 1e12)
    figure("operating_point_retries", len(spice.retries))
    figure("cpu_s", spice.child_cpu() + spice.own_cpu())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ms.BenchError, spice.SimulationError, waves.WaveError, KeyError, OSError) as problem:
        print(f"ripple bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
