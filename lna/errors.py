"""Error raised by every measurement in the package."""


class MeasurementError(ValueError):
    """A simulator output or a figure that cannot be trusted."""
