"""Two wires over a plane: Lecture 8, Local and Global Interconnects, section "Modeling
Interconnects – capacitance of two wires", eqs. (5-3) and (5-4), coefficients as printed:

    C   = eps0 * eps_r * (1.10 (w/e) + 0.79 (w/e)^0.1 + 0.46 (t/e)^0.17 (1 - 0.87 exp(-d/e)))    (5-3)
    C12 = eps0 * eps_r_lowK * (t/d + 1.2 (d/e)^0.1 (d/e + 1.15)^-2.22
                               + 0.253 ln(1 + 7.17 w/d) (d/e + 0.54)^-0.64)                      (5-4)

C is one conductor's capacitance to ground per length, C12 the coupling between the two; w width,
t thickness, d spacing between the conductors, e dielectric thickness to the plane.
eps0 = 8.85e-12 F/m as printed. Output in aF/um (1 F/m = 1e12 aF/um). eps_r (ground term) and
eps_r_lowK (coupling term) are passed in: the flow takes the first from the kit ITF as the series ER
of the dielectrics between plane and conductor (ribboncap.inputs.itf.below_plane) and the second as the
ER of the dielectric the conductors lie in (ribboncap.inputs.itf.er_beside).

Range of validity: the lecture states none. This module claims 0.3 <= w/e <= 10, 0.3 <= t/e <= 10 and
0.5 <= d/e <= 10. That range is this project's claim, not one read in any reference held by the
project: it is the range usually quoted for the two-line closed forms of this family (Sakurai), whose
paper is not among the project's references and was not read here. Outside it the result is still
computed and flagged by in_range().
"""
from __future__ import annotations

import math

from ribboncap.acceptance import trace

EPS0_F_M = 8.85e-12                         # as printed in the lecture
F_PER_M_TO_AF_PER_UM = 1e12
# In the order printed in eq. (5-3): 1.10, 0.79, 0.1, 0.46, 0.17, 0.87
GROUND_COEFFICIENTS = (1.10, 0.79, 0.1, 0.46, 0.17, 0.87)
# In the order printed in eq. (5-4), exponents with their printed sign: 1.2, 0.1, 1.15, -2.22, 0.253, 7.17, 0.54, -0.64
COUPLING_COEFFICIENTS = (1.2, 0.1, 1.15, -2.22, 0.253, 7.17, 0.54, -0.64)
RANGE = {"w/e": (0.3, 10.0), "t/e": (0.3, 10.0), "d/e": (0.5, 10.0)}


def _check(*vals):
    if min(vals) <= 0:
        raise ValueError(f"non-positive input: {vals}")


def c_ground_af_um(w_um: float, t_um: float, d_um: float, e_um: float, eps_r: float) -> float:
    """One conductor's capacitance to ground per unit length, aF/um (eq. 5-3)."""
    _check(w_um, t_um, d_um, e_um, eps_r)
    trace.touch("method.two_wire")
    a, b, p, c, q, k = GROUND_COEFFICIENTS
    we, te, de = w_um / e_um, t_um / e_um, d_um / e_um
    return EPS0_F_M * eps_r * (a * we + b * we ** p + c * te ** q * (1 - k * math.exp(-de))) * F_PER_M_TO_AF_PER_UM


def c12_af_um(w_um: float, t_um: float, d_um: float, e_um: float, eps_r_lowk: float) -> float:
    """Coupling capacitance between the two conductors per unit length, aF/um (eq. 5-4)."""
    _check(w_um, t_um, d_um, e_um, eps_r_lowk)
    trace.touch("method.two_wire")
    a, p, b, q, c, k, g, r = COUPLING_COEFFICIENTS
    de = d_um / e_um
    return EPS0_F_M * eps_r_lowk * (t_um / d_um + a * de ** p * (de + b) ** q
                                    + c * math.log(1 + k * w_um / d_um) * (de + g) ** r) * F_PER_M_TO_AF_PER_UM


def ratios(w_um: float, t_um: float, d_um: float, e_um: float) -> dict[str, float]:
    return {"w/e": w_um / e_um, "t/e": t_um / e_um, "d/e": d_um / e_um}


def in_range(w_um: float, t_um: float, d_um: float, e_um: float) -> bool:
    r = ratios(w_um, t_um, d_um, e_um)
    return all(RANGE[k][0] <= r[k] <= RANGE[k][1] for k in RANGE)


def caps(case) -> "MethodCaps":
    """The method applied to a test structure's victim (ribboncap.methods.wire.WireCase): the ground term
    (5-3) once per grounded reference (substrate, plane below, plane above), each with its own e and eps_r,
    summed (this project's application to a line between two planes); the coupling term (5-4) to one
    neighbour at the victim's spacing, with e of the nearest reference and eps_r of the dielectric the
    lines lie in. In range only if every reference is."""
    from ribboncap.methods.wire import MethodCaps
    w, t, d = case.width_um, case.thickness_um, case.space_um
    terms, ratios_, ok = {}, {}, True
    for ref in case.references:
        terms[ref.role] = c_ground_af_um(w, t, d, ref.e_um, ref.er)
        for k, v in ratios(w, t, d, ref.e_um).items():
            ratios_[f"{k} ({ref.role})"] = v
        ok = ok and in_range(w, t, d, ref.e_um)
    cm = c12_af_um(w, t, d, case.nearest.e_um, case.er_beside)
    return MethodCaps("two_wire", float(sum(terms.values())), cm, ok, ratios_, terms)
