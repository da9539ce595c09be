from dataclasses import dataclass, field
from pathlib import Path

from benches.waves import WaveError, crossings, read_wrdata
from model import spice
from model.behaviour import digital_models, divider_model, segment_model
from model.fit import divider_input_copy, out_buffer_copy, reference_loads, source
from model.measure import bus_history, read_vcd, settling
from model.segment import decode_word, register_code, track

LIBRARY = spice.ROOT / "build" / "rtl" / "sabrik_ctrl_cosim.so"

# d_cosim vectors, MSB first, as the wrapper lists them
CONTROLLER_INPUTS = (["clk_ctl", "clk_reg", "rst_n", "pd_q_logic", "we"]
                     + [f"addr{bit}" for bit in range(3, -1, -1)]
                     + [f"wdata{bit}" for bit in range(15, -1, -1)])
CONTROLLER_OUTPUTS = ([f"mcode_a{bit}" for bit in range(8, -1, -1)]
                      + [f"mcode_b{bit}" for bit in range(8, -1, -1)]
                      + [f"scode{bit}" for bit in range(8, -1, -1)]
                      + ["sld", "park", "locked", "ref_lost", "cal_fail"])
BUS = ["clk_reg", "rst_n", "we"] + [f"addr{bit}" for bit in range(3, -1, -1)] + [f"wdata{bit}" for bit in range(15, -1, -1)]

CTRL, MCODE, SCODE, CARRY = 0x0, 0x2, 0x3, 0x4
ENABLE, OVERRIDE = 0x1, 0x8
REGISTER_PERIOD = 10e-9
UPDATE_CYCLES = 16            # cycles between tracking updates in lock


# CONTROLLER AND REGISTER BUS

def controller(rename=None, library=None):
    """The d_cosim instance; rename maps a port to another digital node."""
    library = Path(library or LIBRARY)
    if not library.is_file():
        raise spice.SimulationError(f"{library}: no controller library (make rtl builds it)")
    rename = rename or {}
    inputs = " ".join(rename.get(name, name) for name in CONTROLLER_INPUTS)
    outputs = " ".join(rename.get(name, name) for name in CONTROLLER_OUTPUTS)
    return (f"actrl [{inputs}] [{outputs}] controller\n"
            f".model controller d_cosim simulation=\"{library}\" delay=1e-12")


def bus_program(path, clock_edges, reset_release, writes):
    """A d_source file for clk_reg, rst_n and the bus: clk_reg rises at each of clock_edges (and falls halfway to
    the next, or 2 ns after the last); each write (edge index, address, data) is set up half a cycle before.
    Edges must be 1 ns apart at least, because d_source drops closer events."""
    clock_edges = sorted(clock_edges)
    if any(later - earlier < 0.999e-9 for earlier, later in zip(clock_edges, clock_edges[1:])) or clock_edges[0] < 0.999e-9:
        raise ValueError("register clock edges closer than 1 ns")
    events = {}

    def set_at(time, **levels):
        events.setdefault(round(time, 15), {}).update(levels)

    idle = {"we": 0, **{f"addr{bit}": 0 for bit in range(4)}, **{f"wdata{bit}": 0 for bit in range(16)}}
    set_at(0.0, clk_reg=0, rst_n=0, **idle)
    set_at(reset_release, rst_n=1)
    for index, edge in enumerate(clock_edges):
        following = clock_edges[index + 1] if index + 1 < len(clock_edges) else edge + 4e-9
        set_at(edge, clk_reg=1)
        set_at(0.5 * (edge + following), clk_reg=0)
    for index, address, data in writes:
        edge = clock_edges[index]
        before = clock_edges[index - 1] if index > 0 else 0.0
        following = clock_edges[index + 1] if index + 1 < len(clock_edges) else edge + 1e-9
        set_at(0.5 * (before + edge), we=1, **{f"addr{bit}": (address >> bit) & 1 for bit in range(4)},
               **{f"wdata{bit}": (data >> bit) & 1 for bit in range(16)})
        set_at(0.5 * (edge + following), **idle)
    level = {}
    rows = []
    for time in sorted(events):
        level.update(events[time])
        rows.append(f"{time:.6e} " + " ".join(f"{level[name]}s" for name in BUS))
    Path(path).write_text("\n".join(rows) + "\n")


def bus_source(file_name):
    return (f"abus [{' '.join(BUS)}] bus\n"
            f".model bus d_source input_file=\"{file_name}\"")


# SETTLING RUN

@dataclass
class Settling:
    cycles: float
    pair: tuple                  # (low-delay code, high-delay code), each (coarse, fine)
    held: int
    release: float
    history: list = field(default_factory=list)
    phase_errors: list = field(default_factory=list)


