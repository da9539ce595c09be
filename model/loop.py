from dataclasses import dataclass, field
from pathlib import Path

from benches.waves import WaveError, crossings, read_wrdata
from model import spice
from model.behaviour import detector_model, digital_models, divider_model, segment_model
from model.fit import REPLAY_STEP, SOURCE_EDGE, bench_driver, divider_input, source
from model.measure import bus_history, read_vcd, settling
from model.segment import decode_word, register_code, track

LIBRARY = spice.ROOT / "build" / "rtl" / "sabrik_ctrl_cosim.so"

# d_cosim vectors, MSB first, as the wrapper lists them
CONTROLLER_INPUTS = (["clk_ctl", "clk_reg", "rst_n", "pd_q_logic", "guard_q_logic", "we"]
                     + [f"addr{bit}" for bit in range(3, -1, -1)]
                     + [f"wdata{bit}" for bit in range(15, -1, -1)])
CODES = ([f"mcode_a{bit}" for bit in range(8, -1, -1)] + [f"mcode_b{bit}" for bit in range(8, -1, -1)]
         + [f"scode{bit}" for bit in range(8, -1, -1)])
CONTROLLER_OUTPUTS = CODES + ["sld", "park", "locked", "ref_lost", "cal_fail"]
BUS = ["clk_reg", "rst_n", "we"] + [f"addr{bit}" for bit in range(3, -1, -1)] + [f"wdata{bit}" for bit in range(15, -1, -1)]

CTRL, MCODE, SCODE, CARRY = 0x0, 0x2, 0x3, 0x4
ENABLE, OVERRIDE = 0x1, 0x8
REGISTER_PERIOD = 10e-9
UPDATE_CYCLES = 16            # cycles between tracking updates in lock
RELEASE_EDGE = 5              # register clock edge that ends the override
# With steps of a fiftieth of a period the behavioural master's edge at one code moved by up to 0.9 ps from cycle
# to cycle (fast, 533 MHz), so a code within a picosecond of the detector's threshold was decided either way and
# the run visited both its neighbours. At the replay's own step the edge repeats to 0.02 ps.
SETTLING_STEP = REPLAY_STEP


# CONTROLLER AND REGISTER BUS

def controller(rename=None, library=None):
    """The d_cosim instance; rename maps a port to another digital node. The codes come out on d_mcode_a8 and so
    on, and code_levels() turns them into the analog levels that the segments take."""
    library = Path(library or LIBRARY)
    if not library.is_file():
        raise spice.SimulationError(f"{library}: no controller library (make rtl builds it)")
    rename = {**{port: "d_" + port for port in CODES}, **(rename or {})}
    inputs = " ".join(rename.get(name, name) for name in CONTROLLER_INPUTS)
    outputs = " ".join(rename.get(name, name) for name in CONTROLLER_OUTPUTS)
    return (f"actrl [{inputs}] [{outputs}] controller\n"
            f".model controller d_cosim simulation=\"{library}\" delay=1e-12")


def code_levels(vdd, codes=CODES):
    return (f"acodes [{' '.join('d_' + code for code in codes)}] [{' '.join(codes)}] code_bridge\n"
            f".model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p")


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


def master_line(model, vdd, reference_rise, reference_fall):
    """Four behavioural segments, codes a to seg0..1 and b to seg2..3. seg0 carries the extra delay of ref's
    slower edge on the output edge that each edge of ref starts. Two segments can't share one model, because a
    ramp can't carry an edge that lasts longer than the input pulse."""
    code_a = " ".join(f"mcode_a{bit}" for bit in range(8, -1, -1))
    code_b = " ".join(f"mcode_b{bit}" for bit in range(8, -1, -1))
    replay = model if hasattr(model, "measured") else None
    line = model.line if replay else model
    if line.inverting:
        offsets = {"rise": reference_fall, "fall": reference_rise}
    else:
        offsets = {"rise": reference_rise, "fall": reference_fall}
    return "\n".join([segment_model(line, vdd, "segment_model", replay=replay),
                      segment_model(line, vdd, "segment_model_ref", offsets, replay=replay),
                      f"xseg0 ref m1 {code_a} vdd vss segment_model_ref",
                      f"xseg1 m1 m2 {code_a} vdd vss segment_model",
                      f"xseg2 m2 m3 {code_b} vdd vss segment_model",
                      f"xseg3 m3 master {code_b} vdd vss segment_model"])


# SETTLING RUN

@dataclass
class Settling:
    cycles: float
    pair: tuple                  # (low-delay code, high-delay code), each (coarse, fine)
    held: int
    release: float
    visited: set
    history: list = field(default_factory=list)
    phase_errors: list = field(default_factory=list)


