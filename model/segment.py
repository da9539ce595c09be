from dataclasses import dataclass, field

import numpy as np

COARSE_CODES = 16
FINE_CODES = 32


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


# FITTED SEGMENT

@dataclass
class SegmentFit:
    """D(k, f) = F + k*tc + R*s(f) plus a residual that reproduces every measured code."""

    fixed: float
    coarse_step: float
    fine_range: float
    lock_coarse: int
    residual_max: np.ndarray      # at f = 31, by coarse code
    residual_min: np.ndarray      # at f = 0, by coarse code
    residual_fine: np.ndarray     # along the fine curve at lock_coarse, after the two above
    fall_offset: float            # falling-edge delay minus rising-edge delay
    edge: float                   # 10-90% time of the out buffer's edge
    measured: dict = field(default_factory=dict)

    def form(self, coarse, fine):
        return self.fixed + coarse * self.coarse_step + self.fine_range * fine_shape(fine)

    def delay(self, coarse, fine):
        shape = fine_shape(fine)
        residual = self.residual_max[coarse] * (1.0 - shape) + self.residual_min[coarse] * shape
        return self.form(coarse, fine) + residual + self.residual_fine[fine]

    def master(self, coarse, fine):
        return 4.0 * self.delay(coarse, fine)

    def carry_codes(self, coarse=None):
        """f_up and f_dn: the fine codes whose delay after a carry equals that before it."""
        coarse = self.lock_coarse if coarse is None else coarse
        up_from, down_from = min(coarse, COARSE_CODES - 2), max(coarse, 1)
        before_up = self.delay(up_from, 0)
        before_down = self.delay(down_from, FINE_CODES - 1)
        fine_up = min(range(FINE_CODES), key=lambda f: abs(self.delay(up_from + 1, f) - before_up))
        fine_down = min(range(FINE_CODES), key=lambda f: abs(self.delay(down_from - 1, f) - before_down))
        return fine_up, fine_down

    def residual_rms(self):
        errors = [self.delay(k, f) - value for (k, f), value in self.measured.items()]
        return float(np.sqrt(np.mean(np.square(errors)))) if errors else 0.0


def fit_segment(rise, fall, edge, lock_coarse):
    """Fit from measured rising delays {(k, f): s}; needs every k at f = 31 and f = 0 and every f at lock_coarse."""
    needed = [(k, f) for k in range(COARSE_CODES) for f in (0, FINE_CODES - 1)]
    needed += [(lock_coarse, f) for f in range(FINE_CODES)]
    missing = [code for code in needed if code not in rise]
    if missing:
        raise ValueError(f"segment fit: no delay measured at codes {missing[:4]}")
    values = np.array([rise[code] for code in needed])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("segment fit: a measured delay is not a positive number")

    codes = sorted(set(needed))
    design = np.array([[1.0, k, fine_shape(f)] for k, f in codes])
    target = np.array([rise[code] for code in codes])
    (fixed, coarse_step, fine_range), *_ = np.linalg.lstsq(design, target, rcond=None)
    if coarse_step <= 0 or fine_range <= 0:
        raise ValueError(f"segment fit: tc = {coarse_step:.3g} s, R = {fine_range:.3g} s, not a delay line")

    def form(k, f):
        return fixed + k * coarse_step + fine_range * fine_shape(f)

    residual_max = np.array([rise[(k, FINE_CODES - 1)] - form(k, FINE_CODES - 1) for k in range(COARSE_CODES)])
    residual_min = np.array([rise[(k, 0)] - form(k, 0) for k in range(COARSE_CODES)])
    residual_fine = np.zeros(FINE_CODES)
    for f in range(FINE_CODES):
        shape = fine_shape(f)
        along = residual_max[lock_coarse] * (1.0 - shape) + residual_min[lock_coarse] * shape
        residual_fine[f] = rise[(lock_coarse, f)] - form(lock_coarse, f) - along

    offsets = [fall[code] - rise[code] for code in codes if code in fall]
    if not offsets:
        raise ValueError("segment fit: no falling-edge delay measured")
    return SegmentFit(float(fixed), float(coarse_step), float(fine_range), lock_coarse,
                      residual_max, residual_min, residual_fine, float(np.mean(offsets)), float(edge),
                      {code: rise[code] for code in codes})


def acquisition_coarse(delays_at_max, quarter):
    """The coarse code acquisition stops at: the highest k with D(k, 31) at or below T/4 (at least 0)."""
    below = [k for k, value in enumerate(delays_at_max) if value <= quarter]
    return max(below) if below else 0


# TRACKING

def track(fit, period, start, carry, offset=0.0, updates=64):
    """Codes the tracking loop visits from start: one fine step per update towards master delay = period."""
    fine_up, fine_down = carry
    coarse, fine = start
    visited = [(coarse, fine)]
    for _ in range(updates):
        add = fit.master(coarse, fine) < period + offset
        if add:
            if fine > 0:
                fine -= 1
            elif coarse < COARSE_CODES - 1:
                coarse, fine = coarse + 1, fine_up
        else:
            if fine < FINE_CODES - 1:
                fine += 1
            elif coarse > 0:
                coarse, fine = coarse - 1, fine_down
        visited.append((coarse, fine))
    return visited


def lock_pair(fit, period, carry, start=None, offset=0.0):
    """The dither pair that tracking ends on, low-delay code first."""
    start = start or (fit.lock_coarse, FINE_CODES - 1)
    visited = track(fit, period, start, carry, offset, updates=4 * COARSE_CODES * FINE_CODES)
    pair = sorted(set(visited[-8:]), key=lambda code: fit.master(*code))
    if len(pair) != 2:
        raise ValueError(f"model tracking does not settle on a pair: {visited[-8:]}")
    return tuple(pair)


def preset_code(fit, pair, step, carry, period, offset=0.0):
    """A code of the pair's coarse code about step seconds of master delay from the pair's middle, from which
    tracking walks back to the pair; if there is none, the same on the other side."""
    middle = 0.5 * (fit.master(*pair[0]) + fit.master(*pair[1]))
    coarse = pair[0][0]
    for target in (step, -step):
        if target < 0:
            side = [(coarse, f) for f in range(FINE_CODES) if fit.master(coarse, f) < fit.master(*pair[0])]
        else:
            side = [(coarse, f) for f in range(FINE_CODES) if fit.master(coarse, f) > fit.master(*pair[1])]
        side = [code for code in side if abs(fit.master(*code) - middle - target) < 0.25 * abs(target)]
        for code in sorted(side, key=lambda code: abs(fit.master(*code) - middle - target)):
            if set(track(fit, period, code, carry, offset)[-8:]) == set(pair):
                return code
    raise ValueError(f"no code {abs(step) * 1e12:.0f} ps from the pair {pair} walks back to it")
