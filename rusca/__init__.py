"""Analog layout generators and sign-off flow for IHP SG13G2."""

__version__ = "0.1.0"
