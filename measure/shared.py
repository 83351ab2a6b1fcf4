"""Error, exit status and wrdata table reading shared by the measurement scripts."""

import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names=None, columns=1, rows=3, strictly_rising=True):
    """Numbers of a wrdata table, one row a point, first column rising.

    names, when given, are the vector names that the header line must start with
    (wrdata with wr_singlescale and wr_vecnames).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if names is not None:
        header = path.read_text().split("\n", 1)[0].split()
        if header[:len(names)] != list(names):
            raise MeasureError(f"{path}: the first line names {header[:len(names)]}, not {', '.join(names)}")
        columns = max(columns, len(names))
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < rows or table.shape[1] < columns:
        raise MeasureError(f"{path}: expected at least {rows} rows of {columns} columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    step = np.diff(table[:, 0])
    if np.any(step <= 0) if strictly_rising else np.any(step < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return table


def run(main):
    """Run a script's main, turning a MeasureError into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
