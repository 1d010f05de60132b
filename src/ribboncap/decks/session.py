"""ngspice sessions: one long-lived `ngspice -p` per worker thread, which loads a circuit once and takes many
runs of it.

A run is still a whole deck: ngspice.run_deck writes it to its run folder beside a copy of the kit's .spiceinit,
so a reader reruns it there with `ngspice -b`. The session splits the deck into

- its circuit: every line but comments, the title, the analysis line and the PWL of each independent source
  (a PWL source counts by its name and nodes). The .meas lines belong to the circuit: ngspice runs them after
  every analysis, as in batch mode, and prints them with the same digits;
- its run: the analysis line (`.tran ...`) and the PWL of each independent source.

Sessions are leased per run (lease): a run goes to an idle session that holds its circuit where there is one,
so the runs of one constraint search, done one after another by one worker, keep their circuit loaded. When the
circuit is the one loaded, a run `alter`s each source whose PWL differs and gives the analysis line as
a command; otherwise the session `source`s the deck first. Either way the run ends with an `echo` of a sentinel,
and the output up to it is the run's log.

Failures stay failures (ngspice.check_output): an error line, a timestep too small, a failed measure that is
not optional, a missing measure, or a run that outlives the watchdog fails that run alone. The session is
then stopped (its process group killed) and the next run starts a new one. The watchdog is per run (config
[watchdog] ngspice_s): a hung tool, never a time budget for work.

Pipe mode rather than libngspice: see the README section "ngspice sessions" for the measurement behind it.
"""
from __future__ import annotations

import atexit
import itertools
import os
import re
import select
import signal
import subprocess
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import config, kit, paths


class SessionError(RuntimeError):
    """A run the session could not complete (the process died or hung); ngspice.run_deck turns it into an
    NgspiceError."""


