# wrdata tables
import os
import re
import sys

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


def read_value(path, name, error):
    """The number on the one line 'name = X' of a log, finite; `error` as for read_table."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    with open(path, errors="replace") as f:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", f.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise error(f"{path}: expected one line '{name} = X', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{path}: not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise error(f"{path}: not a finite number: {found[0]!r}")
    return value


def data_path(args, name, script, what):
    """The data file a post script reads: its path on the command line, or `name` in
    $SIGNOFF_DIR. None, with the reason printed, when neither is given."""
    if args:
        return args[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    print(f"{script}: no {what}: give {name}'s path or set SIGNOFF_DIR", file=sys.stderr)
    return None
