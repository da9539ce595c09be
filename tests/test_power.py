import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import power  # noqa: E402
from benches.waves import WaveError  # noqa: E402

VDD = 1.8


# WINDOW AVERAGE

def test_average_of_a_square_current():
    edge = 1e-6
    time = np.array([0.0, 1.0, 1.0 + edge, 2.0, 2.0 + edge, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    assert power.window_average(time, value, 0.0, 2.0) == pytest.approx(2.0, abs=1e-5)
    assert power.window_average(time, value, 1.0 + edge, 2.0) == pytest.approx(3.0)
    assert power.window_average(time, value, 0.0, 4.0) == pytest.approx(1.5, abs=1e-5)


def test_average_interpolates_both_ends():
    time = np.array([0.0, 10.0])
    value = np.array([0.0, 10.0])
    assert power.window_average(time, value, 2.0, 4.0) == pytest.approx(3.0)
    assert power.window_average(time, value, 6.0, 10.0) == pytest.approx(8.0)


def test_average_outside_the_run_fails():
    time, value = np.array([0.0, 1.0]), np.array([1.0, 1.0])
    for start, stop in ((-0.1, 0.5), (0.5, 1.5), (0.6, 0.4)):
        with pytest.raises(WaveError):
            power.window_average(time, value, start, stop)


# SUPPLY POWER

def wave(currents, static=None):
    time = np.linspace(0.0, 10e-9, 101)
    found = {"time": time}
    for group, current in currents.items():
        column = np.full(time.size, current)
        if static is not None:
            column[time < 1e-9] = static[group]
        found[f"i(vsupply_{group})"] = column
    return found


def test_delivered_current_is_positive_power():
    currents = {"bias": -0.1e-3, "master": -5e-3, "detector": -0.2e-3, "slave": -2e-3}
    static = {"bias": -0.1e-3, "master": -1e-3, "detector": -0.01e-3, "slave": -0.3e-3}
    found = power.supply_power(wave(currents, static), VDD, 2e-9, 9e-9, 0.5e-9)
    assert found["master"][0] == pytest.approx(9e-3)
    assert found["master"][1] == pytest.approx(1.8e-3)
    assert found["slave"][0] == pytest.approx(3.6e-3)
    assert found["bias"][1] == pytest.approx(0.18e-3)


def test_a_supply_that_takes_current_fails():
    currents = {"bias": -0.1e-3, "master": 5e-3, "detector": -0.2e-3, "slave": -2e-3}
    with pytest.raises(WaveError, match="master"):
        power.supply_power(wave(currents), VDD, 2e-9, 9e-9, 0.5e-9)


def test_a_missing_supply_fails():
    currents = {"bias": -0.1e-3, "master": -5e-3, "slave": -2e-3}
    with pytest.raises(WaveError, match="detector"):
        power.supply_power(wave(currents), VDD, 2e-9, 9e-9, 0.5e-9)


def test_breakdown_adds_the_controller_and_splits_the_static_share():
    supplies = {"bias": (0.2e-3, 0.2e-3), "master": (8e-3, 2e-3), "detector": (0.4e-3, 0.01e-3),
                "slave": (3e-3, 0.5e-3)}
    figures = power.breakdown(supplies, 0.3e-3)
    assert figures["analog_mw"] == pytest.approx(11.6)
    assert figures["total_mw"] == pytest.approx(11.9)
    assert figures["static_mw"] == pytest.approx(2.71)
    assert figures["segments_static_mw"] == pytest.approx(2.5)
    assert figures["master_switching_mw"] == pytest.approx(6.0)
    assert figures["slave_switching_mw"] == pytest.approx(2.5)
    assert figures["controller_mw"] == pytest.approx(0.3)


# SUPPLY GROUPS

TOP = """.subckt sabrik ref dqs vdd vss
xbias en iref0 vdd vss bias_ref
xseg0 ref m1 lck0 iref0 c8
+ c7 vdd vss vdd vss segment
xpd master ref hold pd_q vdd vss pd
.ends sabrik
"""


def test_instances_join_continuation_lines():
    instances = power.top_instances(TOP)
    assert instances[1] == "xseg0 ref m1 lck0 iref0 c8 c7 vdd vss vdd vss segment"
    assert len(instances) == 3


def test_every_vdd_pin_goes_to_the_group_supply():
    groups = {"xbias": "bias", "xseg0": "master", "xpd": "detector"}
    split = power.split_supplies(power.top_instances(TOP), groups)
    assert split[1] == "xseg0 ref m1 lck0 iref0 c8 c7 vdd_master vss vdd_master vss segment"
    assert split[0] == "xbias en iref0 vdd_bias vss bias_ref"


def test_an_instance_without_a_group_fails():
    with pytest.raises(power.BenchError, match="xpd"):
        power.split_supplies(power.top_instances(TOP), {"xbias": "bias", "xseg0": "master"})


def test_a_group_without_an_instance_fails():
    groups = {"xbias": "bias", "xseg0": "master", "xpd": "detector", "xother": "slave"}
    with pytest.raises(power.BenchError, match="slave"):
        power.split_supplies(power.top_instances(TOP), groups)


def test_an_instance_not_ending_in_its_supply_fails():
    with pytest.raises(power.BenchError, match="xbias"):
        power.split_supplies(["xbias en iref0 vss vdd bias_ref"], {"xbias": "bias"})


def test_the_top_cell_splits_into_the_four_groups():
    split = power.split_supplies(power.top_instances())
    assert sum(" vdd " in f" {line} " for line in split) == 0
    assert len(split) == len(power.GROUPS)


# CODES

def test_master_codes_move_once_from_the_next_coarse_code():
    sources = power.master_sources("mcode_a", (0, 15), VDD, 2e-9)
    moving = [line for line in sources if "pwl" in line]
    assert len(moving) == 1
    assert moving[0].startswith("vmcode_a5 mcode_a5 0 pwl(0 1.8 2e-09 1.8 ")
    assert moving[0].endswith(" 0)")
    assert "vmcode_a0 mcode_a0 0 0" in sources
    assert len(sources) == 9
