import shutil
import subprocess

import numpy as np
import pytest

from benches import loop as bench
from benches.waves import WaveError, crossings, edge_delay, read_wrdata
from model import behaviour, fit, measure, segment, spice
from model.loop import BUS, Scenario, bus_program, measure_scenario

VDD = 1.8


def clock(time, period, delay=0.0, edge=40e-12, high=None):
    """A trapezoid clock sampled at time, first rising edge centred at delay."""
    high = period / 2 if high is None else high
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    level = np.where(phase < high, rising, 1 - falling)
    return VDD * np.where(time < delay - edge / 2, 0.0, level)


# CODES

def test_gray_round_trip_and_one_bit_steps():
    for value in range(32):
        assert segment.from_gray(segment.gray(value)) == value
        if value:
            assert bin(segment.gray(value) ^ segment.gray(value - 1)).count("1") == 1
    assert segment.code_word(3, 31) == (2 << 5) | 16
    assert segment.decode_word(segment.code_word(11, 6)) == (11, 6)
    assert segment.register_code(11, 6) == 11 * 32 + 6
    with pytest.raises(ValueError):
        segment.code_word(16, 0)


# SEGMENT EQUATIONS

def edge_delays(fixed, step, fine_range, bow, codes=None):
    codes = codes or fit.FIT_CODES
    shape = segment.fine_shape
    return {(k, f): fixed + k * step + fine_range * shape(f) + bow * shape(f) * (1 - shape(f)) for k, f in codes}


def synthetic_line(inverting=True):
    rise = segment.fit_edge(edge_delays(280e-12, 60e-12, 90e-12, -10e-12))
    fall = segment.fit_edge(edge_delays(270e-12, 58e-12, 84e-12, -8e-12))
    return segment.SegmentLine(rise, fall, inverting, 40e-12)


def test_fit_recovers_each_edge_and_the_bow():
    line = synthetic_line()
    assert line.rise.fixed == pytest.approx(280e-12, rel=1e-6)
    assert line.rise.coarse_step == pytest.approx(60e-12, rel=1e-6)
    assert line.rise.fine_range == pytest.approx(90e-12, rel=1e-6)
    assert line.rise.bow == pytest.approx(-10e-12, rel=1e-6)
    assert line.fall.fixed == pytest.approx(270e-12, rel=1e-6)
    assert line.fall.bow == pytest.approx(-8e-12, rel=1e-6)
    assert line.delay(3, 12, "rise") - line.delay(3, 12, "fall") == pytest.approx(
        10e-12 + 6e-12 + 6e-12 * segment.fine_shape(12) - 2e-12 * segment.fine_shape(12) * (1 - segment.fine_shape(12)))
    with pytest.raises(ValueError):
        line.delay(0, 0, "both")


def test_fit_refuses_too_few_codes_or_a_negative_delay():
    delays = edge_delays(280e-12, 60e-12, 90e-12, 0.0)
    del delays[(0, 10)]
    with pytest.raises(ValueError):
        segment.fit_edge(delays)
    delays = edge_delays(280e-12, 60e-12, 90e-12, 0.0)
    delays[(8, 31)] = -1e-12
    with pytest.raises(ValueError):
        segment.fit_edge(delays)


def test_master_takes_two_of_each_edge_through_inverting_segments():
    inverting, plain = synthetic_line(True), synthetic_line(False)
    rise, fall = inverting.delay(4, 9, "rise"), inverting.delay(4, 9, "fall")
    assert inverting.master(4, 9) == pytest.approx(2 * rise + 2 * fall)
    assert plain.master(4, 9) == pytest.approx(4 * rise)
    half = segment.half_line(inverting)
    assert not half.inverting
    assert half.delay(4, 9, "rise") == pytest.approx(rise + fall)
    assert half.delay(4, 9, "fall") == pytest.approx(rise + fall)
    assert segment.half_line(plain).delay(4, 9, "fall") == pytest.approx(2 * fall)


def test_guard_lateness_follows_the_duty_and_the_line():
    line = synthetic_line()
    two = line.delay(0, 31, "rise") + line.delay(0, 31, "fall")
    period = 1.25e-9
    assert line.guard_lateness(period) == pytest.approx(two - period / 2)
    assert line.guard_lateness(period, 0.51) - line.guard_lateness(period, 0.49) == pytest.approx(0.02 * period)
    assert line.guard_lateness(period, offset=3e-12) - line.guard_lateness(period) == pytest.approx(3e-12)


def test_detector_high_while_the_master_is_high_at_the_skewed_edge():
    master = 1100e-12
    assert segment.detector_high(master, 1102e-12, 4e-12)
    assert not segment.detector_high(master, 1102e-12, -4e-12)
    assert not segment.detector_high(master, 1090e-12, 4e-12)
    # a master that rose 900 ps before the next ref edge is high there for a half period, not for 45% of one
    assert segment.detector_high(master, 2000e-12)
    assert not segment.detector_high(master, 2000e-12, high_fraction=0.45)


# master(0, 31) = 1100 ps and m2's two segments 550 ps
@pytest.mark.parametrize("period, high_fraction, refuses", [
    (1090e-12, 0.49, True), (1090e-12, 0.5, True), (1090e-12, 0.51, True),   # core high, master past T + skew
    (1102e-12, 0.5, False),                                                  # core high, master 2 ps short of T
    (2750e-12, 0.5, False)])                                                 # core low, pd low
