#!/usr/bin/env python3
"""Wiring capacitance symmetry of the extracted input pair."""

import argparse
import re
import sys

NETS = ("dp", "dn", "inp", "inn", "tail", "vdd", "vss")
BOUND = 0.02

# Matched net pairs, each compared with its twin
PAIRS = [(("dp", other), ("dn", other)) for other in ("tail", "vdd", "vss")] + \
    [(("inp", other), ("inn", other)) for other in ("tail", "vdd", "vss")] + \
    [(("dp", "inp"), ("dn", "inn")), (("dp", "inn"), ("dn", "inp"))]

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class CheckError(Exception):
    """The check could not run on its input."""


def value_of(text, place):
    """A capacitance in farads from a SPICE number with an optional scale."""
    match = NUMBER.match(text.lower())
    if match is None:
        raise CheckError(f"{place}: value '{text}' is not a number")
    value = float(match.group(1)) * SCALES[match.group(2) or ""]
    if value < 0:
        raise CheckError(f"{place}: value '{text}' is negative")
    return value


def logical_lines(path):
    """Lines with their numbers, continuation lines joined to the line above."""
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line above it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def read_netlist(path):
    """Capacitance summed over each unordered net pair, and every net named."""
    capacitance = {}
    nets = set()
    capacitors = 0
    for number, line in logical_lines(path):
        place = f"{path}:{number}"
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0]
        if head == ".subckt":
            nets.update(fields[2:])
        elif head.startswith("x"):
            terminals = [field for field in fields[1:] if "=" not in field]
            nets.update(terminals[:-1])
        elif head.startswith("c"):
            if len(fields) != 4:
                raise CheckError(f"{place}: cannot parse capacitor line '{line}'")
            _, first, second, text = fields
            key = tuple(sorted((first, second)))
            capacitance[key] = capacitance.get(key, 0.0) + value_of(text, place)
            nets.update(key)
            capacitors += 1
    if capacitors == 0:
        raise CheckError(f"{path} holds no capacitor, so there is nothing to compare")
    missing = [net for net in NETS if net not in nets]
    if missing:
        raise CheckError(f"{path} has no net {', '.join(missing)}")
    return capacitance


def compare(capacitance):
    """Lines to print and whether every matched pair is within the bound."""
    lines = []
    passed = True
    for one, twin in PAIRS:
        first = capacitance.get(tuple(sorted(one)))
        second = capacitance.get(tuple(sorted(twin)))
        names = f"C({one[0]},{one[1]}) against C({twin[0]},{twin[1]})"
        if first is None and second is None:
            lines.append(f"{names}: both absent, PASS")
            continue
        if first is None or second is None:
            shown = ["absent" if value is None else f"{value * 1e15:.4g} fF" for value in (first, second)]
            lines.append(f"{names}: {shown[0]} against {shown[1]}, FAIL")
            passed = False
            continue
        largest = max(first, second)
        difference = abs(first - second) / largest if largest > 0 else 0.0
        verdict = "FAIL" if difference > BOUND else "PASS"
        passed = passed and verdict == "PASS"
        lines.append(f"{names}: {first * 1e15:.4g} fF against {second * 1e15:.4g} fF, "
                     f"{difference * 100:.2f}%, {verdict}")
    return lines, passed


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance symmetry of the extracted input pair")
    parser.add_argument("netlist")
    arguments = parser.parse_args()
    print(f"symmetry: {arguments.netlist}, bound {BOUND * 100:.0f}%", flush=True)
    try:
        capacitance = read_netlist(arguments.netlist)
    except CheckError as error:
        print(f"symmetry: ERROR {error}")
        print("symmetry: FAIL")
        return 2
    lines, passed = compare(capacitance)
    for line in lines:
        print(f"symmetry: {line}")
    print("symmetry: " + ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
