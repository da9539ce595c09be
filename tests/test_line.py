from pathlib import Path

import numpy as np
import pytest

from benches import line, waves

CASES = Path(__file__).resolve().parent / "cases"


# DELAYS

def inverted_pulse(fall_delay, rise_delay, step=0.5e-12):
    """din pulses high from 100 to 700 ps; out answers inverted after the given delays."""
    time = np.arange(0, 2e-9, step)
    source = np.interp(time, [0, 100e-12, 130e-12, 700e-12, 730e-12, 2e-9], [0, 0, 1.8, 1.8, 0, 0])
    fall_at, rise_at = 100e-12 + fall_delay, 700e-12 + rise_delay
    target = np.interp(time, [0, fall_at, fall_at + 30e-12, rise_at, rise_at + 30e-12, 2e-9],
                       [1.8, 1.8, 0, 0, 1.8, 1.8])
    return {"time": time, "a": source, "b": target}


def test_inverting_delays_known_edges_in_both_orders():
    rise, fall = line.inverting_delays(inverted_pulse(fall_delay=60e-12, rise_delay=40e-12), "a", "b", 0.9)
    assert rise == pytest.approx(40e-12, abs=0.05e-12)
    assert fall == pytest.approx(60e-12, abs=0.05e-12)
    rise, fall = line.inverting_delays(inverted_pulse(fall_delay=40e-12, rise_delay=60e-12), "a", "b", 0.9)
    assert (rise, fall) == (pytest.approx(60e-12, abs=0.05e-12), pytest.approx(40e-12, abs=0.05e-12))


def test_inverting_delays_longer_than_the_pulse():
    rise, fall = line.inverting_delays(inverted_pulse(fall_delay=900e-12, rise_delay=950e-12), "a", "b", 0.9)
    assert rise == pytest.approx(950e-12, abs=0.05e-12)
    assert fall == pytest.approx(900e-12, abs=0.05e-12)


def test_inverting_delays_refuse_a_path_that_does_not_invert():
    wave = inverted_pulse(60e-12, 40e-12)
    wave["b"] = 1.8 - wave["b"]
    with pytest.raises(line.BenchError):
        line.inverting_delays(wave, "a", "b", 0.9)


def test_inverting_delays_refuse_a_missing_edge():
    wave = inverted_pulse(60e-12, 40e-12)
    wave["b"] = np.where(wave["time"] > 400e-12, 0.0, wave["b"])
    with pytest.raises(line.BenchError):
        line.inverting_delays(wave, "a", "b", 0.9)
    with pytest.raises(waves.WaveError):
        line.inverting_delays(wave, "a", "c", 0.9)


def test_inverting_delays_from_a_wrdata_file():
    wave = waves.read_wrdata(CASES / "line_pulse.dat")
    rise, fall = line.inverting_delays(wave, "v(din)", "v(out)", 0.9)
    assert rise == pytest.approx(300e-12, abs=0.5e-12)
    assert fall == pytest.approx(250e-12, abs=0.5e-12)


def test_split_is_the_largest_difference_either_way():
    assert line.split([300e-12, 310e-12], [305e-12, 298e-12]) == pytest.approx(12e-12)
    assert line.split([305e-12, 298e-12], [300e-12, 310e-12]) == pytest.approx(12e-12)


def test_split_refuses_unequal_or_missing_codes():
    with pytest.raises(line.BenchError):
        line.split([300e-12, 310e-12], [305e-12])
    with pytest.raises(line.BenchError):
        line.split([], [])
    with pytest.raises(line.BenchError):
        line.split([300e-12, np.nan], [305e-12, 298e-12])


# STEPS

def test_fine_steps_known_line():
    fine = np.arange(32)
    delays = 100e-12 + 80e-12 * (62 / (31 + fine) - 1)
    steps = line.fine_steps(delays)
    assert steps.max() == pytest.approx(80e-12 * (62 / 31 - 62 / 32), rel=1e-9)
    assert steps.min() == pytest.approx(80e-12 * (62 / 61 - 62 / 62), rel=1e-9)
    assert steps.argmax() == 0 and steps.argmin() == 30


def test_fine_steps_catch_a_reversed_step_in_either_order():
    delays = np.linspace(300e-12, 200e-12, 32)
    delays[16] = delays[14]
    assert line.fine_steps(delays).min() < 0
    assert line.fine_steps(delays[::-1]).max() > 0 and line.fine_steps(delays[::-1]).min() < 0


def test_step_extremes_take_the_worst_edge_in_either_order():
    rise, fall = [3.1e-12, 5.9e-12, 1.4e-12], [2.2e-12, 6.3e-12, 1.9e-12]
    assert line.step_extremes(rise, fall) == (pytest.approx(1.4e-12), pytest.approx(6.3e-12))
    assert line.step_extremes(fall, rise) == (pytest.approx(1.4e-12), pytest.approx(6.3e-12))
    with pytest.raises(line.BenchError):
        line.step_extremes([], fall)
    with pytest.raises(line.BenchError):
        line.step_extremes([np.nan], fall)


def test_fine_steps_wrong_length_fails():
    with pytest.raises(line.BenchError):
        line.fine_steps(np.zeros(31))


def test_coarse_steps_pick_the_largest_in_either_order():
    delays = 100e-12 + 38e-12 * np.arange(16)
    delays[9:] += 7e-12
    steps = line.coarse_steps(delays)
    assert steps.max() == pytest.approx(45e-12)
    assert steps.min() == pytest.approx(38e-12)
    reversed_steps = line.coarse_steps(delays[::-1])
    assert reversed_steps.min() == pytest.approx(-45e-12)


def test_coarse_steps_wrong_length_fails():
    with pytest.raises(line.BenchError):
        line.coarse_steps(np.zeros(15))


