"""hushwire: coupled-bus delay and crosstalk kit for sky130 (and later ihp-sg13g2)."""
__version__ = "0.1.0"
