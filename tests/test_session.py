"""ngspice sessions (decks.session): values from a long-lived `ngspice -p` agree with `ngspice -b` of each run's
written deck, on one deck of every kind; every failure fails its run alone and restarts the session; the kit's
.spiceinit is the one read."""
import copy
import threading
from pathlib import Path

import pytest

import spinewires
from test_bench import synthetic_caps

from ribboncap.decks import bench, ngspice, session
from ribboncap.inputs import config, kit, liberty_io
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import constraints as cs
from ribboncap.liberty import pincap, responses
from ribboncap.timing import pathsim, verilog

FF = "sg13g2_dfrbp_1"


def _constraint_decks() -> list[str]:
    arc = next(a for a in cs.arcs_of(FF) if a.timing_type == "setup_rising" and a.table == "rise_constraint")
    i1, i2 = cs.index_grid("typ", arc)
    return [cs.deck(FF, arc, "typ", i1[1], i2[1], x)[0] for x in (40e-12, 140e-12)]


def _decks() -> dict[str, list[str]]:
    slews, loads = ch.grid("typ", FF)
    design = verilog.design()
    return {
        "delay_and_transition": [ch.deck(FF, "typ", slews[1], loads[:2], related="CLK", settle_s=1e-9)],
        "constraint": _constraint_decks(),
        "pin_capacitance": [pincap.ac_deck(FF, "D", [0.0, 0.6], "typ")],
        "clear": [ch.deck(FF, "typ", slews[1], loads[:2], related="RESET_B", settle_s=1e-9)],
        "simulated_response": [responses.sense_ff_deck(FF, "typ")[0]],
        "crosstalk_bench": [bench.deck(synthetic_caps(), "rise_opposite_edge")],
        "path": [pathsim.deck(design, *spinewires.wires(design), 10, "typ", liberty_io.kit_header("typ"), "t")],
    }


def _texts(values: dict) -> dict[str, str | None]:
    return {k: None if v is None else v.text for k, v in values.items()}


def _batch_values(sp: Path, deck: str, optional: frozenset[str]) -> dict[str, str | None]:
    code, out = ngspice.run_batch(sp)
    ngspice.check_output(sp, code, out, optional)
    return _texts(ngspice.parse_measures(out, ngspice.meas_names(deck), optional))


def test_session_agrees_with_batch_on_every_deck_kind(tmp_path):
    """Each kind's decks run in one session in turn (the session sources a new circuit for each kind, and alters
    the sources for the constraint deck's second run); each run's values, as printed, equal those of `ngspice -b`
    of the deck it wrote."""
    decks = _decks()
    compared = 0
    for kind, texts in decks.items():
        for i, text in enumerate(texts):
            assert session.split_deck(text) is not None, f"{kind}: a session does not take this deck"
            folder = tmp_path / f"{kind}_{i}"
            optional = frozenset({"t_out"}) if kind == "constraint" else frozenset()
            got = _texts(ngspice.run_deck(text, folder, optional=optional))
            if kind == "constraint" and i == 0:
                first, loads = session.last(), session.last().loads
            if kind == "constraint" and i == 1:
                assert session.last() is first and first.loads == loads, \
                    "the second run of the same circuit was sourced again, not altered"
            assert got == _batch_values(folder / "deck.sp", text, optional), kind
            compared += sum(v is not None for v in got.values())
    assert compared > 0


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
