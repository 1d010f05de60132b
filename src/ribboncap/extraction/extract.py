"""Magic extraction of the test structures: C to ground and coupling C per unit length (aF/um).

Magic 8.3 runs in batch (magic -dnull -noconsole -rcfile <kit magicrc> script.tcl), one run folder
per GDS under build_dir()/extract/. The script reads the GDS, extracts all, and writes a SPICE
netlist with `ext2spice cthresh 0` (every capacitor kept).

Magic exits 0 even when the tech is missing or the script fails, so success is judged from its
output: the log must carry the tech name line printed by the script (the configured kit name),
the script's end marker and "exttospice finished.", and no line with "error"; the netlist must exist,
name the tech, hold only capacitor lines, and name every labelled net. The order of Magic's C lines
is not relied on (issue 2 reports that it changes from run to run): the parser sorts them and sums
by net (or net pair); a test feeds the same lines in two orders.

The substrate node is Magic's $SUB, set by the kit magicrc (`set SUB sub!`); the script prints it.
ext2spice writes this global name without its trailing "!" ("sub"); both spellings are accepted
as the substrate and nothing else is.

What Magic reports here is Magic's model (the kit's extraction rules), the capacitance reference
the specification names, not a field solution: with this tech it models Metal2 sidewall coupling as
about 40.981/(s - 0.030) aF/um between facing edges only (no line for A-B when V lies between them;
such a pair is reported as 0.0, Magic's answer) and sends part of each line's fringe to the substrate.
Per-unit-length values are the whole net's C divided by the drawn length (line ends included).
"""
from __future__ import annotations

import functools
import re
import shutil
import subprocess
from pathlib import Path

from ribboncap import runlog
from ribboncap.inputs import config, kit, paths
from ribboncap.layouts import layout


class ExtractError(RuntimeError):
    pass


_SCRIPT = """\
puts "RIBBONCAP tech: [tech name]"
puts "RIBBONCAP sub: $SUB"
gds read {{{gds}}}
load {{{cell}}}
select top cell
extract all
ext2spice cthresh 0
ext2spice -o {{{netlist}}}
puts "RIBBONCAP done"
quit -noprompt
"""

_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _value_f(text: str) -> float:
    m = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpnum]?)", text.strip(), re.IGNORECASE)
    if not m:
        raise ExtractError(f"unparsed capacitor value: {text!r}")
    return float(m.group(1)) * _SUFFIX[m.group(2).lower()]


