# =============================================================================
# rawfile.py                   ngspice raw file reader
# =============================================================================

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path, plotname=None):
    """Read an ngspice raw file into a dict of lower-case name -> numpy array.

    Binary and ASCII files are read, with real (transient, dc, op) or
    complex (ac) data. Complex plots give complex arrays, except the
    frequency, which is real. A file holding several plots needs the
    plotname of the one wanted (for example "Transient Analysis"). A
    truncated or garbled file raises RawFileError and a missing one
    FileNotFoundError.
    """
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
        if position == len(data):
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot")

    if plotname is None:
        if len(plots) > 1:
            names = ", ".join(plot["plotname"] for plot in plots)
            raise RawFileError(f"{path}: several plots ({names}), choose one by plotname")
        return plots[0]["vectors"]
    for plot in plots:
        if plot["plotname"].lower() == plotname.lower():
            return plot["vectors"]
    raise RawFileError(f"{path}: no plot named {plotname!r}")


# =============================================================================
# Header
# =============================================================================

def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends early")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    line, position = _next_line(data, position, path)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: expected a Title line, found {line[:40]!r}")

    # keyed lines up to the variable list
    header = {}
    while True:
        line, position = _next_line(data, position, path)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:40]!r}")
        if key == "Variables":
            break
        header[key.strip()] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key} line")
    try:
        variable_count = int(header["No. Variables"])
        point_count = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if variable_count < 1 or point_count < 1:
        raise RawFileError(f"{path}: {variable_count} variables and {point_count} points")

    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: flags {header['Flags']!r} are neither real nor complex")

    # variable list
    names = []
    for index in range(variable_count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line[:40]!r}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names")

    line, position = _next_line(data, position, path)
    if line == "Binary:":
        values, position = _read_binary(data, position, variable_count, point_count, is_complex, path)
    elif line == "Values:":
        values, position = _read_ascii(data, position, variable_count, point_count, is_complex, path)
    else:
        raise RawFileError(f"{path}: expected Binary or Values, found {line[:40]!r}")

    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}

    # ngspice stores the ac frequency as complex with a zero imaginary part
    if is_complex and "frequency" in vectors:
        frequency = vectors["frequency"]
        if np.any(frequency.imag != 0):
            raise RawFileError(f"{path}: frequency has an imaginary part")
        vectors["frequency"] = frequency.real.copy()
    return {"plotname": header["Plotname"], "vectors": vectors}, position


# =============================================================================
# Data
# =============================================================================

def _read_binary(data, position, variable_count, point_count, is_complex, path):
    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    size = point_count * variable_count * dtype.itemsize
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: truncated, {len(data) - position} data bytes of {size}"
        )
    values = np.frombuffer(data, dtype=dtype, count=point_count * variable_count, offset=position)
    return values.reshape(point_count, variable_count), position + size


def _read_ascii(data, position, variable_count, point_count, is_complex, path):
    values = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    point, column = 0, 0

    while point < point_count:
        # An unterminated last line is treated as truncated, because a cut
        # inside a number can still leave a valid number.
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: truncated at point {point} of {point_count}")
        line = data[position:end].decode("latin-1")
        position = end + 1
        fields = line.split()
        if not fields:
            continue

        # first line of a point carries its index
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise RawFileError(f"{path}: garbled data line {line[:40]!r} at point {point}")
            text = fields[1]
        elif len(fields) == 1:
            text = fields[0]
        else:
            raise RawFileError(f"{path}: garbled data line {line[:40]!r} at point {point}")

        values[point, column] = _parse_value(text, is_complex, path)
        column += 1
        if column == variable_count:
            point, column = point + 1, 0

    return values, position


def _parse_value(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: garbled value {text[:40]!r}") from None
