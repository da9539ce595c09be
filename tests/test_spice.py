"""model/spice.py: batch runs and sessions against a stand-in ngspice that prints what a real one prints."""
import json
import os
import threading
import time

import pytest

from model import spice

# The stand-in reads its deck (batch) or its deck and stdin (pipe mode). A deck with bypass=1 and the word
# DOUBT reports a failed gmin stepping and then hangs, as a long run would; STUBBORN does so with bypass off
# too, unless it starts from a .nodeset guess. ERROR prints an error, EXIT3 exits with 3 and HANG hangs. A deck that asks
# for 'print all > FILE' gets an operating point table with a node, a branch current and a node set by .ic.
FAKE = r'''#!/usr/bin/env python3
import re, sys, time
mode, deck = sys.argv[1], open(sys.argv[2]).read()
def analysis():
    if ("DOUBT" in deck and "bypass=1" in deck) or ("STUBBORN" in deck and ".nodeset" not in deck):
        print("Warning: Dynamic gmin stepping failed", flush=True)
        time.sleep(60)
    if "ERROR" in deck:
        print("Error: no such device", flush=True)
    if "BEHAVIOURAL" in deck and ".nodeset" in deck:
        print("Warning: The needed element doesn't exist in the matrix, but KLU mode cannot create a new element.",
              flush=True)
        print("Error: incomplete or empty netlist", flush=True)
    if "HANG" in deck:
        time.sleep(60)
    print("ran " + ("bypass=0" if "bypass=0" in deck else "bypass=1") + (" guess" if ".nodeset" in deck else ""),
          flush=True)
table = re.search(r"print all > (\S+)", deck)
if table:
    open(table.group(1), "w").write("xa.n1 = 1.25\nvdd#branch = -0.001\nxdiv.q = 0.5\n")
    sys.exit(0)
if mode == "-b":
    analysis()
    sys.exit(3 if "EXIT3" in deck else 0)
for line in sys.stdin:
    line = line.strip()
    print(f"ngspice 1 -> {line}", flush=True)
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line == "tran":
        analysis()
    elif line == "quit":
        break
'''


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "retries", [])
    monkeypatch.setattr(spice, "needed", [0])
    monkeypatch.setattr(spice, "MEMORY_TABLE", tmp_path / "memory.json")
    return tmp_path / "run"


def deck(*words):
    return f"title\n{spice.OPTIONS}\n* {' '.join(words)}\n.ic v(xdiv.q)=0\n.control\ntran\n.endc\n.end\n"


def test_a_clean_run_returns_its_output(fake):
    assert "ran bypass=1\n" in spice.run(deck(), fake, "plain")
    assert spice.retries == []


def test_a_doubtful_operating_point_stops_the_run_and_starts_again_without_bypass(fake):
    started = time.monotonic()
    assert "ran bypass=0\n" in spice.run(deck("DOUBT"), fake, "first")
    assert time.monotonic() - started < 20          # stopped at the doubt, not after the stand-in's hang
    assert spice.retries == ["first"]
    assert (fake / "first_doubt0.log").is_file() and not (fake / "first_warm.cir").exists()
    # a later deck starts without bypass at once
    assert "ran bypass=0\n" in spice.run(deck(), fake, "second")
    assert spice.retries == ["first"] and not (fake / "second_doubt0.log").exists()


def test_a_run_still_in_doubt_without_bypass_starts_from_a_warm_guess_and_so_do_later_ones(fake):
    assert "ran bypass=0 guess" in spice.run(deck("STUBBORN"), fake, "stubborn")
    text = (fake / "stubborn.cir").read_text()
    assert ".nodeset v(xa.n1)=1.25" in text and "bypass=0" in text
    assert "#branch" not in text and "xdiv.q" not in text.split("operating point guess")[1]   # .ic nodes stay
    assert (fake / "stubborn_doubt1.log").is_file()
    assert "option temp=27" in (fake / "stubborn_warm.cir").read_text()
    assert "ran bypass=0 guess" in spice.run(deck(), fake, "later")
    assert not (fake / "later_doubt0.log").exists()


