"""Sizing of the switched-capacitor integrator OTAs of single-bit delta-sigma modulators on SKY130."""

__version__ = "0.1.0"
