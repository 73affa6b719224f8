"""Reading ngspice wrdata files into named waveforms."""
from pathlib import Path

import numpy

from measure import MeasureError


def read_wrdata(path, names):
    """Returns (time, {name: column}) from a file whose columns are time, v1, time, v2, ...

    The file must be written without wr_singlescale and without wr_vecnames, so that every
    vector carries its own time column and no header line."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"need distinct vector names, got {names}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")
    width = 2 * len(names)

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where {width} were expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} contains NaN or infinity")

    # every vector of one plot shares the same scale
    time = data[:, 0]
    for index in range(1, len(names)):
        if not numpy.allclose(data[:, 2 * index], time, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: the time column of {names[index]} differs from that of {names[0]}")

    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_unique(path, names):
    """read_wrdata with repeated time points dropped. ngspice writes a breakpoint twice, and the later sample is kept."""
    time, columns = read_wrdata(path, names)
    keep = numpy.append(numpy.diff(time) > 0, True)
    return time[keep], {name: column[keep] for name, column in columns.items()}
