# Pair and triplet transfer from the fitted unit finger

import numpy as np

from .kitdata import StudyError

# Differential input grid in V, 1 mV steps as in the dc bench
VIN = np.round(np.arange(-100, 101) * 1e-3, 6)
ZERO = 100

# Tail current per narrow finger in A, log spaced; up to 2.5 mA, so that an I2 of 2.4 mA at the top code fits on the
# three 13 um fingers of the narrowest W2 that the search walks
DENSITY = np.geomspace(0.005e-6, 2500e-6, 286)


def solve_source(finger, vg_wide, vg_narrow, ratio, density, iterations=48):
    """Source voltage where ratio * i(wide) + i(narrow) carries the tail, by bisection."""
    low = np.full(np.broadcast(vg_wide, density).shape, finger.vs[1])
    high = np.full(low.shape, finger.vs[-2])

    # Mark tails that need a source voltage off the grid at either end
    short = ratio * finger(vg_wide, low) + finger(vg_narrow, low) < density
    short |= ratio * finger(vg_wide, high) + finger(vg_narrow, high) > density
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = ratio * finger(vg_wide, middle) + finger(vg_narrow, middle) > density
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    source = 0.5 * (low + high)
    return np.where(short, np.nan, source)


class PairTable:
    """Output current and source voltage of one pair over tail density and input."""

    def __init__(self, finger, vcm, ratio):
        vg_wide = vcm + VIN[None, :] / 2
        vg_narrow = vcm - VIN[None, :] / 2
        density = DENSITY[:, None]
        self.source = solve_source(finger, vg_wide, vg_narrow, ratio, density)
        wide = ratio * finger(vg_wide, self.source)
        narrow = finger(vg_narrow, self.source)
        self.output = wide - narrow

        # Keep the devices' small-signal terms at zero input for the offset budget
        s0 = self.source[:, ZERO]
        self.i_narrow = narrow[:, ZERO]
        self.g_wide = ratio * finger.gm(vcm, s0)
        self.g_narrow = finger.gm(vcm, s0)
        self.bias = s0

    def rows(self, density, table=None):
        """Interpolate rows of a table at the given densities, cubic in log density."""
        return Lookup(density).apply(self.output if table is None else table)


class Lookup:
    """Cubic interpolation weights in log density, computed once for many tables."""

    def __init__(self, density):
        density = np.asarray(density, float)
        finite = density[np.isfinite(density)]
        if finite.size and (finite.min() < DENSITY[1] or finite.max() > DENSITY[-3]):
            raise StudyError(f"tail density {finite.min():.3g} to {finite.max():.3g} A is outside the table")
        position = np.interp(np.log(np.where(np.isfinite(density), density, DENSITY[1])), np.log(DENSITY),
                             np.arange(DENSITY.size))
        self.index = np.floor(position).astype(int)
        t = position - self.index
        a = -0.5
        self.weights = [np.where(d <= 1, (a + 2) * d**3 - (a + 3) * d**2 + 1, a * d**3 - 5 * a * d**2 + 8 * a * d - 4 * a)
                        for d in (1 + t, t, 1 - t, 2 - t)]

    def apply(self, table):
        if table.ndim == 2:
            return sum(w[..., None] * table[self.index - 1 + k] for k, w in enumerate(self.weights))
        return sum(w * table[self.index - 1 + k] for k, w in enumerate(self.weights))


class CornerModel:
    """The triplet at one corner, built from the pair tables of one unit finger."""

    def __init__(self, finger, kit, ratio):
        self.finger = finger
        self.kit = kit
        self.ratio = ratio
        self.outer = PairTable(finger, kit.vcm, ratio)
        self.inner = PairTable(finger, kit.vcm, 1)

    def output(self, wu, w2, i1, i2, crossed=True):
        """Output current over VIN for finger counts wu, w2 and tails i1 = i3, i2 (arrays broadcast)."""
        wu, w2, i1, i2 = (np.asarray(x, float) for x in (wu, w2, i1, i2))
        outer = self.outer.rows(i1 / wu)
        inner = self.inner.rows(i2 / w2)
        sign = -1 if crossed else 1
        return wu[..., None] * (outer - outer[..., ::-1]) + sign * w2[..., None] * inner


def gm(output):
    return np.gradient(output, VIN, axis=-1)
