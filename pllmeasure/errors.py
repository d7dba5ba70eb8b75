"""Measurement errors"""


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give an honest figure."""
