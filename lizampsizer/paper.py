"""Relations of the system-corrected structure, derived from its node equations and lambdified for numpy.

The circuit is that of "A New Structure for a CMOS Audio Power AMP with Extremely Low THD and Low Power
Consumption", section 2.1 (Fig. 1 and Fig. 2). Frequencies are in rad/s. A pole or zero magnitude p > 0 stands
for a root at s = -p; functions that return roots return them in the s-plane, with their sign.
"""

from __future__ import annotations

import functools
from types import SimpleNamespace
from typing import NamedTuple

import numpy as np
import sympy as sp

symbol = SimpleNamespace(
    s=sp.Symbol("s"),
    R1=sp.Symbol("R1", positive=True), R2=sp.Symbol("R2", positive=True),
    R3=sp.Symbol("R3", positive=True), R4=sp.Symbol("R4", positive=True),
    Rs=sp.Symbol("R_s", nonnegative=True),
    A=sp.Symbol("A"), A_A=sp.Symbol("A_A"), A_M=sp.Symbol("A_M"),
    A0=sp.Symbol("A_0", positive=True), A_A0=sp.Symbol("A_A0", positive=True), A_M0=sp.Symbol("A_M0", positive=True),
    p1=sp.Symbol("p_1", positive=True), p2=sp.Symbol("p_2", positive=True),
    pA=sp.Symbol("p_A", positive=True), pM=sp.Symbol("p_M", positive=True),
    w0=sp.Symbol("omega_0", positive=True), w0A=sp.Symbol("omega_0A", positive=True),
    w0M=sp.Symbol("omega_0M", positive=True),
    thd_open=sp.Symbol("THD_open_M", positive=True),
)
s = symbol.s
# magnitude of the AddAmp's right-half-plane zero, which the Miller capacitor feeds forward
symbol.zC = sp.Symbol("z_C", positive=True)

# node voltages and sources
v_src, v_test, d_out = sp.symbols("v_s v_t d")
v_inp, v_x, v_0, v_m, v_out = sp.symbols("v_INP v_X v_0 v_M v_OUT")


class Relation(NamedTuple):
    name: str
    derived: sp.Expr
    paper: sp.Expr | None  # the paper's form, where it differs
    note: str


class RelationError(ValueError):
    """An argument that is missing, not a number, or out of its range."""


def _solve(equations: list[sp.Expr], unknowns: list[sp.Symbol]) -> dict[sp.Symbol, sp.Expr]:
    solutions = sp.solve(equations, unknowns, dict=True)
    if len(solutions) != 1:
        raise RuntimeError(f"node equations give {len(solutions)} solutions, not one")
    return solutions[0]


def one_pole_model(gain0: sp.Expr, pole: sp.Expr) -> sp.Expr:
    return gain0 / (1 + s / pole)


