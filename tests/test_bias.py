from pathlib import Path

import numpy as np
import pytest

from benches import line, line_bias

CASES = Path(__file__).resolve().parent / "cases"


# PASSIVE CORNERS

def test_passive_header_swaps_the_slow_corner_both_ways():
    text = (CASES / "bias_header_slow.spice").read_text()
    low = line_bias.passive_header(text, "low")
    assert "parameters_res_low.spice" in low and "parameters_cap_low.spice" in low
    assert "rescap/res_low__cap_low.spice" in low and "rescap/res_low__cap_low__lin.spice" in low
    assert "res_high" not in low and "cap_high" not in low
    assert "parameters_fet_ss.spice" in low and ".temp 125" in low
    assert line_bias.passive_header(text, "high") == text


def test_passive_header_swaps_the_typical_corner():
    text = (CASES / "bias_header_tt.spice").read_text()
    high = line_bias.passive_header(text, "high")
    assert "parameters_res_high.spice" in high and "rescap/res_high__cap_high__lin.spice" in high
    assert "res_nom" not in high and "typical" not in high
    assert "parameters_fet_tt.spice" in high


def test_passive_header_refuses_a_header_without_passives_or_a_bad_level():
    text = (CASES / "bias_header_tt.spice").read_text()
    stripped = "\n".join(row for row in text.splitlines() if "rescap" not in row)
    with pytest.raises(line.BenchError):
        line_bias.passive_header(stripped, "low")
    with pytest.raises(line.BenchError):
        line_bias.passive_header(text, "typical")


# START-UP

def settling(tau, final=10e-6, delay=0.0, overshoot=0.0, stop=1.5e-6):
    """Current that starts after delay and settles on final with time constant tau,
    optionally through a decaying overshoot."""
    time = np.linspace(0, stop, 30001)
    since = np.clip(time - delay, 0, None)
    current = final * (1 - np.exp(-since / tau)) + final * overshoot * (since / tau) * np.exp(1 - since / tau)
    return time, current


def test_startup_time_of_a_known_exponential():
    time, current = settling(tau=50e-9)
    assert line_bias.startup_time(time, current, 10e-6) == pytest.approx(50e-9 * np.log(10), abs=0.2e-9)
    time, current = settling(tau=50e-9, delay=40e-9)
    assert line_bias.startup_time(time, current, 10e-6) == pytest.approx(40e-9 + 50e-9 * np.log(10), abs=0.2e-9)


def test_startup_time_counts_an_overshoot_until_it_is_back_in_the_band():
    time, current = settling(tau=50e-9, overshoot=0.6)
    plain = line_bias.startup_time(*settling(tau=50e-9), 10e-6)
    late = line_bias.startup_time(time, current, 10e-6)
    above = time[current > 11e-6]
    assert above.size > 0
    assert late == pytest.approx(above[-1], abs=0.2e-9)
    assert late > plain


def test_startup_time_refuses_a_run_that_has_not_settled_or_is_dead():
    time, current = settling(tau=1e-6)
    with pytest.raises(line.BenchError):
        line_bias.startup_time(time, current, 10e-6)
    with pytest.raises(line.BenchError):
        line_bias.startup_time(time, np.zeros_like(time), 0.0)
    with pytest.raises(line.BenchError):
        line_bias.startup_time(time[:-1], current, 10e-6)


def test_startup_figures_take_the_worse_in_either_order():
    assert line_bias.startup_figures(120e-9, 180e-9)["bias_startup_ns"] == pytest.approx(180)
    figures = line_bias.startup_figures(180e-9, 120e-9)
    assert figures["bias_startup_ns"] == pytest.approx(180)
    assert figures["bias_startup_zero_ns"] == pytest.approx(180)
    assert figures["bias_startup_ramp_ns"] == pytest.approx(120)


# SPREAD AND VALUES

def test_spread_is_low_over_high():
    assert line_bias.spread(13.4e-6, 10e-6) == pytest.approx(1.34)
    assert line_bias.spread(10e-6, 13.4e-6) == pytest.approx(1 / 1.34)
    with pytest.raises(line.BenchError):
        line_bias.spread(13.4e-6, 0.0)


def test_read_values_from_an_ngspice_log():
    text = (CASES / "bias_corner.log").read_text()
    values = line_bias.read_values(text, ["bias_nominal", "bias_low_supply", "bias_high_supply"])
    assert values["bias_nominal"] == pytest.approx(1.0679e-05, rel=1e-3)
    assert values["bias_low_supply"] > values["bias_nominal"] > values["bias_high_supply"]
    coeff = line.relative_sensitivity(values["bias_low_supply"], values["bias_high_supply"],
                                      values["bias_nominal"], 0.99, 1.01, 1.0)
    assert coeff == pytest.approx(-2.61, abs=0.02)


def test_read_values_refuses_missing_repeated_or_garbled_values():
    text = (CASES / "bias_corner.log").read_text()
    with pytest.raises(line.BenchError):
        line_bias.read_values(text, ["bias_res_low"])
    with pytest.raises(line.BenchError):
        line_bias.read_values(text + "bias_nominal = 1.0e-05\n", ["bias_nominal"])
    with pytest.raises(line.BenchError):
        line_bias.read_values(text.replace("bias_nominal = 1.0", "bias_nominal = x1.0"), ["bias_nominal"])
    with pytest.raises(line.BenchError):
        line_bias.read_values("bias_nominal = nan\n", ["bias_nominal"])


def test_measure_fails_when_the_models_are_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_ref en iref0 iref1 iref2 iref3 iref4 vdd vss\n.ends bias_ref\n")
    cond = {"header": tmp_path / "missing.spice", "netlist": netlist, "dir": tmp_path / "run",
            "corner": "tt", "vdd": 1.8, "sample": False}
    with pytest.raises((line.BenchError, OSError)):
        line_bias.measure(cond)


# CELL

CELL = Path(__file__).resolve().parents[1] / "cells" / "bias_ref.spice"


def devices(text):
    """Name, nodes, model and parameters of every kit device in a subcircuit."""
    found = []
    for row in text.splitlines():
        words = row.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise ValueError(f"no single kit model in {row!r}")
        index = models[0]
        params = dict(word.split("=", 1) for word in words[index + 1:])
        found.append((words[0], words[1:index], words[index], params))
    if not found:
        raise ValueError("no kit devices")
    return found


def resistor_models(text):
    return {model for _, _, model, _ in devices(text) if "__res_" in model}


def output_sizes(text):
    return {name: (params["w"], params["l"], model) for name, _, model, params in devices(text)
            if name in ("xo0", "xo1", "xo2", "xo3", "xo4", "xpm")}


def test_bias_ref_sets_its_current_with_high_po_poly_only():
    text = CELL.read_text()
    assert resistor_models(text) == {"sky130_fd_pr__res_high_po"}
    assert resistor_models((CASES / "bias_ref_diffusion.spice").read_text()) == {
        "sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_nd"}


def test_bias_ref_outputs_copy_the_mirror_diode():
    sizes = output_sizes(CELL.read_text())
    assert len(sizes) == 6 and len(set(sizes.values())) == 1
    odd = output_sizes((CASES / "bias_ref_diffusion.spice").read_text())
    assert len(set(odd.values())) == 2


def test_bias_ref_parser_refuses_a_garbled_device():
    with pytest.raises(ValueError):
        devices("xr1 vdd b vss w=1.41 l=20\n")
    with pytest.raises(ValueError):
        devices("* nothing here\n")
