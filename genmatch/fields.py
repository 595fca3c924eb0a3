import re
from pathlib import Path

import yaml

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LEAN = "lean"            # the one style a twin pair may name after its nets


class RequestError(Exception):
    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field
        self.message = message


# LOADING

class RequestLoader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        """A key given twice is an error, not the last value silently winning."""
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} is given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


# YAML 1.1 reads 60e-6 as a string because it wants a dot in a float, so exponent
# forms without one are added here to keep currents written that way numeric.
RequestLoader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?[0-9][0-9_]*(?:\.[0-9_]*)?[eE][-+]?[0-9]+$"),
    list("-+0123456789"))


def read_yaml(path):
    """The YAML data of a request file; a missing, unreadable or garbled file is an error of field file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RequestError("file", f"no such file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RequestError("file", f"cannot read {path}: {error}") from None

    try:
        return yaml.load(text, Loader=RequestLoader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise RequestError("file", f"garbled YAML in {path}{where}: {problem}") from None


# VALUE CHECKS

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def identifier(field, value, what="name"):
    if isinstance(value, bool):
        raise RequestError(field, f"{what} reads as the boolean {value}; quote it in YAML")
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise RequestError(field, f"{what} must be an identifier, got {value!r}")
    return value


# FIELDS

def known_keys(data, keys, required):
    for key in data:
        if key not in keys:
            raise RequestError(str(key), "unknown key")
    for key in required:
        if key not in data:
            raise RequestError(key, "required field is missing")


def mapping(field, value, keys=None):
    if not isinstance(value, dict) or not value:
        raise RequestError(field, "must be a mapping of at least one entry")
    if keys is not None:
        for key in value:
            if key not in keys:
                raise RequestError(f"{field}.{key}", "unknown key")
    return value


def names(field, value, what="net"):
    if not isinstance(value, list):
        raise RequestError(field, f"must be a list of {what} names")
    found = []
    for index, name in enumerate(value):
        identifier(f"{field}.{index}", name, what)
        if name in found:
            raise RequestError(f"{field}.{index}", f"{what} {name} is given twice")
        found.append(name)
    return found


# TWIN PAIRS

def twin_list(data):
    twins = data.get("twins", [])
    if not isinstance(twins, list):
        raise RequestError("twins", "must be a list of net pairs")
    return twins


def twin_pair(field, pair, known, unknown, paired):
    """One entry of twins as two distinct known nets, neither in an earlier pair, and the style
    after them where one is given; unknown words a missing net. Returns the pair and whether it
    is lean."""
    if not isinstance(pair, list) or len(pair) not in (2, 3):
        raise RequestError(field, f"must be a pair of nets, optionally followed by the style {LEAN}, got {pair!r}")
    for net in pair[:2]:
        identifier(field, net, "net")
        if net not in known:
            raise RequestError(field, f"net {net} {unknown}")
        if net in paired:
            raise RequestError(field, f"net {net} is already in a pair")
    if pair[0] == pair[1]:
        raise RequestError(field, f"net {pair[0]} cannot be its own twin")
    if len(pair) == 3 and pair[2] != LEAN:
        raise RequestError(field, f"the only style a twin pair may name after its nets is {LEAN}, got {pair[2]!r}")
    return (pair[0], pair[1]), len(pair) == 3
