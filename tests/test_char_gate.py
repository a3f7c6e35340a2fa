"""The ngspice memory/core gate (fustr.char.gate): runs that do not fit wait,
the corner sessions go first, a dead process's entry is dropped."""
import json
import threading
import time

import pytest

from fustr.char import gate


@pytest.fixture
def small(tmp_path, monkeypatch):
    monkeypatch.setattr(gate, "LEDGER", tmp_path / "gate.json")
    monkeypatch.setattr(gate, "budget_mb", lambda held=0: 1000)
    monkeypatch.delenv("FUSTR_GATE", raising=False)
    return tmp_path


def hold(log, name, mb, secs, prio=1, started=None):
    with gate.slot(mb, 1, name, prio):
        log.append(("start", name, time.monotonic()))
        if started:
            started.set()
        time.sleep(secs)
        log.append(("end", name, time.monotonic()))


def when(log, what, name):
    return next(t for w, n, t in log if w == what and n == name)


def test_estimate_covers_the_measured_peaks():
    # measured ngspice peaks (MB) of two Liberty decks: (devices, peak)
    for ndev, peak in ((5520, 4030), (1150, 918)):
        assert gate.estimate_mb(ndev) >= peak


def scenario(first, later):
    """Run `first` (name, mb, seconds) and, once it holds its slot, each of
    `later` [(delay, name, mb, seconds, prio)] after its delay; the event log."""
    log, in_ = [], threading.Event()
    threads = [threading.Thread(target=hold, args=(log, *first, 1, in_))]
    threads[0].start()
    in_.wait(5)
    for delay, *args in later:
        time.sleep(delay)
        threads.append(threading.Thread(target=hold, args=(log, *args)))
        threads[-1].start()
    for t in threads:
        t.join()
    return log


def test_run_that_does_not_fit_waits(small):
    log = scenario(("a", 600, 0.8), [(0, "b", 600, 0.1, 1)])
    assert when(log, "start", "b") >= when(log, "end", "a")


def test_runs_that_fit_share(small):
    log = scenario(("a", 400, 1.5), [(0, "b", 400, 0.1, 1)])
    assert when(log, "start", "b") < when(log, "end", "a")


def test_session_goes_before_an_earlier_liberty_run(small):
    log = scenario(("a", 600, 1.2), [(0, "lib", 600, 0.1, 1), (0.3, "session", 600, 0.1, 0)])
    assert when(log, "start", "session") < when(log, "start", "lib")


def test_larger_waiter_goes_first(small):
    log = scenario(("a", 900, 1.0), [(0, "small", 200, 0.6, 1), (0.3, "big", 900, 0.1, 1)])
    assert when(log, "start", "big") < when(log, "start", "small")


def test_dead_process_entry_is_dropped(small):
    gate.LEDGER.write_text(json.dumps({"run": {"x": {"mb": 1000, "cores": 64, "pid": 2 ** 22 + 7,
                                                      "tag": "killed"}}, "wait": {}}))
    t0 = time.monotonic()
    with gate.slot(900, 1, "new") as waited:
        pass
    assert waited < 0.4 and time.monotonic() - t0 < 1.0


def test_never_more_runs_than_the_affinity_mask_allows(small, monkeypatch):
    """Two usable cores (a taskset mask on a larger machine): six runs that each
    fit in memory start at most two at a time, and do use both."""
    monkeypatch.setattr(gate.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(gate.os, "cpu_count", lambda: 8)
    live, peak, lock = [0], [0], threading.Lock()

    def one(i):
        with gate.slot(10, 1, f"r{i}"):
            with lock:
                live[0] += 1
                peak[0] = max(peak[0], live[0])
            time.sleep(0.4)
            with lock:
                live[0] -= 1
    ts = [threading.Thread(target=one, args=(i,)) for i in range(6)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert peak[0] == 2


def test_pool_size_is_the_affinity_mask(monkeypatch):
    from fustr.char import run
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {3, 5})
    monkeypatch.setattr(run.os, "cpu_count", lambda: 8)
    assert run.default_jobs() == 2


def test_memory_budget_follows_what_is_available(monkeypatch):
    """Other work on the machine (less MemAvailable) shrinks the budget; what
    the ledger's own runs hold is counted back in."""
    monkeypatch.setattr(gate, "available_mb", lambda: 10000)
    r = gate._cfg()["reserve_gib"] * 1024
    assert gate.budget_mb() == int(10000 - r)
    assert gate.budget_mb(held_mb=3000) == int(13000 - r)
    monkeypatch.setattr(gate, "available_mb", lambda: 4000)
    assert gate.budget_mb() == int(4000 - r)


def test_meminfo_without_memavailable_fails(monkeypatch, tmp_path):
    f = tmp_path / "meminfo"
    f.write_text("MemTotal: 1000 kB\n")
    real_open = open
    monkeypatch.setattr("builtins.open", lambda p, *a, **k: real_open(f if p == "/proc/meminfo" else p, *a, **k))
    with pytest.raises(RuntimeError, match="MemAvailable"):
        gate.available_mb()
