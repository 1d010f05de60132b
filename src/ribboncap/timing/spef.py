"""The one SPEF writer (IEEE 1481 names) and a small reader for checking what was written.

The spine's victim, aggressor and clock-wire nets are written as N-segment RC ladders (N = [spine]
ladder_segments). Each ladder has N+1 nodes: node 0 is the driver pin, node N the load pin (or port),
nodes 1..N-1 are internal (`net:k`). Each segment carries R/N; the ground capacitance is spread as
in a chain of N pi sections: C/(2N) on nodes 0 and N, C/N on the others (ladder_weights). Coupling
capacitance between two ladders of the same N is spread the same way, node k to node k, and each
coupling cap is listed in BOTH nets' *CAP sections (OpenSTA sees a coupling cap listed in one net's
*CAP only from that net).

Units (*T_UNIT, *C_UNIT, *R_UNIT) follow the kit Liberty header passed in (liberty_io.Header).
Notes (what the values are, which terms are absent) are written as `//` comment lines after the header.

Where a capacitance method's numbers enter: compose() turns one method's line caps at one geometry
corner (capcompare.line_caps: lines A, V, B of a structure, per unit length) into the spine's nets,
by one rule (the only place it is written):

- data victim (line V): ground = Cg V + Cm V-B (line B is a quiet line held by its driver and not in
  the design), coupling to the aggressor = Cm A-V;
- aggressor (line A): ground = Cg A + Cm A-B;
- clock wire clk_w (line V of a second structure of the same layer, surrounding, length and spacing,
  whose neighbours are quiet lines not in the design): ground = Cg V + Cm A-V + Cm V-B.

A term the method gives none for (None) adds nothing: it is left out, never written as 0, and the
SPEF's notes name it. Magic gives none for Cm A-B (its extraction tech couples facing edges only, so it
reports no coupling between second neighbours): the SPEF made from Magic's line caps has the aggressor's
ground Cg A alone, and its notes say so (`aggressor ground C = Cg A` and `not given by the method, so left
out (not written as 0): Cm A-B`). For the spine's Metal2 lines over the substrate at 1x the 2-D field
solution puts that coupling at 13.8 aF/um, against Magic's Cg A of 40.1 aF/um (the report's independent
check, made by `ribboncap run`). The formula methods give none for Cm A-B either; only the field
solution's SPEF carries it.

R per length is the corner's (Geometry.r_ohm_per_um). spine_wires() makes the whole-line ladders
(per-unit-length value x length) for write().
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from ribboncap.inputs.liberty_io import Header


class SpefError(ValueError):
    pass


# Units a SPEF header may name (IEEE 1481), in SI.
_T_UNITS = {"NS": 1e-9, "PS": 1e-12}
_C_UNITS = {"PF": 1e-12, "FF": 1e-15}
_R_UNITS = {"KOHM": 1e3, "OHM": 1.0}
_L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}


def _unit(si: float, table: dict[str, float]) -> tuple[float, str]:
    """A SPEF unit (multiplier, name) equal to `si`: the largest named unit not above it."""
    if not (si > 0 and math.isfinite(si)):
        raise SpefError(f"unit {si} is not a positive number")
    for name, scale in sorted(table.items(), key=lambda kv: -kv[1]):
        if scale <= si * (1 + 1e-12):
            return si / scale, name
    name, scale = min(table.items(), key=lambda kv: kv[1])
    return si / scale, name


@dataclass(frozen=True)
class Wire:
    """One net as an RC ladder. driver/load are SPEF node names: `inst:pin` or a port name."""
    net: str
    driver: str
    driver_dir: str          # I, O or B (direction of the pin or port as seen from the net)
    load: str
    load_dir: str
    r_ohm: float             # whole-line resistance
    cg_f: float              # whole-line capacitance to ground
    driver_cell: str = ""    # *D cell of an instance pin (optional)
    load_cell: str = ""


@dataclass(frozen=True)
class Coupling:
    net_a: str
    net_b: str
    cm_f: float              # whole-line coupling capacitance between the two ladders


@dataclass(frozen=True)
class Lumped:
    """A net without wire parasitics: its pins only, and zero capacitance."""
    net: str
    conns: tuple[tuple[str, str], ...]   # (node, dir)


def ladder_weights(n: int) -> list[float]:
    """Share of a line's capacitance on each of the N+1 ladder nodes (pi sections); sums to 1."""
    if n < 1:
        raise SpefError(f"ladder needs at least one segment, got {n}")
    return [0.5 / n if k in (0, n) else 1.0 / n for k in range(n + 1)]


