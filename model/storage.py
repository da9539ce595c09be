"""Initial levels for the storage loops of a deck's cells, given to ngspice as .ic lines.

A static latch that is closed when the operating point is solved has three solutions: either level, and the
balanced point between them. With the IP's 45 code flops, its hold latches, the detectors' flops, the slave's
filter and the park latch all in one deck, ngspice's gmin stepping tends to the balanced point: on the whole
IP at tt, 800 MHz, its dynamic stepping failed, and its true stepping ended with every code flop of the five
segments and every detector flop between 0.85 and 0.9 V. One node of each loop is therefore held at a level
while the operating point is solved and let go when the transient starts, which leaves one solution. A latch
that is open at that point follows its input within a gate delay of the start, and one that is closed keeps
the level, as it would keep whatever it powered up with; every bench clocks the latches before it measures.
A deck that starts from its operating point at 27 C (model/spice.py) runs without the levels: that guess
already puts every node near a solution, and at -40 C the held levels where an open latch's input disagrees
left ngspice in gmin stepping (design notes, the whole IP's operating point).
"""

import re
from pathlib import Path

# cell: {node: level as a fraction of vdd}, one node for each loop of the cell. The levels are one consistent
# state: every flop holds 0, which selects tap 0 and turns every DAC bit off, the slave's filter is enabled, and park
# is low.
STORAGE = {
    "code_latch_flop": {"m": 0, "s": 1},        # m, then mb = s = 1 and q = 0
    "code_latch_hold": {"s": 1},                # s is the active-low select, so q = 0
    "code_latch": {"selb0": 0, "grpb0": 0},     # but the flops' code 0 selects tap 0 in group 0
    "pd_flop": {"m": 0, "s": 0},                # s follows m through the master's second inverter
    "div8_flop": {"m": 0},                      # the slave's q is the divider's state, which the bench sets
    "code_filter_flop": {"m": 0, "qn": 1},      # q = 0
    "code_filter_platch": {"p": 0},
    "code_filter": {"en": 1},                   # the enable latch's node is en itself
    "strobe_buf": {"park_l": 0},                # park_l follows park, which the benches hold low
}


class StorageError(ValueError):
    """A cell file or an instance the storage levels can't be read from."""


def _logical_lines(text):
    """Lines joined across + continuations, comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StorageError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nets(tokens):
    return [token for token in tokens if "=" not in token]


def read_cells(texts):
    """{subcircuit: (ports, [(instance, nets, subcircuit)])} from the cell files' texts; the first definition
    of a name wins, as in ngspice."""
    cells = {}
    for text in texts:
        current = None
        for line in _logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if len(tokens) < 2:
                    raise StorageError("a .subckt line without a name")
                name = tokens[1]
                current = None if name in cells else (_nets(tokens[2:]), [])
                if current is not None:
                    cells[name] = current
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0].startswith("x"):
                nets = _nets(tokens[1:])
                if len(nets) < 2:
                    raise StorageError(f"instance {tokens[0]} names no subcircuit")
                current[1].append((tokens[0], nets[:-1], nets[-1]))
    return cells


def levels(cells, instance, nets, cell, table=STORAGE):
    """{node: level} for every storage node under one instance of cell, with nets the instance's connections
    in the deck and node names as ngspice prints them (instance.node, or the deck's net for a port)."""
    found = {}

    def walk(path, name, outer):
        if name not in cells:
            return
        ports, children = cells[name]
        if len(ports) != len(outer):
            raise StorageError(f"{path}: {len(outer)} connections to {name}, which has {len(ports)} ports")
        local = dict(zip(ports, outer))

        def net(node):
            return local.get(node, f"{path}.{node}")

        for child, child_nets, child_cell in children:
            walk(f"{path}.{child}", child_cell, [net(node) for node in child_nets])
        for node, level in table.get(name, {}).items():  # after the children's, so a cell's own level wins
            found[net(node)] = level

    walk(instance.lower(), cell.lower(), [net.lower() for net in nets])
    return found


# The line after this comment holds the levels; model/spice.py drops both where a deck starts from its 27 C guess.
MARK = "* latch levels: one node of each storage loop (model/storage.py)"


def ic_line(found, vdd, held=()):
    """The levels as one .ic line after MARK, leaving out the nodes in held (those the deck already sets)."""
    held = {node.lower() for node in held}
    parts = [f"v({node})={level * vdd:g}" for node, level in sorted(found.items()) if node not in held]
    if not parts:
        raise StorageError("no storage node to set")
    return f"{MARK}\n.ic " + " ".join(parts)


def files_text(paths):
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StorageError(f"{path}: no such cell file")
        texts.append(path.read_text())
    return texts


def included_cells(include_lines, header):
    """The cell files of a deck's .include lines, in order, less the corner's header."""
    paths = []
    for line in include_lines.splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include" and Path(tokens[1]) != Path(header):
            paths.append(tokens[1])
    return paths


def deck_ic(include_lines, header, instances, vdd, held=()):
    """The .ic line for every storage loop under the deck's instance lines (name, nets, cell), in a deck with
    these .include lines, less the nodes in held."""
    cells = read_cells(files_text(included_cells(include_lines, header)))
    found = {}
    for line in instances:
        tokens = _nets(line.lower().split())
        if len(tokens) < 3 or not tokens[0].startswith("x"):
            raise StorageError(f"not an instance line: {line}")
        if tokens[-1] not in cells:
            raise StorageError(f"the deck's cell files define no {tokens[-1]}")
        found.update(levels(cells, tokens[0], tokens[1:-1], tokens[-1]))
    return ic_line(found, vdd, held)
