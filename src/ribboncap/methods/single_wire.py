"""Single wire over a plane: Lecture 8, Local and Global Interconnects, section "Modeling
Interconnects – capacitance of a single wire", eq. (5-2), coefficients as printed:

    C = eps0 * eps_r * (1.13 * (w/e) + 1.44 * (w/e)^0.11 + 1.46 * (t/e)^0.42)    [F/m]

with eps0 = 8.85e-12 F/m as printed; w conductor width, t conductor thickness, e dielectric
thickness between the conductor and the plane. C is the wire's total capacitance per length.
Output here is in aF/um (1 F/m = 1e12 aF/um). eps_r is passed in: the flow takes it from the kit
ITF (ribboncap.inputs.itf.below_plane: series ER of the dielectrics between plane and conductor); the
lecture prints 3.9 for SiO2.

Range of validity: the lecture states none. This module claims 0.3 <= w/e <= 30 and
0.3 <= t/e <= 30. That range is this project's claim, not one read in any reference held by the
project: it is the range usually quoted for closed forms of this family (Sakurai and Tamaru), whose
paper is not among the project's references and was not read here. Outside it the result is still
computed and flagged by in_range().
"""
from __future__ import annotations

from ribboncap.acceptance import trace

EPS0_F_M = 8.85e-12                         # as printed in the lecture
F_PER_M_TO_AF_PER_UM = 1e12
# (1.13, 1.44, 0.11, 1.46, 0.42) in the order they are printed in eq. (5-2)
COEFFICIENTS = (1.13, 1.44, 0.11, 1.46, 0.42)
RANGE = {"w/e": (0.3, 30.0), "t/e": (0.3, 30.0)}


def c_total_af_um(w_um: float, t_um: float, e_um: float, eps_r: float) -> float:
    """Total capacitance per unit length of a single wire over a plane, aF/um (eq. 5-2)."""
    if min(w_um, t_um, e_um, eps_r) <= 0:
        raise ValueError(f"non-positive input: w={w_um} t={t_um} e={e_um} eps_r={eps_r}")
    trace.touch("method.single_wire")
    a, b, p, c, q = COEFFICIENTS
    we, te = w_um / e_um, t_um / e_um
    return EPS0_F_M * eps_r * (a * we + b * we ** p + c * te ** q) * F_PER_M_TO_AF_PER_UM


def ratios(w_um: float, t_um: float, e_um: float) -> dict[str, float]:
    return {"w/e": w_um / e_um, "t/e": t_um / e_um}


def in_range(w_um: float, t_um: float, e_um: float) -> bool:
    r = ratios(w_um, t_um, e_um)
    return all(RANGE[k][0] <= r[k] <= RANGE[k][1] for k in RANGE)


def caps(case) -> "MethodCaps":
    """The method applied to a test structure's victim (ribboncap.methods.wire.WireCase): the formula is
    evaluated once per grounded reference (the substrate, the plane below, the plane above), each with
    its own e and eps_r, and the terms are summed; this superposition is this project's application of
    a one-plane formula to a line between two planes. cg is the wire's total C (the formula gives the
    whole C of a lone wire), cm is None: the method has no neighbour. In range only if every reference is."""
    from ribboncap.methods.wire import MethodCaps
    terms, ratios_, ok = {}, {}, True
    for ref in case.references:
        terms[ref.role] = c_total_af_um(case.width_um, case.thickness_um, ref.e_um, ref.er)
        for k, v in ratios(case.width_um, case.thickness_um, ref.e_um).items():
            ratios_[f"{k} ({ref.role})"] = v
        ok = ok and in_range(case.width_um, case.thickness_um, ref.e_um)
    return MethodCaps("single_wire", float(sum(terms.values())), None, ok, ratios_, terms)
