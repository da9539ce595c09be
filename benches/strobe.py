#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import waves  # noqa: E402
from benches.line import segment_code  # noqa: E402
from model import spice  # noqa: E402

HERE = ROOT / "benches"
POWER_UP = (15, 31)            # far code the slave latch holds before its first load
DQS_EDGE = 30e-12              # source edge ahead of the DQS driver
CODE_EDGE = 50e-12             # controller output edges
CODE_RESISTANCE = 200          # controller output drivers
BIT_SKEW = 15e-12              # between neighbouring scode bits within one change, c8 first
SLD_WIDTH = 0.8e-9
BIAS_SETTLE = 2.5e-9           # after an sld load, longer than the DAC's worst settling
LEAD_PULSES = 2                # settled pulses ahead of a burst's first change
PULSES_PER_CHANGE = 4          # two filter samples, the load, one settled pulse
RAIL_SHARE = 0.1               # a pulse must come within this share of the swing of its rail
CHARACTERISED = ((0, 31), (1, 31), (0, 0))


class BenchError(RuntimeError):
    """A simulation or measurement that can't give its figure."""


# CODES

def s_fine(fine):
    return 62.0 / (31 + fine) - 1.0


def equal_delay_codes(delta):
    """f_up with s(f_up) nearest 1 - delta and f_dn with s(f_dn) nearest delta, delta = tc/R."""
    if not 0.0 < delta < 1.0:
        raise BenchError(f"coarse step over fine range is {delta:.3f}, so no carry keeps the delay")
    table = np.array([s_fine(fine) for fine in range(32)])
    return int(np.argmin(np.abs(table - (1.0 - delta)))), int(np.argmin(np.abs(table - delta)))


def lock_coarse(fixed, step, period):
    """Highest k whose delay at f = 31 is within a quarter period, kept where k - 1 exists."""
    if step <= 0:
        raise BenchError(f"coarse step is {step * 1e12:.1f} ps")
    return int(np.clip(np.floor((period / 4 - fixed) / step), 1, 15))


@dataclass
class LineFit:
    """Delay of one output edge against code, F + k*tc + R*s(f), from three codes."""

    fixed: float
    step: float
    span: float

    @classmethod
    def from_codes(cls, delays):
        return cls(delays[(0, 31)], delays[(1, 31)] - delays[(0, 31)], delays[(0, 0)] - delays[(0, 31)])

    def delay(self, code):
        coarse, fine = code
        return self.fixed + coarse * self.step + self.span * s_fine(fine)


# STIMULUS

def pwl(transitions, initial, vdd, edge):
    """PWL text for a level signal; each transition is centred on its time."""
    points, level, last = [(0.0, initial * vdd)], initial, -1.0
    for time, new in sorted(transitions):
        if new == level:
            continue
        if time - edge / 2 <= last + edge / 2 or time - edge / 2 <= 0:
            raise BenchError(f"transitions at {time * 1e9:.4f} ns are closer than one edge")
        points += [(time - edge / 2, level * vdd), (time + edge / 2, new * vdd)]
        level, last = new, time
    points.append((max(1e-6, last + edge), level * vdd))
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def bit_transitions(changes, bit, skew=BIT_SKEW):
    """Times and levels of scode bit (8 is c8) for a list of (time, code); bits are skewed about the time."""
    found = []
    for time, code in changes:
        found.append((time + (4 - bit) * skew, segment_code(*code)[8 - bit]))
    return found


@dataclass
class Change:
    name: str
    old: tuple
    new: tuple
    time: float = 0.0          # when the middle scode bit moves
    offset: float = 0.0        # from the slave's predicted sampling edge


@dataclass
class Window:
    """Source edges from start to stop, judged against the settled edges before old_until and new_until."""

    name: str
    start: float
    stop: float
    old_until: float
    new_until: float
    code: tuple = None


@dataclass
class Timeline:
    period: float
    dqs: list = field(default_factory=list)        # (time, level) at the source
    scode: list = field(default_factory=list)      # (time, code)
    sld: list = field(default_factory=list)
    park: list = field(default_factory=list)
    changes: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    unparked_pulses: int = 0
    end: float = 0.0


