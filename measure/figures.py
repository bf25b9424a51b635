import math


def worst(values, sense):
    """The worst of several results: the least where a minimum is required, the greatest for a maximum."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise ValueError("a result is missing")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(f"sense must be min or max, not {sense!r}")
