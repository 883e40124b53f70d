"""Rows of a signoff configuration, their limits and margins."""
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def load(config):
    with open(os.path.join(ROOT, config), "rb") as handle:
        return tomllib.load(handle)


def rows_of(config):
    """Every [[spec]] row, those of the included files first; paths count from the project's root."""
    data = load(config)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)
