import math
from dataclasses import dataclass

from genmatch.fields import LEAN, RequestError, identifier, is_number, known_keys, read_yaml, twin_list, twin_pair
from genmatch.placement import DUMMY, PatternError, arrange, folded_rows, require_common_centroid, with_dummies

GRID = 0.005             # um
TOLERANCE = 1e-9         # um

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s"),
    "sg13_lv_pmos": ("d", "g", "s"),
    "cap_cmim": ("p", "n"),          # p is the top plate
    "rppd": ("p", "n"),
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GUARD_RINGS = ("ptap", "ntap", "double")     # double: ptap on bulk inside ntap on guard_net
FORBIDDEN_RING = {"sg13_lv_nmos": ("ntap",), "sg13_lv_pmos": ("ptap", "double")}

# KIT MINIMUMS
MIN_FINGER_WIDTH = 0.15
MIN_LENGTH = {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "cap_cmim": 1.14, "rppd": 0.5}
MIN_WIDTH = {"cap_cmim": 1.14, "rppd": 0.5}
MIM_AREA = (1.3, 5625.0)  # um2 a device, MIM.f and MIM.g
CONTACT_FINGER = 0.3     # narrower fingers need a 10 nm multiple
CONTACT_STEP = 0.01

KEYS = ("name", "device", "w", "l", "fingers", "devices", "pattern", "rows", "ratio", "ratio_rows",
        "dummies", "guard_ring", "guard_net", "bulk", "twins", "currents", "groups")
REQUIRED = ("name", "device", "w", "l", "devices", "guard_ring")
ARRANGEMENTS = ("pattern", "rows", "ratio")
PER_GROUP = ("w", "l", "fingers", "devices", "pattern", "rows", "ratio", "ratio_rows", "dummies")
ROW_CELL_REQUIRED = ("name", "device", "guard_ring", "groups")
GROUP_KEYS = ("matched", "device", "w", "l", "fingers", "devices", "pattern", "rows", "ratio", "ratio_rows",
              "dummies")
GROUP_REQUIRED = ("matched", "w", "l", "devices")


@dataclass(frozen=True)
class Group:
    """Devices of one size and arrangement. A plain request is one matched group without a name."""
    name: str | None
    matched: bool            # held to the common centroid, with dummies at both ends of its rows
    w: float
    l: float
    fingers: int
    devices: dict            # letter -> terminal -> net
    rows: list | None        # pattern rows without dummies
    ratio: dict | None
    dummies: int
    ratio_rows: int = 1      # rows a MOS ratio is folded into

    def grid(self, device):
        """The group's rows with its dummies, row 0 at the bottom."""
        if self.matched:
            return arrange(device, self.rows, self.ratio, self.dummies, self.ratio_rows)
        if self.rows is not None:
            return list(self.rows)
        return ["".join(letter * count for letter, count in self.ratio.items())]

    def field(self, key):
        return key if self.name is None else f"groups.{self.name}.{key}"


