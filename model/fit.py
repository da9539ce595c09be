from dataclasses import dataclass

import numpy as np

from benches.waves import WaveError, crossings, read_wrdata
from model import spice
from model.segment import FINE_CODES, Replay, code_word, fine_shape, fit_line

# Guesses that only size the sweep's time slots. The sweep checks that every edge fell inside its slot.
GUESS_FIXED, GUESS_STEP, GUESS_RANGE = 400e-12, 70e-12, 160e-12
CORNER_SCALE = {"tt": 1.0, "slow": 1.5, "fast": 0.8}
SETTLE = 500e-12              # DAC bias after a one-code step, with margin
SETTLE_LONG = 3e-9            # after a fine step of more than one code, which settles slower, or a coarse step,
                              # whose group enables follow the hold latches about 1.6 ns after ld rises at slow
# A retried sweep waits this long before its first pulse. At fast the operating point can leave bias_ref in
# its zero-current state, and the segment then makes no edge for about 20 ns.
START_WAIT = 60e-9
SOURCE_EDGE = 100e-12
SOURCE_RESISTANCE = 50
# ld is high only from each code change to just before the next pulse, because with ld held high the latch's
# clocks stand still and the segment's falling output edge read 0.6 to 0.9 ps longer than in a master line (tt).
# A window of 250 ps closed the feed's hold latches before the decode had settled, so the feed ran one code
# behind and the measured rising edge read 4 ps long after a large fine step.
LOAD_LEAD = 50e-12
# The replay's deck is quiet, so ngspice's step grows across the starved stage's slow edge, and at 533 MHz each
# edge read up to 0.6 ps long with steps of 7.5 ps or more. The whole IP's many edges keep its own steps short.
# The fit keeps steps of a fiftieth of a period, because its long waits after large code steps would cost
# half as much again.
REPLAY_STEP = 5e-12

# Codes of the small fit: three fine codes at k = 0 give R and the bow (f = 10 is mid-range, s = 0.51), the
# coarse codes at f = 31 give tc.
FIT_CODES = [(0, 0), (0, 10), (0, FINE_CODES - 1), (8, FINE_CODES - 1), (15, FINE_CODES - 1)]


@dataclass
class DividerFit:
    """div8's delays from the rising ck edge that causes each event."""

    vdd: float
    clock_rise: float
    clock_fall: float
    hold_rise: float
    hold_fall: float
    hold_edge: float
    hold_lead: int                # ck edges from hold rising to clk_ctl rising


@dataclass
class BlockFit:
    """What the model takes from pd, pd_guard, div8 and the edge of ref."""

    divider: DividerFit
    detector_skew: float          # d rising edge against ck at which pd turns from 1 to 0, walking later
    detector_return: float        # the same walking earlier, where pd turns from 0 back to 1
    guard_skew: float             # d falling edge against ck at which the guard's core decides 50/50
    reference_rise: float         # extra input-stage delay on ref's rising edge over a segment's edge
    reference_fall: float


def bench_driver():
    """Source to node: a kit inverter and a copy of the segment's restoring inverter, so the node gets the
    interface edge."""
    return """
.subckt bench_driver in out vdd vss
xmdp middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore middle out vdd vss restore_inv
.ends bench_driver
"""


