from dataclasses import dataclass, field

import numpy as np

COARSE_CODES = 16
FINE_CODES = 32
EDGES = ("rise", "fall")      # named by the segment's output edge


# CODES

def fine_shape(fine):
    """s(f) = 62/(31+f) - 1: the fine line's delay above its minimum, in units of R."""
    return 62.0 / (31.0 + fine) - 1.0


def gray(value):
    return value ^ (value >> 1)


def from_gray(value):
    binary = 0
    while value:
        binary ^= value
        value >>= 1
    return binary


def code_word(coarse, fine):
    """The 9-bit code as it reaches a segment: coarse Gray in bits 8..5, fine Gray in bits 4..0."""
    if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
        raise ValueError(f"code ({coarse}, {fine}) out of range")
    return gray(coarse) << 5 | gray(fine)


def decode_word(word):
    if not 0 <= word < 512:
        raise ValueError(f"code word {word} out of range")
    return from_gray(word >> 5), from_gray(word & 31)


def register_code(coarse, fine):
    """MCODE and SCODE hold the code in binary: coarse in bits 8..5, fine in bits 4..0."""
    return coarse << 5 | fine


# SEGMENT EQUATIONS

@dataclass
class EdgeLine:
    """D(k, f) = F + k*tc + R*s(f) + b*s(f)*(1 - s(f)) for one output edge. The bow b is the fine curve's
    departure from a pure 1/I(f) at mid-range, where the restoring inverter's input slew also follows I(f)."""

    fixed: float
    coarse_step: float
    fine_range: float
    bow: float = 0.0

    def delay(self, coarse, fine):
        shape = fine_shape(fine)
        return self.fixed + coarse * self.coarse_step + self.fine_range * shape + self.bow * shape * (1.0 - shape)


