#!/usr/bin/env python3
# Wiring capacitance per net

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIDES = [("gate_p", "gate_n"), ("x_p", "x_n"), ("drain_p", "drain_n"), ("cas_p", "cas_n")]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?$", re.IGNORECASE)


def value_of(text):
    """A SPICE number such as 5.81e-15, 2.5f or 0.3p, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE.get((suffix or "").lower(), 1.0)


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped, as (line number, text)."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def capacitors(text):
    """Every two-terminal capacitor of the netlist as (net, net, farads)."""
    found = []
    for number, line in statements(text):
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"line {number}: a capacitor needs a name, two nets and a value: {line!r}")
        try:
            found.append((fields[1], fields[2], value_of(fields[3])))
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
    return found


def net_totals(text):
    """Capacitance from each net to every other net, in farads."""
    totals = {}
    for first, second, farads in capacitors(text):
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def side_table(totals, sides=SIDES):
    """(p net, n net, p total, n total, p minus n) for each pair of sides present."""
    rows = []
    for p_net, n_net in sides:
        if p_net not in totals and n_net not in totals:
            continue
        if p_net not in totals or n_net not in totals:
            raise ValueError(f"only one side of {p_net}/{n_net} has wiring")
        rows.append((p_net, n_net, totals[p_net], totals[n_net], totals[p_net] - totals[n_net]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Sum the wiring capacitance of every net of an extracted netlist.")
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "build" / "extracted" / "driver_core.spice")
    parser.add_argument("--limit", type=float, help="largest side difference allowed, fF; exit 1 past it")
    args = parser.parse_args()

    # read and sum the netlist
    print(f"reading {args.netlist}")
    try:
        totals = net_totals(args.netlist.read_text())
        rows = side_table(totals)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.netlist}: {error}")
    if not totals:
        sys.exit(f"{args.netlist}: no capacitors")

    # print every net, then the sides
    print(f"{'net':10} {'fF':>8}")
    for net in sorted(totals):
        print(f"{net:10} {totals[net] * 1e15:8.2f}")
    print()
    print(f"{'sides':18} {'p fF':>8} {'n fF':>8} {'p-n fF':>8}")
    worst = 0.0
    for p_net, n_net, p_total, n_total, difference in rows:
        print(f"{p_net + '/' + n_net:18} {p_total * 1e15:8.2f} {n_total * 1e15:8.2f} {difference * 1e15:8.2f}")
        worst = max(worst, abs(difference) * 1e15)
    if args.limit is not None and worst > args.limit:
        sys.exit(f"side difference {worst:.2f} fF is over {args.limit:g} fF")


if __name__ == "__main__":
    main()