def divider_input():
    """A copy of div8's clock inverter, taken from its cell so that it can't drift from it."""
    devices = []
    for line in (spice.PARENTS / "div8.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[2] == "ck" and words[1] == "ckn":
            devices.append(" ".join([words[0], "out", "in", *words[3:]]).split(";")[0])
    if len(devices) != 2:
        raise WaveError(f"div8: found {len(devices)} devices on ck, expected its clock inverter's two")
    return "\n.subckt divider_input in out vdd vss\n" + "\n".join(devices) + "\n.ends divider_input\n"


def reference_diode(node):
    """A copy of the fine line's reference diode on iref, taken from its cell, to load a bias_ref output that
    feeds no segment in a bench, as the other four segments load it in the IP."""
    text = (spice.PARENTS / "fine_line.spice").read_text()
    body = text[text.index(".subckt fine_line "):]
    devices = [line.split(";")[0].split() for line in body.splitlines()[1:]
               if line.startswith(("X", "x")) and line.split()[1:3] == ["iref", "iref"]]
    if not devices:
        raise WaveError("fine_line: no reference diode on iref to copy")
    return "\n".join(" ".join([f"{words[0]}_{node}", node, node, *words[3:]]) for words in devices)


def source(name, node, vdd, delay, period, width=None):
    """A clock from a 50 ohm source with real edges, through the bench driver."""
    width = period / 2 - SOURCE_EDGE if width is None else width
    return (f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:.6g} {period:.6g})\n"
            f"r{name} {name}_source {name}_drive {SOURCE_RESISTANCE}\n"
            f"x{name}driver {name}_drive {node} vdd vss bench_driver")


def reference_loads(node, prefix):
    """What ref drives in the IP besides seg0: the clock inputs of pd, pd_guard and div8. The held decisions
    and the divider's outputs are left open, and the guard's pd_q input is tied low."""
    return (f"x{prefix}pd {prefix}_d_pd {node} vdd {prefix}_pd_q vdd vss pd\n"
            f"x{prefix}guard {prefix}_d_guard {node} vdd vss {prefix}_guard_q vdd vss pd_guard\n"
            f"x{prefix}div {node} vss {prefix}_clk_ctl {prefix}_hold vdd vss div8\n"
            f"v{prefix}dpd {prefix}_d_pd 0 0\nv{prefix}dguard {prefix}_d_guard 0 0")


def guess_delay(corner, coarse, fine):
    scale = CORNER_SCALE.get(corner, 1.5)
    return scale * (GUESS_FIXED + coarse * GUESS_STEP + GUESS_RANGE * fine_shape(fine))


def pwl_levels(times_levels, vdd, edge=30e-12, level=0):
    points = [f"0 {level * vdd}"]
    for time, value in times_levels:
        if value != level:
            points.append(f"{time:.6g} {level * vdd}")
            points.append(f"{time + edge:.6g} {value * vdd}")
            level = value
    return " ".join(points)


def load_pulses(code_changes, slots, vdd):
    """ld through the operating point, which loads the first code, and from every later change of code until just
    before its slot's pulse, so the latches take each code at once and otherwise clock it on every output edge,
    as the IP's do."""
    levels = [(slots[0][0] - 4 * LOAD_LEAD, 0)]
    last = code_changes[0][1]
    for (when, word), (start, _) in zip(code_changes[1:], slots[1:]):
        if word != last:
            levels += [(when - LOAD_LEAD, 1), (start - LOAD_LEAD, 0)]
        last = word
    return pwl_levels(levels, vdd, level=1)


# SEGMENT SWEEP

class SlotTooShort(WaveError):
    """A code's delay did not fit the time slot the sweep gave it."""


def schedule(conditions, codes, margin, guess=None, start=0.5e-9):
    """Each code's pulse start and the time its output edges are allowed, the code changes, and the end. The
    first code is set from the start, so the operating point settles the DAC to it."""
    time = start
    slots, code_changes = [], []
    last = codes[0]
    width = conditions.period / 2
    for coarse, fine in codes:
        code_changes.append((time, code_word(coarse, fine)))
        if (coarse, fine) != last:
            time += SETTLE_LONG if abs(fine - last[1]) > 1 or coarse != last[0] else SETTLE
        last = (coarse, fine)
        expected = guess(coarse, fine) if guess else guess_delay(conditions.corner, coarse, fine)
        allowance = margin * expected + 200e-12
        slots.append((time, allowance))
        time += width + allowance + 100e-12
    return slots, code_changes, time


