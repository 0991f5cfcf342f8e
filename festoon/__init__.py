"""Measurements for the festoon-rx benches."""


class MeasurementError(Exception):
    """A record that cannot give the figure asked of it."""
