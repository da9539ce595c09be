from pathlib import Path

import numpy as np
import pytest

from benches import ms
from benches.waves import WaveError, read_wrdata
from model.segment import fine_shape

VDD = 1.8
CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-12


def trapezoid(time, edges, start_high=False, ramp=30e-12):
    """A logic signal that toggles at each listed time, with linear ramps centred there."""
    level = np.full(time.shape, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp_part = np.clip((time - edge + ramp / 2) / ramp, 0, 1)
        level = np.where(time > edge - ramp / 2, (1 - ramp_part) * VDD if high else ramp_part * VDD, level)
        high = not high
    return level


def wave_of(stop, **signals):
    time = np.arange(0, stop, STEP)
    wave = {"time": time}
    for name, (edges, start_high) in signals.items():
        wave[f"v({name})"] = trapezoid(time, edges, start_high)
    return wave


# SEGMENT EDGES

def test_segment_delay_inverting_known_answer():
    wave = wave_of(3e-9, **{"in": ([0.2e-9, 0.8e-9], False), "out": ([0.2e-9 + 300e-12, 0.8e-9 + 280e-12], True)})
    found = ms.segment_delay(wave, VDD)
    assert found.inverting
    assert found.in_rise == pytest.approx(300e-12, abs=0.2e-12)
    assert found.in_fall == pytest.approx(280e-12, abs=0.2e-12)
    assert found.share == pytest.approx(290e-12, abs=0.2e-12)
    assert found.split == pytest.approx(20e-12, abs=0.3e-12)


def test_segment_delay_longer_than_the_pulse():
    wave = wave_of(3e-9, **{"in": ([0.2e-9, 0.7e-9], False), "out": ([0.2e-9 + 900e-12, 0.7e-9 + 940e-12], False)})
    found = ms.segment_delay(wave, VDD)
    assert not found.inverting
    assert found.in_rise == pytest.approx(900e-12, abs=0.2e-12)
    assert found.in_fall == pytest.approx(940e-12, abs=0.2e-12)
    assert found.share == pytest.approx(900e-12, abs=0.2e-12)


def test_segment_delay_without_output_edge_fails():
    wave = wave_of(3e-9, **{"in": ([0.2e-9, 0.8e-9], False), "out": ([0.5e-9], True)})
    with pytest.raises(WaveError):
        ms.segment_delay(wave, VDD)


def test_segment_delay_missing_signal_fails():
    wave = wave_of(3e-9, **{"in": ([0.2e-9, 0.8e-9], False)})
    with pytest.raises(WaveError):
        ms.segment_delay(wave, VDD)


# PIN DELAYS AND DECISIONS

def test_pin_delays_follow_the_polarity():
    dqs = [0.5e-9, 1.1e-9, 1.7e-9, 2.3e-9]
    slave = [dqs[0] + 310e-12, dqs[1] + 330e-12, dqs[2] + 312e-12, dqs[3] + 331e-12]
    wave = wave_of(3e-9, dqs=(dqs, False), slave=(slave, True))
    found = ms.pin_delays(wave, VDD, "v(dqs)", "v(slave)")
    assert found["rise"] == pytest.approx([310e-12, 312e-12], abs=0.2e-12)
    assert found["fall"] == pytest.approx([330e-12, 331e-12], abs=0.2e-12)


def test_pin_delays_longer_than_half_a_period():
    ref = [0.2e-9, 0.8e-9, 1.4e-9, 2.0e-9]
    m2 = [edge + 700e-12 for edge in ref]
    wave = wave_of(3e-9, ref=(ref, False), m2=(m2, False))
    found = ms.pin_delays(wave, VDD, "v(ref)", "v(m2)")
    assert found["fall"] == pytest.approx([700e-12, 700e-12], abs=0.2e-12)


def test_held_decisions_read_after_the_latency():
    clock = [0.5e-9 + 1e-9 * n + half for n in range(6) for half in (0, 0.5e-9)]
    wave = wave_of(6.4e-9, ck=(clock, False), q=([3.3e-9, 4.3e-9], False))
    assert ms.held_decisions(wave, VDD, "v(ck)", "v(q)", [0, 1, 2, 3], 2, 0.1) == [0, 1, 0, 0]
    assert ms.held_decisions(wave, VDD, "v(ck)", "v(q)", [1, 2], 1, -0.1) == [0, 1]


def test_held_decisions_fail_between_levels_and_past_the_end():
    clock = [0.5e-9 + 1e-9 * n + half for n in range(4) for half in (0, 0.5e-9)]
    wave = wave_of(4.4e-9, ck=(clock, False), q=([], False))
    wave["v(q)"] = np.full(wave["time"].shape, 0.9)
    with pytest.raises(WaveError):
        ms.held_decisions(wave, VDD, "v(ck)", "v(q)", [0], 2, 0.1)
    wave["v(q)"] = np.zeros(wave["time"].shape)
    with pytest.raises(WaveError):
        ms.held_decisions(wave, VDD, "v(ck)", "v(q)", [2], 2, 0.1)


def test_one_decision_needs_agreement():
    assert ms.one_decision([1, 1]) == 1
    with pytest.raises(WaveError):
        ms.one_decision([1, 0])
    with pytest.raises(WaveError):
        ms.one_decision([])


# LOCK SEARCH

def line(fixed=280e-12, step=60e-12, fine_range=90e-12):
    return lambda coarse, fine: fixed + coarse * step + fine_range * fine_shape(fine)


def measure_with(delay):
    calls = []

    def measure(codes):
        calls.append(list(codes))
        return {code: ms.SegmentDelay(delay(*code) + 5e-12, delay(*code) - 5e-12, True) for code in codes}
    return measure, calls


def test_fine_pair_and_guess():
    delay = line()
    quarter = 312.5e-12
    delays = {f: delay(0, f) for f in range(32)}
    pair = ms.fine_pair(delays, quarter)
    assert delays[pair[0]] > quarter >= delays[pair[1]] and pair[1] == pair[0] + 1
    assert ms.fine_guess(280e-12, 90e-12, quarter) == pair[0]
    assert ms.fine_pair({0: 400e-12, 5: 300e-12}, quarter) is None


def test_crossing_guess_interpolates_in_the_fine_shape():
    delay = line()
    quarter = 312.5e-12
    measured = {31: delay(0, 31), 10: delay(0, 10)}
    pair = ms.fine_pair({f: delay(0, f) for f in range(32)}, quarter)
    assert abs(ms.crossing_guess(measured, quarter, 90e-12) - pair[0]) <= 1
    assert ms.crossing_guess({31: delay(0, 31)}, quarter, 90e-12) == pair[0]
    with pytest.raises(ms.BenchError):
        ms.crossing_guess({31: 400e-12}, quarter, 90e-12)


def test_spare_coarse_both_ends_and_without_lock():
    assert ms.spare_coarse(3, 280e-12, 468.75e-12, 60e-12) == 3
    assert ms.spare_coarse(14, 280e-12, 468.75e-12, 60e-12) == 1
    assert ms.spare_coarse(None, 370e-12, 312.5e-12, 80e-12) == -1
    assert ms.spare_coarse(None, 420e-12, 312.5e-12, 50e-12) == -3


def test_search_finds_the_pair_in_few_sessions():
    delay = line()
    quarter = 468.75e-12
    measure, calls = measure_with(delay)
    search = ms.search_lock(measure, quarter)
    assert search.coarse == 3
    high, low = search.pair
    assert high[0] == low[0] == 3 and low[1] == high[1] + 1
    assert delay(*high) > quarter >= delay(*low)
    assert len(calls) <= 3 and sum(len(codes) for codes in calls) <= 14


def test_search_reports_no_pair_when_the_minimum_is_too_long():
    measure, calls = measure_with(line(fixed=360e-12))
    search = ms.search_lock(measure, 312.5e-12)
    assert search.coarse is None and search.pair is None and len(calls) == 1


def test_search_across_a_gap_in_the_fine_range():
    delay = line(step=80e-12, fine_range=60e-12)
    quarter = 280e-12 + 80e-12 * 2 + 70e-12
    measure, _ = measure_with(delay)
    search = ms.search_lock(measure, quarter)
    assert search.pair == ((3, 31), (2, 0))


def test_confirm_pair_moves_towards_the_master():
    master = {(3, f): 1250e-12 + 4e-12 * (20 - f) for f in range(32)}
    decide = lambda code: int(master[code] < 1250e-12 - 6e-12)
    assert ms.confirm_pair(decide, ((3, 20), (3, 21))) == ((3, 21), (3, 22))
    assert ms.confirm_pair(decide, ((3, 22), (3, 23))) == ((3, 21), (3, 22))
    assert ms.confirm_pair(decide, ((3, 10), (3, 11))) is None


def test_confirm_pair_asks_the_lower_delay_code_first():
    asked = []

    def decide(code):
        asked.append(code)
        return int(code[1] >= 23)
    assert ms.confirm_pair(decide, ((3, 21), (3, 22))) == ((3, 22), (3, 23))
    assert asked == [(3, 22), (3, 23), (3, 22)]


def test_confirm_pair_never_confirms_a_reversed_detector():
    assert ms.confirm_pair(lambda code: int(code[1] < 21), ((3, 20), (3, 21))) is None


def recorded_master(path=CASES / "ms_master_offset.csv", shift=0.0, turn=3e-12):
    """measure and master stand-ins from a table of segment and master delays and pd's decisions at every
    code. The table follows the mismatch sample whose master stood 125.5 ps above four search segments
    against a 30 ps guess, with the master's fine range 10% above theirs and its coarse step 15% below, so
    the offset moves from code to code; shift moves the master, and pd turns at the period plus turn."""
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    segment = {(int(k), int(f)): float(share) * 1e-12 for k, f, share, _, _ in rows}
    masters = {(int(k), int(f)): float(delay) * 1e-12 + shift for k, f, _, delay, _ in rows}
    asked = []

    def measure(codes):
        return {code: ms.SegmentDelay(segment[code] + 2e-12, segment[code] - 2e-12, True) for code in codes}

    def master(codes):
        asked.append(list(codes))
        return {code: ms.MasterRun(int(masters[code] < 1875e-12 + turn), masters[code]) for code in codes}
    return measure, master, masters, asked


def start_delays(measure):
    return dict(measure([ms.MINIMUM, ms.STEP_CODE, (0, 0)]))


@pytest.mark.parametrize("shift", [0.0, -150e-12])
def test_master_search_reaches_a_far_master_within_its_count(shift):
    measure, master, masters, asked = recorded_master(shift=shift)
    found = ms.find_pair(master, measure, start_delays(measure), 1875e-12, 30e-12)
    assert found.pair is not None and found.reason == ""
    high, low = found.pair
    assert masters[low] < 1875e-12 + 3e-12 <= masters[high]
    assert found.runs[low].decision == 1 and found.runs[high].decision == 0
    assert len(found.runs) <= ms.MASTER_RUNS and sum(len(codes) for codes in asked) == len(found.runs)


@pytest.mark.parametrize("turn", [-12e-12, 12e-12])
def test_master_search_follows_pd_turning_away_from_the_period(turn):
    measure, master, masters, _ = recorded_master(shift=-30e-12, turn=turn)
    found = ms.find_pair(master, measure, start_delays(measure), 1875e-12, 30e-12)
    assert found.pair is not None
    high, low = found.pair
    assert masters[low] < 1875e-12 + turn <= masters[high] and len(found.runs) <= ms.MASTER_RUNS


def test_decision_target_moves_only_where_pd_turns_off_the_period():
    # the CI sample's runs at (3, 17), (3, 18) and (3, 21): pd asked for less delay 8 ps short of the period
    runs = {(3, 17): ms.MasterRun(0, 1876.9e-12), (3, 21): ms.MasterRun(1, 1840.5e-12)}
    assert ms.decision_target(runs, 1875e-12) == 1875e-12
    runs[(3, 18)] = ms.MasterRun(0, 1866.8e-12)
    assert ms.decision_target(runs, 1875e-12) == pytest.approx(1853.65e-12)
    runs[(3, 18)] = ms.MasterRun(1, 1880e-12)
    assert ms.decision_target(runs, 1875e-12) == 1875e-12
    assert ms.decision_target({(3, 21): ms.MasterRun(1, 1840.5e-12)}, 1875e-12) == 1875e-12


def test_one_aim_from_the_first_offset_does_not_reach_that_master():
    measure, master, _, _ = recorded_master()
    found = ms.find_pair(master, measure, start_delays(measure), 1875e-12, 30e-12, rounds=1)
    assert found.pair is None and "did not confirm" in found.reason


def test_master_search_past_its_count_gives_no_pair():
    measure, master, _, asked = recorded_master()
    found = ms.find_pair(master, measure, start_delays(measure), 1875e-12, 30e-12, limit=4)
    assert found.pair is None and "more than 4 runs" in found.reason
    assert sum(len(codes) for codes in asked) == 3


def test_master_search_without_a_pair_says_so():
    measure, master, _, _ = recorded_master()
    found = ms.find_pair(master, measure, start_delays(measure), 1250e-12, 30e-12)
    assert found.pair is None and found.aimed.pair is None and "no pair" in found.reason
    assert len(found.runs) == 1


def test_master_search_fails_on_a_code_missing_from_the_record(tmp_path):
    short = tmp_path / "short.csv"
    lines = (CASES / "ms_master_offset.csv").read_text().splitlines()
    short.write_text("\n".join(line for line in lines if not line.startswith("2,")) + "\n")
    measure, master, _, _ = recorded_master(short)
    with pytest.raises(KeyError):
        ms.find_pair(master, measure, start_delays(measure), 1875e-12, 30e-12)


# SLAVE

def test_slave_errors_pick_the_worst_in_either_order():
    quarter = 312.5e-12
    first = {(3, 20): {"rise": [300e-12, 330e-12], "fall": [320e-12]}, (3, 21): {"rise": [310e-12], "fall": [290e-12]}}
    second = {(3, 21): {"rise": [310e-12], "fall": [290e-12]}, (3, 20): {"rise": [330e-12, 300e-12], "fall": [320e-12]}}
    for delays in (first, second):
        errors = ms.slave_errors(delays, quarter)
        assert errors["rise"] == pytest.approx(17.5e-12)
        assert errors["fall"] == pytest.approx(-22.5e-12)


def test_slave_errors_need_finite_delays():
    with pytest.raises(ms.BenchError):
        ms.slave_errors({}, 312.5e-12)
    with pytest.raises(ms.BenchError):
        ms.slave_errors({(0, 31): {"rise": [float("nan")], "fall": [300e-12]}}, 312.5e-12)
    with pytest.raises(ms.BenchError):
        ms.slave_errors({(0, 31): {"rise": [], "fall": [300e-12]}}, 312.5e-12)


# RANGE GUARD

def test_walk_threshold_known_answer_both_senses():
    skews = [-6e-12, -4e-12, -2e-12, 0.0, 2e-12]
    assert ms.walk_threshold(skews, [1, 1, 1, 0, 0])[0] == pytest.approx(-1e-12)
    assert ms.walk_threshold(skews, [0, 1, 1, 1, 1]) == (pytest.approx(-5e-12), (0, 1))


def test_walk_threshold_fails_without_one_change():
    skews = [-4e-12, -2e-12, 0.0, 2e-12]
    for levels in ([1, 1, 1, 1], [1, 0, 1, 0]):
        with pytest.raises(ms.BenchError):
            ms.walk_threshold(skews, levels)
    with pytest.raises(ms.BenchError):
        ms.walk_threshold([0.0, -2e-12, 2e-12], [1, 1, 0])


def test_core_margins_known_answer():
    # m2 falls 600 ps after ref falls, and the core flips when m2 falls 30 ps before ref rises.
    # At the longer low time it reads low (15 ps of master delay short), at the shorter one high (35 ps over).
    lows = [637.5e-12, 612.5e-12]
    assert ms.core_margins(600e-12, lows, -30e-12) == pytest.approx([-15e-12, 35e-12])
    assert ms.core_margins(560e-12, lows, -30e-12) == pytest.approx([-95e-12, -45e-12])
    with pytest.raises(ms.BenchError):
        ms.core_margins(600e-12, [], -30e-12)


def test_guard_margin_takes_pd_on_a_line_short_of_the_period():
    period, offset = 1.25e-9, -4e-12
    core = [-15e-12, 35e-12]
    for order in (core, core[::-1]):
        # the core reads high at one duty, and pd holds guard_q low until the master passes 1246 ps
        assert ms.guard_margin(order, 1197e-12, period, offset, False) == pytest.approx(49e-12)
        # a line past the period: the core's worst duty gives the smaller margin
        assert ms.guard_margin(order, 1290e-12, period, offset, True) == pytest.approx(-15e-12)
    # the core low at every duty holds the short line on its own
    assert ms.guard_margin([-95e-12, -45e-12], 1270e-12, period, offset, False) == pytest.approx(45e-12)
    # past the period, pd's own distance from its turn, and from its turn back at 2T less ref's high time
    assert ms.guard_margin([80e-12, 60e-12], 1290e-12, period, offset, True) == pytest.approx(44e-12)
    assert ms.guard_margin([900e-12], 1800e-12, period, offset, True) == pytest.approx(58.5e-12)
    with pytest.raises(ms.BenchError):
        ms.guard_margin([], 1197e-12, period, offset, False)


def test_wrong_reads_count_both_senses():
    reads = {0.49: [0, 0], 0.51: [1]}
    assert ms.wrong_reads(reads, False) == 1
    assert ms.wrong_reads(reads, True) == 2
    assert ms.wrong_reads({0.51: [1], 0.49: [0, 0]}, True) == 2
    with pytest.raises(ms.BenchError):
        ms.wrong_reads({0.49: []}, False)


def test_duty_wave_gives_the_low_times():
    period = 1.25e-9
    duties = [0.49, 0.51, 0.49, 0.51]
    text = ms.duty_wave(VDD, 0.2e-9, period, duties).split()
    points = np.array(text, float).reshape(-1, 2)
    time = np.arange(0, 0.2e-9 + 4 * period, STEP)
    wave = {"time": time, "v(ref)": np.interp(time, points[:, 0], points[:, 1])}
    lows = ms.low_times(wave, VDD, "v(ref)")
    assert lows[1] == pytest.approx(0.51 * period, abs=0.2e-12)
    assert lows[2] == pytest.approx(0.49 * period, abs=0.2e-12)


def test_guard_run_sorts_decisions_by_duty():
    period = 1.25e-9
    duties = [0.49, 0.51, 0.49, 0.51, 0.49, 0.51]
    ref = [0.2e-9 + n * period + part for n in range(6) for part in (0, duties[n] * period)]
    m2 = [edge + 600e-12 for edge in ref]
    m2[1::2] = [edge + 10e-12 for edge in m2[1::2]]
    master = [edge + 1230e-12 for edge in ref[:-2]]
    # The core's sampling flop holds the inverse: high after edge 1 (core low), low after edge 2 (core high).
    # pd_q and guard_q hold the decision of edge n from half a period after edge n + 1 (read 0.1 period after
    # edge n + 2): pd reads 1 at edge 1 and 0 at edge 2, so guard_q reads 0 then 1.
    wave = wave_of(7.0e-9, ref=(ref, False), m2=(m2, False), master=(master, False),
                   sample=([1.5e-9, 2.75e-9], False), pd_q=([3.3e-9, 4.6e-9], False), guard_q=([4.6e-9], False))
    wave["v(xguard.xcore.sample)"] = wave.pop("v(sample)")
    guard = ms.guard_run(wave, VDD, duties, (1, 2))
    assert guard.by_duty[0.49]["core"] == [0] and guard.by_duty[0.51]["core"] == [1]
    assert guard.by_duty[0.49]["pd"] == [1] and guard.by_duty[0.51]["pd"] == [0]
    assert guard.reads("guard_q") == {0.49: [0], 0.51: [1]}
    assert guard.by_duty[0.49]["low"][0] == pytest.approx(0.51 * period, abs=0.3e-12)
    assert guard.by_duty[0.51]["low"][0] == pytest.approx(0.49 * period, abs=0.3e-12)
    assert guard.m2_rise == pytest.approx(600e-12, abs=0.2e-12)
    assert guard.m2_fall == pytest.approx(610e-12, abs=0.2e-12)
    assert guard.master == pytest.approx(1230e-12, abs=0.2e-12)


def test_guard_run_fails_without_a_held_signal():
    period = 1.25e-9
    duties = [0.49, 0.51, 0.49, 0.51, 0.49, 0.51]
    ref = [0.2e-9 + n * period + part for n in range(6) for part in (0, duties[n] * period)]
    wave = wave_of(7.0e-9, ref=(ref, False), m2=([edge + 600e-12 for edge in ref], False),
                   master=([edge + 1230e-12 for edge in ref[:-2]], False), sample=([1.5e-9], False),
                   pd_q=([], False))
    wave["v(xguard.xcore.sample)"] = wave.pop("v(sample)")
    with pytest.raises(WaveError):
        ms.guard_run(wave, VDD, duties, (1, 2))


def test_first_delay_past_a_period():
    # the master follows ref's first edge 1.54 ns later, past the next ref edge at 1.45 ns
    wave = wave_of(4e-9, ref=([0.2e-9, 0.825e-9, 1.45e-9, 2.075e-9], False), master=([1.74e-9, 2.365e-9], False))
    assert ms.first_delay(wave, VDD, "v(ref)", "v(master)") == pytest.approx(1.54e-9, abs=0.2e-12)
    with pytest.raises(WaveError):
        ms.first_delay(wave, VDD, "v(master)", "v(ref)")


def test_high_times_and_driver_stretch_known_answer():
    edges = [0.2e-9, 0.2e-9 + 638e-12, 1.45e-9, 1.45e-9 + 631e-12, 2.7e-9, 2.7e-9 + 630e-12]
    wave = wave_of(4e-9, ref=(edges, False))
    highs = ms.high_times(wave, VDD, "v(ref)")
    assert highs[0] == pytest.approx(638e-12, abs=0.2e-12)
    assert highs[1] == pytest.approx(631e-12, abs=0.2e-12)
    # the median leaves out the longer first high time after the operating point
    assert ms.driver_stretch(wave, VDD, "v(ref)", 625e-12) == pytest.approx(6e-12, abs=0.2e-12)


def test_high_times_without_a_falling_edge_fails():
    wave = wave_of(3e-9, ref=([0.2e-9], False))
    with pytest.raises(WaveError):
        ms.high_times(wave, VDD, "v(ref)")


def test_pin_duty_gives_the_worst_cycle_in_both_orders():
    by_duty = {0.49: {"high": [0.4920e-9, 0.4890e-9]}, 0.51: {"high": [0.5085e-9, 0.5101e-9]}}
    guard = ms.Guard(by_duty, 0.0, 0.0, 1e-9)
    assert guard.pin_duty(0.49) == pytest.approx(0.4920)
    assert guard.pin_duty(0.51) == pytest.approx(0.5085)
    by_duty[0.49]["high"].reverse()
    by_duty[0.51]["high"].reverse()
    assert guard.pin_duty(0.49) == pytest.approx(0.4920)
    assert guard.pin_duty(0.51) == pytest.approx(0.5085)


def fake_guards(monkeypatch, pins):
    """Replaces the guard run with one whose pin duty is the source duty plus each listed offset in turn."""
    sources = []

    def fake(cond, stretch, name):
        extra = pins[len(sources)]
        sources.append(dict(stretch))
        by_duty = {duty: {"high": [(duty - stretch[duty] / cond.period + extra[duty]) * cond.period]}
                   for duty in ms.DUTY_RANGE}
        return ms.Guard(by_duty, 0.0, 0.0, cond.period)
    monkeypatch.setattr(ms, "measure_guard", fake)
    return sources


def test_pin_guard_corrects_the_source_once(monkeypatch):
    cond = type("Cond", (), {"period": 1.25e-9})()
    # the driver adds 5.5 ps on the short cycle and 6.5 ps on the long one; the bench guessed 5.5 for both
    pins = [{0.49: 5.5e-12 / 1.25e-9, 0.51: 6.5e-12 / 1.25e-9}] * 2
    sources = fake_guards(monkeypatch, pins)
    guard = ms.pin_guard(cond, {0.49: 5.5e-12, 0.51: 5.5e-12})
    assert len(sources) == 2
    assert sources[1][0.49] == pytest.approx(5.5e-12) and sources[1][0.51] == pytest.approx(6.5e-12)
    assert guard.pin_duty(0.49) == pytest.approx(0.49) and guard.pin_duty(0.51) == pytest.approx(0.51)


def test_pin_guard_runs_once_when_the_pin_is_right(monkeypatch):
    cond = type("Cond", (), {"period": 1.875e-9})()
    sources = fake_guards(monkeypatch, [{0.49: 5e-12 / 1.875e-9, 0.51: 5e-12 / 1.875e-9}])
    ms.pin_guard(cond, {0.49: 5e-12, 0.51: 5e-12})
    assert len(sources) == 1


def test_pin_guard_fails_when_the_correction_does_not_hold(monkeypatch):
    cond = type("Cond", (), {"period": 1.25e-9})()
    pins = [{0.49: 0.0, 0.51: 0.0}, {0.49: 0.01, 0.51: 0.0}]
    fake_guards(monkeypatch, pins)
    with pytest.raises(ms.BenchError):
        ms.pin_guard(cond, {0.49: 5e-12, 0.51: 5e-12})


# DECKS AND FILES

def test_tran_lines_alter_every_code_source_after_the_first_run():
    assert not any(line.startswith("alter") for line in ms.tran_lines((3, 17), VDD, 1e-9, 2e-9, "a.dat", ["v(in)"], True))
    lines = ms.tran_lines((3, 17), VDD, 1e-9, 2e-9, "a.dat", ["v(in)"], False)
    alters = [line.split() for line in lines if line.startswith("alter")]
    sources = ms.code_sources((3, 17), VDD).splitlines()
    assert len(alters) == 9 and "reset" not in lines
    assert [(words[1], words[-1]) for words in alters] == [(line.split()[0], line.split()[-1]) for line in sources]
    assert ms.code_sources((3, 17), VDD) != ms.code_sources((3, 18), VDD)

def test_held_starts_name_latch_nodes_of_both_detectors_at_the_rails():
    line = ms.held_starts(1.6)
    assert line.startswith(".ic ")
    pairs = dict(word.split("=") for word in line.split()[1:])
    assert pairs["v(xpd.xcore.xsample.s)"] == "0" and pairs["v(xguard.xcore.xresolve.s)"] == "1.6"
    assert len(pairs) == 6 and set(pairs.values()) == {"0", "1.6"}
    cells = (ms.ROOT / "cells" / "pd.spice").read_text().lower()
    for instance in ("xsample", "xresolve", "xhold"):
        assert f"\n{instance} " in cells
    flop = cells[cells.index(".subckt pd_flop"):cells.index(".ends", cells.index(".subckt pd_flop"))]
    nodes = {word for line in flop.splitlines() if line.startswith("xm") for word in line.split()[1:4]}
    assert {"s", "m"} <= nodes
    for deck in ("ms_master.cir", "ms_detector.cir"):
        text = (ms.HERE / deck).read_text()
        assert "@START@" in text and "xpd " in text and "xguard " in text


def test_fill_fails_on_a_placeholder_left_open():
    with pytest.raises(ms.BenchError):
        ms.fill("ms_segment.cir", {"VDD": "1.8"})


def test_conditions_need_the_environment():
    with pytest.raises(ms.BenchError):
        ms.conditions({"SIGNOFF_CORNER": "tt"})


def test_master_run_from_a_case_file():
    run = ms.master_run(read_wrdata(CASES / "ms_master.dat"), VDD)
    assert run.decision == 1
    assert run.master == pytest.approx(1240e-12, abs=1e-12)


def test_master_run_fails_from_a_state_between_rails():
    wave = read_wrdata(CASES / "ms_master.dat")
    wave["v(master)"] = wave["v(master)"] + 0.8
    with pytest.raises(WaveError):
        ms.master_run(wave, VDD)


def test_master_run_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    text = (CASES / "ms_master.dat").read_text().splitlines()
    path.write_text("\n".join(text[:5] + ["0.1 x 0 0"] + text[6:]))
    with pytest.raises(WaveError):
        ms.master_run(read_wrdata(path), VDD)
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "missing.dat")


