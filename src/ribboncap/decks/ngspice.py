"""Running ngspice decks: one run folder per deck, one thread per ngspice process, a pool across runs.

A deck is plain SPICE text with `.meas` lines. run_deck() writes it beside a copy of the kit's
.spiceinit, runs `ngspice -b`, keeps stdout in deck.log and returns every `.meas` value by name.
Anything that keeps a value from being read raises NgspiceError: a non-zero exit, an error line,
a `.meas` that failed or is missing from the output, an unparsed number, a run that hits the watchdog
on a hung ngspice (config [watchdog] ngspice_s). The one exception: a deck may name `optional`
measures (an output crossing that a run may rightly not have, e.g. a flop that does not capture): such
a measure that ngspice reports as failed is returned as None (not reported), never as a number;
ngspice's own "Error: measure <name> ..." line for it is then not an error of the run.

Printed precision: ngspice prints `.meas` values with NGSPICE_MEAS_PRECISION digits after the point
(default 5: six significant digits, 0.1 ps at 10 ns). Every run here has it set to config [ngspice]
meas_precision (kit.ngspice_env; the copied .spiceinit says so for a reader who reruns a deck). Each
value comes back as a Printed number that knows the step of its last printed digit, so a check that
compares a measured time with an asked one can allow for what the output can resolve (printed_slack).
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ribboncap import runlog
from ribboncap.runlog import run_watched
from ribboncap.inputs import config, kit
from ribboncap.decks import session


class NgspiceError(RuntimeError):
    pass


_MEAS_DECL = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
_MEAS_OUT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
_FATAL = re.compile(r"^(Error.*|.*\bfatal\b.*|.*simulation\(s\) aborted.*|.*doAnalyses: .*|.*Timestep too small.*)$",
                    re.IGNORECASE | re.MULTILINE)


class Printed(float):
    """A number as ngspice printed it: its value, `text` as printed, and `step`, the place value of its last
    printed digit. It pickles and copies as its text (a pool or a planted-fault copy gets the same number)."""
    text: str
    step: float

    def __new__(cls, text: str):
        obj = super().__new__(cls, text)
        obj.text = str(text).strip()
        obj.step = printed_step(obj.text)
        return obj

    def __reduce__(self):
        return (Printed, (self.text,))


_NUMBER = re.compile(r"^[+-]?(\d*)(?:\.(\d*))?(?:[eE]([+-]?\d+))?$")


def printed_step(text: str) -> float:
    """The place value of the last digit of a printed number ("1.01735e-08" -> 1e-13)."""
    m = _NUMBER.match(text.strip())
    if not m or not (m.group(1) or m.group(2)):
        raise NgspiceError(f"not a printed number: {text!r}")
    return 10.0 ** (int(m.group(3) or 0) - len(m.group(2) or ""))


def printed_slack(*values: float) -> float:
    """What printing can hide in a difference or sum of these numbers: half a last-digit step of each
    Printed one (a plain float counts as exact)."""
    return sum(0.5 * getattr(v, "step", 0.0) for v in values)


def meas_names(deck: str) -> list[str]:
    return [n.lower() for n in _MEAS_DECL.findall(deck)]


_MEAS_FAILED = re.compile(r"^\s*Error: measure\s+(\w+)\s", re.IGNORECASE | re.MULTILINE)


def failed_measures(output: str) -> set[str]:
    """Names of the .meas lines ngspice reports as failed ("Error: measure <name> ...")."""
    return {n.lower() for n in _MEAS_FAILED.findall(output)}


def parse_measures(output: str, expected: list[str], optional: frozenset[str] = frozenset()
                   ) -> dict[str, float | None]:
    """Values of the expected .meas names from ngspice's output; a missing or failed one raises, except
    an optional one that ngspice reports as failed: None (not reported)."""
    section = output.split("Measurements for", 1)
    if len(section) < 2 and expected:
        raise NgspiceError("no measurement section in ngspice output")
    found: dict[str, str] = {}
    for name, value in _MEAS_OUT.findall(section[1] if len(section) > 1 else ""):
        found.setdefault(name.lower(), value)
    values: dict[str, float | None] = {}
    failed = failed_measures(output)
    for name in expected:
        if name not in found and name in optional and name in failed:
            values[name] = None
            continue
        if name not in found:
            raise NgspiceError(f".meas {name}: missing from output")
        try:
            values[name] = Printed(found[name])
        except (ValueError, NgspiceError):
            raise NgspiceError(f".meas {name}: not a number ({found[name]})") from None
    return values


def write_deck(deck: str, run_dir: Path, name: str) -> Path:
    """Write a deck as <name>.sp in its run folder beside a copy of the kit's .spiceinit (a reader reruns it
    there with `ngspice -b <name>.sp`)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(run_dir)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    return sp


