import re
from pathlib import Path

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+.*)?$", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE capacitance such as 1.2e-15, 1.2f or 1.2fF, in F."""
    match = NUMBER.match(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a capacitance")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg") or suffix.startswith("mil"):
        raise NetlistError(f"{text!r} is not a capacitance of wiring")
    if not suffix:
        return number
    if suffix[0] in SCALE and suffix[1:] in ("", "f"):
        return number * SCALE[suffix[0]]
    raise NetlistError(f"{text!r} has an unknown unit")


def read_netlist(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"no such netlist: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None


def block_entries(path, name, absent):
    """Field `name` of the block request at `path`, such as its twins; a wrong request, or one that
    gives nothing, fails as the netlist would, with `absent` saying what is missing."""
    from genmatch.block_request import load_block
    from genmatch.fields import RequestError
    try:
        found = getattr(load_block(path), name)
    except RequestError as error:
        raise NetlistError(f"{path}: {error}") from None
    if not found:
        raise NetlistError(f"{path} {absent}")
    return found


def base(node):
    """The net a node of an extracted netlist belongs to: Magic names the pieces of a resistive
    net NET__label..., so the part before the first double underscore."""
    return node.split("__")[0]


def statements(text):
    """Lines of a SPICE deck with continuation lines joined, each with its first line number.

    Comment lines are left out, so that a continuation line after a comment continues the statement
    before the comment, as ngspice reads it."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {number} continues nothing: {line}")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        elif line:
            found.append((number, line))
    return found


def capacitors(text):
    """(first node, second node, F) of each wiring capacitor of an extracted netlist.

    Magic writes wiring as C lines of a node, a node and a value, and the kit's MIM capacitors as
    X lines, so every C line must read as wiring."""
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    found = []
    for number, line in lines:
        if line[0] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if match is None or len(line.split()) != 4:
            raise NetlistError(f"line {number} does not read as a capacitor: {line}")
        farads = value(match.group(3))
        if farads < 0:
            raise NetlistError(f"line {number} has a negative capacitance: {line}")
        found.append((match.group(1), match.group(2), farads))
    return found


def couplings(text):
    """Capacitance in F between each pair of nets of an extracted netlist, keyed by a sorted pair,
    pieces of one net added up. A net's capacitance to itself is left out."""
    found = {}
    for first, second, farads in capacitors(text):
        a, b = base(first), base(second)
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        found[key] = found.get(key, 0.0) + farads
    return found


def twin_coupling(found, first, second, partners=None, relative=0.10, absolute=0.05e-15):
    """Each net's coupling to `first` against its partner's coupling to `second`, where
    `partners` maps each twin net to its twin (INP's coupling to OUTN is matched by INN's to
    OUTP). Returns the mismatches beyond both `relative` of the larger and `absolute`, worst
    first, as (net, coupling to first, partner's coupling to second)."""
    partners = partners or {}
    nets = {net for pair in found for net in pair}
    for net in (first, second):
        if net not in nets:
            raise NetlistError(f"{net} has no capacitance in the netlist")
    problems = []
    for net in sorted(nets - {first, second}):
        a = found.get(tuple(sorted((first, net))), 0.0)
        b = found.get(tuple(sorted((second, partners.get(net, net)))), 0.0)
        if abs(a - b) > max(relative * max(a, b), absolute):
            problems.append((abs(a - b), net, a, b))
    problems.sort(key=lambda problem: (-problem[0], problem[1]))
    return [(net, a, b) for _, net, a, b in problems]
