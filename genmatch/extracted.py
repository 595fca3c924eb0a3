import re

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+.*)?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a capacitance")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix in ("", "f"):
        return number * (1 if suffix == "" else SCALE["f"])
    if suffix[0] in SCALE:
        return number * SCALE[suffix[0]]
    raise NetlistError(f"{text!r} has an unknown unit")


def base(node):
    """The net a node of an extracted netlist belongs to: Magic names the pieces of a resistive
    net NET__label..., so the part before the first double underscore."""
    return node.split("__")[0]


def couplings(text):
    """Capacitance in F between each pair of nets of an extracted netlist, keyed by a sorted pair,
    pieces of one net added up. A net's capacitance to itself is left out."""
    found = {}
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    for number, line in enumerate(lines, 1):
        if not line or line[0] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if match is None:
            raise NetlistError(f"line {number} does not read as a capacitor: {line}")
        a, b = base(match.group(1)), base(match.group(2))
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        found[key] = found.get(key, 0.0) + value(match.group(3))
    return found


def twin_coupling(found, first, second, relative=0.10, absolute=0.05e-15):
    """Each net's coupling to `first` against its coupling to `second`; the mismatches beyond
    both `relative` of the larger and `absolute`, worst first, as (net, to first, to second)."""
    nets = {net for pair in found for net in pair} - {first, second}
    if first not in {n for pair in found for n in pair} or second not in {n for pair in found for n in pair}:
        raise NetlistError(f"{first} or {second} has no capacitance in the netlist")
    problems = []
    for net in sorted(nets):
        a = found.get(tuple(sorted((first, net))), 0.0)
        b = found.get(tuple(sorted((second, net))), 0.0)
        if abs(a - b) > max(relative * max(a, b), absolute):
            problems.append((abs(a - b), net, a, b))
    problems.sort(key=lambda problem: (-problem[0], problem[1]))
    return [(net, a, b) for _, net, a, b in problems]
