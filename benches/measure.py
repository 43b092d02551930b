"""Waveform files that the testbench decks write with wrdata."""

import numpy


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Read a wrdata file of `count` value columns, each preceded by its own scale column."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns and two rows or more, got {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    scale = data[:, 0]
    return scale, [data[:, 2 * k + 1] for k in range(count)]
