"""OpenSTA and Yosys runs. Any warning or error line in their output raises ToolError.

Each run writes its script and its full output into its own folder, so it can be rerun by hand.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import kit


class ToolError(RuntimeError):
    pass


_STA_BAD = re.compile(r"^(Warning|Error)\b.*$", re.MULTILINE | re.IGNORECASE)
_YOSYS_BAD = re.compile(r"^.*\b(Warning|Warnings|ERROR|Error):.*$", re.MULTILINE)


def _run(tool: str, args: list[str], script_text: str, run_dir: Path, script_name: str,
         env: dict | None = None, extra_log: str | None = None) -> str:
    """Write the script, run the tool in run_dir, keep stdout, stderr (and a log file the tool wrote)
    in <script stem>.log; a non-zero exit raises. Returns the whole output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / script_name
    script.write_text(script_text)
    exe = kit.tool(tool)
    with runlog.timed(tool):
        proc = subprocess.run([exe, *args, script.name], cwd=run_dir, env=env, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    out = proc.stdout + "\n" + proc.stderr
    if extra_log and (run_dir / extra_log).is_file():
        out += "\n" + (run_dir / extra_log).read_text()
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
    """Run Yosys on a script; TMPDIR is set to a short folder (abc hangs on a long one)."""
    env = dict(os.environ)
    tmp = Path("/tmp/rcys")
    tmp.mkdir(exist_ok=True)
    env["TMPDIR"] = str(tmp)
    env.setdefault("TERM", "xterm")
    (Path(run_dir) / f"{name}.out").unlink(missing_ok=True)   # no old log read as this run's
    out = _run("yosys", ["-q", "-l", f"{name}.out", "-s"], script_text, run_dir, f"{name}.ys", env=env,
               extra_log=f"{name}.out")
    return _refuse(out, _YOSYS_BAD, "Yosys", Path(run_dir) / f"{name}.ys")
