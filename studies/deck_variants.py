"""Variants of a signoff run: its extracted netlist and bench deck rewritten by named transforms, run again in ngspice.

RUN_FOLDER holds cells.spice (the extracted netlist) and run.sp (the bench deck) of one signoff run. Wiring
capacitors are the lines starting Cw, wiring resistors the lines starting Rw, and a node NET__piece belongs to the
net NET (upper case). Transforms apply in the order given, each to the text the previous one left. A transform, or
a net it names, that matches nothing fails, so a typo never runs as the unchanged netlist. The clamps are ideal
behavioural sources for studies only and never enter the product. The script gates nothing.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NAME = re.compile(r"\w+")
FATAL = ("circuit not parsed", "simulation(s) aborted", "timestep too small", "could not find a valid modelname",
         "unknown subckt", "no circuit loaded")
NETLIST_KINDS = ("rshort", "rshortall", "cdrop", "cdropx", "cdropall", "cscale", "cscalen", "wscale", "lscale")
DECK_KINDS = ("ibias", "clamp", "clamp1")
SHORT = "1m"
TRANSFORMS = """transforms (NETS is a comma-separated list of nets):
  rshort:NETS          wiring resistors of the nets set to 1 mOhm
  rshortall            every wiring resistor set to 1 mOhm
  cdrop:NETS           every wiring capacitor touching one of the nets removed
  cdropx:A,B/C,D       wiring capacitors between a net of A,B and a net of C,D removed
  cdropall             every wiring capacitor removed
  cscale:F             every wiring capacitor times F
  cscalen:NETS*F       wiring capacitors touching one of the nets times F
  wscale:DRAIN,GATE*F  w, ad and as times F of devices with that drain and gate net (GATE may be *)
  lscale:DRAIN,GATE*F  w, ad, as and l times F of those devices, so W/L is kept
  ibias:VALUE          the bench's "ibias vdd ibias 5u" source set to VALUE
  clamp:V              ideal clamp holding xdut.s2out at or above V (study only)
  clamp1:V             ideal clamp holding |v(xdut.s1n) - v(xdut.s1p)| at or below V (study only)