def segment_sweep(conditions, codes, name, margin=1.3, guess=None, step=None):
    """Rising and falling output delay of one segment at each code, and its output's 10-90% time. guess gives
    the delay expected at a code, which sizes its time slot, and step is the longest time step."""
    try:
        return segment_sweep_once(conditions, codes, name, margin, guess, step=step)
    except SlotTooShort:
        return segment_sweep_once(conditions, codes, name, 2.0 * margin, start=START_WAIT, step=step)


def segment_sweep_once(conditions, codes, name, margin, guess=None, start=0.5e-9, step=None):
    vdd = conditions.vdd
    # The first pulse after the operating point reads up to a coarse step off, so it is sent twice and its
    # first reading dropped.
    codes = [codes[0], *codes]
    # each slot holds the feeding segment's delay as well as the measured one's
    single = guess or (lambda coarse, fine: guess_delay(conditions.corner, coarse, fine))
    slots, code_changes, stop = schedule(conditions, codes, margin, lambda k, f: 2 * single(k, f), start)
    width = conditions.period / 2
    pulses = " ".join(f"{start - SOURCE_EDGE / 2:.6g} 0 {start + SOURCE_EDGE / 2:.6g} {vdd} "
                      f"{start + width - SOURCE_EDGE / 2:.6g} {vdd} {start + width + SOURCE_EDGE / 2:.6g} 0"
                      for start, _ in slots)
    lines = [f"* segment sweep {name}", spice.includes(conditions, ["segment"]), spice.OPTIONS, bench_driver(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
             f"vld ld 0 pwl({load_pulses(code_changes, slots, vdd)})",
             f"vin in_source 0 pwl(0 0 {pulses})", f"rin in_source in_drive {SOURCE_RESISTANCE}",
             "xdriver in_drive feed vdd vss bench_driver", "xfeeddummy feed feed_dummy vdd vss input_stage"]
    for bit in range(9):
        levels = [(when, (word >> bit) & 1) for when, word in code_changes]
        lines.append(f"vc{bit} c{bit} 0 pwl({pwl_levels(levels, vdd, level=levels[0][1])})")
    codes_text = " ".join(f"c{bit}" for bit in range(8, -1, -1))
    feed_fine = " ".join(f"c{bit}" for bit in range(4, -1, -1))
    lines += ["xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref",
              *(reference_diode(f"iref{index}") for index in range(2, 5)),
              "* The measured segment is fed by a segment at the same fine code, as segments 2 to 4 of the master are:",
              "* a segment's output edge is slower than the bench driver's, and the next segment's delay follows it.",
              "* The feed's coarse code stays 0, which leaves its edge as it is: its taps idle high here, so a load",
              "* that enabled a held group of its chain would put a runt into the measured segment.",
              f"xfeed feed in lck_feed iref1 vss vss vss vss {feed_fine} en ld vdd vss segment",
              "xindummy in in_dummy vdd vss input_stage",
              f"xsegment in out lck iref0 {codes_text} en ld vdd vss segment",
              "* next input stage and the sampler or dummy on every segment output",
              "xnext out next vdd vss input_stage",
              "xdummy out dummy vdd vss input_stage",
              ".control",
              spice.transient(conditions.period, stop, step),
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat v(in) v(out)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", conditions.folder, name)
    return measure_sweep(read_wrdata(conditions.folder / f"{name}.dat"), slots, codes, vdd, skip=1)


def measure_sweep(wave, slots, codes, vdd, skip=0):
    """Delays of each slot's pulse by output edge, whether the segment inverts, and its output's 10-90% time.
    The output edge that follows the input's rising edge tells the polarity. The first skip slots are left
    out."""
    time = wave["time"]
    if "v(in)" not in wave or "v(out)" not in wave:
        raise WaveError("sweep: v(in) or v(out) missing")
    in_rise = crossings(time, wave["v(in)"], 0.5 * vdd, "rise")
    in_fall = crossings(time, wave["v(in)"], 0.5 * vdd, "fall")
    out_rise = crossings(time, wave["v(out)"], 0.5 * vdd, "rise")
    out_fall = crossings(time, wave["v(out)"], 0.5 * vdd, "fall")
    if not (len(in_rise) == len(in_fall) == len(slots)):
        raise WaveError(f"sweep: {len(slots)} pulses planned, {len(in_rise)} went in")
    if not (len(out_rise) == len(out_fall) == len(slots)):
        raise SlotTooShort(f"sweep: {len(slots)} pulses sent, {len(out_rise)} rising and {len(out_fall)} "
                           "falling edges came out")
    # the first input edge may fall (a pulse through an inverting feed), so polarity compares first edges
    inverting = bool((in_fall[0] < in_rise[0]) != (out_fall[0] < out_rise[0]))
    after_rise, after_fall = (out_fall, out_rise) if inverting else (out_rise, out_fall)
    rise, fall = {}, {}
    for index, ((start, allowance), code) in enumerate(zip(slots, codes)):
        from_rise = after_rise[index] - in_rise[index]
        from_fall = after_fall[index] - in_fall[index]
        if not (0 < from_rise < allowance and 0 < from_fall < allowance):
            raise SlotTooShort(f"sweep: code {code} took {max(from_rise, from_fall) * 1e12:.0f} ps, more than "
                               "its slot, or the output changed polarity")
        out_rising, out_falling = (from_fall, from_rise) if inverting else (from_rise, from_fall)
        if index < skip:
            continue
        rise.setdefault(code, []).append(out_rising)
        fall.setdefault(code, []).append(out_falling)
    edges = []
    for level_low, level_high, edge in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        first = crossings(time, wave["v(out)"], level_low * vdd, edge)
        second = crossings(time, wave["v(out)"], level_high * vdd, edge)
        count = min(len(first), len(second))
        edges.extend(second[:count] - first[:count])
    if not edges:
        raise WaveError("sweep: no output edge to time")
    return ({code: float(np.mean(values)) for code, values in rise.items()},
            {code: float(np.mean(values)) for code, values in fall.items()}, inverting, float(np.median(edges)))


def fit_segment_at(conditions):
    """The model's line from the small fit."""
    rise, fall, inverting, edge = segment_sweep(conditions, FIT_CODES, "fit_segment")
    return fit_line(rise, fall, edge, inverting), rise, fall


def replay_at(conditions, line, codes):
    """Transistor delays at the codes a replayed run visits, swept in fine order so each change is one code."""
    ordered = sorted(codes, key=lambda code: (code[0], code[1]))
    rise, fall, inverting, _ = segment_sweep(conditions, ordered, "replay", margin=1.1,
                                             guess=lambda k, f: max(line.delay(k, f, "rise"), line.delay(k, f, "fall")),
                                             step=REPLAY_STEP)
    if inverting != line.inverting:
        raise WaveError("replay sweep: the segment's polarity differs from the fit's")
    return Replay(line, {code: (rise[code], fall[code]) for code in ordered})


# DETECTOR, GUARD, DIVIDER AND REF EDGE

SKEW_STEP = 1.5e-12
GUARD_STEP = 2e-12
DETECTOR_WALK = (-24e-12, 24e-12)
GUARD_WALK = (-48e-12, 24e-12)
DIVIDER_RESET = 1.5e-9
HELD_LATENCY = 2.25           # cycles from a ck edge to the middle of its decision's slot on pd_q (hold high)


def walk_cycles(walk, step_size=SKEW_STEP):
    return int(round((walk[1] - walk[0]) / step_size)) + 1


def blocks_deck(conditions):
    """pd, pd_guard and div8 on one ref node loaded as in the IP, and an input stage on that node against one on
    a segment-like node."""
    vdd, period = conditions.vdd, conditions.period
    start = 2e-9
    cycles = max(walk_cycles(DETECTOR_WALK), walk_cycles(GUARD_WALK, GUARD_STEP), 24) + 3
    guard_start = start - period / 2 + GUARD_WALK[0]
    lines = ["* pd, pd_guard, div8 and the ref edge", spice.includes(conditions), spice.OPTIONS, bench_driver(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vhold hold 0 {vdd}",
             source("ck", "ref", vdd, start, period),
             "xrefstage ref ref_tap vdd vss input_stage",
             f"xdetector dpd ref hold detector_q vdd vss pd",
             "* The guard's pd_q input is tied low, so guard_q is its core's decision and the walk gives the",
             "* core's own skew.",
             "xguard dguard ref hold vss guard_q vdd vss pd_guard",
             f"xdivider ref rst clk_ctl div_hold vdd vss div8",
             "cclock clk_ctl 0 20f",
             f"vrst rst 0 pwl(0 {vdd} {DIVIDER_RESET:.6g} {vdd} {DIVIDER_RESET + 50e-12:.6g} 0)",
             "* d of pd: rising edges walk from early to late across ref's",
             source("dpd", "dpd", vdd, start + DETECTOR_WALK[0], period + SKEW_STEP),
             "xdpddummy dpd dpd_dummy vdd vss input_stage",
             "* a second pd whose d walks from late to early, for the return threshold",
             f"xreturn dback ref hold return_q vdd vss pd",
             source("dback", "dback", vdd, start + DETECTOR_WALK[1], period - SKEW_STEP),
             "xdbackdummy dback dback_dummy vdd vss input_stage",
             "* d of the guard: falling edges walk across ref's rising edges",
             source("dguard", "dguard", vdd, guard_start, period + GUARD_STEP),
             "xdguarddummy dguard dguard_dummy vdd vss input_stage",
             "* a segment-like node: the next input stage and one dummy",
             source("segment", "segment", vdd, start, period),
             "xsegmentstage segment segment_tap vdd vss input_stage",
             "xsegmentdummy segment segment_dummy vdd vss input_stage",
             ".control", spice.transient(period, start + cycles * period),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata blocks.dat v(ref) v(ref_tap) v(segment) v(segment_tap) v(dpd) v(dguard) v(detector_q) "
             "v(guard_q) v(clk_ctl) v(div_hold) v(dback) v(return_q)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def blocks_at(conditions):
    spice.run(blocks_deck(conditions), conditions.folder, "blocks")
    return measure_blocks(read_wrdata(conditions.folder / "blocks.dat"), conditions.vdd)


def measure_blocks(wave, vdd):
    rising_ref, falling_ref = stage_delays(wave, "v(ref)", "v(ref_tap)", vdd)
    rising_segment, falling_segment = stage_delays(wave, "v(segment)", "v(segment_tap)", vdd)
    divider = measure_divider(wave, "v(ref)", "v(clk_ctl)", "v(div_hold)", vdd)
    detector = measure_skew(wave, "v(ref)", "v(dpd)", "v(detector_q)", vdd, "rise")
    back = measure_skew(wave, "v(ref)", "v(dback)", "v(return_q)", vdd, "rise", later=False)
    guard = measure_skew(wave, "v(ref)", "v(dguard)", "v(guard_q)", vdd, "fall")
    return BlockFit(divider, detector, back, guard, rising_ref - rising_segment, falling_ref - falling_segment)


def stage_delays(wave, source_name, stage_name, vdd):
    """Median delay of an input stage on each edge of its input, the first edge left out. The stage is one
    inverter, so a rising input is timed to the falling output. Timing it to the next rising output would add the
    difference in high time between the two nodes, which a segment's own edge puts at 20 ps (slow)."""
    time = wave["time"]
    found = []
    for edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        starts = crossings(time, wave[source_name], 0.5 * vdd, edge)[1:]
        ends = crossings(time, wave[stage_name], 0.5 * vdd, output_edge)
        values = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if len(values) < 2:
            raise WaveError(f"{stage_name}: fewer than two {edge} edges to time")
        found.append(float(np.median(values)))
    return tuple(found)


def held_decisions(wave, clock, held, vdd, latency=HELD_LATENCY):
    """With hold high the detector passes every decision: the decision of clock edge n sits on its output
    from the falling edge after edge n+1 to the one after edge n+2. Returns (edge time, level) for each edge."""
    for name in (clock, held):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    time = wave["time"]
    edges = crossings(time, wave[clock], 0.5 * vdd, "rise")
    if edges.size < 3:
        raise WaveError(f"fewer than three rising edges on {clock}")
    period = float(np.median(np.diff(edges)))
    found = []
    for edge in edges:
        probe = edge + latency * period
        if probe > time[-1]:
            break
        level = float(np.interp(probe, time, wave[held]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveError(f"{held} is at {level:.2f} V, {probe * 1e9:.3f} ns: no decision")
        found.append((float(edge), int(level > 0.5 * vdd)))
    return found


def measure_skew(wave, clock, data, held, vdd, edge, later=True):
    """The skew of data's edge against the clock's rising edge at which the decision changes, midway between
    the last skew of one decision and the first of the other, for a walk from early to late (later) or back.
    A rising d decides 1 while early, a falling d decides 1 while late."""
    decisions = held_decisions(wave, clock, held, vdd)
    time = wave["time"]
    data_edges = crossings(time, wave[data], 0.5 * vdd, edge)
    if data_edges.size < 3:
        raise WaveError(f"fewer than three {edge} edges on {data}")
    spacing = float(np.median(np.diff(data_edges)))
    skews, levels = [], []
    for clock_edge, level in decisions:
        nearest = data_edges[np.argmin(abs(data_edges - clock_edge))]
        if abs(nearest - clock_edge) > 0.25 * spacing:
            continue
        skews.append(nearest - clock_edge)
        levels.append(level)
    if len(levels) < 3 or np.any(np.diff(skews) <= 0 if later else np.diff(skews) >= 0):
        raise WaveError(f"{held}: the {data} edges do not walk across the clock edges")
    first = int((edge == "rise") == later)
    changes = np.nonzero(np.diff(levels))[0]
    if len(changes) != 1 or levels[0] != first:
        raise WaveError(f"{held}: decisions {levels} do not change once from {first} to {1 - first}")
    index = changes[0]
    return 0.5 * (skews[index] + skews[index + 1])


def measure_divider(wave, clock, divided, hold, vdd):
    time = wave["time"]
    for name in (clock, divided, hold):
        if name not in wave:
            raise WaveError(f"no signal {name} in the waveform")
    ck = crossings(time, wave[clock], 0.5 * vdd, "rise")

    def after_edge(events):
        found = []
        for event in events:
            earlier = np.nonzero(ck < event)[0]
            if earlier.size:
                found.append((int(earlier[-1]), event - ck[earlier[-1]]))
        if len(found) < 2:
            raise WaveError("divider: fewer than two edges to time")
        return found

    clock_rise = after_edge(crossings(time, wave[divided], 0.5 * vdd, "rise"))
    clock_fall = after_edge(crossings(time, wave[divided], 0.5 * vdd, "fall"))
    hold_rise = after_edge(crossings(time, wave[hold], 0.5 * vdd, "rise"))
    hold_fall = after_edge(crossings(time, wave[hold], 0.5 * vdd, "fall"))
    spacing = np.diff([index for index, _ in clock_rise])
    if np.any(spacing != 8):
        raise WaveError(f"divider: clk_ctl rises {list(spacing)} ck edges apart, not 8")
    leads = [rise_index - next(index for index, _ in reversed(hold_rise) if index <= rise_index)
             for rise_index, _ in clock_rise[1:]]
    if len(set(leads)) != 1:
        raise WaveError(f"divider: hold leads clk_ctl by {leads} ck edges")
    first = crossings(time, wave[hold], 0.1 * vdd, "rise")
    second = crossings(time, wave[hold], 0.9 * vdd, "rise")
    count = min(len(first), len(second))

    def typical(events):
        return float(np.median([delay for _, delay in events[1:]]))
    return DividerFit(vdd, typical(clock_rise), typical(clock_fall), typical(hold_rise), typical(hold_fall),
                      float(np.median(second[:count] - first[:count])), leads[0])
