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
    monkeypatch.setattr(gate, "budget_mb", lambda: 1000)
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
