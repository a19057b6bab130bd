from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    path: str
    title: str
    name: str
    flags: tuple[str, ...]
    names: list[str]
    types: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(self.vectors[self.names[0].lower()]) if self.names else 0

    @property
    def scale(self) -> np.ndarray:
        return self[self.names[0]]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors

    def __getitem__(self, name: str) -> np.ndarray:
        """A vector by name, refused if it holds NaN, infinity or a negative density."""
        values = self.vectors.get(name.lower())
        if values is None:
            raise RawError(
                f"{self.path}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.names)})"
            )

        where = f"{self.path}: plot '{self.name}': vector '{name}'"
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            what = "NaN" if np.isnan(values[bad[0]]) else "an infinite value"
            raise RawError(f"{where} holds {what} at point {bad[0]} ({bad.size} of {values.size} points are not finite)")

        # ngspice types .noise spectra as voltage-density or current-density
        kind = self.type_of(name)
        if kind.endswith("-density"):
            negative = np.flatnonzero(np.real(values) < 0)
            if negative.size:
                raise RawError(f"{where} is a {kind} but holds {values[negative[0]]:g} at point {negative[0]}")
        return values

    def type_of(self, name: str) -> str:
        for each, kind in zip(self.names, self.types):
            if each.lower() == name.lower():
                return kind.lower()
        raise RawError(f"{self.path}: plot '{self.name}' has no vector '{name}'")

    def real(self, name: str) -> np.ndarray:
        """Vector as real numbers, for scales that ngspice stores as complex."""
        values = self[name]
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawError(f"{self.path}: plot '{self.name}': vector '{name}' has an imaginary part")
            values = values.real
        return values