"""


def fail(message):
    raise SystemExit(f"deck_variants: {message}")


# NUMBERS AND NAMES

def spice_value(text):
    """A SPICE number with an optional scale suffix, as a float; None when garbled."""
    match = NUMBER.match(text)
    if not match:
        return None
    suffix = text[match.end():].lower()
    if suffix not in SCALE:
        return None
    return float(match.group()) * SCALE[suffix]


def factor(text, transform):
    if not NUMBER.fullmatch(text) or float(text) <= 0:
        fail(f"{transform}: factor {text!r} is not a positive number")
    return float(text)


def net_list(text, transform):
    nets = text.upper().split(",")
    if not all(NAME.fullmatch(net) for net in nets):
        fail(f"{transform}: garbled net list {text!r}")
    return nets


def net(node):
    return node.split("__")[0].upper()


# PARSING

def parse(transform):
    """A transform string as (kind, arguments); unknown or garbled ones fail."""
    kind, colon, argument = transform.partition(":")
    if kind in ("rshortall", "cdropall"):
        if colon:
            fail(f"{transform}: {kind} takes no argument")
        return kind, ()
    if kind not in NETLIST_KINDS + DECK_KINDS:
        fail(f"unknown transform {transform!r}")
    if not argument:
        fail(f"{transform}: {kind} needs an argument")
    if kind in ("rshort", "cdrop"):
        return kind, (net_list(argument, transform),)
    if kind == "cdropx":
        groups = argument.split("/")
        if len(groups) != 2:
            fail(f"{transform}: cdropx needs two net groups split by /")
        return kind, tuple(net_list(group, transform) for group in groups)
    if kind == "cscale":
        return kind, (factor(argument, transform),)
    if kind in ("cscalen", "wscale", "lscale"):
        nets, star, value = argument.rpartition("*")
        if not star or not nets:
            fail(f"{transform}: {kind} needs NETS*F")
        if kind == "cscalen":
            return kind, (net_list(nets, transform), factor(value, transform))
        pair = nets.upper().split(",")
        if len(pair) != 2 or not NAME.fullmatch(pair[0]) or not (pair[1] == "*" or NAME.fullmatch(pair[1])):
            fail(f"{transform}: {kind} needs DRAIN,GATE*F")
        return kind, (pair[0], pair[1], factor(value, transform))
    if kind == "ibias":
        if spice_value(argument) is None:
            fail(f"{transform}: garbled current {argument!r}")
        return kind, (argument,)
    if not NUMBER.fullmatch(argument):
        fail(f"{transform}: clamp voltage {argument!r} is not a plain number")
    return kind, (argument,)


# NETLIST TRANSFORMS

def wiring(fields, prefix):
    return len(fields) >= 4 and fields[0][:2].lower() == prefix


def scaled_capacitor(fields, by, transform):
    value = spice_value(fields[3])
    if value is None:
        fail(f"{transform}: unread capacitance in {' '.join(fields)}")
    return " ".join([fields[0], fields[1], fields[2], f"{value * by:.6g}", *fields[4:]])


def scaled_device(line, by, transform):
    if sorted(re.findall(r"(?<!\S)(w|ad|as)=", line)) != ["ad", "as", "w"]:
        fail(f"{transform}: device without exactly one w, ad and as: {line}")

    def scale(match):
        text = match.group(2)
        number = NUMBER.match(text)
        if not number or text[number.end():].lower() not in SCALE:
            fail(f"{transform}: unread {match.group(1)} in {line}")
        return f"{match.group(1)}={float(number.group()) * by:.6g}{text[number.end():]}"

    return re.sub(r"(?<!\S)(w|ad|as)=(\S+)", scale, line)


def scaled_length(line, by, transform):
    lengths = re.findall(r"(?<!\S)l=(\S+)", line)
    if len(lengths) != 1:
        fail(f"{transform}: device without exactly one l: {line}")
    number = NUMBER.match(lengths[0])
    suffix = lengths[0][number.end():] if number else None
    if not number or suffix.lower() not in SCALE:
        fail(f"{transform}: unread l in {line}")
    return re.sub(r"(?<!\S)l=\S+", f"l={float(number.group()) * by:.6g}{suffix}", line)


def apply_netlist(text, kind, arguments, transform):
    """One netlist transform over the whole text; a transform or named net that matches nothing fails."""
    lines = text.split("\n")
    hits = {}
    kept = []
    changed = 0
    for line in lines:
        fields = line.split()
        if kind in ("rshort", "rshortall") and wiring(fields, "rw"):
            touched = {net(fields[1]), net(fields[2])}
            if kind == "rshortall" or touched & set(arguments[0]):
                line = " ".join([fields[0], fields[1], fields[2], SHORT, *fields[4:]])
                changed += 1
                for name in touched:
                    hits[name] = True
        elif kind.startswith("c") and wiring(fields, "cw"):
            touched = {net(fields[1]), net(fields[2])}
            for name in touched:
                hits.setdefault(name, False)
            if kind == "cdropall":
                changed += 1
                continue
            if kind == "cscale":
                line = scaled_capacitor(fields, arguments[0], transform)
                changed += 1
            if kind in ("cdrop", "cscalen") and touched & set(arguments[0]):
                for name in touched & set(arguments[0]):
                    hits[name] = True
                changed += 1
                if kind == "cdrop":
                    continue
                line = scaled_capacitor(fields, arguments[1], transform)
            if kind == "cdropx":
                first, second = (net(fields[1]), net(fields[2]))
                group_a, group_b = arguments
                if (first in group_a and second in group_b) or (first in group_b and second in group_a):
                    changed += 1
                    continue
        elif (kind in ("wscale", "lscale") and len(fields) > 5 and fields[0][:1] in "xX"
              and fields[5].startswith("sg13")):
            drain, gate, by = arguments
            hits[net(fields[1])] = True
            hits[net(fields[2])] = True
            if net(fields[1]) == drain and (gate == "*" or net(fields[2]) == gate):
                line = scaled_device(line, by, transform)
                if kind == "lscale":
                    line = scaled_length(line, by, transform)
                changed += 1
        kept.append(line)

    if kind in ("rshort", "cdrop", "cscalen"):
        missing = [name for name in arguments[0] if not hits.get(name)]
        if missing:
            element = "wiring resistor" if kind == "rshort" else "wiring capacitor"
            fail(f"{transform}: no {element} of net {', '.join(missing)}")
    if kind == "cdropx":
        missing = [name for name in arguments[0] + arguments[1] if name not in hits]
        if missing:
            fail(f"{transform}: no wiring capacitor of net {', '.join(missing)}")
    if kind in ("wscale", "lscale"):
        missing = [name for name in arguments[:2] if name != "*" and name not in hits]
        if missing:
            fail(f"{transform}: no device on net {', '.join(missing)}")
    if not changed:
        fail(f"{transform}: matches nothing in the netlist")
    return "\n".join(kept)


def transform_netlist(text, transforms):
    """The extracted netlist after every netlist transform, in order."""
    for transform in transforms:
        kind, arguments = parse(transform)
        if kind in NETLIST_KINDS:
            text = apply_netlist(text, kind, arguments, transform)
    return text


# DECK TRANSFORMS

def insert_before(deck, card, lines, what):
    rows = deck.split("\n")
    for index, row in enumerate(rows):
        if row.strip().lower() == card:
            return "\n".join(rows[:index] + lines + rows[index:])
    fail(f"{what}: the deck has no {card} line")


def transform_deck(deck, netlist, transforms):
    """The bench deck after every deck transform, in order; the clamps need their nodes in the netlist."""
    nodes = {node.lower() for line in netlist.split("\n") for node in line.split()[1:]}
    for transform in transforms:
        kind, arguments = parse(transform)
        if kind == "ibias":
            source = re.compile(r"^ibias\s+vdd\s+ibias\s+5u\s*$", re.I | re.M)
            if len(source.findall(deck)) != 1:
                fail(f"{transform}: the deck has no single line 'ibias vdd ibias 5u'")
            deck = source.sub(f"ibias vdd ibias {arguments[0]}", deck)
        elif kind in ("clamp", "clamp1"):
            needed = ["s2out"] if kind == "clamp" else ["s1n", "s1p"]
            absent = [node for node in needed if node not in nodes]
            if absent:
                fail(f"{transform}: the netlist has no node {', '.join(absent)}")
            v = arguments[0]
            if kind == "clamp":
                line = f"bclamp 0 xdut.s2out i = 1m*max({v} - v(xdut.s2out), 0)"
            else:
                swing = "v(xdut.s1n)-v(xdut.s1p)"
                line = f"bclamp1 xdut.s1n xdut.s1p i = 1m*(max({swing}-{v}, 0) + min({swing}+{v}, 0))"
            deck = insert_before(deck, ".control", [line], transform)
    return deck


def add_probe(deck, probe):
    lines = probe.rstrip("\n").split("\n")
    if not probe.strip():
        fail("the probe file is empty")
    return insert_before(deck, ".endc", lines, "probe")


# FIGURES

def figures(output):
    """Every "name = number" line of ngspice output in printed order, a repeated name with its last value; a garbled
    number fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            text = match.group(2).lower()
            sign = -1.0 if text.startswith("-") else 1.0
            value = spice_value(text[1:] if text[:1] in "+-" else text)
            if value is None:
                fail(f"unread figure: {line}")
            found[match.group(1)] = sign * value
    return found


