"""Sizing and sign-off of timing blocks on IHP SG13G2."""

__version__ = "0.1.0"
