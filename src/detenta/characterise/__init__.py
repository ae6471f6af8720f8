"""detenta lib: characterisation of the extracted cells for Liberty."""

from detenta.characterise.command import main

__all__ = ["main"]
