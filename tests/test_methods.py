"""Formula methods: hand evaluation, coefficients against the lecture's printed lines, ranges of validity."""
import re

import pytest

from ribboncap.inputs import config, paths
from ribboncap.methods import single_wire, two_wire

REL = config.accuracy("hand_eval_rel")
LECTURE = paths.REFERENCES_DIR / "lecture-8-local-and-global-interconnects.txt"

# eps0 * eps_r in aF/um with eps_r = 3.9 (the lecture's SiO2): 8.85e-12 F/m * 3.9 = 3.4515e-11 F/m = 34.515 aF/um
K = 34.515


@pytest.mark.builds("method.single_wire", "method.two_wire")
def test_hand_eval_unit_ratios():
    # w/e = t/e = d/e = 1 (w = t = d = e = 1 um)
    # single wire: 1.13*1 + 1.44*1^0.11 + 1.46*1^0.42 = 4.03; 4.03 * 34.515 = 139.09545
    assert single_wire.c_total_af_um(1.0, 1.0, 1.0, 3.9) == pytest.approx(139.09545, rel=REL)
    # two wires, ground: exp(-1) = 0.36787944117144232160; 0.87 * exp(-1) = 0.32005511381915481979
    #   1.10 + 0.79 + 0.46 * (1 - 0.32005511381915481979) = 2.20277464764318878290
    #   2.20277464764318878290 * 34.515 = 76.02876696340466084171
    assert two_wire.c_ground_af_um(1.0, 1.0, 1.0, 1.0, 3.9) == pytest.approx(76.02876696340466084171, rel=REL)
    # two wires, coupling: t/d = 1; 2.15^-2.22 = 0.18280438915604977277; 1.2 * that = 0.21936526698725972733
    #   ln(1 + 7.17) = ln 8.17 = 2.10046890887191151545; 1.54^-0.64 = 0.75855441194875605638
    #   0.253 * 2.10046890887191151545 * 0.75855441194875605638 = 0.40310994937045246248
    #   1 + 0.21936526698725972733 + 0.40310994937045246248 = 1.62247521635771218981
    #   1.62247521635771218981 * 34.515 = 55.99973209258643623126
    assert two_wire.c12_af_um(1.0, 1.0, 1.0, 1.0, 3.9) == pytest.approx(55.99973209258643623126, rel=REL)


@pytest.mark.builds("method.single_wire", "method.two_wire")
def test_hand_eval_off_unit_ratios():
    """w/e = 2, t/e = 0.5, d/e = 0.25 (e = 1 um): exercises every exponent, which unit ratios cannot."""
    # single: 2^0.11 = 1.07922823650442719226; 0.5^0.42 = 0.74742462431746920824
    #   1.13*2 + 1.44*1.07922823650442719226 + 1.46*0.74742462431746920824 = 4.90532861206988020090
    #   * 34.515 = 169.30741704559191513392
    assert single_wire.c_total_af_um(2.0, 0.5, 1.0, 3.9) == pytest.approx(169.30741704559191513392, rel=REL)
    # ground: 2^0.1 = 1.07177346253629316421; 0.5^0.17 = 0.88884268116657019350; exp(-0.25) = 0.77880078307140486825
    #   1.10*2 + 0.79*1.07177346253629316421 + 0.46*0.88884268116657019350*(1 - 0.87*0.77880078307140486825)
    #   = 3.17853767201714516049; * 34.515 = 109.70722774967176521436
    assert two_wire.c_ground_af_um(2.0, 0.5, 0.25, 1.0, 3.9) == pytest.approx(109.70722774967176521436, rel=REL)
    # coupling: t/d = 2; 0.25^0.1 = 0.87055056329612413914; (0.25 + 1.15)^-2.22 = 1.4^-2.22 = 0.47380076848449384184
    #   ln(1 + 7.17*2/0.25) = ln 58.36 = 4.06663072365458489679; (0.25 + 0.54)^-0.64 = 0.79^-0.64 = 1.16283651685492768903
    #   2 + 1.2*0.87055056329612413914*0.47380076848449384184 + 0.253*4.06663072365458489679*1.16283651685492768903
    #   = 3.69135418769869720693; * 34.515 = 127.40708978842053409726
    assert two_wire.c12_af_um(2.0, 0.5, 0.25, 1.0, 3.9) == pytest.approx(127.40708978842053409726, rel=REL)


