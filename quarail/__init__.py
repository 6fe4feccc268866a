"""Quarail product code: the production trim (quarail.trim) and the measurements the benches use (quarail.measure)."""

__version__ = "0.1.0"
