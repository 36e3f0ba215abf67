import math
from pathlib import Path

import numpy as np


def read_pairs(path, error, names, hint="", word="fields"):
    """Rows of two numbers from a text file, failing with `error` on a missing, empty, cut or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path.name}: no such file ({path})") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path.name}: cannot be read ({failure})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise error(f"{path.name}, line {number}: {len(fields)} {word} where 2 ({names}) are expected{hint}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path.name}, line {number}: {line.strip()!r} is not two numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path.name}, line {number}: a value is not finite")
        rows.append(row)

    if not rows:
        raise error(f"{path.name}: the file is empty")
    if not text.endswith("\n"):
        raise error(f"{path.name}: the last line is cut short (no line end), so the file is truncated")
    return path, np.array(rows)