def ladder_nodes(w: Wire, n: int) -> list[str]:
    return [w.driver] + [f"{w.net}:{k}" for k in range(1, n)] + [w.load]


def _is_port(node: str) -> bool:
    return ":" not in node


def write(design: str, wires: list[Wire], couplings: list[Coupling], segments: int, header: Header,
          lumped: list[Lumped] = (), program: str = "ribboncap", notes: tuple[str, ...] | list[str] = ()) -> str:
    """SPEF text. Values are written in the units of `header` (its time, capacitance, resistance);
    each note is written as a `//` comment line after the header."""
    if not wires:
        raise SpefError("no nets to write")
    by_net = {w.net: w for w in wires}
    if len(by_net) != len(wires):
        raise SpefError("a net is given twice")
    for c in couplings:
        for net in (c.net_a, c.net_b):
            if net not in by_net:
                raise SpefError(f"coupling to unknown net {net}")
        if c.net_a == c.net_b:
            raise SpefError("coupling of a net to itself")
    for x in [w.r_ohm for w in wires] + [w.cg_f for w in wires] + [c.cm_f for c in couplings]:
        if not (math.isfinite(x) and x >= 0):
            raise SpefError(f"value {x} is not a finite non-negative number")
    tm, tn = _unit(header.time_s, _T_UNITS)
    cmul, cn = _unit(header.cap_f, _C_UNITS)
    rmul, rn = _unit(header.resistance_ohm, _R_UNITS)
    c_scale = header.cap_f
    r_scale = header.resistance_ohm
    wts = ladder_weights(segments)
    nodes = {w.net: ladder_nodes(w, segments) for w in wires}

    ports: dict[str, str] = {}
    for w in wires:
        for node, dr in ((w.driver, w.driver_dir), (w.load, w.load_dir)):
            if _is_port(node):
                ports[node] = "I" if dr == "O" else ("O" if dr == "I" else "B")
    for lp in lumped:
        for node, dr in lp.conns:
            if _is_port(node):
                ports[node] = "I" if dr == "O" else ("O" if dr == "I" else "B")

    out = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "0"',
        f'*VENDOR "{program}"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT {tm:g} {tn}",
        f"*C_UNIT {cmul:g} {cn}",
        f"*R_UNIT {rmul:g} {rn}",
        "*L_UNIT 1 HENRY",
        "",
    ]
    for note in notes:
        for ln in str(note).splitlines():
            out.append(f"// {ln}")
    out += ["", "*PORTS"]
    for p in sorted(ports):
        out.append(f"{p} {ports[p]}")
    out.append("")

    for w in wires:
        ground = [w.cg_f * f for f in wts]
        coup = []   # (this node, other node, value)
        for c in couplings:
            if w.net in (c.net_a, c.net_b):
                other = c.net_b if c.net_a == w.net else c.net_a
                for k, f in enumerate(wts):
                    coup.append((nodes[w.net][k], nodes[other][k], c.cm_f * f))
        total = sum(ground) + sum(v for _, _, v in coup)
        out.append(f"*D_NET {w.net} {total / c_scale:.9g}")
        out.append("*CONN")
        for node, dr, cell in ((w.driver, w.driver_dir, w.driver_cell), (w.load, w.load_dir, w.load_cell)):
            if _is_port(node):
                out.append(f"*P {node} {ports[node]}")
            else:
                out.append(f"*I {node} {dr}" + (f" *D {cell}" if cell else ""))
        out.append("*CAP")
        i = 1
        for node, v in zip(nodes[w.net], ground):
            out.append(f"{i} {node} {v / c_scale:.9g}")
            i += 1
        for a, b, v in coup:
            out.append(f"{i} {a} {b} {v / c_scale:.9g}")
            i += 1
        out.append("*RES")
        nl = nodes[w.net]
        for k in range(segments):
            out.append(f"{k + 1} {nl[k]} {nl[k + 1]} {w.r_ohm / segments / r_scale:.9g}")
        out.append("*END")
        out.append("")
    for lp in lumped:
        out.append(f"*D_NET {lp.net} 0")
        out.append("*CONN")
        for node, dr in lp.conns:
            out.append(f"*P {node} {ports[node]}" if _is_port(node) else f"*I {node} {dr}")
        out.append("*END")
        out.append("")
    return "\n".join(out)


