"""Wiring capacitance of the nets of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from seitia.opread import SCALE, logical_lines

SUPPLIES = ("vss", "vdd")
SIGNAL_NETS = ("inp", "d1m", "d2m", "d3m", "f1m", "f2m", "f3m", "inr", "d1r", "d2r", "d3r", "f1r", "f2r", "f3r")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
FIT_TERMS = ("nmos_drain", "pmos_drain", "gate", "net")


def value(text):
    """A SPICE number such as 2.6e-15, 2.6f or 2.6fF. Letters after the number must start with a scale,
    so a garbled 3q fails rather than reading as 3."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", text.lower())
    if not match or (match[2] == "" and len(match[0]) > len(match[1])):
        raise ValueError(f"{text} is no SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1)


def read_capacitors(text):
    """Every capacitor element as (node, node, farads), and every net that any element names."""
    capacitors, nets = [], set()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1].lower(), words[2].lower(), value(words[3].split("=")[-1])))
            nets.update(word.lower() for word in words[1:3])
        elif words[0][0] in "XxMmRr":
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return capacitors, nets


def read_transistors(text):
    """Every MOS instance as (drain, gate, source, model, width in um)."""
    transistors = []
    for line in logical_lines(text):
        words = line.split()
        models = [word.lower() for word in words if word.lower() in (NMOS, PMOS)]
        if words[0][0] not in "Xx" or not models:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in sizes:
            raise ValueError(f"{words[0]} has no width")
        drain, gate, source = (word.lower() for word in words[1:4])
        transistors.append((drain, gate, source, models[0], value(sizes["w"]) * 1e6))
    return transistors


def _check(nets, *names):
    for net in names:
        if net.lower() not in nets:
            raise ValueError(f"the netlist has no net {net}")


def coupling(text, first, second):
    """The total capacitance between the two nets, in farads. A net that the netlist lacks is an error."""
    capacitors, nets = read_capacitors(text)
    _check(nets, first, second)
    pair = {first.lower(), second.lower()}
    return sum(farads for a, b, farads in capacitors if {a, b} == pair)


def ports(text):
    """The port names of the first subcircuit."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ValueError("the netlist holds no subcircuit")


def partners(text, net):
    """The capacitance from net to each other net, in farads. Nets that are no port add up under 'inner'."""
    capacitors, nets = read_capacitors(text)
    _check(nets, net)
    named, net, split = set(ports(text)), net.lower(), {}
    for a, b, farads in capacitors:
        if net in (a, b) and a != b:
            other = b if a == net else a
            other = other if other in named else "inner"
            split[other] = split.get(other, 0.0) + farads
    return split


def device_widths(text, net):
    """Width in um of the NMOS drains, the PMOS drains and the gates on net. A drain is a source or drain on
    net whose other end sits on a supply, and a dummy with everything on one supply counts nowhere."""
    widths = dict.fromkeys(FIT_TERMS[:3], 0.0)
    net = net.lower()
    for drain, gate, source, model, width in read_transistors(text):
        if gate == net:
            widths["gate"] += width
        ends = {drain, source}
        if net in ends and (ends - {net}) <= set(SUPPLIES):
            widths["nmos_drain" if model == NMOS else "pmos_drain"] += width
    return widths


def fit_per_um(rows):
    """Least-squares figures for C = a * nmos_drain + b * pmos_drain + c * gate + net over rows of
    (widths, farads), in fF per um and fF. The rows must fix all four figures."""
    matrix = np.array([[row[0][term] for term in FIT_TERMS[:3]] + [1.0] for row in rows])
    target = np.array([row[1] * 1e15 for row in rows])
    if np.linalg.matrix_rank(matrix) < len(FIT_TERMS):
        raise ValueError("the nets do not fix every figure of the fit; vary the widths apart")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return dict(zip(FIT_TERMS, solution)), residual


def report(text, nets):
    """One line per net: its total wiring capacitance and its partners, largest first."""
    lines = []
    for net in nets:
        split = partners(text, net)
        parts = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in sorted(split.items(), key=lambda item: -item[1]))
        lines.append(f"{net}: {sum(split.values()) * 1e15:.2f} fF ({parts})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of each net of an extracted netlist, split into its partners.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", default=list(SIGNAL_NETS))
    parser.add_argument("--pair", nargs=2, metavar="NET", help="also print the coupling between two nets")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"coupling: {args.netlist} is missing; run signoff extract first", file=sys.stderr)
        return 1
    text = args.netlist.read_text(errors="replace")
    try:
        for line in report(text, args.nets):
            print(line)
        if args.pair:
            farads = coupling(text, *args.pair)
            print(f"coupling_{args.pair[0]}_{args.pair[1]}_ff = {farads * 1e15:.4g}")
    except ValueError as error:
        print(f"coupling: {args.netlist}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
