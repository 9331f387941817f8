"""Measurements on ngspice results for the skbiquad benches."""

from .errors import MeasureError

__all__ = ["MeasureError"]