def fit_edge(delays):
    """Least-squares F, tc, R and the bow from {(k, f): delay} of one edge. It needs three fine codes at one
    coarse code and two more coarse codes."""
    codes = sorted(delays)
    values = np.array([delays[code] for code in codes], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("segment fit: a measured delay is not a positive number")
    if len({f for _, f in codes}) < 3 or len({k for k, _ in codes}) < 3:
        raise ValueError(f"segment fit: codes {codes} can't separate F, tc, R and the bow")
    design = np.array([[1.0, k, fine_shape(f), fine_shape(f) * (1.0 - fine_shape(f))] for k, f in codes])
    (fixed, coarse_step, fine_range, bow), *_ = np.linalg.lstsq(design, values, rcond=None)
    if coarse_step <= 0 or fine_range <= 0:
        raise ValueError(f"segment fit: tc = {coarse_step:.3g} s, R = {fine_range:.3g} s, not a delay line")
    return EdgeLine(float(fixed), float(coarse_step), float(fine_range), float(bow))


@dataclass
class SegmentLine:
    """The segment's two output edges. An inverting segment passes a rising input edge as a falling output
    edge, so a master of four inverting segments takes each ref edge through two of each."""

    rise: EdgeLine
    fall: EdgeLine
    inverting: bool
    edge: float                   # 10-90% time of the output edge

    def delay(self, coarse, fine, edge="rise"):
        if edge not in EDGES:
            raise ValueError(f"edge must be rise or fall, not {edge!r}")
        return getattr(self, edge).delay(coarse, fine)

    def master(self, coarse, fine):
        """ref rising to master rising."""
        if self.inverting:
            return 2.0 * (self.rise.delay(coarse, fine) + self.fall.delay(coarse, fine))
        return 4.0 * self.rise.delay(coarse, fine)

    def guard_lateness(self, period, high_fraction=0.5, offset=0.0):
        """m2's falling edge against the next rising edge of ref, at the minimum code: the range guard's core
        reads m2 high when this is later than its own skew. offset is seg0's extra delay on ref's falling edge."""
        coarse, fine = 0, FINE_CODES - 1
        if self.inverting:
            two = self.rise.delay(coarse, fine) + self.fall.delay(coarse, fine)
        else:
            two = 2.0 * self.fall.delay(coarse, fine)
        return high_fraction * period + two + offset - period

    def carry_codes(self, coarse):
        return carry_codes(self, coarse)


def fit_line(rise, fall, edge, inverting):
    return SegmentLine(fit_edge(rise), fit_edge(fall), inverting, float(edge))


def add_edges(first, second):
    return EdgeLine(first.fixed + second.fixed, first.coarse_step + second.coarse_step,
                    first.fine_range + second.fine_range, first.bow + second.bow)


def half_line(line):
    """Two segments in series on one code, as the model's master holds them (seg0 and seg1 make m2, seg2 and seg3
    the master). With inverting segments each output edge has passed one rising and one falling segment edge."""
    if line.inverting:
        both = add_edges(line.rise, line.fall)
        return SegmentLine(both, both, False, line.edge)
    return SegmentLine(add_edges(line.rise, line.rise), add_edges(line.fall, line.fall), False, line.edge)


# MEASURED CODES

@dataclass
class Replay:
    """Delays measured on transistors at each code a run visits, with the equations' line for the codes it
    does not; every code a replayed run visits must be in measured."""

    line: SegmentLine
    measured: dict = field(default_factory=dict)     # {(k, f): (rise, fall)}

    @property
    def inverting(self):
        return self.line.inverting

    @property
    def edge(self):
        return self.line.edge

    def delay(self, coarse, fine, edge="rise"):
        if (coarse, fine) not in self.measured:
            raise KeyError(f"code ({coarse}, {fine}) was not measured")
        return self.measured[(coarse, fine)][EDGES.index(edge)]

    def master(self, coarse, fine):
        rise, fall = self.delay(coarse, fine, "rise"), self.delay(coarse, fine, "fall")
        return 2.0 * (rise + fall) if self.inverting else 4.0 * rise

    def half(self):
        """The same for two segments in series on one code."""
        if self.inverting:
            measured = {code: (rise + fall, rise + fall) for code, (rise, fall) in self.measured.items()}
        else:
            measured = {code: (2 * rise, 2 * fall) for code, (rise, fall) in self.measured.items()}
        return Replay(half_line(self.line), measured)

    def table(self, edge):
        """Delay of every code word, measured where it was and from the equations elsewhere."""
        values = []
        for word in range(512):
            code = decode_word(word)
            values.append(self.delay(*code, edge) if code in self.measured else self.line.delay(*code, edge))
        return values


# CARRIES

def carry_codes(line, coarse):
    """f_up and f_dn: the fine codes whose master delay after a carry equals that before it."""
    up_from, down_from = min(coarse, COARSE_CODES - 2), max(coarse, 1)
    before_up = line.master(up_from, 0)
    before_down = line.master(down_from, FINE_CODES - 1)
    fine_up = min(range(FINE_CODES), key=lambda f: abs(line.master(up_from + 1, f) - before_up))
    fine_down = min(range(FINE_CODES), key=lambda f: abs(line.master(down_from - 1, f) - before_down))
    return fine_up, fine_down


def acquisition_coarse(line, period, offset=0.0):
    """The coarse code acquisition ends on: the highest k whose master delay at f = 31 is under T."""
    below = [k for k in range(COARSE_CODES) if line.master(k, FINE_CODES - 1) < period + offset]
    if not below:
        raise ValueError("the master's shortest delay is longer than a period: no lock pair")
    return max(below)


# TRACKING

def step(code, add, carry):
    """One tracking update: add delay (fine code down) or remove it, with the carries of the controller."""
    fine_up, fine_down = carry
    coarse, fine = code
    if add:
        if fine > 0:
            return coarse, fine - 1
        if coarse < COARSE_CODES - 1:
            return coarse + 1, fine_up
        return code
    if fine < FINE_CODES - 1:
        return coarse, fine + 1
    if coarse > 0:
        return coarse - 1, fine_down
    return code


def detector_high(master, period, offset=0.0, high_fraction=0.5):
    """pd's decision on a master delay: 1 where the master, which rises master after each ref edge and stays
    high for high_fraction of a period, is high at a ref edge plus offset (the detector's skew)."""
    return (period + offset - master) % period < high_fraction * period


def track(line, period, start, carry, offset=0.0, updates=64):
    """Codes the tracking loop visits from start: one step per update towards master delay = period + offset,
    offset being the detector's skew."""
    code = start
    visited = [code]
    for _ in range(updates):
        code = step(code, line.master(*code) < period + offset, carry)
        visited.append(code)
    return visited


def lock_pair(line, period, carry, start, offset=0.0):
    """The dither pair that tracking from start ends on, low-delay code first."""
    visited = track(line, period, start, carry, offset, updates=4 * COARSE_CODES * FINE_CODES)
    pair = sorted(set(visited[-8:]), key=lambda code: line.master(*code))
    if len(pair) != 2:
        raise ValueError(f"tracking does not settle on a pair: {visited[-8:]}")
    return tuple(pair)


def preset_code(line, pair, step_size, carry, period, offset=0.0):
    """A code on the pair's coarse code about step_size of master delay from the pair's middle, from which
    tracking walks back to the pair; if there is none, the same on the other side."""
    middle = 0.5 * (line.master(*pair[0]) + line.master(*pair[1]))
    coarse = pair[0][0]
    for target in (step_size, -step_size):
        if target < 0:
            side = [(coarse, f) for f in range(FINE_CODES) if line.master(coarse, f) < line.master(*pair[0])]
        else:
            side = [(coarse, f) for f in range(FINE_CODES) if line.master(coarse, f) > line.master(*pair[1])]
        side = [code for code in side if abs(line.master(*code) - middle - target) < 0.25 * abs(target)]
        for code in sorted(side, key=lambda code: abs(line.master(*code) - middle - target)):
            if set(track(line, period, code, carry, offset)[-8:]) == set(pair):
                return code
    raise ValueError(f"no code {abs(step_size) * 1e12:.0f} ps from the pair {pair} walks back to it")


def replay_codes(line, period, preset, carry, offset=0.0, margin=3):
    """The codes a replayed settling run can visit: the model's walk from the preset, widened by margin fine
    codes on each side of the coarse code it stays on, and any carry it takes."""
    walk = track(line, period, preset, carry, offset, updates=48)
    codes = set(walk)
    for coarse in {k for k, _ in walk}:
        fines = [f for k, f in walk if k == coarse]
        low, high = max(min(fines) - margin, 0), min(max(fines) + margin, FINE_CODES - 1)
        codes |= {(coarse, f) for f in range(low, high + 1)}
    return sorted(codes)


def multiple_of_period(master, period):
    """The whole number of periods a master delay is locked to (1 for a true lock)."""
    if period <= 0 or master <= 0:
        raise ValueError("period and master delay must be positive")
    return max(1, int(round(master / period)))
