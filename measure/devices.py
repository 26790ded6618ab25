import math

from .wave import WaveError


def highest_by_device(tables):
    """Highest value of every device over several {device: value} tables, highest first.

    Devices with equal values keep the order in which they were first met. A table that is
    empty, or a value that is not a finite number, raises WaveError.
    """
    tables = list(tables)
    if not tables:
        raise WaveError("no tables")
    merged = {}
    for index, table in enumerate(tables):
        if not table:
            raise WaveError(f"table {index} is empty")
        for device, value in table.items():
            try:
                value = float(value)
            except (TypeError, ValueError) as error:
                raise WaveError(f"{device}: {value!r} is not a number") from error
            if not math.isfinite(value):
                raise WaveError(f"{device}: {value} is not finite")
            merged[device] = max(merged.get(device, -math.inf), value)
    return dict(sorted(merged.items(), key=lambda item: -item[1]))
