import shutil
import subprocess

import numpy as np
import pytest

from benches import loop as bench
from benches.waves import WaveError
from model import behaviour, fit, measure, segment, spice
from model.loop import BUS, bus_program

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


# SEGMENT FIT

def synthetic_delays(fixed=150e-12, step=40e-12, fine_range=70e-12, lock=4, bump=None):
    bump = bump or {}
    rise = {}
    codes = [(k, f) for k in range(16) for f in (0, 31)] + [(lock, f) for f in range(32)]
    for k, f in codes:
        rise[(k, f)] = fixed + k * step + fine_range * segment.fine_shape(f) + bump.get((k, f), 0.0)
    fall = {code: value - 9e-12 for code, value in rise.items()}
    return rise, fall


def test_fit_recovers_the_line_and_every_measured_code():
    rise, fall = synthetic_delays(bump={(4, 17): 1.5e-12, (9, 0): -2e-12})
    line = segment.fit_segment(rise, fall, 40e-12, 4)
    assert line.coarse_step == pytest.approx(40e-12, rel=0.02)
    assert line.fine_range == pytest.approx(70e-12, rel=0.02)
    assert line.fixed == pytest.approx(150e-12, rel=0.02)
    assert line.fall_offset == pytest.approx(-9e-12, abs=1e-15)
    for code, value in rise.items():
        assert line.delay(*code) == pytest.approx(value, abs=1e-16)
    assert line.delay(4, 17) - line.delay(4, 18) > line.delay(4, 18) - line.delay(4, 19)


def test_fit_refuses_a_missing_code_or_a_negative_delay():
    rise, fall = synthetic_delays()
    del rise[(7, 0)]
    with pytest.raises(ValueError):
        segment.fit_segment(rise, fall, 40e-12, 4)
    rise, fall = synthetic_delays()
    rise[(4, 3)] = -1e-12
    with pytest.raises(ValueError):
        segment.fit_segment(rise, fall, 40e-12, 4)


def test_carry_codes_keep_the_delay():
    rise, fall = synthetic_delays()
    line = segment.fit_segment(rise, fall, 40e-12, 4)
    fine_up, fine_down = line.carry_codes()
    assert abs(line.delay(5, fine_up) - line.delay(4, 0)) < 3e-12
    assert abs(line.delay(3, fine_down) - line.delay(4, 31)) < 3e-12
    assert segment.fine_shape(fine_up) == pytest.approx(1 - 40 / 70, abs=0.05)


def test_lock_pair_straddles_the_period_and_preset_is_64ps_early():
    rise, fall = synthetic_delays()
    line = segment.fit_segment(rise, fall, 40e-12, 4)
    period = 1 / 533.333e6
    low, high = segment.lock_pair(line, period, line.carry_codes())
    assert line.master(*low) < period < line.master(*high)
    preset = segment.preset_code(line, (low, high), -64e-12, line.carry_codes(), period)
    assert preset[0] == low[0] and preset[1] > low[1]
    middle = 0.5 * (line.master(*low) + line.master(*high))
    assert line.master(*preset) - middle == pytest.approx(-64e-12, abs=6e-12)
    assert segment.acquisition_coarse([line.delay(k, 31) for k in range(16)], period / 4) == 7


# SWEEP AND DIVIDER MEASUREMENT

def sweep_wave(delays, falls, slot=2e-9):
    time = np.arange(0, slot * (len(delays) + 1), 1e-12)
    value_in = np.zeros_like(time)
    value_out = np.zeros_like(time)
    slots = []
    for index, (rising, falling) in enumerate(zip(delays, falls)):
        start = (index + 0.5) * slot
        slots.append((start, slot / 2))
        value_in += clock(time, 10, start, high=0.4e-9) * (time < start + slot / 2)
        value_out += clock(time, 10, start + rising, high=0.4e-9 + falling - rising) * (time < start + slot)
    return {"time": time, "v(in)": value_in, "v(out)": value_out}, slots


def test_sweep_measures_rising_and_falling_delays_apart():
    wave, slots = sweep_wave([300e-12, 520e-12], [270e-12, 480e-12])
    rise, fall, edge = fit.measure_sweep(wave, slots, [(0, 31), (5, 0)], VDD)
    assert rise[(0, 31)][0] == pytest.approx(300e-12, abs=0.2e-12)
    assert rise[(5, 0)][0] == pytest.approx(520e-12, abs=0.2e-12)
    assert fall[(5, 0)][0] == pytest.approx(480e-12, abs=0.2e-12)
    assert edge == pytest.approx(0.8 * 40e-12, abs=1e-12)


