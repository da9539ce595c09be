import math
import os
import re
import resource
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ROOT / "cells"      # segment.spice and sabrik.spice, which the netlist leaves out

# ngspice prints these when a run has gone wrong, even where it still exits with 0
FAILURE_MARKS = ("error", "timestep too small", "simulation(s) aborted", "singular matrix", "no such vector",
                 "is not available or has zero length", "cannot open", "can't find", "unknown subckt",
                 "could not find")
HARMLESS = ("warning: singular matrix",)


# trtol=1 because the default lets the step grow until a segment's delay is off by 2%; bypass
# skips devices whose bias did not move, which costs under 1 ps on a segment
OPTIONS = ".option method=trap trtol=1 bypass=1 klu"
# At -40 C (fast corner) ngspice's own start fails on large decks: dynamic and true gmin stepping and source
# stepping fail in turn, and with bypass on the true gmin stepping can end in a false operating point (logic
# nodes near mid-rail, bench inputs at 0.76 V where their source holds 0 V). A lone NAND2 already needs gmin
# stepping there, while the same decks converge at 27 C. At tt the master line's deck with mismatch fails
# the same way with bypass on and converges without it. So a run that reports a failed gmin stepping is stopped
# there and started again without bypass, and a run still in doubt then starts from a guess as well: the
# deck's own operating point at 27 C, given as .nodeset. From that guess the -40 C operating point converges
# at once and matches the one true gmin stepping finds without bypass to 1 mV (code latch, fast). Every later
# deck of the same bench run starts the furthest way a deck of it has needed.
DOUBT = "gmin stepping failed"
SAFE_OPTIONS = OPTIONS.replace("bypass=1", "bypass=0")
WARM = 27.0                        # C, where the kit's models converge from ngspice's own start
REFUSED = "KLU mode cannot create a new element"   # a .nodeset on a node outside the matrix
retries = []                       # names of the decks that did not start the first way they tried


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Cancelled(SimulationError):
    """The run's branch was cancelled, because nothing would use its result."""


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


# LIMITS BY COUNT
# A run is bounded by what it computes, never by the seconds it takes, so a loaded or slower machine gives the
# same figures or the same error. A transient stops at a breakpoint after POINTS_PER_STEP times its span over
# its largest step in accepted time points; the whole IP's ten-cycle run needed 4.4 per step at tt, 533 MHz.
POINTS_PER_STEP = 20
OVER_COUNT = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)


def point_limit(stop, step):
    return max(1000, math.ceil(POINTS_PER_STEP * stop / step))