def run_batch(sp: Path, extra_args: list[str] = ()) -> tuple[int, str]:
    """`ngspice -b` of a written deck in its folder: (exit code, stdout and stderr). A run that outlives the
    watchdog on a hung ngspice (config [watchdog] ngspice_s; the run is killed) raises."""
    exe = kit.tool("ngspice")
    watchdog = float(config.study()["watchdog"]["ngspice_s"])
    with runlog.timed("ngspice"):
        try:
            proc = run_watched([exe, "-b", *extra_args, sp.name], watchdog, cwd=sp.parent, env=kit.ngspice_env())
        except subprocess.TimeoutExpired as exc:
            raise NgspiceError(f"watchdog: ngspice hung for more than {watchdog:g} s on {sp}: run failed") from exc
    return proc.returncode, proc.stdout + "\n" + proc.stderr


def check_output(sp: Path, returncode: int, out: str, optional: frozenset[str] = frozenset()) -> None:
    """A non-zero exit or an error line in a run's output raises (an optional measure's own failure line
    excepted)."""
    if returncode != 0:
        raise NgspiceError(f"{sp}: ngspice exit {returncode}: {_tail(out)}")
    fatal = [m for m in _FATAL.findall(out) if "warning" not in m.lower()
             and not (_MEAS_FAILED.match(m) and _MEAS_FAILED.match(m).group(1).lower() in optional)]
    if fatal:
        raise NgspiceError(f"{sp}: {fatal[0].strip()}")


def _invoke(deck: str, run_dir: Path, name: str, extra_args: list[str],
            optional: frozenset[str] = frozenset()) -> str:
    """Write the deck and run it in batch mode (ngspice -b), keep its output in <name>.log; see check_output."""
    sp = write_deck(deck, run_dir, name)
    code, out = run_batch(sp, extra_args)
    (sp.parent / f"{name}.log").write_text(out)
    check_output(sp, code, out, optional)
    return out


def _run_in_session(deck: str, parts: session.DeckParts, run_dir: Path, name: str,
                    optional: frozenset[str]) -> dict[str, float | None]:
    """Write the deck and run it in a leased ngspice session (decks.session); keep the session's output for it
    in <name>.log; return its measures. Any failure stops the session (its next run starts a new one) and
    raises."""
    sp = write_deck(deck, run_dir, name)
    with runlog.slot(), session.lease(parts) as s:      # a slot first: no more runs at once than slots
        with runlog.timed("ngspice"):
            try:
                out = s.run(sp, parts)
            except session.SessionError as exc:
                (sp.parent / f"{name}.log").write_text(str(exc))
                raise NgspiceError(f"{exc} on {sp}: run failed") from None
        (sp.parent / f"{name}.log").write_text(out)
        try:
            check_output(sp, 0, out, optional)
            return parse_measures(out, meas_names(deck), optional)
        except NgspiceError:
            s.stop()
            raise


def run_deck(deck: str, run_dir: Path, name: str = "deck", optional: frozenset[str] = frozenset()
             ) -> dict[str, float | None]:
    """Run a deck and return every `.meas` value by name (an optional one that failed: None). A deck with one
    analysis line runs in a leased ngspice session (decks.session); any other in batch mode."""
    optional = frozenset(n.lower() for n in optional)
    unknown = optional - set(meas_names(deck))
    if unknown:
        raise NgspiceError(f"optional measures not in the deck: {sorted(unknown)}")
    parts = session.split_deck(deck)
    if parts is None:
        out = _invoke(deck, run_dir, name, [], optional)
        return parse_measures(out, meas_names(deck), optional)
    return _run_in_session(deck, parts, run_dir, name, optional)


def run_raw(deck: str, run_dir: Path, name: str = "deck") -> Path:
    """Run a deck in batch mode writing its waveforms to <name>.raw (ngspice -r); a missing or empty raw raises."""
    raw = Path(run_dir) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    _invoke(deck, run_dir, name, ["-r", raw.name])
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NgspiceError(f"{raw}: no raw file written")
    return raw


def _tail(text: str, n: int = 6) -> str:
    return " | ".join(text.strip().splitlines()[-n:])


def run_many(decks: dict[str, str], base_dir: Path) -> dict[str, dict[str, float]]:
    """Run each deck in its own folder base_dir/<key>; returns measures by key. Any failure raises."""
    base_dir = Path(base_dir)
    keys = sorted(decks)
    with ThreadPoolExecutor(max_workers=runlog.workers()) as pool:
        futures = {k: pool.submit(run_deck, decks[k], base_dir / k) for k in keys}
        out = {}
        for i, k in enumerate(keys, 1):
            out[k] = futures[k].result()
            runlog.progress(f"ngspice ({base_dir.name})", i, len(keys))
        return out
