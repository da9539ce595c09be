from pathlib import Path

import numpy as np
import pytest

from benches import line, line_window, waves

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9


def ramp(time, points):
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def carry_wave(close_first, close_second, moves):
    """Two taps low from 100 and 160 ps until the given rising times, enables crossing at moves."""
    time = np.arange(0, 1.2e-9, 1e-12)
    wave = {"time": time}
    for name, fall, rise in (("a", 100e-12, close_first), ("b", 160e-12, close_second)):
        wave[name] = ramp(time, [(0, 1.8), (fall - 15e-12, 1.8), (fall + 15e-12, 0),
                                 (rise - 15e-12, 0), (rise + 15e-12, 1.8), (1.2e-9, 1.8)])
    for index, when in enumerate(moves):
        wave[f"e{index}"] = ramp(time, [(0, 0), (when - 15e-12, 0), (when + 15e-12, 1.8), (1.2e-9, 1.8)])
    return wave


def enable_levels(taps, groups, vdd=1.8):
    levels = {}
    for tap in range(16):
        levels[f"sel{tap}"] = vdd if tap in taps else 0.0
        levels[f"selb{tap}"] = 0.0 if tap in taps else vdd
    for group in range(4):
        levels[f"grp{group}"] = vdd if group in groups else 0.0
        levels[f"grpb{group}"] = 0.0 if group in groups else vdd
    return levels


# RATE

def test_rate_defaults_to_800_mhz_and_follows_the_row():
    assert line_window.window_rate({}) == 800e6
    assert line_window.window_rate({"SIGNOFF_FCLK": " "}) == 800e6
    assert line_window.window_rate({"SIGNOFF_FCLK": "533.333e6"}) == pytest.approx(533.333e6)
    assert line_window.window_rate({"SIGNOFF_FCLK": "8e8"}) == 800e6


def test_rate_refuses_a_garbled_or_foreign_clock():
    for text in ("800MHz", "nan", "1.6e9", "266e6"):
        with pytest.raises(line.BenchError):
            line_window.window_rate({"SIGNOFF_FCLK": text})


# NETS

def test_latch_outputs_and_taps_follow_the_instances():
    text = (CASES / "window_segment.spice").read_text()
    outputs = line_window.latch_outputs(text)
    assert outputs["sel0"] == "s0" and outputs["selb15"] == "sb15"
    assert outputs["grp3"] == "g3" and outputs["grpb0"] == "gb0"
    assert outputs["f4"] == "d4" and outputs["f0"] == "d0"
    assert len(outputs) == 45
    assert line_window.tap_nets(text) == [f"a{tap}" for tap in range(16)]


def test_nets_refuse_a_missing_or_doubled_or_short_instance():
    text = (CASES / "window_segment.spice").read_text()
    with pytest.raises(line.BenchError):
        line_window.latch_outputs(text.replace("code_latch", "other_cell"))
    with pytest.raises(line.BenchError):
        line_window.latch_outputs(text + text.split("\n", 1)[1])
    with pytest.raises(line.BenchError):
        line_window.latch_outputs(text.replace(" d0 vdd vss code_latch", " vdd vss code_latch"))
    with pytest.raises(line.BenchError):
        line_window.tap_nets(text.replace("tap_mux", "nothing"))


# DECODE

def test_selected_taps_needs_both_gates_of_leaf_and_group():
    assert line_window.selected_taps(enable_levels({5}, {1}), 1.8) == [5]
    assert line_window.selected_taps(enable_levels({5}, {2}), 1.8) == []
    assert line_window.selected_taps(enable_levels(set(), {1}), 1.8) == []
    half_on = enable_levels({5}, {1})
    half_on["selb5"] = 1.8
    assert line_window.selected_taps(half_on, 1.8) == []
    assert line_window.selected_taps(enable_levels({4, 5}, {1}), 1.8) == [4, 5]


def test_no_tap_cases_counts_empty_and_missing_states():
    states = {1: [0], 2: [1], 3: [], 4: [0]}
    assert line_window.no_tap_cases(states, [[1, 2], [2, 3], [4, 5]]) == 2
    assert line_window.no_tap_cases(states, [[1, 2], [4]]) == 0


# MARGIN