def settling_deck(conditions, fit, divider, preset, carry, stop, release_edge, pd_text, name, reference_edge=0.0):
    """Behavioural master and divider around the given detector, with the controller in d_cosim."""
    vdd, period = conditions.vdd, conditions.period
    edges = [5e-9 + index * REGISTER_PERIOD for index in range(int(stop / REGISTER_PERIOD))]
    fine_up, fine_down = carry
    writes = [(1, CTRL, ENABLE | OVERRIDE), (2, MCODE, register_code(*preset)),
              (3, CARRY, fine_down << 5 | fine_up), (release_edge, CTRL, ENABLE)]
    bus_program(conditions.folder / f"{name}_bus.txt", edges, 3e-9, writes)
    code_a = " ".join(f"mcode_a{bit}" for bit in range(8, -1, -1))
    code_b = " ".join(f"mcode_b{bit}" for bit in range(8, -1, -1))
    recorded = " ".join([f"mcode_a{bit}" for bit in range(8, -1, -1)] + [f"mcode_b{bit}" for bit in range(8, -1, -1)]
                        + ["locked", "clk_ctl", "pd_q_logic"])
    lines = [f"* settling run {name}", spice.includes(conditions), spice.OPTIONS,
             digital_models(vdd), segment_model(fit, vdd), divider_model(divider), out_buffer_copy(),
             segment_model(fit, vdd, "segment_model_ref", reference_edge), divider_input_copy(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             source("ref", "ref", conditions, 2e-9, period),
             "* seg0's input stage and div8's clock inverter load ref as in the IP; pd brings its own stage",
             "xrefload ref ref_load vdd vss input_stage",
             "xrefdivider ref ref_divider vdd vss divider_input",
             f"xseg0 ref m1 {code_a} vdd vss segment_model_ref",
             f"xseg1 m1 m2 {code_a} vdd vss segment_model",
             f"xseg2 m2 m3 {code_b} vdd vss segment_model",
             f"xseg3 m3 master {code_b} vdd vss segment_model",
             pd_text,
             "apd [pd_q] [pd_q_logic] model_adc",
             "xdivider ref clk_ctl hold vdd vss divider_model",
             controller(), bus_source(f"{name}_bus.txt"),
             ".control",
             spice.transient(period, stop),
             f"eprvcd {recorded} > {name}.vcd",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat v(ref) v(master)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", edges[release_edge]


def transistor_detector():
    return "xpd master ref hold pd_q vdd vss pd"


def run_settling(conditions, fit, divider, preset, carry, pair_guess, pd_text, name, hold_updates=8, skew=0.0,
                 reference_edge=0.0):
    """Runs until the predicted pair has had time to hold for hold_updates updates, then measures."""
    period = conditions.period
    walk = track(fit, period, preset, carry, skew, updates=96)
    reach = next((index for index, code in enumerate(walk) if code in pair_guess), None)
    if reach is None:
        raise ValueError(f"the model does not walk from {preset} to the pair {pair_guess}")
    updates = reach + hold_updates + 4
    release_edge = 5
    release = 5e-9 + release_edge * REGISTER_PERIOD
    stop = release + (updates * UPDATE_CYCLES + 24) * period
    deck, release = settling_deck(conditions, fit, divider, preset, carry, stop, release_edge, pd_text, name,
                                  reference_edge)
    spice.run(deck, conditions.folder, name)
    changes = read_vcd(conditions.folder / f"{name}.vcd")
    history_a = bus_history(changes, [f"mcode_a{bit}" for bit in range(8, -1, -1)])
    history_b = bus_history(changes, [f"mcode_b{bit}" for bit in range(8, -1, -1)])
    if history_a[-1][1] != history_b[-1][1]:
        raise WaveError(f"{name}: mcode_a and mcode_b differ at the end")
    cycles, pair, held = settling(history_a, release, period, hold_updates)
    pair = tuple(sorted((decode_word(word) for word in pair), key=lambda code: fit.master(*code)))
    wave = read_wrdata(conditions.folder / f"{name}.dat")
    return Settling(cycles, pair, held, release,
                    [(time, decode_word(word)) for time, word in history_a if word is not None],
                    phase_errors(wave, conditions.vdd, release, period))


def phase_errors(wave, vdd, release, period):
    """(cycles after release, master edge minus the next ref edge) for every ref cycle."""
    time = wave["time"]
    ref = crossings(time, wave["v(ref)"], 0.5 * vdd, "rise")
    master = crossings(time, wave["v(master)"], 0.5 * vdd, "rise")
    found = []
    for launch, target in zip(ref[:-1], ref[1:]):
        arrived = master[(master > launch + 0.5 * period) & (master < launch + 1.5 * period)]
        if arrived.size:
            found.append(((target - release) / period, float(arrived[0] - target)))
    return found
