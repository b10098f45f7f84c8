"""Sizing, layout and sign-off of an integrator-based bias DAC in IHP SG13G2."""

__version__ = "0.1.0"