def build_changes(period, bursts, sample_delay, sample_edge):
    """Bursts of DQS, each preceded by a park and an sld load of its first code.

    bursts is a list of (first code, [Change]); sample_delay(code) is the time from a DQS source edge
    of kind sample_edge (1 rising, 0 falling) to the slave's sampling edge at that code."""
    line = Timeline(period)
    line.park.append((0.0, 1))
    line.sld += [(0.0, 1), (0.4e-9, 0)]
    line.scode.append((0.0, POWER_UP))
    time = 0.8e-9
    for first, changes in bursts:
        line.park.append((time, 1))
        line.scode.append((time + 0.3e-9, first))
        line.sld += [(time + 0.6e-9, 1), (time + 0.6e-9 + SLD_WIDTH, 0)]
        line.park.append((time + 0.9e-9 + SLD_WIDTH, 0))
        start = time + 0.6e-9 + SLD_WIDTH + BIAS_SETTLE
        pulses = LEAD_PULSES + PULSES_PER_CHANGE * len(changes)
        stop = start + pulses * period
        for pulse in range(pulses):
            rise = start + pulse * period
            line.dqs += [(rise, 1), (rise + period / 2, 0)]
        line.unparked_pulses += pulses

        times = []
        code = first
        for index, change in enumerate(changes):
            if change.old != code:
                raise BenchError(f"change {change.name} starts from {change.old}, but the slave holds {code}")
            pulse_start = start + (LEAD_PULSES + PULSES_PER_CHANGE * index) * period
            edge_time = pulse_start if sample_edge else pulse_start + period / 2
            change.time = edge_time + sample_delay(code) + change.offset
            line.scode.append((change.time, change.new))
            line.changes.append(change)
            times.append(change.time)
            code = change.new
        ends = times + [stop]
        first_stop = ends[0]
        line.windows.append(Window("sld load", start - period / 4, first_stop, first_stop, first_stop, first))
        for change, begin, end in zip(changes, times, ends[1:]):
            line.windows.append(Window(change.name, begin, end, begin, end, change.new))
        time = stop + period
    line.park.append((time, 1))
    line.end = time + period
    return line


def characterise_timeline(period, codes=CHARACTERISED):
    """One DQS pulse at each code, loaded by sld while parked and settled."""
    line = Timeline(period)
    line.park.append((0.0, 1))
    line.sld.append((0.0, 1))
    line.scode.append((0.0, codes[0]))
    time = 0.0
    for index, code in enumerate(codes):
        if index:
            line.scode.append((time, code))
        rise = time + BIAS_SETTLE
        line.dqs += [(rise, 1), (rise + period / 2, 0)]
        line.windows.append(Window(str(code), rise - period / 4, rise + period, rise, rise, code))
        time = rise + period
    line.end = time + 1e-9              # the last latch clock edge trails DQS by up to a period at slow
    return line


def stimulus(line, vdd):
    lines = [f"vdqs dqs_src 0 {pwl(line.dqs, 0, vdd, DQS_EDGE)}"]
    for bit in range(8, -1, -1):
        initial = segment_code(*line.scode[0][1])[8 - bit]
        source = pwl(bit_transitions(line.scode[1:], bit), initial, vdd, CODE_EDGE)
        lines += [f"vs{bit} s{bit}_src 0 {source}", f"rs{bit} s{bit}_src s{bit} {CODE_RESISTANCE}"]
    for name, events in (("sld", line.sld), ("park", line.park)):
        lines += [f"v{name} {name}_src 0 {pwl(events[1:], events[0][1], vdd, CODE_EDGE)}",
                  f"r{name} {name}_src {name} {CODE_RESISTANCE}"]
    return "\n".join(lines)


# MEASUREMENTS

def paired_edges(time, source, target, level):
    """Each source crossing with the target crossing it caused, paired in order.

    Returns source times, delays and the target's direction (1 rising, 0 falling). The target must
    make exactly one crossing per source crossing, each after its own source crossing and in the
    same sense for every source edge of one kind."""
    starts = waves.crossings(time, source, level, "both")
    ends = waves.crossings(time, target, level, "both")
    if starts.size == 0:
        raise BenchError("the source makes no edge")
    ends = ends[ends > starts[0]]
    if ends.size != starts.size:
        raise BenchError(f"{starts.size} source edges but {ends.size} output edges after the first")
    start_up = np.interp(starts + 1e-15, time, source) > level
    end_up = np.interp(ends + 1e-15, time, target) > level
    if np.any(ends <= starts):
        raise BenchError("an output edge comes before its own source edge")
    sense = end_up == start_up
    if not (sense.all() or not sense.any()):
        raise BenchError("the output changes its sense against the source, so an edge was lost or added")
    return starts, ends - starts, end_up.astype(int)


