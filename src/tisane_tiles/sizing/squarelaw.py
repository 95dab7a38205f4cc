# Square-law model of the triplet core

import functools

import numpy as np
import sympy

v, K, I = sympy.symbols("v K I", positive=True)
A, Ku, K2, I1, I2 = sympy.symbols("A k_unit k2 i1 i2", positive=True)


def _overdrive(vin, k, tail, ratio):
    """Where both devices conduct, the radical and the wide device's overdrive."""
    k_wide = ratio * k
    k_sum = k_wide + k

    # Bound the region by each device's cut-off
    inside = (vin > -np.sqrt(tail / k)) & (vin < np.sqrt(tail / k_wide))

    # Solve K_A u^2 + K_B (u - v)^2 = I for u
    root = np.sqrt(np.where(inside, k_sum * tail - k_wide * k * vin**2, 1.0))
    u = (k * vin + root) / k_sum
    return inside, root, u


def pair_output(vin, k, tail, ratio=1.0):
    """Wide minus narrow drain current of one pair, in A."""
    vin = np.asarray(vin, dtype=float)
    inside, _, u = _overdrive(vin, k, tail, ratio)

    # Give the whole tail to one side beyond the edges
    saturated = np.where(vin > 0, tail, -tail)
    return np.where(inside, 2 * ratio * k * u**2 - tail, saturated)


def pair_gm(vin, k, tail, ratio=1.0):
    """Exact slope of pair_output, in A/V."""
    vin = np.asarray(vin, dtype=float)
    inside, root, u = _overdrive(vin, k, tail, ratio)
    k_wide = ratio * k

    # Differentiate the overdrive
    du = (k - k_wide * k * vin / root) / (k_wide + k)
    return np.where(inside, 4 * k_wide * u * du, 0.0)


def triplet_output(vin, k_unit, i1, i2, k2, ratio=8, crossed=True):
    """Iout = i(OUTP) - i(OUTN) of the three pairs, in A."""
    vin = np.asarray(vin, dtype=float)

    # Drive pair 3 with -vin because its wide device sits on INN
    outer = pair_output(vin, k_unit, i1, ratio) - pair_output(-vin, k_unit, i1, ratio)
    inner = pair_output(vin, k2, i2)
    return outer - inner if crossed else outer + inner


def triplet_gm(vin, k_unit, i1, i2, k2, ratio=8, crossed=True):
    """Exact slope of triplet_output, in A/V."""
    vin = np.asarray(vin, dtype=float)
    outer = pair_gm(vin, k_unit, i1, ratio) + pair_gm(-vin, k_unit, i1, ratio)
    inner = pair_gm(vin, k2, i2)
    return outer - inner if crossed else outer + inner


def pair_series(order=5):
    """Maclaurin series of the equal pair's output in v, up to v**order."""
    output = sympy.sqrt(K) * v * sympy.sqrt(2 * I - K * v**2)
    return sympy.series(output, v, 0, order + 1).removeO()


def series_difference(reference, order=5):
    """Coefficient of each power of v in pair_series minus reference."""
    difference = sympy.expand(pair_series(order) - reference)
    return {power: sympy.simplify(difference.coeff(v, power)) for power in range(order + 1)}


def check_paper_series():
    """Term-by-term difference from Eq. 4 and Eq. 6 of "Realization of an
    analog predistortion circuit for RF optical fiber links" (Section 2)."""
    # Eq. 4, expanded about V = 0
    eq4 = sympy.sqrt(2 * K * I) * (
        v
        - sympy.Rational(1, 2) * v**3 / (2 * I / K)
        - sympy.Rational(1, 2) * sympy.Rational(1, 4) * v**5 / (2 * I / K) ** 2)

    # Eq. 6, written for the inner pair with I2 as tail
    eq6 = sympy.sqrt(2 * K * I) * (v - v**3 / (4 * I / K) - v**5 / (32 * (I / K) ** 2))

    result = {}
    for name, reference in (("Eq. 4", eq4), ("Eq. 6", eq6)):
        for power, difference in series_difference(reference).items():
            result[f"{name}, v^{power}"] = difference
    return result


@functools.lru_cache(maxsize=None)
def triplet_coefficients(crossed=True):
    """Closed forms (a1, a3) in A, k_unit, k2, i1, i2 about Vin = 0."""
    # Expand the ratioed pair from its overdrive
    k_wide = A * Ku
    k_sum = k_wide + Ku
    u = (Ku * v + sympy.sqrt(k_sum * I1 - k_wide * Ku * v**2)) / k_sum
    ratioed = 2 * k_wide * u**2 - I1
    equal = sympy.sqrt(K2) * v * sympy.sqrt(2 * I2 - K2 * v**2)

    # Combine the pairs with the inner one's sign
    sign = -1 if crossed else 1
    output = ratioed - ratioed.subs(v, -v) + sign * equal

    # Take the derivatives at zero
    a1 = sympy.simplify(sympy.diff(output, v).subs(v, 0))
    a3 = sympy.simplify(sympy.diff(output, v, 3).subs(v, 0) / 6)
    return a1, a3


@functools.lru_cache(maxsize=None)
def _a3_over_a1_function(crossed):
    a1, a3 = triplet_coefficients(crossed)
    return sympy.lambdify((A, Ku, K2, I1, I2), a3 / a1, "numpy")


def a3_over_a1(i2_over_i1, i1, k_unit, k2, ratio=8, crossed=True):
    """a3/a1 of the triplet, in 1/V^2."""
    i2 = np.asarray(i2_over_i1, dtype=float) * i1
    return _a3_over_a1_function(crossed)(ratio, k_unit, k2, i1, i2)


def odd_fit(vin, iout, span=0.05):
    """Least-squares a1, a3 of iout = a1 v + a3 v^3 over |v| <= span."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(iout))):
        raise ValueError("odd_fit needs finite values")

    # Keep the points inside the span
    keep = np.abs(vin) <= span
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"odd_fit needs at least 4 points within {span} V")

    # Fit the odd cubic
    design = np.column_stack([vin[keep], vin[keep] ** 3])
    (a1, a3), *_ = np.linalg.lstsq(design, iout[keep], rcond=None)
    return float(a1), float(a3)


def imd3_dbc(a1, a3, amplitude):
    """Two-tone IMD3 of a cubic with each tone at amplitude peak, in dBc."""
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude**3
    product = 3 / 4 * a3 * amplitude**3
    return 20 * np.log10(np.abs(product) / np.abs(fundamental))


def expansion(vin, gm, at=0.04):
    """gm(+at)/gm(0) and gm(-at)/gm(0), interpolated on the grid."""
    vin = np.asarray(vin, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if vin.size == 0 or vin.min() > -at or vin.max() < at:
        raise ValueError(f"grid must cover -{at} V to +{at} V")

    # Sort the grid because np.interp needs rising points
    order = np.argsort(vin)
    vin, gm = vin[order], gm[order]
    centre = np.interp(0.0, vin, gm)
    return float(np.interp(at, vin, gm) / centre), float(np.interp(-at, vin, gm) / centre)
