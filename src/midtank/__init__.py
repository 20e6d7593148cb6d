"""Sizing, netlists and layout of a switched-capacitor resonator on SKY130."""

__version__ = "0.1.0"
