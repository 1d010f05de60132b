"""The checker's case c-delay-between-points (../shared/cases/): the Liberty CI writes at each corner, read back and
interpolated at off-grid points of its delay, transition and setup tables, against references from independent
transistor-level runs (the case's README says how they were made); each within max(5 %, 2 ps), the direct gate's
allowance. The same judgement fails on a reference moved just past the allowance, on either side, at one point of
one corner while the rest pass; a missing or garbled case file raises."""
import math

import pytest

from ribboncap.inputs import paths
from ribboncap.liberty import characterise as ch
from ribboncap.liberty import known_points as kp

CASE = paths.SHARED_CASES / "c-delay-between-points"
PVTS = ch.corners()


def _delay_points():
    return kp.read_delay_points(CASE / "points.csv")


def _constraint_points():
    return kp.read_constraint_points(CASE / "constraint_points.csv")


def _items(pvt, delay=True):
    pts = [p for p in (_delay_points() if delay else _constraint_points()) if p.corner == pvt]
    if not pts:
        return {}
    return (kp.delay_items if delay else kp.constraint_items)(ch.liberty_file(pvt), pts)


def test_case_covers_every_corner():
    assert {p.corner for p in _delay_points()} == set(PVTS)
    assert {p.corner for p in _constraint_points()} <= set(PVTS)


@pytest.mark.parametrize("pvt", PVTS)
def test_delay_tables_between_their_points(pvt):
    v = kp.verdict(f"case.between_points.delay.{pvt}", _items(pvt))
    assert v.passed, v.text()


@pytest.mark.parametrize("pvt", sorted({p.corner for p in kp.read_constraint_points(
    CASE / "constraint_points.csv")} if (CASE / "constraint_points.csv").is_file() else PVTS))
def test_constraint_tables_between_their_points(pvt):
    v = kp.verdict(f"case.between_points.constraints.{pvt}", _items(pvt, delay=False))
    assert v.passed, v.text()


def _reference_at(lib_v, factor):
    """The reference r with lib_v - r = factor x max(5 % of |r|, 2 ps) (factor > 0: the Liberty above it)."""
    r = lib_v - factor * 2e-12
    if 0.05 * abs(r) > 2e-12:
        r = lib_v / (1 + 0.05 * factor) if lib_v > 0 else lib_v / (1 - 0.05 * factor)
    assert math.isclose(lib_v - r, factor * max(0.05 * abs(r), 2e-12), rel_tol=1e-9)
    return r


@pytest.mark.parametrize("pvt", PVTS)
@pytest.mark.parametrize("factor", [1.02, -1.02])
def test_one_point_just_past_the_allowance_fails(pvt, factor):
    """Every row of the corner at its reference, but one moved just past the allowance (the Liberty above or below
    it): the verdict fails, naming that row; at 0.98 of the allowance it passes."""
    items = _items(pvt)
    label = sorted(items)[-1]
    lib_v = items[label][0]
    v = kp.verdict("past", {**items, label: (lib_v, _reference_at(lib_v, factor))})
    assert not v.passed and v.worst_item == label, v.text()
    vin = kp.verdict("inside", {**items, label: (lib_v, _reference_at(lib_v, factor * 0.98 / 1.02))})
    assert vin.passed and vin.detail[label][1] != items[label][1], vin.text()
    assert kp.verdict("one", {label: vin.detail[label][:2]}).value == pytest.approx(0.98, rel=1e-6)


def test_missing_or_garbled_case_raises(tmp_path):
    with pytest.raises(kp.KnownPointError, match="no such file"):
        kp.read_delay_points(tmp_path / "points.csv")
    text = (CASE / "points.csv").read_text()
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace("reference_ps", "ref"))
    with pytest.raises(kp.KnownPointError, match="columns"):
        kp.read_delay_points(bad)
    lines = text.splitlines()
    bad.write_text("\n".join([lines[0], lines[1].rsplit(",", 1)[0] + ",n/a"] + lines[2:]) + "\n")
    with pytest.raises(kp.KnownPointError, match="not a number"):
        kp.read_delay_points(bad)
    bad.write_text(lines[0] + "\n")
    with pytest.raises(kp.KnownPointError, match="no rows"):
        kp.read_delay_points(bad)
    bad.write_text("\n".join([lines[0], lines[1].replace("sg13g2_inv_1", "sg13g2_inv_9")]) + "\n")
    pts = kp.read_delay_points(bad)
    with pytest.raises(Exception):
        kp.delay_items(ch.liberty_file(pts[0].corner), pts)
    with pytest.raises(kp.KnownPointError, match="no points"):
        kp.verdict("none", {})
