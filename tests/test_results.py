import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("results", Path(__file__).resolve().parents[1] / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

ROW = {"name": "range_spare", "figure": "ms.spare_coarse", "min": 1, "unit": "codes",
       "at": {"fclk": [533333000.0, 800000000.0]}}


def run(spec, name, text):
    folder = spec / "ms" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_logged_reads_plain_runs_and_counts_the_missing(tmp_path):
    run(tmp_path, "tt_fclk_800000000.0", "quarter_ps = 312.5\nspare_coarse = 0\n")
    run(tmp_path, "slow_fclk_800000000.0", "spare_coarse = -2\n")
    run(tmp_path, "fast_fclk_533333000.0", "ms.py: lock pair and slave: master: ngspice ran longer\n")
    run(tmp_path, "tt_fclk_800000000.0_sample_1", "spare_coarse = -9\n")
    run(tmp_path, "tt_fclk_800000000.0_temp_125", "spare_coarse = -7\n")
    points, asked, missing = results.logged(ROW, tmp_path)
    assert sorted(points) == [(-2.0, "slow fclk=800000000.0"), (0.0, "tt fclk=800000000.0")]
    assert (asked, missing) == (3, 1)


def test_table_takes_the_worst_logged_figure_both_ways(tmp_path):
    run(tmp_path, "tt_fclk_800000000.0", "spare_coarse = 3\n")
    run(tmp_path, "slow_fclk_800000000.0", "spare_coarse = -2\n")
    line = results.table([ROW], {}, set(), tmp_path).splitlines()[-1]
    assert "| -2 codes | slow fclk=800000000.0 | unmet (figure from the bench's log) |" in line
    high = dict(ROW, name="slave_delay_corners", figure="ms.slave_error_ps", max=25, unit="ps")
    del high["min"]
    run(tmp_path, "fast_fclk_800000000.0", "slave_error_ps = 13.3\n")
    run(tmp_path, "fast_fclk_533333000.0", "slave_error_ps = 64.1\n")
    line = results.table([high], {}, set(), tmp_path).splitlines()[-1]
    assert "| 64.1 ps | fast fclk=533333000.0 | unmet" in line


def test_a_garbled_figure_counts_as_missing_and_a_row_without_logs_has_no_figure(tmp_path):
    run(tmp_path, "tt_fclk_800000000.0", "spare_coarse = 3\nspare_coarse = 4\n")
    assert results.logged(ROW, tmp_path) == ([], 1, 1)
    line = results.table([ROW], {}, set(), tmp_path).splitlines()[-1]
    assert "| no figure |" in line
    line = results.table([ROW], {}, set(), tmp_path / "absent").splitlines()[-1]
    assert "| no figure |" in line
    with pytest.raises(ValueError):
        run(tmp_path, "slow_fclk_800000000.0", "spare_coarse = x\n")
        results.logged(ROW, tmp_path)


def test_a_row_with_a_run_without_its_figure_is_unmet(tmp_path):
    high = dict(ROW, name="slave_delay_corners", figure="ms.slave_error_ps", max=25, unit="ps")
    del high["min"]
    run(tmp_path, "tt_fclk_533333000.0", "slave_error_ps = 16.7\n")
    run(tmp_path, "slow_fclk_800000000.0", "slave_min_error_ps = 65.1\n")
    line = results.table([high], {}, set(), tmp_path).splitlines()[-1]
    assert "| 16.7 ps | tt fclk=533333000.0 | unmet (figure from the bench's log, 1 of 2 runs without it) |" in line
