from pathlib import Path

import numpy as np


class SpiceDataError(Exception):
    pass


# ngspice 45 with wr_singlescale and wr_vecnames writes one header line of
# names, then one row a point. The scale comes first and only once, as its real
# part. A real vector takes one column, a complex vector two columns (real,
# imaginary) that both carry its name, so a name given twice in a row is complex.

def _columns(names, path):
    """Group the header into (name, first column, is complex)."""
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        count = 1
        while index + count < len(names) and names[index + count] == name:
            count += 1
        if count > 2:
            raise SpiceDataError(f"{path}: vector {name} has {count} columns")
        groups.append((name, index, count == 2))
        index += count
    seen = [name for name, _, _ in groups]
    duplicates = sorted({name for name in seen if seen.count(name) > 1})
    if duplicates:
        raise SpiceDataError(f"{path}: vectors written more than once: {', '.join(duplicates)}")
    return groups


def read_wrdata(path, names=None):
    """Return {name: array} from a wrdata file, complex where the vector is complex.

    With names given, every one must be present and only those are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise SpiceDataError(f"{path}: empty file or no header line")

    header = lines[0].split()
    groups = _columns(header, path)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceDataError(f"{path}:{number}: {len(fields)} fields, "
                                 f"the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SpiceDataError(f"{path}:{number}: {error}") from None
    if not rows:
        raise SpiceDataError(f"{path}: header only, no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpiceDataError(f"{path}: data is not finite")

    data = {}
    for name, column, is_complex in groups:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]

    if names is None:
        return data
    missing = [name for name in names if name not in data]
    if missing:
        raise SpiceDataError(f"{path}: no vector {', '.join(missing)} "
                             f"(present: {', '.join(data)})")
    return {name: data[name] for name in names}
