"""OpenSTA and Yosys runners: a warning or an error raises."""
import pytest

from ribboncap.decks import tools
from ribboncap.inputs import kit, paths


def test_sta_reads_kit_liberty_quietly(tmp_path):
    out = tools.run_sta(f"read_liberty {kit.liberty_path('typ')}\nputs done_ok\nexit\n", tmp_path)
    assert "done_ok" in out


def test_sta_warning_raises(tmp_path):
    lib = tmp_path / "w.lib"
    lib.write_text('library (w) { time_unit : "1ns"; capacitive_load_unit (1,pf);\n'
                   ' cell (c) { area : 1; pin (A) { direction : input; capacitance : 0.001; }\n'
                   ' pin (Y) { direction : output; function : "B"; } } }\n')
    with pytest.raises(tools.ToolError):
        tools.run_sta(f"read_liberty {lib}\nexit\n", tmp_path)


def test_sta_error_raises(tmp_path):
    with pytest.raises(tools.ToolError):
        tools.run_sta("read_liberty /nonexistent/x.lib\nexit\n", tmp_path)


def test_yosys_warning_raises(tmp_path):
    (tmp_path / "t.v").write_text("module t(input a, output y); assign y = b; endmodule\n")
    with pytest.raises(tools.ToolError):
        tools.run_yosys("read_verilog t.v\nhierarchy -top t\nproc\n", tmp_path)


def test_yosys_quiet_run(tmp_path):
    (tmp_path / "t.v").write_text("module t(input a, output y); assign y = ~a; endmodule\n")
    tools.run_yosys("read_verilog t.v\nhierarchy -top t\nproc\nopt\n", tmp_path)


def _tiny_watchdog(monkeypatch, key):
    import copy
    from ribboncap.inputs import config
    data = copy.deepcopy(config.study())
    data["watchdog"][key] = 1
    monkeypatch.setattr(config, "study", lambda: data)


def test_watchdog_fails_a_hung_opensta(tmp_path, monkeypatch):
    _tiny_watchdog(monkeypatch, "sta_s")
    with pytest.raises(tools.ToolError, match=r"watchdog: sta hung for more than 1 s .*run failed"):
        tools.run_sta("while {1} {}\nexit\n", tmp_path, "loop")


def test_watchdog_fails_a_hung_yosys(tmp_path, monkeypatch):
    # a stand-in yosys that starts a child and waits on it: the whole process group is killed
    _tiny_watchdog(monkeypatch, "yosys_s")
    fake = tmp_path / "fake_yosys"
    fake.write_text("#!/bin/sh\nsleep 30\n")
    fake.chmod(0o755)
    real = kit.tool
    monkeypatch.setattr(kit, "tool", lambda name: str(fake) if name == "yosys" else real(name))
    with pytest.raises(tools.ToolError, match=r"watchdog: yosys hung for more than 1 s .*run failed"):
        tools.run_yosys("help\n", tmp_path)


def test_yosys_tmpdir_is_short_and_removed(tmp_path, monkeypatch):
    # TMPDIR for Yosys: a folder of its own under tempfile.gettempdir(), gone after the run
    import tempfile
    seen = tmp_path / "seen"
    fake = tmp_path / "fake_yosys"
    fake.write_text(f"#!/bin/sh\necho \"$TMPDIR\" > {seen}\ntest -d \"$TMPDIR\"\n")
    fake.chmod(0o755)
    real = kit.tool
    monkeypatch.setattr(kit, "tool", lambda name: str(fake) if name == "yosys" else real(name))
    tools.run_yosys("help\n", tmp_path / "run")
    used = seen.read_text().strip()
    assert used.startswith(tempfile.gettempdir() + "/ys")
    assert not __import__("os").path.exists(used)


# A tool that prints a byte that is not UTF-8 (as Yosys does when it quotes a garbled Liberty): its output is read
# with replacement, on success and on failure, and a failure still raises the project's tool error.
_NOT_UTF8 = "printf 'Unexpected token: \\241\\n'"


def _fake_tool(tmp_path, monkeypatch, name, body):
    fake = tmp_path / f"fake_{name}"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    real = kit.tool
    monkeypatch.setattr(kit, "tool", lambda n: str(fake) if n == name else real(n))


def test_run_watched_reads_a_byte_that_is_not_utf8(tmp_path):
    from ribboncap.runlog import run_watched
    ok = run_watched(["sh", "-c", _NOT_UTF8], 60, cwd=tmp_path)
    assert ok.returncode == 0 and "Unexpected token: \ufffd" in ok.stdout
    bad = run_watched(["sh", "-c", _NOT_UTF8 + " >&2; exit 3"], 60, cwd=tmp_path)
    assert bad.returncode == 3 and "Unexpected token: \ufffd" in bad.stderr


def test_sta_runner_with_a_byte_that_is_not_utf8(tmp_path, monkeypatch):
    _fake_tool(tmp_path, monkeypatch, "sta", _NOT_UTF8 + "; echo done_ok")
    out = tools.run_sta("exit\n", tmp_path / "ok")
    assert "Unexpected token: \ufffd" in out and "done_ok" in out
    _fake_tool(tmp_path, monkeypatch, "sta", "printf 'Error: Unexpected token: \\241\\n'; exit 1")
    with pytest.raises(tools.ToolError, match="Unexpected token: \ufffd"):
        tools.run_sta("exit\n", tmp_path / "bad")


def test_yosys_runner_with_a_byte_that_is_not_utf8_in_its_log(tmp_path, monkeypatch):
    # Yosys writes its log with -l <file>; the runner reads that file too
    log_bytes = "shift; shift; printf 'ERROR: Unexpected token: \\241\\n' > \"$1\"; exit 1"
    _fake_tool(tmp_path, monkeypatch, "yosys", log_bytes)
    with pytest.raises(tools.ToolError, match="Unexpected token: \ufffd"):
        tools.run_yosys("help\n", tmp_path / "bad")
    _fake_tool(tmp_path, monkeypatch, "yosys", "shift; shift; printf 'quoted \\241 byte\\n' > \"$1\"")
    tools.run_yosys("help\n", tmp_path / "ok")
    assert "quoted \ufffd byte" in (tmp_path / "ok" / "yosys.log").read_text()


def test_magic_runner_with_a_byte_that_is_not_utf8(tmp_path, monkeypatch):
    from ribboncap.extraction.magic import parser, runner
    gds = next(paths.CASES.glob("*.gds"))
    _fake_tool(tmp_path, monkeypatch, "magic", _NOT_UTF8 + "; printf '* \\241\\n' > extracted.spice")
    got = runner.run_magic(gds, gds.stem, tmp_path / "run")
    assert "Unexpected token: \ufffd" in got["log"] and "\ufffd" in got["netlist"]
    with pytest.raises(parser.ExtractError):       # the log lacks the script's lines: the project's error
        runner.check_log(got["log"], gds.name)
