import math
from pathlib import Path

import numpy as np
import pytest

from benches import ripple, strobe, waves

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 1.875e-9
FIRST = 1.5e-9


def source_times(pulses=8):
    return [FIRST + pulse * PERIOD + half * PERIOD / 2 for pulse in range(pulses) for half in (0, 1)]


# TIME INTERVAL ERROR
# ripple_tie.dat: the slave falls 460 ps plus (6, -2, -2, -2) ps after each rising DQS edge and rises 480 ps
# plus (-3, 1, 1, 1) ps after each falling one, repeated twice.

def tie_case():
    wave = waves.read_wrdata(CASES / "ripple_tie.dat")
    return ripple.paired_from_source(wave["time"], wave["v(dqs)"], wave["v(slave)"], VDD / 2, source_times())


def test_delays_from_the_source_edges_by_output_edge():
    starts, delays, senses = tie_case()
    assert list(senses[:4]) == [0, 1, 0, 1]
    assert delays[0] == pytest.approx(466e-12, abs=1e-15)
    assert delays[1] == pytest.approx(477e-12, abs=1e-15)
    assert starts[1] - starts[0] == pytest.approx(PERIOD / 2)


def test_peak_to_peak_of_each_edge_and_of_both():
    starts, delays, senses = tie_case()
    found = ripple.jitter(ripple.edge_ties(starts, delays, senses, 0.0, np.inf))
    assert found["fall"] == pytest.approx(8e-12, abs=1e-15)
    assert found["rise"] == pytest.approx(4e-12, abs=1e-15)
    assert found["both"] == pytest.approx(9e-12, abs=1e-15)


def test_window_keeps_only_its_edges():
    starts, delays, senses = tie_case()
    # the second half of each four-pulse group holds only the -2 and +1 edges
    begin = FIRST + PERIOD
    found = ripple.jitter(ripple.edge_ties(starts, delays, senses, begin, begin + 3 * PERIOD))
    assert found["fall"] == pytest.approx(0.0, abs=1e-15)
    assert found["rise"] == pytest.approx(0.0, abs=1e-15)


def test_garbled_and_missing_waves_fail():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "ripple_garbled.dat")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "ripple_missing.dat")


def test_a_lost_output_edge_fails():
    wave = waves.read_wrdata(CASES / "ripple_tie.dat")
    with pytest.raises(ripple.BenchError):
        ripple.paired_from_source(wave["time"], wave["v(dqs)"], wave["v(slave)"], VDD / 2, source_times()[:-2])


def test_a_window_without_one_edge_fails():
    starts, delays, senses = tie_case()
    with pytest.raises(ripple.BenchError):
        ripple.edge_ties(starts, delays, np.ones_like(senses), 0.0, np.inf)
    with pytest.raises(ripple.BenchError):
        ripple.jitter({1: np.zeros(3)})


# SENSITIVITY

def test_sine_fit_gives_both_terms():
    times = np.linspace(0, 50e-9, 53)
    omega = 2 * math.pi * 20e6
    values = 400e-12 - 9e-12 * np.cos(omega * times) + 2e-12 * np.sin(omega * times)
    mean, cosine, sine, residual = ripple.sine_fit(times, values, 20e6)
    assert mean == pytest.approx(400e-12)
    assert cosine == pytest.approx(-9e-12)
    assert sine == pytest.approx(2e-12)
    assert residual < 1e-16
    term = ripple.Ripple({"rise": (cosine, sine), "fall": (0.0, 0.0)})
    assert np.ptp(term.slave("rise", times)) == pytest.approx(2 * math.hypot(9e-12, 2e-12), rel=1e-3)


def test_sine_fit_refuses_too_little():
    with pytest.raises(ripple.BenchError):
        ripple.sine_fit([0, 1e-9, 2e-9, 3e-9, 4e-9], [1e-12] * 5, 20e6)
    with pytest.raises(ripple.BenchError):
        ripple.sine_fit(np.linspace(0, 50e-9, 9), [1e-12] * 8 + [math.nan], 20e6)


def test_master_carries_four_segments_of_ripple():
    term = ripple.Ripple({"rise": (3e-12, 0.0), "fall": (1e-12, 0.0)})
    assert term.master(0.0, 1e-12) == pytest.approx(8e-12, rel=1e-6)


# CODE SEQUENCE

class LinearMaster:
    """A master of PERIOD + 8 ps per fine code below 12.5 at coarse 3."""

    def master(self, coarse, fine):
        return PERIOD + (12.5 - fine) * 8e-12 + (coarse - 3) * 200e-12


