"""Planted faults: apply a patch to a copy of the project's code and run a snippet against the copy.

run_patched() copies src/ and config/ into a temporary project folder (the shared specification is
linked beside it, as paths.SPEC_DIR expects), applies the patch there with `patch -p1` (a patch that does
not apply, or applies with fuzz or offset, raises), and runs the snippet in a subprocess with PYTHONPATH
set to the copy's src/ and RIBBONCAP_BUILD set to a build folder inside the copy. The snippet prints one
JSON document as its last line of output; that document is returned. The snippet's ribboncap must be the
copy's: a guard prepended to the snippet checks it. The snippet runs under the watchdog on a hung run,
config [watchdog] fault_copy_s: a snippet that outlives it is killed and raises FaultCopyError.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ribboncap.acceptance import trace
from ribboncap.runlog import run_watched
from ribboncap.inputs import config, paths


class FaultCopyError(RuntimeError):
    pass


def make_copy(dest: Path) -> Path:
    """A copy of the project's src/ and config/ under dest/main, with dest/shared linked to the spec."""
    proj = dest / "main"
    shutil.copytree(paths.ROOT / "src", proj / "src",
                    ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(paths.ROOT / "config", proj / "config")
    (dest / "shared").symlink_to(paths.SPEC_DIR.parent, target_is_directory=True)
    return proj


def apply_patch(proj: Path, patch: Path | None) -> str:
    if patch is None:
        return ""
    patch = Path(patch)
    if not patch.is_file():
        raise FaultCopyError(f"patch missing: {patch}")
    proc = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(patch)], cwd=proj,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0 or "FAILED" in out or "offset" in out.lower() or "fuzz" in out.lower():
        raise FaultCopyError(f"patch {patch.name} does not apply cleanly: {out.strip()}")
    if "patching file" not in out:
        raise FaultCopyError(f"patch {patch.name} changed no file: {out.strip()}")
    return out


def run_patched(patch: Path | None, snippet: str) -> dict:
    """Run `snippet` against a copy of the code with `patch` applied (None: the copy unpatched), under the
    watchdog config [watchdog] fault_copy_s."""
    watchdog = float(config.study()["watchdog"]["fault_copy_s"])
    with tempfile.TemporaryDirectory(prefix="ribboncap_fault_") as tmp:
        tmp = Path(tmp)
        proj = make_copy(tmp)
        apply_patch(proj, patch)
        guard = (
            "import ribboncap as _rc, pathlib as _pl\n"
            f"_copy = _pl.Path({str(proj / 'src')!r})\n"
            "if _copy not in _pl.Path(_rc.__file__).resolve().parents:\n"
            "    raise SystemExit(f'ribboncap imported from {_rc.__file__}, not from the patched copy')\n"
        )
        env = dict(os.environ)
        env["PYTHONPATH"] = str(proj / "src")
        env["RIBBONCAP_BUILD"] = str(tmp / "build")
        try:
            proc = run_watched([sys.executable, "-c", guard + snippet], watchdog, cwd=proj, env=env)
        except subprocess.TimeoutExpired as exc:
            raise FaultCopyError(f"watchdog: the snippet hung for more than {watchdog:g} s: run failed") from exc
        if proc.returncode != 0:
            raise FaultCopyError(f"snippet failed (exit {proc.returncode}): {proc.stderr.strip()[-1500:]}")
        lines = [ln for ln in proc.stdout.strip().splitlines() if ln.strip()]
        if not lines:
            raise FaultCopyError("snippet printed nothing")
        if patch is not None:
            trace.touch(f"fault.{Path(patch).stem}")     # the copy with this fault ran to its output
        try:
            return json.loads(lines[-1])
        except json.JSONDecodeError as exc:
            raise FaultCopyError(f"snippet's last line is not JSON: {lines[-1][:200]}") from exc


WRITE_SNIPPET = """
import json, pickle
from ribboncap.liberty import liberty_writer as lw
lib = pickle.loads(open({path!r}, "rb").read())
print(json.dumps({{"text": lw.text(lib)}}))
"""


def write_library(patch: Path | None, library, tmp: Path) -> str:
    """The Liberty text the copy's writer (liberty_writer.text), with the patch applied (None: unpatched), writes
    of a Library object as the caller characterised it (pickled into tmp): the copy only writes it."""
    import pickle
    path = Path(tmp) / f"library_{os.getpid()}_{id(library)}.pickle"
    path.write_bytes(pickle.dumps(library))
    return run_patched(patch, WRITE_SNIPPET.format(path=str(path)))["text"]
