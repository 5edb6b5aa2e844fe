"""Each row's figure and margin with the wire loads as specified and doubled, from two sign-off value tables."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


class TableError(ValueError):
    pass


def read_values(path, at=None, elsewhere=None):
    """{(row, corner): (value, unit)} from a values.csv that signoff writes. signoff sim --at writes
    its settings after the corner ("tt cwire=3e-16"): with at (a parameter name) every row must carry
    that setting, without it no row may carry any. With elsewhere (a list), a row run at other
    settings (a crossing row, "ff temp=125 vdd=0.665") goes into that list as (row, where) and out
    of the table, in place of failing."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no value table at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not row,where,value,unit")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            corner, *settings = (record["where"] or "").split()
            names = [setting.partition("=")[0] for setting in settings]
            if any("=" not in setting for setting in settings):
                raise TableError(f"{path}:{number}: where {record['where']!r} has a setting with no value")
            if names != ([at] if at else []):
                if elsewhere is not None and corner:
                    elsewhere.append((record["row"], record["where"]))
                    continue
                raise TableError(f"{path}:{number}: where {record['where']!r} is not a corner"
                                 + (f" with {at}=" if at else " alone"))
            if (record["row"], corner) in values:
                raise TableError(f"{path}:{number}: row {record['row']} at {corner} appears twice")
            values[(record["row"], corner)] = (value, record["unit"] or "")
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def merge(tables):
    """One table from several runs; a row and corner in two of them is an error."""
    merged = {}
    for table in tables:
        for key, value in table.items():
            if key in merged:
                raise TableError(f"row {key[0]} at {key[1]} is in two value tables")
            merged[key] = value
    return merged


def read_specs(path):
    """The [[spec]] rows of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no limits file at {path}")
    try:
        return tomllib.loads(path.read_text())["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path):
    """{row: (kind, limit)} with kind "max" or "min", from the limits file."""
    specs = read_specs(path)
    limits = {}
    for spec in specs:
        kinds = [kind for kind in ("max", "min") if kind in spec]
        if len(kinds) != 1:
            raise TableError(f"{path}: row {spec.get('name')} has no single max or min")
        limits[spec["name"]] = (kinds[0], float(spec[kinds[0]]))
    return limits


def row_benches(path):
    """{row: bench} from the limits file, the bench being the part of the row's figure before the dot."""
    benches = {}
    for spec in read_specs(path):
        bench, dot, _ = str(spec.get("figure", "")).partition(".")
        if not dot or not bench:
            raise TableError(f"{path}: row {spec.get('name')} has no figure of the form BENCH.NAME")
        benches[spec["name"]] = bench
    return benches


def split_benches(single, benches, run):
    """The 1x rows whose bench ran with the wire doubled, and the (row, corner) of the others. A row
    with no bench in the limits file fails."""
    kept, left = {}, []
    for (row, corner), value in single.items():
        if row not in benches:
            raise TableError(f"row {row} has no limit")
        if benches[row] in run:
            kept[(row, corner)] = value
        else:
            left.append((row, corner))
    return kept, left


def margin(kind, limit, value):
    """Distance from the figure to its limit, positive when the row is met."""
    if kind == "max":
        return limit - value
    if kind == "min":
        return value - limit
    raise TableError(f"limit kind {kind!r}")


def compare(single, double, limits):
    """One line per row and corner present at 1x: figures, change and margins. A row run at 1x but
    missing at 2x (its bench failed there, or at another corner, which leaves the row out of
    signoff's table) keeps its line with no 2x figure, and the caller fails."""
    rows = []
    for (row, corner), (value, unit) in single.items():
        if row not in limits:
            raise TableError(f"row {row} has no limit")
        kind, limit = limits[row]
        line = {"row": row, "corner": corner, "unit": unit, "kind": kind, "limit": limit, "single": value,
                "margin_single": margin(kind, limit, value), "double": None}
        if (row, corner) in double:
            doubled = double[(row, corner)][0]
            line |= {"double": doubled, "change": doubled - value, "margin_double": margin(kind, limit, doubled)}
        rows.append(line)
    order = list(limits)
    return sorted(rows, key=lambda line: (order.index(line["row"]), line["corner"]))


def missing(rows):
    """The rows and corners that have no figure with the wire loads doubled."""
    return [f"{line['row']} at {line['corner']}" for line in rows if line["double"] is None]


def read_remarks(texts, rows):
    """{row: text} from ROW=TEXT arguments; a row that is not in the table, or no text, fails."""
    remarks = {}
    present = {line["row"] for line in rows}
    for text in texts:
        row, equals, remark = text.partition("=")
        row, remark = row.strip(), remark.strip()
        if not equals or not row or not remark:
            raise TableError(f"remark {text!r} is not ROW=TEXT")
        if row not in present:
            raise TableError(f"remark for row {row}, which is not in the table")
        remarks[row] = remark
    return remarks


def markdown(rows, title, left=(), extra=(), remarks=None):
    lines = [f"<!-- generated by dllbench/wireload.py: {title} -->",
             "| row | corner | limit | 1x | 2x | change | margin 1x | margin 2x |",
             "|---|---|---|---|---|---|---|---|"]
    for line in rows:
        bound = f"{'at most' if line['kind'] == 'max' else 'at least'} {line['limit']:g} {line['unit']}".strip()
        if line["double"] is None:
            lines.append(f"| {line['row']} | {line['corner']} | {bound} | {line['single']:.4g} | no value | | "
                         f"{line['margin_single']:.4g} | |")
            continue
        flag = " (missed)" if line["margin_double"] < 0 <= line["margin_single"] else ""
        lines.append(f"| {line['row']} | {line['corner']} | {bound} | {line['single']:.4g} | {line['double']:.4g} | "
                     f"{line['change']:+.3g} | {line['margin_single']:.4g} | {line['margin_double']:.4g}{flag} |")
    for row, remark in (remarks or {}).items():
        lines += ["", f"{row}: {remark}."]
    for heading, found in (("Not run with the wire doubled", left),
                           ("Run with the wire doubled at other settings too, and not compared", extra)):
        if found:
            lines += ["", f"{heading}: " + "; ".join(f"{row} at {where}" for row, where in found) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("single")
    parser.add_argument("limits")
    parser.add_argument("double", nargs="+", help="value tables of signoff sim --at cwire=...")
    parser.add_argument("--title", default="sign-off values with cwire as specified and doubled")
    parser.add_argument("--benches", help="the benches run with the wire doubled, separated by spaces: the "
                        "1x rows of other benches, and 1x rows run at other settings (the crossings), are "
                        "listed under the table and not compared, as are 2x rows run at other settings too; "
                        "without it every row must be a corner alone at 1x and carry cwire alone at 2x")
    parser.add_argument("--remark", action="append", default=[], metavar="ROW=TEXT",
                        help="a line under the table on how a row's figure is read")
    args = parser.parse_args(argv)
    try:
        listed = args.benches is not None
        extra, left = [], []
        double = merge(read_values(path, at="cwire", elsewhere=extra if listed else None) for path in args.double)
        single = read_values(args.single, elsewhere=left if listed else None)
        if listed:
            run = set(args.benches.split())
            if not run:
                raise TableError("--benches names no bench")
            single, others = split_benches(single, row_benches(args.limits), run)
            left += others
        rows = compare(single, double, read_limits(args.limits))
        remarks = read_remarks(args.remark, rows)
    except TableError as error:
        print(f"wire-load table failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(rows, args.title, left, extra, remarks))
    lost = missing(rows)
    if lost:
        print(f"wire-load table: no figure with the wire loads doubled for {', '.join(lost)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
