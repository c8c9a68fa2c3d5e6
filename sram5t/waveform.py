"""ngspice wrdata reader."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be used."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read a wrdata file into a dict of numpy arrays keyed by vector name, plus "time".

    The file may carry the header line that `set wr_vecnames` adds, and may use one time
    column per vector (the default) or a single one (`set wr_singlescale`). Without a header,
    names must list the vectors in the order in which they were written. With a header,
    names may pick a subset. Lines starting with # are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    # split the file into an optional header and numeric rows
    header = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if header is None and not rows and not any(_is_number(f) for f in fields):
                header = fields
                continue
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: cannot parse {text!r}") from None
            if any(math.isnan(v) or math.isinf(v) for v in values):
                raise WaveformError(f"{path}:{number}: value is not finite")
            if rows and len(values) != len(rows[0]):
                raise WaveformError(
                    f"{path}:{number}: {len(values)} columns where earlier rows have {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    columns = data.shape[1]

    # name the columns
    if header is not None:
        if len(header) != columns:
            raise WaveformError(f"{path}: header names {len(header)} columns, data has {columns}")
        if header[0].lower() != "time":
            raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
        scales = [i for i, name in enumerate(header) if name.lower() == "time"]
        vectors = [(name, i) for i, name in enumerate(header) if name.lower() != "time"]
        if scales != [0] and scales != list(range(0, columns, 2)):
            raise WaveformError(f"{path}: time columns in unexpected places")
    else:
        if names is None:
            raise WaveformError(f"{path}: no header, so the vector names must be given")
        if columns == 2 * len(names):
            scales = list(range(0, columns, 2))
            vectors = [(name, 2 * i + 1) for i, name in enumerate(names)]
        elif columns == len(names) + 1:
            scales = [0]
            vectors = [(name, i + 1) for i, name in enumerate(names)]
        else:
            raise WaveformError(f"{path}: {columns} columns do not fit {len(names)} vectors")

    # check the time axis
    time = data[:, 0]
    for column in scales[1:]:
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: vectors are on different time axes")
    if len(time) > 1 and np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 2
        raise WaveformError(f"{path}: time does not increase at data row {row}")

    # pick the vectors asked for
    found = {name: data[:, column].copy() for name, column in vectors}
    if names is not None:
        missing = [name for name in names if name not in found]
        if missing:
            raise WaveformError(f"{path}: no vector named {', '.join(missing)}")
        found = {name: found[name] for name in names}
    result = {"time": time.copy()}
    result.update(found)
    return result
