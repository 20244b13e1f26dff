"""Waveform files written by ngspice."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, garbled or lacks a signal."""


def read_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by the scale ('time' or 'frequency') and each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise WaveError(f"{path}: first line is not a vector-name header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    result = {scale: columns[scale]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise WaveError(f"{path}: no vector {name}")
        result[name] = columns[key]
    if np.any(np.diff(result[scale]) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return result
