import os
import shutil
from pathlib import Path

import pytest

from benches import controller_power as power
from benches.controller_power import PowerError

REPORT = (Path(__file__).resolve().parent / "cases" / "sta_power.log").read_text()


def edited(old, new):
    assert old in REPORT
    return REPORT.replace(old, new)


# REPORT PARSER

def test_report_gives_total_and_parts_in_mw():
    groups = power.parse_power_report(REPORT)
    assert groups["total"]["total"] == pytest.approx(1.846283, rel=1e-6)
    assert groups["total"]["internal"] == pytest.approx(1.473227, rel=1e-6)
    assert groups["total"]["switching"] == pytest.approx(0.3730472, rel=1e-6)
    assert groups["total"]["leakage"] == pytest.approx(8.551662e-6, rel=1e-6)
    assert groups["sequential"]["total"] == pytest.approx(1.377230, rel=1e-6)
    assert groups["clock"]["switching"] == pytest.approx(0.1965422, rel=1e-6)


def test_annotation_of_every_pin_passes():
    power.check_annotation(REPORT)


@pytest.mark.parametrize("old, new", [
    ("Total                1.473227e-03", "Total                1.47x227e-03"),
    ("3.730472e-04 8.551662e-09 1.846283e-03 100.0%", "3.730472e-04 8.551662e-09 100.0%"),
    ("1.846283e-03 100.0%", "3.692566e-03 100.0%"),
    ("Power (Watts)", "Power (mW)"),
    ("Clock                3.762414e-05", "Clocks               3.762414e-05"),
])
def test_garbled_report_raises(old, new):
    with pytest.raises(PowerError):
        power.parse_power_report(edited(old, new))


def test_missing_total_raises():
    text = "\n".join(row for row in REPORT.splitlines() if not row.startswith("Total"))
    with pytest.raises(PowerError):
        power.parse_power_report(text)


def test_empty_report_raises():
    with pytest.raises(PowerError):
        power.parse_power_report("")


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    12"),
    ("vcd         10156\n", ""),
])
def test_default_activity_raises(old, new):
    with pytest.raises(PowerError):
        power.check_annotation(edited(old, new))


# SOURCES

def test_sources_follow_the_makefile(tmp_path):
    makefile = tmp_path / "rtl.mk"
    makefile.write_text("RTL_SOURCES := $(addprefix rtl/,sync2.sv regs.sv)\n")
    assert [path.name for path in power.rtl_sources(makefile)] == ["sync2.sv", "regs.sv"]
    makefile.write_text("RTL_BENCH := tests/rtl/sabrik_ctrl_tb.sv\n")
    with pytest.raises(PowerError):
        power.rtl_sources(makefile)


# WHOLE RUN

@pytest.mark.skipif(any(shutil.which(tool) is None for tool in power.TOOLS) or not os.environ.get("PDK_ROOT"),
                    reason="needs yosys, iverilog, OpenSTA and the PDK")
def test_whole_run(tmp_path):
    figures = power.controller_power(tmp_path, 800e6)
    parts = figures["controller_internal_mw"] + figures["controller_switching_mw"] + figures["controller_leakage_mw"]
    assert figures["controller_mw"] > 0
    assert parts == pytest.approx(figures["controller_mw"], rel=1e-3)
    assert figures["window_ns"] == pytest.approx(40.0)
    assert figures["window_updates"] == 2
    assert figures["clk_ctl_mhz"] == pytest.approx(100.0)