def test_a_garbled_or_missing_operating_point_table_fails(tmp_path):
    table = tmp_path / "warm.op"
    with pytest.raises(spice.SimulationError):
        spice.read_values(table)
    table.write_text("xa.n1 = 1.2\nxa.n2 = high\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_values(table)
    table.write_text("no values here\n")
    with pytest.raises(spice.SimulationError):
        spice.read_values(table)


@pytest.mark.parametrize("words, says", [(("ERROR",), "no such device"), (("EXIT3",), "exited with 3")])
def test_a_failed_run_raises(fake, words, says):
    with pytest.raises(spice.SimulationError, match=says):
        spice.run(deck(*words), fake, "bad")


def test_a_transient_past_its_count_of_time_points_fails_with_a_clear_error(tmp_path, monkeypatch):
    # real ngspice: a 1 ns clock into an RC for 200 ns needs far more points than a limit of one per step
    monkeypatch.setattr(spice, "MEMORY_TABLE", tmp_path / "memory.json")
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 1)
    monkeypatch.setattr(spice, "needed", [0])
    text = ("count limit\nvclk a 0 pulse(0 1 0 10p 10p 0.5n 1n)\nr1 a b 1k\nc1 b 0 10f\n.control\n"
            f"{spice.transient(20e-9, 200e-9)}\nwrdata count.dat v(b)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="limit of 1000 time points"):
        spice.run(text, tmp_path / "run", "count")
    monkeypatch.setattr(spice, "POINTS_PER_STEP", 20)
    text = text.replace("stop after 1000", f"stop after {spice.point_limit(200e-9, 20e-9 / 50)}")
    assert "condition met" not in spice.run(text, tmp_path / "run", "count")


def test_a_stop_on_an_event_is_not_a_count_limit():
    assert spice.failure("1 : condition met: stop when v(cal_fail_level) > 0.5\n") is None
    assert "limit of 3000" in spice.failure("2 : condition met: stop  after 3000\n")


def test_a_transient_carries_its_limit_of_time_points():
    lines = spice.transient(1e-9, 10e-9).splitlines()
    assert lines == ["delete all", "stop after 10000", "tran 2e-11 1e-08 0 2e-11"]
    assert spice.point_limit(100e-9, 5e-12) == 400000


def test_a_transient_sets_its_stop_conditions_after_clearing_the_last_ones():
    lines = spice.transient(1e-9, 10e-9, conditions=["stop when v(done) > 0.5"]).splitlines()
    assert lines[:3] == ["delete all", "stop when v(done) > 0.5", "stop after 10000"]


def test_a_later_longer_transient_is_not_stopped_by_the_first_ones_limit(tmp_path, monkeypatch):
    # real ngspice: stop conditions outlive their run, as in a session that sends several transients
    monkeypatch.setattr(spice, "MEMORY_TABLE", tmp_path / "memory.json")
    monkeypatch.setattr(spice, "needed", [0])
    text = ("two runs\nvclk a 0 pulse(0 1 0 10p 10p 0.5n 1n)\nr1 a b 1k\nc1 b 0 10f\n.control\n"
            f"{spice.transient(20e-9, 2e-9)}\n{spice.transient(20e-9, 200e-9)}\n"
            "print length(time)\n.endc\n.end\n")
    printed = "".join(spice.run(text, tmp_path / "run", "two"))
    assert "condition met" not in printed
    assert float(printed.split("length(time) =")[1].split()[0]) > spice.point_limit(2e-9, 20e-9 / 50)


def test_a_session_runs_each_group_on_one_process(fake):
    session = spice.Session(deck(), fake, "kept")
    first = session.send(["tran"])
    process = session.process.pid
    second = session.send(["tran"])
    assert "ran bypass=1" in first and "ran bypass=1" in second and session.process.pid == process
    assert "ngspice 1 ->" not in first            # prompts are left out
    session.close()


def test_a_session_with_a_doubtful_operating_point_starts_again_without_bypass_then_from_a_guess(fake):
    session = spice.Session(deck("DOUBT"), fake, "master")
    assert "ran bypass=0\n" in session.send(["tran"])
    assert spice.retries == ["master"] and session.name == "master_safe"
    session.close()
    session = spice.Session(deck("STUBBORN"), fake, "other")
    assert "ran bypass=0 guess" in session.send(["tran"])
    assert session.name == "other_guess"
    session.close()


def test_a_session_error_raises(fake):
    session = spice.Session(deck("ERROR"), fake, "broken")
    with pytest.raises(spice.SimulationError, match="no such device"):
        session.send(["tran"])


# MEMORY

def test_a_reservation_that_fits_starts_and_a_release_frees_it(tmp_path):
    table = tmp_path / "memory.json"
    first = spice.Reservation(3.0, "a", table=table, budget=5.0)
    second = spice.Reservation(2.0, "b", table=table, budget=5.0, poll=0.1)
    assert sum(json.loads(table.read_text()).values()) == pytest.approx(5.0)
    first.release()
    second.release()
    assert json.loads(table.read_text()) == {}


def reserve_later(table, gb, key, started, budget=5.0):
    """A reservation in a thread; started[key] holds it once it began."""
    def wait():
        started[key] = spice.Reservation(gb, key, table=table, budget=budget, poll=0.05)
    thread = threading.Thread(target=wait)
    thread.start()
    return thread


def test_a_reservation_that_does_not_fit_waits_for_a_release(tmp_path):
    table = tmp_path / "memory.json"
    held = spice.Reservation(4.0, "big", table=table, budget=5.0)
    started = {}
    thread = reserve_later(table, 2.0, "late", started)
    time.sleep(0.4)
    assert "late" not in started
    held.release()
    thread.join(timeout=5)
    assert "late" in started


def test_waiters_are_served_in_the_order_they_came(tmp_path):
    table = tmp_path / "memory.json"
    held = spice.Reservation(3.0, "held", table=table, budget=5.5)
    started = {}
    large = reserve_later(table, 4.0, "large", started, budget=5.5)
    time.sleep(0.3)
    small = reserve_later(table, 2.0, "small", started, budget=5.5)     # fits beside held, but came later
    time.sleep(0.4)
    assert started == {}
    held.release()
    large.join(timeout=5)
    time.sleep(0.3)
    assert set(started) == {"large"}
    started["large"].release()
    small.join(timeout=5)
    assert set(started) == {"large", "small"}


def test_a_process_that_holds_memory_goes_before_earlier_waiters(tmp_path):
    table = tmp_path / "memory.json"
    session = spice.Reservation(3.0, "session", table=table, budget=6.0)
    whole = f"{os.getppid()}:wait:1.0:4:whole"            # an earlier waiter of a live process that holds nothing
    table.write_text(json.dumps({**json.loads(table.read_text()), "1:held": 2.0, whole: 0.0}))
    ours = spice.Reservation(1.0, "segment", table=table, budget=6.0, poll=0.05)     # fits, and we hold memory
    held = json.loads(table.read_text())
    assert held[f"{os.getpid()}:segment"] == 1.0 and whole in held
    ours.release()
    session.release()


def test_a_dead_process_reservation_is_dropped_and_a_lone_large_one_starts(tmp_path):
    table = tmp_path / "memory.json"
    table.write_text(json.dumps({"999999999:gone": 4.0, "999999999:wait:1.0:3:gone": 0.0}))
    alone = spice.Reservation(9.0, "huge", table=table, budget=5.0, poll=0.1)
    assert list(json.loads(table.read_text())) == [f"{os.getpid()}:huge"]
    alone.release()


def test_total_memory_is_read_and_a_garbled_meminfo_fails(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24576000 kB\nMemFree: 1 kB\n")
    assert spice.total_gb(meminfo) == pytest.approx(24576000 / 2**20)
    meminfo.write_text("MemFree: 1 kB\n")
    with pytest.raises(spice.SimulationError):
        spice.total_gb(meminfo)


def test_nodes_only_xspice_and_sources_touch_are_left_out_of_a_guess():
    text = ("title\nvsrc c8 0 1.8\nacode [c8 c7] [d8 d7] bridge\naclock [ck] [ck_d] bridge\nr1 ck 0 1k\n"
            "vpre preset 0 pwl(0 0 1n 1.8)\naclk [preset] [d_preset] bridge\nvdd vdd 0 1.8\nx1 vdd out cell\n.end\n")
    assert spice.outside_matrix(text) == {"c8", "c7", "d8", "d7", "ck_d", "bridge", "preset", "d_preset"}


def test_a_deck_that_refuses_its_guess_runs_from_its_own_start(fake):
    spice.run(deck("STUBBORN"), fake, "first")      # a later deck now starts from a guess
    assert "ran bypass=0\n" in spice.run(deck("BEHAVIOURAL"), fake, "settling")
    assert (fake / "settling_refused.log").is_file()


def test_a_deck_already_without_bypass_goes_from_its_own_start_to_the_guess(fake):
    text = deck("STUBBORN").replace(spice.OPTIONS, spice.SAFE_OPTIONS)
    assert "ran bypass=0 guess" in spice.run(text, fake, "safe")
    assert (fake / "safe_doubt0.log").is_file() and not (fake / "safe_doubt1.log").exists()


# BRANCHES

def test_what_a_branch_needs_reaches_the_run_only_where_it_is_joined(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(spice, "needed", [0])
    monkeypatch.setattr(spice, "retries", [])
    seen = threading.Event()

    def doubting():
        spice.went_on("fit", spice.WAYS[1])
        seen.set()
        return len(spice.plans())

    def waiting():
        seen.wait(timeout=5)          # runs after the other branch's deck went on, yet starts from the same ways
        return len(spice.plans())

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(spice.branch(doubting))
        second = pool.submit(spice.branch(waiting))
        assert spice.joined(second) == 3
        assert spice.needed == [0]
        assert spice.joined(first) == 1
    assert spice.needed == [2]
    assert len(spice.plans()) == 1


@pytest.mark.parametrize("step, expected", [(None, "tran 2e-11 1e-08 0 2e-11"), (5e-12, "tran 5e-12 1e-08 0 5e-12"),
                                            (4e-11, "tran 2e-11 1e-08 0 2e-11")])
def test_a_transient_steps_at_a_fiftieth_of_a_period_or_less(step, expected):
    assert spice.transient(1e-9, 10e-9, step).splitlines()[-1] == expected


def test_a_cancelled_branch_kills_its_run_at_once_and_an_uncancelled_one_runs_on(fake, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(spice, "CANCEL_POLL", 0.2)
    cancel = threading.Event()
    with ThreadPoolExecutor(max_workers=2) as pool:
        hung = pool.submit(spice.branch(spice.run, cancel), deck("HANG"), fake, "hung")
        clean = pool.submit(spice.branch(spice.run, threading.Event()), deck(), fake, "clean")
        assert "ran bypass=1" in spice.joined(clean)
        time.sleep(1.0)
        assert not hung.done()
        begun = time.monotonic()
        cancel.set()
        with pytest.raises(spice.Cancelled, match="hung"):
            hung.result(timeout=10)
        assert time.monotonic() - begun < 5
    assert json.loads((fake.parent / "memory.json").read_text()) == {}


def test_a_branch_cancelled_while_it_waits_for_memory_leaves_the_queue(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    table = tmp_path / "memory.json"
    monkeypatch.setattr(spice, "MEMORY_TABLE", table)
    held = spice.Reservation(4.0, "big", table=table, budget=5.0)
    cancel = threading.Event()
    with ThreadPoolExecutor(max_workers=1) as pool:
        waiting = pool.submit(spice.branch(lambda: spice.Reservation(2.0, "late", table=table, budget=5.0,
                                                                     poll=0.1), cancel))
        time.sleep(0.5)
        assert not waiting.done()
        cancel.set()
        with pytest.raises(spice.Cancelled):
            waiting.result(timeout=5)
    assert list(json.loads(table.read_text())) == [held.key]
    held.release()


def test_latch_levels_stay_on_a_decks_own_start_and_go_with_the_guess(fake):
    levels = "* latch levels: one node of each storage loop (model/storage.py)\n.ic v(xa.m)=0 v(xa.s)=1.8\n"
    text = deck("STUBBORN").replace(".control", levels + ".control")
    assert "ran bypass=0 guess" in spice.run(text, fake, "held")
    first_try = spice.without_levels(text)
    assert "xa.m" not in first_try and ".ic v(xdiv.q)=0" in first_try     # the bench's own .ic stays
    assert "xa.m" not in (fake / "held_warm.cir").read_text()
    guessed = (fake / "held.cir").read_text()
    assert "latch levels" not in guessed and ".ic v(xdiv.q)=0" in guessed and ".nodeset v(xa.n1)=1.25" in guessed