_ANALYSIS = re.compile(r"^\.(tran|ac|dc|op|noise)\b", re.IGNORECASE)
_PWL_SOURCE = re.compile(r"^([vi]\w*)\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)


_MEAS_VECTOR = re.compile(r"\b(v|vdb|vm|vp|vr|vi|i)\(\s*([^()]+?)\s*\)", re.IGNORECASE)


def meas_saves(circuit: tuple[str, ...]) -> list[str]:
    """`save` commands for the vectors the .meas lines read, where the circuit has .save lines: in batch mode
    ngspice adds them to the saved set itself, in a session it does not (a .meas of an unsaved node fails
    there with "no such vector"). Without .save lines every vector is kept and nothing is added."""
    if not any(line.lower().startswith(".save") for line in circuit):
        return []
    out: list[str] = []
    for line in circuit:
        if not line.lower().startswith(".meas"):
            continue
        for kind, arg in _MEAS_VECTOR.findall(line):
            names = [a.strip() for a in arg.split(",")]
            vecs = [f"i({names[0]})"] if kind.lower() == "i" else [f"v({n})" for n in names]
            out += [v for v in vecs if v not in out]
    return [f"save {' '.join(out)}"] if out else []


@dataclass(frozen=True)
class DeckParts:
    """A deck split into the circuit a session loads once and what each run sets: the analysis line (without
    its dot) and the PWL numbers of each independent source by name."""
    circuit: tuple[str, ...]
    analysis: str
    pwl: tuple[tuple[str, str], ...]


def _logical_lines(deck: str) -> list[str]:
    """The deck's lines with `+` continuations joined, comments and the title (first line) dropped."""
    out: list[str] = []
    for i, raw in enumerate(deck.splitlines()):
        line = raw.strip()
        if i == 0 or not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_deck(deck: str) -> DeckParts | None:
    """The circuit and the run of a deck; None for a deck a session does not take (not exactly one analysis
    line, or a .control block): such a deck runs in batch mode."""
    circuit, analyses, pwl = [], [], []
    for line in _logical_lines(deck):
        low = line.lower()
        if low.startswith(".control") or low.startswith(".endc"):
            return None
        if _ANALYSIS.match(line):
            analyses.append(line[1:])
            continue
        m = _PWL_SOURCE.match(line)
        if m:
            name = m.group(1).lower()
            circuit.append(f"{name} {m.group(2)} {m.group(3)} pwl(...)")
            pwl.append((name, " ".join(m.group(4).replace(",", " ").split())))
            continue
        circuit.append(line)
    if len(analyses) != 1:
        return None
    return DeckParts(tuple(circuit), analyses[0], tuple(pwl))


_ids = itertools.count()
_open: set["Session"] = set()
_open_lock = threading.Lock()


class Session:
    """One `ngspice -p` process in a worker folder of its own (with the kit's .spiceinit copied in)."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.owner = os.getpid()  # a forked child (a process pool's worker) never uses its parent's sessions
        self.proc: subprocess.Popen | None = None
        self.loaded: DeckParts | None = None
        self.loads = 0          # circuits sourced
        self.circuits = 0       # circuits ngspice holds (0 or 1)
        self.runs = 0           # runs done in this session (successful or not)
        self._buf = b""
        self._n = 0

    # --------------------------------------------------------------------------- process
    def start(self) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        kit.write_spiceinit(self.folder)
        exe = kit.tool("ngspice")
        self.proc = subprocess.Popen([exe, "-p"], cwd=self.folder, env=kit.ngspice_env(),
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     start_new_session=True)
        self.loaded = None
        self.circuits = 0
        self._buf = b""
        with _open_lock:
            _open.add(self)
        self._exchange([], watchdog())   # the start-up output (the .spiceinit's OSDI loads) up to a sentinel

    def stop(self) -> None:
        """Kill the process group (ngspice and anything it started); the next run starts a new session."""
        proc, self.proc, self.loaded = self.proc, None, None
        with _open_lock:
            _open.discard(self)
        if proc is None:
            return
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        proc.wait()
        for f in (proc.stdin, proc.stdout):
            try:
                f.close()
            except OSError:
                pass

    @property
    def pid(self) -> int | None:
        return None if self.proc is None else self.proc.pid

    # --------------------------------------------------------------------------- one exchange
    def _exchange(self, commands: list[str], watchdog_s: float) -> str:
        """Send commands, then an echo of a sentinel; return everything ngspice printed up to the sentinel.
        A process that exits, or prints no sentinel within watchdog_s, raises SessionError (the caller stops the
        session)."""
        assert self.proc is not None and self.proc.stdin is not None and self.proc.stdout is not None
        self._n += 1
        token = f"@@ribboncap-run-{os.getpid()}-{id(self)}-{self._n}@@"
        text = "".join(c + "\n" for c in commands) + f"echo {token}\n"
        try:
            self.proc.stdin.write(text.encode())
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise SessionError(f"ngspice session ended: {exc}") from None
        fd = self.proc.stdout.fileno()
        deadline = time.monotonic() + watchdog_s
        want = token.encode()
        while True:
            lines = self._buf.split(b"\n")
            for i, line in enumerate(lines[:-1]):
                if line.strip() == want:
                    out = b"\n".join(lines[:i])
                    self._buf = b"\n".join(lines[i + 1:])
                    return out.decode(errors="replace")
            left = deadline - time.monotonic()
            if left <= 0:
                raise SessionError(f"watchdog: ngspice hung for more than {watchdog_s:g} s")
            ready, _, _ = select.select([fd], [], [], left)
            if not ready:
                continue
            chunk = os.read(fd, 65536)
            if not chunk:
                raise SessionError(f"ngspice session ended (exit {self.proc.wait()}): "
                                   f"{self._buf.decode(errors='replace')[-400:]}")
            self._buf += chunk

    # --------------------------------------------------------------------------- one run
    def run(self, deck_path: Path, parts: DeckParts) -> str:
        """Run the deck written at deck_path (split as parts) and return its output; SessionError on a hang
        or a dead process (the session is stopped)."""
        try:
            new_circuit = self.loaded is None or self.loaded.circuit != parts.circuit
            if new_circuit and self.circuits:
                self.stop()         # a process per circuit: see the module docstring
            if self.proc is None:
                self.start()
            commands = ["destroy all"]
            if new_circuit:
                commands.append(f"source {Path(deck_path).resolve()}")
                commands += meas_saves(parts.circuit)
                self.loads += 1
                self.circuits = 1
            else:
                before = dict(self.loaded.pwl)
                commands += [f"alter @{name}[pwl] = [ {values} ]" for name, values in parts.pwl
                             if before.get(name) != values]
            commands.append(parts.analysis)
            self.runs += 1
            self.loaded = None                  # not known to hold this circuit until the run comes back
            out = self._exchange(commands, watchdog())
            self.loaded = parts
            return out
        except SessionError:
            self.stop()
            raise


def watchdog() -> float:
    return float(config.study()["watchdog"]["ngspice_s"])


_idle: list[Session] = []
_local = threading.local()


def choose(idle: list[Session], parts: DeckParts | None, may_start: bool = False) -> Session | None:
    """The idle session a run goes to: one that holds the run's circuit; else one that holds none; else, while
    the process may start another session (may_start), None: a new one is started, and every idle session keeps
    the circuit it holds for the worker that runs it next; else the one last given back (it sources the run's
    circuit). None with no idle session at all."""
    holding = [s for s in idle if parts is not None and s.loaded is not None and s.loaded.circuit == parts.circuit]
    if holding:
        return holding[-1]
    if may_start:
        blank = [s for s in idle if s.loaded is None]
        return blank[-1] if blank else None
    return idle[-1] if idle else None


# How many sessions a process keeps, per slot (runlog.workers()): the Liberty stage runs its three corners side by
# side, each with its own pools of workers() threads, so up to three times as many workers as slots take runs in
# turn, each of its own circuit. With one session per slot nearly every such run sourced its circuit again
# (benchmarks/session_reuse.py, six searches of twelve runs in two slots: 40 and 42 circuits sourced in 72 runs, against
# 6 with a session per search). An idle session is a sleeping ngspice process (about 17 MB resident, seen by ps).
SESSIONS_PER_SLOT = 4
_made: dict[int, int] = {}      # sessions made by each process (pid: count); a session, once made, is kept


@contextmanager
def lease(parts: DeckParts | None = None):
    """A session for one run (choose): an idle one that holds this circuit, else a new one in a worker folder
    build/ngspice/session-<pid>-<n> of its own while the process has fewer than SESSIONS_PER_SLOT x
    runlog.workers() sessions, else the idle one last given back. Sessions outlive the pools that lease them;
    the runs at once are bounded by the slots (runlog.slot), not by the sessions."""
    pid = os.getpid()
    with _open_lock:
        may_start = _made.get(pid, 0) < SESSIONS_PER_SLOT * runlog.workers()
        pick = choose([s for s in _idle if s.owner == pid], parts, may_start)
        if pick is not None:
            _idle.remove(pick)
        else:
            _made[pid] = _made.get(pid, 0) + 1
    if pick is None:
        pick = Session(paths.build_dir() / "ngspice" / f"session-{pid}-{next(_ids)}")
    _local.last = pick
    try:
        yield pick
    finally:
        with _open_lock:
            _idle.append(pick)


def last() -> Session | None:
    """The session this thread's last run went to."""
    return getattr(_local, "last", None)


def stop_all() -> None:
    with _open_lock:
        sessions = [s for s in _open if s.owner == os.getpid()]
    for s in sessions:
        s.stop()


atexit.register(stop_all)
