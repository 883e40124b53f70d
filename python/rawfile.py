from collections import OrderedDict
from dataclasses import dataclass, field
import os

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    vectors: OrderedDict
    path: str = ""
    date: str = ""
    commands: list = field(default_factory=list)

    @property
    def points(self):
        return len(next(iter(self.vectors.values())))


HEADER_FIELDS = (
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
)
VARIABLE_ATTRIBUTES = ("min", "max", "color", "grid", "plot", "dims")
REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")


def read_raw(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while True:
        plot, position = _read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
        position = _skip_blank(data, position)
        if position >= len(data):
            return plots
        if not _starts_header(data, position):
            raise RawFileError(
                f"{path}: trailing garbage after plot {len(plots)}, {len(data) - position} bytes "
                f"that do not start a plot (more points than No. Points says, or stray data)")


def vector(plot, name):
    if name in plot.vectors:
        return plot.vectors[name]
    # ngspice writes a vector of voltage type as v(name) when everything was saved
    wanted = {name.lower(), f"v({name.lower()})"}
    folded = [key for key in plot.vectors if key.lower() in wanted]
    if len(folded) == 1:
        return plot.vectors[folded[0]]
    names = ", ".join(plot.vectors)
    raise RawFileError(
        f"{plot.path}: plot '{plot.name}' has no vector '{name}' (it has {names})")


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b" ", b"\t", b"\r", b"\n"):
        position += 1
    return position


def _starts_header(data, position):
    head = data[position:position + 16].lower()
    return head.startswith(b"title:") or head.startswith(b"plotname:")


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
        following = end
    else:
        following = end + 1
    return data[position:end].decode("latin-1").rstrip("\r"), following


def _read_plot(data, position, path, number):
    where = f"{path}: plot {number}"
    header = {}
    commands = []
    variables = None
    while True:
        if position >= len(data):
            missing = "variable list" if variables is None else "data section"
            raise RawFileError(f"{where}: incomplete header, file ends before its {missing}")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or key not in HEADER_FIELDS:
            shown = line if len(line) <= 40 else line[:40] + "..."
            raise RawFileError(f"{where}: unknown header field in line '{shown}'")

        if key in ("title", "plotname") and key in header:
            raise RawFileError(f"{where}: incomplete header, a new plot starts before the data section")
        if key == "command":
            commands.append(value)
        elif key == "option":
            pass
        elif key == "variables":
            variables, position = _read_variables(data, position, value, header, where)
        elif key in ("values", "binary"):
            break
        else:
            if key in header:
                raise RawFileError(f"{where}: header field '{key}' is given twice")
            header[key] = value

    for name in REQUIRED_FIELDS:
        if name not in header:
            raise RawFileError(f"{where}: incomplete header, no '{name}' field")
    if variables is None:
        raise RawFileError(f"{where}: incomplete header, no variable list")
    complex_data = _parse_flags(header["flags"], where)
    points = _count(header, "no. points", where)
    if "dimensions" in header:
        _check_dimensions(header["dimensions"], points, where)

    if key == "binary":
        values, position = _read_binary(data, position, len(variables), points, complex_data, where)
    else:
        values, position = _read_ascii(data, position, len(variables), points, complex_data, where)

    vectors = OrderedDict()
    for index, name in enumerate(variables):
        column = values[:, index]
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise RawFileError(
                f"{where}: vector '{name}' has a non-finite value at point {bad[0]}")
        vectors[name] = column.copy()
    return Plot(header.get("title", ""), header["plotname"], tuple(header["flags"].split()),
                vectors, path, header.get("date", ""), commands), position


def _count(header, key, where):
    text = header[key]
    try:
        number = int(text)
    except ValueError:
        raise RawFileError(f"{where}: bad header, '{key}' is '{text}', not a count") from None
    if number < 1:
        raise RawFileError(f"{where}: bad header, '{key}' is {number}")
    return number


