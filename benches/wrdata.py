# ==========================================================================
# wrdata.py   columns of an ngspice wrdata file, for the post scripts
# ==========================================================================

import math
from pathlib import Path


def vector_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path, error, what="file", scale=None):
    """Vector names of the header line and the rows of numbers below it.

    Every fault of the file raises `error` with the file and line named. A
    `scale` names the first column in place of its header, because an
    operating point repeats the name of its first vector there.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {what} is not text") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise error(f"{path}: {what} is empty")

    # header
    names = [vector_name(token) for token in lines[0][1]]
    if scale is not None:
        names[0] = scale
    if len(set(names)) != len(names):
        raise error(f"{path}: header repeats a vector name")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a line of numbers") from None
        # float() takes nan and inf, which would slip through as undecided levels
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: value is not finite")
        rows.append((number, values))
    if not rows:
        raise error(f"{path}: header but no samples")
    return names, rows
