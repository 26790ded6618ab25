import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def vector_key(name):
    """Common spelling of a vector name, so v(out), OUT and i(vdd) match vdd#branch."""
    key = name.strip().lower().replace(" ", "")
    match = re.fullmatch(r"v\((.+)\)", key)
    if match and "," not in match.group(1):
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", key)
    if match:
        return match.group(1) + "#branch"
    return key


class Waves:
    """Named vectors of one plot that share one scale (time, frequency or sweep)."""

    def __init__(self, scale_name, scale, vectors, source="waves"):
        self.source = str(source)
        self.scale_name = scale_name
        self.scale = _checked(scale, scale_name, self.source)
        self.vectors = {}
        for name, values in vectors.items():
            values = _checked(values, name, self.source)
            if len(values) != len(self.scale):
                raise WaveError(f"{self.source}: {name} has {len(values)} points, "
                                f"{scale_name} has {len(self.scale)}")
            self.vectors[name] = values
        if scale_name.lower() in ("time", "frequency"):
            _check_scale(self.scale, scale_name, self.source)

    @property
    def time(self):
        return self.scale

    @property
    def names(self):
        return list(self.vectors)

    def _find(self, name):
        key = vector_key(name)
        for stored in self.vectors:
            if vector_key(stored) == key:
                return stored
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        stored = self._find(name)
        if stored is None:
            raise WaveError(f"{self.source}: no vector {name!r} "
                            f"(has {', '.join(self.vectors) or 'none'})")
        return self.vectors[stored]

    def __len__(self):
        return len(self.scale)


# CHECKS

def _checked(values, name, source):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise WaveError(f"{source}: {name} is not a one-dimensional vector")
    if not np.all(np.isfinite(values)):
        first = int(np.flatnonzero(~np.isfinite(values))[0])
        raise WaveError(f"{source}: {name} is not finite at point {first}")
    return values


def _check_scale(scale, name, source):
    if len(scale) < 2:
        raise WaveError(f"{source}: fewer than two points")
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if len(backwards):
        point = int(backwards[0]) + 1
        raise WaveError(f"{source}: {name} goes backwards at point {point} "
                        f"({scale[point - 1]:.6g} to {scale[point]:.6g})")


def _open(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    return path


# WRDATA TEXT

def read_wrdata(path, names=None):
    """Read a wrdata file, paired (t v1 t v2 ...) or single-scale (t v1 v2 ...).

    The header that set wr_vecnames writes gives the names. Without it, pass
    names of the vectors in column order, or they become v1, v2 and so on.
    """
    path = _open(path)
    text = path.read_text(errors="replace")
    lines = [line.split() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a last row without one was cut short.
    if not text.endswith("\n"):
        raise WaveError(f"{path}: last line has no end (truncated)")

    header = None
    if not _is_number(lines[0][0]):
        header = lines.pop(0)
    width = len(header) if header else len(lines[0])
    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        if len(line) != width:
            raise WaveError(f"{path}: line {number} has {len(line)} columns, expected {width} "
                            "(truncated or garbled)")
        try:
            rows.append([float(item) for item in line])
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric") from None
    if not rows:
        raise WaveError(f"{path}: no data rows")
    table = np.array(rows)

    # Column layout
    if header:
        paired = width % 2 == 0 and all(
            header[column] == header[0] for column in range(0, width, 2))
        labels = header[1::2] if paired else header[1:]
        scale_name = header[0]
    else:
        paired = width % 2 == 0 and width > 2 and all(
            np.array_equal(table[:, column], table[:, 0]) for column in range(2, width, 2))
        count = width // 2 if paired else width - 1
        labels = list(names) if names else [f"v{k + 1}" for k in range(count)]
        if len(labels) != count:
            raise WaveError(f"{path}: {count} vectors in the file, {len(labels)} names given")
        scale_name = "time"

    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], table[:, 0]):
                raise WaveError(f"{path}: column {column + 1} is a different scale")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    return Waves(scale_name, table[:, 0],
                 {label: values[:, k] for k, label in enumerate(labels)}, path)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# RAW FILES

