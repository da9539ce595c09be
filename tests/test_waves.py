import numpy as np
import pytest

from benches import waves


def ramp_clock(period, edge, cycles, delay=0.0, step=1e-12):
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * period
        corners_t += [start, start + edge, start + period / 2, start + period / 2 + edge]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    time = np.arange(0, cycles * period, step)
    return time, np.interp(time, corners_t, corners_v)


def test_crossings_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert waves.crossings(time, value, 0.9, "rise") == pytest.approx([0.5])
    assert waves.crossings(time, value, 0.9, "fall") == pytest.approx([2.5])
    assert waves.crossings(time, value, 0.9, "both") == pytest.approx([0.5, 2.5])


def test_delay_between_clocks_catches_a_factor_of_two():
    period, shift = 1.25e-9, 37e-12
    time, a = ramp_clock(period, 40e-12, 6)
    _, b = ramp_clock(period, 40e-12, 6, delay=shift)
    wave = {"time": time, "a": a, "b": b}
    rise = waves.edge_delay(wave, "a", "b", 0.9)
    fall = waves.edge_delay(wave, "a", "b", 0.9, "fall", "fall")
    assert np.median(rise) == pytest.approx(shift, abs=1e-13)
    assert np.median(fall) == pytest.approx(shift, abs=1e-13)
    swapped = waves.edge_delay(wave, "b", "a", 0.9)
    assert np.median(swapped) == pytest.approx(period - shift, abs=1e-13)


def test_rise_to_fall_differs_from_rise_to_rise():
    period = 1e-9
    time, a = ramp_clock(period, 20e-12, 4)
    wave = {"time": time, "a": a, "b": a}
    assert np.median(waves.edge_delay(wave, "a", "b", 0.9, "rise", "fall")) == pytest.approx(period / 2, abs=1e-12)


def test_worst_in_both_orders():
    assert waves.worst([3.0, 5.0], "max") == 5.0
    assert waves.worst([5.0, 3.0], "max") == 5.0
    assert waves.worst([3.0, 5.0], "min") == 3.0
    assert waves.worst([5.0, 3.0], "min") == 3.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(waves.WaveError):
        waves.worst([], "max")
    with pytest.raises(waves.WaveError):
        waves.worst([1.0, float("nan")], "min")


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-12 0.9 1.7\n 2e-12 1.8 1.6\n")
    wave = waves.read_wrdata(path)
    assert list(wave) == ["time", "v(a)", "v(b)"]
    assert wave["v(a)"][1] == pytest.approx(0.9)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 x\n 1 2\n", " time v(a)\n 0 1 2\n 1 2 3\n", " time v(a)\n 1 0\n 0 1\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.dat")


def test_delay_with_no_later_edge_fails():
    with pytest.raises(waves.WaveError):
        waves.delays([5.0], [1.0, 2.0])
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