def _parse_flags(text, where):
    kinds = set()
    for flag in text.lower().split():
        if flag in ("real", "complex"):
            kinds.add(flag)
        elif flag == "unpadded":
            raise RawFileError(f"{where}: unpadded raw files are not read, since their points have no fixed size")
        elif flag != "padded":
            raise RawFileError(f"{where}: unknown flag '{flag}'")
    if len(kinds) != 1:
        raise RawFileError(f"{where}: bad header, flags '{text}' must say real or complex")
    return "complex" in kinds


def _check_dimensions(text, points, where):
    try:
        sizes = [int(size) for size in text.replace(",", " ").split()]
    except ValueError:
        raise RawFileError(f"{where}: bad header, dimensions '{text}'") from None
    if not sizes or int(np.prod(sizes)) != points:
        raise RawFileError(f"{where}: bad header, dimensions '{text}' do not match {points} points")


def _read_variables(data, position, first, header, where):
    if "no. variables" not in header:
        raise RawFileError(f"{where}: bad header, the variable list comes before 'No. Variables'")
    expected = _count(header, "no. variables", where)
    names = []
    line = first
    while len(names) < expected:
        if not line:
            if position >= len(data):
                raise RawFileError(
                    f"{where}: variable count does not match, No. Variables is {expected} "
                    f"but the file ends after {len(names)}")
            line, position = _next_line(data, position)
            if not line.strip():
                line = ""
                continue
        tokens = line.split()
        if not tokens[0].isdigit():
            raise RawFileError(
                f"{where}: variable count does not match, No. Variables is {expected} "
                f"but {len(names)} are listed")
        if len(tokens) < 3 or int(tokens[0]) != len(names):
            raise RawFileError(f"{where}: bad variable line '{line.strip()}'")
        for attribute in tokens[3:]:
            if attribute.partition("=")[0].lower() not in VARIABLE_ATTRIBUTES:
                raise RawFileError(f"{where}: unknown field '{attribute}' in variable line '{line.strip()}'")
        if tokens[1] in names:
            raise RawFileError(f"{where}: vector '{tokens[1]}' is listed twice")
        names.append(tokens[1])
        line = ""

    following = _skip_blank(data, position)
    line, _ = _next_line(data, following)
    if line.split() and line.split()[0].isdigit():
        raise RawFileError(
            f"{where}: variable count does not match, more than the {expected} "
            f"of No. Variables are listed")
    return names, position


def _read_binary(data, position, variables, points, complex_data, where):
    width = 2 if complex_data else 1
    point_bytes = 8 * width * variables
    available = len(data) - position
    if available < point_bytes * points:
        whole, partial = divmod(available, point_bytes)
        detail = f" and a partial point of {partial} bytes" if partial else ""
        raise RawFileError(
            f"{where}: data section truncated, header says {points} points "
            f"but the file holds {whole}{detail}")
    flat = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
    flat = flat.reshape(points, variables * width)
    if complex_data:
        values = flat[:, 0::2] + 1j * flat[:, 1::2]
    else:
        values = flat.copy()
    return values, position + point_bytes * points


def _read_ascii(data, position, variables, points, complex_data, where):
    values = np.empty((points, variables), dtype=complex if complex_data else float)
    point = 0
    column = -1
    while point < points:
        if position >= len(data) or _starts_header(data, _skip_blank(data, position)):
            detail = " and a partial point" if column >= 0 else ""
            raise RawFileError(
                f"{where}: data section truncated, header says {points} points "
                f"but the file holds {point}{detail}")
        line, position = _next_line(data, position)
        for token in line.split():
            if point >= points:
                raise RawFileError(f"{where}: more values than the header's {points} points")
            if column < 0:
                if token != str(point):
                    raise RawFileError(f"{where}: point {point} is numbered '{token}'")
                column = 0
                continue
            values[point, column] = _ascii_value(token, complex_data, where, point)
            column += 1
            if column == variables:
                point += 1
                column = -1
    return values, position


def _ascii_value(token, complex_data, where, point):
    try:
        if complex_data:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{where}: bad value '{token}' at point {point}") from None
