#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.line import segment_code  # noqa: E402
from benches.waves import WaveError, crossings, read_wrdata  # noqa: E402
from model import spice  # noqa: E402
from model.segment import COARSE_CODES, FINE_CODES, fine_shape  # noqa: E402

HERE = Path(__file__).resolve().parent
SOURCE_EDGE = 100e-12
SOURCE_RESISTANCE = 50
MINIMUM = (0, FINE_CODES - 1)
STEP_CODE = (2, FINE_CODES - 1)    # with the minimum, gives the coarse step the search starts from
DUTY_RANGE = (0.49, 0.51)          # ref high time over its period at the pin, both ends
DUTY_TOLERANCE = 0.0005            # largest pin duty error before the guard run is repeated once
# pd_q holds the sample of edge n from shortly after the falling edge that follows edge n + 1; the sampling
# flop's own output holds it until edge n + 1.
HELD = (2, 0.1)                    # latency in edges, and offset in periods, to read pd_q
SAMPLED = (0, 0.5)                 # the same for the sampling flop, half a period after its edge
SEARCH_ROUNDS = 4
CONFIRM_STEPS = 2                  # codes the master may add beyond the searched pair
# Master runs a bench run may spend to reach and confirm its pair: one at the first guess for the master's
# own offset, two for each of four aims and two steps of the detector's walk. A pair not confirmed within
# them gives no slave figure. Two mismatch samples at tt needed four aims, because pd on their masters turned
# 8 to 20 ps short of the period, which only its decisions show.
MASTER_RUNS = 11
AIM_ROUNDS = 4

# Delay guesses only size each run's stop time, so they are generous. The offset guess (master less four
# search segments) only aims the first master session where no guard run gives a better one.
GUESS = {"fixed": 420e-12, "step": 90e-12, "range": 140e-12, "offset": 30e-12}
CORNER_SCALE = {"tt": 1.0, "slow": 1.5, "fast": 0.8}

# Detector walks: (first skew of d against ck, step a cycle, cycles). The guard's threshold moves by tens
# of ps over the corners, so its walk is wider.
WALK_PERIOD = 1.25e-9
DETECTOR_WALK = (-20e-12, 2e-12, 21)
GUARD_WALK = (-60e-12, 1.5e-12, 41)


class BenchError(RuntimeError):
    """A run or measurement that can't give its figure."""


# CONDITIONS

def conditions(environment=None):
    environment = os.environ if environment is None else environment
    try:
        found = spice.Conditions.from_environment(environment)
    except spice.SimulationError as problem:
        raise BenchError(str(problem)) from None
    return found, bool(environment.get("SIGNOFF_SEED", "").strip())


def code_levels(code, vdd):
    return [(f"vc{8 - index}", f"c{8 - index}", vdd * level) for index, level in enumerate(segment_code(*code))]


def code_sources(code, vdd):
    return "\n".join(f"{source} {node} 0 {level:g}" for source, node, level in code_levels(code, vdd))


def code_alters(code, vdd):
    return [f"alter {source} dc = {level:g}" for source, _, level in code_levels(code, vdd)]


def guess_delay(corner, code):
    coarse, fine = code
    scale = CORNER_SCALE.get(corner, 1.5)
    return scale * (GUESS["fixed"] + coarse * GUESS["step"] + GUESS["range"] * fine_shape(fine))


def fill(template, swaps):
    text = (HERE / template).read_text()
    for key, value in swaps.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("@@", ""):
        left = text[text.index("@"):].split()[0]
        raise BenchError(f"{template}: placeholder {left} not filled")
    return text


# HELD LATCHES AT THE START
# Every deck starts with its clock low, where each detector's sampling and resolving flops hold in their
# slave latches and its hold flop in its master. With mismatch the operating point can leave such a latch
# at its balance point, a level it never holds (the sampling flop's output at 0.25 V at tt, 800 MHz,
# sample 2). The .ic lines start every held latch in the logic state that the nominal operating point of
# the master deck takes: the sampler's output high, the resolver's output low, the hold flop's master low.
# The first ref edge overwrites the sampler, and no decision is read before it.
HELD_LATCHES = (("xsample.s", 0), ("xresolve.s", 1), ("xhold.m", 0))
DETECTORS = ("xpd", "xguard")


def held_starts(vdd, detectors=DETECTORS):
    return ".ic " + " ".join(f"v({detector}.xcore.{node})={level * vdd:g}"
                             for detector in detectors for node, level in HELD_LATCHES)


def common_swaps(cond):
    return {
        "START": held_starts(cond.vdd),
        "INCLUDES": spice.includes(cond, ["segment"]),
        "PARTS": HERE / "ms_parts.cir",
        "VDD": repr(cond.vdd),
        "EDGE": f"{SOURCE_EDGE:g}",
        "RESISTANCE": SOURCE_RESISTANCE,
    }


# EDGES

@dataclass
class SegmentDelay:
    """One segment's delay from each input edge to the output edge it causes."""

    in_rise: float
    in_fall: float
    inverting: bool

    @property
    def share(self):
        """A quarter of the master's rising-edge delay if all four segments were this one. With inverting
        segments the master's edge passes each edge of a segment twice."""
        return 0.5 * (self.in_rise + self.in_fall) if self.inverting else self.in_rise

    @property
    def split(self):
        return self.in_rise - self.in_fall


