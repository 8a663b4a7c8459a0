"""Tokavel flash ADC measurements."""

__version__ = "0.1.0"