# SETTLING

def exponential_step(tau, start=1e-9, step=1e-12, rise=0.1):
    time = np.arange(0, 5e-9, step)
    value = 0.8 + rise * (1 - np.exp(-np.clip(time - start, 0, None) / tau)) * (time > start)
    return time, value


def test_settle_time_of_a_known_exponential():
    tau = 40e-12
    time, value = exponential_step(tau)
    found = line.settle_time(time, value, 1e-9, 4.9e-9, band=0.02)
    assert found == pytest.approx(tau * np.log(50), abs=2e-12)


def test_settle_time_same_for_a_falling_step():
    tau = 40e-12
    time, value = exponential_step(tau, rise=-0.1)
    found = line.settle_time(time, value, 1e-9, 4.9e-9, band=0.02)
    assert found == pytest.approx(tau * np.log(50), abs=2e-12)


def test_settle_time_slower_node_is_longer():
    time, fast = exponential_step(40e-12)
    _, slow = exponential_step(80e-12)
    assert line.settle_time(time, slow, 1e-9, 4.9e-9) == pytest.approx(
        2 * line.settle_time(time, fast, 1e-9, 4.9e-9), rel=0.05)


def test_settle_time_without_a_step_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(line.BenchError):
        line.settle_time(time, np.full(time.size, 0.8), 1e-9, 4.9e-9)


def test_settle_time_unsettled_fails():
    time, value = exponential_step(2e-9)
    with pytest.raises(line.BenchError):
        line.settle_time(time, value, 1e-9, 4.9e-9)


# SENSITIVITIES AND EDGES

def test_relative_sensitivity_sign_and_size():
    assert line.relative_sensitivity(101.6, 98.4, 100, 0.99, 1.01, 1.0) == pytest.approx(-1.6)
    assert line.relative_sensitivity(98.4, 101.6, 100, 0.99, 1.01, 1.0) == pytest.approx(1.6)


def test_relative_sensitivity_bad_input_fails():
    with pytest.raises(line.BenchError):
        line.relative_sensitivity(1, 2, 0, 0.99, 1.01, 1.0)
    with pytest.raises(line.BenchError):
        line.relative_sensitivity(1, 2, 1.5, 1.0, 1.0, 1.0)


def test_edge_time_of_a_known_ramp():
    time = np.arange(0, 1e-9, 0.1e-12)
    value = np.interp(time, [0, 200e-12, 300e-12, 1e-9], [0, 0, 1.8, 1.8])
    assert line.edge_time(time, value, 1.8) == pytest.approx(60e-12, abs=0.1e-12)


def test_edge_time_of_a_falling_ramp():
    time = np.arange(0, 1e-9, 0.1e-12)
    value = np.interp(time, [0, 200e-12, 400e-12, 1e-9], [1.8, 1.8, 0, 0])
    assert line.edge_time(time, value, 1.8, "fall") == pytest.approx(120e-12, abs=0.1e-12)
    assert line.edge_time(time, 1.8 - value, 1.8, "rise") == pytest.approx(120e-12, abs=0.1e-12)


def test_edge_time_without_an_edge_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(line.BenchError):
        line.edge_time(time, np.zeros(time.size), 1.8)


def test_largest_magnitude_keeps_the_sign():
    assert line.largest_magnitude([-1.6, 0.9]) == pytest.approx(-1.6)
    assert line.largest_magnitude([0.9, -1.6]) == pytest.approx(-1.6)
    assert line.largest_magnitude([1.7, -1.6]) == pytest.approx(1.7)
    with pytest.raises(line.BenchError):
        line.largest_magnitude([])


# RANGE

def test_fine_range_takes_the_smaller_edge_in_either_order():
    assert line.fine_range(90.0, 75.0, 60.0) == pytest.approx(1.25)
    assert line.fine_range(75.0, 90.0, 60.0) == pytest.approx(1.25)
    with pytest.raises(line.BenchError):
        line.fine_range(90.0, 75.0, 0.0)


# CODES AND CONDITIONS

def test_gray_codes():
    assert line.gray(0, 5) == [0, 0, 0, 0, 0]
    assert line.gray(31, 5) == [1, 0, 0, 0, 0]
    assert line.gray(5, 4) == [0, 1, 1, 1]
    assert line.segment_code(1, 16) == [0, 0, 0, 1, 1, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        line.gray(16, 4)


def test_path_levels_one_hot_by_tap_number():
    levels = dict(line.path_levels(6, 20))
    assert [levels[f"s{tap}"] for tap in range(16)] == [int(tap == 6) for tap in range(16)]
    assert [levels[f"g{group}"] for group in range(4)] == [0, 1, 0, 0]
    assert [levels[f"b{bit}"] for bit in range(5)] == [0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        line.path_levels(16, 0)


def test_conditions_need_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environ = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": "",
    }
    assert line.conditions(environ)["sample"] is False
    assert line.conditions({**environ, "SIGNOFF_SEED": "3"})["sample"] is True
    with pytest.raises(line.BenchError):
        line.conditions({key: value for key, value in environ.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(line.BenchError):
        line.conditions({**environ, "SIGNOFF_VDD": "1.8V"})
    with pytest.raises(line.BenchError):
        line.conditions({**environ, "SIGNOFF_HEADER": str(tmp_path / "none.spice")})


def test_low_passives_swaps_both_and_refuses_a_header_without_them():
    text = ".include x/parameters_res_high.spice\n.include x/rescap/res_high__cap_high.spice\n"
    swapped = line.low_passives(text)
    assert "res_low__cap_low" in swapped and "high" not in swapped
    with pytest.raises(line.BenchError):
        line.low_passives(".include x/parameters_res_nom.spice\n")
