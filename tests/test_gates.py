"""Verdict functions: just inside and just past each limit, on each side and for each term;
unequal inputs in both orders; a single failing item among passing ones; unjudgeable input."""
import math

import pytest

from ribboncap.acceptance.gates import GateError, abs_gate, median_gate, worst_gate

REL, ABS = 0.05, 2.0   # as the crosstalk and Liberty gates: max(5 %, 2 ps)


@pytest.mark.parametrize("ref", [100.0, -100.0])
@pytest.mark.parametrize("sign", [+1, -1])
def test_worst_relative_term(ref, sign):
    # allowance 5 for |ref| = 100: the relative term governs
    assert worst_gate("g", {"a": (ref + sign * 4.99, ref)}, REL, ABS).passed
    assert not worst_gate("g", {"a": (ref + sign * 5.01, ref)}, REL, ABS).passed


@pytest.mark.parametrize("sign", [+1, -1])
def test_worst_absolute_term(sign):
    # allowance 2 for ref = 10 (5 % would be 0.5): the absolute term governs
    assert worst_gate("g", {"a": (10 + sign * 1.99, 10.0)}, REL, ABS).passed
    assert not worst_gate("g", {"a": (10 + sign * 2.01, 10.0)}, REL, ABS).passed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_names_the_largest_error_in_both_orders(order):
    items = [("small", (101.0, 100.0)), ("large", (110.0, 100.0))]
    if order:
        items.reverse()
    v = worst_gate("g", dict(items), REL, ABS)
    assert v.worst_item == "large" and v.value == pytest.approx(2.0) and not v.passed


@pytest.mark.parametrize("side,term", [(+1, "rel"), (-1, "rel"), (+1, "abs"), (-1, "abs")])
def test_worst_single_failing_item_among_passing(side, term):
    items = {f"p{i}": (100.0 + 0.1 * i, 100.0) for i in range(5)}
    if term == "rel":
        items["bad"] = (100.0 + side * 5.2, 100.0)
    else:
        items["bad"] = (10.0 + side * 2.2, 10.0)
    v = worst_gate("g", items, REL, ABS)
    assert not v.passed and v.worst_item == "bad"
    del items["bad"]
    assert worst_gate("g", items, REL, ABS).passed


@pytest.mark.parametrize("sign", [+1, -1])
def test_median_just_inside_and_past(sign):
    inside = {"a": (100 + sign * 9.9, 100.0), "b": (100 + sign * 9.9, 100.0), "c": (100 + sign * 50, 100.0)}
    past = {"a": (100 + sign * 10.1, 100.0), "b": (100 + sign * 10.1, 100.0), "c": (100 + sign * 1, 100.0)}
    assert median_gate("m", inside, 0.10).passed
    assert not median_gate("m", past, 0.10).passed


@pytest.mark.parametrize("order", [0, 1])
def test_median_is_the_middle_not_min_or_max(order):
    items = [("lo", (101.0, 100.0)), ("mid", (108.0, 100.0)), ("hi", (150.0, 100.0))]
    if order:
        items.reverse()
    v = median_gate("m", dict(items), 0.10)
    assert v.value == pytest.approx(0.08) and v.worst_item == "hi"


@pytest.mark.parametrize("sign", [+1, -1])
def test_abs_gate_both_sides(sign):
    assert abs_gate("a", {"x": (0.5 + sign * 0.0249, 0.5)}, 0.025).passed
    assert not abs_gate("a", {"x": (0.5 + sign * 0.0251, 0.5)}, 0.025).passed


@pytest.mark.parametrize("order", [0, 1])
def test_abs_gate_single_failing_item_both_orders(order):
    items = [("ok", (0.50, 0.49)), ("bad", (0.60, 0.50))]
    if order:
        items.reverse()
    v = abs_gate("a", dict(items), 0.025)
    assert not v.passed and v.worst_item == "bad"


@pytest.mark.parametrize("gate", ["worst", "median", "abs"])
def test_unjudgeable_input_fails(gate):
    f = {"worst": lambda it: worst_gate("g", it, REL, ABS), "median": lambda it: median_gate("g", it, 0.1),
         "abs": lambda it: abs_gate("g", it, 0.025)}[gate]
    with pytest.raises(GateError):
        f({})
    with pytest.raises(GateError):
        f({"a": (math.nan, 1.0)})
    with pytest.raises(GateError):
        f({"a": (1.0, math.inf)})
