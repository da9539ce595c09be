#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import child_cpu, own_cpu  # noqa: E402
TOP = "sabrik_ctrl"
TESTBENCH = ROOT / "benches" / "controller_power_tb.sv"
RTL_MAKEFILE = ROOT / "mk" / "rtl.mk"
CORNER = "tt_025C_1v80"
REG_CLOCK = 100e6              # clk_reg, from the controller's ports in the Architecture
REF_TO_CTL = 8                 # clk_ctl is ref / 8
INPUT_DRIVER = "sky130_fd_sc_hd__buf_2"
OUTPUT_LOAD_PF = 0.01          # assumed, a code latch input and about 100 um of wire
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
WIRE_LOAD = "Small"            # the Liberty's default_wire_load
TOOLS = ("yosys", "iverilog", "vvp", "sta")
BASIS = f"Liberty estimate, sky130_fd_sc_hd {CORNER}, synthesised netlist"


class PowerError(RuntimeError):
    pass


# KIT AND SOURCES

def kit_files():
    """The tt Liberty and the cell Verilog models of sky130_fd_sc_hd."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / f"sky130_fd_sc_hd__{CORNER}.lib"
    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    for path in [liberty] + models:
        if not path.is_file():
            raise PowerError(f"kit file missing: {path}")
    return liberty, models


def rtl_sources(makefile=RTL_MAKEFILE):
    """RTL_SOURCES as the Makefile lists them, in order."""
    text = Path(makefile).read_text()
    found = re.search(r"^RTL_SOURCES\s*:=\s*\$\(addprefix\s+([^,\s]+),([^)]*)\)", text, re.MULTILINE)
    if not found:
        raise PowerError(f"no RTL_SOURCES in {makefile}")
    sources = [ROOT / (found.group(1) + name) for name in found.group(2).split()]
    missing = [str(path) for path in sources if not path.is_file()]
    if not sources or missing:
        raise PowerError(f"RTL sources missing: {missing or 'none listed'}")
    return sources


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise PowerError(f"tools not on PATH: {', '.join(missing)}")


def run(command, folder, log_name):
    """Runs one step with its output in a log, and fails on a nonzero status. A step is bounded by its own
    script (the testbench ends after a counted number of cycles); only the bench's minutes bound its time."""
    log = folder / log_name
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise PowerError(f"{command[0]} failed with status {result.returncode}, see {log}\n{tail}")
    return result.stdout


# SYNTHESIS
# The clock buffers stand in for a clock tree, so that the switching of each
# clock net is counted. OpenSTA gives no power to a net driven by a port.

def kit_sources(folder, sources):
    """The RTL with clock_gate.sv replaced by the kit's integrated clock gate."""
    gate = folder / "clock_gate_kit.sv"
    gate.write_text("\n".join([
        "module clock_gate (",
        "    input  logic clk,",
        "    input  logic rst_n,",
        "    input  logic enable,",
        "    output logic gated",
        ");",
        f"  {CLOCK_GATE} u_cell (.CLK(clk), .GATE(enable || !rst_n), .GCLK(gated));",
        "endmodule",
    ]) + "\n")
    return [gate if path.name == "clock_gate.sv" else path for path in sources]


def synthesise(folder, sources, liberty):
    netlist = folder / f"{TOP}.v"
    statistics = folder / "stat.json"
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(str(path) for path in kit_sources(folder, sources))} --top {TOP}",
        f"synth -top {TOP} -flatten",
        # ABC otherwise takes the lpflow isolation cells for plain gates.
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*",
        "setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__*/w:CLK =sky130_fd_sc_hd__*/w:CLK_N",
        # A gated clock is driven by its gate cell, so it takes no buffer of its own.
        f"setattr -set clkbuf_driver 1 ={CLOCK_GATE}/w:GCLK",
        f"clkbufmap -buf {CLOCK_BUFFER} X:A",
        "opt_clean",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "setundef -zero",
        "splitnets",
        "opt_clean -purge",
        f"tee -q -o {statistics} stat -json -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", "yosys.log", "synth.ys"], folder, "yosys.out")

    try:
        module = json.loads(statistics.read_text())["modules"][f"\\{TOP}"]
        cells = module["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as problem:
        raise PowerError(f"no cell statistics from yosys: {problem}") from problem
    unmapped = [name for name in cells if not name.startswith("sky130_fd_sc_hd__")]
    if unmapped:
        raise PowerError(f"cells left unmapped: {unmapped}")
    clock_buffers = cells.get(CLOCK_BUFFER, 0)
    if clock_buffers != 2:
        raise PowerError(f"{clock_buffers} clock buffers, expected one on each clock")
    return netlist, {
        "cells": sum(cells.values()),
        "flops": sum(count for name, count in cells.items() if "__df" in name),
        "clock_gates": cells.get(CLOCK_GATE, 0),
        "area_um2": float(module["area"]),
    }


# SIMULATION

def simulate(folder, netlist, models, period_ps):
    """Brings the netlist to lock and dumps the window, returning the testbench's figures."""
    vcd = folder / "window.vcd"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "bench.vvp",
         *[str(path) for path in models], str(netlist), str(TESTBENCH)], folder, "iverilog.log")
    output = run(["vvp", "-n", "bench.vvp", f"+ref_period_ps={period_ps}",
                  f"+reg_period_ps={round(1e12 / REG_CLOCK)}", f"+vcd={vcd}"], folder, "vvp.log")
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-\d.]+)$", output, re.MULTILINE):
        figures[name] = float(value)
    for name in ("lock_ns", "window_ns", "window_updates", "window_pd_high", "window_clk_ctl_cycles"):
        if name not in figures:
            raise PowerError(f"testbench printed no {name}, see {folder / 'vvp.log'}")

    # Two updates that each moved the code, with the detector asking both ways.
    cycles = figures["window_clk_ctl_cycles"]
    if figures["window_updates"] != 2 or not 0 < figures["window_pd_high"] < cycles:
        raise PowerError(f"no dither in the window: {figures}")
    if not vcd.is_file():
        raise PowerError(f"no VCD at {vcd}")
    return vcd, figures