# the composition rule: net -> terms of capcompare.line_caps summed into its ground capacitance
GROUND_TERMS = {
    "victim": (("cg", "V"), ("cm", "V-B")),
    "aggressor": (("cg", "A"), ("cm", "A-B")),
    "clock": (("cg", "V"), ("cm", "A-V"), ("cm", "V-B")),
}
COUPLING_TERM = ("cm", "A-V")      # victim to aggressor
_NO_NONE = {("cg", "A"), ("cg", "V")}   # a method must give these


def _term_name(term: tuple[str, str]) -> str:
    return f"{'Cg' if term[0] == 'cg' else 'Cm'} {term[1]}"


@dataclass(frozen=True)
class SpineValues:
    """Per-unit-length values (aF/um; R in ohm/um) of the spine's nets from one method's line caps at one
    geometry corner, by the composition rule (compose)."""
    r_ohm_um: float
    cg_victim: float
    cg_agg: float
    cm: float | None              # victim-aggressor coupling; None: the method gives none (none written)
    cg_clock: float
    terms: dict                   # net -> names of the terms summed into its ground C
    absent: tuple                 # names of the terms the method gives none for (left out)
    note: str = ""

    def wire_c_af_um(self, net: str) -> float:
        """The wire C OpenSTA holds for a net (coupling grounded at 1x): ground plus coupling, aF/um."""
        cm = 0.0 if self.cm is None else self.cm     # no coupling cap: nothing to add
        if net == "victim":
            return self.cg_victim + cm
        if net == "aggressor":
            return self.cg_agg + cm
        if net == "clock":
            return self.cg_clock
        raise SpefError(f"unknown net role {net!r}")

    def notes(self) -> list[str]:
        out = [f"{net} ground C = " + " + ".join(names) for net, names in self.terms.items()]
        out.append("victim-aggressor coupling = " + ("Cm A-V" if self.cm is not None else
                                                     "none (the method gives no Cm A-V): no coupling cap written"))
        if self.absent:
            out.append("not given by the method, so left out (not written as 0): " + ", ".join(self.absent))
        if self.note:
            out.append(f"source: {self.note}")
        return out


