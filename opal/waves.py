import numpy as np

from opal.measure import MeasureError


class WaveError(MeasureError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    # names line
    if not header:
        raise WaveError(f"{path} is empty")
    if _is_number(header[0]):
        raise WaveError(f"{path} has no vector names, so wr_vecnames was not set")
    if len(set(header)) != len(header):
        raise WaveError(f"{path} repeats a vector name, so wr_singlescale was not set")
    if not rows.strip():
        raise WaveError(f"{path} holds no data rows")

    # data rows
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} holds a malformed row: {error}") from error
    if data.shape[1] != len(header):
        raise WaveError(f"{path} names {len(header)} vectors but holds {data.shape[1]} columns")
    if data.shape[0] < 2:
        raise WaveError(f"{path} holds {data.shape[0]} row, at least 2 needed")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds NaN or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: {header[0]} is not strictly increasing")

    return {name: data[:, k].copy() for k, name in enumerate(header)}