def test_guard_refuses_only_with_its_core_high_and_pd_low(period, high_fraction, refuses):
    divider = fit.DividerFit(VDD, 400e-12, 420e-12, 330e-12, 350e-12, 60e-12, 1)
    blocks = fit.BlockFit(divider, 4e-12, 3e-12, -3e-12, 2e-12, 9e-12)
    line = synthetic_line()
    assert line.master(*bench.REFUSED_AT) == pytest.approx(1100e-12)
    assert bench.guard_refuses(line, blocks, period, high_fraction) == refuses


def test_carry_codes_keep_the_master_delay():
    line = synthetic_line()
    fine_up, fine_down = segment.carry_codes(line, 2)
    assert abs(line.master(3, fine_up) - line.master(2, 0)) < 0.6 * abs(line.master(3, 0) - line.master(3, 1))
    assert abs(line.master(1, fine_down) - line.master(2, 31)) < 0.6 * abs(line.master(1, 0) - line.master(1, 1))


def test_lock_pair_straddles_the_period_and_preset_is_64ps_early():
    line = synthetic_line()
    period = 1 / 533.333e6
    coarse = segment.acquisition_coarse(line, period)
    assert line.master(coarse, 31) < period < line.master(coarse + 1, 31)
    carry = segment.carry_codes(line, coarse)
    low, high = segment.lock_pair(line, period, carry, (coarse, 31))
    assert line.master(*low) < period < line.master(*high)
    preset = segment.preset_code(line, (low, high), -64e-12, carry, period)
    middle = 0.5 * (line.master(*low) + line.master(*high))
    assert line.master(*preset) - middle == pytest.approx(-64e-12, abs=16e-12)
    codes = segment.replay_codes(line, period, preset, carry)
    assert preset in codes and low in codes and high in codes
    assert (preset[0], preset[1] + 3) in codes or preset[1] > 28


def test_acquisition_refuses_a_line_longer_than_a_period():
    line = synthetic_line()
    with pytest.raises(ValueError):
        segment.acquisition_coarse(line, 0.5 * line.master(0, 31))


def test_step_takes_the_carries():
    assert segment.step((4, 0), True, (12, 20)) == (5, 12)
    assert segment.step((4, 31), False, (12, 20)) == (3, 20)
    assert segment.step((4, 7), True, (12, 20)) == (4, 6)
    assert segment.step((4, 7), False, (12, 20)) == (4, 8)
    assert segment.step((15, 0), True, (12, 20)) == (15, 0)


def test_replay_serves_measured_codes_only():
    line = synthetic_line()
    replay = segment.Replay(line, {(2, 5): (400e-12, 380e-12)})
    assert replay.master(2, 5) == pytest.approx(2 * (400e-12 + 380e-12))
    with pytest.raises(KeyError):
        replay.delay(2, 6)
    table = replay.table("fall")
    assert table[segment.code_word(2, 5)] == pytest.approx(380e-12)
    assert table[segment.code_word(2, 6)] == pytest.approx(line.delay(2, 6, "fall"))
    assert replay.half().delay(2, 5, "rise") == pytest.approx(780e-12)


def test_multiple_of_period():
    assert segment.multiple_of_period(1.9e-9, 1.875e-9) == 1
    assert segment.multiple_of_period(3.7e-9, 1.875e-9) == 2
    with pytest.raises(ValueError):
        segment.multiple_of_period(-1e-9, 1.875e-9)


# SWEEP

def sweep_wave(delays, falls, slot=2e-9, inverting=False):
    """Input pulses and an output that follows each input rising edge after delays[i] and each falling edge
    after falls[i] (edges of the input, whatever the output's polarity)."""
    time = np.arange(0, slot * (len(delays) + 1), 1e-12)
    value_in = np.zeros_like(time)
    value_out = np.zeros_like(time)
    slots = []
    for index, (rising, falling) in enumerate(zip(delays, falls)):
        start = (index + 0.5) * slot
        slots.append((start, slot / 2))
        value_in += clock(time, 10, start, high=0.4e-9) * (time < start + slot / 2)
        value_out += clock(time, 10, start + rising, high=0.4e-9 + falling - rising) * (time < start + slot)
    if inverting:
        value_out = VDD - value_out
    return {"time": time, "v(in)": value_in, "v(out)": value_out}, slots


def test_sweep_names_delays_by_output_edge():
    wave, slots = sweep_wave([300e-12, 520e-12], [270e-12, 480e-12])
    rise, fall, inverting, edge = fit.measure_sweep(wave, slots, [(0, 31), (5, 0)], VDD)
    assert not inverting
    assert rise[(0, 31)] == pytest.approx(300e-12, abs=0.2e-12)
    assert fall[(5, 0)] == pytest.approx(480e-12, abs=0.2e-12)
    assert edge == pytest.approx(0.8 * 40e-12, abs=1e-12)
    wave, slots = sweep_wave([300e-12, 520e-12], [270e-12, 480e-12], inverting=True)
    rise, fall, inverting, _ = fit.measure_sweep(wave, slots, [(0, 31), (5, 0)], VDD)
    assert inverting
    assert rise[(0, 31)] == pytest.approx(270e-12, abs=0.2e-12)
    assert fall[(0, 31)] == pytest.approx(300e-12, abs=0.2e-12)
    assert rise[(5, 0)] == pytest.approx(480e-12, abs=0.2e-12)