def test_sweep_fails_when_an_edge_misses_its_slot():
    wave, slots = sweep_wave([300e-12, 700e-12], [270e-12, 680e-12])
    with pytest.raises(fit.SlotTooShort):
        fit.measure_sweep(wave, [(start, 0.6e-9) for start, _ in slots], [(0, 31), (5, 0)], VDD)
    wave, slots = sweep_wave([300e-12], [270e-12])
    with pytest.raises(WaveError):
        fit.measure_sweep(wave, slots * 2, [(0, 31), (1, 31)], VDD)


def divider_wave(period=1.25e-9, lead=1, spacing=8, cycles=30):
    time = np.arange(0, cycles * period, 1e-12)
    ck = clock(time, period, period)
    first = period + 3 * period
    clk_ctl = clock(time, spacing * period, first + 380e-12)
    hold = clock(time, spacing * period, first - lead * period + 330e-12, high=period)
    return {"time": time, "v(ck)": ck, "v(clk_ctl)": clk_ctl, "v(hold)": hold}


def test_divider_delays_and_hold_lead():
    result = fit.measure_divider(divider_wave(), VDD)
    assert result.clock_rise == pytest.approx(380e-12, abs=0.75e-12)
    assert result.hold_rise == pytest.approx(330e-12, abs=0.75e-12)
    assert result.hold_fall == pytest.approx(330e-12, abs=0.75e-12)
    assert result.hold_lead == 1


def test_divider_by_four_fails():
    with pytest.raises(WaveError):
        fit.measure_divider(divider_wave(spacing=4), VDD)


# VCD AND SETTLING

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
    period = 1.25e-9
    cycles, pair, held = measure.settling(walk(codes), 10e-9, period)
    assert pair == (44, 45)
    assert cycles == pytest.approx(5 * 20e-9 / period)
    assert held == 9


def test_settling_from_above_gives_the_same_pair():
    codes = [38, 39, 40, 41, 42, 43] + [44, 45] * 5
    cycles, pair, _ = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert pair == (44, 45)
    assert cycles == pytest.approx(6 * 16)


def test_settling_counts_from_the_first_arrival_across_a_single_excursion():
    codes = [50, 49, 48, 47, 46, 45, 44, 45, 46, 45] + [44, 45] * 5
    cycles, pair, _ = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert pair == (44, 45)
    assert cycles == pytest.approx(5 * 16)


def test_settling_restarts_after_a_longer_excursion():
    codes = [50, 49, 48, 47, 46, 45, 44, 45, 46, 47, 46] + [45, 44] * 5
    cycles, pair, _ = measure.settling(walk(codes), 10e-9, 1.25e-9)
    assert pair == (44, 45)
    assert cycles == pytest.approx(11 * 16)


def test_settling_fails_when_the_pair_is_not_held():
    with pytest.raises(WaveError):
        measure.settling(walk([50, 49, 48, 47, 46, 45, 44, 45, 44]), 10e-9, 1.25e-9)
    with pytest.raises(WaveError):
        measure.settling(walk(list(range(60, 40, -1))), 10e-9, 1.25e-9)
    with pytest.raises(WaveError):
        measure.settling(walk([50, None, 48] + [45, 44] * 5), 10e-9, 1.25e-9)


# TEN-CYCLE DECISIONS AND COUNT

def ten_cycle_wave(decisions, period=1.25e-9, spacing=8, first_divided=1):
    edges = len(decisions)
    time = np.arange(0, (edges + 2) * period, 1e-12)
    ref = clock(time, period, period)
    sample = np.zeros_like(time)
    for index, level in enumerate(decisions):
        edge = (index + 1) * period
        sample[(time > edge + 150e-12) & (time <= edge + period + 150e-12)] = VDD * level
    divided = clock(time, spacing * period, first_divided * period + 380e-12)
    master = clock(time, period, 2 * period + 7e-12)
    return {"time": time, "v(ref)": ref, "v(xip.xpd.sample)": sample, "v(clk_ctl)": divided, "v(xip.master)": master}


def test_ten_cycle_passes_on_both_signs_and_eight_edges():
    result = bench.measure_ten_cycle(ten_cycle_wave([1] * 5 + [0] * 5), VDD)
    assert (result.low_added, result.low_cycles) == (4, 4)
    assert (result.high_removed, result.high_cycles) == (4, 4)
    assert result.ref_per_clk_ctl == [8]
    assert result.low_master == pytest.approx(1.25e-9 + 7e-12, abs=0.2e-12)
    assert result.passed


def test_ten_cycle_fails_on_a_swapped_sign_or_a_divide_by_four():
    swapped = bench.measure_ten_cycle(ten_cycle_wave([0] * 5 + [1] * 5), VDD)
    assert swapped.low_added == 0 and swapped.high_removed == 0 and not swapped.passed
    by_four = bench.measure_ten_cycle(ten_cycle_wave([1] * 5 + [0] * 5, spacing=4), VDD)
    assert by_four.ref_per_clk_ctl == [4, 4] and not by_four.passed


