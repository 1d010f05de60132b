"""Running Magic 8.3 on one GDS in batch (magic -dnull -noconsole -rcfile <kit magicrc> script.tcl), in
its own run folder, under the watchdog on a hung tool ([watchdog] magic_s: a run that hits it fails), and
judging its log.

Magic exits 0 even when the tech is missing or its script fails, so success is judged from its output:
the log must carry the tech name line printed by the script (the configured kit name), the script's end
marker and "exttospice finished.", and no line with "error". The substrate node is Magic's $SUB, set by
the kit magicrc (`set SUB sub!`); the script prints it.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from ribboncap import runlog
from ribboncap.extraction.magic.parser import ExtractError
from ribboncap.extraction.magic.script import script_text
from ribboncap.inputs import config, kit
from ribboncap.runlog import run_watched


def run_magic(gds: Path, cell: str, run_dir: Path) -> dict:
    """Run Magic on one GDS in run_dir; returns {"netlist": text or None, "log", "returncode", "run_dir"}.

    Raises ExtractError with a clear message on a missing magic, a missing GDS file or a run that hits
    the watchdog on a hung Magic (config [watchdog] magic_s; the run fails);
    the log and netlist are judged by check_log and parse_netlist. run_dir is emptied first."""
    try:
        magic = kit.tool("magic")
    except kit.KitError as exc:
        raise ExtractError(f"magic is not on PATH: {exc}") from exc
    rc = kit.kit_file("magicrc")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"GDS missing: {gds}")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    netlist = run_dir / "extracted.spice"
    script = run_dir / "extract.tcl"
    script.write_text(script_text(gds, cell, netlist.name))
    watchdog = float(config.study()["watchdog"]["magic_s"])     # the watchdog on a hung Magic
    with runlog.timed("magic"):
        try:
            proc = run_watched([magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name], watchdog,
                               cwd=run_dir)
        except subprocess.TimeoutExpired as exc:
            raise ExtractError(f"watchdog: magic hung for more than {watchdog:g} s on {gds.name}: run failed") from exc
    log = proc.stdout + proc.stderr
    (run_dir / "magic.log").write_text(log)
    return {"netlist": netlist.read_text(errors="replace") if netlist.is_file() else None, "log": log,
            "returncode": proc.returncode, "run_dir": run_dir}


def check_log(log: str, gds_name: str) -> str:
    """Judge Magic's log; returns $SUB. Raises ExtractError naming what is wrong."""
    tech = config.study()["kit"]["name"]
    m = re.search(r"^RIBBONCAP tech: (\S*)\s*$", log, re.MULTILINE)
    if not m:
        raise ExtractError(f"{gds_name}: Magic's log has no tech name line (magicrc or script not run)")
    if m.group(1) != tech:
        raise ExtractError(f"{gds_name}: Magic loaded tech '{m.group(1)}', not '{tech}'")
    bad = [ln for ln in log.splitlines() if re.search(r"\berror\b", ln, re.IGNORECASE)]
    if bad:
        raise ExtractError(f"{gds_name}: Magic reported errors: " + " | ".join(bad[:5]))
    if "nothing here to extract" in log:
        raise ExtractError(f"{gds_name}: Magic found nothing to extract")
    for marker in ("exttospice finished.", "RIBBONCAP done"):
        if marker not in log:
            raise ExtractError(f"{gds_name}: Magic's log lacks '{marker}' (script did not finish)")
    s = re.search(r"^RIBBONCAP sub: (\S+)\s*$", log, re.MULTILINE)
    if not s:
        raise ExtractError(f"{gds_name}: Magic did not print $SUB")
    return s.group(1)
