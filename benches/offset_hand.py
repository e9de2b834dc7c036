import argparse
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

from waves import BenchError, main

CELL = "views/comparator.spice"
DECK = "benches/offset_hand.sp"
LIMITS = "signoff/comparator.limits.toml"
WORK = "build/offset_hand"
KIT = "sky130A/libs.tech/combined"
OP_FILE = "offset_hand_op.txt"
OP_NAMES = (
    "supply", "pre_p", "pre_n", "id1", "id2", "gm1", "gds1", "vds1", "vdsat1",
    "step_input", "step_output", "id5", "id6", "gm5", "vds5", "vdsat5",
    "turn_level", "vth8", "vds5_turn", "vdsat5_turn", "id8", "gm8", "discharge_p", "discharge_q", "vth10",
)
SWITCHES = ("mc_mm_switch", "mc_pr_switch", "corner_factor", "process_mc_factor", "mismatch_factor")
GROUPS = {
    "pair": ("XM1", "XM2"),
    "load": ("XR1", "XR2"),
    "latch_pair": ("XM5", "XM6"),
    "latch_nmos": ("XM8", "XM9"),
    "latch_pmos": ("XM10", "XM11"),
}
BALANCE = 1e-4
TURN_ON = 1e-3
PARALLEL = 2


# spice text

def logical_lines(path):
    """Lower-case statements of a spice file, continuation lines joined and comments dropped."""
    lines = []
    try:
        with open(path) as handle:
            for raw in handle:
                text = raw.split(";", 1)[0].strip()
                if not text or text.startswith("*"):
                    continue
                if text.startswith("+"):
                    if not lines:
                        raise BenchError(f"{path} starts with a continuation line")
                    lines[-1] += " " + text[1:]
                else:
                    lines.append(text)
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"the file {path} cannot be read: {error}") from error
    return [line.lower() for line in lines]


ASSIGNMENT = re.compile(r"(?<![\w=<>!])([a-z_]\w*)\s*=(?!=)")
DRAW = re.compile(r"(?<!\w)a?gauss\s*\(")


def split_assignments(text):
    """Positional words and `name = value` pairs of one statement, values as text."""
    depth, quoted, nested = 0, False, []
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "({":
            depth += 1
        elif not quoted and character in ")}":
            depth -= 1
        nested.append(bool(depth) or quoted)
    starts = [match for match in ASSIGNMENT.finditer(text) if not nested[match.start()]]
    head = text[: starts[0].start()] if starts else text
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1)] = text[match.end():end].strip()
    return head.split(), pairs


class Subcircuit:
    def __init__(self, name, ports, defaults, lines):
        self.name = name
        self.ports = ports
        self.defaults = dict(defaults)
        self.elements = []
        self.draws = sum(len(DRAW.findall(text)) for text in list(defaults.values()) + lines)
        for line in lines:
            words, pairs = split_assignments(line)
            if line.startswith(".param"):
                self.defaults.update(split_assignments(line[len(".param"):])[1])
            elif not line.startswith("."):
                self.elements.append((words, pairs))

    def calls(self, letter):
        return [(words, pairs) for words, pairs in self.elements if words[0].startswith(letter)]


def read_kit_files(paths):
    """Global parameters and subcircuits of a list of spice files."""
    parameters, subcircuits = {}, {}
    for path in paths:
        inside = None
        for line in logical_lines(path):
            if line.startswith(".subckt"):
                words, pairs = split_assignments(line[len(".subckt"):])
                if not words:
                    raise BenchError(f"a subcircuit of {path} has no name")
                inside = (words[0], words[1:], pairs, [])
            elif line.startswith(".ends"):
                if inside is None:
                    raise BenchError(f"{path} ends a subcircuit it never opened")
                subcircuits[inside[0]] = Subcircuit(*inside)
                inside = None
            elif inside is not None:
                inside[3].append(line)
            elif line.startswith(".param"):
                for name, text in split_assignments(line[len(".param"):])[1].items():
                    if parameters.get(name, text) != text:
                        raise BenchError(f"the kit files read give {name} twice, as {parameters[name]} and {text}")
                    parameters[name] = text
    return parameters, subcircuits


