import math


def worst(values_by_corner, sense):
    """(corner, value) of the largest value for sense "max" or the smallest for "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f'sense must be "max" or "min", not {sense!r}')
    if not values_by_corner:
        raise ValueError("no corner to pick from")
    for corner, value in values_by_corner.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value ({value})")

    # a tie goes to the corner whose name sorts first, which keeps the pick independent of dict order
    sign = -1 if sense == "max" else 1
    corner = min(values_by_corner, key=lambda name: (sign * values_by_corner[name], str(name)))
    return corner, values_by_corner[corner]
