#!/usr/bin/env python3
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import line, waves  # noqa: E402

HERE = Path(__file__).resolve().parent
RAMP = 10e-9  # supply ramp for the start-up run
RUN = 1.5e-6  # start-up window, several times the slowest start-up seen
START_BAND = 0.10  # start-up ends when the current stays within this of its final value
SETTLED = 0.02  # the end of each start-up run must agree with the operating point
LIVE_CURRENT = 0.1e-6  # below this an output is taken as the zero-current state
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RIPPLE = 20e6  # supply ripple frequency of the starved current's coefficient
PROBE_FREQUENCY = 1e3  # small-signal probe of the bias diodes' gm/Id
BenchError = line.BenchError


# PASSIVE CORNERS

def passive_header(header_text, level):
    """The corner's model lines with every resistor and capacitor corner set to level (low or high)."""
    if level not in ("low", "high"):
        raise BenchError(f"passive corner must be low or high, not {level!r}")
    swaps = [
        (r"parameters_res_\w+?\.spice", f"parameters_res_{level}.spice"),
        (r"parameters_cap_\w+?\.spice", f"parameters_cap_{level}.spice"),
        (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", rf"rescap/res_{level}__cap_{level}\1.spice"),
    ]
    text = header_text
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise BenchError(f"the header has no line matching {pattern} to swap")
    return text


# MEASUREMENTS

def read_values(text, names):
    """Values printed as 'name = number' by ngspice, for each name asked for."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one value of {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


def startup_time(time, current, final, band=START_BAND):
    """Time from the start of the run after which current stays within band of final."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 10:
        raise BenchError("start-up run needs equal time and current arrays of ten samples or more")
    if final < LIVE_CURRENT:
        raise BenchError(f"final current {final * 1e6:.3g} uA is the zero-current state")
    if abs(current[-1] - final) > SETTLED * final:
        raise BenchError(f"current ends at {current[-1] * 1e6:.3g} uA, not at its operating point "
                         f"{final * 1e6:.3g} uA")
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    value0, value1 = current[last], current[last + 1]
    edge = final * (1 - band) if value0 < final else final * (1 + band)
    return time[last] + (edge - value0) * (time[last + 1] - time[last]) / (value1 - value0) - time[0]


def startup_figures(zero_seed, ramp):
    """Both start-up times and the worse of the two, in ns."""
    return {
        "bias_startup_zero_ns": zero_seed * 1e9,
        "bias_startup_ramp_ns": ramp * 1e9,
        "bias_startup_ns": max(zero_seed, ramp) * 1e9,
    }


def spread(low_res_current, high_res_current):
    """Output current with low resistors over high resistors."""
    if min(low_res_current, high_res_current) < LIVE_CURRENT:
        raise BenchError("a resistor corner gave the zero-current state")
    return low_res_current / high_res_current


# STARVED CURRENT

def probe_gm_over_id(reference, probe_current, vbp_change, vbn_change):
    """gm/Id of the pfet and nfet bias diodes from a small change of the reference current.

    Every DAC unit mirrors the reference, so each diode's current moves by
    probe_current / reference; vbp falls and vbn rises with it.
    """
    if reference < LIVE_CURRENT:
        raise BenchError(f"reference current {reference * 1e6:.3g} uA is the zero-current state")
    relative = probe_current / reference
    if relative <= 0:
        raise BenchError("the probe did not raise the reference current")
    if vbp_change >= 0 or vbn_change <= 0:
        raise BenchError("the bias diodes did not answer the probe with vbp falling and vbn rising")
    return relative / -vbp_change, relative / vbn_change


def gate_coefficient(gm_over_id, gate_change, supply_change, vdd):
    """Relative change of a source's current per relative change of vdd (%/%), from the
    AC phasors of its gate-source voltage and of vdd."""
    if gm_over_id <= 0 or vdd <= 0 or supply_change == 0:
        raise BenchError("coefficient needs a positive gm/Id and vdd and a supply change")
    return gm_over_id * vdd * complex(gate_change) / complex(supply_change)


def starved_figures(values, vdd, supply_low, supply_high):
    """Supply coefficients of the starved stage's pfet and nfet source currents, at DC and at
    the ripple frequency, from the values printed by the starved deck."""
    gm_p, gm_n = probe_gm_over_id(values["starved_iref"], values["starved_probe_i"],
                                  values["starved_probe_vbp"], values["starved_probe_vbn"])
    figures = {}

    # DC, from the operating points either side of the nominal supply
    for edge, gm_over_id in (("p", gm_p), ("n", gm_n)):
        gate = {side: values[f"starved_vgs{edge}_{side}"] for side in ("low", "mid", "high")}
        current = {side: 1 + gm_over_id * (gate[side] - gate["mid"]) for side in gate}
        figures[f"starved_vdd_coef_dc_{edge}_pct_per_pct"] = line.relative_sensitivity(
            current["low"], current["high"], current["mid"], supply_low, supply_high, vdd)

    # ripple, in phase with vdd and in quadrature, per unit AC on vdd
    vbp = complex(values["starved_ac_vbp_re"], values["starved_ac_vbp_im"])
    vbn = complex(values["starved_ac_vbn_re"], values["starved_ac_vbn_im"])
    for edge, gm_over_id, gate in (("p", gm_p, 1 - vbp), ("n", gm_n, vbn)):
        coefficient = gate_coefficient(gm_over_id, gate, 1.0, vdd)
        figures[f"starved_vdd_coef_20mhz_{edge}_pct_per_pct"] = coefficient.real
        figures[f"starved_vdd_coef_20mhz_{edge}_quad_pct_per_pct"] = coefficient.imag
    figures["starved_vdd_coef_dc_pct_per_pct"] = line.largest_magnitude(
        [figures["starved_vdd_coef_dc_p_pct_per_pct"], figures["starved_vdd_coef_dc_n_pct_per_pct"]])
    figures["starved_gm_over_id_p"] = gm_p
    figures["starved_gm_over_id_n"] = gm_n
    return figures


def starved_runs(vdd, low, high, fine):
    runs = [f"alterparam b{bit}={(fine >> bit) & 1}" for bit in range(5)]
    for side, supply in (("low", low), ("high", high), ("mid", vdd)):
        runs += [f"alterparam vsup={supply!r}", "reset", "op",
                 f"let starved_vgsp_{side} = v(vdd) - v(xfine.vbp)",
                 f"let starved_vgsn_{side} = v(xfine.vbn)",
                 f"print starved_vgsp_{side} starved_vgsn_{side}"]
    runs += ["let starved_iref = i(vmeas)", "print starved_iref"]

    # gm/Id of both diodes from the reference probe
    runs += ["alter iprobe acmag=1e-9", f"ac lin 1 {PROBE_FREQUENCY:.4g} {PROBE_FREQUENCY:.4g}",
             "let starved_probe_i = real(i(vmeas))",
             "let starved_probe_vbp = real(v(xfine.vbp))",
             "let starved_probe_vbn = real(v(xfine.vbn))",
             "print starved_probe_i starved_probe_vbp starved_probe_vbn"]

    # unit AC on the supply, en with it
    runs += ["alter iprobe acmag=0", "alter vsup acmag=1", "alter ven acmag=1",
             f"ac lin 1 {RIPPLE:.4g} {RIPPLE:.4g}"]
    for node in ("vbp", "vbn"):
        runs += [f"let starved_ac_{node}_re = real(v(xfine.{node}))",
                 f"let starved_ac_{node}_im = imag(v(xfine.{node}))",
                 f"print starved_ac_{node}_re starved_ac_{node}_im"]
    return runs


STARVED_VALUES = [f"starved_vgs{edge}_{side}" for edge in ("p", "n") for side in ("low", "mid", "high")]
STARVED_VALUES += ["starved_iref", "starved_probe_i", "starved_probe_vbp", "starved_probe_vbn",
                   "starved_ac_vbp_re", "starved_ac_vbp_im", "starved_ac_vbn_re", "starved_ac_vbn_im"]


def measure_starved(cond):
    """Supply coefficients of the starved current at the mid fine code."""
    vdd = cond["vdd"]
    low, high = vdd * (1 - line.SUPPLY_STEP), vdd * (1 + line.SUPPLY_STEP)
    path = line.write_deck("starved", cond, starved_runs(vdd, low, high, line.MID_CODE[1]))
    line.run_deck(path)
    log = (path.parent / (path.stem + ".log")).read_text()
    return starved_figures(read_values(log, STARVED_VALUES), vdd, low, high)


# DECKS

def write_deck(name, cond, header, runs):
    text = (HERE / "line_bias.cir").read_text()
    swaps = {
        "@HEADER@": str(header),
        "@NETLIST@": str(cond["netlist"]),
        "@VDD@": repr(cond["vdd"]),
        "@RAMP@": f"{RAMP:.4g}",
        "@RUNS@": "\n".join(runs),
    }
    for key, value in swaps.items():
        text = text.replace(key, value)
    path = cond["dir"] / f"line_bias_{name}.cir"
    path.write_text(text)
    return path


def op_run(name, supply):
    return [f"alterparam vsup={supply!r}", f"alterparam start={supply!r}", "reset", "op",
            f"let {name} = i(vmeas)", f"print {name}"]


def startup_run(data, start):
    return [f"alterparam start={start!r}", "reset", f"tran 0.5n {RUN:.4g} 0 2n uic", f"wrdata {data} i(vmeas)"]


def run(path):
    line.run_deck(path)
    return (path.parent / (path.stem + ".log")).read_text()


# MEASURE

def measure(cond):
    cond["dir"].mkdir(parents=True, exist_ok=True)
    init = cond["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    vdd = cond["vdd"]
    low, high = vdd * (1 - line.SUPPLY_STEP), vdd * (1 + line.SUPPLY_STEP)

    # operating points and both start-ups
    zero, ramp = cond["dir"] / "bias_zero_seed.dat", cond["dir"] / "bias_ramp.dat"
    runs = op_run("bias_low_supply", low) + op_run("bias_high_supply", high) + op_run("bias_nominal", vdd)
    runs += startup_run(zero, vdd) + startup_run(ramp, 0.0)
    log = run(write_deck("corner", cond, cond["header"], runs))
    values = read_values(log, ["bias_nominal", "bias_low_supply", "bias_high_supply"])
    nominal = values["bias_nominal"]
    if nominal < LIVE_CURRENT:
        raise BenchError(f"the operating point is the zero-current state ({nominal * 1e6:.3g} uA)")
    starts = {}
    for name, data in (("zero", zero), ("ramp", ramp)):
        wave = waves.read_wrdata(data)
        starts[name] = startup_time(wave["time"], wave["i(vmeas)"], nominal)

    # low and high resistors at the same corner
    passives = {}
    for level in ("low", "high"):
        header = cond["dir"] / f"header_res_{level}.spice"
        header.write_text(passive_header(cond["header"].read_text(), level))
        log = run(write_deck(f"res_{level}", cond, header, op_run(f"bias_res_{level}", vdd)))
        passives[level] = read_values(log, [f"bias_res_{level}"])[f"bias_res_{level}"]

    figures = {
        "bias_current_ua": nominal * 1e6,
        "bias_supply_coeff": line.relative_sensitivity(
            values["bias_low_supply"], values["bias_high_supply"], nominal, low, high, vdd),
        "bias_spread_res": spread(passives["low"], passives["high"]),
    }
    figures.update(startup_figures(starts["zero"], starts["ramp"]))
    return figures


def main():
    try:
        cond = line.conditions()
        figures = measure(cond)
    except (BenchError, waves.WaveError, OSError) as problem:
        print(f"line_bias.py: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
