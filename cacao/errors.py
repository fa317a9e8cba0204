# Measurement errors


class MeasurementError(Exception):
    """A figure cannot be measured from the records given."""


class TouchstoneError(MeasurementError):
    """A Touchstone file is missing, truncated or garbled."""
