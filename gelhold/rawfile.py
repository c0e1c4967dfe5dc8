from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """The raw file is truncated, garbled or not of a form this reader knows."""


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    scale: str  # name of the first vector (time or frequency)
    vectors: dict = field(default_factory=dict)  # lower-case name -> numpy array
    path: str = ""

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector '{key}' in {self.path or 'raw file'}; it holds: {', '.join(self.vectors)}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def scale_values(self):
        """The scale vector, real even in a complex plot."""
        values = self.vectors[self.scale]
        return values.real.copy() if np.iscomplexobj(values) else values

    def node_voltages(self):
        """Node voltages keyed by plain node name, v(xdut.n1) becoming xdut.n1."""
        voltages = {}
        for name, values in self.vectors.items():
            if name.startswith("v(") and name.endswith(")"):
                voltages[name[2:-1]] = values
        return voltages


def read_raw(path):
    """Read an ngspice raw file and return a RawPlot.

    Vectors are keyed by lower-case name. A complex plot gives complex arrays
    and its scale as complex too (use scale_values for the real scale).
    """
    with open(path, "rb") as handle:
        data = handle.read()
    return parse_raw(data, str(path))


def parse_raw(data, path=""):
    where = path or "raw file"
    if not data:
        raise RawFileError(f"{where} is empty")

    # HEADER
    header = {}
    variables = []
    position = 0
    body_kind = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{where}: header ends before its data section")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: header is not text") from None
        position = end + 1

        if line.strip() == "":
            continue
        key, separator, value = line.partition(":")
        if not separator:
            raise RawFileError(f"{where}: header line without a key: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", where)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{where}: variable list is truncated")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{where}: garbled variable line {index}: {' '.join(fields)!r}")
                variables.append(fields[1].lower())
            continue
        if key in ("values", "binary"):
            body_kind = key
            break
        header[key] = value.strip()

    if body_kind is None:
        raise RawFileError(f"{where}: no Values or Binary section")
    if "plotname" not in header or "flags" not in header:
        raise RawFileError(f"{where}: header lacks Plotname or Flags")
    variable_count = _header_int(header, "no. variables", where)
    point_count = _header_int(header, "no. points", where)
    if len(variables) != variable_count or variable_count < 1:
        raise RawFileError(f"{where}: {len(variables)} variables listed, header says {variable_count}")
    if len(set(variables)) != len(variables):
        raise RawFileError(f"{where}: repeated vector names")
    flags = header["flags"].lower()
    complex_plot = "complex" in flags
    if not complex_plot and "real" not in flags:
        raise RawFileError(f"{where}: unknown flags {header['flags']!r}")

    # BODY
    if body_kind == "binary":
        table = _binary_body(data[position:], variable_count, point_count, complex_plot, where)
    else:
        table = _ascii_body(data[position:], variable_count, point_count, complex_plot, where)

    plot = RawPlot(title=header.get("title", ""), plotname=header["plotname"], flags=flags, scale=variables[0],
                   path=str(path))
    for index, name in enumerate(variables):
        plot.vectors[name] = table[:, index].copy()
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{where}: data holds NaN or infinite values")
    return plot


def _header_int(header, key, where):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{where}: header lacks a valid '{key}' line") from None


def _binary_body(body, variable_count, point_count, complex_plot, where):
    values_per_point = variable_count * (2 if complex_plot else 1)
    expected = point_count * values_per_point * 8
    if point_count < 1:
        raise RawFileError(f"{where}: no points")
    if len(body) < expected:
        raise RawFileError(f"{where}: truncated, {len(body)} bytes of data where {expected} are expected")
    if len(body) > expected:
        if body[expected:].lstrip().lower().startswith(b"title:"):
            raise RawFileError(f"{where}: holds more than one plot")
        raise RawFileError(f"{where}: {len(body) - expected} bytes after the data")
    raw = np.frombuffer(body, dtype="<f8", count=point_count * values_per_point)
    if complex_plot:
        pairs = raw.reshape(point_count, variable_count, 2)
        return pairs[:, :, 0] + 1j * pairs[:, :, 1]
    return raw.reshape(point_count, variable_count)


def _ascii_body(body, variable_count, point_count, complex_plot, where):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: ascii data is not text") from None
    lines = text.splitlines()
    if point_count < 1:
        raise RawFileError(f"{where}: no points")

    table = np.zeros((point_count, variable_count), dtype=complex if complex_plot else float)
    row = 0
    column = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if row == point_count:
            if line.lower().startswith("title:"):
                raise RawFileError(f"{where}: holds more than one plot")
            raise RawFileError(f"{where}: text after the last point: {line.strip()!r}")
        if column == 0:
            if len(fields) != 2 or fields[0] != str(row):
                raise RawFileError(f"{where}: expected point {row} at data line {number + 1}, got {line.strip()!r}")
            token = fields[1]
        else:
            if len(fields) != 1:
                raise RawFileError(f"{where}: garbled value at data line {number + 1}: {line.strip()!r}")
            token = fields[0]
        table[row, column] = _ascii_value(token, complex_plot, where)
        column += 1
        if column == variable_count:
            column = 0
            row += 1
    if row != point_count:
        raise RawFileError(f"{where}: truncated, {row} of {point_count} points")
    return table


def _ascii_value(token, complex_plot, where):
    try:
        if complex_plot:
            real, separator, imaginary = token.partition(",")
            if not separator:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{where}: not a number: {token!r}") from None
