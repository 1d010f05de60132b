"""The SDC written from the configuration, against the specification's limits.toml [sdc]."""
import dataclasses
import math

import pytest

from ribboncap.inputs import config, liberty_io
from ribboncap.timing import sdc, verilog

TIME_KEYS = ["clock_period_ns", "clock_uncertainty_ns", "input_delay_ns", "output_delay_ns",
             "input_transition_ns", "max_transition_ns"]


@pytest.fixture(scope="module")
def design():
    return verilog.design()


@pytest.mark.parametrize("pvt", ["slow", "fast"])
def test_written_sdc_matches_the_specification(design, pvt):
    header = liberty_io.kit_header(pvt)
    spec = config.limits()["sdc"]
    got = sdc.read_values(sdc.write(design, header), header)
    for key in TIME_KEYS + ["derate_early", "derate_late"]:
        assert math.isclose(got[key], float(spec[key]), rel_tol=1e-9, abs_tol=1e-12), key
    assert got["clock_port"] == spec["clock_port"] == design.clock_port


def test_sdc_times_follow_the_header_unit(design):
    header = liberty_io.kit_header("slow")
    ps = dataclasses.replace(header, time_s=1e-12, time_unit="1ps")
    text = sdc.write(design, ps)
    assert f"-period {float(config.study()['sdc']['clock_period_ns']) * 1000:g} " in text
    got = sdc.read_values(text, ps)
    assert math.isclose(got["clock_period_ns"], float(config.study()["sdc"]["clock_period_ns"]))


def test_sdc_names_every_port(design):
    text = sdc.write(design, liberty_io.kit_header("slow"))
    for p in design.data_inputs + design.output_ports + [design.clock_port]:
        assert p in text
    assert "set_propagated_clock" in text


def test_a_missing_or_doubled_line_fails(design):
    header = liberty_io.kit_header("slow")
    text = sdc.write(design, header)
    for prefix in ("create_clock", "set_clock_uncertainty", "set_input_delay", "set_output_delay",
                   "set_input_transition", "set_max_transition", "set_timing_derate -early",
                   "set_timing_derate -late"):
        cut = "\n".join(l for l in text.splitlines() if not l.startswith(prefix))
        with pytest.raises(sdc.SdcError):
            sdc.read_values(cut, header)
        line = next(l for l in text.splitlines() if l.startswith(prefix))
        with pytest.raises(sdc.SdcError):
            sdc.read_values(text + line + "\n", header)
    with pytest.raises(sdc.SdcError):
        sdc.read_values("", header)


def test_clock_port_must_be_the_designs(design):
    cfg = dict(config.study()["sdc"], clock_port="not_a_port")
    with pytest.raises(sdc.SdcError):
        sdc.write(design, liberty_io.kit_header("slow"), cfg)
