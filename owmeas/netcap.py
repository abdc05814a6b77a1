"""Wiring capacitance between nets of an extracted subcircuit"""
import argparse
import os
import pathlib
import re
import sys

from .tone import MeasurementError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)(?:F)?$", re.IGNORECASE)


def capacitance(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def subcircuit_lines(path, name):
    """Logical lines of subcircuit name, with continuations joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    lines, inside, found = [], False, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, found = True, True
            lines.append(line)
            continue
        if inside and fields[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    if not found:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    if inside:
        raise MeasurementError(f"{path}: subcircuit {name} has no .ends")
    return lines


def wiring(path, name, nets):
    """Capacitance of each net in nets to ground and other nets, and between each pair, in farads."""
    lines = subcircuit_lines(path, name)
    present = set()
    for line in lines:
        present.update(line.split()[1:])
    missing = [net for net in nets if net not in present]
    if missing:
        raise MeasurementError(f"{path}: subcircuit {name} has no net {', '.join(missing)}")
    totals = dict.fromkeys(nets, 0.0)
    pairs = {}
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{path}: cannot read '{line}'")
        try:
            value = capacitance(fields[3])
        except ValueError:
            raise MeasurementError(f"{path}: cannot read the value of '{line}'") from None
        ends = fields[1], fields[2]
        for net in nets:
            if net in ends:
                totals[net] += value
        key = frozenset(ends)
        pairs[key] = pairs.get(key, 0.0) + value
    return totals, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("subcircuit")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise MeasurementError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        print(f"reading the wiring of {args.subcircuit} from {args.netlist}")
        totals, pairs = wiring(args.netlist, args.subcircuit, [args.first, args.second])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.first}_{args.second}_ff = {1e15 * pairs.get(frozenset((args.first, args.second)), 0.0):.6g}")
    for net, total in totals.items():
        print(f"{net}_wiring_ff = {1e15 * total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
