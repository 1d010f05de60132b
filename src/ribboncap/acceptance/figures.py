"""Measured figures of a build, kept in build/figures.json for the report and the unmet list.

record() is called by the flow for every judged figure (gates and figures to reach alike);
the unmet list reads back those that were not met. An id that starts with one of GATE_PREFIXES names an
accuracy gate, as does an id of GATE_IDS: record() refuses it as a figure to reach (gate=False) with FigureError.
"""
from __future__ import annotations

import fcntl
import json
import threading

from ribboncap.inputs import paths
from ribboncap.acceptance.gates import Verdict

_lock = threading.Lock()

# Figure ids under these prefixes are accuracy gates (fail CI when missed), never figures to reach.
GATE_PREFIXES = ("accuracy.",)
GATE_IDS = ("sta.vs_ngspice",)      # accuracy gates named outside those prefixes (whole timed paths against ngspice)


def is_gate_id(fig_id: str) -> bool:
    return fig_id.startswith(GATE_PREFIXES) or fig_id in GATE_IDS


class FigureError(ValueError):
    pass


def _file():
    return paths.build_dir() / "figures.json"


def load() -> dict:
    f = _file()
    return json.loads(f.read_text()) if f.is_file() else {}


def reset() -> None:
    """Forget the figures of earlier runs: a test session and `ribboncap run` start from none."""
    with _lock, open(_file().with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        _file().unlink(missing_ok=True)


def record(fig_id: str, verdict: Verdict, command: str, gate: bool) -> None:
    """gate=True: an accuracy gate (fails CI when missed, never on the unmet list). gate=False (a figure
    to reach) for an id under GATE_PREFIXES raises FigureError and records nothing."""
    if not gate and is_gate_id(fig_id):
        raise FigureError(f"{fig_id}: an accuracy gate ({'/'.join(GATE_PREFIXES + GATE_IDS)}) cannot be recorded "
                          "as a figure to reach (gate=False)")
    entry = {"text": verdict.text(), "passed": bool(verdict.passed), "value": verdict.value,
             "limit": verdict.limit, "worst_item": verdict.worst_item, "command": command, "gate": gate}
    lock_path = _file().with_suffix(".lock")
    with _lock, open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)   # tests and a flow run in two processes may record at once
        data = load()
        data[fig_id] = entry
        tmp = _file().with_suffix(".tmp")
        tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
        tmp.replace(_file())