def run_magic(gds: Path, cell: str, run_dir: Path) -> dict:
    """Run Magic on one GDS in run_dir; returns {"netlist": text or None, "log", "returncode", "run_dir"}.

    Raises ExtractError with a clear message on a missing magic, a missing GDS file or a time-out;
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
    script.write_text(_SCRIPT.format(gds=gds, cell=cell, netlist=netlist.name))
    timeout = float(config.study()["layout"]["magic_timeout_s"])
    with runlog.timed("magic"):
        try:
            proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                                  cwd=run_dir, capture_output=True, text=True, timeout=timeout,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as exc:
            raise ExtractError(f"magic timed out after {timeout} s on {gds.name}") from exc
    log = proc.stdout + proc.stderr
    (run_dir / "magic.log").write_text(log)
    return {"netlist": netlist.read_text() if netlist.is_file() else None, "log": log,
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


def parse_netlist(text: str | None, sub: str, nets: tuple[str, ...] = layout.NETS) -> dict:
    """Parse ext2spice capacitor lines into {"ground": {net: F}, "coupling": {"X-Y": F}} (sorted).

    Every non-comment line must be a capacitor line; each net in nets must appear; the substrate
    node must be $SUB (or $SUB without its trailing '!'). Anything else raises ExtractError."""
    if text is None:
        raise ExtractError("Magic wrote no netlist")
    tech = config.study()["kit"]["name"]
    lines = text.splitlines()
    if not lines or not re.search(rf"technology:\s*{re.escape(tech)}\b", lines[0]):
        raise ExtractError(f"netlist header does not name technology {tech}: {lines[:1]}")
    sub_names = {sub, sub.rstrip("!")}
    caps: list[tuple[str, str, float]] = []
    for ln in lines[1:]:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower() == ".end":
            continue
        parts = s.split()
        if len(parts) != 4 or not parts[0].upper().startswith("C"):
            raise ExtractError(f"unparsed netlist line: {ln!r}")
        caps.append((parts[1], parts[2], _value_f(parts[3])))
    if not caps:
        raise ExtractError("netlist holds no capacitors")
    seen = {n for a, b, _ in caps for n in (a, b)}
    for net in nets:
        if net not in seen:
            raise ExtractError(f"net '{net}' missing from Magic's netlist (label dropped or not drawn)")
    unknown = seen - set(nets) - sub_names
    if unknown:
        raise ExtractError(f"netlist names nodes that are neither labelled nets nor $SUB: {sorted(unknown)}")
    ground = {n: 0.0 for n in nets}
    coupling = {f"{a}-{b}": 0.0 for i, a in enumerate(nets) for b in nets[i + 1:]}
    order = {n: i for i, n in enumerate(nets)}
    for a, b, c in sorted(caps):
        if a in sub_names and b in sub_names:
            raise ExtractError(f"capacitor from substrate to substrate: {a} {b}")
        if a in sub_names or b in sub_names:
            ground[b if a in sub_names else a] += c
        else:
            x, y = sorted((a, b), key=order.get)
            if x == y:
                raise ExtractError(f"capacitor from a net to itself: {a}")
            coupling[f"{x}-{y}"] += c
    return {"ground": dict(sorted(ground.items())), "coupling": dict(sorted(coupling.items()))}


def extract_gds(gds: Path, cell: str, run_dir: Path, nets: tuple[str, ...] = layout.NETS) -> dict:
    """Magic run + log check + parse. Returns {"ground": {net: F}, "coupling": {pair: F}, "sub": $SUB}."""
    res = run_magic(gds, cell, run_dir)
    sub = check_log(res["log"], Path(gds).name)
    parsed = parse_netlist(res["netlist"], sub, nets)
    parsed["sub"] = sub
    return parsed


def per_length(parsed: dict, length_um: float) -> dict:
    """Farads per net (pair) to aF/um over the drawn length."""
    return {"cg_af_um": {k: v / 1e-18 / length_um for k, v in parsed["ground"].items()},
            "cm_af_um": {k: v / 1e-18 / length_um for k, v in parsed["coupling"].items()}}


@functools.cache
def structure_caps_one(s: layout.Structure) -> dict:
    """Magic's extraction of one committed structure GDS (one Magic run, about 0.3 s), per unit length."""
    gds = layout.committed_path(s)
    parsed = extract_gds(gds, s.name.upper(), paths.build_dir() / "extract" / s.name)
    pl = per_length(parsed, s.length_um)
    return {"cg_af_um": pl["cg_af_um"], "cm_af_um": pl["cm_af_um"], "length_um": s.length_um,
            "width_um": s.width_um, "space_um": s.space_um, "gds": gds.name, "sub": parsed["sub"]}


def structure_caps() -> dict[tuple[int, float], dict]:
    """All structures of the spine's layer and surrounding (spacings x lengths), {(spacing multiple, length): caps}."""
    return {(s.spacing_multiple, s.length_um): structure_caps_one(s) for s in layout.structures()}


def spine_caps() -> dict[int, dict]:
    """Magic's extraction of the committed spine GDS files (spine length), per spacing multiple:
    {"cg_af_um": {"A","V","B"}, "cm_af_um": {"A-V","V-B","A-B"}, "length_um", "width_um", "space_um",
    "gds" (file name), "sub" ($SUB)}. One Magic run per structure (about 0.3 s each), memoised."""
    return {s.spacing_multiple: structure_caps_one(s) for s in layout.spine_structures()}
