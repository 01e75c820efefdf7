"""Merge parallel transistors of an extracted netlist into one instance each, for faster simulation.

Transistors of one subcircuit with the same model, gate, bulk, width and length whose drain and source
join the same two nets (either way round) are one device of m units: the kit's models take mult for the
mismatch spread (sigma / sqrt(w l mult)), and ngspice multiplies the instance by m. Junction areas and
perimeters are averaged over the units, each turned to the first unit's drain-source order, so the total
junction charge stays as extracted. Devices whose terminals all sit on one net carry no current or charge
and are left out. Capacitors and every other line pass through unchanged.

    python3 tools/merge_parallel.py IN.spice CELL OUT.spice
"""
import re
import sys

TRANSISTOR = re.compile(r"__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (Magic writes 3.1338k); ValueError otherwise."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def parse_device(line):
    """Name, the four terminals, the model and its parameters of one transistor line."""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise NetlistError(f"transistor line without four terminals and a model: {line}")
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value in: {line}")
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"parameter {key} is not a number in: {line}") from None
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"transistor already multiplied: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "p": parameters}


def merge_devices(devices):
    """Groups of parallel transistors as merged devices, in the order of each group's first unit."""
    groups = {}
    for device in devices:
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            continue
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["p"]["w"], device["p"]["l"], *sorted((k, v) for k, v in device["p"].items() if k not in JUNCTION))
        groups.setdefault(key, []).append(device)
    merged = []
    for units in groups.values():
        first = units[0]
        sums = dict.fromkeys(JUNCTION, 0.0)
        for unit in units:
            turned = unit["d"] != first["d"]
            for key in JUNCTION:
                sums[SWAPPED[key] if turned else key] += unit["p"][key]
        parameters = dict(first["p"])
        parameters.update({key: total / len(units) for key, total in sums.items()})
        merged.append({**first, "p": parameters, "units": len(units)})
    return merged


def device_line(device):
    fixed = " ".join(f"{key}={value:.6g}" for key, value in device["p"].items())
    return (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} {fixed} "
            f"m={device['units']} mult={device['units']}")


def merge_netlist(text, cell):
    """The netlist with the transistors of subcircuit cell merged; every other line kept in place."""
    lines = text.replace("\n+", " ").split("\n")
    out, devices, inside, found = [], [], False, False
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = found = True
            out.append(line)
        elif inside and head == ".ends":
            if not devices:
                raise NetlistError(f"subcircuit {cell} has no transistor")
            out += [device_line(device) for device in merge_devices(devices)]
            out.append(line)
            inside = False
        elif inside and head.startswith("x") and TRANSISTOR.search(line):
            devices.append(parse_device(line))
        else:
            out.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: merge_parallel.py IN.spice CELL OUT.spice")
    with open(argv[1]) as source:
        text = source.read()
    try:
        merged = merge_netlist(text, argv[2])
    except NetlistError as error:
        raise SystemExit(f"merge_parallel: {error}")
    with open(argv[3], "w") as out:
        out.write(merged)


if __name__ == "__main__":
    main(sys.argv)
