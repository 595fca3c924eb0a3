import argparse
import sys
import time
from pathlib import Path

from genmatch.fields import RequestError
from genmatch.request import load_request


def build_command(args):
    from genmatch.build import build

    started = time.monotonic()
    request = load_request(args.request)
    build(request, args.out, source=f"{args.request} by python3 -m genmatch build",
          request_text=Path(args.request).read_text())
    print(f"built {request.name} in {time.monotonic() - started:.1f} s")
    return 0


def block_command(args):
    from genmatch.block import write_layout, write_netlist
    from genmatch.block_request import load_block

    started = time.monotonic()
    block = load_block(args.request)
    out = Path(args.out)
    source = f"{args.request} by python3 -m genmatch block"
    netlist = write_netlist(block, out / "cells", out, source=source)
    print(f"wrote {netlist}")
    if args.layout:
        # a layout refused at placement or routing leaves no netlist behind to pass for the block's schematic
        try:
            path = write_layout(block, out / "cells", out, source=source)
        except RequestError:
            netlist.unlink()
            raise
        print(f"wrote {path} and its LEF in {time.monotonic() - started:.1f} s")
    return 0


def check_command(args):
    from genmatch.checks import CHECKS, applicable, run

    names = args.only or list(CHECKS)
    skipped = applicable(args.folder) if args.applicable else {}
    for name in names:
        if name in skipped:
            print(f"LEFT OUT {name}: {skipped[name]}")
    names = [name for name in names if name not in skipped]
    if not names:
        print("FAIL: every check asked for is left out, so nothing is judged")
        return 1
    results = run(args.folder, names)
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


def check_block_command(args):
    from genmatch.checks import check_block

    result = check_block(args.request, args.folder)
    print(result.line())
    return 0 if result.passed else 1


def check_names(text):
    from genmatch.checks import CHECKS

    names = [name.strip() for name in text.split(",")]
    for name in names:
        if name not in CHECKS:
            raise argparse.ArgumentTypeError(f"unknown check {name!r}, expected some of {','.join(CHECKS)}")
    return list(dict.fromkeys(names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="build the views of one cell request")
    build_parser.add_argument("request")
    build_parser.add_argument("out")
    block_parser = commands.add_parser("block", help="write the netlist of a block from its request and built cells")
    block_parser.add_argument("request")
    block_parser.add_argument("out", help="folder holding the built cells under cells/; the netlist goes here")
    block_parser.add_argument("--layout", action="store_true", help="write the block's GDS and LEF too")
    check_parser = commands.add_parser("check", help="run the own checks on one built cell folder")
    check_parser.add_argument("folder")
    check_parser.add_argument("--only", type=check_names, default=None,
                              help="comma-separated checks, such as centroid,dummies")
    check_parser.add_argument("--applicable", action="store_true",
                              help="leave out the checks that the cell's request gives nothing to judge, naming each")
    block_check = commands.add_parser("check-block", help="check the current density of a block's own wiring")
    block_check.add_argument("request")
    block_check.add_argument("folder", help="folder holding the block's GDS")
    args = parser.parse_args(argv)
    if args.command == "check":
        return check_command(args)
    if args.command == "check-block":
        return check_block_command(args)
    try:
        return block_command(args) if args.command == "block" else build_command(args)
    except RequestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
