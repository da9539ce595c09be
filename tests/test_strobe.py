import numpy as np
import pytest

from benches import strobe, waves

VDD = 1.8
PERIOD = 1.25e-9


def ramp(edges, stop, step=1e-12, edge=30e-12, start_level=0.0):
    """A full-swing wave with a linear edge centred on each given time."""
    time = np.arange(0, stop, step)
    corners_t, corners_v, level = [0.0], [start_level], start_level
    for moment in edges:
        new = VDD - level
        corners_t += [moment - edge / 2, moment + edge / 2]
        corners_v += [level, new]
        level = new
    corners_t.append(stop)
    corners_v.append(level)
    return time, np.interp(time, corners_t, corners_v)


def inverting_pair(rise_delay, fall_delay, pulses=4):
    """dqs pulses and a slave that falls rise_delay after each dqs rise and rises fall_delay after each fall."""
    dqs_edges, out_edges = [], []
    for pulse in range(pulses):
        rise = 1e-9 + pulse * PERIOD
        dqs_edges += [rise, rise + PERIOD / 2]
        out_edges += [rise + rise_delay, rise + PERIOD / 2 + fall_delay]
    stop = 1e-9 + (pulses + 1) * PERIOD
    time, dqs = ramp(dqs_edges, stop)
    _, slave = ramp(out_edges, stop, start_level=VDD)
    return time, dqs, slave


# CODES

def test_s_fine_ends_and_middle():
    assert strobe.s_fine(0) == pytest.approx(1.0)
    assert strobe.s_fine(31) == pytest.approx(0.0)
    assert strobe.s_fine(16) == pytest.approx(62 / 47 - 1)


def test_equal_delay_codes_follow_the_ratio():
    fine_up, fine_down = strobe.equal_delay_codes(0.69)
    assert abs(strobe.s_fine(fine_up) - 0.31) < 0.02
    assert abs(strobe.s_fine(fine_down) - 0.69) < 0.02
    assert fine_up > fine_down
    wider_up, wider_down = strobe.equal_delay_codes(0.4)
    assert wider_up < fine_up and wider_down > fine_down


def test_equal_delay_codes_refuse_a_range_short_of_a_step():
    with pytest.raises(strobe.BenchError):
        strobe.equal_delay_codes(1.1)
    with pytest.raises(strobe.BenchError):
        strobe.equal_delay_codes(-0.2)


def test_lock_coarse_known_codes_and_limits():
    assert strobe.lock_coarse(282e-12, 61e-12, 1 / 533.333e6) == 3
    assert strobe.lock_coarse(282e-12, 61e-12, 1 / 800e6) == 1
    assert strobe.lock_coarse(480e-12, 80e-12, 1 / 800e6) == 1
    assert strobe.lock_coarse(10e-12, 10e-12, 1 / 533.333e6) == 15
    with pytest.raises(strobe.BenchError):
        strobe.lock_coarse(282e-12, 0.0, 1 / 800e6)


def test_line_fit_from_three_codes():
    fit = strobe.LineFit.from_codes({(0, 31): 300e-12, (1, 31): 360e-12, (0, 0): 390e-12})
    assert fit.step == pytest.approx(60e-12)
    assert fit.span == pytest.approx(90e-12)
    assert fit.delay((3, 31)) == pytest.approx(480e-12)
    assert fit.delay((0, 16)) == pytest.approx(300e-12 + 90e-12 * (62 / 47 - 1))


# STIMULUS

def test_pwl_centres_each_edge_and_keeps_the_last_level():
    text = strobe.pwl([(1e-9, 1), (2e-9, 0)], 0, VDD, 50e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1:5] == pytest.approx([0.975e-9, 1.025e-9, 1.975e-9, 2.025e-9])
    assert levels[1:5] == pytest.approx([0, VDD, VDD, 0])
    assert levels[-1] == 0 and times[-1] > 2.025e-9


def test_pwl_refuses_edges_that_overlap():
    with pytest.raises(strobe.BenchError):
        strobe.pwl([(1e-9, 1), (1.02e-9, 0)], 0, VDD, 50e-12)


def test_bit_transitions_skew_about_the_change():
    changes = [(10e-9, (1, 16))]
    for bit, moment, level in ((8, 9.96e-9, 0), (5, 9.99e-9, 1), (0, 10.04e-9, 0)):
        [(found, found_level)] = strobe.bit_transitions(changes, bit, skew=10e-12)
        assert found == pytest.approx(moment, abs=1e-15) and found_level == level


