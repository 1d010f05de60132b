"""Pin capacitances: charge integration (characterise.pin_caps) against the AC input admittance
averaged over the bias range (pincap.ac_caps), an independent ngspice measurement."""
import math

import pytest

from ribboncap.liberty import characterise as ch
from ribboncap.acceptance import figures
from ribboncap.decks import ngspice
from ribboncap.inputs import config, kit, paths
from ribboncap.liberty import pincap

FF = 1e-15


@pytest.mark.parametrize("pvt", ch.corners())
@pytest.mark.builds("liberty.sg13g2_inv_1", "liberty.sg13g2_buf_4")
def test_charge_and_ac_agree(pvt):
    v = pincap.compare(pvt)
    figures.record(f"check.pincap_independent.{pvt}", v, "pytest tests/test_pincap.py", gate=True)
    assert v.passed, v.text()
    assert v.limit == 1.0
    # rise, fall and mean of every input pin of every cell
    n = sum(len(ch.input_pins(c)) for c in ch.cells(pvt))
    assert len(v.detail) == 3 * n


def _synthetic():
    charge = {("c", "A"): (3.0 * FF, 3.1 * FF), ("c", "B"): (2.0 * FF, 2.0 * FF)}
    ac = {("c", "A"): 3.05 * FF, ("c", "B"): 2.0 * FF}
    return charge, ac


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_two_on_one_pin_fails(factor):
    charge, ac = _synthetic()
    assert pincap.compare("typ", charge, ac).passed
    charge[("c", "B")] = (2.0 * FF * factor, 2.0 * FF)
    v = pincap.compare("typ", charge, ac)
    assert not v.passed and v.worst_item == "c/B/rise_capacitance"


@pytest.mark.parametrize("sign", [1, -1])
def test_limit_each_side(sign):
    rel = config.accuracy("independent_check_max_rel")
    charge, ac = _synthetic()
    charge[("c", "B")] = (2.0 * FF, 2.0 * FF * (1 + sign * (rel - 1e-4)))
    assert pincap.compare("typ", charge, ac).passed
    charge[("c", "B")] = (2.0 * FF, 2.0 * FF * (1 + sign * (rel + 1e-4)))
    v = pincap.compare("typ", charge, ac)
    assert not v.passed and v.worst_item == "c/B/fall_capacitance"


def test_pins_must_match():
    charge, ac = _synthetic()
    del ac[("c", "B")]
    with pytest.raises(pincap.PinCapError):
        pincap.compare("typ", charge, ac)


def test_mean_over_bias_by_hand():
    vs = [0.0, 0.3, 0.6, 0.9, 1.2]
    assert pincap.mean_over_bias(vs, [2 * FF] * 5) == pytest.approx(2 * FF)
    # linear from 1 to 3 fF: mean 2 fF
    assert pincap.mean_over_bias(vs, [(1 + 2 * v / 1.2) * FF for v in vs]) == pytest.approx(2 * FF)
    # a spike of 10 fF at the middle point only (trapezoid: 8 fF * 0.3 V / 1.2 V above 2 fF)
    assert pincap.mean_over_bias(vs, [2 * FF, 2 * FF, 10 * FF, 2 * FF, 2 * FF]) == pytest.approx(4 * FF)
    with pytest.raises(pincap.PinCapError):
        pincap.mean_over_bias(vs, [FF] * 4)


def test_admittance_sign():
    f = 1e6
    # current into the pin leads the voltage: I(VIN) (into the source's + node) has negative imaginary part
    assert pincap.cap_from_admittance(-2 * math.pi * f * 3 * FF, f) == pytest.approx(3 * FF)


@pytest.mark.parametrize("pvt", ch.corners())
def test_ac_deck_and_truncated_output(pvt):
    d = pincap.ac_deck("sg13g2_dfrbp_1", "RESET_B", [0.6], pvt)
    assert "${" not in d and ".ac lin" in d and ".nodeset" in d
    assert "VIN0 pin0 0 DC 0.6 AC 1" in d
    assert kit.mos_lib_line(pvt) in d and f"VDD vdd 0 {ch._vdd(pvt):g}" in d
    run = paths.build_dir() / "char" / pvt / "test_ac"
    meas = ngspice.run_deck(d, run, "ac")
    assert pincap.cap_from_admittance(meas["i_imag_0"], config.study()["characterisation"]["ac_freq_hz"]) > 0
    log = (run / "ac.log").read_text()
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(log[: log.index("Measurements for")], ["i_imag_0"])
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(log.replace("i_imag_0", "i_imaj_0"), ["i_imag_0"])


def test_grouped_ac_deck_equals_separate_decks():
    """Biases grouped in one deck (combinational cells) give the values of one deck per bias."""
    vs = [0.0, 0.55, 1.2]
    run = paths.build_dir() / "char" / "typ" / "test_ac_group"
    grouped = ngspice.run_deck(pincap.ac_deck("sg13g2_nand2_1", "A", vs, "typ"), run, "group")
    for k, v in enumerate(vs):
        one = ngspice.run_deck(pincap.ac_deck("sg13g2_nand2_1", "A", [v], "typ"), run, f"one{k}")
        assert grouped[f"i_imag_{k}"] == pytest.approx(one["i_imag_0"], rel=1e-6)
    assert pincap.bias_groups("sg13g2_nand2_1", 3) == [[0, 1, 2]]
    assert pincap.bias_groups("sg13g2_dfrbp_1", 3) == [[0], [1], [2]]
