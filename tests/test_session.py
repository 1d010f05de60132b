"""ngspice sessions (decks.session): values from a long-lived `ngspice -p` agree with `ngspice -b` of each run's
written deck, on a deck of every deck template (KINDS names the templates each kind's decks are filled from, and a
test fails on a template no kind renders) and on every run of one whole constraint search; every failure fails its
run alone and restarts the session; the kit's .spiceinit is the one read."""
import copy
import shutil
import threading
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import pytest

import ribboncap
import spinewires
from test_bench import synthetic_caps

from ribboncap import runlog
from ribboncap.decks import bench, ngspice, session
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import pin_capacitance, pincap, responses, tie_cells
from ribboncap.liberty import sign_check as sc
from ribboncap.timing import pathsim, verilog

FF = "sg13g2_dfrbp_1"
SETUP_RISE = cs.Arc("setup_rising", "rise_constraint", "D", "CLK")


def _constraint_decks() -> list[str]:
    i1, i2 = cs.index_grid("typ", SETUP_RISE)
    return [cs.deck(FF, SETUP_RISE, "typ", i1[1], i2[1], x)[0] for x in (40e-12, 140e-12)]


def _delay_deck(cell: str, related: str | None = None) -> str:
    slews, loads = ch.grid("typ", cell)
    return ch.deck(cell, "typ", slews[1], loads[:2], related=related, settle_s=1e-9)


def _path_deck() -> str:
    design = verilog.design()
    return pathsim.deck(design, *spinewires.wires(design), 10, "typ", liberty_io.kit_header("typ"), "t")


# The sign check's deck of each of its seven kinds (sign_check.kind_of gives the template of an arc), run as
# sign_check.run runs it: the arc's reference offset, with the kind's optional measures.
SIGN_ARCS = {
    "sign_setup.sp": SETUP_RISE,
    "sign_hold.sp": cs.Arc("hold_rising", "rise_constraint", "D", "CLK"),
    "sign_recovery.sp": cs.Arc("recovery_rising", "rise_constraint", "RESET_B", "CLK"),
    "sign_removal.sp": cs.Arc("removal_rising", "rise_constraint", "RESET_B", "CLK"),
    "sign_mpw_clk_high.sp": cs.Arc("min_pulse_width", "rise_constraint", "CLK", "CLK"),
    "sign_mpw_clk_low.sp": cs.Arc("min_pulse_width", "fall_constraint", "CLK", "CLK"),
    "sign_mpw_reset_low.sp": cs.Arc("min_pulse_width", "fall_constraint", "RESET_B", "RESET_B"),
}


def _sign_decks(template: str) -> tuple[list[str], frozenset[str]]:
    arc = SIGN_ARCS[template]
    assert arc in cs.arcs_of(FF), arc
    k = sc.kind_of(FF, arc)
    assert k.template == template, f"{arc.name}: sign_check renders {k.template}, not {template}"
    return [sc.deck(sc.plan(FF, arc, "typ", sc.settled_offset(FF, arc, "typ"), "ref"))], k.optional


@dataclass(frozen=True)
class Kind:
    """A kind of deck: the template files (by name) its decks are filled from, and its builder: (the decks, in
    the order they run, and the optional measures their runs are given)."""
    templates: tuple[str, ...]
    build: Callable[[], tuple[list[str], frozenset[str]]]


def _plain(*builders: Callable[[], str]) -> Callable[[], tuple[list[str], frozenset[str]]]:
    return lambda: ([b() for b in builders], frozenset())


