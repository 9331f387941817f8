"""Bisection on the tuning voltage for the pole frequency."""

from ._checks import finite_number
from .errors import MeasureError


class Bisection:
    """Search the tuning voltage that puts f0 on target.

    The pole frequency falls as the tuning voltage rises. A probe without a falling
    phase crossing (f0 None) is taken as f0 below the range, so too low.
    """

    def __init__(self, lo, hi, steps=14, target=10e6, tolerance=0.01):
        self.lo = finite_number("lo", lo)
        self.hi = finite_number("hi", hi)
        if not self.lo < self.hi:
            raise MeasureError(f"empty tuning bracket [{lo}, {hi}]")
        if int(steps) != steps or steps < 1:
            raise MeasureError(f"steps must be a positive integer, got {steps!r}")
        self.steps = int(steps)
        self.target = finite_number("target", target)
        if self.target <= 0:
            raise MeasureError("target frequency must be positive")
        self.tolerance = finite_number("tolerance", tolerance)
        if self.tolerance < 0:
            raise MeasureError("tolerance must not be negative")
        self.probes = []

    @property
    def done(self):
        return len(self.probes) >= self.steps

    def next_probe(self):
        if self.done:
            raise MeasureError(f"search finished after {self.steps} steps")
        return 0.5 * (self.lo + self.hi)

    def update(self, vtune, f0_or_none):
        if self.done:
            raise MeasureError(f"search finished after {self.steps} steps")
        vtune = finite_number("vtune", vtune)
        if not self.lo <= vtune <= self.hi:
            raise MeasureError(f"probe {vtune} V is outside the bracket [{self.lo}, {self.hi}]")
        f0 = None if f0_or_none is None else finite_number("f0", f0_or_none)
        if f0 is not None and f0 <= 0:
            raise MeasureError(f"f0 must be positive, got {f0}")
        self.probes.append((vtune, f0))

        if f0 is not None and f0 > self.target:
            self.lo = vtune
        else:
            self.hi = vtune

    def result(self):
        """(vtune, f0) of the probe closest to target, or (None, None) if no probe had an f0."""
        valid = [(vtune, f0) for vtune, f0 in self.probes if f0 is not None]
        if not valid:
            return None, None
        return min(valid, key=lambda probe: abs(probe[1] / self.target - 1))

    def within(self):
        _, f0 = self.result()
        if f0 is None:
            return False
        return abs(f0 / self.target - 1) <= self.tolerance


def headroom(vtune, vss, vdd):
    """Distance of the tuning voltage from the nearer supply rail."""
    vtune = finite_number("vtune", vtune)
    vss = finite_number("vss", vss)
    vdd = finite_number("vdd", vdd)
    if not vss < vdd:
        raise MeasureError(f"supply rails out of order: vss {vss}, vdd {vdd}")
    return min(vtune - vss, vdd - vtune)
