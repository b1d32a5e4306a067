"""Measurement code of madrona-trim: reading ngspice output and turning it into figures."""


class MeasError(ValueError):
    """Input that a measurement cannot judge."""
