import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated. direction is 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of time and value alike")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")

    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
        rows = np.loadtxt(body.splitlines(), ndmin=2) if body.strip() else np.empty((0, 0))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, so the simulation wrote no data") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if not header or rows.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return {name: rows[:, header.index(name)] for name in names}


def check_columns(table, names):
    """Every named column is present and holds numbers only."""
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    for name in names:
        if not np.all(np.isfinite(table[name])):
            raise MeasureError(f"column {name} holds a value that is not a number")
