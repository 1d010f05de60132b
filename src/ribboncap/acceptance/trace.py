"""What product code touched: data tokens named by the code that handles or judges an item's data, and
the ribboncap functions that ran.

- touch(token) records a token (e.g. "pvt.typ", "sta.vs_ngspice"); it is always on and costs one dict
  assignment under a lock.
- track_calls(True) installs a profile function (sys.setprofile in this thread, threading.setprofile for
  threads started afterwards) that records every Python function call whose module's name starts with
  "ribboncap." as "module:qualname" (e.g. "ribboncap.liberty.interp:bilinear"). Calls into C are not
  seen, and neither are calls a functools.cache answers without entering the function.
- cached(*tokens) closes that gap for a memoised function: put it above @functools.cache, and every call,
  hit or miss, touches its tokens, records the function as called, and records again what its first call
  with the same arguments touched and called on its way.
- start() forgets everything recorded; touched(), functions() and modules() return what was recorded
  since start(), or since a mark() when given one (a mark is a number that grows with each call).

tests/conftest.py turns call tracking on for the setup and call phases of each test and marks the setup
of each fixture broader than a function, and ribboncap.reporting.anchors judges each test's claims
against these records.
"""
from __future__ import annotations

import functools
import inspect
import sys
import threading
from typing import Callable, Iterable

PREFIX = "ribboncap."

_lock = threading.Lock()
_mark = [0]                                   # the current mark: what is recorded now carries it
_tokens: dict[str, int] = {}                  # token -> mark of its last touch
_calls: dict[tuple[str, str], int] = {}       # (module, qualname) -> mark of its last call


def touch(token: str) -> None:
    """Record that the running code handled or judged the data named by token."""
    with _lock:
        _tokens[token] = _mark[0]


def start() -> None:
    """Forget every token and call recorded so far."""
    with _lock:
        _tokens.clear()
        _calls.clear()


def mark() -> int:
    """A new mark: touched(since=m), functions(since=m) and modules(since=m) give what was recorded after it."""
    with _lock:
        _mark[0] += 1
        return _mark[0]


def touched(since: int = 0) -> frozenset[str]:
    with _lock:
        return frozenset(t for t, m in _tokens.items() if m >= since)


def functions(since: int = 0) -> frozenset[str]:
    """The ribboncap functions called, as "module:qualname", this module's own excepted."""
    with _lock:
        calls = _calls.copy()          # the profile function adds without the lock; copy() is atomic
    return frozenset(f"{mod}:{name}" for (mod, name), m in calls.items() if m >= since and mod != __name__)


def modules(since: int = 0) -> frozenset[str]:
    """The ribboncap modules whose functions were called, this module excepted."""
    return frozenset(f.split(":", 1)[0] for f in functions(since))


def _profile(frame, event, arg):
    # one dict assignment: no lock on this path, which runs for every Python call
    if event == "call":
        name = frame.f_globals.get("__name__")
        if name is not None and name.startswith(PREFIX):
            _calls[(name, frame.f_code.co_qualname)] = _mark[0]


def track_calls(on: bool) -> None:
    """Record (on=True) or stop recording (on=False) the ribboncap functions called in this thread and in
    threads started from now on."""
    fn = _profile if on else None
    sys.setprofile(fn)
    threading.setprofile(fn)


Token = str | Callable[..., Iterable[str]]


def cached(*tokens: Token):
    """Decorator for a function memoised with functools.cache (put it above @functools.cache): every call,
    answered from the cache or not, touches tokens and records the function as called, so that a test
    whose call is a cache hit touches what the first caller touched at that boundary. A token is a string,
    formatted with the call's arguments by parameter name ("pvt.{pvt}"), or a callable that takes the
    call's arguments and returns tokens. The tokens are touched after the call returns (a call that
    raises touches none of them). The first call with given arguments also keeps what it touched and
    called on its way (the tokens and functions recorded between its start and its end, in any thread: a
    pool's work included, and anything another thread recorded meanwhile with it); a later call with the
    same arguments records those again. cache_clear and cache_info stay reachable; cache_clear forgets
    the kept records too."""
    def wrap(fn):
        if not (hasattr(fn, "cache_info") and hasattr(fn, "__wrapped__")):
            raise TypeError(f"trace.cached wraps a functools.cache'd function; {fn!r} is not one")
        inner = fn.__wrapped__
        key = (inner.__module__, inner.__qualname__)
        sig = inspect.signature(inner)
        formatted = any(isinstance(t, str) and "{" in t for t in tokens)
        kept: dict = {}                       # call arguments -> (tokens, functions) its first call recorded

        @functools.wraps(inner)
        def call(*args, **kwargs):
            args_key = (args, tuple(sorted(kwargs.items())))
            first = args_key not in kept
            m = mark() if first else None
            out = fn(*args, **kwargs)
            if first:
                kept[args_key] = (touched(m), functions(m))
            fields = {}
            if formatted:
                bound = sig.bind(*args, **kwargs)
                bound.apply_defaults()
                fields = bound.arguments
            names = []
            for t in tokens:
                names += [t.format(**fields)] if isinstance(t, str) else list(t(*args, **kwargs))
            toks, funcs = kept[args_key]
            with _lock:
                for t in list(names) + list(toks):
                    _tokens[t] = _mark[0]
                for f in funcs:
                    mod, name = f.split(":", 1)
                    _calls[(mod, name)] = _mark[0]
                _calls[key] = _mark[0]
            return out

        def cache_clear():
            kept.clear()
            fn.cache_clear()
        call.cache_clear = cache_clear
        call.cache_info = fn.cache_info
        return call
    return wrap
