"""Every specification row with its figure at each corner, from a sign-off run's values.csv, as
the datasheet's table (doc/rows.rst, make rows)."""

import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ("typical", "slow", "fast")

# what each bench simulates, for the view column
VIEWS = {
    "lane": "transistors, extracted core",
    "lane_2g": "transistors, extracted core",
    "offset": "transistors, extracted core",
    "memory": "transistors, extracted core",
    "trim": "transistors, extracted core",
    "h1": "transistors, extracted core",
    "model": "model from block runs with the extracted core",
    "core": "extracted layout",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed layout in OpenROAD",
}
SCHEMATIC_BENCHES = ("phase_gen", "dqs_amp", "dqs_delay", "dfe_mux", "deserializer", "bias",
                     "rx_term", "vref_gen", "vtc", "ramp", "trim_delay", "time_comparator")


class RowsError(ValueError):
    pass


def view_of(bench):
    if bench in VIEWS:
        return VIEWS[bench]
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    raise RowsError(f"no view known for bench {bench!r}")


def load_rows(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    config = pathlib.Path(config)
    root = config.parent.parent
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"{config}: {error}") from error
    included = data.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += load_rows(root / path)
    return rows + data.get("spec", [])


def read_values(path):
    """{row: {corner: [values]}} from a values.csv; a sample's corner is the word before 'sample'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RowsError(f"missing {path}")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path}: not a values.csv (header {reader.fieldnames})")
        for line in reader:
            corner = (line["where"] or "").split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise RowsError(f"{path}: row {line['row']!r} at unknown place {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise RowsError(f"{path}: row {line['row']!r} has value {line['value']!r}") from error
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return found


def worst(row, values):
    """The sample that lies worst against the row's bound: the largest under a maximum, the
    smallest over a minimum. A row bounded both ways takes the value farthest outside its band,
    or the one nearest an edge when all are inside."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return max(values, key=lambda value: max(low - value, value - high))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise RowsError(f"row {row['name']} has no limit")


def meets(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    return f"at most {number(high)}{unit}" if high is not None else f"at least {number(low)}{unit}"


def cells(row, values):
    """Text for each corner: the worst figure, a mark where it misses, or why there is none."""
    corners = row.get("corners", list(CORNERS))
    texts = []
    for corner in CORNERS:
        if corner not in corners:
            texts.append("not a row here")
        elif corner not in values:
            texts.append("not measured")
        else:
            value = worst(row, values[corner])
            samples = f" (worst of {len(values[corner])})" if len(values[corner]) > 1 else ""
            texts.append(number(value) + samples + ("" if meets(row, value) else ", missed"))
    return texts


def pending_rows(path):
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.count(":") == 2:
            names.add(key.split(":")[2])
    return names


def status(row, values, pending):
    if row.get("stretch"):
        return "stretch, gates nothing"
    if row["name"] in pending:
        return "pending"
    corners = row.get("corners", list(CORNERS))
    if any(corner not in values for corner in corners):
        raise RowsError(f"row {row['name']} is not measured at {corners} and not pending")
    if any(not meets(row, worst(row, values[corner])) for corner in corners):
        return "missed"
    return "met"


def table(configs, pending):
    """rst list-table lines for every row of every (config, values) pair."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ("row", "limit", "typical", "slow", "fast", "bench, view", "status")
    lines += ["   * - " + header[0]] + [f"     - {text}" for text in header[1:]]
    for config, values_path in configs:
        values = read_values(values_path)
        for row in load_rows(config):
            bench = row["figure"].split(".")[0]
            found = values.get(row["name"], {})
            texts = [row["name"], limit_text(row), *cells(row, found),
                     f"{bench}, {view_of(bench)}", status(row, found, pending)]
            lines += ["   * - " + texts[0]] + [f"     - {text}" for text in texts[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True, metavar="CONFIG=VALUES",
                        help="a configuration and the values.csv of its run, in table order")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the page names it")
    parser.add_argument("--out", default="doc/rows.rst")
    args = parser.parse_args(argv)
    try:
        pairs = [tuple(item.split("=", 1)) for item in args.config]
        if any(len(pair) != 2 for pair in pairs):
            raise RowsError("give each --config as CONFIG=VALUES")
        lines = table(pairs, pending_rows(args.pending))
    except (RowsError, OSError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    text = [".. Generated by krivt/rows.py (make rows) from the sign-off figures; do not edit.", "",
            f"The figures are from {args.run}. Each is the worst at its corner, over the mismatch "
            "samples where a bench draws them.", ""] + lines
    pathlib.Path(args.out).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
