from pathlib import Path

import pytest

from benches import line, line_bias

CASES = Path(__file__).resolve().parent / "cases"


def known_figures(text=None):
    text = (CASES / "starved_known.log").read_text() if text is None else text
    values = line_bias.read_values(text, line_bias.STARVED_VALUES)
    return line_bias.starved_figures(values, 1.8, 1.782, 1.818)


# GM/ID PROBE

def test_probe_gm_over_id_of_both_diodes():
    gm_p, gm_n = line_bias.probe_gm_over_id(10e-6, 1e-9, -2e-5, 1.25e-5)
    assert gm_p == pytest.approx(5.0)
    assert gm_n == pytest.approx(8.0)


def test_probe_refuses_a_dead_reference_or_a_wrong_sign():
    with pytest.raises(line.BenchError):
        line_bias.probe_gm_over_id(0.0, 1e-9, -2e-5, 1.25e-5)
    with pytest.raises(line.BenchError):
        line_bias.probe_gm_over_id(10e-6, -1e-9, -2e-5, 1.25e-5)
    with pytest.raises(line.BenchError):
        line_bias.probe_gm_over_id(10e-6, 1e-9, 2e-5, 1.25e-5)
    with pytest.raises(line.BenchError):
        line_bias.probe_gm_over_id(10e-6, 1e-9, -2e-5, -1.25e-5)


# COEFFICIENTS

def test_gate_coefficient_of_a_phasor():
    assert line_bias.gate_coefficient(5.0, complex(0.1, -0.05), 1.0, 1.8) == pytest.approx(complex(0.9, -0.45))
    # vbp rising by more than vdd lowers the pfet's current
    assert line_bias.gate_coefficient(5.0, 1 - 1.2, 1.0, 1.8).real == pytest.approx(-1.8)
    with pytest.raises(line.BenchError):
        line_bias.gate_coefficient(0.0, 0.1, 1.0, 1.8)
    with pytest.raises(line.BenchError):
        line_bias.gate_coefficient(5.0, 0.1, 0.0, 1.8)


def test_starved_figures_of_a_known_log():
    figures = known_figures()
    assert figures["starved_gm_over_id_p"] == pytest.approx(5.0)
    assert figures["starved_gm_over_id_n"] == pytest.approx(8.0)
    assert figures["starved_vdd_coef_dc_p_pct_per_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["starved_vdd_coef_dc_n_pct_per_pct"] == pytest.approx(-2.4, rel=1e-6)
    assert figures["starved_vdd_coef_dc_pct_per_pct"] == pytest.approx(-2.4, rel=1e-6)
    assert figures["starved_vdd_coef_20mhz_p_pct_per_pct"] == pytest.approx(-1.8, rel=1e-6)
    assert figures["starved_vdd_coef_20mhz_p_quad_pct_per_pct"] == pytest.approx(-0.09, rel=1e-6)
    assert figures["starved_vdd_coef_20mhz_n_pct_per_pct"] == pytest.approx(-1.44, rel=1e-6)
    assert figures["starved_vdd_coef_20mhz_n_quad_pct_per_pct"] == pytest.approx(0.288, rel=1e-6)


def test_starved_figures_keep_the_edges_apart_in_either_order():
    text = (CASES / "starved_known.log").read_text()
    swapped = (text.replace("starved_vgsp", "starved_tmp").replace("starved_vgsn", "starved_vgsp")
               .replace("starved_tmp", "starved_vgsn"))
    figures = known_figures(swapped)
    assert figures["starved_vdd_coef_dc_p_pct_per_pct"] == pytest.approx(-1.5, rel=1e-6)
    assert figures["starved_vdd_coef_dc_n_pct_per_pct"] == pytest.approx(-1.6, rel=1e-6)
    assert figures["starved_vdd_coef_dc_pct_per_pct"] == pytest.approx(-1.6, rel=1e-6)
    weak_n = text.replace("starved_vgsn_low = 9.030000e-01", "starved_vgsn_low = 9.005000e-01")
    weak_n = weak_n.replace("starved_vgsn_high = 8.970000e-01", "starved_vgsn_high = 8.995000e-01")
    figures = known_figures(weak_n)
    assert figures["starved_vdd_coef_dc_n_pct_per_pct"] == pytest.approx(-0.4, rel=1e-6)
    assert figures["starved_vdd_coef_dc_pct_per_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_starved_figures_of_a_slow_run():
    values = line_bias.read_values((CASES / "starved_slow.log").read_text(), line_bias.STARVED_VALUES)
    figures = line_bias.starved_figures(values, 1.71, 1.71 * 0.99, 1.71 * 1.01)
    assert figures["starved_vdd_coef_dc_p_pct_per_pct"] == pytest.approx(-2.42, abs=0.01)
    assert figures["starved_vdd_coef_dc_n_pct_per_pct"] == pytest.approx(-2.306, abs=0.01)
    assert figures["starved_vdd_coef_20mhz_p_pct_per_pct"] == pytest.approx(-2.393, abs=0.01)
    assert figures["starved_vdd_coef_20mhz_n_pct_per_pct"] == pytest.approx(-2.263, abs=0.01)


def test_starved_figures_refuse_a_missing_or_garbled_log():
    text = (CASES / "starved_known.log").read_text()
    with pytest.raises(line.BenchError):
        known_figures(text.replace("starved_ac_vbn_im = 2.000000e-02\n", ""))
    with pytest.raises(line.BenchError):
        known_figures(text.replace("starved_probe_vbp = -2.00000e-05", "starved_probe_vbp = -2.0e-05x"))
    with pytest.raises(line.BenchError):
        known_figures(text.replace("starved_iref = 1.000000e-05", "starved_iref = nan"))
    with pytest.raises(line.BenchError):
        known_figures(text.replace("starved_iref = 1.000000e-05", "starved_iref = 0.0"))


# RUNS

def test_starved_runs_set_the_code_and_the_ripple_frequency():
    runs = line_bias.starved_runs(1.8, 1.782, 1.818, 16)
    assert runs[:5] == ["alterparam b0=0", "alterparam b1=0", "alterparam b2=0", "alterparam b3=0",
                        "alterparam b4=1"]
    assert "ac lin 1 2e+07 2e+07" in runs
    assert runs.index("alter vsup acmag=1") < runs.index("ac lin 1 2e+07 2e+07")
    assert sum(row == "op" for row in runs) == 3