def test_build_changes_lands_each_change_on_the_sampling_edge():
    bursts = strobe.ci_bursts(3, 16, 6)
    line = strobe.build_changes(PERIOD, bursts, lambda code: 400e-12 + 60e-12 * code[0], 1)
    rises = sorted(time for time, level in line.dqs if level == 1)
    assert line.unparked_pulses == len(rises) == 2 * strobe.LEAD_PULSES + 4 * strobe.PULSES_PER_CHANGE
    first = line.changes[0]
    assert first.old == (2, 0) and first.new == (3, 16)
    assert first.time == pytest.approx(rises[strobe.LEAD_PULSES] + 400e-12 + 120e-12)
    second = line.changes[1]
    assert second.time == pytest.approx(rises[strobe.LEAD_PULSES + strobe.PULSES_PER_CHANGE] + 400e-12 + 180e-12)
    names = [window.name for window in line.windows]
    assert names == ["sld load", "carry up", "coarse down", "coarse up", "sld load", "carry down"]
    assert line.sld[0] == (0.0, 1) and line.park[-1][1] == 1


def test_build_changes_refuses_a_chain_that_does_not_follow_on():
    bursts = [((2, 0), [strobe.Change("carry up", (2, 5), (3, 16))])]
    with pytest.raises(strobe.BenchError):
        strobe.build_changes(PERIOD, bursts, lambda code: 400e-12, 1)


# EDGES

def test_paired_edges_of_an_inverting_segment():
    time, dqs, slave = inverting_pair(420e-12, 380e-12)
    starts, delays, senses = strobe.paired_edges(time, dqs, slave, VDD / 2)
    assert starts.size == 8
    assert list(senses[:2]) == [0, 1]
    assert delays[senses == 0] == pytest.approx(np.full(4, 420e-12), abs=0.5e-12)
    assert delays[senses == 1] == pytest.approx(np.full(4, 380e-12), abs=0.5e-12)


def test_paired_edges_keep_order_when_the_delay_exceeds_half_a_period():
    time, dqs, slave = inverting_pair(805e-12, 790e-12)
    _, delays, _ = strobe.paired_edges(time, dqs, slave, VDD / 2)
    assert delays == pytest.approx(np.array([805e-12, 790e-12] * 4), abs=0.5e-12)


def test_paired_edges_fail_on_a_lost_output_edge():
    time, dqs, _ = inverting_pair(420e-12, 380e-12)
    edges = [1e-9 + pulse * PERIOD + shift for pulse in range(4) for shift in (420e-12, PERIOD / 2 + 380e-12)]
    _, slave = ramp(edges[:3] + edges[5:], 1e-9 + 5 * PERIOD, start_level=VDD)
    with pytest.raises(strobe.BenchError):
        strobe.paired_edges(time, dqs, slave, VDD / 2)


def test_pulse_widths_known_and_a_runt_counts_as_zero():
    time, value = ramp([1e-9, 1.6e-9, 2.2e-9, 2.5e-9], 3.5e-9)
    widths, high = strobe.pulse_widths(time, value, VDD)
    assert widths == pytest.approx([600e-12, 600e-12, 300e-12], abs=0.5e-12)
    assert list(high) == [True, False, True]
    runt = np.interp(time, [0, 1e-9, 1.05e-9, 1.15e-9, 1.2e-9, 3.5e-9], [0, 0, 1.2, 1.2, 0, 0])
    widths, high = strobe.pulse_widths(time, runt, VDD)
    assert list(widths) == [0.0] and list(high) == [True]


def test_min_pulse_pct_picks_the_shortest_in_either_order():
    widths = np.array([600e-12, 500e-12, 625e-12])
    assert strobe.min_pulse_pct(widths, PERIOD, 3, 3) == pytest.approx(40.0)
    assert strobe.min_pulse_pct(widths[::-1], PERIOD, 3, 3) == pytest.approx(40.0)


def test_min_pulse_pct_counts_a_lost_pulse_and_refuses_an_extra_one():
    widths = np.array([600e-12, 625e-12])
    assert strobe.min_pulse_pct(widths, PERIOD, 2, 3) == 0.0
    with pytest.raises(strobe.BenchError):
        strobe.min_pulse_pct(widths, PERIOD, 4, 3)
    with pytest.raises(strobe.BenchError):
        strobe.min_pulse_pct(np.array([]), PERIOD, 3, 3)


