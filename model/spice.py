import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ROOT / "cells"      # segment.spice and sabrik.spice, which the netlist leaves out

# ngspice prints these when a run has gone wrong, even where it still exits with 0
FAILURE_MARKS = ("error", "timestep too small", "simulation(s) aborted", "singular matrix",
                 "no such vector", "cannot open", "can't find", "unknown subckt", "could not find")
HARMLESS = ("warning: singular matrix",)


# trtol=1 because the default lets the step grow until a segment's delay is off by 2%; bypass
# skips devices whose bias did not move, which costs under 1 ps on a segment
OPTIONS = ".option method=trap trtol=1 bypass=1 klu"
# After a failed dynamic gmin stepping, the true gmin stepping that follows can end in a false operating point
# with bypass on (logic nodes near mid-rail, bias_ref nearly off, fast corner). Such a run is repeated once
# without bypass.
FALSE_START = "dynamic gmin stepping failed"


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


@dataclass
class Conditions:
    """The corner a bench runs at, as the sign-off tool hands it over."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    fclk: float

    @property
    def period(self):
        return 1.0 / self.fclk

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_FCLK")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set")
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        try:
            vdd, temp, fclk = (float(environment[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_FCLK"))
        except ValueError:
            raise SimulationError("SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_FCLK must be numbers") from None
        if not (1.0 < vdd < 2.5 and 1e8 < fclk < 2e9):
            raise SimulationError(f"vdd = {vdd} V and fclk = {fclk} Hz are outside what the bench can run")
        folder = Path(environment["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return cls(header.resolve(), netlist.resolve(), folder.resolve(),
                   environment["SIGNOFF_CORNER"], vdd, temp, fclk)


# Subcircuits the benches use that sit in a leaf cell's file without being instanced by that cell, so the
# netlist can leave them out; the cell's file is then included after the netlist, whose own copies win.
COMPANIONS = {"restore_inv": "fine_line", "pd_guard": "pd"}


def includes(conditions, parents=()):
    """The corner's model lines, every leaf cell, the companions the netlist lacks, and the parent cells named."""
    lines = [f".include {conditions.header}", f".temp {conditions.temp}", f".include {conditions.netlist}"]
    netlist = conditions.netlist.read_text().lower()
    lines += [f".include {PARENTS / (cell + '.spice')}" for name, cell in COMPANIONS.items()
              if f".subckt {name} " not in netlist]
    lines += [f".include {PARENTS / (parent + '.spice')}" for parent in parents]
    return "\n".join(lines)


def transient(period, stop):
    """About 50 steps a reference cycle at most."""
    return f"tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, timeout=3600):
    """Runs one deck in batch mode in folder; returns ngspice's output. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.cir"
    deck.write_text(deck_text)
    result, output = _ngspice(folder, deck, timeout)
    if result.returncode == 0 and without_bypass(deck_text, output):
        (folder / f"{name}_bypass.log").write_text(output)
        deck.write_text(without_bypass(deck_text, output))
        result, output = _ngspice(folder, deck, timeout)
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for line in output.splitlines():
        lowered = line.strip().lower()
        if any(mark in lowered for mark in FAILURE_MARKS) and not lowered.startswith(HARMLESS):
            raise SimulationError(f"{name}: {line.strip()}")
    return output


def _ngspice(folder, deck, timeout):
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.stem}: ngspice ran longer than {timeout} s") from None
    return result, result.stdout + result.stderr


def without_bypass(deck_text, output):
    """The deck with bypass off if its run reported a failed gmin stepping with bypass on, else None."""
    if FALSE_START not in output.lower() or OPTIONS not in deck_text:
        return None
    return deck_text.replace(OPTIONS, OPTIONS.replace("bypass=1", "bypass=0"))
