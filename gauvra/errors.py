class MeasureError(Exception):
    """A bench result that cannot be measured."""
