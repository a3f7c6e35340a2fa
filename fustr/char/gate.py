"""A machine-wide gate for ngspice runs: memory and cores.

A sky130 circuit costs ngspice about 0.7 MB of memory per device instance
(every instance of a kit device sub-circuit carries its own binned model
cards; measured before issue 13, when a Liberty deck held every table point
as an instance: dcvs_xor3_1, 5520 devices, 4.0 GB peak).  Every run now holds
one cell instance (fustr.char.batch, benches): measured peaks about 110 MB
(reports/char_cost.md).  Every ngspice run of fustr.char still asks this gate
first, with its estimated peak memory (`estimate_mb`), and starts only when
that memory and a core of the process's affinity mask are free: two
characterisations at once (both rows in CI), or one beside other work, never
start more runs than the cores allow nor more memory than is available.

The gate is a small ledger file (build/.ngspice-gate.json) under an flock, so
two characterisation runs at once (both rows in CI) share one budget.  A run
that has waited longest has its memory reserved: later, smaller runs may only
start beside it if they still fit (backfilling), so a large deck is not
starved by a stream of small ones.  Waiters are ranked by priority (lower
first; fustr.char runs all at one), then size (larger first), then age.
Entries of processes that no longer exist are dropped, so a killed run does
not hold memory.

Budget: memory available now (MemAvailable, so other work on the machine
counts) plus what the runs in the ledger hold, minus reserve_gib (bench.yaml
`gate`); cores: the cores this process may use (os.sched_getaffinity).
FUSTR_GATE=off disables the gate (each run starts at once).
"""
from __future__ import annotations

import fcntl
import json
import os
import time
from contextlib import contextmanager
from pathlib import Path

from ..layout import ROOT
from .row import bench

LEDGER = ROOT / "build" / ".ngspice-gate.json"


def _cfg():
    return bench()["gate"]


def estimate_mb(ndev: int) -> int:
    """Estimated ngspice peak memory (MB) of a circuit with ndev device instances."""
    g = _cfg()
    return int(g["base_mb"] + g["mb_per_device"] * ndev)


def available_mb() -> int:
    """MemAvailable of /proc/meminfo (MB); a machine without it is an error."""
    try:
        kb = int(next(ln.split()[1] for ln in open("/proc/meminfo") if ln.startswith("MemAvailable:")))
    except (OSError, StopIteration, ValueError) as e:
        raise RuntimeError(f"/proc/meminfo: no MemAvailable line ({e})") from e
    return kb // 1024


def budget_mb(held_mb: int = 0) -> int:
    """Memory the ledger's runs may hold together: what is available now plus
    what they hold already (it is counted as used), minus the reserve."""
    return int(available_mb() + held_mb - _cfg()["reserve_gib"] * 1024)


def usable_cores() -> int:
    return len(os.sched_getaffinity(0))


def _alive(pid):
    try:
        os.kill(pid, 0)
        return True
    except ProcessLookupError:
        return False
    except PermissionError:
        return True


@contextmanager
def _locked():
    LEDGER.parent.mkdir(parents=True, exist_ok=True)
    with open(LEDGER.with_suffix(".lock"), "a") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            try:
                led = json.loads(LEDGER.read_text())
            except (OSError, ValueError):
                led = {}
            led = {"run": {k: v for k, v in led.get("run", {}).items() if _alive(v["pid"])},
                   "wait": {k: v for k, v in led.get("wait", {}).items() if _alive(v["pid"])}}
            yield led
            tmp = LEDGER.with_suffix(".tmp")
            tmp.write_text(json.dumps(led))
            tmp.replace(LEDGER)
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)


def _rank(v):
    # priority, then the larger run (the larger decks are the longer ones:
    # started first, they do not end the run alone), then arrival
    return (v["prio"], -v["mb"], v["t"])


def _fits(led, mb, cores, key, total_mb, total_cores):
    me = _rank(led["wait"][key])
    ahead = [v for k, v in led["wait"].items() if k != key and _rank(v) < me]
    if not led["run"] and not ahead:
        return True                         # first in line on an idle machine: always runs
    used_mb = sum(v["mb"] for v in led["run"].values())
    used_c = sum(v["cores"] for v in led["run"].values())
    # the first waiter ahead of this one keeps its memory and cores
    # reserved: this run may only start beside it
    first = min(ahead, key=_rank) if ahead else {"mb": 0, "cores": 0}
    return (used_mb + mb + first["mb"] <= total_mb
            and used_c + cores + first["cores"] <= total_cores)


@contextmanager
def slot(mb: int, cores: int = 1, tag: str = "", prio: int = 1):
    """Hold memory (MB) and cores for one ngspice run; waiters start by
    (prio, size, arrival): a lower prio goes first (fustr.char runs all at 1)."""
    if os.environ.get("FUSTR_GATE", "on") == "off":
        yield 0.0
        return
    total_cores = usable_cores()
    cores = min(cores, total_cores)
    key = f"{os.getpid()}:{time.monotonic_ns()}"
    t0 = time.time()
    with _locked() as led:
        led["wait"][key] = {"mb": mb, "cores": cores, "pid": os.getpid(), "t": t0, "tag": tag, "prio": prio}
    while True:
        with _locked() as led:
            if key not in led["wait"]:      # (dropped by a reader: re-enter)
                led["wait"][key] = {"mb": mb, "cores": cores, "pid": os.getpid(), "t": t0, "tag": tag, "prio": prio}
            total_mb = budget_mb(sum(v["mb"] for v in led["run"].values()))
            if _fits(led, min(mb, total_mb), cores, key, total_mb, total_cores):
                del led["wait"][key]
                led["run"][key] = {"mb": mb, "cores": cores, "pid": os.getpid(), "tag": tag}
                break
        time.sleep(0.5)
    waited = time.time() - t0
    try:
        yield waited
    finally:
        with _locked() as led:
            led["run"].pop(key, None)
