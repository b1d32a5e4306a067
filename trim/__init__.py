"""Offset trim procedure of madrona-trim, run by the tester on each part."""
from .procedure import Reading, Result, TrimError, reading_pf, search

__all__ = ["Reading", "Result", "TrimError", "reading_pf", "search"]
