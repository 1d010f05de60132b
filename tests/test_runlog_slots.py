"""The slots of job control (runlog.slot): pools side by side, each of workers() threads, never hold more tool
runs at once than workers(); a thread's nested slot passes through; a run waiting for a slot is not timed.

The runs here are `sleep` under runlog.run_watched, the watchdog every tool run goes through."""
from __future__ import annotations

import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from ribboncap import runlog


@pytest.fixture(autouse=True)
def _counts_restored():
    """The session's tool-run counts (printed at its end) do not keep these tests' sleep runs."""
    counts, seconds = runlog.counts.copy(), runlog.seconds.copy()
    yield
    with runlog._lock:
        runlog.counts.clear()
        runlog.counts.update(counts)
        runlog.seconds.clear()
        runlog.seconds.update(seconds)


class _Gauge:
    """The count of runs inside a slot now and its greatest value."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0

    def enter(self):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)

    def leave(self):
        with self.lock:
            self.now -= 1


def _sleep_run(gauge: _Gauge, seconds: float) -> None:
    with runlog.timed("test-sleep"):
        gauge.enter()
        try:
            runlog.run_watched([shutil.which("sleep"), f"{seconds}"], watchdog_s=30)
        finally:
            gauge.leave()


def _pools_side_by_side(n_pools: int, runs_each: int, seconds: float) -> _Gauge:
    gauge = _Gauge()

    def one_pool(_):
        with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
            list(pool.map(lambda _: _sleep_run(gauge, seconds), range(runs_each)))

    with ThreadPoolExecutor(max_workers=n_pools) as outer:
        list(outer.map(one_pool, range(n_pools)))
    return gauge


def test_pools_side_by_side_hold_at_most_workers_runs():
    n = runlog.workers()
    gauge = _pools_side_by_side(3, 2 * n, 0.2)
    assert gauge.most == n, f"{gauge.most} runs at once with {n} slots"


def test_without_slots_the_same_pools_exceed_workers(monkeypatch):
    """The check above can fail: with slot() made a pass-through, the same three pools run more than workers()
    at once."""
    from contextlib import contextmanager

    @contextmanager
    def no_slot():
        yield

    monkeypatch.setattr(runlog, "slot", no_slot)
    n = runlog.workers()
    gauge = _pools_side_by_side(3, 2 * n, 0.2)
    assert gauge.most > n


def test_nested_slot_in_one_thread_passes_through():
    """A thread inside a slot takes no second one: with every slot but one held elsewhere, a nested slot() and a
    timed run inside it still go on (a second acquire would wait for ever)."""
    n = runlog.workers()
    release = threading.Event()
    holding = threading.Barrier(n)      # n - 1 holders and this thread

    def hold():
        with runlog.slot():
            holding.wait(timeout=10)
            release.wait(timeout=10)

    holders = [threading.Thread(target=hold) for _ in range(n - 1)]
    for t in holders:
        t.start()
    try:
        with runlog.slot():
            holding.wait(timeout=10)
            done = threading.Event()

            def nested():
                pass

            with runlog.slot():
                with runlog.timed("test-nested"):
                    nested()
                    done.set()
            assert done.is_set()
    finally:
        release.set()
        for t in holders:
            t.join(timeout=10)


def test_wait_for_a_slot_is_not_timed():
    """With every slot held by a 2 s run, a run of 0.1 s that waits for a slot is timed at well under 1 s, not
    at the 2 s it waited (the margins are wide: this judges what is timed, not how fast)."""
    n = runlog.workers()
    before = runlog.seconds["test-wait"]
    started = threading.Barrier(n + 1)

    def long_run():
        with runlog.slot():
            started.wait(timeout=10)
            runlog.run_watched([shutil.which("sleep"), "2"], watchdog_s=30)

    threads = [threading.Thread(target=long_run) for _ in range(n)]
    for t in threads:
        t.start()
    started.wait(timeout=10)
    t0 = time.perf_counter()
    with runlog.timed("test-wait"):
        runlog.run_watched([shutil.which("sleep"), "0.1"], watchdog_s=30)
    waited = time.perf_counter() - t0
    for t in threads:
        t.join(timeout=10)
    timed = runlog.seconds["test-wait"] - before
    assert waited > 1.9, f"the run did not wait for a slot ({waited:.2f} s)"
    assert 0.1 <= timed < 1.0, f"timed {timed:.3f} s"
