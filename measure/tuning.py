"""Regula falsi on the tuning voltage for the pole frequency."""

from ._checks import finite_number
from .errors import MeasureError


class RegulaFalsi:
    """Search the tuning voltage that puts f0 on target.

    The pole frequency falls as the tuning voltage rises, and a probe without an f0 (None) reads
    as f0 too low. The first probe is at the bottom of the bracket, where the resistors are fully
    on, so it gives the reach. While an end of the bracket has no f0 the search halves the
    bracket, and once both ends have one it steps by regula falsi with the Illinois rule. It
    stops at the first probe within `precision` of the target, or after `steps` probes.

    The secant is taken on f0 rather than on log f0, because f0 follows the conductance of the
    triode resistors, which is close to linear in vtune.
    """

    def __init__(self, lo, hi, steps=10, target=10e6, tolerance=0.01, precision=5e-4):
        self.lo = finite_number("lo", lo)
        self.hi = finite_number("hi", hi)
        if not self.lo < self.hi:
            raise MeasureError(f"empty tuning bracket [{lo}, {hi}]")
        self.bottom = self.lo
        if int(steps) != steps or steps < 1:
            raise MeasureError(f"steps must be a positive integer, got {steps!r}")
        self.steps = int(steps)
        self.target = finite_number("target", target)
        if self.target <= 0:
            raise MeasureError("target frequency must be positive")
        self.tolerance = finite_number("tolerance", tolerance)
        if self.tolerance < 0:
            raise MeasureError("tolerance must not be negative")
        self.precision = finite_number("precision", precision)
        if self.precision < 0:
            raise MeasureError("precision must not be negative")
        self.probes = []
        # f0 / target - 1 at each end, None while that end has no f0
        self.lo_error = None
        self.hi_error = None
        self.moved = None
        self.out_of_reach = False

    @property
    def done(self):
        if self.out_of_reach or len(self.probes) >= self.steps:
            return True
        _, f0 = self.result()
        return f0 is not None and abs(f0 / self.target - 1) <= self.precision

    def next_probe(self):
        if self.done:
            raise MeasureError(f"search finished after {len(self.probes)} probes")
        if not self.probes:
            return self.bottom
        if self.lo_error is None or self.hi_error is None:
            return 0.5 * (self.lo + self.hi)
        vtune = (self.lo * self.hi_error - self.hi * self.lo_error) / (self.hi_error - self.lo_error)
        # rounding can put the secant on an end
        if not self.lo < vtune < self.hi:
            return 0.5 * (self.lo + self.hi)
        return vtune

    def update(self, vtune, f0_or_none):
        if self.done:
            raise MeasureError(f"search finished after {len(self.probes)} probes")
        vtune = finite_number("vtune", vtune)
        if not self.lo <= vtune <= self.hi:
            raise MeasureError(f"probe {vtune} V is outside the bracket [{self.lo}, {self.hi}]")
        if not self.probes and vtune != self.bottom:
            raise MeasureError(f"the first probe must be at the bottom of the bracket, {self.bottom} V, "
                               f"not {vtune} V")
        f0 = None if f0_or_none is None else finite_number("f0", f0_or_none)
        if f0 is not None and f0 <= 0:
            raise MeasureError(f"f0 must be positive, got {f0}")
        secant = self.lo_error is not None and self.hi_error is not None
        self.probes.append((vtune, f0))

        # the bottom reads too low: no vtune in the bracket reaches the target
        if len(self.probes) == 1 and (f0 is None or f0 <= self.target):
            self.hi = vtune
            self.out_of_reach = True
            return

        # Illinois: an end kept twice in a row has its error halved
        error = None if f0 is None else f0 / self.target - 1
        if error is not None and error > 0:
            self.lo, self.lo_error = vtune, error
            if secant and self.moved == "lo":
                self.hi_error /= 2
            self.moved = "lo" if secant else None
        else:
            self.hi, self.hi_error = vtune, error
            if secant and error is not None and self.moved == "hi":
                self.lo_error /= 2
            self.moved = "hi" if secant and error is not None else None

    def reach(self):
        """f0 at the bottom of the bracket, or None if it had none."""
        if not self.probes:
            raise MeasureError("no probe yet, so no reach")
        return self.probes[0][1]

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
