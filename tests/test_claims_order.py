"""The items a test session builds do not depend on the order its claiming tests run in.

test_built_set_is_the_same_in_both_orders runs, in two pytest sessions of their own (RIBBONCAP_BUILD set
to two folders of the test's own), every test of tests/ that claims an item with @pytest.mark.builds,
except those NOT_RUN names below, once in the order of the files and once in the reverse order, the node
ids passed explicitly; it checks that pytest ran them in the order given, that every one passed in both,
and that both sessions wrote the same built set (build/built.json "built") and the same false claims.

The two sessions run side by side, each on half of the test's cores. Run (104 tests when this was
written; one session took 70 s on 2 cores): the claiming
tests of test_area_perimeter, test_bench, test_capcompare, test_characterise (the deck test at every
corner and the pin-capacitance test at typ), test_ci, test_config_vs_spec, test_constraint_gates (the
committed sample read by OpenSTA and Yosys), test_extract, test_fault_corners, test_fault_fringe,
test_faults, test_field_section, test_geometry, test_interp, test_libcompare (the synthetic direct-gate
tests), test_liberty_io, test_liberty_writer, test_methods, test_pincap (typ), test_spef, test_sta (those
that do not need the STA stage's project Liberty), test_three_conductor and test_xtmodel. Among them,
tests that share memoised stages: the three of test_capcompare share their module fixture (one
capacitance study) and, with test_extract and test_bench, the process's Magic runs; test_bench's bench
runs and test_xtmodel's gates on Magic's caps share bench.run_batch's in-process memo (in the reverse
order test_xtmodel fills it); test_characterise's pin-capacitance test at typ and test_pincap's at typ
share characterise.pin_caps("typ"), memoised and touched at its cache boundary (trace.cached): in the
reverse order test_pincap computes it.

Not run (NOT_RUN, each with its reason): the claiming tests that need a long ngspice characterisation
(the grid tables, the constraint searches, the characterised Liberty of a corner and what reads it), the
whole flow, or the pin-capacitance tests at slow and fast (about a minute each on one core).
"""
import json
import os
import re
import subprocess
import sys

from ribboncap.inputs import paths

NOT_RUN = {
    "tests/test_characterise.py::test_tables_grow_with_load_and_are_positive": "the grid characterisation",
    "tests/test_characterise.py::test_pin_caps_all_pins_positive[slow]": "pin capacitances at slow",
    "tests/test_characterise.py::test_pin_caps_all_pins_positive[fast]": "pin capacitances at fast",
    "tests/test_constraint_gates.py::test_constraint_gates_pass": "the constraint searches",
    "tests/test_libcompare.py::test_kit_median_gate_passes": "the characterised Liberty",
    "tests/test_libcompare.py::test_direct_gate_passes": "the characterised Liberty and direct runs",
    "tests/test_libcompare.py::test_edges_and_responses_agree": "the characterised Liberty and response runs",
    "tests/test_liberty_faults.py": "characterisation of patched copies",
    "tests/test_pincap.py::test_charge_and_ac_agree[slow]": "pin capacitances and AC runs at slow",
    "tests/test_pincap.py::test_charge_and_ac_agree[fast]": "pin capacitances and AC runs at fast",
    "tests/test_report.py": "the whole flow (flow.run_all)",
    "tests/test_sta.py::test_sdf_written_and_read_back_gives_the_same_paths": "the STA stage (project Liberty)",
    "tests/test_sta.py::test_a_swapped_edge_would_fail_the_gate": "the STA stage (project Liberty)",
    "tests/test_sta.py::test_sta_path_delay_against_coupled_ngspice": "the STA stage (project Liberty)",
    "tests/test_yosys_map.py": "the characterised Liberty of every corner",
}

WATCHDOG_S = 3600          # on a hung session only: the run fails when it expires

PLUGIN = '''
import json, os


def pytest_collection_modifyitems(items):
    out = [it.nodeid for it in items if any(m.args for m in it.iter_markers("builds"))]
    with open(os.environ["RIBBONCAP_CLAIMERS"], "w") as f:
        json.dump(out, f)
'''