def test_sweep_reads_low_going_input_pulses_from_an_inverting_feed():
    wave, slots = sweep_wave([300e-12, 520e-12], [270e-12, 480e-12], inverting=True)
    # the same edges with both signals upside down: the input's falling edge comes first in each slot
    flipped = {"time": wave["time"], "v(in)": VDD - wave["v(in)"], "v(out)": VDD - wave["v(out)"]}
    rise, fall, inverting, _ = fit.measure_sweep(flipped, slots, [(0, 31), (5, 0)], VDD)
    assert inverting
    # input falling edges (after 300 and 520 ps) now cause the output's rising edges
    assert rise[(0, 31)] == pytest.approx(300e-12, abs=0.2e-12)
    assert fall[(0, 31)] == pytest.approx(270e-12, abs=0.2e-12)
    assert fall[(5, 0)] == pytest.approx(480e-12, abs=0.2e-12)


def test_sweep_drops_the_warm_up_pulse():
    wave, slots = sweep_wave([250e-12, 300e-12], [250e-12, 270e-12])
    rise, _, _, _ = fit.measure_sweep(wave, slots, [(0, 31), (0, 31)], VDD, skip=1)
    assert rise[(0, 31)] == pytest.approx(300e-12, abs=0.2e-12)


def test_sweep_fails_when_an_edge_misses_its_slot_or_a_signal_is_missing():
    wave, slots = sweep_wave([300e-12, 700e-12], [270e-12, 680e-12])
    with pytest.raises(fit.SlotTooShort):
        fit.measure_sweep(wave, [(start, 0.6e-9) for start, _ in slots], [(0, 31), (5, 0)], VDD)
    wave, slots = sweep_wave([300e-12], [270e-12])
    with pytest.raises(WaveError):
        fit.measure_sweep(wave, slots * 2, [(0, 31), (1, 31)], VDD)
    del wave["v(out)"]
    with pytest.raises(WaveError):
        fit.measure_sweep(wave, slots, [(0, 31)], VDD)


# DETECTOR, GUARD AND DIVIDER

def held_wave(flip, start, step, edge="rise", cycles=33, period=1.875e-9, garble=False):
    """ck, a d whose edge walks across ck's rising edge, and a held output that carries the decision of ck edge
    n from the falling edge after edge n+1 to the one after edge n+2, as pd does with hold high."""
    time = np.arange(0, (cycles + 4) * period, 0.5e-12)
    ck = clock(time, period, period)
    d = np.zeros_like(time)
    held = np.zeros_like(time)
    for index in range(cycles):
        ck_edge = (index + 1) * period
        skew = start + index * step
        if edge == "rise":
            d += clock(time, 100, ck_edge + skew) * (time < ck_edge + period / 2)
            level = 1 if skew < flip else 0
        else:
            d += VDD * (time > ck_edge - period / 2) * (time < ck_edge + skew)
            level = 1 if skew > flip else 0
        if garble and index == cycles - 3:
            level = 1 - level
        held[(time > ck_edge + 1.5 * period + 60e-12) & (time <= ck_edge + 2.5 * period + 60e-12)] = VDD * level
    return {"time": time, "v(ck)": ck, "v(d)": d, "v(q)": held}


def test_detector_skew_known_answer_and_sign():
    wave = held_wave(5e-12, -24e-12, 1.5e-12)
    assert fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "rise") == pytest.approx(5.25e-12, abs=0.8e-12)
    wave = held_wave(-7e-12, -24e-12, 1.5e-12)
    assert fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "rise") == pytest.approx(-6.75e-12, abs=0.8e-12)


def test_guard_skew_on_a_falling_edge():
    wave = held_wave(-20e-12, -48e-12, 2e-12, edge="fall", cycles=37)
    assert fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "fall") == pytest.approx(-19e-12, abs=0.8e-12)
    with pytest.raises(WaveError):
        fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "rise")


