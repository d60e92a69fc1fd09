"""Equation-based sizing of the op-amp-looped bandgap reference."""

__version__ = "0.1.0"
