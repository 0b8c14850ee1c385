"""gold-tile: analog primitives and blocks on sky130 and ihp-sg13g2."""

__version__ = "0.1.0"
