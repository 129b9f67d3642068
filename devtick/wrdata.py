"""Reader for ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _find_bad_row(path, lines, start, width):
    for number, line in enumerate(lines[start:], start=start + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where the header has {width}")
        for field in fields:
            if not _is_number(field):
                raise WaveformError(f"{path}:{number}: '{field}' is not a number")


def read_wrdata(path, names=None):
    """Return {name: array} with the scale under 'time'.

    With names, only those vectors are returned (plus time), and every one
    of them must be in the file.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # header
    start = next((index for index, line in enumerate(lines) if line.strip()), None)
    if start is None:
        raise WaveformError(f"{path}: empty file")
    header = lines[start].split()
    if all(_is_number(field) for field in header):
        raise WaveformError(f"{path}: no header line (write with 'set wr_vecnames')")
    header = [field.lower() for field in header]
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is '{header[0]}', not the time scale")
    if len(set(header)) != len(header):
        raise WaveformError(
            f"{path}: repeated column names {header} (write with 'set wr_singlescale')")

    # table
    body = lines[start + 1:]
    if not any(line.strip() for line in body):
        raise WaveformError(f"{path}: header but no data rows")
    try:
        table = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        _find_bad_row(path, lines, start + 1, len(header))
        raise WaveformError(f"{path}: unreadable table ({error})") from None
    if table.shape[1] != len(header):
        _find_bad_row(path, lines, start + 1, len(header))
        raise WaveformError(
            f"{path}: {table.shape[1]} columns where the header has {len(header)}")
    # blank lines are skipped by loadtxt, so map rows back to file lines
    line_numbers = [index + 1 for index in range(start + 1, len(lines)) if lines[index].strip()]
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise WaveformError(f"{path}:{line_numbers[row]}: nan or inf")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}:{line_numbers[row]}: time does not increase "
            f"({time[row - 1]:.9g} then {time[row]:.9g})")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    if names is None:
        return columns
    wanted = {"time": time}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise WaveformError(f"{path}: no vector '{name}' (has {', '.join(header[1:])})")
        wanted[name] = columns[key]
    return wanted


def write_wrdata(path, columns, digits=8):
    """Write {name: array} (time first) in the layout ngspice's wrdata uses."""
    names = list(columns)
    if not names or names[0].lower() != "time":
        raise WaveformError("the first column written must be time")
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    width = digits + 7
    lines = [" " + " ".join(name.ljust(width) for name in names)]
    lines += ["".join(f"{value: .{digits}e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
