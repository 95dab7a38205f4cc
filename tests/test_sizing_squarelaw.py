# Square-law model tests

import math

import numpy as np
import pytest
import sympy

from tisane_tiles.sizing import squarelaw

# Triplet point with k_unit = 1 mA/V^2, i1 = 500 uA, k2 = 4 mA/V^2, i2 = 320 uA
POINT = dict(k_unit=1e-3, i1=500e-6, i2=320e-6, k2=4e-3)


def test_equal_pair_gm_at_zero():
    print("equal pair gm at 0 V")

    # sqrt(2 * 5 mA/V^2 * 1 mA) = sqrt(1e-5) = 3.162 mS
    gm = squarelaw.pair_gm(0.0, 5e-3, 1e-3)
    assert gm == pytest.approx(3.16228e-3, rel=1e-5)
    assert squarelaw.pair_output(0.5, 5e-3, 1e-3) == pytest.approx(1e-3)


@pytest.mark.parametrize("ratio", [1, 8])
def test_pair_gm_matches_finite_difference(ratio):
    print(f"pair gm against finite difference, ratio {ratio}")
    k, tail, step = 5e-3, 1e-3, 1e-7
    upper = math.sqrt(tail / (ratio * k))
    lower = -math.sqrt(tail / k)

    # Sample inside, near both edges and beyond them
    points = np.array([0.0, 0.05, -0.1, upper - 1e-3, lower + 1e-3, upper + 0.01, lower - 0.01])
    slope = (squarelaw.pair_output(points + step, k, tail, ratio)
             - squarelaw.pair_output(points - step, k, tail, ratio)) / (2 * step)
    assert np.allclose(squarelaw.pair_gm(points, k, tail, ratio), slope, rtol=1e-5, atol=1e-9)


def test_ratioed_pair_is_unbalanced_at_zero():
    print("ratioed pair output at 0 V, A = 8")
    k, tail, ratio = 5e-3, 1e-3, 8

    # u = sqrt(I / (K_A + K_B)), so I_A = K_A u^2 and I_B = K_B u^2
    u = math.sqrt(tail / (ratio * k + k))
    hand = ratio * k * u**2 - k * u**2
    assert hand == pytest.approx(7 / 9 * tail)
    assert squarelaw.pair_output(0.0, k, tail, ratio) == pytest.approx(hand)


def test_series_matches_paper_and_catches_a_wrong_term():
    print("series against Eq. 4 and Eq. 6")
    assert all(difference == 0 for difference in squarelaw.check_paper_series().values())

    # Plant 1/16 in place of 1/32 in Eq. 6
    v, K, I = squarelaw.v, squarelaw.K, squarelaw.I
    wrong = sympy.sqrt(2 * K * I) * (v - v**3 / (4 * I / K) - v**5 / (16 * (I / K) ** 2))
    difference = squarelaw.series_difference(wrong)
    assert difference[5] != 0
    assert all(difference[power] == 0 for power in range(5))


def test_a3_over_a1_with_equal_outer_pairs():
    print("a3/a1 of the triplet with A = 1")
    k, i1, k2, i2 = POINT["k_unit"], POINT["i1"], POINT["k2"], POINT["i2"]

    # Each equal pair has a1 = sqrt(2 K I) and a3 = -a1 K / (4 I) from Eq. 6,
    # so a1 = 2 g1 - g2 and a3 = -2 g1 K / (4 i1) + g2 K2 / (4 i2) with the inner pair crossed
    g1, g2 = math.sqrt(2 * k * i1), math.sqrt(2 * k2 * i2)
    a1 = 2 * g1 - g2
    a3 = -2 * g1 * k / (4 * i1) + g2 * k2 / (4 * i2)
    assert a3 / a1 == pytest.approx(10.0)
    assert squarelaw.a3_over_a1(i2 / i1, i1, k, k2, ratio=1) == pytest.approx(a3 / a1)


def test_triplet_expansion_and_inner_pair_sign():
    print("triplet gm expansion at 40 mV for A = 1 and A = 8")
    vin = np.linspace(-0.1, 0.1, 2001)
    compressive = squarelaw.expansion(vin, squarelaw.triplet_gm(vin, **POINT, ratio=1))
    expansive = squarelaw.expansion(vin, squarelaw.triplet_gm(vin, **POINT, ratio=8))
    assert compressive[0] == pytest.approx(compressive[1]) and compressive[0] < 1.1
    assert expansive[0] == pytest.approx(expansive[1]) and expansive[0] > 1.1

    # Check the closed form against a fit of the numeric curve
    ratio = POINT["i2"] / POINT["i1"]
    crossed = squarelaw.a3_over_a1(ratio, POINT["i1"], POINT["k_unit"], POINT["k2"])
    a1, a3 = squarelaw.odd_fit(vin, squarelaw.triplet_output(vin, **POINT), span=0.005)
    assert a3 / a1 == pytest.approx(crossed, rel=0.02)

    uncrossed = squarelaw.a3_over_a1(ratio, POINT["i1"], POINT["k_unit"], POINT["k2"], crossed=False)
    assert uncrossed < crossed


def test_odd_fit_and_imd3():
    print("odd fit, IMD3 and their refusals")
    vin = np.linspace(-0.1, 0.1, 41)

    # Put a different curve outside the span to show it is ignored
    iout = np.where(np.abs(vin) <= 0.05, 2e-3 * vin - 0.5 * vin**3, 1.0)
    a1, a3 = squarelaw.odd_fit(vin, iout)
    assert a1 == pytest.approx(2e-3, rel=1e-9) and a3 == pytest.approx(-0.5, rel=1e-9)

    # 3/4 * 0.1 * 0.02^3 = 6e-7 against 1e-3 * 0.02 - 9/4 * 0.1 * 0.02^3 = 1.82e-5
    assert squarelaw.imd3_dbc(1e-3, -0.1, 0.02) == pytest.approx(20 * math.log10(6e-7 / 1.82e-5))

    with pytest.raises(ValueError):
        squarelaw.odd_fit([-0.2, -0.01, 0.0, 0.01, 0.2], [0.0] * 5)
    with pytest.raises(ValueError):
        squarelaw.odd_fit(vin, np.where(vin == vin[20], np.nan, iout))


def test_expansion_reads_each_side():
    print("expansion on lopsided and short grids")
    vin = np.linspace(-0.05, 0.05, 11)

    # Read gm = 1 + 5 v, its mirror, and the grid in falling order
    assert squarelaw.expansion(vin, 1 + 5 * vin) == pytest.approx((1.2, 0.8))
    assert squarelaw.expansion(vin, 1 - 5 * vin) == pytest.approx((0.8, 1.2))
    assert squarelaw.expansion(vin[::-1], 1 + 5 * vin[::-1]) == pytest.approx((1.2, 0.8))

    with pytest.raises(ValueError):
        squarelaw.expansion(np.linspace(-0.03, 0.05, 9), np.ones(9))
