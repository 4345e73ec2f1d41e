# ==============================================================================
# alpha.py   alpha-power delay of one access phase
# ==============================================================================
"""A phase delay against supply, t = k V / (V - Vt)^a.

k holds the switched capacitance over the drive strength, Vt the phase's
effective threshold and a the velocity-saturation index. All three follow
temperature and process, so a fit holds at the corner of its block runs only.
"""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Phase:
    name: str
    k: float
    vt: float
    a: float

    def delay(self, vdd):
        """Delay in ns at supply vdd in V."""
        if vdd <= self.vt:
            raise ValueError(f"{self.name}: supply {vdd} V is at or below its threshold {self.vt:.3f} V")
        return self.k * vdd / (vdd - self.vt) ** self.a


def fit(name, points):
    """Phase through three (supply V, delay ns) points.

    With Vt fixed, two points give a and a third checks it, so Vt is found by
    bisection on that check between 0 and just below the lowest supply.
    """
    if len(points) != 3:
        raise ValueError(f"{name}: needs three supplies, got {len(points)}")
    points = sorted(points)
    supplies = [v for v, _ in points]
    delays = [t for _, t in points]
    if len(set(supplies)) != 3:
        raise ValueError(f"{name}: supplies {supplies} repeat")
    for v, t in points:
        if not (math.isfinite(t) and t > 0 and v > 0):
            raise ValueError(f"{name}: delay {t} ns at {v} V is not a positive number")

    # Normalised delay t / V, falling with supply
    y = [math.log(t / v) for v, t in points]
    (v1, v2, v3), (y1, y2, y3) = supplies, y

    def index(vt):
        return (y1 - y3) / math.log((v3 - vt) / (v1 - vt))

    def residual(vt):
        return y1 - y2 - index(vt) * math.log((v2 - vt) / (v1 - vt))

    low, high = -1.0, v1 * (1 - 1e-6)
    if residual(low) * residual(high) > 0:
        raise ValueError(f"{name}: delays {delays} ns at {supplies} V fit no threshold below {v1} V")
    for _ in range(200):
        middle = (low + high) / 2
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    vt = (low + high) / 2
    a = index(vt)
    k = math.exp(y1) * (v1 - vt) ** a
    return Phase(name, k, vt, a)