def test_detector_skew_fails_on_two_changes_no_change_or_no_decision():
    with pytest.raises(WaveError):
        fit.measure_skew(held_wave(5e-12, -24e-12, 1.5e-12, garble=True), "v(ck)", "v(d)", "v(q)", VDD, "rise")
    with pytest.raises(WaveError):
        fit.measure_skew(held_wave(50e-12, -24e-12, 1.5e-12), "v(ck)", "v(d)", "v(q)", VDD, "rise")
    wave = held_wave(5e-12, -24e-12, 1.5e-12)
    wave["v(q)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(WaveError):
        fit.held_decisions(wave, "v(ck)", "v(q)", VDD)


def divider_wave(period=1.25e-9, lead=1, spacing=8, cycles=30):
    time = np.arange(0, cycles * period, 1e-12)
    ck = clock(time, period, period)
    first = period + 3 * period
    clk_ctl = clock(time, spacing * period, first + 380e-12)
    hold = clock(time, spacing * period, first - lead * period + 330e-12, high=period)
    return {"time": time, "v(ck)": ck, "v(clk_ctl)": clk_ctl, "v(hold)": hold}


def test_divider_delays_and_hold_lead():
    result = fit.measure_divider(divider_wave(), "v(ck)", "v(clk_ctl)", "v(hold)", VDD)
    assert result.clock_rise == pytest.approx(380e-12, abs=0.75e-12)
    assert result.hold_rise == pytest.approx(330e-12, abs=0.75e-12)
    assert result.hold_lead == 1


def test_divider_by_four_or_a_missing_signal_fails():
    with pytest.raises(WaveError):
        fit.measure_divider(divider_wave(spacing=4), "v(ck)", "v(clk_ctl)", "v(hold)", VDD)
    with pytest.raises(WaveError):
        fit.measure_divider(divider_wave(), "v(ck)", "v(clk)", "v(hold)", VDD)


def test_stage_delays_per_edge_of_an_inverting_stage():
    period = 1.25e-9
    time = np.arange(0, 8 * period, 0.5e-12)
    source = clock(time, period, period, high=0.5 * period + 20e-12)
    # output low 42 ps after the input rises, high again 35 ps after it falls
    stage = VDD - clock(time, period, period + 42e-12, high=0.5 * period + 20e-12 - 42e-12 + 35e-12)
    rising, falling = fit.stage_delays({"time": time, "a": source, "b": stage}, "a", "b", VDD)
    assert rising == pytest.approx(42e-12, abs=0.3e-12)
    assert falling == pytest.approx(35e-12, abs=0.3e-12)


def test_divider_input_is_copied_from_the_cell():
    text = fit.divider_input()
    assert ".subckt divider_input in out vdd vss" in text
    assert text.count("sky130_fd_pr__") == 2


# VCD, BUS AND SETTLING

VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! b1 $end
$var wire 1 " b0 $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1"
#2000000
1!
0"
#3000000
x!
#3001000
1!
"""


def test_vcd_bus_history_msb_first(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(VCD)
    changes = measure.read_vcd(path)
    history = measure.bus_history(changes, ["b1", "b0"])
    assert [value for _, value in history] == [0, 1, 2, None, 2]
    assert [time for time, _ in history] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 3.001e-9], abs=1e-18)
    swapped = measure.bus_history(changes, ["b0", "b1"])
    assert [value for _, value in swapped] == [0, 2, 1, None, 1]


def test_vcd_missing_or_garbled_fails(tmp_path):
    with pytest.raises(WaveError):
        measure.read_vcd(tmp_path / "none.vcd")
    path = tmp_path / "b.vcd"
    path.write_text(VCD.replace('#2000000', '#2x00'))
    with pytest.raises(WaveError):
        measure.read_vcd(path)
    path.write_text(VCD.replace("1\"\n#2000000", "7\"\n#2000000"))
    with pytest.raises(WaveError):
        measure.read_vcd(path)


def walk(codes, release=10e-9, update=20e-9):
    return [(0.0, codes[0])] + [(release + (index + 1) * update, code) for index, code in enumerate(codes[1:])]


def test_settling_counts_cycles_to_the_first_update_of_the_held_pair():
    codes = [50, 49, 48, 47, 46] + [45, 44] * 5
    cycles, pair, held = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert pair == (44, 45)
    assert cycles == pytest.approx(5 * 20e-9 / 1.25e-9)
    assert held == 9


def test_settling_counts_from_the_first_arrival_across_a_single_excursion():
    codes = [50, 49, 48, 47, 46, 45, 44, 45, 46, 45] + [44, 45] * 5
    cycles, pair, _ = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert pair == (44, 45)
    assert cycles == pytest.approx(5 * 16)


def test_settling_restarts_after_a_longer_excursion():
    codes = [50, 49, 48, 47, 46, 45, 44, 45, 46, 47, 46] + [45, 44] * 5
    cycles, _, _ = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert cycles == pytest.approx(11 * 16)


def test_settling_takes_a_three_code_cycle_only_when_asked():
    codes = [50, 49, 48, 47, 46] + [45, 44, 45, 46] * 4
    with pytest.raises(WaveError):
        measure.settling(walk(codes), 10e-9, 1.25e-9)
    cycles, codes_held, held = measure.settling(walk(codes), 10e-9, 1.25e-9, widest=3)
    assert codes_held == (44, 45, 46) and held >= 8
    assert cycles == pytest.approx(4 * 16)
    # widest = 3 takes in the code the walk came from, so a pair must be tried first
    pair_codes = [50, 49, 48, 47, 46, 45] + [44, 45] * 5
    assert measure.settling(walk(pair_codes), 10e-9, 1.25e-9)[1] == (44, 45)
    assert measure.settling(walk(pair_codes), 10e-9, 1.25e-9, widest=3)[1] == (44, 45, 46)


def test_settling_fails_when_the_pair_is_not_held():
    with pytest.raises(WaveError):
        measure.settling(walk([50, 49, 48, 47, 46, 45, 44, 45, 44]), 10e-9, 1.25e-9)
    with pytest.raises(WaveError):
        measure.settling(walk(list(range(60, 40, -1))), 10e-9, 1.25e-9)
    with pytest.raises(WaveError):
        measure.settling(walk([50, None, 48] + [45, 44] * 5), 10e-9, 1.25e-9)


def test_farthest_picks_the_worst_in_either_order():
    assert measure.farthest([8, 9], 8) == 9
    assert measure.farthest([9, 8], 8) == 9
    assert measure.farthest([-3e-12, 1e-12], 0.0) == -3e-12
    assert measure.farthest([1e-12, -3e-12], 0.0) == -3e-12
    with pytest.raises(WaveError):
        measure.farthest([], 8)


def test_bus_program_sets_up_each_write_before_its_edge(tmp_path):
    path = tmp_path / "bus.txt"
    bus_program(path, [10e-9, 20e-9, 30e-9], 3e-9, [(1, 0x2, 0x1A5)])
    rows = [line.split() for line in path.read_text().splitlines()]
    column = {name: index + 1 for index, name in enumerate(BUS)}
    assert all(len(row) == len(BUS) + 1 for row in rows)

    def level(name, time):
        current = None
        for row in rows:
            if float(row[0]) <= time:
                current = row[column[name]]
        return current

    assert level("rst_n", 2e-9) == "0s" and level("rst_n", 4e-9) == "1s"
    assert level("we", 19.9e-9) == "1s" and level("we", 9.9e-9) == "0s" and level("we", 26e-9) == "0s"
    assert level("addr1", 19.9e-9) == "1s" and level("addr0", 19.9e-9) == "0s"
    assert sum(int(level(f"wdata{bit}", 19.9e-9)[0]) << bit for bit in range(16)) == 0x1A5
    with pytest.raises(ValueError):
        bus_program(tmp_path / "close.txt", [1e-9, 1.5e-9], 0.5e-9, [])


# MODEL SCENARIO

def scenario_changes(strobe_late=False):
    code = segment.code_word(4, 9)
    changes = {"locked": [(0.0, "0"), (700e-9, "1"), (2000e-9, "0"), (2900e-9, "1")],
               "cal_fail": [(0.0, "0")],
               "park": [(0.0, "1"), (690e-9, "0"), (2090e-9, "1"), (2890e-9, "0")],
               "ref_lost": [(0.0, "0"), (2090e-9, "1"), (2300e-9, "0")],
               "strobe": [(0.0, "0"), (800e-9, "1"), (800.9e-9, "0"), (1999e-9, "1"), (2001e-9, "0")],
               "ref_logic": [(time, "1" if index % 2 == 0 else "0")
                             for index, time in enumerate([1e-9 * n for n in range(1, 2001)]
                                                          + [1e-9 * n for n in range(2200, 3001)])]}
    if strobe_late:
        changes["strobe"] += [(2500e-9, "1"), (2500.5e-9, "0")]
    changes["strobe"] += [(2891e-9, "1"), (2891.5e-9, "0")]
    for bit in range(9):
        changes[f"d_mcode_a{bit}"] = [(0.0, "0"), (600e-9, str(code >> bit & 1))]
    return changes


def test_scenario_times_lock_loss_and_relock():
    found = measure_scenario(scenario_changes(), 1e-9)
    assert found.locked == pytest.approx(700e-9)
    assert found.lock_code == (4, 9)
    assert found.ref_stop == pytest.approx(2000e-9)
    assert found.ref_lost - found.ref_stop == pytest.approx(90e-9)
    assert found.ref_back == pytest.approx(2200e-9)
    assert found.relocked - found.ref_back == pytest.approx(700e-9)
    assert found.released == pytest.approx(2890e-9)
    assert found.strobe_high_while_parked is False


def test_scenario_allows_the_park_gate_delay_but_no_more():
    for fall, high in ((2090.005e-9, False), (2090.05e-9, True)):
        changes = scenario_changes()
        changes["strobe"] = sorted(changes["strobe"] + [(2089.999e-9, "1"), (fall, "0")])
        assert measure_scenario(changes, 1e-9).strobe_high_while_parked is high


def test_scenario_sees_a_strobe_pulse_while_parked():
    found = measure_scenario(scenario_changes(strobe_late=True), 1e-9)
    assert found.strobe_high_while_parked is True


def test_scenario_fails_on_a_missing_signal():
    changes = scenario_changes()
    del changes["ref_lost"]
    with pytest.raises(WaveError):
        measure_scenario(changes, 1e-9)


# TEN-CYCLE RUN

def ten_cycle_inputs(first=1, second=0, spacing=8, moved=8e-12, code_after=(3, 11), period=1.875e-9):
    """ref from edge 0, clk_ctl rising after ref edges 5 and 5 + spacing, pd_q taking each level before its
    clk_ctl edge, and the master moving by moved from edge 7 on."""
    edges = 16
    early = (bench.EXTRA_PULSES - 1) * period      # the loading pulses before edge 0
    time = np.arange(0, (edges + 1) * period + early, 1e-12)
    ref = clock(time, period, period)
    divided = np.zeros_like(time)
    for start in (6 * period + 300e-12, (6 + spacing) * period + 300e-12):
        divided[(time > start + early) & (time < start + early + 4 * period)] = VDD
    pd_q = np.zeros_like(time)
    pd_q[(time > 4.6 * period + early) & (time < 7 * period + early)] = VDD * first
    pd_q[(time > 12.6 * period + early) & (time < 14 * period + early)] = VDD * second
    master = np.zeros_like(time)
    for number in range(edges):
        launch = (number + 1) * period + early
        delay = period + 4e-12 + (moved if number >= 7 else 0.0)
        master = np.maximum(master, clock(time, 100, launch + delay, high=period / 2) * (time < launch + delay + period / 2))
    wave = {"time": time, "v(ref)": ref, "v(clk_ctl)": divided, "v(pd_q)": pd_q, "v(xip.master)": master}
    before, after = segment.code_word(3, 12), segment.code_word(*code_after)
    changes = {f"d_mcode_a{bit}": [(0.0, str(before >> bit & 1)), (6.3 * period + early, str(after >> bit & 1))]
               for bit in range(9)}
    return wave, changes


def test_ten_cycle_reads_decisions_count_and_correction():
    wave, changes = ten_cycle_inputs()
    result = bench.measure_ten_cycle(wave, changes, VDD, 5)
    assert (result.first_decision, result.second_decision) == (1, 0)
    assert result.ref_per_clk_ctl == 8
    assert result.code_after == (3, 11)
    assert result.master_after - result.master_before == pytest.approx(8e-12, abs=0.3e-12)
    assert result.passed((3, 12), (10, 20))


def test_ten_cycle_fails_on_a_swapped_sign_a_wrong_correction_or_a_wrong_count():
    wave, changes = ten_cycle_inputs(first=0, second=1)
    assert not bench.measure_ten_cycle(wave, changes, VDD, 5).passed((3, 12), (10, 20))
    wave, changes = ten_cycle_inputs(moved=-8e-12)
    assert not bench.measure_ten_cycle(wave, changes, VDD, 5).passed((3, 12), (10, 20))
    wave, changes = ten_cycle_inputs(spacing=4)
    result = bench.measure_ten_cycle(wave, changes, VDD, 5)
    assert result.ref_per_clk_ctl == 4 and not result.passed((3, 12), (10, 20))


def test_reference_steps_from_a_long_period_to_a_short_one():
    period = 1.25e-9
    first_rise = 9e-9 + bench.EXTRA_PULSES * period + 3e-9
    values = [float(word) for word in bench.reference_wave(VDD, 9e-9, first_rise, period, 40e-9).split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    rises = crossings(time, level, 0.5 * VDD, "rise")
    loading = rises[rises < first_rise - 1e-9]
    assert loading == pytest.approx(9e-9 + period * (np.arange(bench.EXTRA_PULSES) + 0.5), abs=1e-12)
    first = rises[rises > first_rise - 1e-9]
    spacing = np.diff(first)
    assert first[0] == pytest.approx(first_rise, abs=1e-12)
    assert spacing[:bench.STEP_EDGE] == pytest.approx(1.03 * period, abs=1e-13)
    assert spacing[bench.STEP_EDGE:] == pytest.approx(0.97 * period, abs=1e-13)


@pytest.mark.parametrize("first", [4, 5])
def test_ten_cycle_run_ends_after_the_second_hold_edge_and_before_another_ref_edge(first):
    period = 1.25e-9
    stop = bench.ten_cycle_stop(period, first)
    first_rise = bench.REFERENCE_FALL + bench.EXTRA_PULSES * period + bench.DAC_SETTLE
    values = [float(word) for word in bench.reference_wave(VDD, bench.REFERENCE_FALL, first_rise, period,
                                                           stop).split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    edges = bench.ref_edges(time, level, VDD)
    edges = edges[edges < stop]
    assert edges.size == first + bench.HOLD_SPACING + 1
    assert stop - edges[-1] > 0.45 * period


def test_ten_cycle_deck_holds_no_analysis_and_its_one_transient_carries_a_count(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    cells = spice.PARENTS
    netlist.write_text("".join((cells / f"{cell}.spice").read_text() for cell in
                               ["input_stage", "coarse_chain", "tap_mux", "fine_line", "code_latch", "code_filter",
                                "bias_ref", "pd", "div8", "strobe_buf"]))
    conditions = spice.Conditions(header, netlist, tmp_path, "tt", 1.8, 27.0, 533.333e6)
    monkeypatch.setattr(bench, "controller", lambda rename: "* controller")
    divider = bench.divider_states()[2]
    deck = bench.ten_cycle_deck(conditions, "tencycle", divider, 5)
    control = deck[deck.index(".control"):]
    assert "tran" not in control and "v(xip.xdiv.qb3)" in deck
    # every latch starts from a level, not from its balance point
    assert "v(xip.xseg3.xlatch.xfg0.m)=0" in deck and "v(xip.xseg0.selb0)=0" in deck
    commands = bench.ten_cycle_commands(conditions, "tencycle", 5)
    clear, limit, tran = commands[0].splitlines()
    assert clear == "delete all" and limit.startswith("stop after ") and tran.startswith("tran ")
    assert float(tran.split()[2]) == pytest.approx(bench.ten_cycle_stop(conditions.period, 5), rel=1e-5)
    assert any(command.startswith("wrdata tencycle.dat") for command in commands)


def test_ten_cycle_fails_on_a_missing_signal_or_no_decision():
    wave, changes = ten_cycle_inputs()
    del wave["v(pd_q)"]
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(wave, changes, VDD, 5)
    wave, changes = ten_cycle_inputs()
    wave["v(pd_q)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(wave, changes, VDD, 5)
    wave, changes = ten_cycle_inputs()
    del changes["d_mcode_a4"]
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(wave, changes, VDD, 5)


def model_wave(tmp_path, name, body, tran, probes):
    """Runs a behavioural deck (supplies and the shared digital models around body) and reads its probes."""
    deck = f"""model {name}
{spice.OPTIONS}
vdd vdd 0 {VDD}
vss vss 0 0
{behaviour.digital_models(VDD)}
{body}
.control
{tran}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {probes}
.endc
.end
"""
    (tmp_path / f"{name}.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=tmp_path, capture_output=True, check=True)
    return read_wrdata(tmp_path / f"{name}.dat")


# BEHAVIOURAL HALF

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_model_half_follows_its_equations_on_each_edge(tmp_path):
    half = segment.half_line(synthetic_line())
    codes = [(4, 17), (9, 0), (0, 31)]
    rows = [f"{index * 4e-9:.4e} " + " ".join("1s" if segment.code_word(*code) >> bit & 1 else "0s"
                                             for bit in range(8, -1, -1)) for index, code in enumerate(codes)]
    (tmp_path / "codes.txt").write_text("\n".join(rows) + "\n")
    body = f"""vin in 0 pulse(0 {VDD} 1n 40p 40p 1.96n 4n)
acodes [d8 d7 d6 d5 d4 d3 d2 d1 d0] codes
.model codes d_source input_file="codes.txt"
alevels [d8 d7 d6 d5 d4 d3 d2 d1 d0] [c8 c7 c6 c5 c4 c3 c2 c1 c0] levels
.model levels dac_bridge out_low=0 out_high={VDD} out_undef=0 t_rise=20p t_fall=20p
x1 in out c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss half_model
{behaviour.segment_model(half, VDD, "half_model", {"rise": 3e-12, "fall": 0.0})}"""
    wave = model_wave(tmp_path, "half", body, spice.transient(1.875e-9, 13e-9), "v(in) v(out)")
    rising = edge_delay(wave, "v(in)", "v(out)", VDD / 2)
    falling = edge_delay(wave, "v(in)", "v(out)", VDD / 2, "fall", "fall")
    # each code is taken at a rising output edge and used from the next falling one
    for index, code in enumerate(codes[:len(rising) - 1]):
        assert rising[index + 1] == pytest.approx(half.delay(*code, "rise") + 3e-12, abs=0.75e-12)
        assert falling[index + 1] == pytest.approx(half.delay(*code, "fall"), abs=0.75e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("fall_after_ck, pd_level, expected", [(-10e-12, 0, 1), (-30e-12, 0, 0), (-10e-12, 1, 0)])
def test_model_guard_samples_at_its_negative_skew_and_yields_to_pd(tmp_path, fall_after_ck, pd_level, expected):
    period = 1.25e-9
    body = f"""vhold hold 0 {VDD}
vpd pd 0 {pd_level * VDD}
vck ck 0 pulse(0 {VDD} 1n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})
vd d 0 pulse(0 {VDD} {1e-9 + fall_after_ck - period / 2:.4g} 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})
{behaviour.detector_model(VDD, period, -20e-12, "guard_model", qualified=True)}
x1 d ck hold pd q vdd vss guard_model"""
    wave = model_wave(tmp_path, "guard", body, "tran 10p 8n", "v(ck) v(q)")
    assert wave["v(q)"][-1] == pytest.approx(VDD * expected, abs=0.1)
    if expected == 0:
        assert np.max(wave["v(q)"]) < 0.1


def test_detector_return_threshold_walking_earlier():
    period, step = 1.875e-9, 1.5e-12
    wave = held_wave(-3e-12, 24e-12, -step)
    # walking from late to early the decisions run 0 ... 0 1 ... 1
    assert fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "rise", later=False) == pytest.approx(-3.75e-12, abs=0.3e-12)
    with pytest.raises(WaveError):
        fit.measure_skew(wave, "v(ck)", "v(d)", "v(q)", VDD, "rise")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("before, expected", [(-30e-12, 1), (30e-12, 0)])
def test_model_detector_keeps_its_last_decision_between_thresholds(tmp_path, before, expected):
    """d leads ck by before for four cycles and then lands between the two thresholds (+5 and -5 ps)."""
    period = 1.25e-9
    points = ["0 0"]
    for cycle in range(8):
        edge = 1e-9 + cycle * period + (before if cycle < 4 else 0.0)
        points += [f"{edge - 10e-12:.5g} 0", f"{edge + 10e-12:.5g} {VDD}",
                   f"{edge + period / 2 - 10e-12:.5g} {VDD}", f"{edge + period / 2 + 10e-12:.5g} 0"]
    body = f"""vhold hold 0 {VDD}
