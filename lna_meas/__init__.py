class MeasurementError(Exception):
    """An input file or argument can't give a trustworthy figure."""