def test_ten_cycle_fails_on_a_missing_signal_or_no_decision():
    wave = ten_cycle_wave([1] * 5 + [0] * 5)
    del wave["v(xip.xpd.sample)"]
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(wave, VDD)
    wave = ten_cycle_wave([1] * 5 + [0] * 5)
    wave["v(xip.xpd.sample)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(wave, VDD)
    with pytest.raises(WaveError):
        bench.measure_ten_cycle(ten_cycle_wave([1] * 3), VDD)


def test_farthest_picks_the_worst_in_either_order():
    assert measure.farthest([8, 9], 8) == 9
    assert measure.farthest([9, 8], 8) == 9
    assert measure.farthest([7, 8], 8) == 7
    assert measure.farthest([-3e-12, 1e-12], 0.0) == -3e-12
    assert measure.farthest([1e-12, -3e-12], 0.0) == -3e-12
    with pytest.raises(WaveError):
        measure.farthest([], 8)
    with pytest.raises(WaveError):
        measure.farthest([8, float("nan")], 8)


# REGISTER BUS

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
    data = sum(int(level(f"wdata{bit}", 19.9e-9)[0]) << bit for bit in range(16))
    assert data == 0x1A5
    assert level("clk_reg", 20e-9) == "1s" and level("clk_reg", 25.1e-9) == "0s"


# BEHAVIOURAL SEGMENT

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_model_segment_delay_follows_its_table(tmp_path):
    rise, fall = synthetic_delays()
    line = segment.fit_segment(rise, fall, 40e-12, 4)
    codes = [(4, 17), (9, 0), (0, 31)]
    rows = [f"{index * 4e-9:.4e} " + " ".join("1s" if segment.code_word(*code) >> bit & 1 else "0s"
                                             for bit in range(8, -1, -1)) for index, code in enumerate(codes)]
    (tmp_path / "codes.txt").write_text("\n".join(rows) + "\n")
    deck = f"""model segment
{spice.OPTIONS}
vdd vdd 0 {VDD}
vss vss 0 0
vin in 0 pulse(0 {VDD} 1n 40p 40p 1.6n 4n)
{behaviour.digital_models(VDD)}
acodes [c8 c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source input_file="codes.txt"
x1 in out c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss segment_model
{behaviour.segment_model(line, VDD)}
.control
{spice.transient(1.875e-9, 13e-9)}
set wr_singlescale
set wr_vecnames
wrdata segment.dat v(in) v(out)
.endc
.end
"""
    (tmp_path / "segment.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "segment.cir"], cwd=tmp_path, capture_output=True, check=True)
    from benches.waves import read_wrdata, edge_delay
    wave = read_wrdata(tmp_path / "segment.dat")
    rising = edge_delay(wave, "v(in)", "v(out)", VDD / 2)
    falling = edge_delay(wave, "v(in)", "v(out)", VDD / 2, "fall", "fall")
    # the first edge runs at the latch's power-up code, each later one at the code loaded before it
    for index, code in enumerate(codes[:len(rising) - 1]):
        assert rising[index + 1] == pytest.approx(line.delay(*code), abs=0.75e-12)
        assert falling[index + 1] == pytest.approx(line.delay(*code) + line.fall_offset, abs=0.75e-12)


# DETECTOR SKEW

def skew_wave(flip, start=-24e-12, step=1.5e-12, cycles=33, period=1.875e-9, garble=False):
    time = np.arange(0, (cycles + 2) * period, 0.5e-12)
    ck = clock(time, period, period)
    d = np.zeros_like(time)
    sample = np.zeros_like(time)
    for index in range(cycles):
        edge = (index + 1) * period
        skew = start + index * step
        d += clock(time, 100, edge + skew) * (time < edge + period / 2)
        level = 1 if skew < flip else 0
        if garble and index == cycles - 3:
            level = 1
        sample[(time > edge + 100e-12) & (time <= edge + period + 100e-12)] = VDD * level
    return {"time": time, "v(ck)": ck, "v(d)": d, "v(xpd.sample)": sample}


def test_detector_skew_known_answer_and_sign():
    assert fit.measure_skew(skew_wave(5e-12), VDD) == pytest.approx(5.25e-12, abs=0.8e-12)
    assert fit.measure_skew(skew_wave(-7e-12), VDD) == pytest.approx(-6.75e-12, abs=0.8e-12)


def test_detector_skew_fails_on_two_changes_or_no_change():
    with pytest.raises(WaveError):
        fit.measure_skew(skew_wave(5e-12, garble=True), VDD)
    with pytest.raises(WaveError):
        fit.measure_skew(skew_wave(50e-12), VDD)


def test_bus_program_refuses_edges_closer_than_one_ns(tmp_path):
    with pytest.raises(ValueError):
        bus_program(tmp_path / "bus.txt", [1e-9, 1.5e-9], 0.5e-9, [])
