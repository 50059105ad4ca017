# wrdata tables
import os

import numpy as np


def read_table(path, columns, what, error):
    """The rows of a wrdata file as an array of shape (rows, columns), every number finite.

    `what` names the columns for the messages ("time, VREF"); `error` is the exception
    class raised, with a message that names the file (and the line, where there is one).
    Blank lines are skipped; an empty file gives zero rows, which the caller judges.
    """
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    rows = []
    try:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                if not line.strip():
                    continue
                try:
                    values = [float(x) for x in line.split()]
                except ValueError:
                    raise error(f"{path}:{number}: not numbers: {line.strip()!r}") from None
                if len(values) != columns or not np.all(np.isfinite(values)):
                    raise error(f"{path}:{number}: expected {columns} finite numbers ({what}): {line.strip()!r}")
                rows.append(values)
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    return np.array(rows, dtype=float).reshape(-1, columns)
