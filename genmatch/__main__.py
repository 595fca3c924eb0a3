import argparse
import sys
import time

from genmatch.request import RequestError, load_request


def build_command(args):
    from genmatch.build import build

    started = time.monotonic()
    request = load_request(args.request)
    build(request, args.out, source=f"{args.request} by python3 -m genmatch build")
    print(f"built {request.name} in {time.monotonic() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m genmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="build the views of one cell request")
    build_parser.add_argument("request")
    build_parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        return build_command(args)
    except RequestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