KINDS: dict[str, Kind] = {
    "delay_and_transition": Kind(("char_ff.sp", "char_ff_load.sp"), _plain(lambda: _delay_deck(FF, "CLK"))),
    "comb_delay": Kind(("char_comb.sp", "char_comb_load.sp"),
                       _plain(lambda: _delay_deck("sg13g2_inv_1"), lambda: _delay_deck("sg13g2_nand2_1"))),
    "clear": Kind(("char_clear.sp", "char_clear_load.sp"), _plain(lambda: _delay_deck(FF, "RESET_B"))),
    # two runs of one arc at one point, the second altered (the constraint runs' optional measure: t_out)
    "constraint": Kind(("char_constraint.sp",), lambda: (_constraint_decks(), frozenset({"t_out"}))),
    "pin_capacitance": Kind(("char_ac.sp", "char_ac_bias.sp"),
                            _plain(lambda: pincap.ac_deck(FF, "D", [0.0, 0.6], "typ"))),
    "pin_charge": Kind(("char_qcap.sp",), _plain(lambda: pin_capacitance.qcap_deck(FF, "D", "typ"))),
    "tie": Kind(("char_tie.sp",), _plain(lambda: tie_cells.tie_deck("sg13g2_tiehi", "typ"))),
    "simulated_response": Kind(("char_sense_ff.sp",), _plain(lambda: responses.sense_ff_deck(FF, "typ")[0])),
    # nand2_1 with B at its side level: the deck with the crossing measures
    "comb_response": Kind(("char_sense_comb.sp",), _plain(lambda: responses.sense_comb_deck(
        "sg13g2_nand2_1", "A", ch.COMB["sg13g2_nand2_1"].side_level, "typ"))),
    "crosstalk_bench": Kind(("xtalk_bench.sp",), _plain(lambda: bench.deck(synthetic_caps(), "rise_opposite_edge"))),
    "path": Kind(("path_spine.sp",), _plain(_path_deck)),
    **{t.removesuffix(".sp"): Kind((t,), lambda t=t: _sign_decks(t)) for t in SIGN_ARCS},
}

# Deck templates whose decks a session does not take (a .control block or more than one analysis: split_deck
# gives None), each with its reason; their decks run as `ngspice -b`. None today: every template's deck has
# exactly one analysis line and no .control block.
BATCH_ONLY: dict[str, str] = {}

# The stages' template folders, and the files in them that are not ngspice decks.
TEMPLATE_FOLDERS = [Path(ribboncap.__file__).parent / stage / "templates" for stage in ("liberty", "decks", "timing")]
NOT_DECKS = {"sta_run.tcl": "the OpenSTA script of a timing run", "sta_sdf.tcl": "the OpenSTA script that writes SDF"}


def _texts(values: dict) -> dict[str, str | None]:
    return {k: None if v is None else v.text for k, v in values.items()}


def _batch_values(sp: Path, deck: str, optional: frozenset[str]) -> dict[str, str | None]:
    code, out = ngspice.run_batch(sp)
    ngspice.check_output(sp, code, out, optional)
    return _texts(ngspice.parse_measures(out, ngspice.meas_names(deck), optional))


def test_every_deck_template_is_rendered_by_a_kind():
    """The file names in the template folders of liberty/, decks/ and timing/ equal the templates KINDS names
    plus the files named as not decks (NOT_DECKS): a new template with no deck in
    test_session_agrees_with_batch_on_every_deck_kind fails here. BATCH_ONLY names templates only."""
    names = [p.name for folder in TEMPLATE_FOLDERS for p in folder.iterdir() if p.is_file()]
    assert len(names) == len(set(names)), "two template folders hold a file of the same name"
    covered = [t for k in KINDS.values() for t in k.templates]
    assert len(covered) == len(set(covered)), "a template is named by two kinds"
    assert set(names) - set(NOT_DECKS) == set(covered)
    assert set(NOT_DECKS) <= set(names) and not set(NOT_DECKS) & set(covered)
    assert set(BATCH_ONLY) <= set(covered)