def test_the_divider_input_copy_matches_the_divider_cell():
    def devices(text, start, names):
        body = text[text.lower().index(start):]
        found = {}
        for line in body.splitlines()[1:]:
            words = line.split(";")[0].split()
            if words and words[0].lower() in names:
                found[words[0].lower()] = [word.lower() for word in words[1:]]
            if line.lower().startswith(".ends"):
                break
        return found

    names = {"xmpi1", "xmni1", "xmpi2", "xmni2"}
    cell = devices((ms.ROOT / "cells" / "div8.spice").read_text(), ".subckt div8 ", names)
    copy = devices((ms.HERE / "ms_parts.cir").read_text(), ".subckt ms_divider_input ", names)
    assert len(cell) == 4 and copy == cell


def test_the_guard_deck_reserves_the_master_decks_memory(tmp_path, monkeypatch):
    """The guard run is the master deck, so it waits for the master's peak, not a segment deck's."""
    from types import SimpleNamespace
    asked = {}
    monkeypatch.setattr(ms.spice, "run", lambda text, folder, name, memory_gb: asked.update({name: memory_gb}))
    monkeypatch.setattr(ms, "master_swaps", lambda cond, code, points: {})
    monkeypatch.setattr(ms, "fill", lambda template, swaps: template)
    monkeypatch.setattr(ms, "read_wrdata", lambda path: {})
    monkeypatch.setattr(ms, "guard_run", lambda wave, vdd, duties: "read")
    cond = SimpleNamespace(period=1.25e-9, vdd=1.8, folder=tmp_path)
    assert ms.measure_guard(cond, {duty: 0.0 for duty in ms.DUTY_RANGE}, "guard0") == "read"
    assert asked == {"guard0": ms.MASTER_GB} and ms.MASTER_GB > ms.spice.DEFAULT_GB
    ms.run_deck(cond, "ms_segment.cir", {}, "segment0")
    assert asked["segment0"] == ms.spice.DEFAULT_GB
