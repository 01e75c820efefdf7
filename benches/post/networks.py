"""Integrator networks of the stability decks against the integrators' own netlists."""
import argparse
import collections
import os
import re
import sys

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_PREFIX = "sw_"
WIRE_PREFIX = "ccw_"
BREAK_PREFIX = "vinj_"
GROUND = ("0", "gnd")

# nodes of each element letter; X instances list theirs before the subcircuit name
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2, "m": 4,
               "q": 3, "r": 2, "s": 4, "t": 4, "v": 2, "w": 2}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    """A netlist that cannot be read: missing, without the subcircuit, or a garbled element line."""


class NetworkMismatch(Exception):
    """The deck's copy differs from the subcircuit; the message lists every difference."""


Element = collections.namedtuple("Element", "name kind nets model size value where")


def number(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path, skip_title):
    """Element and dot lines of a file as (line number, text): comments dropped, '+' lines joined."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    with open(path) as handle:
        physical = handle.read().splitlines()
    lines = []
    for line, text in enumerate(physical, start=1):
        if skip_title and line == 1:
            continue
        # drop whole-line and inline comments
        text = re.split(r"\s[;$]|;|//", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{line}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((line, stripped))
    return lines


def parse_element(text, where):
    """One element line as an Element; kinds are mim, switch, wire, instance and other."""
    words = re.sub(r"\s*=\s*", "=", text).split()
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        positional = [word.lower() for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise NetlistError(f"{where}: instance {name} has no nodes or no subcircuit")
        nets, model = tuple(positional[:-1]), positional[-1]
        if model == MIM_MODEL:
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{where}: MIM capacitor {name} lacks W= or L=")
            size = (number(parameters["w"], where), number(parameters["l"], where))
            if len(nets) != 2 or min(size) <= 0:
                raise NetlistError(f"{where}: MIM capacitor {name} needs two nodes and a positive W and L")
            return Element(name, "mim", nets, model, size, None, where)
        kind = "switch" if model.startswith(SWITCH_PREFIX) else "instance"
        return Element(name, kind, nets, model, None, None, where)
    if letter == "c" and name.lower().startswith(WIRE_PREFIX):
        if len(words) != 4:
            raise NetlistError(f"{where}: wire load {name} needs two nodes and one value")
        return Element(name, "wire", tuple(word.lower() for word in words[1:3]), None, None,
                       number(words[3], where), where)
    count = NODE_COUNTS.get(letter, 2)
    return Element(name, "other", tuple(word.lower() for word in words[1:1 + count]), None, None, None, where)


class Subcircuit:
    """The elements of one .subckt, every one of them a MIM capacitor, a switch leaf, a wire load or the OTA."""

    def __init__(self, path, name):
        self.path, self.name = path, name.lower()
        self.ports, self.elements = None, []
        inside = False
        for line, text in logical_lines(path, skip_title=False):
            where = f"{path}:{line}"
            words = text.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == self.name:
                if self.ports is not None:
                    raise NetlistError(f"{where}: second .subckt {name}")
                self.ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                inside = True
            elif inside and words[0] == ".subckt":
                raise NetlistError(f"{where}: nested .subckt inside {name}")
            elif inside and words[0] == ".ends":
                inside = False
            elif inside and not words[0].startswith("."):
                self.elements.append(parse_element(text, where))
        if self.ports is None:
            raise NetlistError(f"{path}: no .subckt {name}")
        if inside:
            raise NetlistError(f"{path}: .subckt {name} has no .ends")
        check_unique(self.elements, f"{path}: .subckt {name}")

        # refuse uncovered kinds
        for element in self.elements:
            if element.kind == "other":
                raise NetlistError(f"{element.where}: {element.name} is neither a MIM capacitor, a switch leaf, "
                                   f"a Ccw_ wire load nor an instance; the comparison does not cover it")

        # find the one OTA
        instances = [element for element in self.elements if element.kind == "instance"]
        if len(instances) != 1:
            raise NetlistError(f"{path}: .subckt {name} has {len(instances)} instances besides MIM capacitors and "
                               f"switch leaves ({', '.join(e.name for e in instances)}), not one OTA")
        self.ota = instances[0]


class DeckCopy:
    """The copy of a subcircuit's network in a deck's top level.

    Copy kinds are MIM capacitors, sw_ leaves, Ccw_ wire loads and the instance of the subcircuit's OTA;
    every other element (sources, resistors, inductors, controlled sources, other capacitors, other
    subcircuits such as the bias or the next stage) is the deck's own. Each Vinj_ source is a loop break
    in series with an OTA input, so its two nodes count as one net. The copy is every copy-kind element
    reached from the OTA inputs, walking from net to net through copy-kind elements but never into a net
    that ground or any of the deck's own elements touches: those nets are the subcircuit's ports. A Ccw_
    load on such a port belongs to the copy only when named for that net (Ccw_outp on outp); the deck's
    next-stage wires carry the names of the modulator's nets (Ccw_x1p on outp).
    """

    def __init__(self, path, subcircuit):
        self.path = path
        top, altered, block = [], [], None
        for line, text in logical_lines(path, skip_title=True):
            where = f"{path}:{line}"
            words = text.lower().split()
            if block is None and words[0] == ".end":
                break
            if block is None and words[0] in (".subckt", ".control"):
                block = words[0]
            elif block == ".subckt" and words[0] == ".ends" or block == ".control" and words[0] == ".endc":
                block = None
            elif block == ".control" and words[0] in ("alter", "altermod") and len(words) > 1:
                altered.append((re.sub(r"^@|\[.*$", "", words[1]), where))
            elif block is None and not words[0].startswith("."):
                top.append(parse_element(text, where))
        check_unique(top, f"{path}: top level")

        # join the loop-break sources' nodes
        self.parent = {}
        for element in top:
            if element.kind == "other" and element.name.lower().startswith(BREAK_PREFIX):
                self.join(*element.nets)

        # find the OTA and the deck nets on its inner pins
        otas = [element for element in top if element.kind == "instance" and element.model == subcircuit.ota.model]
        if len(otas) != 1:
            raise NetworkMismatch(f"{path}: {len(otas)} instances of {subcircuit.ota.model}, the OTA of "
                                  f"{subcircuit.path}, where the copy needs one")
        self.ota = otas[0]
        if len(self.ota.nets) != len(subcircuit.ota.nets):
            raise NetworkMismatch(f"{self.ota.where}: {self.ota.name} has {len(self.ota.nets)} nodes, "
                                  f"{subcircuit.ota.name} in {subcircuit.path} {len(subcircuit.ota.nets)}")
        starts = {self.net(self.ota.nets[index]) for index, net in enumerate(subcircuit.ota.nets)
                  if net not in subcircuit.ports}
        if not starts:
            raise NetlistError(f"{subcircuit.path}: no pin of {subcircuit.ota.name} is on an inner net")

        # mark the ports: ground and every net the deck's own elements touch
        copy_kinds = ("mim", "switch", "wire")
        candidates = [element for element in top if element.kind in copy_kinds] + [self.ota]
        ports = {self.net(net) for net in GROUND}
        ports.update(self.net(net) for element in top if element not in candidates for net in element.nets)

        # walk from the OTA inputs through copy-kind elements
        touching = collections.defaultdict(list)
        for element in candidates:
            for net in element.nets:
                touching[self.net(net)].append(element)
        self.elements, seen, queue = [self.ota], set(starts), list(starts)
        while queue:
            for element in touching[queue.pop()]:
                if element in self.elements:
                    continue
                self.elements.append(element)
                for net in map(self.net, element.nets):
                    if net not in seen and net not in ports:
                        seen.add(net)
                        queue.append(net)

        # add the wire loads named for the ports they sit on
        reached = {self.net(net) for element in self.elements for net in element.nets} - seen
        for element in candidates:
            if element.kind == "wire" and element not in self.elements:
                named = element.name.lower()[len(WIRE_PREFIX):]
                if named in element.nets and self.net(named) in reached - {self.net(net) for net in GROUND}:
                    self.elements.append(element)
        self.elements.sort(key=top.index)
        names = {element.name.lower() for element in self.elements}
        self.altered = [(name, where) for name, where in altered if name in names]

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            self.parent[first] = second

    def net(self, name):
        """The net a node belongs to once the loop breaks are joined."""
        name = name.lower()
        while name in self.parent:
            name = self.parent[name]
        return name

    def label(self, net):
        """The deck's names of a net, loop breaks joined with '='."""
        names = sorted({net} | {node for node in self.parent if self.net(node) == net})
        return "=".join(names)