def read(path) -> list[Plot]:
    """Every plot in an ngspice raw file, binary or ascii, in file order."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: file is missing") from None
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
    return plots


def read_plot(path, *vectors: str, plotname: str | None = None) -> Plot:
    """The last plot in the file that holds all the named vectors.

    ngspice appends plots when appendwrite is set, so the latest write wins.
    """
    plots = read(path)
    for plot in reversed(plots):
        if plotname is not None and plot.name.lower() != plotname.lower():
            continue
        if all(name in plot for name in vectors):
            return plot
    wanted = ", ".join(vectors) or "any vector"
    where = f" named '{plotname}'" if plotname else ""
    held = "; ".join(f"'{plot.name}': {', '.join(plot.names)}" for plot in plots)
    raise RawError(f"{path}: no plot{where} holds {wanted} (plots {held})")


def _next_line(data: bytes, position: int) -> tuple[str | None, int]:
    """The line at position and the position after its newline, which lies past the
    end of data when the last line has no newline."""
    if position >= len(data):
        return None, position
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path: str, data: bytes, position: int, number: int):
    where = f"{path}: plot {number}"
    header = {}
    names: list[str] = []
    types: list[str] = []
    section = None

    # header
    first = True
    while section is None:
        line, position = _next_line(data, position)
        if line is None:
            if first:
                raise RawError(f"{where}: file ends before the header")
            raise RawError(f"{where}: truncated, the file ends in the header, before the Binary: or Values: section")
        cut = position > len(data)
        if not line.strip():
            continue
        if first and not line.startswith("Title:") and not (cut and "Title:".startswith(line)):
            raise RawError(f"{where}: header does not start with Title: (found {line[:40]!r})")
        if cut:
            raise RawError(f"{where}: truncated, the file ends inside the header line {line[:60]!r}")
        first = False

        if line[:1].isspace():
            raise RawError(f"{where}: variable line {line.strip()[:40]!r} without a Variables: line")
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawError(f"{where}: bad header line {line[:60]!r}")
        key = key.strip().lower()
        value = value.strip()

        if key == "variables":
            count = _header_int(where, header, "no. variables")
            names, types, position = _read_variables(where, data, position, count)
        elif key in ("binary", "values"):
            section = key
        else:
            header[key] = value

    if not names:
        raise RawError(f"{where}: header has no Variables: section")
    count = _header_int(where, header, "no. variables")
    points = _header_int(where, header, "no. points")
    if count < 1:
        raise RawError(f"{where}: No. Variables is {count}")
    if points < 0:
        raise RawError(f"{where}: No. Points is {points}")

    flags = tuple(header.get("flags", "").lower().split())
    if "complex" in flags and "real" in flags or not {"complex", "real"} & set(flags):
        raise RawError(f"{where}: Flags must be real or complex (found {header.get('flags', '')!r})")
    is_complex = "complex" in flags

    # data
    if section == "binary":
        table, position = _read_binary(where, data, position, count, points, is_complex)
    else:
        table, position = _read_ascii(where, data, position, names, points, is_complex)

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, index].copy())
    plot = Plot(
        path=path,
        title=header.get("title", ""),
        name=header.get("plotname", ""),
        flags=flags,
        names=names,
        types=types,
        vectors=vectors,
    )
    return plot, position


def _header_int(where: str, header: dict, key: str) -> int:
    if key not in header:
        raise RawError(f"{where}: header has no '{key.title()}:' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawError(f"{where}: '{key.title()}:' is not an integer ({header[key]!r})") from None


def _read_variables(where: str, data: bytes, position: int, count: int):
    names, types = [], []
    for index in range(count):
        line, position = _next_line(data, position)
        if line is None:
            raise RawError(f"{where}: truncated, the file ends in the Variables: list")
        if position > len(data):
            raise RawError(f"{where}: truncated, the file ends inside the variable line {line[:60]!r}")
        fields = line.split()
        if len(fields) < 3 or not line[:1].isspace():
            raise RawError(f"{where}: bad variable line {line[:60]!r}")
        if fields[0] != str(index):
            raise RawError(f"{where}: variable {index} is numbered {fields[0]!r}")
        names.append(fields[1])
        types.append(fields[2])
    return names, types, position


def _read_binary(where, data, position, count, points, is_complex):
    width = 2 if is_complex else 1
    needed = 8 * width * count * points
    available = len(data) - position
    if available < needed:
        raise RawError(
            f"{where}: truncated, the header announces {points} points "
            f"({needed} bytes) but only {available} bytes follow"
        )
    values = np.frombuffer(data, dtype="<f8", count=width * count * points, offset=position)
    position += needed

    rest = data[position:].lstrip(b" \t\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawError(f"{where}: {len(rest)} bytes after the announced {points} points are not a plot")

    if is_complex:
        values = values.reshape(points, count, 2)
        table = values[..., 0] + 1j * values[..., 1]
    else:
        table = values.reshape(points, count)
    return table, position


def _read_ascii(where, data, position, names, points, is_complex):
    count = len(names)
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line, position = _next_line(data, position)
            while line is not None and not line.strip():
                line, position = _next_line(data, position)

            # a last line without its newline may be a number cut short
            if line is None or line.startswith("Title:") or data[position - 1:position] != b"\n":
                raise RawError(
                    f"{where}: truncated, the header announces {points} points "
                    f"but the data stop in point {point}"
                )
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{where}: point {point} starts with {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1 or not line[:1].isspace():
                    raise RawError(f"{where}: bad value line {line[:60]!r} of vector '{names[index]}' in point {point}")
                text = fields[0]
            table[point, index] = _parse_value(where, text, is_complex, point, names[index])

    # the next plot, if any, must start right after the data
    probe = position
    line, probe = _next_line(data, probe)
    while line is not None and not line.strip():
        position = probe
        line, probe = _next_line(data, probe)
    if line is not None and not line.startswith("Title:"):
        raise RawError(f"{where}: text after the announced {points} points is not a plot ({line[:40]!r})")
    return table, position


def _parse_value(where, text, is_complex, point, name):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: unparsable number {text[:40]!r} of vector '{name}' in point {point}") from None
