"""Measurement errors"""


class MeasurementError(Exception):
    """A measurement that can't be made from its inputs."""


class RawFileError(MeasurementError):
    """A raw file that is missing, truncated or unreadable."""