def check_unique(elements, scope):
    names = collections.Counter(element.name.lower() for element in elements)
    doubled = sorted(name for name, count in names.items() if count > 1)
    if doubled:
        raise NetlistError(f"{scope}: element names used twice: {', '.join(doubled)}")


def figure(value):
    return f"{value:.6g}"


def farads(value):
    return f"{value * 1e15:.6g}f"


def describe(elements):
    """The comparable description: MIM sizes, switch leaves, wire-load values and OTA, each with element names."""
    groups = collections.defaultdict(list)
    for element in elements:
        if element.kind == "mim":
            key = f"MIM capacitor W={figure(element.size[0])} L={figure(element.size[1])}"
        elif element.kind == "switch":
            key = f"switch leaf {element.model}"
        elif element.kind == "wire":
            key = f"wire load {farads(element.value)}"
        else:
            key = f"OTA {element.model}"
        groups[key].append(element.name)
    return groups


def differences(subcircuit, copy):
    """Every way the deck's copy differs from the subcircuit, as sentences that name the elements."""
    found = []
    ours, theirs = os.path.basename(subcircuit.path), os.path.basename(copy.path)

    # compare the counts of each kind and size
    mine, deck = describe(subcircuit.elements), describe(copy.elements)
    for key in sorted(set(mine) | set(deck)):
        if len(mine[key]) != len(deck[key]):
            found.append(f"{key}: {len(mine[key])} in {ours} ({', '.join(mine[key]) or 'none'}), "
                         f"{len(deck[key])} in {theirs} ({', '.join(deck[key]) or 'none'})")

    # pair the devices by name
    by_name = {element.name.lower(): element for element in copy.elements if element.kind != "wire"}
    pairs = []
    for element in subcircuit.elements:
        if element.kind == "wire":
            continue
        other = by_name.pop(element.name.lower(), None)
        if other is None and element is subcircuit.ota:
            other = copy.ota
            by_name.pop(other.name.lower(), None)
        if other is None:
            found.append(f"{element.name} ({element.where}) has no element of that name in the copy in {theirs}")
        else:
            if element.kind != other.kind or element.model != other.model or element.size != other.size:
                found.append(f"{element.name}: {summary(element)} in {ours}, {summary(other)} in {theirs} "
                             f"({other.where})")
            pairs.append((element, other))
    for other in by_name.values():
        found.append(f"{other.name} ({other.where}) in the copy in {theirs} has no element of that name in {ours}")

    # map the subcircuit's nets to the deck's by the paired pins
    votes = collections.defaultdict(collections.Counter)
    for element, other in pairs:
        if len(element.nets) != len(other.nets):
            found.append(f"{element.name}: {len(element.nets)} nodes in {ours}, {len(other.nets)} in {theirs}")
            continue
        for net, deck_net in zip(element.nets, other.nets):
            votes[net][copy.net(deck_net)] += 1
    mapping = {}
    for net, counts in votes.items():
        ranked = counts.most_common()
        if len(ranked) == 1 or ranked[0][1] > ranked[1][1]:
            mapping[net] = ranked[0][0]
    inner = collections.defaultdict(list)
    for net, deck_net in mapping.items():
        if net not in subcircuit.ports:
            inner[deck_net].append(net)
    for deck_net, nets in sorted(inner.items()):
        if len(nets) > 1:
            found.append(f"inner nets {', '.join(sorted(nets))} of {ours} are all {copy.label(deck_net)} in {theirs}")

    # check each paired pin against the map
    for element, other in pairs:
        for index, (net, deck_net) in enumerate(zip(element.nets, other.nets), start=1):
            if mapping.get(net) != copy.net(deck_net):
                there = f"{copy.label(mapping[net])} there" if net in mapping else "no single net there"
                found.append(f"{element.name} node {index}: {net} in {ours} ({there}), but "
                             f"{copy.label(copy.net(deck_net))} in {theirs} ({other.where})")

    # compare the wire loads net by net
    loads = collections.defaultdict(lambda: ([], []))
    for element in subcircuit.elements:
        if element.kind == "wire":
            key = tuple(sorted((mapping.get(net, f"{net}?") for net in element.nets), key=grounded))
            loads[key][0].append(element)
    for element in copy.elements:
        if element.kind == "wire":
            loads[tuple(sorted((copy.net(net) for net in element.nets), key=grounded))][1].append(element)
    for key, (mine_loads, deck_loads) in sorted(loads.items()):
        if sorted(e.value for e in mine_loads) != sorted(e.value for e in deck_loads):
            listed = [", ".join(f"{e.name} {farads(e.value)}" for e in side) or "none"
                      for side in (mine_loads, deck_loads)]
            found.append(f"wire load on {' to '.join(copy.label(net) for net in key)}: {listed[0]} in {ours}, "
                         f"{listed[1]} in {theirs}")

    # refuse runs that alter a copied element
    for name, where in copy.altered:
        found.append(f"{where}: the control block alters {name}, so one run no longer matches {ours}")
    return found


def grounded(net):
    """Sort key that puts ground last."""
    return (net in GROUND, net)


def summary(element):
    if element.kind == "mim":
        return f"{element.model} W={figure(element.size[0])} L={figure(element.size[1])}"
    return element.model


def check(subcircuit_path, name, deck_path):
    """Raise NetworkMismatch unless the deck's copy of the subcircuit matches it element for element."""
    subcircuit = Subcircuit(subcircuit_path, name)
    copy = DeckCopy(deck_path, subcircuit)
    found = differences(subcircuit, copy)
    if found:
        raise NetworkMismatch(f"{deck_path} differs from .subckt {name} in {subcircuit_path}:\n  "
                              + "\n  ".join(found))
    return subcircuit, copy


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("subcircuit_file")
    parser.add_argument("name")
    parser.add_argument("deck")
    arguments = parser.parse_args()
    try:
        subcircuit, copy = check(arguments.subcircuit_file, arguments.name, arguments.deck)
    except (NetlistError, NetworkMismatch) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    print(f"{arguments.deck}: {len(copy.elements)} elements match .subckt {arguments.name}")