def test_settled_delays_take_the_last_edge_of_each_sense():
    starts = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    delays = np.array([10.0, 20.0, 11.0, 21.0, 12.0])
    senses = np.array([0, 1, 0, 1, 0])
    assert strobe.settled_delays(starts, delays, senses, 4.5) == {0: 11.0, 1: 21.0}
    with pytest.raises(strobe.BenchError):
        strobe.settled_delays(starts, delays, senses, 1.5)


def test_edge_errors_use_the_nearer_code_and_the_edge_own_sense():
    old, new = {0: 400.0, 1: 380.0}, {0: 460.0, 1: 440.0}
    errors = strobe.edge_errors([405.0, 455.0, 430.0, 430.0], [0, 0, 0, 1], old, new)
    assert errors == pytest.approx([5.0, 5.0, 30.0, 10.0])
    swapped = strobe.edge_errors([405.0, 455.0, 430.0, 430.0], [0, 0, 0, 1], new, old)
    assert swapped == pytest.approx(errors)


def test_edge_errors_refuse_unequal_lengths():
    with pytest.raises(strobe.BenchError):
        strobe.edge_errors([1.0, 2.0], [0], {0: 1.0, 1: 1.0}, {0: 1.0, 1: 1.0})


def test_window_errors_find_the_worst_edge_in_either_order():
    starts = np.arange(1.0, 11.0)
    senses = np.array([0, 1] * 5)
    delays = np.array([400, 380, 400, 380, 430, 381, 455, 441, 460, 440], float)
    windows = [strobe.Window("sld load", 0.5, 4.5, 4.5, 4.5), strobe.Window("step", 4.5, 10.5, 4.5, 10.5)]
    errors = strobe.window_errors(starts, delays, senses, windows)
    assert errors == pytest.approx({"sld load": 0.0, "step": 30.0})
    reordered = delays.copy()
    reordered[4], reordered[6] = 455, 430
    assert strobe.window_errors(starts, reordered, senses, windows)["step"] == pytest.approx(30.0)
    reordered[5] = 395
    assert strobe.window_errors(starts, reordered, senses, windows)["step"] == pytest.approx(30.0)
    reordered[5] = 350
    assert strobe.window_errors(starts, reordered, senses, windows)["step"] == pytest.approx(30.0)
    reordered[5] = 340
    assert strobe.window_errors(starts, reordered, senses, windows)["step"] == pytest.approx(40.0)


def test_window_errors_fail_on_an_empty_window():
    starts, delays, senses = np.array([1.0, 2.0]), np.array([1.0, 1.0]), np.array([0, 1])
    with pytest.raises(strobe.BenchError):
        strobe.window_errors(starts, delays, senses, [strobe.Window("late", 5.0, 6.0, 5.0, 6.0)])


def test_fit_edges_recovers_each_sense_and_its_cause():
    line = strobe.characterise_timeline(PERIOD)
    rise_delay = {(0, 31): 300e-12, (1, 31): 360e-12, (0, 0): 390e-12}
    source, out = [], []
    for window in line.windows:
        rise = window.start + PERIOD / 4
        source += [rise, rise + PERIOD / 2]
        out += [rise + rise_delay[window.code], rise + PERIOD / 2 + rise_delay[window.code] - 20e-12]
    time, dqs = ramp(source, line.end)
    _, slave = ramp(out, line.end, start_level=VDD)
    fits, cause = strobe.fit_edges({"time": time, "v(dqs)": dqs, "v(slave)": slave}, line, "v(slave)", VDD / 2)
    assert fits[0].fixed == pytest.approx(300e-12, abs=0.5e-12)
    assert fits[0].step == pytest.approx(60e-12, abs=0.5e-12)
    assert fits[0].span == pytest.approx(90e-12, abs=0.5e-12)
    assert fits[1].fixed == pytest.approx(280e-12, abs=0.5e-12)
    assert cause == {0: 1, 1: 0}


def test_fit_edges_fail_without_the_node():
    line = strobe.characterise_timeline(PERIOD)
    time = np.arange(0, line.end, 1e-12)
    with pytest.raises(KeyError):
        strobe.fit_edges({"time": time, "v(dqs)": np.zeros(time.size)}, line, "v(slave)", VDD / 2)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "strobe_changes.dat"
    path.write_text("time v(dqs)\n0 0\n1e-9 garbled\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)