def transient(period, stop, step=None, conditions=()):
    """About 50 steps a reference cycle at most, or step where that is shorter, with its limit of time points
    and any further stop conditions."""
    step = min(step or period / 50, period / 50)
    # A stop condition outlives its run, so a session clears the last transient's limit before setting its own.
    return "\n".join(["delete all", *conditions, f"stop after {point_limit(stop, step)}",
                      f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def _prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return folder


def failure(output):
    """The first line of ngspice's output that marks a failed run, or None."""
    over = OVER_COUNT.search(output)
    if over:
        return f"the transient reached its limit of {over.group(1)} time points and was stopped"
    for line in output.splitlines():
        lowered = line.strip().lower()
        if any(mark in lowered for mark in FAILURE_MARKS) and not lowered.startswith(HARMLESS):
            return line.strip()
    return None


# MEMORY
# The kit's transistors are subcircuits holding every model bin, so ngspice keeps about 1 to 1.6 MB a transistor:
# 3.0 GB for the master line's deck and 4.6 GB for the whole IP's. Sign-off runs eight benches side by side, and
# six whole-IP runs at once would not fit in the machine's memory. Each ngspice process reserves its expected
# peak in a table shared by every bench on the machine and starts once the reservations fit.
MEMORY_TABLE = Path("/tmp/sabrik-ngspice-memory.json")
DEFAULT_GB = 1.6                   # the largest deck apart from the master line and the whole IP
SPARE_GB = 2.5                     # left to the system and the benches' own Python (about 0.6 GB for 15 benches)


def total_gb(meminfo=Path("/proc/meminfo")):
    for line in meminfo.read_text().splitlines():
        if line.startswith("MemTotal:"):
            return int(line.split()[1]) / 2**20
    raise SimulationError(f"{meminfo} gives no MemTotal")


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Reservation:
    """Waits until gb fits beside the live reservations of every bench on the machine, then holds it until
    release. One reservation always starts, whatever its size, so a lone large deck is never refused. The wait
    has no limit of its own: only the bench's minutes in the sign-off configuration bound it.

    Waiters are served in the order they came, so a large deck is not held back for ever by a stream of small
    ones, except that a process which already holds memory goes first. The ms bench keeps its master session
    open while it runs segment decks, and were those to queue behind a whole-IP deck that waits for the
    sessions' memory, neither would ever start."""

    def __init__(self, gb, key, table=None, budget=None, poll=2.0):
        import time

        table = MEMORY_TABLE if table is None else table
        self.table, self.key = table, f"{os.getpid()}:{key}"
        budget = total_gb() - SPARE_GB if budget is None else budget
        # a waiter's entry carries its size in its name and 0 GB, so that every reader sums held memory alone
        waiting = f"{os.getpid()}:wait:{time.time():.6f}:{gb:g}:{key}"
        while True:
            try:
                _check_cancelled()
            except Cancelled:
                with self._locked() as entries:
                    entries.pop(waiting, None)
                raise
            with self._locked() as entries:
                entries.setdefault(waiting, 0.0)
                holders = {name.split(":")[0] for name in entries if not self._waiter(name)}
                held = sum(size for name, size in entries.items() if not self._waiter(name))

                def turn(name):
                    return name.split(":")[0] not in holders, self._waiter(name)[0]

                earlier = sum(self._waiter(name)[1] for name in entries
                              if self._waiter(name) and turn(name) < turn(waiting))
                if (held == 0 and earlier == 0) or held + earlier + gb <= budget:
                    del entries[waiting]
                    entries[self.key] = gb
                    return
            time.sleep(poll)

    @staticmethod
    def _waiter(name):
        """(ticket, gb) of a waiter's entry, or None for a held one."""
        parts = name.split(":")
        if len(parts) >= 5 and parts[1] == "wait":
            return float(parts[2]), float(parts[3])
        return None

    def _locked(self):
        import contextlib
        import fcntl
        import json

        @contextlib.contextmanager
        def locked():
            with open(f"{self.table}.lock", "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                try:
                    entries = json.loads(self.table.read_text())
                except (OSError, ValueError):
                    entries = {}
                entries = {name: size for name, size in entries.items() if _alive(int(name.split(":")[0]))}
                yield entries
                self.table.write_text(json.dumps(entries))

        return locked()

    def release(self):
        with self._locked() as entries:
            entries.pop(self.key, None)


def warm_guess(folder, name, deck_text):
    """.nodeset lines from the deck's operating point at WARM C (bypass off), leaving out nodes the deck sets
    with .ic."""
    import re

    control = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.S | re.M | re.I)
    if not control.search(deck_text):
        raise SimulationError(f"{name}: the deck has no .control block to take an operating point from")
    table = f"{name}_warm.op"
    warm = control.sub(lambda _: f".control\noption temp={WARM:g}\nop\nprint all > {table}\n.endc", deck_text,
                       count=1)
    _ngspice(Path(folder), f"{name}_warm", warm.replace(OPTIONS, SAFE_OPTIONS), None)
    held = {node.lower() for node in re.findall(r"v\(([^)]+)\)\s*=", "\n".join(
        line for line in deck_text.splitlines() if line.lower().startswith(".ic")))}
    values = read_values(Path(folder) / table)
    held |= outside_matrix(deck_text)
    return [f".nodeset v({node})={value:.6g}" for node, value in values.items()
            if "#" not in node and node.lower() not in held]


def outside_matrix(deck_text):
    """Top-level nodes that only XSPICE instances and voltage sources touch. Neither puts a term on the node's
    own diagonal of KLU's matrix, which then refuses a .nodeset there (a source feeding a bridge's input)."""
    outside, inside = set(), set()
    for line in deck_text.splitlines():
        words = line.replace("[", " ").replace("]", " ").split()
        if not words or words[0][0].lower() not in "abcdefghijlmqrvx" or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        nodes = [word.lower() for word in words[1:] if "=" not in word and not word.startswith("%")]
        if kind == "v":
            nodes = nodes[:2]
        (outside if kind in "av" else inside).update(nodes)
    return outside - inside


def read_values(path):
    """{name: value} from ngspice's 'print all' output; a missing or empty table raises."""
    values = {}
    try:
        text = path.read_text()
    except OSError:
        raise SimulationError(f"{path}: no operating point table") from None
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        if sign:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"{path}: unreadable line '{line.strip()}'") from None
    if not values:
        raise SimulationError(f"{path}: no values")
    return values


def with_guess(deck_text, guess):
    at = deck_text.lower().find("\n.control")
    if at < 0:
        raise SimulationError("the deck has no .control block")
    return (deck_text[:at] + f"\n* operating point guess: this deck's own at {WARM:g} C\n" + "\n".join(guess)
            + deck_text[at:])


WAYS = [(False, False), (False, True), (True, True)]
needed = [0]                       # the furthest of WAYS a deck of this bench run has needed
_branch = threading.local()


def _needed():
    return getattr(_branch, "needed", needed)


def branch(function, cancel=None):
    """function, to run in another thread, starting from the ways needed so far. What a deck of one branch
    needs reaches the others only where the caller joins it, so no figure depends on which thread ran first.
    Setting the event cancel kills the branch's ngspice runs and ends any wait for memory with Cancelled."""
    start = _needed()[0]

    def run(*args, **kwargs):
        _branch.needed, _branch.cancel = [start], cancel
        return function(*args, **kwargs), _branch.needed[0]

    return run


def _check_cancelled():
    cancel = getattr(_branch, "cancel", None)
    if cancel is not None and cancel.is_set():
        raise Cancelled("cancelled")


def joined(future):
    """The result of a branch's future, taking the furthest way its decks needed."""
    result, furthest = future.result()
    ours = _needed()
    ours[0] = max(ours[0], furthest)
    return result


def plans(deck_text=OPTIONS):
    """The ways a deck is tried, in order, as (from a warm guess, without bypass): its own start, without
    bypass, from a warm guess without bypass, each from the furthest a deck of this bench run has needed. A deck
    that already runs without bypass skips the second."""
    ways = WAYS[_needed()[0]:]
    if OPTIONS not in deck_text:
        ways = [way for way in ways if way != (False, True)]
    return ways


def went_on(name, way):
    """Notes that deck name did not start the way it tried, so that later decks skip that way."""
    if name not in retries:
        retries.append(name)
    furthest = _needed()
    furthest[0] = max(furthest[0], WAYS.index(way) + 1)


class Starts:
    """The deck's text for each plan, with the warm guess taken once."""

    def __init__(self, folder, name, deck_text):
        self.folder, self.name, self.deck_text, self.guess = folder, name, deck_text, None

    def text(self, plan):
        guess, safe = plan
        deck_text = without_levels(self.deck_text) if guess else self.deck_text
        text = deck_text.replace(OPTIONS, SAFE_OPTIONS) if safe else deck_text
        if not guess:
            return text
        if self.guess is None:
            self.guess = warm_guess(self.folder, self.name, deck_text)
        return with_guess(text, self.guess)


LEVELS = re.compile(r"^\* latch levels:[^\n]*\n\.ic [^\n]*\n?", re.M)


def without_levels(deck_text):
    """The deck without its latch levels (storage.py), for a start from the 27 C guess."""
    return LEVELS.sub("", deck_text)


class Session:
    """One ngspice process in pipe mode: it parses its deck once, then runs each group of commands it is sent
    on the same circuit. Parsing grows with the square of the kit's device instances (about 250 s for the whole
    IP, 200 s for the master line), so a bench that picks its next run from the last one keeps its deck open
    here instead of parsing it again. The deck's own .control block runs once, on loading. Everything ngspice
    prints goes to NAME.log in the folder. A group whose operating point is in doubt is sent again to a new
    session started the next way (plans)."""

    def __init__(self, deck_text, folder, name, memory_gb=DEFAULT_GB):
        self.folder, self.name = _prepare(folder), name
        self.starts, self.plans, self.gb = Starts(self.folder, name, deck_text), plans(deck_text), memory_gb
        self.memory = Reservation(memory_gb, name)
        try:
            self._start()
        except BaseException:
            # a failed start may already have closed the session and released its memory
            if self.memory:
                self.memory.release()
            raise

    def _start(self):
        import queue
        import threading

        self.text = self.starts.text(self.plans[0])
        deck = self.folder / f"{self.name}.cir"
        deck.write_text(self.text)
        self.log = open(self.folder / f"{self.name}.log", "w")
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=_forward, args=(self.process.stdout, self.lines), daemon=True).start()
        self.marks = 0
        self._send([])

    def send(self, commands):
        """Runs the commands, waits for them to end and returns what ngspice printed. A failed run raises. A
        group whose operating point is in doubt is sent again to a session started the next way (plans)."""
        output = self._send(commands)
        while output is None:
            went_on(self.name, self.plans[0])
            self.close(kill=True)
            self.plans.pop(0)
            guess, safe = self.plans[0]
            self.name = f"{self.name}_{'guess' if guess else 'safe'}"
            self.memory = Reservation(self.gb, self.name)
            self._start()
            output = self._send(commands)
        return output

    def _send(self, commands):
        self.marks += 1
        mark = f"session-mark-{self.marks}"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.name}: ngspice has ended, see {self.folder / self.name}.log") from None
        try:
            printed = _collect(self.lines, self.log, mark, DOUBT if len(self.plans) > 1 else None)
        except SimulationError as problem:
            self.close(kill=True)
            kind = Cancelled if isinstance(problem, Cancelled) else SimulationError
            raise kind(f"{self.name}: {problem}, see {self.folder / self.name}.log") from None
        if printed is None:
            return None
        output = "".join(line for line in printed if not (line.startswith("ngspice ") and " -> " in line))
        wrong = failure(output)
        if wrong:
            self.close()
            raise SimulationError(f"{self.name}: {wrong}")
        return output

    def close(self, kill=False):
        """Ends the session: quit, or at once where kill is set (a run still going would finish first)."""
        if kill and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()
        if self.memory:
            self.memory.release()
            self.memory = None


