import numpy as np


def inl_dnl(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError(f"need at least 2 levels in a row, got shape {levels.shape}")
    bad = np.flatnonzero(~np.isfinite(levels))
    if bad.size:
        raise ValueError(f"level of code {bad[0]} is not finite ({levels[bad[0]]})")

    count = levels.size
    fullscale = levels[-1] - levels[0]
    if not fullscale > 0:
        raise ValueError(
            f"output does not rise from code 0 to code {count - 1} "
            f"(full scale {fullscale:.6g})")

    lsb = fullscale / (count - 1)
    inl = (levels - levels[0]) / lsb - np.arange(count)
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl, lsb


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst of an empty or non-flat set of values")
    if not np.all(np.isfinite(values)):
        raise ValueError("worst of a set with non-finite values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
