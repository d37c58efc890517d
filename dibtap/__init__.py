"""Dibtap: sizing of a switched-current equaliser tap on SKY130."""

__version__ = "0.1.0"
