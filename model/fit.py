from dataclasses import dataclass

import numpy as np

from benches.waves import WaveError, crossings, edge_delay, read_wrdata
from model import spice
from model.measure import cycle_decisions
from model.segment import COARSE_CODES, FINE_CODES, acquisition_coarse, code_word, fine_shape, fit_segment

# delay guesses that only size the sweep's time slots; the sweep checks that every edge fitted its slot,
# and an idle slot costs little beside an edge, so they are generous
GUESS_FIXED, GUESS_STEP, GUESS_RANGE = 400e-12, 55e-12, 160e-12
CORNER_SCALE = {"tt": 1.0, "slow": 1.7, "fast": 0.8}
PULSE_WIDTH = 500e-12
SETTLE = 500e-12              # DAC bias settling after a code change, with margin
SETTLE_LONG = 3e-9            # after a fine step of more than one code, which settles slower
SOURCE_EDGE = 100e-12
SOURCE_RESISTANCE = 50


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


def out_buffer_copy():
    """The driver of every bench input: an input stage and a copy of the fine line's out buffer, so each
    block sees the edge that a segment's out buffer gives."""
    return """
.subckt bench_driver in out vdd vss
xstage in middle vdd vss input_stage
xmo1p buffer middle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n buffer middle vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2p out buffer vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmo2n out buffer vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bench_driver
"""


def divider_input_copy():
    """div8's first clock inverter, the third load on ref beside seg0's and pd's input stages."""
    return """
.subckt divider_input in out vdd vss
xmpi1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends divider_input
"""


def reference_loads(node):
    """What ref drives in the IP besides seg0: pd's clock input stage and div8's clock inverter."""
    return (f"x{node}_detector {node} {node}_detector vdd vss input_stage\n"
            f"x{node}_divider {node} {node}_divider vdd vss divider_input")


def source(name, node, conditions, delay, period, width=None):
    """A clock from a 50 ohm source with real edges, through a copy of the out buffer."""
    vdd = conditions.vdd
    width = period / 2 - SOURCE_EDGE if width is None else width
    return (f"v{name} {name}_source 0 pulse(0 {vdd} {delay:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:.6g} {period:.6g})\n"
            f"r{name} {name}_source {name}_drive {SOURCE_RESISTANCE}\n"
            f"x{name}driver {name}_drive {node} vdd vss bench_driver")


def guess_delay(conditions, coarse, fine):
    scale = CORNER_SCALE.get(conditions.corner, 1.7)
    return scale * (GUESS_FIXED + coarse * GUESS_STEP + GUESS_RANGE * fine_shape(fine))


def pwl_levels(times_levels, vdd, edge=30e-12):
    points = ["0 0"]
    level = 0
    for time, value in times_levels:
        if value != level:
            points.append(f"{time:.6g} {level * vdd}")
            points.append(f"{time + edge:.6g} {value * vdd}")
            level = value
    return " ".join(points)


# SEGMENT SWEEP

class SlotTooShort(WaveError):
    """A code's delay did not fit the time slot the sweep gave it."""


def segment_sweep(conditions, codes, name, margin=1.3):
    """Rising and falling delay of one segment at each code, and the out buffer's 10-90% time."""
    try:
        return segment_sweep_once(conditions, codes, name, margin)
    except SlotTooShort:
        return segment_sweep_once(conditions, codes, name, 2.5 * margin)


def schedule(conditions, codes, margin):
    """Each code's pulse start and the time its output edges are allowed, the code changes, the end."""
    time = 1e-9
    slots, code_changes = [], []
    last_fine = 0
    for coarse, fine in codes:
        code_changes.append((time, code_word(coarse, fine)))
        time += SETTLE_LONG if abs(fine - last_fine) > 1 else SETTLE
        last_fine = fine
        allowance = margin * guess_delay(conditions, coarse, fine) + 200e-12
        slots.append((time, allowance))
        time += PULSE_WIDTH + allowance + 200e-12
    return slots, code_changes, time