def report(found, requested):
    """The line "figure=value ..." of the requested figures (all when None); a missing one fails."""
    names = requested if requested else list(found)
    if not names:
        fail("ngspice printed no figure")
    missing = [name for name in names if name not in found]
    line = " ".join(f"{name}={found[name]:.6g}" for name in names if name in found)
    if missing:
        fail(f"missing figure {', '.join(missing)} (printed: {line or 'none of the requested'})")
    return line


def run_errors(output, returncode):
    """Reasons to distrust an ngspice run: a non-zero exit or a fatal message."""
    reasons = [f"ngspice exited with {returncode}"] if returncode else []
    for line in output.splitlines():
        if any(marker in line.lower() for marker in FATAL):
            reasons.append(line.strip())
    return reasons


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], epilog=TRANSFORMS,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="signoff run folder with cells.spice and run.sp")
    parser.add_argument("out", type=Path, help="new folder for the variant run")
    parser.add_argument("transforms", nargs="*")
    parser.add_argument("--figures", help="comma-separated figures to report (default: every one printed)")
    parser.add_argument("--probe", type=Path, help="file of lines inserted before the deck's first .endc")
    args = parser.parse_args(argv)

    for transform in args.transforms:
        parse(transform)
    requested = args.figures.split(",") if args.figures else None
    if requested and not all(NAME.fullmatch(name) for name in requested):
        fail(f"garbled figure list {args.figures!r}")

    # INPUTS
    if not args.run.is_dir():
        fail(f"no run folder {args.run}")
    for name in ("cells.spice", "run.sp"):
        if not (args.run / name).is_file():
            fail(f"no {name} in {args.run}")
    if args.probe and not args.probe.is_file():
        fail(f"no probe file {args.probe}")
    if not shutil.which("ngspice"):
        fail("no ngspice on PATH")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        fail(f"no {init}")
    if args.out.exists() and (not args.out.is_dir() or any(args.out.iterdir())):
        fail(f"{args.out} exists and is not an empty folder")

    # VARIANT
    netlist = (args.run / "cells.spice").read_text()
    cells = transform_netlist(netlist, args.transforms)
    deck = transform_deck((args.run / "run.sp").read_text(), netlist, args.transforms)
    if args.probe:
        deck = add_probe(deck, args.probe.read_text())
    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, args.out / ".spiceinit")
    (args.out / "cells.spice").write_text(cells)
    (args.out / "run.sp").write_text(deck)

    # NGSPICE
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (args.out / "run.log").write_text(output)
    errors = run_errors(output, result.returncode)
    if errors:
        fail(f"ngspice run in {args.out} failed: " + "; ".join(errors[:5]))
    print(report(figures(result.stdout), requested), flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