def _equation_numbers(text: str, label: str) -> tuple[float, ...]:
    """Decimal numbers, with a sign where the minus is attached (exponents), on the line holding (label)."""
    lines = [ln for ln in text.splitlines() if f"({label})" in ln]
    if len(lines) != 1:
        raise ValueError(f"equation ({label}): {len(lines)} lines found in the lecture")
    return tuple(float(x) for x in re.findall(r"(?<![\d.])(-?\d+\.\d+)", lines[0]))


def test_coefficients_as_printed():
    text = LECTURE.read_text()
    assert _equation_numbers(text, "5-2") == single_wire.COEFFICIENTS == (1.13, 1.44, 0.11, 1.46, 0.42)
    assert _equation_numbers(text, "5-3") == two_wire.GROUND_COEFFICIENTS == (1.10, 0.79, 0.1, 0.46, 0.17, 0.87)
    assert _equation_numbers(text, "5-4") == two_wire.COUPLING_COEFFICIENTS == (
        1.2, 0.1, 1.15, -2.22, 0.253, 7.17, 0.54, -0.64)
    m = re.search(r"\\epsilon_0\s*=\s*(\d+\.\d+)\s*\\cdot\s*10\^\{(-?\d+)\}", text)
    assert m, "eps0 line missing from the lecture"
    eps0 = float(m.group(1)) * 10 ** int(m.group(2))
    assert single_wire.EPS0_F_M == two_wire.EPS0_F_M == pytest.approx(eps0, rel=1e-15)
    # the section headings the modules cite
    assert "Modeling Interconnects – capacitance of a single wire" in text
    assert "Modeling Interconnects – capacitance of two wires" in text


@pytest.mark.parametrize("label", ["5-2", "5-3", "5-4"])
def test_missing_formula_line_fails(label):
    text = "\n".join(ln for ln in LECTURE.read_text().splitlines() if f"({label})" not in ln)
    with pytest.raises(ValueError, match=label):
        _equation_numbers(text, label)


def test_coefficient_change_is_seen(monkeypatch):
    """The formulas take their coefficients from the tuples the lecture test checks."""
    base = two_wire.c12_af_um(2.0, 0.5, 0.25, 1.0, 3.9)
    monkeypatch.setattr(two_wire, "COUPLING_COEFFICIENTS", (1.2, 0.1, 1.15, -2.22, 0.253, 7.17, 0.54, 0.64))
    assert two_wire.c12_af_um(2.0, 0.5, 0.25, 1.0, 3.9) != pytest.approx(base, rel=1e-3)
    monkeypatch.setattr(single_wire, "COEFFICIENTS", (1.13, 1.44, 0.11, 1.46, 0.24))
    assert single_wire.c_total_af_um(2.0, 0.5, 1.0, 3.9) != pytest.approx(169.30741704559191513392, rel=1e-3)


@pytest.mark.parametrize("mod, args_of", [
    (single_wire, lambda r: (r["w/e"], r["t/e"], 1.0)),
    (two_wire, lambda r: (r["w/e"], r["t/e"], r["d/e"], 1.0)),
])
def test_in_range_edges(mod, args_of):
    mid = {k: (lo * hi) ** 0.5 for k, (lo, hi) in mod.RANGE.items()}
    mid.setdefault("d/e", 1.0)
    assert mod.in_range(*args_of(mid))
    for k, (lo, hi) in mod.RANGE.items():
        for v, ok in ((lo * (1 + 1e-6), True), (lo * (1 - 1e-6), False), (hi * (1 - 1e-6), True), (hi * (1 + 1e-6), False)):
            r = dict(mid, **{k: v})
            assert mod.in_range(*args_of(r)) is ok, (k, v)


def test_nonpositive_input_fails():
    with pytest.raises(ValueError):
        single_wire.c_total_af_um(0.2, 0.49, 0.0, 4.1)
    with pytest.raises(ValueError):
        two_wire.c12_af_um(0.2, 0.49, -0.1, 2.0, 4.1)
