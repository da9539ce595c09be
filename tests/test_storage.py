import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import spice, storage  # noqa: E402

CELLS = Path(__file__).resolve().parents[1] / "cells"

TOY = """
* a latch cell with two loops, a parent that sets one net of its own, and a top
.subckt toy_latch d q vdd vss
xm1 q d x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29
.ends
.subckt toy_pair a b vdd vss
xl0 a t0 vdd vss toy_latch
xl1 b t1 vdd vss toy_latch ; a comment
.ends toy_pair
.subckt toy_latch d q vdd vss
* a second definition, which ngspice ignores
.ends
"""
TABLE = {"toy_latch": {"x": 0, "q": 1}, "toy_pair": {"t1": 0}}


def toy_levels(nets=("n1", "n2", "vdd", "vss")):
    cells = storage.read_cells([TOY])
    return storage.levels(cells, "XP", list(nets), "toy_pair", TABLE)


def test_internal_nodes_take_the_path_and_ports_the_parents_net():
    found = toy_levels()
    assert found["xp.xl0.x"] == 0
    assert found["xp.xl1.x"] == 0
    assert found["xp.t0"] == 1             # the latch's port q is the pair's internal net t0


def test_a_cells_own_level_wins_over_its_childs():
    found = toy_levels()
    assert found["xp.t1"] == 0              # the child sets q = 1, the pair sets its net t1 to 0
    assert len(found) == 4


def test_first_definition_wins():
    cells = storage.read_cells([TOY])
    assert len(cells["toy_latch"][1]) == 1


def test_wrong_connection_count_fails():
    with pytest.raises(storage.StorageError, match="ports"):
        toy_levels(("n1", "n2", "vdd"))


def test_ic_line_scales_to_vdd_and_leaves_out_held_nodes():
    line = storage.ic_line({"a.m": 0, "a.s": 1, "b.m": 1}, 1.71, held=["B.M"])
    assert line == f"{storage.MARK}\n.ic v(a.m)=0 v(a.s)=1.71"
    assert spice.without_levels(f"* deck\n{line}\n.end\n") == "* deck\n.end\n"


def test_nothing_to_set_fails():
    with pytest.raises(storage.StorageError):
        storage.ic_line({"a.m": 0}, 1.8, held=["a.m"])


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(storage.StorageError, match="no such cell file"):
        storage.files_text([tmp_path / "none.spice"])


def test_a_continuation_without_a_line_fails():
    with pytest.raises(storage.StorageError):
        storage.read_cells(["+ w=1\n"])


def whole_ip(held=()):
    includes = "\n".join([".include /corner/header.spice", *(f".include {CELLS / name}.spice" for name in
                          ["input_stage", "coarse_chain", "tap_mux", "fine_line", "code_latch", "code_filter",
                           "bias_ref", "pd", "div8", "strobe_buf", "segment", "sabrik"])])
    codes = " ".join(f"c{index}" for index in range(27))
    line = f"xip ref dqs strobe clk_ctl hold pd_q guard_q {codes} sld park en vdd vss sabrik"
    return storage.deck_ic(includes, "/corner/header.spice", [line], 1.8, held)


def test_the_whole_ip_has_one_level_for_each_loop():
    mark, line = whole_ip().split("\n")
    assert mark == storage.MARK
    levels = dict(part[2:].split(")=") for part in line.split()[1:])
    # 45 code flops (2 each), 125 hold latches, 6 detector flops (2 each), 2 divider flops, 9 filter flops
    # (2 each), 9 filter latches, the filter's enable latch and the park latch
    assert len(levels) == 90 + 125 + 12 + 2 + 18 + 9 + 1 + 1
    assert levels["xip.xseg0.selb0"] == "0"
    assert levels["xip.xseg0.selb1"] == "1.8"
    assert levels["xip.xseg3.grpb0"] == "0"
    assert levels["xip.xseg3.grpb2"] == "1.8"
    assert levels["xip.xseg2.xlatch.xfg3.m"] == "0"
    assert levels["xip.xseg4.xlatch.fine4b"] == "1.8"
    assert levels["xip.slave_en"] == "1.8"
    assert levels["xip.xpd.xcore.xsample.s"] == "0"
    assert levels["xip.xstrobe.park_l"] == "0"


def test_the_whole_ip_leaves_the_benchs_own_levels():
    assert "xip.xdiv.xretime_clk.m" not in whole_ip(held=["xip.xdiv.xretime_clk.m"])


def test_the_deck_must_define_the_cell():
    with pytest.raises(storage.StorageError, match="define no"):
        storage.deck_ic(f".include {CELLS / 'pd.spice'}", "/h", ["xa a b c vdd vss nocell"], 1.8)


def test_the_header_is_not_read():
    assert storage.included_cells(".include /h.spice\n.temp 25\n.include /c.spice", "/h.spice") == ["/c.spice"]


def test_the_ten_cycle_decks_includes_name_every_cell(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("".join((CELLS / f"{name}.spice").read_text() for name in
                               ["input_stage", "coarse_chain", "tap_mux", "fine_line", "code_latch", "code_filter",
                                "bias_ref", "pd", "div8", "strobe_buf"]))
    conditions = spice.Conditions(header, netlist, tmp_path, "tt", 1.8, 25.0, 800e6)
    includes = spice.includes(conditions, ["segment", "sabrik"])
    assert str(header) not in storage.included_cells(includes, header)
    codes = " ".join(f"c{index}" for index in range(27))
    line = storage.deck_ic(includes, header, [f"xip r d s c h p g {codes} l k e vdd vss sabrik"], 1.71)
    assert "v(xip.xseg1.xlatch.xcg0.s)=1.71" in line.split()
