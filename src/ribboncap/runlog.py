"""Job control: counts of tool runs (ngspice, magic, sta, yosys, klayout) and their wall time for the
benchmark figure, the pool size and the slots that hold the tool runs at once to it, progress lines, and the
watchdog every tool run goes through."""
from __future__ import annotations

import os
import signal
import subprocess
import threading
import time
from collections import Counter
from contextlib import contextmanager

_lock = threading.Lock()
counts: Counter = Counter()
seconds: Counter = Counter()


_slots: threading.BoundedSemaphore | None = None
_held = threading.local()


@contextmanager
def slot():
    """One of workers() slots for a tool run, waited for: pools side by side (the Liberty stage runs its corners
    each with its own pools) then never run more tools at once than the process has cores. A thread that holds a
    slot takes no second one (a nested slot() passes through)."""
    global _slots
    depth = getattr(_held, "depth", 0)
    if depth:
        _held.depth = depth + 1
        try:
            yield
        finally:
            _held.depth = depth
        return
    with _lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(workers())
    with _slots:
        _held.depth = 1
        try:
            yield
        finally:
            _held.depth = 0


@contextmanager
def timed(tool: str):
    """One tool run in a slot (slot()), counted, with its wall time from the slot's taking to the run's end."""
    with slot():
        t0 = time.perf_counter()
        try:
            yield
        finally:
            with _lock:
                counts[tool] += 1
                seconds[tool] += time.perf_counter() - t0


def summary() -> str:
    with _lock:
        return ", ".join(f"{t}: {counts[t]} runs, {seconds[t]:.1f} s summed" for t in sorted(counts)) or "no tool runs"


def busy(wall_s: float) -> float:
    """The tool runs' summed wall time over wall_s x workers(): how busy the workers were with tool runs (time a
    worker spent in Python between runs, or a stage that runs no tool, counts as idle)."""
    with _lock:
        total = sum(seconds.values())
    return total / (wall_s * workers()) if wall_s > 0 else 0.0


def workers() -> int:
    """One tool run per core this process may use (its CPU affinity, as taskset sets it)."""
    return max(1, len(os.sched_getaffinity(0)))


show_progress = False      # the main job sets this: each pool then prints runs done of runs planned


_T0 = time.perf_counter()


def progress(stage: str, done: int, planned: int) -> None:
    """A progress line on standard error (the main job sets show_progress), with the process's elapsed time."""
    if show_progress:
        import sys
        print(f"ribboncap: [{time.perf_counter() - _T0:6.0f} s] {stage}: {done} of {planned} runs done", file=sys.stderr,
              flush=True)


def run_watched(cmd: list[str], watchdog_s: float, cwd: Path | None = None,
                env: dict | None = None) -> subprocess.CompletedProcess:
    """Run cmd (stdin closed) in a session of its own, with a watchdog on a hung tool: when it expires the
    whole process group (the tool and anything it started) is killed and subprocess.TimeoutExpired is raised
    for the caller to turn into its own error.

    A tool's output is bytes until it is read here: stdout and stderr are decoded as UTF-8 with replacement
    (a byte that is not UTF-8, such as one a tool quotes from a garbled input file, becomes U+FFFD), so the
    caller always gets text to judge and a tool's error still reaches the caller's own error."""
    with subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, encoding="utf-8", errors="replace",
                          start_new_session=True) as proc:
        try:
            out, err = proc.communicate(timeout=watchdog_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.communicate()
            raise
    return subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
