import os
import re
import sys

from waves import BenchError, main

CELL = "comparator"
NETS = ("OUTP", "OUTN", "pre_p", "pre_n", "x", "y")
INPUTS = ("INP", "INN")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)")


class NoWiring(BenchError):
    pass


def statements(path):
    """Lower-case statements of the cell's subcircuit, its .subckt line first, continuation lines
    joined and comments dropped."""
    if not os.path.isfile(path):
        raise BenchError(f"the netlist {path} is missing")
    lines, inside, found = [], False, False
    try:
        with open(path) as handle:
            for raw in handle:
                text = raw.split(";", 1)[0].strip().lower()
                if not text or text.startswith("*"):
                    continue
                words = text.split()
                if text.startswith("+"):
                    if inside:
                        lines[-1] += " " + text[1:]
                elif words[0] == ".subckt":
                    inside = len(words) > 1 and words[1] == CELL
                    found = found or inside
                    if inside:
                        lines.append(text)
                elif words[0] == ".ends":
                    inside = False
                elif inside:
                    lines.append(text)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"the netlist {path} cannot be read: {error}") from error
    if not found:
        raise BenchError(f"the netlist {path} has no subcircuit {CELL}")
    return lines


def farads(text, where):
    match = VALUE.fullmatch(text)
    if match is None:
        raise BenchError(f"{where}: the value {text} is not a number")
    return float(match[1]) * SCALE[match[2]]


def coupling(path):
    """Capacitance in aF between each inner net and each input, summed over every capacitor that
    joins the two, by (net, input) with the names as in NETS and INPUTS."""
    lines = statements(path)
    nets = set(lines[0].split()[2:])
    totals = {(net, name): 0.0 for net in NETS for name in INPUTS}
    wanted = {frozenset((net.lower(), name.lower())): (net, name) for net, name in totals}
    capacitors = 0
    for line in lines[1:]:
        words = line.split()
        if words[0].startswith("x"):
            nets.update(word for word in words[1:] if "=" not in word)
        if not words[0].startswith("c"):
            continue
        if len(words) != 4:
            raise BenchError(f"{path}: the capacitor line '{line}' is not 'name node node value'")
        capacitors += 1
        nets.update(words[1:3])
        value = farads(words[3], f"{path}: {words[0]}")
        pair = wanted.get(frozenset(words[1:3]))
        if pair is not None:
            totals[pair] += value
    if capacitors == 0:
        raise NoWiring(f"the netlist {path} holds no wiring capacitance (no capacitor in {CELL})")

    # a net that appears nowhere has been renamed, and its zeros would mean nothing
    absent = [net for net in NETS + INPUTS if net.lower() not in nets]
    if absent:
        raise BenchError(f"the netlist {path} has no net {', '.join(absent)} in {CELL}")
    return {pair: value * 1e18 for pair, value in totals.items()}


def figures(path):
    return {f"coupling_{net.lower()}_{name.lower()}_af": value for (net, name), value in coupling(path).items()}


def arguments():
    if len(sys.argv) != 2:
        raise BenchError("usage: python3 benches/coupling.py NETLIST")
    return figures(sys.argv[1])


if __name__ == "__main__":
    main(arguments)