def two_pole_model(gain0: sp.Expr, pole1: sp.Expr, pole2: sp.Expr) -> sp.Expr:
    return gain0 / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_rhp_zero_model(gain0: sp.Expr, pole1: sp.Expr, pole2: sp.Expr, zero: sp.Expr) -> sp.Expr:
    return gain0 * (1 - s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def _fig1_transfer() -> sp.Expr:
    """Fig. 1: INN at ground, INP driven, R1 from INP to X, R2 from X to the AddAmp output."""
    y = symbol
    nodes = _solve([v_0 - y.A * v_src,
                    (v_src - v_x) * y.R2 + (v_0 - v_x) * y.R1],
                   [v_0, v_x])
    return sp.simplify(nodes[v_x] / v_src)


def _system_equations(closed: bool, gain_a: sp.Expr, gain_m: sp.Expr) -> list[sp.Expr]:
    """Fig. 2 with a source resistance Rs at INP and an error d added at the MainAmp output.

    closed: INN wired to OUT (unity system gain); otherwise the loop is broken at INN, which v_t drives.
    Every node equation is multiplied through by its resistances, so that Rs = 0 stays finite. An amplifier
    gain may be a ratio of polynomials in s; its denominator multiplies its own equation.
    """
    y = symbol
    v_inn = v_out if closed else v_test
    num_a, den_a = sp.fraction(sp.together(gain_a))
    num_m, den_m = sp.fraction(sp.together(gain_m))
    return [
        (v_src - v_inp) * y.R1 + (v_x - v_inp) * y.Rs,
        (v_inp - v_x) * y.R2 + (v_0 - v_x) * y.R1,
        v_0 * den_a - num_a * (v_inp - v_inn),
        (v_out - v_m) * y.R3 - v_m * y.R4,
        (v_out - d_out) * den_m - num_m * (v_x - v_m),
    ]


NODES = [v_inp, v_x, v_0, v_m, v_out]


@functools.cache
def derive() -> dict[str, Relation]:
    """Every relation of the structure, derived once."""
    y = symbol
    rel: dict[str, Relation] = {}

    # AddAmp transfer and its zero (eq. 3, 8, 9)
    h = _fig1_transfer()
    rel["H"] = Relation("H = V_X / V_INP (Fig. 1)", h, y.R1 / (y.R1 + y.R2) * (y.A - 1) + 1, "eq. 3")

    numerator_one = sp.numer(sp.together(h.subs(y.A, one_pole_model(y.A0, y.p1))))
    (zero_one,) = sp.solve(numerator_one, s)
    zero_eq9 = sp.limit(zero_one.subs(y.p1, y.w0 / y.A0), y.A0, sp.oo)
    rel["zero_one_pole"] = Relation("zero of H with a one-pole A", sp.simplify(zero_one), zero_eq9,
                                    "eq. 8 and 9 keep only the term in A_0 R1/R2 (omega_0 = A_0 p_1)")
    numerator_two = sp.numer(sp.together(h.subs(y.A, two_pole_model(y.A0, y.p1, y.p2))))
    rel["zero_polynomial"] = Relation("zeros of H with a two-pole A, as roots in s", sp.expand(numerator_two),
                                      None, "R1 A(s) + R2 = 0 cleared of the poles")
    numerator_rhp = sp.numer(sp.together(h.subs(y.A, two_pole_rhp_zero_model(y.A0, y.p1, y.p2, y.zC))))
    rel["zero_polynomial_rhp"] = Relation("zeros of H with a two-pole A and its right-half-plane zero, as roots in s",
                                          sp.expand(numerator_rhp), None,
                                          "R1 A(s) + R2 = 0 with A = A_0 (1 - s/z_C)/((1 + s/p_1)(1 + s/p_2))")

    # the whole system with the amplifiers as symbols
    closed = _solve(_system_equations(True, y.A_A, y.A_M), NODES)
    broken = _solve(_system_equations(False, y.A_A, y.A_M), NODES)
    feedback = y.R3 / (y.R3 + y.R4)
    main_nodes = _solve(_system_equations(True, y.A_A, y.A_M)[3:], [v_m, v_out])
    gain_m = sp.simplify((main_nodes[v_out] / v_x).subs(d_out, 0))
    gain_m_ideal = sp.limit(gain_m, y.A_M, sp.oo)
    rel["G_M"] = Relation("closed MainAmp, V_OUT / V_X", gain_m, None, "ideal: 1 + R4/R3")

    loop = sp.simplify(-(broken[v_out] / v_test).subs({v_src: 0, d_out: 0}))
    rel["T"] = Relation("loop gain at INN", sp.simplify(loop.subs(y.Rs, 0)),
                        sp.simplify(h.subs(y.A, y.A_A) * gain_m_ideal),
                        "the paper's A_s = H_A (1 + R4/R3) (eq. 10) adds the feedforward from INP")
    rel["T_rs"] = Relation("loop gain at INN, source resistance R_s", loop, None,
                           "the denominator holds the inner loop 1 - A_A R_s/(R_s + R1 + R2)")

    gain = sp.simplify((closed[v_out] / v_src).subs(d_out, 0))
    rel["closed_gain"] = Relation("V_OUT / v_s with OUT wired to INN", gain, None, "")
    rel["gain_error"] = Relation("gain error 1 - V_OUT / V_INP", sp.simplify(1 - gain.subs(y.Rs, 0)), None,
                                 "equals (R1 + R2 - G_M R2)/((R1 + R2)(1 + T))")

    suppression = sp.simplify((d_out / closed[v_out]).subs({v_src: 0, y.Rs: 0}))
    eq12 = (1 + y.A_M * feedback) * (1 + h.subs(y.A, y.A_A) * gain_m_ideal)
    rel["thd_closed"] = Relation("closed-loop THD", y.thd_open / suppression, y.thd_open / eq12,
                                 "derived: an error at OUT divided by (1 + A_M F)(1 + T); "
                                 "the paper's eq. 12 has H_A (1 + R4/R3) in place of T")
    leading = sp.limit(sp.limit(suppression / (y.A_A * y.A_M), y.A_A, sp.oo), y.A_M, sp.oo)
    rel["thd_closed_limit"] = Relation("closed-loop THD for A_M F >> 1 and A_A >> 1",
                                       sp.simplify(y.thd_open / (leading * y.A_A * y.A_M)), None, "eq. 13")

    # MainAmp pole and the window (eq. 14 to 17)
    (pole_closed,) = sp.solve(sp.numer(sp.together(1 + one_pole_model(y.A_M0, y.pM) * feedback)), s)
    pole_closed = sp.simplify(-pole_closed)
    pm1_eq14 = sp.limit(pole_closed.subs(y.pM, y.w0M / y.A_M0), y.A_M0, sp.oo)
    rel["pM1"] = Relation("pM1, closed MainAmp pole magnitude", pole_closed, pm1_eq14, "eq. 14")
    (w0a,) = sp.solve(sp.Eq(-zero_eq9.subs(y.w0, y.w0A), pm1_eq14), y.w0A)
    rel["w0A"] = Relation("AddAmp unity-gain frequency that puts zA on pM1", w0a, None, "eq. 15 and 16")

    # source resistance: the inner positive loop and its threshold
    inner_nodes = _solve([(0 - v_inp) * y.R1 + (v_x - v_inp) * y.Rs,
                          (v_inp - v_x) * y.R2 + (v_0 - v_x) * y.R1], [v_inp, v_x])
    inner = sp.simplify(inner_nodes[v_inp] / v_0)
    rel["inner_loop"] = Relation("inner positive loop gain", y.A_A * inner, None, "INP to V0 and back through R2, R1")
    (threshold,) = sp.solve(sp.Eq(y.A_A0 * inner, 1), y.Rs)
    (threshold_paper,) = sp.solve(sp.Eq(y.A_A0 * inner.series(y.Rs, 0, 2).removeO(), 1), y.Rs)
    rel["rs_threshold"] = Relation("R_s at which T gets a right-half-plane pole", sp.simplify(threshold),
                                   threshold_paper, "the paper's bound keeps the inner loop to first order in R_s")

    # one-pole amplifiers: the system's characteristic polynomial and T's poles
    gain_a_model = one_pole_model(y.A_A0, y.pA)
    gain_m_model = one_pole_model(y.A_M0, y.pM)
    closed_matrix, _ = sp.linear_eq_to_matrix(_system_equations(True, gain_a_model, gain_m_model), NODES)
    broken_matrix, _ = sp.linear_eq_to_matrix(_system_equations(False, gain_a_model, gain_m_model), NODES)
    rel["characteristic"] = Relation("characteristic polynomial, one-pole amplifiers",
                                     sp.expand(closed_matrix.det()), None, "its roots are the closed-loop poles")
    # With the loop broken, the sources drive the node matrix from outside, so T's poles are its roots.
    rel["loop_poles"] = Relation("denominator of T, one-pole amplifiers",
                                 sp.expand(broken_matrix.det()), None, "its roots are the poles of T")
    return rel


# numpy functions
def _number(name: str, value, *, positive: bool = False, nonnegative: bool = False, complex_ok: bool = False):
    if value is None:
        raise RelationError(f"{name} is missing")
    if isinstance(value, (str, bytes)):
        raise RelationError(f"{name} = {value!r} is not a number")
    try:
        array = np.asarray(value, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise RelationError(f"{name} = {value!r} is not a number") from None
    if not np.all(np.isfinite(array)):
        raise RelationError(f"{name} = {value!r} is not finite")
    if complex_ok and not np.any(array.imag):
        array = array.real
    if positive and not np.all(array > 0):
        raise RelationError(f"{name} = {value!r} must be greater than zero")
    if nonnegative and not np.all(array >= 0):
        raise RelationError(f"{name} = {value!r} must not be negative")
    return array if array.ndim else array[()]


def _positive(**values):
    return [_number(name, value, positive=True) for name, value in values.items()]


@functools.cache
def _function(key: str, args: tuple[str, ...], paper: bool = False):
    relation = derive()[key]
    expression = relation.paper if paper else relation.derived
    return sp.lambdify([getattr(symbol, name) for name in args], expression, modules="numpy")


@functools.cache
def _coefficients(key: str, args: tuple[str, ...]):
    poly = sp.Poly(derive()[key].derived, s)
    return sp.lambdify([getattr(symbol, name) for name in args], poly.all_coeffs(), modules="numpy")


def _roots(coefficients) -> np.ndarray:
    coefficients = np.array(coefficients, dtype=float)
    return np.sort_complex(np.roots(coefficients / coefficients[0]))


def amplifier_gain(s_value, *, A0, poles):
    """A0 / prod(1 + s/p) at s, for pole magnitudes p in rad/s."""
    result = _number("A0", A0, positive=True) + 0j
    s_value = _number("s", s_value, complex_ok=True)
    for k, pole in enumerate(poles):
        result = result / (1 + s_value / _number(f"pole {k + 1}", pole, positive=True))
    return result


def addamp_transfer(*, R1, R2, A):
    """H of Fig. 1 for the AddAmp gain A at one s (eq. 3)."""
    return _function("H", ("A", "R1", "R2"))(_number("A", A, complex_ok=True), *_positive(R1=R1, R2=R2))


# The zero's relations take their arguments in this order.
ZERO_ARGS = ("A0", "p1", "p2", "R1", "R2")


def zero_one_pole(*, R1, R2, A0, p1):
    """The zero of H in the s-plane for A = A0/(1 + s/p1), exactly: -p1 (1 + A0 R1/R2)."""
    args = tuple(name for name in ZERO_ARGS if name != "p2")
    return _function("zero_one_pole", args)(*_positive(A0=A0, p1=p1, R1=R1, R2=R2))


def zero_eq9(*, R1, R2, w0):
    """The zero of eq. 9, -w0 R1/R2, for the AddAmp's unity-gain frequency w0."""
    return _function("zero_one_pole", ("w0", "R1", "R2"), paper=True)(*_positive(w0=w0, R1=R1, R2=R2))


def zeros_two_pole(*, R1, R2, A0, p1, p2):
    """Both zeros of H in the s-plane for A = A0/((1 + s/p1)(1 + s/p2)): the roots of R1 A(s) + R2 = 0."""
    values = _positive(A0=A0, p1=p1, p2=p2, R1=R1, R2=R2)
    return _roots(_coefficients("zero_polynomial", ZERO_ARGS)(*values))


def zeros_two_pole_rhp(*, R1, R2, A0, p1, p2, zC):
    """Both zeros of H in the s-plane for A = A0 (1 - s/zC)/((1 + s/p1)(1 + s/p2)), zC > 0 a right-half-plane zero."""
    values = _positive(A0=A0, p1=p1, p2=p2, R1=R1, R2=R2, zC=zC)
    return _roots(_coefficients("zero_polynomial_rhp", ZERO_ARGS + ("zC",))(*values))


# The system's relations take the amplifier gains at one s, then the resistors.
SYSTEM_ARGS = ("A_A", "A_M", "R1", "R2", "R3", "R4")


def _system_values(R1, R2, R3, R4, A_A, A_M):
    return [_number("A_A", A_A, complex_ok=True), _number("A_M", A_M, complex_ok=True),
            *_positive(R1=R1, R2=R2, R3=R3, R4=R4)]


def feedback_main(*, R3, R4):
    """F = R3/(R3 + R4), the MainAmp's feedback factor."""
    r3, r4 = _positive(R3=R3, R4=R4)
    return r3 / (r3 + r4)


def loop_gain(*, R1, R2, R3, R4, A_A, A_M, Rs=0.0):
    """T at INN; with a source resistance Rs the inner positive loop is included."""
    values = _system_values(R1, R2, R3, R4, A_A, A_M) + [_number("Rs", Rs, nonnegative=True)]
    return _function("T_rs", SYSTEM_ARGS + ("Rs",))(*values)


def loop_gain_eq10(*, R1, R2, R3, R4, A_A):
    """The paper's A_s = H_A (1 + R4/R3) (eq. 10)."""
    return _function("T", SYSTEM_ARGS, paper=True)(*_system_values(R1, R2, R3, R4, A_A, 1.0))


def closed_gain(*, R1, R2, R3, R4, A_A, A_M, Rs=0.0):
    """V_OUT / v_s with OUT wired to INN and the source behind Rs."""
    values = _system_values(R1, R2, R3, R4, A_A, A_M) + [_number("Rs", Rs, nonnegative=True)]
    return _function("closed_gain", SYSTEM_ARGS + ("Rs",))(*values)


def gain_error(*, R1, R2, R3, R4, A_A, A_M):
    """1 - V_OUT / V_INP with OUT wired to INN."""
    return _function("gain_error", SYSTEM_ARGS)(*_system_values(R1, R2, R3, R4, A_A, A_M))


def thd_closed(thd_open, *, R1, R2, R3, R4, A_A, A_M):
    """Closed-loop THD: the MainAmp's open-loop THD divided by |(1 + A_M F)(1 + T)|."""
    values = [_number("thd_open", thd_open, positive=True)] + _system_values(R1, R2, R3, R4, A_A, A_M)
    return np.abs(_function("thd_closed", ("thd_open",) + SYSTEM_ARGS)(*values))


def thd_closed_eq12(thd_open, *, R1, R2, R3, R4, A_A, A_M):
    values = [_number("thd_open", thd_open, positive=True)] + _system_values(R1, R2, R3, R4, A_A, A_M)
    return np.abs(_function("thd_closed", ("thd_open",) + SYSTEM_ARGS, paper=True)(*values))


def thd_closed_eq13(thd_open, *, R1, R2, A_A, A_M):
    values = [_number("thd_open", thd_open, positive=True), _number("A_A", A_A, complex_ok=True),
              _number("A_M", A_M, complex_ok=True), *_positive(R1=R1, R2=R2)]
    return np.abs(_function("thd_closed_limit", ("thd_open", "A_A", "A_M", "R1", "R2"))(*values))


def pole_main_closed(*, R3, R4, A_M0, pM):
    """Magnitude of the closed MainAmp's pole for A_M = A_M0/(1 + s/pM), exactly: pM (1 + A_M0 F)."""
    return _function("pM1", ("A_M0", "pM", "R3", "R4"))(*_positive(A_M0=A_M0, pM=pM, R3=R3, R4=R4))


def pole_pm1_eq14(*, R3, R4, w0M):
    """pM1 = w0M R3/(R3 + R4) (eq. 14)."""
    return _function("pM1", ("w0M", "R3", "R4"), paper=True)(*_positive(w0M=w0M, R3=R3, R4=R4))


def w0a_eq16(*, R1, R2, R3, R4, w0M):
    """The AddAmp unity-gain frequency that puts its zero on pM1 (eq. 15 and 16)."""
    values = _positive(w0M=w0M, R1=R1, R2=R2, R3=R3, R4=R4)
    return _function("w0A", ("w0M", "R1", "R2", "R3", "R4"))(*values)


def window_holds(*, pM1, zA, pM2) -> bool:
    """Eq. 17, pM1 < zA < pM2, on magnitudes."""
    low, zero, high = _positive(pM1=pM1, zA=zA, pM2=pM2)
    return bool(np.all((low < zero) & (zero < high)))


def inner_loop_gain(*, Rs, R1, R2, A_A):
    """A_A Rs/(Rs + R1 + R2), the positive loop from INP through the AddAmp, R2 and R1."""
    values = [_number("A_A", A_A, complex_ok=True), _number("Rs", Rs, nonnegative=True), *_positive(R1=R1, R2=R2)]
    return _function("inner_loop", ("A_A", "Rs", "R1", "R2"))(*values)


def rs_threshold(*, R1, R2, A_A0):
    """The source resistance above which T has a right-half-plane pole: (R1 + R2)/(A_A0 - 1)."""
    gain, r1, r2 = _positive(A_A0=A_A0, R1=R1, R2=R2)
    if not np.all(gain > 1):
        raise RelationError(f"A_A0 = {A_A0!r} must exceed 1 for the inner loop to reach unity")
    return _function("rs_threshold", ("A_A0", "R1", "R2"))(gain, r1, r2)


def rs_threshold_paper(*, R1, R2, A_A0):
    """The paper's bound (R1 + R2)/A_A (section 2.1)."""
    return _function("rs_threshold", ("A_A0", "R1", "R2"), paper=True)(*_positive(A_A0=A_A0, R1=R1, R2=R2))


# The polynomials of the one-pole system take their arguments in this order.
POLY_ARGS = ("A_A0", "pA", "A_M0", "pM", "R1", "R2", "R3", "R4", "Rs")


def _poly_values(R1, R2, R3, R4, Rs, A_A0, pA, A_M0, pM):
    return [*_positive(A_A0=A_A0, pA=pA, A_M0=A_M0, pM=pM, R1=R1, R2=R2, R3=R3, R4=R4),
            _number("Rs", Rs, nonnegative=True)]


def closed_loop_poles(*, R1, R2, R3, R4, Rs, A_A0, pA, A_M0, pM):
    """Roots of the characteristic polynomial with one-pole amplifiers, in the s-plane."""
    values = _poly_values(R1, R2, R3, R4, Rs, A_A0, pA, A_M0, pM)
    return _roots(_coefficients("characteristic", POLY_ARGS)(*values))


def loop_gain_poles(*, R1, R2, R3, R4, Rs, A_A0, pA, A_M0, pM):
    """Poles of T with one-pole amplifiers, in the s-plane; one crosses into the right half above rs_threshold."""
    values = _poly_values(R1, R2, R3, R4, Rs, A_A0, pA, A_M0, pM)
    return _roots(_coefficients("loop_poles", POLY_ARGS)(*values))


def right_half_plane_count(roots) -> int:
    return int(np.count_nonzero(np.real(_number("roots", roots, complex_ok=True)) > 0))


# printing
def format_relations(latex: bool = False) -> str:
    show = sp.latex if latex else sp.sstr
    lines = []
    for key, relation in derive().items():
        derived = relation.derived
        if key in ("zero_polynomial", "characteristic", "loop_poles"):
            derived = sp.collect(derived, s, func=sp.factor)
        lines.append(f"{key}: {relation.name}")
        lines.append(f"    derived: {show(derived)}")
        if relation.paper is not None:
            lines.append(f"    paper:   {show(relation.paper)}")
        if relation.note:
            lines.append(f"    note:    {relation.note}")
    return "\n".join(lines) + "\n"
