import argparse
import sys

from measure import netlist


class CapError(ValueError):
    pass


def capacitors(text, cell):
    """[(net, net, farads)] of every C element in the cell; one with both ends on a net is left out."""
    try:
        core = netlist.subckt(text, cell)
        instances = core.instances()
    except netlist.NetlistError as error:
        raise CapError(str(error)) from None
    found = []
    for instance in instances:
        if not instance.name.startswith("c"):
            continue
        words = [word for word in instance.line.split()[1:] if "=" not in word]
        if len(words) < 3:
            raise CapError(f"{cell}: {instance.name} has no value: {instance.line!r}")
        try:
            farads = netlist.si_number(words[2])
        except netlist.NetlistError as error:
            raise CapError(f"{cell}: {instance.name}: {error}") from None
        if farads < 0:
            raise CapError(f"{cell}: {instance.name} is negative: {instance.line!r}")
        a, b = instance.nodes
        if a != b:
            found.append((a, b, farads))
    if not found:
        raise CapError(f"{cell} holds no capacitor")
    return found


def total(caps, net):
    """The net's capacitance to every other net."""
    return sum(farads for a, b, farads in caps if net in (a, b))


def coupling(caps, one, other):
    return sum(farads for a, b, farads in caps if {a, b} == {one, other})


def table(caps, nets, pairs):
    """Markdown lines: each net's total, then each pair's coupling, in fF."""
    seen = {net for a, b, _ in caps for net in (a, b)}
    missing = [net for net in [*nets, *(net for pair in pairs for net in pair)] if net not in seen]
    if missing:
        raise CapError(f"no capacitor on {', '.join(sorted(set(missing)))}")
    lines = ["| net | to every other net (fF) |", "|---|---|"]
    lines += [f"| {net} | {total(caps, net) * 1e15:.2f} |" for net in nets]
    lines += ["", "| nets | coupling (fF) |", "|---|---|"]
    lines += [f"| {one}-{other} | {coupling(caps, one, other) * 1e15:.2f} |" for one, other in pairs]
    return lines


def pair(word):
    parts = word.lower().split(":")
    if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
        raise argparse.ArgumentTypeError(f"a pair is NET:NET, not {word!r}")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.netcaps",
                                     description="Capacitances of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", default="mixer_core")
    parser.add_argument("--pair", type=pair, action="append", default=[], help="NET:NET, repeatable")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        lines = table(capacitors(text, args.cell), [net.lower() for net in args.nets], args.pair)
    except (OSError, CapError) as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