def _value(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise SpefError(f"{what}: not a number ({x!r})")
    v = float(x)
    if not (math.isfinite(v) and v >= 0):
        raise SpefError(f"{what}: {v} is not a finite non-negative number")
    return v


def compose(line_caps: dict) -> SpineValues:
    """The composition rule (module docstring) applied to one result of capcompare.line_caps. A missing
    key, a missing Cg of line A or V, or a value that is not a finite non-negative number raises."""
    try:
        cg, cm, geom = line_caps["cg_af_um"], line_caps["cm_af_um"], line_caps["geometry"]
    except (KeyError, TypeError) as e:
        raise SpefError(f"line caps: missing {e}") from None
    vals: dict = {}
    for kind, table, keys in (("cg", cg, ("A", "V", "B")), ("cm", cm, ("A-V", "V-B", "A-B"))):
        for k in keys:
            if k not in table:
                raise SpefError(f"line caps: no {_term_name((kind, k))} entry")
            x = table[k]
            if x is None:
                if (kind, k) in _NO_NONE:
                    raise SpefError(f"line caps: {_term_name((kind, k))} not given")
                vals[(kind, k)] = None
            else:
                vals[(kind, k)] = _value(x, _term_name((kind, k)))
    r = _value(geom.r_ohm_per_um, "R per um")
    used = {net: tuple(tm for tm in terms if vals[tm] is not None) for net, terms in GROUND_TERMS.items()}
    ground = {net: sum(vals[tm] for tm in tms) for net, tms in used.items()}
    absent = tuple(_term_name(tm) for tm in sorted({tm for terms in GROUND_TERMS.values() for tm in terms}
                                                   | {COUPLING_TERM}) if vals[tm] is None)
    return SpineValues(r, ground["victim"], ground["aggressor"], vals[COUPLING_TERM], ground["clock"],
                       {net: tuple(_term_name(tm) for tm in tms) for net, tms in used.items()}, absent,
                       str(line_caps.get("note", "")))


def spine_wires(design, vals: SpineValues, length_um: float) -> tuple[list[Wire], list[Coupling]]:
    """Victim (driver X -> ff2 D), aggressor (inverter Y -> output port) and clock wire (clock driver X ->
    ff2 CLK) ladders of equal length and R per length, from composed per-unit-length values; the victim
    and aggressor are coupled by Cm per unit length where the method gives one (else no coupling)."""
    length = _value(length_um, "length")
    af = 1e-18
    d = design
    r = vals.r_ohm_um * length
    victim = Wire(d.victim, f"{d.drv_v}:{d.drv_out}", "O", f"{d.ff2}:{d.flop_d}", "I",
                  r, vals.cg_victim * af * length, d.driver, d.flop)
    agg = Wire(d.agg_out, f"{d.drv_a}:{d.agg_out_pin}", "O", d.agg_out, "I",
               r, vals.cg_agg * af * length, d.agg_driver, "")
    clock = Wire(d.clk_w, f"{d.drv_clk}:{d.clk_drv_out}", "O", f"{d.ff2}:{d.flop_clk}", "I",
                 r, vals.cg_clock * af * length, d.clk_driver, d.flop)
    coups = [] if vals.cm is None else [Coupling(d.victim, d.agg_out, vals.cm * af * length)]
    return [victim, agg, clock], coups


# ---------------------------------------------------------------- reader (for checks of written files)

@dataclass
class NetParasitics:
    total: float = math.nan                      # the *D_NET total, in the file's C unit
    conns: list = field(default_factory=list)
    ground: dict = field(default_factory=dict)   # node -> C
    coupling: list = field(default_factory=list)  # (node, other node, C)
    res: list = field(default_factory=list)      # (node, node, R)


@dataclass
class Spef:
    design: str
    units: dict                                  # T/C/R unit in SI
    ports: dict
    nets: dict                                   # net -> NetParasitics

    def cap_sum(self, net: str) -> float:
        n = self.nets[net]
        return sum(n.ground.values()) + sum(v for _, _, v in n.coupling)


_UNIT_RE = re.compile(r"^\*([TCRL])_UNIT\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def read(text: str) -> Spef:
    """Parse a SPEF written by write(). Anything missing or unparsed raises SpefError."""
    if not text.strip():
        raise SpefError("empty SPEF")
    if not text.lstrip().startswith("*SPEF"):
        raise SpefError("no *SPEF line")
    m = re.search(r'^\*DESIGN\s+"([^"]*)"', text, re.MULTILINE)
    if not m:
        raise SpefError("no *DESIGN line")
    design = m.group(1)
    tables = {"T": _T_UNITS, "C": _C_UNITS, "R": _R_UNITS, "L": _L_UNITS}
    units = {}
    for kind, mul, name in _UNIT_RE.findall(text):
        if name.upper() not in tables[kind]:
            raise SpefError(f"unknown {kind} unit {name}")
        units[kind] = float(mul) * tables[kind][name.upper()]
    for kind in "TCR":
        if kind not in units:
            raise SpefError(f"no *{kind}_UNIT line")
    ports: dict = {}
    nets: dict = {}
    section = None
    cur: NetParasitics | None = None
    for raw in text.splitlines():
        line = raw.split("//")[0].strip()
        if not line:
            continue
        tok = line.split()
        head = tok[0]
        if head == "*PORTS":
            section = "ports"
            continue
        if head == "*D_NET":
            if cur is not None:
                raise SpefError(f"*D_NET {tok[1]} begins before the last net's *END")
            if len(tok) != 3:
                raise SpefError(f"unparsed line: {line}")
            cur = NetParasitics(total=_num(tok[2], line))
            nets[tok[1]] = cur
            section = "net"
            continue
        if head in ("*CONN", "*CAP", "*RES"):
            if cur is None:
                raise SpefError(f"{head} outside a *D_NET")
            section = head
            continue
        if head == "*END":
            if cur is None:
                raise SpefError("*END outside a *D_NET")
            cur = None
            section = None
            continue
        if section == "ports":
            if head.startswith("*"):
                section = None
            else:
                if len(tok) < 2:
                    raise SpefError(f"unparsed port line: {line}")
                ports[tok[0]] = tok[1]
                continue
        if head.startswith("*") and section not in ("*CONN",):
            continue   # header lines
        if section == "*CONN":
            if head in ("*P", "*I"):
                cur.conns.append((head, tok[1], tok[2]))
            elif head != "*N":
                raise SpefError(f"unparsed *CONN line: {line}")
        elif section == "*CAP":
            if len(tok) == 3:
                cur.ground[tok[1]] = cur.ground.get(tok[1], 0.0) + _num(tok[2], line)
            elif len(tok) == 4:
                cur.coupling.append((tok[1], tok[2], _num(tok[3], line)))
            else:
                raise SpefError(f"unparsed *CAP line: {line}")
        elif section == "*RES":
            if len(tok) != 4:
                raise SpefError(f"unparsed *RES line: {line}")
            cur.res.append((tok[1], tok[2], _num(tok[3], line)))
        elif section == "net":
            raise SpefError(f"unparsed line in a net: {line}")
    if cur is not None:
        raise SpefError("last *D_NET has no *END")
    if not nets:
        raise SpefError("SPEF has no *D_NET")
    sp = Spef(design, units, ports, nets)
    pairs: dict = {}
    for name, n in nets.items():
        if not math.isclose(sp.cap_sum(name), n.total, rel_tol=1e-6, abs_tol=1e-12):
            raise SpefError(f"net {name}: *CAP entries sum to {sp.cap_sum(name):.9g}, *D_NET total {n.total:.9g}")
        for a, b, v in n.coupling:
            pairs.setdefault(frozenset((a, b)), []).append((name, v))
    for pair, seen in pairs.items():
        if len(seen) != 2 or seen[0][0] == seen[1][0] or not math.isclose(seen[0][1], seen[1][1], rel_tol=1e-9):
            raise SpefError(f"coupling {' - '.join(sorted(pair))} not listed once in each of two nets ({seen})")
    return sp


def _num(s: str, line: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise SpefError(f"not a number '{s}' in: {line}") from None
    if not math.isfinite(v):
        raise SpefError(f"not finite '{s}' in: {line}")
    return v


def check_ladders(sp: Spef, wires: list[Wire], couplings: list[Coupling], segments: int,
                  rel: float = 1e-6) -> None:
    """A read SPEF holds exactly the given ladders: totals, per-net sums, each coupling in both nets,
    R sums and segment counts. Any difference raises SpefError."""
    cs = sp.units["C"]
    rs = sp.units["R"]
    for w in wires:
        if w.net not in sp.nets:
            raise SpefError(f"net {w.net} missing")
        n = sp.nets[w.net]
        if not n.ground and not n.coupling:
            raise SpefError(f"net {w.net}: no *CAP entries")
        if len(n.res) != segments:
            raise SpefError(f"net {w.net}: {len(n.res)} resistors, expected {segments}")
        cm = sum(c.cm_f for c in couplings if w.net in (c.net_a, c.net_b))
        expect_total = w.cg_f + cm
        got_ground = sum(n.ground.values()) * cs
        got_coup = sum(v for _, _, v in n.coupling) * cs
        got_r = sum(v for _, _, v in n.res) * rs
        for what, got, exp in (("ground C", got_ground, w.cg_f), ("coupling C", got_coup, cm),
                               ("total", n.total * cs, expect_total),
                               ("sum of *CAP", sp.cap_sum(w.net) * cs, expect_total), ("R", got_r, w.r_ohm)):
            if not math.isclose(got, exp, rel_tol=rel, abs_tol=1e-24):
                raise SpefError(f"net {w.net}: {what} {got:.6g} against {exp:.6g}")
    for c in couplings:
        a = {frozenset((x, y)): v for x, y, v in sp.nets[c.net_a].coupling}
        b = {frozenset((x, y)): v for x, y, v in sp.nets[c.net_b].coupling}
        if not a or a.keys() != b.keys() or any(not math.isclose(a[k], b[k], rel_tol=rel) for k in a):
            raise SpefError(f"coupling {c.net_a}-{c.net_b} not listed in both nets alike")
