import argparse
import sys
from pathlib import Path

from genmatch.extracted import NetlistError, base, block_entries, capacitors, read_netlist

ROOT = Path(__file__).resolve().parents[1]
REQUEST = ROOT / "designs" / "discriminator" / "discriminator.yaml"
LIMIT = 2.0              # per cent of the smaller net, design review DR-15


def totals(text):
    """Each net's capacitance in F, grounded and coupling, its pieces (NET__...) added up and the
    net named in upper case. A capacitor between two pieces of one net loads nothing, so it is
    left out."""
    found = {}
    for first, second, farads in capacitors(text):
        a, b = base(first).upper(), base(second).upper()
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
    return pairs_of(totals(read_netlist(path)), twins)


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
            twins = block_entries(args.request, "twins", "names no twins")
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