def _forward(stream, lines):
    for line in stream:
        lines.put(line)
    lines.put(None)


CANCEL_POLL = 2.0                  # s between looks at a cancelled branch while ngspice prints nothing


def _collect(lines, log, mark=None, doubt=None):
    """Lines from the queue up to the mark (or the end of the output where mark is None), written to the log.
    None where a line holds doubt. Where a mark is awaited, the end of the output raises."""
    import queue

    printed = []
    while True:
        _check_cancelled()
        try:
            line = lines.get(timeout=CANCEL_POLL)
        except queue.Empty:
            continue
        if line is None:
            if mark is None:
                break
            raise SimulationError("ngspice ended before the commands did")
        log.write(line)
        if mark is not None and line.strip() == mark:
            break
        printed.append(line)
        if doubt and doubt in line.lower():
            log.flush()
            return None
    log.flush()
    return printed


def run(deck_text, folder, name, memory_gb=DEFAULT_GB):
    """Runs one deck in batch mode in folder; returns ngspice's output. A failed run raises. A run whose
    operating point is in doubt is stopped there and run the next way (plans), three ways at most. memory_gb
    is the run's expected peak, reserved before it starts."""
    folder = _prepare(folder)
    memory = Reservation(memory_gb, name)
    starts, ways = Starts(folder, name, deck_text), plans(deck_text)
    try:
        for number, plan in enumerate(ways):
            last = number == len(ways) - 1
            try:
                output = _ngspice(folder, name, starts.text(plan), None if last else DOUBT)
            except SimulationError:
                log = folder / f"{name}.log"
                if not (plan[0] and log.is_file() and REFUSED in log.read_text()):
                    raise
                # a deck whose behavioural parts leave a guessed node out of KLU's matrix runs without the guess
                (folder / f"{name}.log").rename(folder / f"{name}_refused.log")
                output = _ngspice(folder, name, starts.text((False, plan[1])), None if last else DOUBT)
            if output is not None:
                return output
            went_on(name, plan)
            (folder / f"{name}.log").rename(folder / f"{name}_doubt{number}.log")
    finally:
        memory.release()
    raise SimulationError(f"{name}: no plan ran")


def _ngspice(folder, name, text, doubt):
    """One batch run; None where the output showed doubt, which stops the run."""
    import queue
    import threading

    deck = folder / f"{name}.cir"
    deck.write_text(text)
    lines = queue.Queue()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        threading.Thread(target=_forward, args=(process.stdout, lines), daemon=True).start()
        try:
            printed = _collect(lines, log, None, doubt)
        except Cancelled:
            process.kill()
            process.wait()
            raise Cancelled(f"{name}: cancelled") from None
        if printed is None:
            process.kill()
            process.wait()
            return None
        code = process.wait()
    output = "".join(printed)
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}, see {folder / name}.log")
    wrong = failure(output)
    if wrong:
        raise SimulationError(f"{name}: {wrong}")
    return output
