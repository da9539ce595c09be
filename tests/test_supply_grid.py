import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("supply_grid", Path(__file__).resolve().parents[1] / "doc" / "supply_grid.py")
supply_grid = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply_grid)


def run(folder, name, text):
    run_folder = folder / "spec" / "line" / name
    run_folder.mkdir(parents=True)
    (run_folder / "command.log").write_text(text)


def test_cells_carry_each_points_own_figures(tmp_path):
    run(tmp_path, "tt_temp_125.0_vdd_1.71", "fine_range_coarse = 1.315\nseg_f_rise_ps = 316.5\n"
        "seg_f_fall_ps = 319.4\nbias_current_ua = 9\n")
    run(tmp_path, "fast_temp_-40.0_vdd_1.89", "fine_range_coarse = 0.870\nseg_f_rise_ps = 241.7\n"
        "seg_f_fall_ps = 245.5\nbias_current_ua = 15.41\n")
    run(tmp_path, "tt_fclk_800000000.0_temp_125.0_vdd_1.71", "fine_range_coarse = 9\n")
    grid = supply_grid.runs(tmp_path)
    assert sorted(grid) == [("fast", 1.89, -40.0), ("tt", 1.71, 125.0)]
    lines = supply_grid.table(grid).splitlines()
    tt_low = next(line for line in lines if line.startswith("| tt | 1.71 V |"))
    assert tt_low.endswith("| not run | not run | 1.315, F 319.4 ps, 9.00 uA |")
    fast_high = next(line for line in lines if line.startswith("| fast | 1.89 V |"))
    assert "| 0.870 (unmet), F 245.5 ps, 15.41 uA | not run | not run |" in fast_high


def test_the_longer_edge_sets_f_in_either_order(tmp_path):
    assert supply_grid.cell({"fine_range_coarse": 1.3, "seg_f_rise_ps": 300.0, "seg_f_fall_ps": 290.0}) \
        == "1.300, F 300.0 ps"
    assert supply_grid.cell({"fine_range_coarse": 1.3, "seg_f_rise_ps": 290.0, "seg_f_fall_ps": 300.0}) \
        == "1.300, F 300.0 ps"


def test_a_run_without_its_figure_reads_no_figure_and_a_garbled_one_fails(tmp_path):
    run(tmp_path, "slow_temp_25.0_vdd_1.8", "line.py: path: BenchError('ngspice failed')\n")
    assert supply_grid.cell(supply_grid.runs(tmp_path)[("slow", 1.8, 25.0)]) == "no figure"
    run(tmp_path, "slow_temp_125.0_vdd_1.8", "fine_range_coarse = 1.2x\n")
    with pytest.raises(ValueError):
        supply_grid.runs(tmp_path)


def test_a_figure_printed_twice_fails(tmp_path):
    run(tmp_path, "fast_temp_25.0_vdd_1.71", "fine_range_coarse = 1.3\nfine_range_coarse = 1.4\n")
    with pytest.raises(ValueError):
        supply_grid.runs(tmp_path)


MARKERS = importlib.util.spec_from_file_location("markers", Path(__file__).resolve().parents[1] / "doc" / "markers.py")
markers = importlib.util.module_from_spec(MARKERS)
MARKERS.loader.exec_module(markers)


def test_fill_replaces_only_the_text_between_the_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- a -->\nold\nlines\n<!-- b -->\ntail\n")
    markers.fill(page, "<!-- a -->", "<!-- b -->", "new")
    assert page.read_text() == "head\n<!-- a -->\nnew\n<!-- b -->\ntail\n"


def test_fill_refuses_a_page_without_both_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- a -->\nold\n")
    with pytest.raises(ValueError):
        markers.fill(page, "<!-- a -->", "<!-- b -->", "new")
    assert page.read_text() == "head\n<!-- a -->\nold\n"
