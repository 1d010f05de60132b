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
