"""Reading ngspice wrdata tables."""

import pathlib


class WaveError(ValueError):
    pass


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: list}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
    table = {}
    for name, column in zip(names, columns):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        table[key] = column
    if "time" not in table:
        raise WaveError(f"{path} has no time column")
    return table
