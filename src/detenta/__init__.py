"""detenta: a 12-track standard-cell library for SKY130 at 0.5 V."""

__version__ = "0.1.0"