def _not_run(nodeid: str) -> bool:
    return any(nodeid == k or nodeid.startswith(k + "[") or nodeid.startswith(k + "::") for k in NOT_RUN)


def _env(build, **extra) -> dict:
    return dict(os.environ, RIBBONCAP_BUILD=str(build), **extra)


def claiming_tests(tmp_path) -> list[str]:
    """Node ids of every test of tests/ that claims an item, in the order pytest runs them."""
    (tmp_path / "claimers_plugin.py").write_text(PLUGIN)
    out = tmp_path / "claimers.json"
    env = _env(tmp_path / "collect_build", RIBBONCAP_CLAIMERS=str(out),
               PYTHONPATH=os.pathsep.join([str(tmp_path)] + [p for p in [os.environ.get("PYTHONPATH")] if p]))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "claimers_plugin",
                           "--collect-only", "tests"], cwd=paths.ROOT, env=env, capture_output=True, text=True,
                          timeout=WATCHDOG_S)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    return json.loads(out.read_text())


def _cpu_halves() -> list[set[int]]:
    """The cores this process may use, split in two (one session on each half); one set when there is one core."""
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < 2:
        return [set(cpus), set(cpus)]
    return [set(cpus[: len(cpus) // 2]), set(cpus[len(cpus) // 2:])]


def _sessions(runs: dict[str, tuple[object, list[str]]]) -> dict[str, tuple[str, dict, list[dict]]]:
    """Each named (build folder, node ids) run as a pytest session of its own, the sessions side by side, each
    on its half of this process's cores (its pools size themselves to it); {name: (output, built, touched)}.
    A session that outlives the watchdog on a hung run is killed and fails the test."""
    procs = {}
    for (name, (build, nodeids)), cpus in zip(runs.items(), _cpu_halves()):
        procs[name] = subprocess.Popen([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *nodeids],
                                       cwd=paths.ROOT, env=_env(build), stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True,
                                       preexec_fn=lambda c=cpus: os.sched_setaffinity(0, c))
    out = {}
    for name, proc in procs.items():
        try:
            text, _ = proc.communicate(timeout=WATCHDOG_S)
        except subprocess.TimeoutExpired:
            for p in procs.values():
                p.kill()
            raise AssertionError(f"{name}: the session outlived the watchdog ({WATCHDOG_S} s)") from None
        build = runs[name][0]
        out[name] = (text, json.loads((build / "built.json").read_text()),
                     json.loads((build / "touched.json").read_text())["tests"])
    return out


def test_not_run_names_claiming_tests(tmp_path):
    """Every NOT_RUN entry names claiming tests that exist, and what is left to run still claims items."""
    claimers = claiming_tests(tmp_path)
    for k in NOT_RUN:
        assert any(n == k or n.startswith(k + "[") or n.startswith(k + "::") for n in claimers), k
    assert len([n for n in claimers if not _not_run(n)]) >= 100


def test_built_set_is_the_same_in_both_orders(tmp_path):
    ordered = [n for n in claiming_tests(tmp_path) if not _not_run(n)]
    runs = {"file_order": (tmp_path / "file_order", ordered), "reversed": (tmp_path / "reversed", ordered[::-1])}
    sessions = {}
    for name, (text, built, touched) in _sessions(runs).items():
        ids = runs[name][1]
        ran = [t["nodeid"] for t in touched]
        assert ran == ids, f"{name}: pytest did not keep the given order"
        failed = [t["nodeid"] for t in touched if not t["passed"]]
        assert not failed, f"{name}: {failed}\n{text[-3000:]}"
        sessions[name] = built
    a, b = sessions["file_order"], sessions["reversed"]
    assert a["built"], a
    assert a["built"] == b["built"]
    assert _false(a) == _false(b)


def _false(built: dict) -> set[tuple[str, str]]:
    """(test, claimed ID) of each false claim (the messages also list what the test touched, which the
    state of the memoised stages may change)."""
    out = set()
    for msg in built["false_claims"]:
        m = re.match(r"(\S+): claims '([^']+)'", msg)
        assert m, msg
        out.add(m.groups())
    return out