def pulse_widths(time, value, vdd, level=None):
    """Widths of every pulse between two mid-level crossings, and whether each is high.

    A pulse that does not come within RAIL_SHARE of its own rail is a runt and has width 0."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    level = vdd / 2 if level is None else level
    crossings = waves.crossings(time, value, level, "both")
    widths, high = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time > start) & (time < stop)
        middle = np.interp(0.5 * (start + stop), time, value)
        is_high = middle > level
        if inside.any():
            peak = value[inside].max() if is_high else value[inside].min()
        else:
            peak = middle
        full = peak >= (1 - RAIL_SHARE) * vdd if is_high else peak <= RAIL_SHARE * vdd
        widths.append(stop - start if full else 0.0)
        high.append(bool(is_high))
    return np.array(widths), np.array(high)


def min_pulse_pct(widths, period, pulses_seen, pulses_sent):
    """Shortest pulse in percent of the period; a pulse lost altogether counts as zero."""
    if period <= 0:
        raise BenchError("period must be positive")
    if pulses_seen < pulses_sent:
        return 0.0
    if pulses_seen > pulses_sent:
        raise BenchError(f"{pulses_seen} strobe pulses for {pulses_sent} DQS pulses")
    if len(widths) == 0:
        raise BenchError("no strobe pulse to judge")
    return 100.0 * float(np.min(widths)) / period


def settled_delays(starts, delays, senses, before):
    """Delay of the last output edge of each sense whose source edge is before the given time."""
    found = {}
    for sense in (0, 1):
        chosen = np.nonzero((senses == sense) & (starts < before))[0]
        if chosen.size == 0:
            raise BenchError(f"no settled {'rising' if sense else 'falling'} edge before {before * 1e9:.3f} ns")
        found[sense] = delays[chosen[-1]]
    return found


def edge_errors(delays, senses, old, new):
    """For each edge, the distance of its delay from the nearer of the old and new settled delays of its sense."""
    delays, senses = np.asarray(delays, float), np.asarray(senses, int)
    if delays.shape != senses.shape:
        raise BenchError("delays and senses differ in length")
    errors = []
    for delay, sense in zip(delays, senses):
        errors.append(min(abs(delay - old[sense]), abs(delay - new[sense])))
    return np.array(errors)


def window_errors(starts, delays, senses, windows):
    """Worst edge error in each window, by name, against the settled edges its window names."""
    results = {}
    for window in windows:
        inside = (starts >= window.start) & (starts < window.stop)
        if not inside.any():
            raise BenchError(f"no DQS edge in the window of {window.name}")
        old = settled_delays(starts, delays, senses, window.old_until)
        new = settled_delays(starts, delays, senses, window.new_until)
        errors = edge_errors(delays[inside], senses[inside], old, new)
        results[window.name] = max(results.get(window.name, 0.0), float(errors.max()))
    return results


# SIMULATION

def run_timeline(cond, line, name):
    # the step is held to a fiftieth of a period as in the other benches; the edges set it where they pass
    runs = [spice.transient(cond.period, line.end),
            f"wrdata {name}.dat v(dqs) v(slave) v(lck) v(strobe) v(slave_en) v(park)"]
    text = (HERE / "strobe_slave.cir").read_text()
    swaps = {
        "@INCLUDES@": spice.includes(cond, parents=("segment",)),
        "@OPTIONS@": spice.OPTIONS,
        "@VDD@": repr(cond.vdd),
        "@STIMULUS@": stimulus(line, cond.vdd),
        "@RUNS@": "\n".join(runs),
    }
    for key, value in swaps.items():
        text = text.replace(key, value)
    spice.run(text, cond.folder, name)
    return waves.read_wrdata(cond.folder / f"{name}.dat")


def fit_edges(wave, line, node, level):
    """Fits of the delay from each DQS source edge to node, by node's sense, and the source level behind each sense.

    Every window of the timeline must hold exactly one node edge of each sense, at its own code."""
    source_times = np.array(sorted(time for time, _ in line.dqs))
    starts, delays, senses = paired_edges(wave["time"], wave["v(dqs)"], wave[node], level)
    if starts.size != source_times.size:
        raise BenchError(f"{starts.size} DQS edges for {source_times.size} source edges")
    from_source = starts + delays - source_times
    fits = {}
    for sense in (0, 1):
        per_code = {}
        for window in line.windows:
            chosen = (senses == sense) & (starts >= window.start) & (starts < window.stop)
            if chosen.sum() != 1:
                raise BenchError(f"{node} at {window.name}: {chosen.sum()} edges of one sense")
            per_code[window.code] = float(from_source[chosen][0])
        fits[sense] = LineFit.from_codes(per_code)
    cause = {}
    for start, sense in zip(starts, senses):
        cause.setdefault(int(sense), int(np.interp(start + 1e-15, wave["time"], wave["v(dqs)"]) > level))
    return fits, cause


def characterise(cond):
    """Fits of the slave's and its latch clock's delays from a DQS source edge, one code at a time."""
    line = characterise_timeline(cond.period)
    wave = run_timeline(cond, line, "strobe_codes")
    return {node: fit_edges(wave, line, node, cond.vdd / 2) for node in ("v(slave)", "v(lck)")}


def plan_codes(fits, period):
    slave = [fits[sense] for sense in (0, 1)]
    coarse = lock_coarse(max(fit.fixed for fit in slave), min(fit.step for fit in slave), period)
    delta = float(np.mean([fit.step / fit.span for fit in slave]))
    return coarse, *equal_delay_codes(delta)


def ci_bursts(coarse, fine_up, fine_down, offset=0.0):
    low, high = (coarse - 1, fine_up), (coarse, fine_up)
    return [
        ((coarse - 1, 0), [Change("carry up", (coarse - 1, 0), high, offset=offset),
                           Change("coarse down", high, low, offset=offset),
                           Change("coarse up", low, high, offset=offset)]),
        ((coarse, 31), [Change("carry down", (coarse, 31), (coarse - 1, fine_down), offset=offset)]),
    ]


def judge(cond, line, wave):
    level = cond.vdd / 2
    starts, delays, senses = paired_edges(wave["time"], wave["v(dqs)"], wave["v(slave)"], level)
    errors = window_errors(starts, delays, senses, line.windows)
    widths, _ = pulse_widths(wave["time"], wave["v(strobe)"], cond.vdd)
    seen = int(waves.crossings(wave["time"], wave["v(strobe)"], level, "rise").size)
    return min_pulse_pct(widths, cond.period, seen, line.unparked_pulses), errors


# MAIN

def main():
    cond = spice.Conditions.from_environment()
    cpu_start = spice.own_cpu() + spice.child_cpu()
    period = cond.period

    fits = characterise(cond)
    coarse, fine_up, fine_down = plan_codes(fits["v(slave)"][0], period)
    lck_fits, lck_cause = fits["v(lck)"]
    cause, lck_fit = lck_cause[0], lck_fits[0]       # the filter samples on lck falling

    # The sweep outside CI moves every change across the period in steps of period / phases, one
    # block of phases at one coarse code a run, so each run stays within the bench's time limit.
    phases = int(os.environ.get("STROBE_SWEEP_PHASES", "0") or 0)
    offsets = [0.0]
    if phases > 0:
        first = int(os.environ.get("STROBE_SWEEP_FIRST", "0"))
        count = int(os.environ.get("STROBE_SWEEP_COUNT", str(phases)))
        offsets = [period * (index / phases - 0.5) for index in range(first, min(phases, first + count))]
        coarse = int(os.environ.get("STROBE_SWEEP_CODE", str(coarse)))
        if not 1 <= coarse <= 15 or not offsets:
            raise BenchError(f"sweep of coarse code {coarse} with no phase in range")
    bursts = []
    for offset in offsets:
        bursts += ci_bursts(coarse, fine_up, fine_down, offset)
    line = build_changes(period, bursts, lck_fit.delay, cause)
    wave = run_timeline(cond, line, "strobe_changes")
    pulse, errors = judge(cond, line, wave)

    print(f"code_coarse = {coarse}")
    print(f"code_fine_up = {fine_up}")
    print(f"code_fine_down = {fine_down}")
    for name, error in errors.items():
        print(f"edge_error_{name.replace(' ', '_')}_ps = {error * 1e12:.2f}")
    print(f"min_pulse_pct = {pulse:.2f}")
    print(f"edge_error_ps = {max(errors.values()) * 1e12:.2f}")
    print(f"cpu_s = {spice.own_cpu() + spice.child_cpu() - cpu_start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, waves.WaveError, KeyError, OSError) as problem:
        print(f"strobe bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