@pytest.mark.parametrize("kind", list(KINDS))
def test_session_agrees_with_batch_on_every_deck_kind(tmp_path, kind):
    """Each kind's decks run one after another in a session (a new circuit is sourced; a run of the circuit the
    session holds, as the constraint kind's second run, alters its sources and is not sourced again); each run's
    values, as printed, equal those of `ngspice -b` of the deck it wrote. A deck a session does not take is one
    of a template BATCH_ONLY names, and no other."""
    decks, optional = KINDS[kind].build()
    batch_only = any(t in BATCH_ONLY for t in KINDS[kind].templates)
    compared, altered, previous = 0, 0, None
    for i, text in enumerate(decks):
        parts = session.split_deck(text)
        assert (parts is None) == batch_only, f"{kind}: a session does not take deck {i}" if parts is None else \
            f"{kind}: BATCH_ONLY names its template, but a session takes deck {i}"
        folder = tmp_path / f"{kind}_{i}"
        got = _texts(ngspice.run_deck(text, folder, optional=optional))
        if parts is not None:
            s = session.last()
            if previous is not None and previous[0] == parts.circuit:
                assert s is previous[1] and s.loads == previous[2], \
                    f"{kind}: run {i} of the circuit the session held was sourced again, not altered"
                altered += 1
            previous = (parts.circuit, s, s.loads)
        assert got == _batch_values(folder / "deck.sp", text, optional), f"{kind}: deck {i}"
        compared += sum(v is not None for v in got.values())
    assert compared > 0
    assert altered == (1 if kind == "constraint" else 0)


def test_every_run_of_one_constraint_search_agrees_with_batch(tmp_path, monkeypatch):
    """One whole search (sg13g2_dfrbp_1 setup_rising rise_constraint at typ, one point, seeded 50 ps: several
    runs), in a folder of its own: every run the search made, its reference run too, printed in its session the
    values `ngspice -b` of the deck it wrote prints (as text, t_out optional, as constraint_decks.run_one runs
    them); the search's runs were one session's, and after its first run none sourced the circuit again."""
    runs: list[tuple[Path, session.Session, int, int, int | None]] = []
    run = session.Session.run

    def recorded(self, deck_path, parts):
        before = self.loads
        out = run(self, deck_path, parts)
        runs.append((Path(deck_path), self, before, self.loads, self.pid))
        return out

    monkeypatch.setattr(session.Session, "run", recorded)
    i1, i2 = cs.index_grid("typ", SETUP_RISE)
    where = "session_vs_batch"
    folder = cs._folder(FF, SETUP_RISE, "typ", (i1[1], i2[1]), "pushout", where)
    shutil.rmtree(folder, ignore_errors=True)      # the build folder of an earlier test session
    found = cs.search(FF, SETUP_RISE, "typ", i1[1], i2[1], "pushout", "copy", where, 50e-12, "near")

    steps = [r for r in runs if r[0].parent == folder]
    assert sorted(p.name for p in folder.glob("*.sp")) == sorted(r[0].name for r in steps)
    assert len(steps) == len(found.outcomes) and len(steps) >= 3, (len(steps), found.outcomes)
    first = steps[0]
    for path, s, before, after, pid in steps[1:]:
        assert s is first[1] and pid == first[4], f"{path.name}: run in another session than {first[0].name}"
        assert before == after == first[3], f"{path.name}: the circuit was sourced again, not altered"

    # the reference run: in this search (folder "ref"), or, where another search of this process ran it, the
    # run that did (its folder's ref.sp and ref.log)
    refs = [r[0] for r in runs if r[0].parent != folder]
    assert all(p.stem.startswith("ref") for p in refs), refs
    if not refs:
        refs = [cs._folder(FF, SETUP_RISE, "typ", (i1[0], i2[1]), "ref", "copy") / "ref.sp"]
    optional = frozenset({"t_out"})
    for sp in refs + [r[0] for r in steps]:
        deck = sp.read_text()
        log = sp.with_suffix(".log").read_text()
        got = _texts(ngspice.parse_measures(log, ngspice.meas_names(deck), optional))
        assert got == _batch_values(sp, deck, optional), sp.name
        assert sum(v is not None for v in got.values()) > 0


def test_a_meas_of_a_node_not_saved_reads_it_as_batch_mode_does(tmp_path):
    """Batch mode adds the vectors .meas lines read to a deck's .save set; the session does the same."""
    deck = _inverter(meas=".save v(y)\n.meas tran t_in when v(a)=0.6 rise=1\n.meas tran vmin min v(a)")
    assert session.meas_saves(session.split_deck(deck).circuit) == ["save v(y) v(a)"]
    assert session.meas_saves((".save v(x)", ".meas ac g find vdb(o,n) at=1e6", ".meas tran q max i(vdd)")) == \
        ["save v(o) v(n) i(vdd)"]
    got = _texts(ngspice.run_deck(deck, tmp_path))
    assert got == _batch_values(tmp_path / "deck.sp", deck, frozenset()) and got["t_in"] is not None
    assert session.meas_saves(session.split_deck(_inverter()).circuit) == []


