"""OpenSTA and Yosys runners: a warning or an error raises."""
import pytest

from ribboncap.decks import tools
from ribboncap.inputs import kit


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
