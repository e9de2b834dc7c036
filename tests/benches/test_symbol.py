import os
import re
import shutil
import subprocess
import tempfile
import unittest

from .support import ROOT

TOOL = os.path.join(ROOT, "target", "release", "tonelesslatch")
NETLIST = os.path.join(ROOT, "views", "comparator.spice")
PREFIX = "n_"

# a lab_pin leaves every input undriven and xschem's check then exits with 10, so each pin
# gets the port label that drives or takes its net as the pin's dir asks
LABELS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def subckt_ports(path):
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    raise ValueError(f"no .subckt line in {path}")


def build_symbol(folder):
    if not os.path.isfile(TOOL):
        raise FileNotFoundError(f"{TOOL} is missing; build it with cargo build --release")
    path = os.path.join(folder, "comparator.sym")
    subprocess.run([TOOL, "symbol", "--out", path], check=True, capture_output=True, text=True, cwd=ROOT)
    return path


def pins(path):
    """(name, dir, x, y) of every pin box, in file order."""
    with open(path) as handle:
        text = handle.read()
    found = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        properties = dict(pair.split("=", 1) for pair in match.group(5).split() if "=" in pair)
        if "name" not in properties or properties.get("dir") not in LABELS:
            raise ValueError(f"pin without a name or a known dir in {path}: {match.group(0)}")
        found.append((properties["name"], properties["dir"], (x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise ValueError(f"no pins in {path}")
    return found


def instance_nets(symbol, folder, xschem="xschem"):
    """Netlist one instance of the symbol with a label n_<pin> on each pin; the nets of its line."""
    binary = shutil.which(xschem)
    if binary is None:
        raise FileNotFoundError(f"{xschem} is not on PATH")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"C {{{os.path.abspath(symbol)}}} 0 0 0 0 {{name=x1}}")
    for index, (name, direction, x, y) in enumerate(pins(symbol)):
        lines.append(f"C {{{LABELS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index} lab={PREFIX}{name}}}")
    schematic = os.path.join(folder, "top.sch")
    with open(schematic, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # xschem exits with 1 and writes no netlist when HOME does not exist
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    netlist = os.path.join(folder, "top.spice")
    if os.path.exists(netlist):
        os.remove(netlist)
    command = [binary, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", folder, "-N", "top.spice", schematic]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=60,
                            env=dict(os.environ, HOME=home))
    if result.returncode != 0:
        raise RuntimeError(f"xschem exited with {result.returncode}: {result.stdout}{result.stderr}")
    if not os.path.isfile(netlist):
        raise RuntimeError(f"xschem wrote no netlist: {result.stdout}{result.stderr}")

    with open(netlist) as handle:
        text = handle.readlines()

    # the cell comes from views/comparator.spice, so xschem must not define one of its own
    if any(line.lower().startswith(".subckt comparator") for line in text):
        raise ValueError(f"{netlist} defines a comparator subcircuit of its own")
    calls = [line.split() for line in text if line.startswith("x1 ")]
    if len(calls) != 1:
        raise ValueError(f"{len(calls)} lines for x1 in {netlist}")
    words = calls[0]
    if words[-1] != "comparator":
        raise ValueError(f"x1 calls {words[-1]}, not comparator")
    return words[1:-1]


def compare(nets, ports):
    """Each position where the instance's net differs from the subcircuit's port."""
    if len(nets) != len(ports):
        return [f"{len(nets)} nets for {len(ports)} ports"]
    return [f"position {index + 1}: {net} on port {port}"
            for index, (net, port) in enumerate(zip(nets, ports)) if net != PREFIX + port]


def swap_names(text, first, second):
    return re.sub(rf"name=({first}|{second}) ", lambda m: f"name={second if m.group(1) == first else first} ", text)


class Symbol(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="symbol_")
        cls.symbol = build_symbol(cls.folder)
        with open(cls.symbol) as handle:
            cls.text = handle.read()
        cls.ports = subckt_ports(NETLIST)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def variant(self, text):
        folder = tempfile.mkdtemp(dir=self.folder)
        path = os.path.join(folder, "comparator.sym")
        with open(path, "w") as handle:
            handle.write(text)
        return folder, path

    def test_instance_follows_the_subckt(self):
        nets = instance_nets(self.symbol, self.folder)
        self.assertEqual(compare(nets, self.ports), [])

    def test_swapped_pin_names_are_reported(self):
        folder, path = self.variant(swap_names(self.text, "INP", "INN"))
        nets = instance_nets(path, folder)
        self.assertEqual(compare(nets, self.ports), ["position 4: n_INN on port INP", "position 5: n_INP on port INN"])

    def test_swapped_pin_lines_are_reported(self):
        lines = self.text.splitlines(keepends=True)
        outp = next(i for i, line in enumerate(lines) if line.startswith("B 5") and "name=OUTP " in line)
        outn = next(i for i, line in enumerate(lines) if line.startswith("B 5") and "name=OUTN " in line)
        lines[outp], lines[outn] = lines[outn], lines[outp]
        folder, path = self.variant("".join(lines))
        nets = instance_nets(path, folder)
        self.assertEqual(compare(nets, self.ports), ["position 7: n_OUTN on port OUTP", "position 8: n_OUTP on port OUTN"])

    def test_a_dropped_pin_is_reported(self):
        text = "".join(line for line in self.text.splitlines(keepends=True) if "name=IBIAS " not in line)
        folder, path = self.variant(text)
        self.assertEqual(compare(instance_nets(path, folder), self.ports), ["7 nets for 8 ports"])

    def test_missing_symbol_fails(self):
        with self.assertRaises(FileNotFoundError):
            instance_nets(os.path.join(self.folder, "absent", "comparator.sym"), self.folder)

    def test_garbled_symbol_fails(self):
        folder, path = self.variant(self.text[: self.text.index("B 5")])
        with self.assertRaisesRegex(ValueError, "no pins"):
            instance_nets(path, folder)
        folder, path = self.variant(self.text.replace("dir=in ", "dir=sideways "))
        with self.assertRaisesRegex(ValueError, "known dir"):
            instance_nets(path, folder)

    def test_symbol_without_a_subcircuit_call_fails(self):
        folder, path = self.variant(re.sub(r"K \{.*?\n\}\n", "K {}\n", self.text, flags=re.S))
        with self.assertRaisesRegex(ValueError, "0 lines for x1"):
            instance_nets(path, folder)

    def test_a_subcircuit_symbol_that_defines_the_cell_again_fails(self):
        folder, path = self.variant(self.text.replace("type=primitive", "type=subcircuit"))
        with self.assertRaisesRegex(ValueError, "defines a comparator subcircuit of its own"):
            instance_nets(path, folder)

    def test_missing_xschem_fails(self):
        with self.assertRaisesRegex(FileNotFoundError, "not on PATH"):
            instance_nets(self.symbol, self.folder, xschem=os.path.join(self.folder, "absent", "xschem"))

    def test_missing_subckt_line_fails(self):
        folder, path = self.variant("* no subcircuit here\n")
        with self.assertRaisesRegex(ValueError, "no .subckt"):
            subckt_ports(path)
