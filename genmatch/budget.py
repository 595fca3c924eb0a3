import argparse
import sys

from genmatch.extracted import NetlistError, base, block_entries, capacitors, read_netlist, statements


def belongs(node, net):
    """Whether a node of an extracted netlist is a piece of `net`, in any case, so that INV1 takes none
    of INV1OUT's pieces."""
    return base(node).upper() == net.upper()


def nodes(text):
    """Every node name of an extracted netlist: the subcircuit's ports and each element's terminals.
    Parameters are left out. Model names and values stay in, since they name no net."""
    found = set()
    for _, line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            found.update(words[2:])
        elif not words[0].startswith("."):
            found.update(word for word in words[1:] if "=" not in word)
    return found


def wiring(text, nets):
    """Each net's extracted wiring capacitance in F, every capacitor with a terminal on one of the
    net's pieces taken once, also one between two of its pieces."""
    found = capacitors(text)
    names = nodes(text)
    result = {}
    for net in nets:
        if not any(belongs(node, net) for node in names):
            raise NetlistError(f"budgeted net {net} has no piece in the netlist")
        result[net] = sum(farads for a, b, farads in found if belongs(a, net) or belongs(b, net))
    return result


def judge(path, budgets):
    """(net, wiring in F, budget in F) of each budgeted net, in the order of `budgets`."""
    found = wiring(read_netlist(path), budgets)
    return [(net, found[net], budget) for net, budget in budgets.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genmatch.budget",
                                     description="Extracted wiring of each budgeted net of a block against its budget.")
    parser.add_argument("request", help="block request with a budget on some nets")
    parser.add_argument("netlist", help="extracted SPICE netlist of the block")
    args = parser.parse_args(argv)
    try:
        results = judge(args.netlist, block_entries(args.request, "budgets", "gives no net a budget"))
    except NetlistError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    over = [net for net, farads, limit in results if farads > limit]
    for net, farads, limit in results:
        print(f"{net} {farads * 1e15:.3f} fF of wiring  budget {limit * 1e15:g} fF  "
              f"{'over' if net in over else 'within'}")
    if over:
        print(f"over budget: {', '.join(over)}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