def test_constraint_runs_of_one_arc_share_one_circuit():
    a, b = _constraint_decks()
    pa, pb = session.split_deck(a), session.split_deck(b)
    assert pa.circuit == pb.circuit and pa.analysis != pb.analysis and pa.pwl != pb.pwl


def test_a_deck_with_a_control_block_or_two_analyses_runs_in_batch_mode():
    deck = "* t\nR1 a 0 1k\nV1 a 0 1\n.tran 1n 2n\n.meas tran x max v(a)\n.end\n"
    assert session.split_deck(deck) is not None
    assert session.split_deck(deck.replace(".end", ".control\nrun\n.endc\n.end")) is None
    assert session.split_deck(deck.replace(".end", ".op\n.end")) is None


def test_kit_spiceinit_is_read_and_its_osdi_models_loaded():
    s = session.Session(Path(ch.paths.build_dir()) / "ngspice" / "test-spiceinit")
    s.start()
    try:
        init = (s.folder / ".spiceinit").read_text()
        assert init.startswith(kit.kit_file("spiceinit").read_text())
        out = s._exchange(["devhelp"], session.watchdog())
        assert "psp103" in out.lower(), "the kit's OSDI models (psp103) are not loaded in the session"
    finally:
        s.stop()


INVERTER = """* inverter, typ
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
${option}
VDD vdd 0 1.2
VIN a 0 PWL(0 0 100p 0 150p 1.2 1n 1.2 1.05n 0)
X1 y a vdd 0 sg13g2_inv_1
CL y 0 10f
.tran 5p 2n
.meas tran vmax max v(y)
${meas}
.end
"""


def _inverter(option: str = "", meas: str = "") -> str:
    return INVERTER.replace("${option}", option).replace("${meas}", meas)


