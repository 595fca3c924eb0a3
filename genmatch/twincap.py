import argparse
import sys
from pathlib import Path

from genmatch.extracted import CAPACITOR, NetlistError, base, statements, value

ROOT = Path(__file__).resolve().parents[1]
REQUEST = ROOT / "designs" / "discriminator" / "discriminator.yaml"
LIMIT = 2.0              # per cent of the smaller net, design review DR-15


def totals(text):
    """Each net's capacitance in F, grounded and coupling, its pieces (NET__...) added up and the
    net named in upper case. A capacitor between two pieces of one net loads nothing, so it is
    left out."""
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    found = {}
    for number, line in lines:
        if line[0] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if match is None or len(line.split()) != 4:
            raise NetlistError(f"line {number} does not read as a capacitor: {line}")
        a, b = (base(node).upper() for node in match.group(1, 2))
        farads = value(match.group(3))
        if farads < 0:
            raise NetlistError(f"line {number} has a negative capacitance: {line}")
        if a == b:
            continue
        for net in (a, b):
            found[net] = found.get(net, 0.0) + farads
    return found


def mismatch(a, b):
    """The difference of two capacitances in per cent of the smaller, so each is judged against its
    partner whichever is larger."""
    if min(a, b) <= 0:
        raise NetlistError("a twin net has no capacitance to measure against")
    return 100 * abs(a - b) / min(a, b)


def pairs_of(found, twins):
    """(first, its F, second, its F, mismatch in per cent) of each twin pair."""
    result = []
    for first, second in twins:
        for net in (first, second):
            if net.upper() not in found:
                raise NetlistError(f"twin net {net} has no capacitor in the netlist")
        a, b = found[first.upper()], found[second.upper()]
        result.append((first, a, second, b, mismatch(a, b)))
    return result


def measure(path, twins):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"no such netlist: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    return pairs_of(totals(text), twins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genmatch.twincap",
                                     description="Total extracted capacitance of each twin net against its partner's.")
    parser.add_argument("netlist", help="extracted SPICE netlist of the block")
    parser.add_argument("--request", default=str(REQUEST), help="block request naming the twins")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "TWIN"),
                        help="a twin pair, instead of those of the request")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest mismatch in per cent")
    args = parser.parse_args(argv)
    try:
        if args.pair:
            twins = [tuple(pair) for pair in args.pair]
        else:
            from genmatch.block import load_block
            from genmatch.request import RequestError
            try:
                twins = load_block(args.request).twins
            except RequestError as error:
                raise NetlistError(f"{args.request}: {error}") from None
            if not twins:
                raise NetlistError(f"{args.request} names no twins")
        results = measure(args.netlist, twins)
    except NetlistError as error:
        print(f"twincap: {error}", file=sys.stderr)
        return 2
    over = 0
    for first, a, second, b, percent in results:
        verdict = "within" if percent <= args.limit else "over"
        over += verdict == "over"
        print(f"{first} {a * 1e15:.3f} fF  {second} {b * 1e15:.3f} fF  mismatch {percent:.2f} %  "
              f"{verdict} {args.limit:g} %")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
