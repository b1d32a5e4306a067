"""Measurement code of madrona-trim: reading ngspice output and turning it into figures.

Every function refuses input it cannot judge (missing, non-finite, too short, out of range) by raising
MeasError; a bench's post script lets that error end it with a non-zero exit, so a figure that could not
be measured is never printed.
"""


class MeasError(ValueError):
    """Input that a measurement cannot judge."""
