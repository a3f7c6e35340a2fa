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


def test_run_that_does_not_fit_waits(small):
    log, a_in = [], threading.Event()
    ta = threading.Thread(target=hold, args=(log, "a", 600, 0.8, 1, a_in))
    ta.start()
    a_in.wait(5)
    tb = threading.Thread(target=hold, args=(log, "b", 600, 0.1))
    tb.start()
    ta.join(); tb.join()
    assert when(log, "start", "b") >= when(log, "end", "a")


def test_runs_that_fit_share(small):
    log, a_in = [], threading.Event()
    ta = threading.Thread(target=hold, args=(log, "a", 400, 1.5, 1, a_in))
    ta.start()
    a_in.wait(5)
    tb = threading.Thread(target=hold, args=(log, "b", 400, 0.1))
    tb.start()
    ta.join(); tb.join()
    assert when(log, "start", "b") < when(log, "end", "a")


def test_session_goes_before_an_earlier_liberty_run(small):
    log, a_in = [], threading.Event()
    ta = threading.Thread(target=hold, args=(log, "a", 600, 1.2, 1, a_in))
    ta.start()
    a_in.wait(5)
    tc = threading.Thread(target=hold, args=(log, "lib", 600, 0.1, 1))
    tc.start()
    time.sleep(0.3)
    td = threading.Thread(target=hold, args=(log, "session", 600, 0.1, 0))
    td.start()
    for t in (ta, tc, td):
        t.join()
    assert when(log, "start", "session") < when(log, "start", "lib")


def test_dead_process_entry_is_dropped(small):
    gate.LEDGER.write_text(json.dumps({"run": {"x": {"mb": 1000, "cores": 64, "pid": 2 ** 22 + 7,
                                                      "tag": "killed"}}, "wait": {}}))
    t0 = time.monotonic()
    with gate.slot(900, 1, "new") as waited:
        pass
    assert waited < 0.4 and time.monotonic() - t0 < 1.0


def test_larger_waiter_goes_first(small):
    log, a_in = [], threading.Event()
    ta = threading.Thread(target=hold, args=(log, "a", 900, 1.0, 1, a_in))
    ta.start()
    a_in.wait(5)
    ts = threading.Thread(target=hold, args=(log, "small", 200, 0.6))
    ts.start()
    time.sleep(0.3)
    tb = threading.Thread(target=hold, args=(log, "big", 900, 0.1))
    tb.start()
    for t in (ta, ts, tb):
        t.join()
    assert when(log, "start", "big") < when(log, "start", "small")