def segment_delay(wave, vdd, source="v(in)", target="v(out)"):
    """First rising and first falling input edge to the output edge each causes. The output's level before
    the first input edge gives the polarity, and its edges follow the input's in order, whatever the delay."""
    for name in (source, target):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time, level = wave["time"], 0.5 * vdd
    if wave[source][0] > level:
        raise WaveError("input starts high")
    rises = crossings(time, wave[source], level, "rise")
    if rises.size == 0:
        raise WaveError("no rising input edge")
    falls = crossings(time, wave[source], level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveError("no falling input edge after the rising one")
    inverting = bool(wave[target][0] > level)
    first = crossings(time, wave[target], level, "fall" if inverting else "rise")
    second = crossings(time, wave[target], level, "rise" if inverting else "fall")
    first = first[first > rises[0]]
    if first.size == 0:
        raise WaveError("the output did not follow the rising input edge")
    second = second[second > first[0]]
    if second.size == 0:
        raise WaveError("the output did not follow the falling input edge")
    return SegmentDelay(float(first[0] - rises[0]), float(second[0] - falls[0]), inverting)


def pin_delays(wave, vdd, source, target, after=0.0):
    """For each rising and each falling edge of source after the given time, the delay to the next target
    edge it causes: {'rise': [...], 'fall': [...]} keyed by the source edge. The levels at the start give
    the polarity; a delay must be shorter than a period."""
    for name in (source, target):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time, level = wave["time"], 0.5 * vdd
    inverting = (wave[source][0] > level) != (wave[target][0] > level)
    found = {}
    for edge in ("rise", "fall"):
        caused = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
        starts = crossings(time, wave[source], level, edge)
        ends = crossings(time, wave[target], level, caused)
        delays = []
        for start in starts[starts >= after]:
            later = ends[ends > start]
            if later.size:
                delays.append(float(later[0] - start))
        if not delays:
            raise WaveError(f"no {source} {edge} edge followed by a {target} edge")
        found[edge] = delays
    return found


def held_decisions(wave, vdd, clock, decision, edges, latency, offset):
    """The level of decision at offset periods after rising clock edge n + latency, for each listed edge n
    (counted from 0). A level between 20% and 80% of vdd is not a decision and fails."""
    for name in (clock, decision):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time = wave["time"]
    rises = crossings(time, wave[clock], 0.5 * vdd, "rise")
    if rises.size < 2:
        raise WaveError(f"fewer than two rising edges on {clock}")
    period = float(np.median(np.diff(rises)))
    found = []
    for edge in edges:
        if edge + latency >= rises.size:
            raise WaveError(f"edge {edge} has no edge {latency} cycles later to read it at")
        probe = rises[edge + latency] + offset * period
        if probe > time[-1]:
            raise WaveError(f"the run ends before edge {edge}'s decision can be read")
        level = float(np.interp(probe, time, wave[decision]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError(f"{decision} is at {level:.2f} V at {probe * 1e9:.3f} ns: no decision")
        found.append(int(level > 0.5 * vdd))
    return found


def one_decision(levels):
    if not levels:
        raise WaveError("no decisions")
    if len(set(levels)) != 1:
        raise WaveError(f"the detector decided {levels} at one code")
    return levels[0]


# LOCK SEARCH

def fine_pair(delays, quarter):
    """Adjacent fine codes (f, f + 1) with D(f) > quarter >= D(f + 1), from a map of fine code to delay;
    None where the measured codes hold no such neighbours."""
    for fine in sorted(delays):
        if fine + 1 in delays and delays[fine] > quarter >= delays[fine + 1]:
            return fine, fine + 1
    return None


def fine_guess(fixed, fine_range, quarter):
    """The fine code f with D(f) > quarter >= D(f + 1) for D(f) = fixed + fine_range*s(f), clamped."""
    if fine_range <= 0:
        raise BenchError("fine range is not positive")
    target = (quarter - fixed) / fine_range
    for fine in range(FINE_CODES - 1):
        if fine_shape(fine + 1) <= target:
            return fine
    return FINE_CODES - 2


def spare_coarse(coarse, minimum, quarter, step):
    """Coarse codes to spare at the nearer end of 0..15. Without a lock code it is the negative count of
    coarse steps by which the minimum delay misses a quarter period."""
    if coarse is not None:
        return min(coarse, COARSE_CODES - 1 - coarse)
    if step <= 0:
        raise BenchError("coarse step is not positive")
    return -math.ceil((minimum - quarter) / step)


@dataclass
class Search:
    quarter: float
    delays: dict = field(default_factory=dict)    # code -> SegmentDelay
    coarse: object = None
    pair: object = None                           # (higher-delay code, lower-delay code)
    sessions: int = 0

    def share(self, code):
        return self.delays[code].share


def crossing_guess(measured, quarter, fine_range):
    """Next fine code to try at one coarse code, from a map of fine code to delay that holds f = 31: the
    delay is taken as linear in s(f) between the nearest measured codes either side of a quarter period,
    or as fine_range*s(f) above f = 31 where no measured code is longer."""
    shorter = [fine for fine in measured if measured[fine] <= quarter]
    longer = [fine for fine in measured if measured[fine] > quarter]
    if not shorter:
        raise BenchError("no measured fine code is at or below a quarter period")
    low = min(shorter)
    if longer:
        high = max(longer)
        span = measured[high] - measured[low]
        shape = fine_shape(low) + (quarter - measured[low]) / span * (fine_shape(high) - fine_shape(low))
        return fine_guess(0.0, 1.0, shape)
    return fine_guess(measured[low] - fine_range * fine_shape(low), fine_range, quarter)


def search_lock(measure, quarter, delays=None):
    """The lock pair as acquisition and tracking would find it, on one segment: the highest coarse code k
    with D(k, 31) at or below quarter, then the fine pair there. measure(codes) returns a SegmentDelay for
    each code; delays holds those measured before, and gains the new ones."""
    search = Search(quarter, {} if delays is None else delays)

    def run(codes):
        codes = [code for code in dict.fromkeys(codes) if code not in search.delays]
        if codes:
            search.delays.update(measure(codes))
            search.sessions += 1

    run([MINIMUM, STEP_CODE, (0, 0)])
    minimum = search.share(MINIMUM)
    step = (search.share(STEP_CODE) - minimum) / STEP_CODE[0]
    fine_range = search.share((0, 0)) - minimum
    if minimum > quarter:
        return search
    coarse = min(max(int((quarter - minimum) // step), 0), COARSE_CODES - 2)
    for _ in range(SEARCH_ROUNDS):
        guess = fine_guess(minimum + coarse * step, fine_range, quarter)
        run([(coarse, FINE_CODES - 1), (coarse + 1, FINE_CODES - 1)]
            + [(coarse, fine) for fine in range(max(guess - 1, 0), min(guess + 2, FINE_CODES - 1))])
        if search.share((coarse, FINE_CODES - 1)) > quarter:
            coarse -= 1
        elif search.share((coarse + 1, FINE_CODES - 1)) <= quarter:
            if coarse + 1 == COARSE_CODES - 1:
                coarse += 1
                break
            coarse += 1
        else:
            break
    else:
        raise BenchError("coarse search did not settle")
    search.coarse = coarse

    for _ in range(SEARCH_ROUNDS):
        measured = {fine: search.share((k, fine)) for (k, fine) in search.delays if k == coarse}
        found = fine_pair(measured, quarter)
        if found:
            search.pair = ((coarse, found[0]), (coarse, found[1]))
            return search
        if 0 in measured and measured[0] <= quarter:
            if coarse == COARSE_CODES - 1:
                return search
            search.pair = ((coarse + 1, FINE_CODES - 1), (coarse, 0))
            return search
        guess = crossing_guess(measured, quarter, fine_range)
        run([(coarse, fine) for fine in range(guess, min(guess + 2, FINE_CODES))])
    raise BenchError("fine search did not find a pair")


def next_code(code, more_delay):
    """The neighbouring fine code with more or less delay; None at the end of the fine range."""
    coarse, fine = code
    fine += -1 if more_delay else 1
    return (coarse, fine) if 0 <= fine < FINE_CODES else None


def confirm_pair(decide, pair, steps=CONFIRM_STEPS):
    """Moves the pair until the detector on the master decides 1 (add delay) at its lower-delay code and 0
    at the other. decide(code) gives the decision; the lower-delay code is asked first, and a 0 there moves
    the pair without asking the other, which has more delay. Returns the pair, or None."""
    high, low = pair
    for _ in range(steps + 1):
        if decide(low) == 0:
            high, low = low, next_code(low, False)
        elif decide(high) == 1:
            high, low = next_code(high, True), high
        else:
            return high, low
        if high is None or low is None:
            return None
    return None


class OverCount(BenchError):
    """A search that would pass its count of runs."""


@dataclass
class MasterSearch:
    pair: object = None            # confirmed (higher-delay code, lower-delay code), or None
    aimed: object = None           # the last segment search, aimed at the master's own offset
    offset: float = 0.0            # master less four search segments where the last aim put pd's turn
    runs: dict = field(default_factory=dict)     # code -> MasterRun
    groups: int = 0
    reason: str = ""               # why there is no confirmed pair


def decision_target(runs, period):
    """The master delay where pd on the master turns, as far as the runs show: the period, or the middle of
    the two nearest masters that pd decided either way where both lie on one side of it (pd's own offset
    under mismatch)."""
    more = [run.master for run in runs.values() if run.decision == 1]
    less = [run.master for run in runs.values() if run.decision == 0]
    if not more or not less:
        return period
    low, high = max(more), min(less)
    if low < period < high or low >= high:
        return period
    return 0.5 * (low + high)


def aim_share(runs, delays, target):
    """The search segment's share at which the master reaches target: from the master's offset at the
    measured code nearest target, interpolated against a measured code of the same coarse code on the other
    side of it where there is one. Coarse steps differ between the master and the search segment by more
    than fine steps do, so no line is drawn across coarse codes."""
    measured = {code: (delays[code].share, runs[code].master) for code in runs if code in delays}
    if not measured:
        raise BenchError("no master run at a code the segment search measured")
    nearest = min(measured, key=lambda code: abs(measured[code][1] - target))
    share0, master0 = measured[nearest]
    across = [measured[code] for code in measured
              if code[0] == nearest[0] and (measured[code][1] - target) * (master0 - target) < 0]
    if across:
        share1, master1 = min(across, key=lambda point: abs(point[1] - target))
        return share0 + (target - master0) * (share1 - share0) / (master1 - master0)
    return (target - (master0 - 4 * share0)) / 4


def find_pair(master, measure, delays, period, offset_guess, limit=MASTER_RUNS, rounds=AIM_ROUNDS):
    """The lock pair on the master, as acquisition and tracking would find it. One master run at the pair
    that the first guess of the offset gives measures the master's own offset. Each round then aims the
    segment search at the share where the master reaches pd's turn (the period, until pd's decisions place
    it elsewhere), interpolated between the measured masters either side, and measures the master at the
    aimed pair, so a master far from the first guess (125 ps in one mismatch sample) is reached in a round or
    two. pd on the master then confirms the pair, moving it by CONFIRM_STEPS codes at most. master(codes)
    gives {code: MasterRun}, one run a code; no more than limit runs are made."""
    found = MasterSearch()

    def ask(*codes):
        missing = [code for code in dict.fromkeys(codes) if code not in found.runs]
        if missing:
            if len(found.runs) + len(missing) > limit:
                raise OverCount(f"the master search needs more than {limit} runs")
            found.runs.update(master(missing))
            found.groups += 1
        return found.runs[codes[0]]

    guessed = search_lock(measure, (period - offset_guess) / 4, delays)
    try:
        ask(guessed.pair[1] if guessed.pair else MINIMUM)
        for _ in range(rounds):
            target = decision_target(found.runs, period)
            share = aim_share(found.runs, delays, target)
            found.offset = target - 4 * share
            found.aimed = search_lock(measure, share, delays)
            if not found.aimed.pair:
                found.reason = "no pair: the master's minimum is longer than a period"
                return found
            if all(code in found.runs for code in found.aimed.pair):
                break
            ask(*found.aimed.pair[::-1])
        found.pair = confirm_pair(lambda code: ask(code).decision, found.aimed.pair)
        if found.pair is None:
            found.reason = f"pd on the master did not confirm a pair within {CONFIRM_STEPS} codes of {found.aimed.pair}"
    except OverCount as problem:
        found.pair, found.reason = None, str(problem)
    return found


# SLAVE

def slave_errors(delays, quarter):
    """Worst signed error against a quarter period for each DQS edge, over every code:
    delays maps code to {'rise': [...], 'fall': [...]}."""
    if not delays:
        raise BenchError("no slave delays")
    worst = {}
    for edge in ("rise", "fall"):
        values = [value for code in delays for value in delays[code][edge]]
        if not values or not all(math.isfinite(value) for value in values):
            raise BenchError(f"no finite slave delays on the {edge} edge")
        worst[edge] = max((value - quarter for value in values), key=lambda error: (abs(error), error))
    return worst


# RANGE GUARD

def walk_threshold(skews, levels):
    """Skew midway between the two neighbours where the decisions change, for a walk of strictly
    increasing skews whose decisions change exactly once."""
    if len(skews) != len(levels) or len(levels) < 3:
        raise BenchError("a walk needs three decisions or more, one for each skew")
    if np.any(np.diff(skews) <= 0):
        raise BenchError("walk skews do not increase")
    changes = np.nonzero(np.diff(levels))[0]
    if len(changes) != 1:
        raise BenchError(f"walk decisions {list(levels)} do not change exactly once")
    index = changes[0]
    return 0.5 * (skews[index] + skews[index + 1]), (levels[index], levels[index + 1])


def core_margins(m2_fall, low_times, threshold):
    """For each ref low time, the master delay (twice m2's) by which m2's falling edge passes the guard core's
    threshold, positive where the core reads m2 high. The core reads high when m2 falls later than ref's low
    time plus the threshold skew (negative: the guard's D path is slower)."""
    if not low_times:
        raise BenchError("no ref low times")
    return [2 * (m2_fall - (low + threshold)) for low in low_times]


def guard_margin(core, master, period, offset, expected, high_fraction=max(DUTY_RANGE)):
    """Master delay by which the line can move before guard_q reads wrong, from the core's margins and the
    master's delay at the minimum code. guard_q is high where the core reads high and pd on the master reads
    low, and pd reads low from the period plus its offset until the master rises within ref's high time of
    the edge after that. A line past the period needs both; a line short of it needs either to hold."""
    if not core:
        raise BenchError("no core margins")
    late = master - (period + offset)
    if expected:
        return min(min(core), late, (1 - high_fraction) * period - late)
    return max(min(-margin for margin in core), -late)


def wrong_reads(decisions, expected):
    """guard_q reads that differ from the expected decision, at every duty."""
    levels = [level for duty in decisions for level in decisions[duty]]
    if not levels:
        raise BenchError("no guard reads")
    return sum(level != int(expected) for level in levels)


def duty_wave(vdd, start, period, duties, edge=SOURCE_EDGE):
    """PWL points of a clock whose cycle n has high time duties[n]*period, first rising edge at start."""
    points = [(0.0, 0.0)]
    for index, duty in enumerate(duties):
        rise = start + index * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def low_times(wave, vdd, clock):
    """Each low time of clock between a falling and the next rising edge: {rising edge index: low time}."""
    time = wave["time"]
    rises = crossings(time, wave[clock], 0.5 * vdd, "rise")
    falls = crossings(time, wave[clock], 0.5 * vdd, "fall")
    found = {}
    for index, rise in enumerate(rises):
        before = falls[falls < rise]
        if index and before.size:
            found[index] = float(rise - before[-1])
    if not found:
        raise WaveError(f"no low time on {clock}")
    return found


def high_times(wave, vdd, clock):
    """Each high time of clock between a rising and the next falling edge: {rising edge index: high time}."""
    time = wave["time"]
    rises = crossings(time, wave[clock], 0.5 * vdd, "rise")
    falls = crossings(time, wave[clock], 0.5 * vdd, "fall")
    found = {}
    for index, rise in enumerate(rises):
        after = falls[falls > rise]
        if after.size and (index + 1 == rises.size or after[0] < rises[index + 1]):
            found[index] = float(after[0] - rise)
    if not found:
        raise WaveError(f"no high time on {clock}")
    return found


def driver_stretch(wave, vdd, pin, source_high):
    """High time the bench driver adds: the median of the pin's high times less the source's."""
    return float(np.median(list(high_times(wave, vdd, pin).values()))) - source_high


# DECKS

def settled_start(wave, vdd, names):
    """Every named signal must start within 10% of a rail: a run whose operating point left a logic node
    in between did not start from a state the circuit can hold."""
    for name in names:
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
        level = float(wave[name][0])
        if 0.1 * vdd < level < 0.9 * vdd:
            raise WaveError(f"{name} starts at {level:.2f} V: the operating point is not a logic state")


# A deck whose operating point is in doubt is run again without bypass and then from a warm guess, by
# model/spice.py, which starts every later deck of the run the furthest way an earlier one needed.

def run_deck(cond, template, swaps, name, memory_gb=spice.DEFAULT_GB):
    spice.run(fill(template, dict(swaps, OPTIONS=spice.OPTIONS)), cond.folder, name, memory_gb)


# The master deck costs about 200 s to parse at tt, four times a segment's squared, so the master runs of
# one bench run share one session that parses it once; the code sources are altered before every run.
open_sessions = {}
MASTER_GB = 3.2                    # ngspice's peak on the master deck (3.05 GB measured at tt)


def run_in_session(cond, template, swaps, name, commands):
    """Runs commands in the template's session, which starts on first use. The master deck runs without bypass:
    with mismatch at tt its gmin stepping failed with bypass in 10 of 12 samples, and each parsed it twice more."""
    session = open_sessions.get(template)
    if session is None:
        session = spice.Session(fill(template, dict(swaps, OPTIONS=spice.SAFE_OPTIONS, RUNS="")), cond.folder, name,
                                memory_gb=MASTER_GB)
        open_sessions[template] = session
    return session.send(commands)


def close_sessions():
    for session in open_sessions.values():
        session.close()
    open_sessions.clear()


def tran_lines(code, vdd, period, stop, data, vectors, first):
    """One run; the first of a session takes its code from the deck, the others alter the code sources."""
    lines = [] if first else code_alters(code, vdd)
    return lines + [spice.transient(period, stop), f"wrdata {data} {' '.join(vectors)}"]


def code_file(name, code):
    return f"{name}_{code[0]:02d}_{code[1]:02d}.dat"


def pulse_swaps(cond, start):
    return {"DELAY": f"{start:g}", "WIDTH": f"{cond.period / 2 - SOURCE_EDGE:.6g}", "PERIOD": f"{cond.period:.6g}"}


def measure_segments(cond, codes, name):
    """One segment at each code, one pulse a run."""
    start = 100e-12
    runs, files = [], {}
    for code in codes:
        data = code_file(name, code)
        files[code] = data
        stop = start + cond.period / 2 + 1.2 * guess_delay(cond.corner, code) + 200e-12
        runs += tran_lines(code, cond.vdd, cond.period, stop, data, ["v(in)", "v(out)"], not runs)
    swaps = common_swaps(cond)
    swaps.update(pulse_swaps(cond, start))
    swaps.update({"CODE": code_sources(codes[0], cond.vdd), "RUNS": "\n".join(runs)})
    run_deck(cond, "ms_segment.cir", swaps, name)
    found = {}
    for code, data in files.items():
        wave = read_wrdata(cond.folder / data)
        settled_start(wave, cond.vdd, ["v(in)", "v(out)"])
        found[code] = segment_delay(wave, cond.vdd)
    return found


def measure_slave(cond, codes, name="slave"):
    """The slave from the dqs pin to the strobe buffer's input, two DQS cycles at each code."""
    start = 100e-12
    runs, files = [], {}
    for code in codes:
        data = code_file(name, code)
        files[code] = data
        stop = start + 1.5 * cond.period + 1.2 * guess_delay(cond.corner, code) + 200e-12
        runs += tran_lines(code, cond.vdd, cond.period, stop, data, ["v(dqs)", "v(slave)"], not runs)
    swaps = common_swaps(cond)
    swaps.update(pulse_swaps(cond, start))
    swaps.update({"CODE": code_sources(codes[0], cond.vdd), "RUNS": "\n".join(runs)})
    run_deck(cond, "ms_slave.cir", swaps, name)
    found = {}
    for code, data in files.items():
        wave = read_wrdata(cond.folder / data)
        settled_start(wave, cond.vdd, ["v(dqs)", "v(slave)"])
        found[code] = pin_delays(wave, cond.vdd, "v(dqs)", "v(slave)")
    return found


@dataclass
class MasterRun:
    decision: int
    master: float                  # ref rising to master rising, first edge


# The master run reads the decision from the sampling flop half a period after the edge, two cycles before
# pd_q holds it; the detector walk shows pd_q following it. Parsing this deck costs about three times as much
# as simulating one code, so every master run of a bench run goes to one session.
MASTER_DECISION = "v(xpd.xcore.sample)"
MASTER_CYCLES = 1.65


# A master run's ramps start at MASTER_START, as a pulse source's would.
MASTER_START = 200e-12


def master_swaps(cond, code, points):
    swaps = common_swaps(cond)
    swaps.update({"REF_PWL": points, "CODE": code_sources(code, cond.vdd)})
    return swaps


def measure_master(cond, codes, name):
    """The master at each code, one run a code in one session: {code: MasterRun}."""
    stop = MASTER_START + MASTER_CYCLES * cond.period
    points = duty_wave(cond.vdd, MASTER_START + SOURCE_EDGE / 2, cond.period, [0.5] * (math.ceil(MASTER_CYCLES) + 1))
    vectors = ["v(ref)", "v(m1)", "v(m2)", "v(m3)", "v(master)", MASTER_DECISION]
    runs, files = [], {}
    for code in codes:
        files[code] = code_file(name, code)
        runs += tran_lines(code, cond.vdd, cond.period, stop, files[code], vectors, False)
    run_in_session(cond, "ms_master.cir", master_swaps(cond, codes[0], points), "master", runs)
    return {code: master_run(read_wrdata(cond.folder / data), cond.vdd) for code, data in files.items()}


def first_delay(wave, vdd, source, target):
    """First rising edge of source to the first rising edge of target after it. The decks start idle, so that
    edge is the one the first source edge causes, even where it comes more than a period later."""
    for name in (source, target):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time = wave["time"]
    starts = crossings(time, wave[source], 0.5 * vdd, "rise")
    ends = crossings(time, wave[target], 0.5 * vdd, "rise")
    if starts.size == 0:
        raise WaveError(f"no rising edge on {source}")
    later = ends[ends > starts[0]]
    if later.size == 0:
        raise WaveError(f"{target} did not follow {source}")
    return float(later[0] - starts[0])


def master_run(wave, vdd):
    """The detector's decision on the first master edge, which ref edge 1 samples, and that edge's delay."""
    settled_start(wave, vdd, ["v(ref)", "v(master)", MASTER_DECISION])
    if crossings(wave["time"], wave["v(ref)"], 0.5 * vdd, "rise").size < 2:
        raise WaveError("no second ref edge to sample the master")
    decision = held_decisions(wave, vdd, "v(ref)", MASTER_DECISION, [1], *SAMPLED)[0]
    return MasterRun(decision, first_delay(wave, vdd, "v(ref)", "v(master)"))


# The guard run is the master deck at the minimum code with ref's duty alternating between the ends of the
# range. guard_q and pd_q are read where they hold each decision, and the guard's sampling flop for its core
# alone. That flop samples d itself, not d inverted as in pd, so its level is the inverse of the core's.
GUARD_DECISION = "v(xguard.xcore.sample)"
GUARD_VECTORS = ["v(ref)", "v(m2)", "v(master)", "v(guard_q)", "v(pd_q)", GUARD_DECISION]
# The guard is read on edges 2 and 3, one at each end of the range, because the driver's first high time
# after the operating point runs about 1.3 ps longer than the later ones.
GUARD_EDGES = (2, 3)


# The guard run is a deck of its own, because a master session opened at the minimum code starts the later
# master runs from that code's operating point guess, from which gmin and source stepping fail.
def measure_guard(cond, stretch, name="guard"):
    """The guard at both ends of the duty range at the ref pin. stretch maps each duty to the high time the
    driver adds, which the source leaves out."""
    period = cond.period
    cycles = max(GUARD_EDGES) + HELD[0] + 1
    duties = [DUTY_RANGE[index % 2] for index in range(cycles)]
    sources = [duty - stretch[duty] / period for duty in duties]
    stop = MASTER_START + (cycles - 1 + HELD[1] + 0.15) * period
    data = f"{name}.dat"
    swaps = master_swaps(cond, MINIMUM, duty_wave(cond.vdd, MASTER_START, period, sources))
    swaps["RUNS"] = "\n".join([spice.transient(period, stop), f"wrdata {data} {' '.join(GUARD_VECTORS)}"])
    run_deck(cond, "ms_master.cir", swaps, name, MASTER_GB)       # the master deck, with the master's peak
    return guard_run(read_wrdata(cond.folder / data), cond.vdd, duties)


def pin_guard(cond, stretch):
    """The guard run with the source corrected for the driver, and run once more with the pin's own
    residual where a pin duty misses its end of the range by more than the tolerance."""
    guard = measure_guard(cond, stretch, "guard0")
    errors = {duty: guard.pin_duty(duty) - duty for duty in DUTY_RANGE}
    if max(abs(error) for error in errors.values()) <= DUTY_TOLERANCE:
        return guard
    corrected = {duty: stretch[duty] + errors[duty] * cond.period for duty in DUTY_RANGE}
    guard = measure_guard(cond, corrected, "guard1")
    for duty in DUTY_RANGE:
        if abs(guard.pin_duty(duty) - duty) > DUTY_TOLERANCE:
            raise BenchError(f"ref pin duty {guard.pin_duty(duty):.4f} for {duty} after one correction")
    return guard


@dataclass
class Guard:
    by_duty: dict                  # duty -> {'guard_q', 'core', 'pd', 'low', 'high'}, a list each
    m2_rise: float                 # ref to m2 at the minimum code, each edge
    m2_fall: float
    period: float = 0.0            # between ref's rising edges
    master: float = 0.0            # ref to master at the minimum code, first rising edge

    def pin_duty(self, duty):
        """Duty at the ref pin of the cycles driven at one end of the range, the one furthest from it."""
        return max((high / self.period for high in self.by_duty[duty]["high"]), key=lambda pin: abs(pin - duty))

    def reads(self, name):
        return {duty: entry[name] for duty, entry in self.by_duty.items()}


def guard_run(wave, vdd, duties, edges=GUARD_EDGES):
    """guard_q, the guard's core and pd at each end of the duty range, with ref's low and high times, m2's
    delays and the master's. The decisions at ref edge n are made on the low time that ends there, that of
    cycle n - 1."""
    settled_start(wave, vdd, GUARD_VECTORS)
    reads = {"guard_q": held_decisions(wave, vdd, "v(ref)", "v(guard_q)", list(edges), *HELD),
             "core": [1 - level for level in held_decisions(wave, vdd, "v(ref)", GUARD_DECISION, list(edges), *SAMPLED)],
             "pd": held_decisions(wave, vdd, "v(ref)", "v(pd_q)", list(edges), *HELD)}
    lows = low_times(wave, vdd, "v(ref)")
    highs = high_times(wave, vdd, "v(ref)")
    by_duty = {}
    for index, edge in enumerate(edges):
        if edge not in lows or edge - 1 not in highs:
            raise WaveError(f"no ref low or high time before edge {edge}")
        entry = by_duty.setdefault(duties[edge - 1], {"guard_q": [], "core": [], "pd": [], "low": [], "high": []})
        for name, levels in reads.items():
            entry[name].append(levels[index])
        entry["low"].append(lows[edge])
        entry["high"].append(highs[edge - 1])
    delays = pin_delays(wave, vdd, "v(ref)", "v(m2)")
    rises = crossings(wave["time"], wave["v(ref)"], 0.5 * vdd, "rise")
    return Guard(by_duty, float(np.median(delays["rise"])), float(np.median(delays["fall"])),
                 float(np.median(np.diff(rises))), first_delay(wave, vdd, "v(ref)", "v(master)"))


def measure_detector(cond, name="detector"):
    """One walk for each sampler: pd's d rises, the guard's d falls, a step later every cycle."""
    vdd, period = cond.vdd, WALK_PERIOD
    start = 1e-9
    cycles = max(DETECTOR_WALK[2], GUARD_WALK[2])
    width = period / 2 - SOURCE_EDGE
    # a pulse's edge is centred half a ramp after the time the source starts it
    d_delay = start + DETECTOR_WALK[0]
    g_delay = start + GUARD_WALK[0] - SOURCE_EDGE - width
    stop = start + (cycles + HELD[0] + HELD[1] + 0.2) * period
    data = f"{name}.dat"
    runs = [spice.transient(period, stop), f"wrdata {data} v(ck) v(d) v(g) v(pd_q) v(guard_q)"]
    swaps = common_swaps(cond)
    swaps.update({
        "CK_DELAY": f"{start:.6g}", "CK_WIDTH": f"{width:.6g}", "CK_PERIOD": f"{period:.6g}",
        "D_DELAY": f"{d_delay:.6g}", "D_WIDTH": f"{width:.6g}", "D_PERIOD": f"{period + DETECTOR_WALK[1]:.6g}",
        "G_DELAY": f"{g_delay:.6g}", "G_WIDTH": f"{width:.6g}", "G_PERIOD": f"{period + GUARD_WALK[1]:.6g}",
        "RUNS": "\n".join(runs)})
    run_deck(cond, "ms_detector.cir", swaps, name)
    wave = read_wrdata(cond.folder / data)
    settled_start(wave, vdd, ["v(ck)", "v(d)", "v(g)"])
    return (walk(wave, vdd, "v(d)", "rise", "v(pd_q)", DETECTOR_WALK[2]),
            walk(wave, vdd, "v(g)", "fall", "v(guard_q)", GUARD_WALK[2]),
            driver_stretch(wave, vdd, "v(ck)", width + SOURCE_EDGE))


def walk(wave, vdd, data, edge, decision, cycles):
    """Threshold skew (data edge minus ck edge) of one walk, and the decisions either side of it."""
    time = wave["time"]
    clock = crossings(time, wave["v(ck)"], 0.5 * vdd, "rise")
    moves = crossings(time, wave[data], 0.5 * vdd, edge)
    if clock.size < cycles or moves.size < cycles:
        raise WaveError(f"walk on {data}: {clock.size} clock and {moves.size} data edges for {cycles} cycles")
    skews = [float(moves[index] - clock[index]) for index in range(cycles)]
    levels = held_decisions(wave, vdd, "v(ck)", decision, list(range(cycles)), *HELD)
    return walk_threshold(skews, levels)


# MAIN

def figure(name, value):
    print(f"{name} = {value:.6g}")


def stage_cpu(name, since):
    now = spice.child_cpu()
    figure(f"{name}_cpu_s", now - since)
    return now


STEPS = (BenchError, WaveError, spice.SimulationError)


def search_figures(delays):
    minimum = delays[MINIMUM]
    figure("segment_min_ps", minimum.share * 1e12)
    figure("segment_min_in_rise_ps", minimum.in_rise * 1e12)
    figure("segment_min_in_fall_ps", minimum.in_fall * 1e12)
    figure("segment_min_split_ps", minimum.split * 1e12)
    figure("segment_inverting", int(minimum.inverting))
    figure("coarse_step_ps", (delays[STEP_CODE].share - minimum.share) / STEP_CODE[0] * 1e12)


def lock_and_slave(cond, measure, delays, offset_guess):
    """The lock pair aimed at the master, confirmed by pd on it, and the slave at that pair. offset_guess is
    the first guess of the master's delay less four search segments. The slave's error is printed only at a
    confirmed pair; where there is no pair, the slave at the minimum code prints under names of its own."""
    period, quarter = cond.period, cond.period / 4
    minimum = delays[MINIMUM]
    step = (delays[STEP_CODE].share - minimum.share) / STEP_CODE[0]
    calls = iter(range(1000))

    def master(codes):
        return measure_master(cond, codes, f"master{next(calls)}")

    found = find_pair(master, measure, delays, period, offset_guess)
    runs, aimed, pair = found.runs, found.aimed, found.pair
    figure("master_offset_guess_ps", offset_guess * 1e12)
    figure("master_offset_ps", found.offset * 1e12)
    figure("search_codes", len(delays))
    figure("lock_pair_found", int(bool(aimed and aimed.pair)))
    figure("lock_pair_confirmed", int(pair is not None))
    figure("master_runs", len(runs))
    figure("master_groups", found.groups)
    if found.reason:
        print(f"ms.py: {found.reason}", file=sys.stderr)
    if aimed is None:
        return
    if aimed.pair:
        figure("spare_coarse", spare_coarse(aimed.coarse, minimum.share, quarter, step))
        shown = pair or aimed.pair
        figure("pair_coarse", shown[1][0])
        figure("pair_fine_low_delay", shown[1][1])
        figure("pair_fine_high_delay", shown[0][1])
        for name, code in (("low", shown[1]), ("high", shown[0])):
            if code in runs:
                figure(f"master_{name}_ps", runs[code].master * 1e12)
                figure(f"pd_{name}", runs[code].decision)
        if pair is None:
            return
        # where pd on the master divides the pair, against a period: its offset with the IP's own edges
        figure("master_lock_error_ps", (0.5 * (runs[pair[0]].master + runs[pair[1]].master) - period) * 1e12)
        codes, prefix = list(pair), "slave"
    else:
        # counted on the master's own minimum delay, a quarter of it against a quarter period
        shortest = runs[MINIMUM] if MINIMUM in runs else master([MINIMUM])[MINIMUM]
        figure("spare_coarse", spare_coarse(None, shortest.master / 4, quarter, step))
        figure("quarter_shortfall_ps", (minimum.share - quarter) * 1e12)
        figure("master_min_ps", shortest.master * 1e12)
        figure("pd_min", shortest.decision)
        codes, prefix = [MINIMUM], "slave_min"

    # slave at the pair, or at the minimum where there is none; the master's session, about 3 GB, ends first
    close_sessions()
    errors = slave_errors(measure_slave(cond, codes), quarter)
    figure(f"{prefix}_rise_error_ps", errors["rise"] * 1e12)
    figure(f"{prefix}_fall_error_ps", errors["fall"] * 1e12)
    if prefix == "slave":
        figure("slave_error_ps", max(abs(errors["rise"]), abs(errors["fall"])) * 1e12)
    else:
        figure("slave_min_error_ps", max(abs(errors["rise"]), abs(errors["fall"])) * 1e12)


def guard_figures(cond, guard, walks):
    (offset, _), (threshold, _), _ = walks
    figure("pd_offset_ps", offset * 1e12)
    figure("guard_threshold_ps", threshold * 1e12)
    figure("m2_min_rise_ps", guard.m2_rise * 1e12)
    figure("m2_min_fall_ps", guard.m2_fall * 1e12)
    figure("guard_master_ps", guard.master * 1e12)
    for duty in DUTY_RANGE:
        percent = round(duty * 100)
        figure(f"ref_pin_duty{percent}_pct", guard.pin_duty(duty) * 100)
        for name, prefix in (("guard_q", "guard_q"), ("core", "guard_core"), ("pd", "guard_pd")):
            figure(f"{prefix}_duty{percent}", one_decision(guard.by_duty[duty][name]))
    expected = guard.master > cond.period
    figure("guard_expected", int(expected))
    figure("guard_wrong_reads", wrong_reads(guard.reads("guard_q"), expected))
    lows = [low for duty in DUTY_RANGE for low in guard.by_duty[duty]["low"]]
    margin = guard_margin(core_margins(guard.m2_fall, lows, threshold), guard.master, cond.period, offset, expected)
    figure("guard_margin_ps", margin * 1e12)


def main():
    try:
        cond, sample = conditions()
    except BenchError as problem:
        print(f"ms.py: {problem}", file=sys.stderr)
        return 2
    figure("quarter_ps", cond.period / 4 * 1e12)
    failed = []
    spent = spice.child_cpu()
    delays, guard = {}, None
    sessions = iter(range(1000))

    def measure(codes):
        return measure_segments(cond, codes, f"segment{next(sessions)}")

    # ONE SEGMENT AT THE MINIMUM, DETECTOR WALKS, GUARD ON THE FIRST TWO
    # The walks and the guard hold no row under mismatch, so sample runs leave them out. The walk's clock
    # carries ref's loads, so its pin gives the driver's stretch for the guard's source. Where the guard
    # runs, its m2 gives the first guess of the master's offset.
    offset_guess = CORNER_SCALE.get(cond.corner, 1.5) * GUESS["offset"]
    try:
        delays.update(measure([MINIMUM, STEP_CODE, (0, 0)]))
        search_figures(delays)
        if not sample:
            walks = measure_detector(cond)
            figure("driver_stretch_ps", walks[2] * 1e12)
            guard = pin_guard(cond, {duty: walks[2] for duty in DUTY_RANGE})
            offset_guess = 2 * (guard.m2_rise - 2 * delays[MINIMUM].share)
    except STEPS as problem:
        failed.append("search")
        print(f"ms.py: search and guard: {problem}", file=sys.stderr)
    spent = stage_cpu("guard", spent)

    # LOCK PAIR AND SLAVE
    if not failed:
        try:
            lock_and_slave(cond, measure, delays, offset_guess)
        except STEPS as problem:
            failed.append("lock")
            print(f"ms.py: lock pair and slave: {problem}", file=sys.stderr)
        close_sessions()
        spent = stage_cpu("lock", spent)

    # DETECTOR AND GUARD FIGURES
    if guard:
        try:
            guard_figures(cond, guard, walks)
        except STEPS as problem:
            failed.append("guard")
            print(f"ms.py: detector and guard: {problem}", file=sys.stderr)
    close_sessions()
    figure("operating_point_retries", len(spice.retries))
    figure("cpu_s", spice.child_cpu() + spice.own_cpu())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