def read_raw(path, plot=-1):
    """Read one real plot of an ngspice raw file, binary or ascii.

    plot is the plot's position in the file or a part of its Plotname. The
    default is the last plot, which is the transient after an operating point.
    """
    path = _open(path)
    plots = _raw_plots(path, path.read_bytes())
    if not plots:
        raise WaveError(f"{path}: no plot found")
    if isinstance(plot, str):
        chosen = [entry for entry in plots if plot.lower() in entry[0].lower()]
        if not chosen:
            raise WaveError(f"{path}: no plot named {plot!r}")
        name, variables, table = chosen[0]
    elif -len(plots) <= plot < len(plots):
        name, variables, table = plots[plot]
    else:
        raise WaveError(f"{path}: plot {plot} asked for, file has {len(plots)}")

    # An operating point has no scale, so every variable is a vector there.
    if "operating point" in name.lower():
        return Waves("point", np.zeros(len(table)),
                     {variables[k]: table[:, k] for k in range(len(variables))},
                     f"{path} [{name}]")
    return Waves(variables[0], table[:, 0],
                 {variables[k]: table[:, k] for k in range(1, len(variables))},
                 f"{path} [{name}]")


def _raw_plots(path, data):
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        fields, variables, position, kind = _raw_header(path, data, position)
        points = _count(path, fields, "no. points")
        name = fields.get("plotname", "plot")
        if "complex" in fields.get("flags", "real").lower():
            raise WaveError(f"{path}: complex plot {name!r} is not supported")
        count = len(variables)
        if kind == "binary":
            size = points * count * 8
            if len(data) - position < size:
                raise WaveError(f"{path}: binary data holds {(len(data) - position) // 8} values, "
                                f"header promises {points * count} (truncated)")
            table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
            position += size
        else:
            table, position = _raw_ascii_values(path, data, position, points, count)
        plots.append((name, variables, table.reshape(points, count)))
    return plots


def _raw_header(path, data, position):
    fields = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path}: header ends early (truncated)")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            number = _count(path, fields, "no. variables")
            for _ in range(number):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveError(f"{path}: variable list ends early (truncated)")
                parts = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(parts) < 3:
                    raise WaveError(f"{path}: garbled variable line {parts}")
                variables.append(parts[1])
        elif key in ("binary", "values"):
            if not variables or "no. points" not in fields:
                raise WaveError(f"{path}: header has no variables or point count")
            return fields, variables, position, key if key == "binary" else "ascii"
        elif line.strip():
            if not separator:
                raise WaveError(f"{path}: garbled header line {line[:40]!r}")
            fields[key] = value.strip()


def _count(path, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: header field {key!r} missing or garbled") from None


def _raw_ascii_values(path, data, position, points, count):
    # Each point is its index followed by count values.
    tokens = []
    needed = points * (count + 1)
    lines = data[position:].split(b"\n")
    used = 0
    for line in lines:
        if len(tokens) >= needed:
            break
        used += len(line) + 1
        tokens.extend(line.split())
    if len(tokens) < needed:
        raise WaveError(f"{path}: ascii data holds {len(tokens)} fields, "
                        f"header promises {needed} (truncated)")
    try:
        table = np.array(tokens[:needed], dtype=float).reshape(points, count + 1)
    except ValueError:
        raise WaveError(f"{path}: ascii data is not numeric") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise WaveError(f"{path}: ascii point indices out of order (garbled)")
    return table[:, 1:].ravel(), position + min(used, len(data) - position)


def read(path, **options):
    """Read a raw file or a wrdata file, chosen by its first bytes."""
    path = _open(path)
    with open(path, "rb") as stream:
        start = stream.read(64)
    if start.lstrip().lower().startswith((b"title:", b"plotname:")):
        return read_raw(path, **options)
    return read_wrdata(path, **options)