@dataclass(frozen=True)
class CellRequest:
    name: str
    device: str
    w: float | None          # um, one unit; None in a row cell, whose groups have their own
    l: float | None          # um
    fingers: int | None
    devices: dict            # letter -> terminal -> net, of every group
    rows: list | None        # pattern rows without dummies
    ratio: dict | None
    dummies: int | None
    guard_ring: str
    bulk: str | None
    twins: list              # pairs of nets
    currents: dict           # net -> A
    guard_net: str | None = None   # the outer ring's net of a double ring
    groups: tuple = ()       # of a row cell, bottom band first; a plain request has one without a name
    lean: tuple = ()         # the twin pairs routed lean, without shields

    def __post_init__(self):
        if not self.groups:
            one = Group(None, True, self.w, self.l, self.fingers, self.devices, self.rows, self.ratio, self.dummies)
            object.__setattr__(self, "groups", (one,))

    def is_row_cell(self):
        return self.groups[0].name is not None

    def group_of(self, letter):
        for group in self.groups:
            if letter in group.devices:
                return group
        raise KeyError(letter)

    def group_named(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise KeyError(name)

    def grid(self):
        """The placement grid with dummies, row 0 at the bottom, the groups' bands in order."""
        return [row for group in self.groups for row in group.grid(self.device)]

    def terminal_order(self):
        return TERMINALS[self.device]

    def dummy_terminals(self, group=None):
        """Nets of a dummy unit: every terminal on the bulk net, except that dummy capacitors
        share their array's one top plate so that every top plate sees the same neighbours."""
        devices = self.devices if group is None else group.devices
        terms = {terminal: self.bulk for terminal in self.terminal_order()}
        if self.device == "cap_cmim":
            plates = {terminals["p"] for terminals in devices.values()}
            if len(plates) == 1:
                terms["p"] = next(iter(plates))
        return terms

    def twin_devices(self, net_a, net_b):
        """Devices (X, Y) of one group, a matched one where there is one, with net_a on a terminal
        of X and net_b on the same terminal of Y, or None."""
        for group in matched_first(self.groups):
            letters = twin_letters(group.devices, net_a, net_b)
            if letters is not None:
                return letters
        return None

    def device_nets(self):
        return {net for terminals in self.devices.values() for net in terminals.values()}

    def unit_counts(self):
        """Matched units of each device."""
        counts = {letter: 0 for letter in self.devices}
        for row in self.grid():
            for letter in row:
                if letter != DUMMY:
                    counts[letter] += 1
        return counts

    def nets(self):
        order = []
        for terminals in self.devices.values():
            for terminal in self.terminal_order():
                if terminals[terminal] not in order:
                    order.append(terminals[terminal])
        if self.bulk is not None and self.bulk not in order:
            order.append(self.bulk)
        if self.guard_net is not None and self.guard_net not in order:
            order.append(self.guard_net)
        return order


# LOADING

def load_request(path):
    return parse_request(read_yaml(path))


# VALUE CHECKS

def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def on_step(value, step):
    return abs(value - round(value / step) * step) <= TOLERANCE


def length(field, value):
    if not is_number(value) or not math.isfinite(value):
        raise RequestError(field, f"must be a number in um, got {value!r}")
    if value <= 0:
        raise RequestError(field, f"must be positive, got {value}")
    if not on_step(value, GRID):
        raise RequestError(field, f"{value} um is off the {GRID} um grid")
    return float(value)


# FIELDS

def check_keys(data):
    known_keys(data, KEYS, REQUIRED)
    given = [key for key in ARRANGEMENTS if key in data]
    if len(given) != 1:
        found = ", ".join(given) if given else "none"
        raise RequestError("pattern", f"exactly one of pattern, rows or ratio is required, found {found}")
    return given[0]


def check_device(data):
    device = data["device"]
    if not isinstance(device, str) or device not in TERMINALS:
        raise RequestError("device", f"unknown device {device!r}, expected one of {', '.join(TERMINALS)}")
    return device


def check_fingers(data, device, prefix=""):
    fingers = data.get("fingers", 1)
    if not is_integer(fingers) or fingers < 1:
        raise RequestError(f"{prefix}fingers", f"must be an integer of at least 1, got {fingers!r}")
    if device not in MOS and fingers != 1:
        raise RequestError(f"{prefix}fingers", f"{device} has no fingers, got {fingers}")
    return fingers


def check_width(data, device, fingers, prefix=""):
    field = f"{prefix}w"
    w = length(field, data["w"])
    if device in MOS:
        finger = w / fingers
        if not on_step(finger, GRID):
            raise RequestError(field, f"{w} um over {fingers} fingers gives {finger:.6g} um, off the {GRID} um grid")
        if finger < MIN_FINGER_WIDTH - TOLERANCE:
            raise RequestError(field, f"{finger:.6g} um per finger is below the kit minimum of {MIN_FINGER_WIDTH} um")
        # The PCell draws such a finger without contacts.
        if finger < CONTACT_FINGER - TOLERANCE and not on_step(finger, CONTACT_STEP):
            raise RequestError(field, f"{finger:.6g} um per finger is under {CONTACT_FINGER} um "
                                      f"and not a multiple of {CONTACT_STEP} um, so it gets no contacts")
    elif w < MIN_WIDTH[device] - TOLERANCE:
        raise RequestError(field, f"{w} um is below the kit minimum of {MIN_WIDTH[device]} um for {device}")
    return w


def check_length(data, device, prefix=""):
    l = length(f"{prefix}l", data["l"])
    if l < MIN_LENGTH[device] - TOLERANCE:
        raise RequestError(f"{prefix}l", f"{l} um is below the kit minimum of {MIN_LENGTH[device]} um for {device}")
    return l


def check_mim_area(w, l, device, prefix=""):
    """A MIM unit of 1.14 um by 1.14 um meets MIM.a on both sides and still misses MIM.f."""
    if device != "cap_cmim":
        return
    area = w * l
    low, high = MIM_AREA
    if area < low - TOLERANCE:
        raise RequestError(f"{prefix}l", f"{w} um by {l} um gives {area:.6g} um2 of MIM, below the kit minimum "
                                         f"of {low} um2 a device (MIM.f)")
    if area > high + TOLERANCE:
        raise RequestError(f"{prefix}l", f"{w} um by {l} um gives {area:.6g} um2 of MIM, above the kit maximum "
                                         f"of {high} um2 a device (MIM.g)")


def check_devices(data, device, prefix=""):
    entries = data["devices"]
    if not isinstance(entries, dict) or not entries:
        raise RequestError(f"{prefix}devices", "must be a mapping of at least one device")
    terminals = TERMINALS[device]

    devices = {}
    for letter in sorted(entries, key=str):
        field = f"{prefix}devices.{letter}"
        if not (isinstance(letter, str) and len(letter) == 1 and "A" <= letter <= "Z"):
            raise RequestError(field, "device names are single capital letters")
        if letter == DUMMY:
            raise RequestError(field, f"{DUMMY} is reserved for dummies")
        entry = entries[letter]
        if not isinstance(entry, dict):
            raise RequestError(field, f"must map the terminals {', '.join(terminals)} to nets")
        for terminal in entry:
            if terminal not in terminals:
                raise RequestError(f"{field}.{terminal}", f"{device} has no terminal {terminal!r}")
        for terminal in terminals:
            if terminal not in entry:
                raise RequestError(f"{field}.{terminal}", "terminal is not connected")
            identifier(f"{field}.{terminal}", entry[terminal], "net")
        devices[letter] = {terminal: entry[terminal] for terminal in terminals}
    return devices


def check_letters(field, used, devices):
    for letter in used:
        if letter not in devices:
            raise RequestError(field, f"letter {letter!r} is not a device")
    for letter in devices:
        if letter not in used:
            raise RequestError(field, f"device {letter} is not placed")


def check_dummies(data, prefix=""):
    dummies = data.get("dummies", 1)
    if not is_integer(dummies) or dummies < 0:
        raise RequestError(f"{prefix}dummies", f"must be an integer of at least 0, got {dummies!r}")
    return dummies


def read_rows(data, arrangement, devices, prefix=""):
    """The rows of a pattern or of rows, each letter a device and every device placed."""
    field = f"{prefix}{arrangement}"
    if arrangement == "pattern":
        pattern = data["pattern"]
        if not isinstance(pattern, str) or not pattern:
            raise RequestError(field, f"must be a string of device letters, got {pattern!r}")
        rows = [pattern]
    else:
        rows = data["rows"]
        if not isinstance(rows, list) or not rows:
            raise RequestError(field, "must be a list of strings of device letters")
        for index, row in enumerate(rows):
            if not isinstance(row, str) or not row:
                raise RequestError(field, f"row {index} must be a string of device letters, got {row!r}")
        if len({len(row) for row in rows}) != 1:
            raise RequestError(field, "rows must be of equal length")
        rows = list(rows)
    check_letters(field, {c: None for row in rows for c in row}, devices)
    return rows


def check_rows(data, arrangement, devices, dummies, prefix=""):
    rows = read_rows(data, arrangement, devices, prefix)
    try:
        require_common_centroid(with_dummies(rows, dummies))
    except PatternError as error:
        raise RequestError(f"{prefix}{arrangement}", str(error)) from None
    return rows


def check_ratio(data, devices, prefix=""):
    ratio = data["ratio"]
    if not isinstance(ratio, dict) or not ratio:
        raise RequestError(f"{prefix}ratio", "must map device letters to unit counts")
    for letter, count in ratio.items():
        if not is_integer(count) or count < 1:
            raise RequestError(f"{prefix}ratio.{letter}", f"must be a positive integer, got {count!r}")
    check_letters(f"{prefix}ratio", ratio, devices)
    return dict(ratio)


def check_ratio_rows(data, arrangement, device, ratio, matched=True, prefix=""):
    """The rows a matched MOS ratio is folded into, 1 unless given."""
    field = f"{prefix}ratio_rows"
    if "ratio_rows" not in data:
        return 1
    if arrangement != "ratio":
        raise RequestError(field, f"folds a ratio into rows, where {arrangement} gives the rows itself")
    if device == "cap_cmim":
        raise RequestError(field, "a capacitor array takes its own rows about its one odd device; "
                                  "give rows to choose them")
    if device not in MOS:
        raise RequestError(field, f"folds a MOS ratio only, not a {device} one; give rows to choose them")
    if not matched:
        raise RequestError(field, "folds a matched group about its common centroid, where an unmatched group "
                                  "gives its rows with rows")
    count = data["ratio_rows"]
    if not is_integer(count) or count < 1:
        raise RequestError(field, f"must be an integer of at least 1, got {count!r}")
    try:
        folded_rows(ratio, count)
    except PatternError as error:
        raise RequestError(field, str(error)) from None
    return count


def check_guard_ring(data, device):
    ring = data["guard_ring"]
    if ring == "none":
        # SG13G2 Layout Rules, LU.a and LU.b: every device needs a substrate or well tie near it,
        # and an NWell with no tap of its own floats in LVS.
        raise RequestError("guard_ring", "none is refused: a cell without a ring of its own fails the kit's "
                                         "latch-up rules LU.a and LU.b and leaves its NWell untied, so every "
                                         "cell keeps a closed tap ring")
    if ring not in GUARD_RINGS:
        raise RequestError("guard_ring", f"must be one of {', '.join(GUARD_RINGS)}, got {ring!r}")
    if ring in FORBIDDEN_RING.get(device, ()):
        raise RequestError("guard_ring", f"{ring} does not suit {device}")
    return ring


def check_guard_net(data, ring, bulk):
    """The net of the outer ntap ring of a double ring, and only there."""
    net = data.get("guard_net")
    if ring != "double":
        if net is not None:
            raise RequestError("guard_net", "is only for a double guard ring")
        return None
    if net is None:
        raise RequestError("guard_net", "is required with a double guard ring")
    net = identifier("guard_net", net, "net")
    if net == bulk:
        raise RequestError("guard_net", f"must differ from the bulk net {bulk}")
    return net


def check_bulk(data, ring):
    bulk = data.get("bulk")
    if bulk is None:
        raise RequestError("bulk", f"is required, since the {ring} guard ring is tied to it")
    return identifier("bulk", bulk, "net")


def matched_first(groups):
    return [group for group in groups if group.matched] + [group for group in groups if not group.matched]


def twin_letters(devices, net_a, net_b):
    """Devices (X, Y) with net_a on a terminal of X and net_b on the same terminal of Y, or None."""
    for x, terms_x in devices.items():
        for y, terms_y in devices.items():
            if x != y and any(terms_x[t] == net_a and terms_y[t] == net_b for t in terms_x):
                return x, y
    return None


def check_twins(data, used, groups, grid, device):
    """The twin pairs, and those of them routed lean."""
    pairs = []
    lean = []
    paired = set()
    for index, pair in enumerate(twin_list(data)):
        field = f"twins.{index}"
        _, is_lean = twin_pair(field, pair, used, "is on no terminal", paired)
        if is_lean and device == "cap_cmim":
            raise RequestError(field, f"{LEAN} is for MOS and Rppd twins; capacitor twins are drawn as mirrors "
                                      "or as shielded combs under their plates")
        letters = home = None
        for group in matched_first(groups):
            letters = twin_letters(group.devices, pair[0], pair[1])
            if letters is not None:
                home = group
                break
        if letters is None:
            devices = {letter: terms for group in groups for letter, terms in group.devices.items()}
            apart = twin_letters(devices, pair[0], pair[1])
            if apart is not None:
                names = [next(group.name for group in groups if letter in group.devices) for letter in apart]
                raise RequestError(field, f"{pair[0]} and {pair[1]} are on devices {apart[0]} of group {names[0]} "
                                          f"and {apart[1]} of group {names[1]}, where a twin pair is two devices "
                                          "of one matched group")
            raise RequestError(field, f"{pair[0]} and {pair[1]} are not on the same terminal of two devices")
        if not home.matched:
            raise RequestError(field, f"{pair[0]} and {pair[1]} are on devices of group {home.name}, which is not "
                                      "matched, where a twin pair is two devices of one matched group")
        for row in grid:
            counts = [row.count(letter) for letter in letters]
            if counts[0] != counts[1]:
                raise RequestError(field, f"a twin's path is its partner's with every unit exchanged, but devices "
                                          f"{letters[0]} and {letters[1]} have {counts[0]} and {counts[1]} units "
                                          f"in row {row}")
        paired.update(pair[:2])
        pairs.append((pair[0], pair[1]))
        if is_lean:
            lean.append((pair[0], pair[1]))
    return pairs, tuple(lean)


def check_currents(data, used, bulk, guard_net=None):
    currents = data.get("currents", {})
    if not isinstance(currents, dict):
        raise RequestError("currents", "must map nets to currents in A")

    checked = {}
    for net, current in currents.items():
        field = f"currents.{net}"
        identifier(field, net, "net")
        if net not in used and net not in (bulk, guard_net):
            raise RequestError(field, "net is on no terminal")
        if not is_number(current) or not math.isfinite(current) or current < 0:
            raise RequestError(field, f"must be a current of at least 0 A, got {current!r}")
        checked[net] = float(current)
    return checked


# REQUEST

def parse_request(data):
    if data is None:
        raise RequestError("file", "the request is empty")
    if not isinstance(data, dict):
        raise RequestError("file", f"the top level must be a mapping, got {type(data).__name__}")

    if "groups" in data:
        return parse_row_cell(data)
    arrangement = check_keys(data)
    name = identifier("name", data["name"])
    device = check_device(data)
    fingers = check_fingers(data, device)
    w = check_width(data, device, fingers)
    l = check_length(data, device)
    check_mim_area(w, l, device)
    devices = check_devices(data, device)
    dummies = check_dummies(data)

    rows = ratio = None
    if arrangement == "ratio":
        ratio = check_ratio(data, devices)
    else:
        rows = check_rows(data, arrangement, devices, dummies)
    ratio_rows = check_ratio_rows(data, arrangement, device, ratio)
    try:
        grid = arrange(device, rows, ratio, dummies, ratio_rows)
    except PatternError as error:
        raise RequestError(arrangement, str(error)) from None

    guard_ring = check_guard_ring(data, device)
    bulk = check_bulk(data, guard_ring)
    guard_net = check_guard_net(data, guard_ring, bulk)
    used = {net for terminals in devices.values() for net in terminals.values()}
    group = Group(None, True, w, l, fingers, devices, rows, ratio, dummies, ratio_rows)
    twins, lean = check_twins(data, used, [group], grid, device)
    currents = check_currents(data, used, bulk, guard_net)

    return CellRequest(name=name, device=device, w=w, l=l, fingers=fingers, devices=devices,
                       rows=rows, ratio=ratio, dummies=dummies, guard_ring=guard_ring, guard_net=guard_net, bulk=bulk,
                       twins=twins, currents=currents, groups=(group,), lean=lean)


# ROW CELLS

def check_row_cell_keys(data):
    for key in data:
        if key in PER_GROUP:
            raise RequestError(str(key), "is given in each group of a row cell, not for the whole cell")
        if key not in KEYS:
            raise RequestError(str(key), "unknown key")
    for key in ROW_CELL_REQUIRED:
        if key not in data:
            raise RequestError(key, "required field is missing")


def check_group_keys(data, prefix):
    if not isinstance(data, dict):
        raise RequestError(prefix.rstrip("."), "must map the group's fields to their values")
    for key in data:
        if key not in GROUP_KEYS:
            raise RequestError(f"{prefix}{key}", "unknown key")
    for key in GROUP_REQUIRED:
        if key not in data:
            raise RequestError(f"{prefix}{key}", "required field is missing")
    given = [key for key in ARRANGEMENTS if key in data]
    if len(given) != 1:
        found = ", ".join(given) if given else "none"
        raise RequestError(f"{prefix}pattern", f"exactly one of pattern, rows or ratio is required, found {found}")
    return given[0]


def check_group(name, data, device, taken):
    """One group of a row cell; `taken` maps the letters of the groups before it to their group."""
    prefix = f"groups.{name}."
    arrangement = check_group_keys(data, prefix)
    matched = data["matched"]
    if not isinstance(matched, bool):
        raise RequestError(f"{prefix}matched", f"must be true or false, got {matched!r}")
    if "device" in data and data["device"] != device:
        raise RequestError(f"{prefix}device", f"every group of a {device} row cell is a {device}, got "
                                              f"{data['device']!r}; another device type needs a cell of its own")
    fingers = check_fingers(data, device, prefix)
    w = check_width(data, device, fingers, prefix)
    l = check_length(data, device, prefix)
    check_mim_area(w, l, device, prefix)
    devices = check_devices(data, device, prefix)
    for letter in devices:
        if letter in taken:
            raise RequestError(f"{prefix}devices.{letter}", f"device {letter} is already in group {taken[letter]}; "
                                                            "device letters are unique over the cell")

    if matched:
        dummies = check_dummies(data, prefix)
        if dummies < 1:
            raise RequestError(f"{prefix}dummies", "a matched group has dummies at both ends of its rows, "
                                                   f"at least 1, got {dummies}")
    else:
        dummies = data.get("dummies", 0)
        if dummies != 0:
            raise RequestError(f"{prefix}dummies", "an unmatched group has no dummies")

    rows = ratio = None
    if arrangement == "ratio":
        ratio = check_ratio(data, devices, prefix)
    elif matched:
        rows = check_rows(data, arrangement, devices, dummies, prefix)
    else:
        rows = read_rows(data, arrangement, devices, prefix)
    ratio_rows = check_ratio_rows(data, arrangement, device, ratio, matched, prefix)
    group = Group(name, matched, w, l, fingers, devices, rows, ratio, dummies, ratio_rows)
    try:
        group.grid(device)
    except PatternError as error:
        raise RequestError(f"{prefix}{arrangement}", str(error)) from None

    if device == "cap_cmim":
        plates = sorted({terminals["p"] for terminals in devices.values()})
        if len(plates) != 1:
            raise RequestError(f"{prefix}devices", f"the capacitors of one group share one top plate net, "
                                                   f"found {', '.join(plates)}")
    return group


def check_groups(data, device):
    entries = data["groups"]
    if not isinstance(entries, dict) or not entries:
        raise RequestError("groups", "must map group names to groups, at least one")
    groups = []
    taken = {}
    for name, entry in entries.items():
        identifier(f"groups.{name}", name, "group name")
        group = check_group(name, entry, device, taken)
        taken.update({letter: name for letter in group.devices})
        groups.append(group)

    # one channel length sets the strip spacing, and with it the routing grid's column pitch
    if device in MOS:
        first = groups[0]
        for group in groups[1:]:
            if abs(group.l - first.l) > TOLERANCE:
                raise RequestError(f"groups.{group.name}.l", f"{group.l} um differs from group {first.name}'s "
                                                             f"{first.l} um; the groups of a MOS row cell share one "
                                                             "channel length, which sets the routing grid's pitch")

    # a top plate is joined on TopMetal1 only, where the router does not reach
    if device == "cap_cmim":
        plates = {}
        for group in groups:
            plate = next(iter(group.devices.values()))["p"]
            if plate in plates:
                raise RequestError(f"groups.{group.name}.devices", f"top plate {plate} is group "
                                                                   f"{plates[plate]}'s top plate too; each group's "
                                                                   "top plate is a net of its own")
            plates[plate] = group.name
        for group in groups:
            for letter, terminals in group.devices.items():
                if terminals["n"] in plates:
                    raise RequestError(f"groups.{group.name}.devices.{letter}.n",
                                       f"{terminals['n']} is the top plate of group {plates[terminals['n']]}, "
                                       "which no bottom plate may join")
    return groups


def parse_row_cell(data):
    check_row_cell_keys(data)
    name = identifier("name", data["name"])
    device = check_device(data)
    groups = check_groups(data, device)
    devices = {letter: terminals for group in groups for letter, terminals in group.devices.items()}
    grid = [row for group in groups for row in group.grid(device)]

    guard_ring = check_guard_ring(data, device)
    bulk = check_bulk(data, guard_ring)
    guard_net = check_guard_net(data, guard_ring, bulk)
    used = {net for terminals in devices.values() for net in terminals.values()}
    twins, lean = check_twins(data, used, groups, grid, device)
    currents = check_currents(data, used, bulk, guard_net)
    return CellRequest(name=name, device=device, w=None, l=None, fingers=None, devices=devices, rows=None,
                       ratio=None, dummies=None, guard_ring=guard_ring, guard_net=guard_net, bulk=bulk,
                       twins=twins, currents=currents, groups=tuple(groups), lean=lean)


# CURRENT SHARES

def strip_current(request, letter, terminal, bordered=1, fingers=1):
    """Current through one strip of terminal `terminal` of a unit of device `letter` (A).

    The declared current of a net is shared evenly over the matched units of the device's group
    whose `terminal` is on it, so each group of a row cell on the net is sized for the whole
    current, and a MOS unit's share divides over its diffusion strips by the gates each strip borders
    (`bordered` of the unit's `fingers`). A Rppd head or a capacitor pad is one strip that borders
    its one element. Gates and dummies carry nothing. The build sizes access stubs by this and
    the current-density check judges the strips by it.
    """
    if letter == DUMMY or (request.device in MOS and terminal == "g"):
        return 0.0
    if not 0 <= bordered <= fingers or fingers < 1:
        raise ValueError(f"a strip borders {bordered} of {fingers} gates")
    net = request.devices[letter][terminal]
    counts = request.unit_counts()
    group = request.group_of(letter)
    units = sum(counts[other] for other, terminals in group.devices.items() if terminals[terminal] == net)
    return request.currents.get(net, 0.0) * bordered / (units * fingers)