# planted decks: each fails its run; the session is stopped and the next run starts a new one
PLANTED = {
    # more accuracy than double precision holds: "doAnalyses: TRAN:  Timestep too small"
    "timestep_too_small": (_inverter(option=".option reltol=1e-15 abstol=1e-30 vntol=1e-30 chgtol=1e-30"),
                           "Timestep too small"),
    # a crossing that never happens: "Error: measure never ..."
    "failed_measure": (_inverter(meas=".meas tran never when v(y)=5 rise=1"), "measure"),
    # a .meas of an analysis the deck does not run: no value printed for it
    "missing_measure": (_inverter(meas=".meas ac absent find vdb(y) at=1e6"), "absent"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_failure_fails_its_run_alone_and_restarts_the_session(tmp_path, case):
    deck, message = PLANTED[case]
    good = _inverter()
    first = ngspice.run_deck(good, tmp_path / "before")
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.run_deck(deck, tmp_path / "planted")
    s = session.last()
    assert s.pid is None, "the session was not stopped after a failed run"
    after = ngspice.run_deck(good, tmp_path / "after")
    assert session.last().pid is not None
    assert _texts(after) == _texts(first)
    assert not (tmp_path / "planted" / "deck.log").read_text() == "", "the failed run's output is not kept"


def test_hung_run_fails_alone_and_restarts_the_session(tmp_path, monkeypatch):
    data = copy.deepcopy(config.study())
    data["watchdog"]["ngspice_s"] = 2
    monkeypatch.setattr(config, "study", lambda: data)
    ngspice.run_deck(_inverter(), tmp_path / "before")
    endless = ("* endless\nR1 a 0 1k\nC1 a 0 1p\nI1 0 a PULSE(0 1m 0 1p 1p 1n 2n)\n.tran 1f 1\n"
               ".meas tran vmax max v(a)\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match=r"watchdog: ngspice hung for more than 2 s .*run failed"):
        ngspice.run_deck(endless, tmp_path / "hung")
    assert session.last().pid is None
    ngspice.run_deck(_inverter(), tmp_path / "after")
    assert session.last().pid is not None


def test_runs_at_once_get_sessions_of_their_own():
    parts = session.split_deck(_inverter())
    with session.lease(parts) as a, session.lease(parts) as b:
        assert a is not b and a.folder != b.folder


def test_a_run_goes_to_the_idle_session_that_holds_its_circuit():
    x, y = session.split_deck(_inverter()), session.split_deck(_inverter(option=".option gmin=1.2e-15"))
    sx, sy, blank = (session.Session(Path(f"/nonexistent/{n}")) for n in "xyb")
    sx.loaded, sy.loaded = x, y
    for idle in ([sx, sy, blank], [blank, sy, sx], [sy, blank, sx]):
        assert session.choose(idle, x) is sx and session.choose(idle, y) is sy
    assert session.choose([sy, blank], x) is blank and session.choose([blank, sy], x) is sy
    assert session.choose([], x) is None


def test_while_a_session_may_start_an_idle_one_keeps_its_circuit():
    """With room for another session (may_start), a run of a circuit no idle session holds goes to one that holds
    none, else to a new one; it takes no idle session's circuit from it. Without room: the one last given back."""
    x, y, z = (session.split_deck(_inverter(option=o)) for o in ("", ".option gmin=1.2e-15", ".option gmin=1.3e-15"))
    sx, sy, blank = (session.Session(Path(f"/nonexistent/{n}")) for n in "xyb")
    sx.loaded, sy.loaded = x, y
    for idle in ([sx, sy], [sy, sx]):
        assert session.choose(idle, z, may_start=True) is None
        assert session.choose(idle, z) is idle[-1]
        assert session.choose(idle, x, may_start=True) is sx and session.choose(idle, y, may_start=True) is sy
    for idle in ([sx, blank, sy], [blank, sy, sx], [sy, sx, blank]):
        assert session.choose(idle, z, may_start=True) is blank
    assert session.choose([], z, may_start=True) is None


def _circuits_sourced(tmp_path, monkeypatch, per_slot: int) -> tuple[int, int]:
    """Three circuits run in turn, x y z x y z, one after the other in one slot; the circuits sourced and the
    sessions made, in a process whose sessions start from none."""
    monkeypatch.setattr(session, "_idle", [])
    monkeypatch.setattr(session, "_made", {})
    monkeypatch.setattr(session, "SESSIONS_PER_SLOT", per_slot)
    monkeypatch.setattr(runlog, "workers", lambda: 1)
    decks = [_inverter(option=o) for o in ("", ".option gmin=1.2e-15", ".option gmin=1.3e-15")]
    try:
        first = [ngspice.run_deck(d, tmp_path / f"a{k}") for k, d in enumerate(decks)]
        again = [ngspice.run_deck(d, tmp_path / f"b{k}") for k, d in enumerate(decks)]
        assert [_texts(v) for v in again] == [_texts(v) for v in first]
        return sum(s.loads for s in session._idle), len(session._idle)
    finally:
        for s in session._idle:
            s.stop()


def test_sessions_beyond_the_slots_keep_their_circuits(tmp_path, monkeypatch):
    """Workers that take runs in turn in fewer slots (the corners side by side) each keep their circuit loaded:
    with room for three sessions, x y z x y z sources three circuits; with room for one, six."""
    assert _circuits_sourced(tmp_path / "room", monkeypatch, 3) == (3, 3)
    assert _circuits_sourced(tmp_path / "none", monkeypatch, 1) == (6, 1)


def test_a_new_circuit_gets_a_new_process(tmp_path):
    """Runs of one circuit stay in one ngspice process; a new circuit starts a new one (a process that sources
    circuit after circuit grows slower)."""
    ngspice.run_deck(_inverter(), tmp_path / "a")
    s = session.last()
    pid = s.pid
    ngspice.run_deck(_inverter().replace("1.05n 0)", "1.07n 0)"), tmp_path / "b")
    assert session.last() is s and s.pid == pid
    ngspice.run_deck(_inverter(option=".option gmin=1.2e-15"), tmp_path / "c")
    assert session.last().pid not in (None, pid)
    out = session.last()._exchange(["setcirc"], session.watchdog())
    assert out.count("inverter, typ") == 1, out
