"""ngspice raw files"""

import os

import numpy as np

from .errors import RawFileError

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option", "dimensions")


def _listing(names, limit=8):
    shown = ", ".join(names[:limit])
    return shown + (" and %d more" % (len(names) - limit) if len(names) > limit else "")


class Plot:
    """One plot of a raw file, with its header and vectors."""

    def __init__(self, title, name, flags, variables, data, source):
        self.title = title
        self.name = name
        self.flags = flags
        self.variables = variables
        self.data = data
        self.source = source

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def names(self):
        return [name for name, _ in self.variables]

    @property
    def scale(self):
        return self.vector(self.variables[0][0])

    def find(self, name):
        """Return the stored name of a vector, or None."""
        wanted = name.lower()
        candidates = (wanted, "v(%s)" % wanted)
        if wanted.startswith("v(") and wanted.endswith(")"):
            candidates += (wanted[2:-1],)
        lowered = {stored.lower(): stored for stored in self.data}
        for candidate in candidates:
            if candidate in lowered:
                return lowered[candidate]
        return None

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name):
        """Return a vector by name, refusing a missing or non-finite one."""
        stored = self.find(name)
        if stored is None:
            raise RawFileError("%s: plot '%s' has no vector %s (it has %s)"
                               % (self.source, self.name, name, _listing(self.names)))
        values = self.data[stored]
        if values.size == 0:
            raise RawFileError("%s: vector %s is empty" % (self.source, name))
        if not np.all(np.isfinite(values)):
            raise RawFileError("%s: vector %s holds NaN or infinite values" % (self.source, name))
        return values

    def real(self, name):
        """Return a real vector, refusing one with an imaginary part."""
        values = self.vector(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawFileError("%s: vector %s is complex where a real one is needed" % (self.source, name))
            values = values.real
        return values


def _header_line(blob, position, source):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("%s: header ends without a data section" % source)
    try:
        text = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError("%s: header line at byte %d is not text" % (source, position)) from None
    return text, end + 1


def _read_header(blob, position, source):
    header = {}
    variables = []
    while True:
        text, position = _header_line(blob, position, source)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError("%s: header line '%s' does not parse" % (source, text))
        if key in ("binary", "values"):
            return header, variables, key, position
        if key == "variables":
            count = _count(header, "no. variables", source)
            for index in range(count):
                text, position = _header_line(blob, position, source)
                fields = text.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError("%s: variable line '%s' does not parse" % (source, text))
                variables.append((fields[1], fields[2]))
            continue
        if key not in HEADER_KEYS:
            raise RawFileError("%s: unknown header line '%s'" % (source, text))
        header[key] = value.strip()


def _count(header, key, source):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawFileError("%s: header has no valid '%s'" % (source, key)) from None
    if count < 1:
        raise RawFileError("%s: header gives %s %d" % (source, key, count))
    return count


def _read_binary(blob, position, count, points, is_complex, source):
    width = 2 if is_complex else 1
    size = count * points * width * 8
    if position + size > len(blob):
        raise RawFileError("%s: binary data is truncated (%d of %d bytes)"
                           % (source, len(blob) - position, size))
    values = np.frombuffer(blob, dtype="<f8", count=count * points * width, offset=position)
    values = values.reshape(points, count, width)
    if is_complex:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0].copy()
    return table, position + size


def _parse_number(token, is_complex, source):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError(token)
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError("%s: value '%s' does not parse" % (source, token)) from None


def _read_ascii(blob, position, count, points, is_complex, source):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            # take the next line that holds text, refusing one cut short of its newline
            while True:
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError("%s: ascii data is truncated at point %d of %d" % (source, point, points))
                line = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if line:
                    break
            if index == 0:
                if len(line) != 2 or line[0] != str(point):
                    raise RawFileError("%s: expected point %d, read '%s'" % (source, point, " ".join(line)))
                token = line[1]
            else:
                if len(line) != 1:
                    raise RawFileError("%s: value line '%s' does not parse" % (source, " ".join(line)))
                token = line[0]
            table[point, index] = _parse_number(token, is_complex, source)
    return table, position


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ascii."""
    source = os.fspath(path)
    if not os.path.isfile(source):
        raise RawFileError("%s: file is missing" % source)
    with open(source, "rb") as stream:
        blob = stream.read()
    if not blob.strip():
        raise RawFileError("%s: file is empty" % source)

    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        header, variables, kind, position = _read_header(blob, position, source)
        count = _count(header, "no. variables", source)
        points = _count(header, "no. points", source)
        if len(variables) != count:
            raise RawFileError("%s: header lists %d variables of %d" % (source, len(variables), count))
        flags = header.get("flags", "").lower().split()
        if "real" not in flags and "complex" not in flags:
            raise RawFileError("%s: flags '%s' name neither real nor complex" % (source, header.get("flags", "")))
        is_complex = "complex" in flags

        # read the values of this plot
        if kind == "binary":
            table, position = _read_binary(blob, position, count, points, is_complex, source)
        else:
            table, position = _read_ascii(blob, position, count, points, is_complex, source)
        data = {name: table[:, index] for index, (name, _) in enumerate(variables)}
        plots.append(Plot(header.get("title", ""), header.get("plotname", ""), flags, variables, data, source))
    return plots


def find_plot(plots, *names):
    """Return the first plot that holds every named vector."""
    for plot in plots:
        if all(plot.has(name) for name in names):
            return plot
    source = plots[0].source if plots else "raw file"
    raise RawFileError("%s: no plot holds %s (plots: %s)"
                       % (source, ", ".join(names), "; ".join("%s [%s]" % (plot.name, _listing(plot.names)) for plot in plots)))


def write_raw(path, plotname, vectors, binary=True, title="robiq"):
    """Write one plot as ngspice does; the first vector is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    is_complex = any(np.iscomplexobj(column) for column in columns)
    lines = ["Title: %s" % title, "Date: none", "Plotname: %s" % plotname,
             "Flags: %s" % ("complex" if is_complex else "real"),
             "No. Variables: %d" % len(names), "No. Points: %d" % points, "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency" if name == "frequency" else "time" if name == "time" else "voltage"
        lines.append("\t%d\t%s\t%s" % (index, name, kind))
    table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])

    # format the values
    if binary:
        lines.append("Binary:")
        if is_complex:
            body = np.stack([table.real, table.imag], axis=-1).astype("<f8").tobytes()
        else:
            body = table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point in range(points):
            for index in range(len(names)):
                value = table[point, index]
                text = "%.15e,%.15e" % (value.real, value.imag) if is_complex else "%.15e" % value
                rows.append(" %d\t%s" % (point, text) if index == 0 else "\t%s" % text)
            rows.append("")
        body = ("\n".join(rows) + "\n").encode("ascii")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii") + body)
