import argparse
import sys

from .codes import read_codes, read_transitions
from .linearity import dnl_from_histogram, dnl_from_transitions, endpoint_error_lsb
from .spectrum import largest_bin, sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    endpoint = commands.add_parser("endpoint", help="largest code error after an end-point fit")
    endpoint.add_argument("file")
    endpoint.add_argument("--vrefn", type=float, default=0.4)
    endpoint.add_argument("--lsb", type=float, default=1 / 1020)

    sndr = commands.add_parser("sndr", help="SNDR of a coherent record, in file order")
    sndr.add_argument("file")
    sndr.add_argument("--bin", type=int, default=None, help="signal bin (default: the largest line)")

    dnl = commands.add_parser("dnl", help="DNL and missing codes from the code histogram")
    dnl.add_argument("file")
    dnl.add_argument("--kind", choices=("ramp", "sine"), default="ramp")
    dnl.add_argument("--first", type=int, default=None)
    dnl.add_argument("--last", type=int, default=None)

    transitions = commands.add_parser("transitions", help="DNL and missing codes from a transition file")
    transitions.add_argument("file")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "transitions":
            _, worst, missing = dnl_from_transitions(*read_transitions(arguments.file))
            print(f"dnl_lsb = {worst:.4f}")
            print(f"missing_codes = {len(missing)}")
            return 0
        vin, codes = read_codes(arguments.file)
        if arguments.command == "endpoint":
            print(f"error_lsb = {endpoint_error_lsb(vin, codes, arguments.vrefn, arguments.lsb):.4f}")
        elif arguments.command == "sndr":
            signal_bin = largest_bin(codes) if arguments.bin is None else arguments.bin
            print(f"sndr_db = {sndr_db(codes, signal_bin):.3f}")
        else:
            _, worst, missing = dnl_from_histogram(codes, arguments.kind, arguments.first, arguments.last)
            print(f"dnl_lsb = {worst:.4f}")
            print(f"missing_codes = {len(missing)}")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