def test_loop_walks_to_its_pair_and_dithers():
    times = np.arange(6) * 16 * PERIOD
    codes = [code for _, code in ripple.loop_codes(LinearMaster(), PERIOD, lambda t: 0.0, (3, 10), (16, 6), times)]
    assert codes == [(3, 11), (3, 12), (3, 13), (3, 12), (3, 13), (3, 12)]


def test_loop_follows_the_ripple_on_the_lead_edge():
    # the master reads 20 ps long on edges launched before 40 ns, so the pair moves 2.5 codes up until then
    seen = []

    def late(launch):
        seen.append(launch)
        return 20e-12 if launch < 40e-9 else 0.0

    times = 10e-9 * np.arange(1, 9)
    codes = [code for _, code in ripple.loop_codes(LinearMaster(), PERIOD, late, (3, 13), (16, 6), times)]
    assert codes == [(3, 14), (3, 15), (3, 16), (3, 15), (3, 14), (3, 13), (3, 12), (3, 13)]
    assert seen[0] == pytest.approx(10e-9 - 3 * PERIOD)


def test_code_reaches_the_slave_after_two_filter_samples():
    # the change at 10 ns is first sampled on the rising DQS edge at 10.875 ns (1.5 ns + 5 periods)
    assert ripple.applied_time(10e-9, FIRST, PERIOD, 460e-12) == pytest.approx(FIRST + 7.5 * PERIOD)
    assert ripple.applied_time(0.0, FIRST, PERIOD, 460e-12) == pytest.approx(FIRST + 2.5 * PERIOD)


def test_slave_delays_take_the_new_code_from_its_edge():
    fits = {edge: strobe.LineFit(300e-12, 50e-12, 100e-12) for edge in ("rise", "fall")}
    table = ripple.DelayTable(fits)
    times, levels = ripple.dqs_edges(FIRST, PERIOD, FIRST + 12 * PERIOD)
    quiet = ripple.Ripple({"rise": (0.0, 0.0), "fall": (0.0, 0.0)})
    delays, senses = ripple.slave_delays(table, quiet, (1, 31), [(3e-9, (1, 0))], times, levels, PERIOD)
    assert list(senses[:2]) == [0, 1]
    new = np.nonzero(np.isclose(delays, 450e-12, rtol=0, atol=1e-15))[0]
    assert np.allclose(delays[:new[0]], 350e-12, rtol=0, atol=1e-15)
    assert times[new[0]] == pytest.approx(ripple.applied_time(3e-9, FIRST, PERIOD, 350e-12))


def test_delay_table_fails_on_a_missing_or_backward_code():
    delays = {(0, 31): {"rise": 300e-12, "fall": 300e-12}, (2, 31): {"rise": 400e-12, "fall": 400e-12}}
    with pytest.raises(KeyError):
        ripple.DelayTable.from_codes(delays)
    delays[(0, 0)] = {"rise": 280e-12, "fall": 380e-12}
    with pytest.raises(ripple.BenchError):
        ripple.DelayTable.from_codes(delays)


# WORST PHASE

def make_case(offset, both):
    return ripple.Case(offset, (3, 12), (3, 12), [(offset, (3, 13))], {"both": both})


def test_worst_case_in_both_orders():
    small, large = make_case(1e-9, 18e-12), make_case(12e-9, 24e-12)
    assert ripple.worst_cases([small, large], 30e-9)[0] is large
    assert ripple.worst_cases([large, small], 30e-9)[0] is large
    assert ripple.worst_cases([large, small], 30e-9, count=2) == [large, small]


def test_second_case_sits_at_another_phase():
    first = make_case(1e-9, 24e-12)
    near = make_case(2e-9, 23.9e-12)
    wrapped = make_case(29e-9, 23.8e-12)        # 2 ns from the first across the interval's end
    other = make_case(10e-9, 20e-12)
    assert ripple.worst_cases([near, wrapped, other, first], 30e-9, count=2, spacing=4e-9) == [first, other]
    assert ripple.worst_cases([first], 30e-9) == [first]
    with pytest.raises(ripple.BenchError):
        ripple.worst_cases([], 30e-9)


# DRIFT

def test_drift_line_comes_out_of_the_measured_tie():
    times = {0: np.linspace(0, 150e-9, 80), 1: np.linspace(0.9e-9, 151e-9, 80)}
    model = {sense: 5e-12 * np.sin(2 * math.pi * 20e6 * times[sense]) for sense in (0, 1)}
    measured = {0: model[0] + 2e-12 * times[0] / 150e-9, 1: model[1] - 1e-12 * times[1] / 150e-9}
    drifts, steady = ripple.drift_lines(times, measured, model, 150e-9)
    assert drifts[0] == pytest.approx(2e-12)
    assert drifts[1] == pytest.approx(-1e-12)
    assert ripple.jitter(steady)["both"] == pytest.approx(10e-12, rel=1e-3)