vck ck 0 pulse(0 {VDD} 0.99n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})
vd d 0 pwl({' '.join(points)})
{behaviour.detector_model(VDD, period, 5e-12, "detector_model", back=-5e-12)}
x1 d ck hold q vdd vss detector_model"""
    wave = model_wave(tmp_path, "detector", body, "tran 10p 12n", "v(ck) v(q)")
    assert wave["v(q)"][-1] == pytest.approx(VDD * expected, abs=0.1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_model_detector_resolves_a_level_held_inside_the_bridge_band(tmp_path):
    """d is late for two cycles, sits 2 mV above mid-rail for three, and then leads ck by 30 ps: a held level
    inside the bridge's band must not leave the decision stuck at 0."""
    period = 1.25e-9
    points = ["0 0", f"{1e-9 + 2 * period:.5g} 0", f"{1e-9 + 2 * period + 10e-12:.5g} {0.5 * VDD + 2e-3}",
              f"{1e-9 + 5 * period - 200e-12:.5g} {0.5 * VDD + 2e-3}", f"{1e-9 + 5 * period - 190e-12:.5g} 0"]
    for cycle in range(5, 10):
        edge = 1e-9 + cycle * period - 30e-12
        points += [f"{edge - 10e-12:.5g} 0", f"{edge + 10e-12:.5g} {VDD}",
                   f"{edge + period / 2 - 10e-12:.5g} {VDD}", f"{edge + period / 2 + 10e-12:.5g} 0"]
    body = f"""vhold hold 0 {VDD}
vck ck 0 pulse(0 {VDD} 0.99n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})
vd d 0 pwl({' '.join(points)})
{behaviour.detector_model(VDD, period, 5e-12, "detector_model", back=-5e-12)}
x1 d ck hold q vdd vss detector_model"""
    wave = model_wave(tmp_path, "detector", body, "tran 10p 14n", "v(ck) v(q)")
    assert wave["v(q)"][-1] == pytest.approx(VDD, abs=0.1)


