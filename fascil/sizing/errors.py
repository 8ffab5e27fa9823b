"""Exceptions of the sizing method."""


class SizingError(ValueError):
    """A sizing request violates a limit; the message names the limit."""
