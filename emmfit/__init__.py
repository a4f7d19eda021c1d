"""Emmfit, a sizing tool for analog blocks on SKY130."""

__version__ = "0.1.0"