# POWER
# OpenSTA leaves the Liberty's default wire load unapplied, so it is set by
# name. Without it the nets carry pin capacitance only.

def constraints(period_ps):
    ctl_ns = REF_TO_CTL * period_ps / 1000.0
    reg_ns = 1e9 / REG_CLOCK
    return "\n".join([
        f"create_clock -name clk_ctl -period {ctl_ns:.4f} [get_ports clk_ctl]",
        f"create_clock -name clk_reg -period {reg_ns:.4f} [get_ports clk_reg]",
        "set_clock_groups -asynchronous -group clk_ctl -group clk_reg",
        f"set_driving_cell -lib_cell {INPUT_DRIVER} [all_inputs]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"set_wire_load_model -name {WIRE_LOAD}",
    ]) + "\n"


def estimate_power(folder, netlist, liberty, vcd, period_ps):
    (folder / "clocks.sdc").write_text(constraints(period_ps))
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        "read_sdc clocks.sdc",
        f"read_vcd -scope controller_power_tb/dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
    ]) + "\n"
    (folder / "power.tcl").write_text(script)
    output = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta.log")
    errors = [row for row in output.splitlines() if row.startswith("Error")]
    if errors:
        raise PowerError(f"OpenSTA: {errors[0]}")
    check_annotation(output)
    return parse_power_report(output)


def check_annotation(text):
    """Every pin must take its activity from the VCD, not from a default."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or not unannotated:
        raise PowerError("no activity annotation in the OpenSTA report")
    if int(annotated.group(1)) == 0 or int(unannotated.group(1)) != 0:
        raise PowerError(f"{annotated.group(1)} pins annotated from the VCD, {unannotated.group(1)} not")


def parse_power_report(text):
    """Power by group and in total from report_power, in mW."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.MULTILINE):
        raise PowerError("report_power header in watts not found")
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    parts = ("internal", "switching", "leakage", "total")
    groups = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        rows = [row for row in text.splitlines() if row.split()[:1] == [group]]
        if len(rows) != 1:
            raise PowerError(f"expected one {group} row in report_power, found {len(rows)}")
        found = re.fullmatch(rf"{group}\s+{number}\s+{number}\s+{number}\s+{number}(?:\s+[\d.]+%)?\s*", rows[0])
        if not found:
            raise PowerError(f"garbled {group} row: {rows[0].strip()}")
        groups[group.lower()] = {part: float(value) * 1e3 for part, value in zip(parts, found.groups())}

    total = groups["total"]
    if min(total.values()) < 0 or total["total"] <= 0:
        raise PowerError(f"power not positive: {total}")
    summed = total["internal"] + total["switching"] + total["leakage"]
    if abs(summed - total["total"]) > 1e-3 * total["total"]:
        raise PowerError(f"parts sum to {summed:.6f} mW, total is {total['total']:.6f} mW")
    return groups


# BENCH

def controller_power(folder: Path = ROOT / "build" / "controller_power", fclk: float = 800e6) -> dict:
    """The controller's power at a reference rate fclk (Hz), a Liberty estimate in mW."""
    if not fclk > 0:
        raise PowerError(f"fclk {fclk!r} is not a rate")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_tools()
    liberty, models = kit_files()
    period_ps = round(1e12 / fclk)

    netlist, cells = synthesise(folder, rtl_sources(), liberty)
    vcd, figures = simulate(folder, netlist, models, period_ps)
    groups = estimate_power(folder, netlist, liberty, vcd, period_ps)

    total = groups["total"]
    return {
        "basis": BASIS,
        "controller_mw": total["total"],
        "controller_internal_mw": total["internal"],
        "controller_switching_mw": total["switching"],
        "controller_leakage_mw": total["leakage"],
        "controller_sequential_mw": groups["sequential"]["total"],
        "controller_combinational_mw": groups["combinational"]["total"],
        "controller_clock_mw": groups["clock"]["total"],
        "controller_cells": cells["cells"],
        "controller_flops": cells["flops"],
        "controller_clock_gates": cells["clock_gates"],
        "controller_area_um2": cells["area_um2"],
        "fclk_mhz": 1e6 / period_ps,
        "clk_ctl_mhz": 1e6 / (REF_TO_CTL * period_ps),
        "clk_reg_mhz": REG_CLOCK / 1e6,
        "lock_ns": figures["lock_ns"],
        "window_ns": figures["window_ns"],
        "window_updates": int(figures["window_updates"]),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "controller_power")
    parser.add_argument("--fclk", type=float, default=800e6)
    arguments = parser.parse_args()

    cpu_start = own_cpu() + child_cpu()
    figures = controller_power(arguments.folder, arguments.fclk)
    print(f"controller_basis = {figures.pop('basis')}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {own_cpu() + child_cpu() - cpu_start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, OSError) as problem:
        print(f"controller power failed: {problem}", file=sys.stderr)
        sys.exit(1)
