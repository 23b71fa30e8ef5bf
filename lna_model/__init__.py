class ModelError(Exception):
    """A block run or a parameter file can't give the model a trustworthy parameter."""
