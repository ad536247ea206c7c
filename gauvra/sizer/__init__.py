class SizerError(Exception):
    """A sizing step whose input or result cannot be trusted."""
