"""Sizing of the current-based degree-two chaos generator on IHP SG13G2."""

__version__ = "0.0.1"
