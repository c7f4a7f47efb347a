"""arwire: parametric reduced-order wire models and the sky130 cells that drive them."""

__version__ = "0.1.0"
