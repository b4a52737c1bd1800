"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or figure that cannot be measured."""


MIN_ROWS = 16


def read_wrdata(path, columns):
    """Returns {name: array} for 'time' and each requested column.

    A missing file, a header without a requested name, a short or non-numeric
    row, a non-finite value or a time axis that does not rise all raise
    MeasurementError, so a broken run never yields a figure.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: first line is not a wr_vecnames header starting with 'time'")
    wanted = ["time", *columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: only {len(rows)} rows")

    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise monotonically")
    return {name: data[:, header.index(name)] for name in wanted}
