"""OpenSTA and Yosys runs. Any warning or error line in their output raises ToolError.

Each run writes its script and its full output into its own folder, so it can be rerun from that folder.
Each run has a watchdog on a hung tool (config [watchdog] sta_s, yosys_s): a run that hits it fails.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ribboncap import runlog
from ribboncap.runlog import run_watched
from ribboncap.inputs import config, kit


class ToolError(RuntimeError):
    pass


_STA_BAD = re.compile(r"^(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)
_YOSYS_BAD = re.compile(r"^.*\b(Warning|Warnings|ERROR|Error):.*$", re.MULTILINE)


def _run(tool: str, args: list[str], script_text: str, run_dir: Path, script_name: str,
         env: dict | None = None, extra_log: str | None = None) -> str:
    """Write the script, run the tool in run_dir, keep stdout, stderr (and a log file the tool wrote)
    in <script stem>.log; a non-zero exit raises. Returns the whole output. The watchdog on a hung tool
    is config [watchdog] <tool>_s: a run that outlives it is killed and raises ToolError."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / script_name
    script.write_text(script_text)
    exe = kit.tool(tool)
    watchdog = float(config.study()["watchdog"][f"{tool}_s"])
    with runlog.timed(tool):
        try:
            proc = run_watched([exe, *args, script.name], watchdog, cwd=run_dir, env=env)
        except subprocess.TimeoutExpired as exc:
            raise ToolError(f"watchdog: {tool} hung for more than {watchdog:g} s on {script}: run failed") from exc
    out = proc.stdout + "\n" + proc.stderr
    if extra_log and (run_dir / extra_log).is_file():
        out += "\n" + (run_dir / extra_log).read_text(errors="replace")
    (run_dir / f"{script.stem}.log").write_text(out)
    if proc.returncode != 0:
        raise ToolError(f"{script}: {tool} exit {proc.returncode}: {out.strip()[-400:]}")
    return out


def _refuse(out: str, pattern: re.Pattern, what: str, where: Path) -> str:
    bad = [m.group(0) for m in pattern.finditer(out)]
    if bad:
        raise ToolError(f"{where}: {what} said: {bad[0]}")
    return out


def run_sta(tcl: str, run_dir: Path, name: str = "sta") -> str:
    """Run OpenSTA on a Tcl script (the script must end with `exit`). Returns its output."""
    out = _run("sta", ["-no_init", "-no_splash", "-exit"], tcl, run_dir, f"{name}.tcl")
    return _refuse(out, _STA_BAD, "OpenSTA", Path(run_dir) / f"{name}.tcl")


def run_yosys(script_text: str, run_dir: Path, name: str = "yosys") -> str:
    """Run Yosys on a script. TMPDIR is set to a short folder of its own (abc hangs on a long one),
    made under tempfile.gettempdir() (which honours TMPDIR) and removed after the run."""
    env = dict(os.environ)
    tmp = tempfile.mkdtemp(prefix="ys", dir=tempfile.gettempdir())
    try:
        env["TMPDIR"] = tmp
        env.setdefault("TERM", "xterm")
        (Path(run_dir) / f"{name}.out").unlink(missing_ok=True)   # no old log read as this run's
        out = _run("yosys", ["-q", "-l", f"{name}.out", "-s"], script_text, run_dir, f"{name}.ys", env=env,
                   extra_log=f"{name}.out")
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return _refuse(out, _YOSYS_BAD, "Yosys", Path(run_dir) / f"{name}.ys")