def section_parameters(path, section):
    """The `.param` values of one `.lib` section of the kit's library file."""
    found, inside = {}, False
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section
        elif words[0] == ".endl":
            inside = False
        elif inside and words[0] == ".param":
            found.update(split_assignments(line[len(".param"):])[1])
    if not found:
        raise BenchError(f"{path} has no section {section} with parameters")
    return found


# expressions

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[tgkmunpfa])?(?![\w.])"
    r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))"
)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs, "min": min,
             "max": max, "tanh": math.tanh, "pow": math.pow}


def translate(text, what):
    """Python text of a spice expression, the parameters it names and its count of random draws.

    A node voltage reads as zero, which leaves a resistor at its zero-bias value."""
    text = text.replace("{", "(").replace("}", ")").replace("'", "").rstrip()
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise BenchError(f"cannot read the expression of {what} at '{text[position:].strip()[:30]}'")
        tokens.append(match)
        position = match.end()
    code, names, draws, index = [], set(), 0, 0
    while index < len(tokens):
        match = tokens[index]
        following = tokens[index + 1].group("operator") if index + 1 < len(tokens) else None
        name = match.group("name")
        if match.group("number"):
            code.append(repr(float(match.group("number")) * SCALE.get(match.group("suffix") or "", 1.0)))
        elif name and following == "(" and name == "v":
            depth = 0
            while True:
                index += 1
                if index == len(tokens):
                    raise BenchError(f"the expression of {what} does not close a node voltage")
                depth += {"(": 1, ")": -1}.get(tokens[index].group("operator"), 0)
                if depth == 0:
                    break
            code.append("0.0")
        elif name and following == "(" and name in ("agauss", "gauss"):
            code.append(f"_draw_{name}({draws},")
            draws += 1
            index += 1
        elif name and following == "(":
            if name not in FUNCTIONS:
                raise BenchError(f"the expression of {what} calls {name}, which this calculation does not know")
            code.append(f"_function_{name}")
        elif name:
            names.add(name)
            code.append(f"_value_{name}")
        else:
            code.append("**" if match.group("operator") == "^" else match.group("operator"))
        index += 1
    return " ".join(code), names, draws


