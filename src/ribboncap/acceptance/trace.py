"""What product code touched: data tokens named by the code that handles an item's data, and the
ribboncap modules whose Python functions ran.

touch(token) adds a token (e.g. "pvt.typ", "corner.delay") to a set; it is always on and costs one
set insertion. start() clears the tokens and the modules; touched() and modules() return what was
recorded since. track_modules(True) installs a profile function (sys.setprofile in this thread,
threading.setprofile for threads started afterwards) that records, for every Python function call,
the name of the module the function belongs to when that name starts with "ribboncap."; calls into C
and calls answered by a functools.cache without entering the function are not seen.
tests/conftest.py turns tracking on for the setup and call phases of each test, and
ribboncap.reporting.anchors judges each test's claims against these records.
"""
from __future__ import annotations

import sys
import threading

PREFIX = "ribboncap."

_lock = threading.Lock()
_tokens: set[str] = set()
_modules: set[str] = set()


def touch(token: str) -> None:
    """Record that the running code handled the data named by token."""
    with _lock:
        _tokens.add(token)


def start() -> None:
    """Forget every token and module recorded so far."""
    with _lock:
        _tokens.clear()
        _modules.clear()


def touched() -> frozenset[str]:
    with _lock:
        return frozenset(_tokens)


def modules() -> frozenset[str]:
    """The ribboncap modules recorded, this one excepted (its own calls switch recording on and off)."""
    with _lock:
        return frozenset(_modules) - {__name__}


def _profile(frame, event, arg):
    # set.add is atomic under the GIL: no lock on this path, which runs for every Python call
    if event == "call":
        name = frame.f_globals.get("__name__")
        if name is not None and name.startswith(PREFIX):
            _modules.add(name)


def track_modules(on: bool) -> None:
    """Record (on=True) or stop recording (on=False) the ribboncap modules of Python calls in this
    thread and in threads started from now on."""
    fn = _profile if on else None
    sys.setprofile(fn)
    threading.setprofile(fn)