def transistor_detector():
    """pd on transistors. Its clock input stage, the guard's and a copy of div8's clock inverter load ref, as in
    the IP, and stand in for the blocks behind them to save their switching."""
    return ("xpd master ref hold pd_q vdd vss pd\n"
            "xguardload ref guard_load vdd vss input_stage\n"
            "xdividerload ref divider_load vdd vss divider_input")


def model_detector(vdd, period, blocks):
    return (detector_model(vdd, period, blocks.detector_skew, back=blocks.detector_return)
            + "\nxpd master ref hold pd_q vdd vss detector_model")


def settling_deck(conditions, model, blocks, preset, carry, stop, pd_text, name):
    """Behavioural master and divider around the given detector, with the controller in d_cosim."""
    vdd, period = conditions.vdd, conditions.period
    edges = [5e-9 + index * REGISTER_PERIOD for index in range(int(stop / REGISTER_PERIOD))]
    fine_up, fine_down = carry
    writes = [(1, CTRL, ENABLE | OVERRIDE), (2, MCODE, register_code(*preset)),
              (3, CARRY, fine_down << 5 | fine_up), (RELEASE_EDGE, CTRL, ENABLE)]
    bus_program(conditions.folder / f"{name}_bus.txt", edges, 3e-9, writes)
    recorded = " ".join(["d_" + code for code in CODES[:18]] + ["locked", "clk_ctl", "pd_q_logic"])
    lines = [f"* settling run {name}", spice.includes(conditions), spice.OPTIONS,
             digital_models(vdd), divider_model(blocks.divider), bench_driver(), divider_input(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             source("ref", "ref", vdd, 2e-9, period),
             "* seg0's input stage on ref, and the dummy on the master, as in the IP",
             "xrefload ref ref_load vdd vss input_stage",
             "xmasterload master master_load vdd vss input_stage",
             master_line(model, vdd, blocks.reference_rise, blocks.reference_fall),
             pd_text,
             "apd [pd_q] [pd_q_logic] model_adc",
             "aguard guard_q_logic guard_low",
             ".model guard_low d_pulldown load=1e-12",
             "xdivider ref clk_ctl hold vdd vss divider_model",
             controller(), code_levels(vdd), bus_source(f"{name}_bus.txt"),
             ".control",
             spice.transient(period, stop, SETTLING_STEP),
             f"eprvcd {recorded} > {name}.vcd",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat v(ref) v(master)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", edges[RELEASE_EDGE]


def run_settling(conditions, model, blocks, preset, carry, walk_line, pair_guess, pd_text, name, hold_updates=8,
                 spare_updates=3):
    """Runs until the predicted pair has had time to hold for hold_updates updates and spare_updates more, then
    measures. walk_line predicts the walk (the model's line, or the replay for the replayed run), without the
    detector's hysteresis, so a run that is cheap to lengthen gets more spare updates."""
    period = conditions.period
    walk = track(walk_line, period, preset, carry, blocks.detector_skew, updates=96)
    reach = next((index for index, code in enumerate(walk) if code in pair_guess), None)
    if reach is None:
        raise ValueError(f"the walk from {preset} does not reach the pair {pair_guess}")
    updates = reach + hold_updates + spare_updates
    release = 5e-9 + RELEASE_EDGE * REGISTER_PERIOD
    stop = release + (updates * UPDATE_CYCLES + 24) * period
    deck, release = settling_deck(conditions, model, blocks, preset, carry, stop, pd_text, name)
    spice.run(deck, conditions.folder, name)
    changes = read_vcd(conditions.folder / f"{name}.vcd")
    history_a = bus_history(changes, ["d_" + code for code in CODES[:9]])
    history_b = bus_history(changes, ["d_" + code for code in CODES[9:18]])
    if history_a[-1][1] != history_b[-1][1]:
        raise WaveError(f"{name}: mcode_a and mcode_b differ at the end")
    visited = {decode_word(word) for time, word in history_a if word is not None and time > release}
    # A pair if there is one, else a cycle over three codes.
    try:
        cycles, pair, held = settling(history_a, release, period, hold_updates)
    except WaveError:
        cycles, pair, held = settling(history_a, release, period, hold_updates, widest=3)
    # lower coarse code, or higher fine code, is the shorter delay
    pair = tuple(sorted((decode_word(word) for word in pair), key=lambda code: (code[0], -code[1])))
    wave = read_wrdata(conditions.folder / f"{name}.dat")
    return Settling(cycles, pair, held, release, visited,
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


# SCENARIOS FROM RESET

RESET_RELEASE = 25e-9         # rst_n stays low across edges of both clocks, because Verilator starts flops at 0
LOSS_TIME = 300e-9            # the reference stays low this long
LOSS_HOLD = 64                # cycles of lock before the reference stops
PARK_GATE = 10e-12            # allowed from the flag to the strobe's fall; the model's gate takes 1 ps


@dataclass
class Scenario:
    """Times of a model run from reset, in seconds; None where the event did not come."""

    reset_release: float
    locked: float = None
    lock_code: tuple = None
    cal_fail: float = None
    ref_stop: float = None
    ref_lost: float = None
    ref_back: float = None
    relocked: float = None
    released: float = None        # park released after the reference's return
    strobe_high_while_parked: bool = None
    stop: float = 0.0


def scenario_deck(conditions, line, blocks, name, lock_span, loss=True, high_fraction=0.5, transistors=False):
    """The model alone from reset: master, guard and divider with the controller. DQS runs throughout, and the
    strobe is DQS gated by park, as strobe_buf gates it. With loss, ref stops LOSS_HOLD after the first lock
    (or after lock_span cycles without one) for LOSS_TIME, and the run ends at the relock or lock_span cycles
    after the return. With transistors (no loss), pd and pd_guard are the cells, ref comes through the bench
    driver with the IP's loads on it, and the run stops as cal_fail rises."""
    if transistors and loss:
        raise ValueError("the transistor acquisition runs without the reference loss")
    vdd, period = conditions.vdd, conditions.period
    loss_cycles = int(round(LOSS_TIME / period))
    stop = 2e-9 + (2 * lock_span + LOSS_HOLD + loss_cycles if loss else lock_span) * period
    edges = [5e-9 + index * REGISTER_PERIOD for index in range(int(stop / REGISTER_PERIOD))]
    bus_program(conditions.folder / f"{name}_bus.txt", edges, RESET_RELEASE, [])
    edge = line.edge / 0.8
    high = high_fraction * period - edge
    recorded = " ".join(["ref_logic", "strobe", "park", "locked", "ref_lost", "cal_fail"] + ["d_" + code for code in CODES[:9]])
    if transistors:
        lines = [f"* acquisition run {name}", spice.includes(conditions), spice.OPTIONS, digital_models(vdd),
                 divider_model(blocks.divider), bench_driver(), divider_input(),
                 f"vdd vdd 0 {vdd}", "vss vss 0 0",
                 source("ref", "ref", vdd, 2e-9, period, width=high_fraction * period - SOURCE_EDGE),
                 "* seg0's input stage on ref, div8's clock inverter, and the dummy on the master, as in the IP",
                 "xrefload ref ref_load vdd vss input_stage",
                 "xdividerload ref divider_load vdd vss divider_input",
                 "xmasterload master master_load vdd vss input_stage",
                 "acalfail [cal_fail] [cal_fail_level] level_bridge",
                 ".model level_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p"]
        conditions = ["stop when v(cal_fail_level) > 0.5"]
        detectors = ["xpd master ref hold pd_q vdd vss pd", "xguard m2 ref hold pd_q guard_q vdd vss pd_guard"]
    else:
        lines = [f"* model run {name}", spice.OPTIONS, digital_models(vdd), divider_model(blocks.divider),
                 detector_model(vdd, period, blocks.detector_skew, back=blocks.detector_return),
                 detector_model(vdd, period, blocks.guard_skew, "guard_model", qualified=True),
                 f"vdd vdd 0 {vdd}", "vss vss 0 0",
                 f"vclock clock 0 pulse(0 {vdd} 2n {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})"]
        conditions = []
        detectors = ["xpd master ref hold pd_q vdd vss detector_model",
                     "xguard m2 ref hold pd_q guard_q vdd vss guard_model"]
    if loss:
        # A timer in microseconds starts at the first lock, or after lock_span cycles without one. The gate takes
        # its level at ref's falling edges, so ref stops and returns whole.
        start, end = LOSS_HOLD * period * 1e6, (LOSS_HOLD * period + LOSS_TIME) * 1e6
        lines += ["alocklevel [locked] [locked_level] lock_bridge",
                  ".model lock_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p",
                  f"btimer vss timer i = 1e-6*min(1, (v(locked_level) > 0.5) + (v(timer) > 1e-4)"
                  f" + (time > {2e-9 + lock_span * period:.6g}))",
                  "ctimer timer vss 1p", "rtimer timer vss 1e12",
                  f"bstopped stopped vss v = (v(timer) > {start:.6g})*(v(timer) < {end:.6g})",
                  "agate_in [stopped clock] [stopped_logic clock_logic] model_adc",
                  "aclock_low clock_logic clock_low model_inverter",
                  "agate stopped_logic clock_low null null gate null model_flop",
                  "agate_level [gate] [gate_level] lock_bridge",
                  "bref ref 0 v = v(clock)*(1 - v(gate_level))",
                  f"bdone done vss v = (v(locked_level) > 0.5)*(v(timer) > {end + 0.01:.6g})"]
        conditions = ["stop when v(done) > 0.5"] + conditions
    elif not transistors:
        lines.append("eref ref 0 clock 0 1")
    if transistors:
        control = [spice.transient(period, stop, conditions=conditions)]
    else:
        step = period / 20
        control = [*conditions, f"stop after {spice.point_limit(stop, step)}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    lines += [master_line(line, vdd, blocks.reference_rise, blocks.reference_fall), *detectors,
              "apd [pd_q guard_q ref] [pd_q_logic guard_q_logic ref_logic] model_adc",
              "xdivider ref clk_ctl hold vdd vss divider_model",
              "adqs 0 dqs dqs_clock",
              f".model dqs_clock d_osc cntl_array=[-1 1] freq_array=[{1 / period:.6g} {1 / period:.6g}] duty_cycle=0.5 "
              "init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
              "apark park park_low model_inverter",
              "astrobe [dqs park_low] strobe strobe_gate",
              ".model strobe_gate d_and rise_delay=1e-12 fall_delay=1e-12",
              controller(), code_levels(vdd, CODES[:18]), bus_source(f"{name}_bus.txt"),
              ".control", *control,
              f"eprvcd {recorded} > {name}.vcd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run_scenario(conditions, line, blocks, name, lock_span, loss=True, high_fraction=0.5, transistors=False):
    deck, stop = scenario_deck(conditions, line, blocks, name, lock_span, loss, high_fraction, transistors)
    spice.run(deck, conditions.folder, name)
    changes = read_vcd(conditions.folder / f"{name}.vcd")
    return measure_scenario(changes, conditions.period, loss)


def rising(changes, name, after=0.0, before=None):
    """Time of the first change of name to 1 after after (and before before), or None."""
    if name not in changes:
        raise WaveError(f"no signal {name} in the VCD")
    for time, value in changes[name]:
        if time > after and (before is None or time < before) and value == "1":
            return time
    return None


def falling(changes, name, after=0.0):
    """Time of the first change of name to 0 after after, or None."""
    if name not in changes:
        raise WaveError(f"no signal {name} in the VCD")
    return next((time for time, value in changes[name] if time > after and value == "0"), None)


def level_at(changes, name, when):
    if name not in changes:
        raise WaveError(f"no signal {name} in the VCD")
    level = "x"
    for time, value in changes[name]:
        if time > when:
            break
        level = value
    return level


def measure_scenario(changes, period, loss=True):
    """Events of a model run from the VCD; with loss, ref's stop and return are found as the one gap in its
    edges longer than ten periods."""
    ref_edges = [time for time, _ in changes.get("ref_logic", [])]
    if len(ref_edges) < 4:
        raise WaveError("no edges of ref_logic in the VCD")
    stop = max(time for signal in changes.values() for time, _ in signal)
    found = Scenario(RESET_RELEASE, stop=stop)
    gaps = [index for index in range(1, len(ref_edges)) if ref_edges[index] - ref_edges[index - 1] > 10 * period]
    if loss and len(gaps) != 1:
        raise WaveError(f"ref stopped {len(gaps)} times, not once")
    ref_stop = ref_edges[gaps[0] - 1] if loss else None
    # without a loss the run may stop on the event itself, so nothing bounds it
    first_end = ref_stop
    found.locked = rising(changes, "locked", RESET_RELEASE, first_end)
    found.cal_fail = rising(changes, "cal_fail", RESET_RELEASE, first_end)
    if found.locked is not None:
        word = bus_history(changes, ["d_" + code for code in CODES[:9]])
        code = [value for time, value in word if time <= found.locked][-1]
        if code is None:
            raise WaveError("the master code is unknown at lock")
        found.lock_code = decode_word(code)
    if not loss:
        return found
    found.ref_stop, found.ref_back = ref_stop, ref_edges[gaps[0]]
    found.ref_lost = rising(changes, "ref_lost", found.ref_stop)
    found.relocked = rising(changes, "locked", found.ref_back)
    # The controller releases park as it relocks, two clk_ctl cycles before it asserts locked.
    found.released = falling(changes, "park", found.ref_back)
    if found.ref_lost is not None:
        end = found.released if found.released is not None else stop
        # A pulse in progress is cut one gate delay after the flag.
        strobe_high = level_at(changes, "strobe", found.ref_lost + PARK_GATE) != "0" or rising(
            changes, "strobe", found.ref_lost, end) is not None
        found.strobe_high_while_parked = strobe_high
    return found