class Scope:
    """Parameters of one subcircuit instance over the kit's global parameters.

    Each gaussian call inside an instance is one draw, keyed by where it stands; `draws` sets
    some of them in sigmas and the rest sit at their mean. Gaussian calls among the global
    parameters are process variation, off in a mismatch run, and sit at their mean."""

    def __init__(self, label, definitions, parent=None, draws=None, given=None):
        self.label = label
        self.definitions = definitions
        self.parent = parent
        self.draws = draws or {}
        self.values = dict(given or {})
        self.reached = set()
        self.busy = set()

    def lookup(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.definitions:
            if name in self.busy:
                raise BenchError(f"the parameter {name} of {self.label} refers to itself")
            self.busy.add(name)
            self.values[name] = self.evaluate(self.definitions[name], name)
            self.busy.discard(name)
            return self.values[name]
        if self.parent is None:
            raise BenchError(f"the kit files read define no parameter {name}")
        return self.parent.lookup(name)

    def evaluate(self, text, what):
        code, names, _ = translate(text, f"{what} of {self.label}")
        namespace = {f"_value_{name}": self.lookup(name) for name in sorted(names)}
        namespace.update({f"_function_{name}": function for name, function in FUNCTIONS.items()})

        def draw(relative, index, mean, spread, sigmas=1.0):
            if self.parent is None:
                return mean
            key = (self.label, what, index)
            self.reached.add(key)
            shift = self.draws.get(key, 0.0) * spread / sigmas
            return mean * (1.0 + shift) if relative else mean + shift

        namespace["_draw_agauss"] = lambda index, *args: draw(False, index, *args)
        namespace["_draw_gauss"] = lambda index, *args: draw(True, index, *args)
        try:
            value = eval(code, {"__builtins__": {}}, namespace)
        except (ArithmeticError, TypeError, ValueError, SyntaxError) as error:
            raise BenchError(f"the expression of {what} of {self.label} cannot be evaluated: {error}") from error
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the expression of {what} of {self.label} gives {value}")
        return float(value)


def reached_draws(subcircuit, text, what):
    """Random draws that an expression reaches through the local parameters of its subcircuit."""
    seen, pending, count = set(), [text], 0
    while pending:
        _, names, draws = translate(pending.pop(), f"{what} of {subcircuit.name}")
        count += draws
        for name in sorted(names & set(subcircuit.defaults) - seen):
            seen.add(name)
            pending.append(subcircuit.defaults[name])
    return count


def spread(value, what):
    """Nominal and sigma of value(draws) over every draw it reaches, one sigma at a time."""
    nominal, keys = value({})
    if not keys:
        raise BenchError(f"{what} reaches no mismatch term of the kit")
    variance = sum(((value({key: 1.0})[0] - value({key: -1.0})[0]) / 2) ** 2 for key in sorted(keys))
    return nominal, math.sqrt(variance), len(keys)


class Kit:
    def __init__(self, parameters, subcircuits, switches):
        missing = [name for name in SWITCHES if name not in switches]
        if missing:
            raise BenchError(f"the kit's mismatch section sets no {', '.join(missing)}")
        self.subcircuits = subcircuits
        self.globals = Scope("the kit", {**parameters, **{name: switches[name] for name in SWITCHES}})

    @classmethod
    def at(cls, root, corner):
        """The kit files that sign-off loads at a corner, with the switches of its mismatch section."""
        base = os.path.join(root, KIT)
        parameters, subcircuits = read_kit_files(kit_files(base, corner) + [
            os.path.join(base, "rescap", "sky130_fd_pr__model__res.model.spice")])
        switches = section_parameters(os.path.join(base, "sky130.lib.spice"), f"{corner['process']}_mm")
        return cls(parameters, subcircuits, switches)

    def subcircuit(self, model):
        try:
            return self.subcircuits[model.lower()]
        except KeyError:
            raise BenchError(f"the kit files read have no subcircuit {model}") from None

    def vth_sigma(self, model, w, l, fingers):
        """Sigma of one device's threshold, with its fingers drawn as one area."""
        subcircuit = self.subcircuit(model)
        transistors = subcircuit.calls("m")
        if len(transistors) != 1:
            raise BenchError(f"{model} holds {len(transistors)} transistors, not one")
        pairs = transistors[0][1]
        varied = sorted(name for name, text in pairs.items() if reached_draws(subcircuit, text, name))
        if varied != ["delvto"]:
            raise BenchError(f"{model} varies {', '.join(varied) or 'nothing'} from device to device; "
                             "this calculation carries a threshold term on delvto only")
        given = {"w": float(w), "l": float(l), "mult": float(fingers), "nf": 1.0}

        def delvto(draws):
            scope = Scope(subcircuit.name, subcircuit.defaults, self.globals, draws, given)
            return scope.evaluate(pairs["delvto"], "delvto"), scope.reached

        _, sigma, count = spread(delvto, f"delvto of {model}")
        if count != subcircuit.draws:
            raise BenchError(f"{model} has gaussian terms outside delvto")
        return sigma

    def resistor_sigma(self, model, l, fingers):
        """Zero-bias resistance of a resistor cell and the sigma of its relative mismatch."""
        wrapper = self.subcircuit(model)
        calls = wrapper.calls("x")
        if len(calls) != 1 or wrapper.draws:
            raise BenchError(f"{model} is not one call of a resistor body")
        words, pairs = calls[0]
        outer = Scope(wrapper.name, wrapper.defaults, self.globals, given={"l": float(l), "mult": float(fingers)})
        given = {name: outer.evaluate(text, name) for name, text in pairs.items()}
        body = self.subcircuit(words[-1])
        resistors = body.calls("r")
        path = series_path(body, resistors)

        def resistance(draws):
            scope = Scope(body.name, body.defaults, self.globals, draws, given)
            total = sum(scope.evaluate(resistors[i][1]["r"], resistors[i][0][0]) for i in path)
            return total, scope.reached

        nominal, sigma, count = spread(resistance, f"the resistance of {model}")
        if count != body.draws:
            raise BenchError(f"{body.name} has gaussian terms outside its resistors")
        return nominal, sigma / nominal


def series_path(subcircuit, resistors):
    """Indices of the resistors from the first port to the second, all of them in one chain."""
    problem = BenchError(f"the resistors of {subcircuit.name} are not one series chain between its first two ports")
    if len(subcircuit.ports) < 2:
        raise problem
    node, end = subcircuit.ports[0], subcircuit.ports[1]
    unused, path = set(range(len(resistors))), []
    while node != end:
        touching = [i for i in sorted(unused) if node in resistors[i][0][1:3]]
        if len(touching) != 1 or "r" not in resistors[touching[0]][1]:
            raise problem
        index = touching[0]
        unused.discard(index)
        path.append(index)
        first, second = resistors[index][0][1:3]
        node = second if node == first else first
    if unused:
        raise problem
    return path


def kit_files(base, corner):
    """Parameter and model files that the hand figures read; a corner without res or cap is nominal."""
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    continuous = os.path.join(base, "continuous")
    return [
        os.path.join(continuous, f"parameters_fet_{process}.spice"),
        os.path.join(continuous, f"parameters_res_{res or 'nom'}.spice"),
        os.path.join(continuous, f"parameters_cap_{cap or 'nom'}.spice"),
        os.path.join(continuous, "models_global.spice"),
        os.path.join(continuous, "models_fet.spice"),
        os.path.join(continuous, "models_resistors.spice"),
    ]


def model_header(base, corner):
    """The model lines of a sign-off run at the corner, with mismatch off."""
    process = corner["process"]
    rescap = f"res_{corner.get('res') or 'typical'}__cap_{corner.get('cap') or 'typical'}"
    parameters, models = kit_files(base, corner)[:4], os.path.join(base, "continuous")
    includes = parameters + [os.path.join(models, f"models_{kind}.spice")
                             for kind in ("fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [
        os.path.join(base, "corners", f"{process}.spice"),
        os.path.join(base, "corners", process, "specialized_cells.spice"),
        os.path.join(base, "rescap", f"{rescap}.spice"),
        os.path.join(base, "rescap", f"{rescap}__lin.spice"),
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for path in includes:
        if not os.path.isfile(path):
            raise BenchError(f"the kit file {path} is missing")
        lines.append(f".include {path}")
    return lines


# the cell

def read_cell(path):
    """Instances of the comparator subcircuit by name, with their model, words and parameters."""
    devices, inside = {}, False
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == "comparator"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            head, pairs = split_assignments(line)
            models = [word for word in head if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise BenchError(f"{path}: {words[0]} names no single kit model")
            try:
                values = {name: float(text) for name, text in pairs.items()}
            except ValueError as error:
                raise BenchError(f"{path}: {words[0]} has a parameter that is not a number: {error}") from error
            devices[words[0].upper()] = {"model": models[0], **values}
    wanted = [name for group in GROUPS.values() for name in group]
    missing = [name for name in wanted if name not in devices]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)} in the comparator")
    return devices


def redrawn(text, changes):
    """The cell netlist with some parameters of some instances replaced."""
    lines = text.splitlines()
    for device, values in changes.items():
        rows = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
        if len(rows) != 1:
            raise BenchError(f"the cell netlist has {len(rows)} lines for {device}")
        for name, value in values.items():
            line, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value:g}", lines[rows[0]])
            if count != 1:
                raise BenchError(f"{device} has no single {name}= to redraw")
            lines[rows[0]] = line
    return "\n".join(lines) + "\n"


def variants(devices):
    """Redrawn input pairs and loads for sizing; the drawn cell first."""
    wider = {width: {name: {"w": width} for name in GROUPS["pair"]} for width in (6.0, 8.0)}
    longer = {name: {"l": 1.2 * devices[name]["l"]} for name in GROUPS["load"]}
    return {"drawn": {}, "w6": wider[6.0], "w8": wider[8.0], "load_long": longer}


def sigmas(kit, devices):
    """Per group, the sigma of each device: threshold in volts, or resistance as a share."""
    found = {}
    for group, names in GROUPS.items():
        found[group] = []
        for name in names:
            device = devices[name]
            needed = ("l",) if group == "load" else ("w", "l")
            missing = [key for key in needed if key not in device]
            if missing:
                raise BenchError(f"{name} of the cell gives no {', '.join(missing)}")
            fingers = device.get("m", 1.0)
            if device.get("mult", fingers) != fingers:
                raise BenchError(f"{name} of the cell gives m={fingers:g} and mult={device['mult']:g}")
            if group == "load":
                found[group].append(kit.resistor_sigma(device["model"], device["l"], fingers)[1])
            else:
                found[group].append(kit.vth_sigma(device["model"], device["w"], device["l"], fingers))
    return found


# operating point

def read_op(path):
    if not os.path.isfile(path):
        raise BenchError(f"the operating point file {path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            try:
                value = float(match.group(2)) if match else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise BenchError(f"line {number} of {path} is not `name = number`: {line.strip()[:60]}")
            values[match.group(1)] = value
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return values


def check(op, what):
    """The bias that the hand figures assume."""
    for name in ("id1", "id2", "gm1", "id5", "id6", "gm5", "id8", "gm8", "vth8", "vth10", "step_input"):
        if op[name] <= 0:
            raise BenchError(f"{name} is {op[name]:g} ({what})")
    if abs(op["pre_p"] - op["pre_n"]) > BALANCE:
        raise BenchError(f"the preamp outputs differ by {abs(op['pre_p'] - op['pre_n']):.3g} V at zero input ({what})")
    if abs(op["discharge_p"] - op["discharge_q"]) > BALANCE:
        raise BenchError(f"P and Q differ by {abs(op['discharge_p'] - op['discharge_q']):.3g} V at zero input ({what})")
    if op["vds1"] <= op["vdsat1"]:
        raise BenchError(f"M1 is out of saturation, vds {op['vds1']:.4g} V against vdsat {op['vdsat1']:.4g} V ({what})")
    for stage, where in (("", "as the evaluation starts"), ("_turn", "where M8 turns on")):
        vds, vdsat = op[f"vds5{stage}"], op[f"vdsat5{stage}"]
        if vds <= vdsat:
            raise BenchError(f"M5 is out of saturation {where}, vds {vds:.4g} V against vdsat {vdsat:.4g} V ({what})")
    miss = op["supply"] - op["turn_level"] - op["vth8"]
    if abs(miss) > TURN_ON:
        raise BenchError(f"P is {miss * 1e3:.3g} mV off the turn-on level of M8 ({what})")


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def offset(op, sigma, what="hand"):
    """Shares of the input-referred offset sigma in volts, with the gains they are referred through.

    The latch pair offset passes straight to the latch input. An M8 threshold error meets the
    P-Q difference that the input pair builds while P and Q fall by M8's threshold, which is
    the input times (gm/ID)5 Vth8; an M10 error meets the X-Y difference built while X and Y
    fall by M10's threshold, a further (gm/ID)8 |Vth10|."""
    check(op, what)
    gm_id = op["gm1"] / op["id1"]
    load = (op["supply"] - op["pre_n"]) / op["id1"]
    gain = op["gm1"] / (1.0 / load + op["gds1"])
    integration = op["gm5"] / op["id5"] * op["vth8"]
    discharge = op["gm8"] / op["id8"] * op["vth10"]
    shares = {
        "pair": rss(sigma["pair"]),
        "load": rss(sigma["load"]) / gm_id,
        "latch_pair": rss(sigma["latch_pair"]) / gain,
        "latch_nmos": rss(sigma["latch_nmos"]) / integration / gain,
        "latch_pmos": rss(sigma["latch_pmos"]) / (integration * discharge) / gain,
    }
    latch = rss([shares["latch_pair"], shares["latch_nmos"], shares["latch_pmos"]])
    return {
        "total": rss([shares["pair"], shares["load"], latch]),
        "latch": latch,
        **shares,
        "gm_id": gm_id,
        "load_ohm": load,
        "gain": gain,
        "gain_step": op["step_output"] / op["step_input"],
        "integration": integration,
        "discharge": discharge,
    }


def figures(results, sigma):
    """Printed figures: the drawn cell in full, each redrawn cell by its main shares and gain."""
    drawn = results["drawn"]
    found = {
        "offset_hand_mv": drawn["total"] * 1e3,
        "pair_mv": drawn["pair"] * 1e3,
        "load_mv": drawn["load"] * 1e3,
        "latch_mv": drawn["latch"] * 1e3,
        "latch_pair_mv": drawn["latch_pair"] * 1e3,
        "latch_nmos_mv": drawn["latch_nmos"] * 1e3,
        "latch_pmos_mv": drawn["latch_pmos"] * 1e3,
        "sigma_vth_pair_mv": rss(sigma["pair"]) * 1e3,
        "sigma_load_pct": rss(sigma["load"]) * 1e2,
        "sigma_vth_latch_pair_mv": rss(sigma["latch_pair"]) * 1e3,
        "sigma_vth_latch_nmos_mv": rss(sigma["latch_nmos"]) * 1e3,
        "sigma_vth_latch_pmos_mv": rss(sigma["latch_pmos"]) * 1e3,
        "gm_id_pair": drawn["gm_id"],
        "load_kohm": drawn["load_ohm"] * 1e-3,
        "preamp_gain": drawn["gain"],
        "preamp_gain_step": drawn["gain_step"],
        "integration_gain": drawn["integration"],
        "discharge_gain": drawn["discharge"],
    }
    for name, result in results.items():
        if name != "drawn":
            for share in ("total", "pair", "load", "latch"):
                found[f"{'offset_hand' if share == 'total' else share}_{name}_mv"] = result[share] * 1e3
            found[f"preamp_gain_{name}"] = result["gain"]
    return found


def post(folder, kit, cells):
    """Figures from the operating point file in each variant's run folder."""
    results, sigma = {}, {}
    for name, devices in cells.items():
        sigma[name] = sigmas(kit, devices)
        results[name] = offset(read_op(os.path.join(folder, name, OP_FILE)), sigma[name], name)
    return figures(results, sigma["drawn"])


# runs

def corner_settings(name, path=LIMITS):
    try:
        with open(path, "rb") as handle:
            corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
        corner = corners[name]
        return {"process": str(corner["process"]), "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                "res": corner.get("res"), "cap": corner.get("cap")}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the corner {name} cannot be read from {path}: {error!r}") from error


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise BenchError(f"PDK_ROOT does not hold {KIT}")
    return root


def deck_body(vcm):
    try:
        with open(DECK) as handle:
            lines = handle.read().splitlines()[1:]
    except OSError as error:
        raise BenchError(f"the deck {DECK} cannot be read: {error}") from error
    rows = [i for i, line in enumerate(lines) if re.fullmatch(r"\.param vcm=\S+", line.strip())]
    if len(rows) != 1:
        raise BenchError(f"{DECK} has no single `.param vcm=` line")
    lines[rows[0]] = f".param vcm={vcm:g}"
    return lines


def simulate(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode or not os.path.isfile(os.path.join(folder, OP_FILE)):
        raise BenchError(f"ngspice failed in {folder}; see run.log there")


def compute(corner_name="tt", vcm=0.9, out=None):
    corner = corner_settings(corner_name)
    root = kit_root()
    folder = out or os.path.join(WORK, f"{corner_name}_vcm_{vcm:g}")
    try:
        with open(CELL) as handle:
            cell = handle.read()
    except OSError as error:
        raise BenchError(f"the cell netlist {CELL} cannot be read: {error}") from error
    drawn = read_cell(CELL)
    header = [f"* offset hand run at {corner_name}, {corner['vdd']:g} V, {corner['temp']:g} C, vcm {vcm:g} V"]
    header += model_header(os.path.join(root, KIT), corner)
    header += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", ".include cells.spice"]
    body = deck_body(vcm)
    cells, runs = {}, []
    for name, changes in variants(drawn).items():
        run = os.path.join(folder, name)
        shutil.rmtree(run, ignore_errors=True)
        os.makedirs(run)
        netlist = redrawn(cell, changes)
        with open(os.path.join(run, "cells.spice"), "w") as handle:
            handle.write(netlist)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write("\n".join(header + body) + "\n")
        cells[name] = read_cell(os.path.join(run, "cells.spice"))
        runs.append(run)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        list(pool.map(simulate, runs))
    return post(folder, Kit.at(root, corner), cells)


def arguments():
    parser = argparse.ArgumentParser(description="hand figure of the comparator's input-referred offset sigma")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("vcm", nargs="?", type=float, default=0.9)
    parser.add_argument("--out", help=f"run folder, {WORK}/<corner>_vcm_<vcm> unless given")
    return parser.parse_args()


if __name__ == "__main__":
    given = arguments()
    main(lambda: compute(given.corner, given.vcm, given.out))