def test_straddling_pair_of_a_three_code_cycle():
    line = synthetic_line()
    codes = ((3, 14), (3, 13), (3, 12))
    middle = line.master(3, 13)
    assert bench.straddling(line, codes, middle + 1e-12) == ((3, 13), (3, 12))
    assert bench.straddling(line, codes, middle - 1e-12) == ((3, 14), (3, 13))
    assert bench.straddling(line, codes[:2], 0.0) == codes[:2]


def test_scenario_needs_exactly_one_stop_of_ref():
    changes = scenario_changes()
    changes["ref_logic"] = [(1e-9 * n, "1" if n % 2 else "0") for n in range(1, 3001)]
    with pytest.raises(WaveError):
        measure_scenario(changes, 1e-9)
    assert measure_scenario(changes, 1e-9, loss=False).locked == pytest.approx(700e-9)


def test_reference_diode_is_copied_from_the_fine_line():
    text = fit.reference_diode("iref3")
    assert text.split()[1:3] == ["iref3", "iref3"]
    assert "sky130_fd_pr__nfet_01v8" in text


# FIT DECK SOURCES

def pwl_value(text, when):
    values = [float(word) for word in text.split()]
    return float(np.interp(when, values[0::2], values[1::2]))


def test_load_pulses_only_at_a_change_of_code():
    changes = [(0.5e-9, 17), (2.5e-9, 17), (5e-9, 18), (8e-9, 17)]
    slots = [(0.5e-9, 1e-9), (2.5e-9, 1e-9), (5.5e-9, 1e-9), (11e-9, 1e-9)]
    text = fit.load_pulses(changes, slots, VDD)
    assert pwl_value(text, 0.0) == VDD and pwl_value(text, 0.45e-9) == 0.0
    assert pwl_value(text, 2.5e-9) == 0.0
    assert pwl_value(text, 5.2e-9) == VDD and pwl_value(text, 5.5e-9) == 0.0
    assert pwl_value(text, 10.9e-9) == VDD and pwl_value(text, 11.1e-9) == 0.0