def segment_sweep_once(conditions, codes, name, margin):
    vdd = conditions.vdd
    slots, code_changes, stop = schedule(conditions, codes, margin)

    lines = [f"* sweep {name}", spice.includes(conditions, ["segment"]), spice.OPTIONS, out_buffer_copy(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}", f"vld ld 0 {vdd}"]
    pulses = " ".join(f"{start - SOURCE_EDGE / 2:.6g} 0 {start + SOURCE_EDGE / 2:.6g} {vdd} "
                      f"{start + PULSE_WIDTH - SOURCE_EDGE / 2:.6g} {vdd} {start + PULSE_WIDTH + SOURCE_EDGE / 2:.6g} 0"
                      for start, _ in slots)
    lines += [f"vin in_source 0 pwl(0 0 {pulses})", f"rin in_source in_drive {SOURCE_RESISTANCE}",
              "xdriver in_drive in vdd vss bench_driver"]
    for bit in range(9):
        levels = [(when, (word >> bit) & 1) for when, word in code_changes]
        lines.append(f"vc{bit} c{bit} 0 pwl({pwl_levels(levels, vdd)})")
    codes_text = " ".join(f"c{bit}" for bit in range(8, -1, -1))
    lines += ["xbias en iref0 iref1 iref2 iref3 iref4 vdd vss bias_ref",
              f"xsegment in out lck iref0 {codes_text} en ld vdd vss segment",
              "xload out load_out vdd vss input_stage",
              "xload2 load_out load_out2 vdd vss input_stage",
              ".control",
              spice.transient(conditions.period, stop),
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat v(in) v(out)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", conditions.folder, name)
    wave = read_wrdata(conditions.folder / f"{name}.dat")
    return measure_sweep(wave, slots, codes, vdd)


def measure_sweep(wave, slots, codes, vdd):
    """Delays of each slot's pulse: the output edge must fall inside the slot's allowance."""
    time = wave["time"]
    in_rise = crossings(time, wave["v(in)"], 0.5 * vdd, "rise")
    in_fall = crossings(time, wave["v(in)"], 0.5 * vdd, "fall")
    out_rise = crossings(time, wave["v(out)"], 0.5 * vdd, "rise")
    out_fall = crossings(time, wave["v(out)"], 0.5 * vdd, "fall")
    if not (len(in_rise) == len(in_fall) == len(out_rise) == len(out_fall) == len(slots)):
        raise SlotTooShort(f"sweep: {len(slots)} pulses sent, {len(out_rise)} rising and {len(out_fall)} "
                        "falling edges came out")
    rise, fall = {}, {}
    for index, ((start, allowance), code) in enumerate(zip(slots, codes)):
        rising = out_rise[index] - in_rise[index]
        falling = out_fall[index] - in_fall[index]
        if not (0 < rising < allowance and 0 < falling < allowance):
            raise SlotTooShort(f"sweep: code {code} took {rising * 1e12:.0f} ps, more than its slot")
        rise.setdefault(code, []).append(rising)
        fall.setdefault(code, []).append(falling)
    edges = []
    for level_low, level_high, edge in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        first = crossings(time, wave["v(out)"], level_low * vdd, edge)
        second = crossings(time, wave["v(out)"], level_high * vdd, edge)
        count = min(len(first), len(second))
        edges.extend(second[:count] - first[:count])
    return rise, fall, float(np.median(edges))


def fit_segment_at(conditions):
    """Coarse sweep at f = 31 and f = 0, then the fine curve at the coarse code acquisition stops at."""
    coarse_codes = [(k, FINE_CODES - 1) for k in range(COARSE_CODES)] + [(k, 0) for k in range(COARSE_CODES)]
    rise, fall, edge = segment_sweep(conditions, coarse_codes, "fit_coarse")
    quarter = conditions.period / 4
    lock_coarse = acquisition_coarse([np.mean(rise[(k, FINE_CODES - 1)]) for k in range(COARSE_CODES)], quarter)
    fine_codes = [(lock_coarse, f) for f in range(FINE_CODES)]
    fine_rise, fine_fall, fine_edge = segment_sweep(conditions, fine_codes, "fit_fine")
    repeat = [abs(np.mean(rise[code]) - np.mean(fine_rise[code])) for code in fine_rise if code in rise]
    for code in fine_rise:
        rise.setdefault(code, []).extend(fine_rise[code])
        fall.setdefault(code, []).extend(fine_fall[code])
    fit = fit_segment({code: float(np.mean(value)) for code, value in rise.items()},
                      {code: float(np.mean(value)) for code, value in fall.items()},
                      0.5 * (edge + fine_edge), lock_coarse)
    return fit, max(repeat)


# DIVIDER

def divider_delays(conditions, cycles=24):
    """div8 from a reset, clocked through the bench driver at fclk."""
    vdd, period = conditions.vdd, conditions.period
    start = 2e-9
    lines = [f"* divider", spice.includes(conditions), spice.OPTIONS, out_buffer_copy(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             source("ck", "ck", conditions, start, period),
             f"vrst rst 0 pwl(0 {vdd} {start - 0.5e-9:.6g} {vdd} {start - 0.45e-9:.6g} 0)",
             "xdiv ck rst clk_ctl hold vdd vss div8",
             "cclk clk_ctl 0 20f",
             ".control", spice.transient(period, start + cycles * period),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata divider.dat v(ck) v(clk_ctl) v(hold)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", conditions.folder, "divider")
    return measure_divider(read_wrdata(conditions.folder / "divider.dat"), vdd)


def measure_divider(wave, vdd):
    time = wave["time"]
    ck = crossings(time, wave["v(ck)"], 0.5 * vdd, "rise")

    def after_edge(events):
        found = []
        for event in events:
            earlier = np.nonzero(ck < event)[0]
            if earlier.size:
                found.append((int(earlier[-1]), event - ck[earlier[-1]]))
        if len(found) < 2:
            raise WaveError("divider: fewer than two edges to time")
        return found

    clock_rise = after_edge(crossings(time, wave["v(clk_ctl)"], 0.5 * vdd, "rise"))
    clock_fall = after_edge(crossings(time, wave["v(clk_ctl)"], 0.5 * vdd, "fall"))
    hold_rise = after_edge(crossings(time, wave["v(hold)"], 0.5 * vdd, "rise"))
    hold_fall = after_edge(crossings(time, wave["v(hold)"], 0.5 * vdd, "fall"))
    spacing = np.diff([index for index, _ in clock_rise])
    if np.any(spacing != 8):
        raise WaveError(f"divider: clk_ctl rises {list(spacing)} ck edges apart, not 8")
    leads = [rise_index - next(index for index, _ in reversed(hold_rise) if index <= rise_index)
             for rise_index, _ in clock_rise[1:]]
    if len(set(leads)) != 1:
        raise WaveError(f"divider: hold leads clk_ctl by {leads} ck edges")
    first = crossings(time, wave["v(hold)"], 0.1 * vdd, "rise")
    second = crossings(time, wave["v(hold)"], 0.9 * vdd, "rise")
    count = min(len(first), len(second))
    return spice_divider_fit(vdd, clock_rise, clock_fall, hold_rise, hold_fall,
                             float(np.median(second[:count] - first[:count])), leads[0])


def spice_divider_fit(vdd, clock_rise, clock_fall, hold_rise, hold_fall, hold_edge, lead):
    def typical(events):
        return float(np.median([delay for _, delay in events[1:]]))
    return DividerFit(vdd, typical(clock_rise), typical(clock_fall), typical(hold_rise), typical(hold_fall),
                      hold_edge, lead)


# REFERENCE EDGE

def reference_edge(conditions):
    """Extra delay of an input stage driven by ref, which carries three loads, over one driven by a segment's
    out buffer: the behavioural seg0 adds it, because the fit drives every segment like seg1..3."""
    vdd, period = conditions.vdd, conditions.period
    start = 1e-9
    lines = ["* reference edge", spice.includes(conditions), spice.OPTIONS, out_buffer_copy(), divider_input_copy(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vin in_source 0 pulse(0 {vdd} {start:.6g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
             f"{period / 2 - SOURCE_EDGE:.6g} {period:.6g})",
             f"rin in_source in_drive {SOURCE_RESISTANCE}",
             "xsegment in_drive segment vdd vss bench_driver", "xsegmentstage segment segment_tap vdd vss input_stage",
             "xsegmentnext segment_tap segment_next vdd vss coarse_buffer",
             "xreference in_drive ref vdd vss bench_driver", "xrefstage ref ref_tap vdd vss input_stage",
             "xrefnext ref_tap ref_next vdd vss coarse_buffer", reference_loads("ref"),
             ".control", spice.transient(period, start + 4 * period),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata reference.dat v(segment) v(segment_tap) v(ref) v(ref_tap)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", conditions.folder, "reference")
    wave = read_wrdata(conditions.folder / "reference.dat")
    segment = edge_delay(wave, "v(segment)", "v(segment_tap)", 0.5 * vdd)[1:]
    reference = edge_delay(wave, "v(ref)", "v(ref_tap)", 0.5 * vdd)[1:]
    if len(segment) < 2 or len(reference) < 2:
        raise WaveError("reference edge: fewer than two edges")
    return float(np.median(reference) - np.median(segment))


# DETECTOR

SKEW_RANGE = 24e-12
SKEW_STEP = 1.5e-12


def detector_skew(conditions):
    """The d-to-ck skew at which pd decides 50/50: d walks from early to late by SKEW_STEP a cycle."""
    vdd, period = conditions.vdd, conditions.period
    start = 2e-9
    cycles = int(round(2 * SKEW_RANGE / SKEW_STEP)) + 1
    lines = ["* detector", spice.includes(conditions), spice.OPTIONS, out_buffer_copy(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vhold hold 0 {vdd}",
             source("ck", "ck", conditions, start, period),
             source("d", "d", conditions, start - SKEW_RANGE, period + SKEW_STEP),
             "xpd d ck hold pd_q vdd vss pd",
             ".control", spice.transient(period, start + (cycles + 0.6) * period),
             "set wr_singlescale", "set wr_vecnames",
             "wrdata detector.dat v(ck) v(d) v(xpd.sample)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", conditions.folder, "detector")
    return measure_skew(read_wrdata(conditions.folder / "detector.dat"), vdd)


def measure_skew(wave, vdd):
    """Midpoint between the last skew decided 1 (d early) and the first decided 0, from one walk."""
    decisions = cycle_decisions(wave, "v(ck)", "v(xpd.sample)", vdd)
    time = wave["time"]
    d_edges = crossings(time, wave["v(d)"], 0.5 * vdd, "rise")
    skews, levels = [], []
    for edge, level in decisions:
        nearest = d_edges[np.argmin(abs(d_edges - edge))] if d_edges.size else None
        if nearest is None or abs(nearest - edge) > 0.25 * np.median(np.diff(d_edges)):
            continue
        skews.append(nearest - edge)
        levels.append(level)
    if len(levels) < 3 or np.any(np.diff(skews) <= 0):
        raise WaveError("detector: the d edges do not walk across the ck edges")
    changes = np.nonzero(np.diff(levels))[0]
    if len(changes) != 1 or levels[0] != 1:
        raise WaveError(f"detector: decisions {levels} do not change once from 1 to 0")
    index = changes[0]
    return 0.5 * (skews[index] + skews[index + 1])
