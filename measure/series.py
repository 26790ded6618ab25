import numpy as np


def finite_series(values, name, error, least=1):
    """values as a one-dimensional float array of at least least finite entries, else error(...)."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as cause:
        raise error(f"{name} holds a value that is not a number") from cause
    if array.ndim != 1 or len(array) < least:
        raise error(f"{name} needs at least {least} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds a value that is not finite")
    return array