def test_code_levels_hold_the_first_code_from_time_zero():
    text = fit.pwl_levels([(0.5e-9, 1), (3e-9, 0)], VDD, level=1)
    assert pwl_value(text, 0.0) == VDD and pwl_value(text, 2.9e-9) == VDD and pwl_value(text, 3.1e-9) == 0.0


def test_refusal_agreement_of_two_acquisitions_in_either_order():
    period = 1.25e-9
    release = 25e-9
    def run(cycles, locked=None):
        return Scenario(release, cal_fail=None if cycles is None else release + cycles * period, locked=locked)
    error, same = bench.refusal_figures(run(400), run(420), period)
    assert error == pytest.approx(5.0) and same == 1
    error, same = bench.refusal_figures(run(420), run(400), period)
    assert error == pytest.approx(100 * 20 / 420) and same == 1
    # a lock in either run is no agreement, and a run without cal_fail gives no agreement at all
    assert bench.refusal_figures(run(400, locked=release + 100 * period), run(400), period) == (0.0, 0)
    assert bench.refusal_figures(run(None), run(400), period) == (100.0, 0)
    assert bench.refusal_figures(run(400), run(None), period) == (100.0, 0)
    with pytest.raises(WaveError):
        bench.refusal_figures(Scenario(release, cal_fail=release - period), run(400), period)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_model_divider_hold_crosses_at_its_fitted_delay_on_each_edge(tmp_path):
    period = 1.25e-9
    divider = fit.DividerFit(VDD, 400e-12, 420e-12, 330e-12, 350e-12, 60e-12, 1)
    body = f"""vck ck 0 pulse(0 {VDD} 1n 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})
{behaviour.divider_model(divider)}
x1 ck clk_ctl hold vdd vss divider_model"""
    wave = model_wave(tmp_path, "divider", body, "tran 1p 24n 0 1p", "v(ck) v(hold)")
    time = wave["time"]
    ck = crossings(time, wave["v(ck)"], VDD / 2, "rise")
    for edge, expected in (("rise", 330e-12), ("fall", 350e-12)):
        hold = crossings(time, wave["v(hold)"], VDD / 2, edge)
        assert hold.size >= 2
        delays = [event - ck[ck < event].max() for event in hold]
        assert delays == pytest.approx([expected] * len(delays), abs=1e-12)
    with pytest.raises(ValueError):
        behaviour.divider_model(fit.DividerFit(VDD, 400e-12, 420e-12, 30e-12, 350e-12, 60e-12, 1))


def test_codes_held_include_the_one_in_place_at_release():
    word = segment.code_word
    history = [(0.0, word(0, 0)), (2e-9, word(0, 31)), (30e-9, word(1, 31)), (40e-9, word(2, 31)), (50e-9, None)]
    assert bench.codes_held(history, 25e-9) == {(0, 31), (1, 31), (2, 31)}
    assert bench.codes_held(history, 25e-9, before=35e-9) == {(0, 31), (1, 31)}
    assert bench.codes_held(history[:2], 25e-9) == {(0, 31)}
    assert bench.codes_held([], 25e-9) == set()


def test_scenario_without_loss_finds_cal_fail_on_the_last_event():
    period = 1.25e-9
    ref = [(2e-9 + index * period / 2, str(index % 2 ^ 1)) for index in range(20)]
    changes = {"ref_logic": ref, "locked": [(0.0, "0")], "cal_fail": [(0.0, "0"), (962.7e-9, "1")]}
    found = measure_scenario(changes, period, loss=False)
    assert found.cal_fail == pytest.approx(962.7e-9) and found.locked is None