def test_margin_known_window_either_tap_closing_first():
    moves = (500e-12, 650e-12)
    names = ["e0", "e1"]
    wave = carry_wave(725e-12, 785e-12, moves)
    assert line_window.margin(wave, names, "a", "b", 400e-12, 1.1e-9, 0.9) == pytest.approx(75e-12, abs=0.5e-12)
    assert line_window.margin(wave, names, "b", "a", 400e-12, 1.1e-9, 0.9) == pytest.approx(75e-12, abs=0.5e-12)
    wave = carry_wave(785e-12, 700e-12, moves)
    assert line_window.margin(wave, names, "a", "b", 400e-12, 1.1e-9, 0.9) == pytest.approx(50e-12, abs=0.5e-12)
    assert line_window.margin(wave, names, "b", "a", 400e-12, 1.1e-9, 0.9) == pytest.approx(50e-12, abs=0.5e-12)


def test_margin_negative_late_or_early():
    names = ["e0", "e1"]
    late = carry_wave(725e-12, 785e-12, (500e-12, 760e-12))
    assert line_window.margin(late, names, "a", "b", 400e-12, 1.1e-9, 0.9) == pytest.approx(-35e-12, abs=0.5e-12)
    early = carry_wave(725e-12, 785e-12, (130e-12, 300e-12))
    assert line_window.margin(early, names, "a", "b", 50e-12, 1.1e-9, 0.9) == pytest.approx(-30e-12, abs=0.5e-12)


def test_margin_from_a_wrdata_file():
    wave = waves.read_wrdata(CASES / "window_carry.dat")
    outputs = ["v(xseg.sel0)", "v(xseg.sel1)"]
    gap = line_window.margin(wave, outputs, "v(xseg.t0)", "v(xseg.t1)", 400e-12, 1e-9, 0.9)
    assert gap == pytest.approx(75e-12, abs=0.5e-12)


def test_margin_refuses_no_move_or_garbled_file():
    wave = carry_wave(725e-12, 785e-12, (500e-12,))
    with pytest.raises(line.BenchError):
        line_window.margin(wave, ["e0"], "a", "b", 600e-12, 1.1e-9, 0.9)
    with pytest.raises(waves.WaveError):
        line_window.margin(wave, ["e0", "missing"], "a", "b", 400e-12, 1.1e-9, 0.9)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "window_garbled.dat")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "window_absent.dat")


# SCHEDULE

def test_offset_to_capture_signed_against_the_nearest_edge():
    captures = [1.0e-9, 2.25e-9]
    assert line_window.offset_to_capture(2.20e-9, captures) == pytest.approx(-50e-12)
    assert line_window.offset_to_capture(2.30e-9, captures) == pytest.approx(50e-12)
    assert line_window.offset_to_capture(1.05e-9, captures) == pytest.approx(50e-12)
    with pytest.raises(line.BenchError):
        line_window.offset_to_capture(1e-9, [])


def test_schedule_alternates_the_carry_codes_with_the_sweep_ascending():
    changes = line_window.schedule(PERIOD)
    low, high = line_window.CARRY_UP
    assert [change[2:] for change in changes[:2]] == [(low, high), (high, low)]
    assert [change[1] for change in changes[2:]] == list(line_window.SWEEP)
    assert sorted(line_window.SWEEP) == list(line_window.SWEEP)
    assert [change[0] for change in changes] == list(range(line_window.FIRST_CHANGE,
                                                           line_window.FIRST_CHANGE + len(changes)))


def test_in_force_takes_a_late_change_one_edge_later():
    low, high = line_window.CARRY_UP
    changes = [(0, -100e-12, low, high), (1, 50e-12, high, low), (3, -10e-12, low, high)]
    assert line_window.in_force(changes, 0) == low
    assert line_window.in_force(changes, 1) == high
    assert line_window.in_force(changes, 2) == high
    assert line_window.in_force(changes, 3) == low
    assert line_window.in_force(changes, 4) == high


def test_code_sources_move_only_the_pins_that_differ():
    text = line_window.code_sources(line_window.schedule(PERIOD), PERIOD, 1.8)
    rows = [row.split() for row in text.splitlines() if row.startswith("vc")]
    pins = {words[0]: words for words in rows}
    assert sorted(pins) == sorted(f"vc{bit}" for bit in range(9))
    # (0, 0) to (1, 31) moves coarse Gray bit 0 (c5) and fine Gray bit 4 (c4) only
    for bit in range(9):
        moves = sum("{t" in word for word in pins[f"vc{bit}"])
        assert moves == (16 if bit in (4, 5) else 0), bit
    assert "vld lds" in text and "vprobe" in text
