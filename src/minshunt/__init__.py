"""Sized SKY130 supply-protection blocks."""

__version__ = "0.1.0"
