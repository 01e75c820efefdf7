"""Per-corner tables of every row figure, from a sign-off run's spec/values.csv."""
import csv
import glob
import os
import re
import sys
import tomllib
from collections import OrderedDict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


EXTRACTED = re.compile(r"^\* (\S+), extracted by ")
STATISTIC = re.compile(r"^(\S+), (mean|sigma|sigma/mean|3sigma) of (\d+) samples$")


def parse_where(where):
    """'ss_cold rate=1' -> ('ss_cold', 'rate=1', None); 'tt vin=0.0 sample 2' -> ('tt', 'vin=0.0', 2);
    'tt, 3sigma of 30 samples' -> ('tt', '3sigma of 30 samples', 'statistic')."""
    statistic = STATISTIC.match(where)
    if statistic:
        if statistic.group(1) not in CORNERS:
            raise TableError(f"unknown corner in {where!r}")
        return statistic.group(1), f"{statistic.group(2)} of {statistic.group(3)} samples", "statistic"
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise TableError(f"unknown corner in {where!r}")
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        try:
            sample = int(words[-1])
        except ValueError:
            raise TableError(f"bad sample number in {where!r}") from None
        words = words[:-2]
    for word in words[1:]:
        if "=" not in word:
            raise TableError(f"bad parameter {word!r} in {where!r}")
    return words[0], " ".join(words[1:]), sample


def read(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header {header} is not {COLUMNS}")
        rows = OrderedDict()
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            name, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            corner, parameters, sample = parse_where(where)
            rows.setdefault(name, []).append((corner, parameters, sample, number_value, unit, netlist))
    if not rows:
        raise TableError(f"{path}: no figures")
    return rows


def bench_of_rows(config):
    """Row name -> bench name, from the [[spec]] figures of a configuration and the files it includes."""
    benches = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row or "." not in row["figure"]:
                raise TableError(f"{path}: a [[spec]] entry without a name or a bench.figure")
            benches[row["name"]] = row["figure"].split(".")[0]
    return benches


def extracted_cells(spec_dir, bench):
    """Cells that a bench's runs simulated from their extracted layout, read off each run's cells.spice."""
    netlists = glob.glob(os.path.join(spec_dir, bench, "*", "cells.spice"))
    if not netlists:
        raise TableError(f"no run of bench {bench} under {spec_dir}")
    cells = set()
    for path in netlists:
        with open(path) as handle:
            for line in handle:
                match = EXTRACTED.match(line)
                if match:
                    cells.add(match.group(1))
    return sorted(cells)


# benches whose figures are not a transistor circuit's alone, and what made them
MADE_BY = {
    "model": "The real-number model, with its terms from block runs at the corner: ",
    "agree": "Transistors against the real-number model, both simulated here: ",
}
LOGIC = {
    "decimator": "The RTL in Icarus; no netlist.",
    "flow": "The RTL through the stock OpenROAD flow on sky130hd; no netlist.",
}


def source_note(netlist, extracted, bench=None):
    if bench in LOGIC:
        return LOGIC[bench]
    note = f"from the {netlist} netlists" if bench in MADE_BY else f"From the {netlist} netlists"
    if extracted:
        note += ", except " + ", ".join(extracted) + ", which " + ("is" if len(extracted) == 1 else "are")
        note += " extracted from the layout"
    return MADE_BY.get(bench, "") + note + "."


def table(name, entries, extracted=(), bench=None):
    unit = entries[0][4]
    netlist = entries[0][5]
    lines = [f"### {name}" + (f" ({unit})" if unit else ""), ""]
    samples = [entry for entry in entries if entry[2] is not None]
    if samples and all(entry[2] == "statistic" for entry in samples):
        values = [entry[3] for entry in samples]
        lines.append("| corner | statistic | least | greatest |")
        lines.append("|---|---|---|---|")
        lines.append(f"| {samples[0][0]} | {samples[0][1]} (mean - 3 sigma to mean + 3 sigma for 3sigma) | "
                     f"{min(values):.4g} | {max(values):.4g} |")
        lines += ["", source_note(netlist, extracted, bench), ""]
        return "\n".join(lines)
    if samples:
        lines.append("| corner | parameters | samples | least | greatest |")
        lines.append("|---|---|---|---|---|")
        groups = OrderedDict()
        for corner, parameters, _, value, _, _ in samples:
            groups.setdefault((corner, parameters), []).append(value)
        for (corner, parameters), values in groups.items():
            lines.append(f"| {corner} | {parameters or '-'} | {len(values)} | {min(values):.4g} | {max(values):.4g} |")
    else:
        parameters = list(OrderedDict.fromkeys(entry[1] for entry in entries))
        corners = [corner for corner in CORNERS if any(entry[0] == corner for entry in entries)]
        lines.append("| parameters | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        for parameter in parameters:
            cells = []
            for corner in corners:
                found = [entry[3] for entry in entries if entry[0] == corner and entry[1] == parameter]
                cells.append(f"{found[0]:.4g}" if found else "")
            lines.append(f"| {parameter or '-'} | " + " | ".join(cells) + " |")
    lines += ["", source_note(netlist, extracted, bench), ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: datasheet_tables.py VALUES_CSV RUN_NAME CONFIG")
    rows = read(argv[1])
    benches = bench_of_rows(argv[3])
    spec_dir = os.path.dirname(os.path.abspath(argv[1]))
    print(f"# Figures per corner\n\nGenerated by tools/datasheet_tables.py from {argv[2]}; do not edit by hand.\n")
    for name, entries in rows.items():
        if name not in benches:
            raise TableError(f"row {name} is in no [[spec]] entry of {argv[3]}")
        print(table(name, entries, extracted_cells(spec_dir, benches[name]), benches[name]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
