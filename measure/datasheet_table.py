"""The datasheet's results table from a sign-off run: report.json for the verdict, the rows' status and
the netlists simulated, spec/values.csv beside it for each corner's figure."""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by measure/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"
MODEL_BENCH = "model"
SOURCE_MODEL = "model"
SOURCE_EXTRACTED = "schematic blocks, extracted core"
SOURCE_SCHEMATIC = "schematic"
NOT_MEASURED = "not measured"
OTHER_CORNER = "n/a"
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured)\b")


class ReportError(ValueError):
    pass


# INPUTS

def read_text(path, what=""):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {what}{path}: {error.strerror}") from None


def load_limits(path):
    """The corners and rows of a limits file: ([corner names], typical corner, [row dicts])."""
    path = Path(path)
    try:
        limits = tomllib.loads(read_text(path, "the limits "))
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    corners = limits.get("corner", [])
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise ReportError(f"{path} holds no [[corner]] or no [[spec]]")
    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    for row in rows:
        if not isinstance(row.get("name"), str) or not re.fullmatch(r"\w+\.\w+", str(row.get("figure", ""))):
            raise ReportError(f"{path}: a [[spec]] row lacks its name or a figure BENCH.NAME: {row}")
    return names, (typical[0] if typical else names[0]), rows


def load_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path} is not a report")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise ReportError(f"{path} has no {key!r} of the right kind")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise ReportError(f"{path} has no spec check with its items and notes")
    for item in spec["items"]:
        if not (isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("status"), str)):
            raise ReportError(f"{path}: a spec item without its name or status: {item!r}")
    return report


def load_values(folder):
    """{(row, corner): [(value, where)]} from spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise ReportError(f"{path} line {number}: {len(fields)} fields, not 5")
        row, where, value = fields[:3]
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"{path} line {number}: not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ReportError(f"{path} line {number}: {value}")
        corner = re.split(r"[\s,]", where.strip(), maxsplit=1)[0]
        if not row or not corner:
            raise ReportError(f"{path} line {number}: no row or corner")
        values.setdefault((row, corner), []).append((number_value, where))
    return values


# TABLE

def source_of(report):
    """What the run simulated: the extracted core where a layout was among its inputs."""
    drawn = any(name.endswith(".gds") for name in report["inputs"])
    return SOURCE_EXTRACTED if drawn else SOURCE_SCHEMATIC


def about_of_figure(rows, figure):
    """A stretch row often has no words of its own: those of the binding row on the same figure."""
    return next((row["about"] for row in rows if row["figure"] == figure and row.get("about")), None)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "no limit"
    return text + " (stretch)" if row.get("stretch") else text


def row_corners(row, corners, typical):
    if row.get("corners"):
        return list(row["corners"])
    return [typical] if row.get("samples") else list(corners)


def cell(entries):
    if not entries:
        return NOT_MEASURED
    if len(entries) > 3:
        values = [value for value, _ in entries]
        return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
    parts = []
    for value, where in entries:
        extra = where.split(",", 1)[1].strip() if "," in where else ""
        parts.append(f"{value:.4g} ({extra})" if extra else f"{value:.4g}")
    return "; ".join(parts)


def status_of(row, report, measured):
    if not measured:
        return NOT_MEASURED
    if row.get("stretch") or ("min" not in row and "max" not in row):
        for note in report["checks"]["spec"]["notes"]:
            found = STRETCH_NOTE.match(note)
            if found and found.group(1) == row["name"]:
                return f"{found.group(2)} (stretch)"
        return "printed"
    items = [item for item in report["checks"]["spec"]["items"] if item["name"] == row["name"]]
    if len(items) != 1:
        return "not judged in this run"
    return {"pass": "met", "fail": "missed"}.get(items[0]["status"], items[0]["status"])


def table_lines(limits, report, values, date, command):
    corners, typical, rows = limits
    lines = [BEGIN, "",
             "| Row | Limit | " + " | ".join(corners) + " | Unit | Source | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    simulated = source_of(report)
    for row in rows:
        judged = row_corners(row, corners, typical)
        cells, measured = [], False
        for corner in corners:
            if corner not in judged:
                cells.append(OTHER_CORNER)
                continue
            entries = values.get((row["name"], corner), [])
            measured |= bool(entries)
            cells.append(cell(entries))
        bench = row["figure"].split(".")[0]
        source = SOURCE_MODEL if bench == MODEL_BENCH else simulated
        label = row.get("about") or about_of_figure(rows, row["figure"]) or row["name"]
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {row.get('unit', '')} | {source} | {status_of(row, report, measured)} |")
    lines += ["",
              f"Run: `{command}` on {date}, configuration {report['name']}, verdict {report['verdict']}. "
              f"n/a marks a corner at which the specification does not set the row.",
              "", END]
    return lines


def replace_between(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ReportError("the document needs one pair of results-table markers")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    return head + "\n".join(lines) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.datasheet_table",
                                     description="the datasheet's results table from a sign-off run folder")
    parser.add_argument("run", help="the run's folder, for example build/signoff/mote_quad")
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--limits", default="signoff/mote_quad.limits.toml")
    parser.add_argument("--into", help="a document whose results-table markers take the table")
    args = parser.parse_args(argv)
    try:
        lines = table_lines(load_limits(args.limits), load_report(args.run), load_values(args.run), args.date, args.command)
        if args.into:
            path = Path(args.into)
            path.write_text(replace_between(path.read_text(), lines))
        else:
            print("\n".join(lines))
    except (ReportError, OSError) as problem:
        print(f"datasheet_table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
