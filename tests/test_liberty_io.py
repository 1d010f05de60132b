"""Reading Liberty: the quoting fix and the header's thresholds and units."""
import re

import pytest

from ribboncap.inputs import liberty_io

WLFA = 'library(x){ wire_load_selection(a){ wire_load_from_area (0, 635, 0_1k); wire_load_from_area (635, 3175, 5k); } }'


def test_bare_wire_load_names_survive():
    lib = liberty_io.parse_text(WLFA)
    text = str(lib)
    assert '"0_1k"' in text and '"5k"' in text


def test_unquoted_parse_loses_the_name():
    """The reason for the fix: liberty-parser alone turns 0_1k into a number."""
    from liberty.parser import parse_liberty
    assert "0_1k" not in str(parse_liberty(WLFA))


def test_quote_is_idempotent():
    once = liberty_io.quote_bare_names(WLFA)
    assert liberty_io.quote_bare_names(once) == once


@pytest.mark.parametrize("pvt,vdd", [("typ", 1.2), ("slow", 1.08), ("fast", 1.32)])
def test_kit_header(pvt, vdd):
    h = liberty_io.kit_header(pvt)
    assert (h.input_rise, h.input_fall, h.output_rise, h.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert (h.slew_lower_rise, h.slew_upper_rise, h.slew_lower_fall, h.slew_upper_fall) == (0.2, 0.8, 0.2, 0.8)
    assert h.time_s == 1e-9 and h.cap_f == 1e-12 and h.voltage_v == 1.0
    assert h.current_a == pytest.approx(1e-6) and h.resistance_ohm == 1e3 and h.leakage_w == pytest.approx(1e-12)
    assert h.nom_voltage == vdd


HEADER = """library (t) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA"; leakage_power_unit : "1nW"; pulling_resistance_unit : "1ohm";
  time_unit : "1ps"; voltage_unit : "1V";
  input_threshold_pct_fall : 40; input_threshold_pct_rise : 60;
  output_threshold_pct_fall : 45; output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10; slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 90; slew_upper_threshold_pct_rise : 70;
  nom_voltage : 1.5; nom_temperature : 0;
}"""


def test_header_values_follow_the_file():
    """Unequal thresholds and other units: each read from its own entry, rise and fall not swapped."""
    h = liberty_io.read_header(liberty_io.parse_text(HEADER))
    assert (h.input_rise, h.input_fall, h.output_rise, h.output_fall) == (0.6, 0.4, 0.55, 0.45)
    assert (h.slew_lower_rise, h.slew_lower_fall, h.slew_upper_rise, h.slew_upper_fall) == (0.3, 0.1, 0.7, 0.9)
    assert h.time_s == pytest.approx(1e-12) and h.cap_f == pytest.approx(1e-15)
    assert h.current_a == pytest.approx(1e-3) and h.resistance_ohm == 1.0 and h.leakage_w == pytest.approx(1e-9)
    assert h.slew_derate == 0.5


@pytest.mark.parametrize("drop", ["time_unit", "capacitive_load_unit", "slew_upper_threshold_pct_rise",
                                  "input_threshold_pct_fall"])
def test_header_missing_entry_fails(drop):
    text = re.sub(rf"{drop}\s*(:[^;]*;|\([^)]*\);)", "", HEADER)
    with pytest.raises(ValueError):
        liberty_io.read_header(liberty_io.parse_text(text))


def test_header_garbled_unit_fails():
    with pytest.raises(ValueError):
        liberty_io.read_header(liberty_io.parse_text(HEADER.replace('"1ps"', '"1 parsec"')))
