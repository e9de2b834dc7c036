import math
import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize, special

from waves import BenchError, crossing, first_reach, limit, load, main, run_dir, supply

BENCHES = os.path.dirname(os.path.abspath(__file__))
BOLTZMANN = 1.380649e-23
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "IBIAS", "OUTP", "OUTN"]
ROLES = ["pre_p", "pre_n", "tail", "ltail", "p", "q", "x", "y"]

# noise step of every source; noise_check.py compares it with a step five times finer.
# the sources are trrandom gaussians, which draw from the run's seed, so that a run repeats and
# the verdict on a netlist does not change between runs; trnoise draws anew every run
STEP = 10e-12

# S-curve: each decision is one transient from the op; CLK rises once the preamp noise has
# built up for PREROLL_TAUS of its time constants, and Y - X is read READ_MARGIN after the
# noiseless latch resolves 0.1 mV
PREROLL_TAUS = 2
PREROLL_LEAST = 0.3e-9
PREROLL = 0.7e-9
READ_AFTER = 0.45e-9
READ_MARGIN = 0.1e-9
BIAS_CLOCK_EDGE = 0.2e-9

# input levels about the offset, a fixed count of decisions at each
# levels reach 1.7 sigma at the 0.6 mV limit, where the fit matters most
LEVELS_MV = (-1.0, -0.7, -0.4, -0.15, 0.15, 0.4, 0.7, 1.0)
DECISIONS = 18

# decisions per level from the margin that the preamp's .noise figure leaves: the latch and
# the loads add about 40 % to it at ff_hot_high (make noise-check), and the fit's relative
# error is about 1.68 / sqrt(decisions), kept at a 3.5th of the margin so that a run rarely
# crosses the limit by scatter alone
LATCH_SHARE = 1.4
ERROR_SCALE = 1.68
MARGIN_ERRORS = 3.5
MOST_DECISIONS = 60
MIN_LEVELS = 4
MAX_LEVELS = 8

# the levels are shared over ngspice processes, one per core the bench may use unless
# NOISE_PROCESSES says otherwise; each level draws from a seed of its own, MAX_LEVELS times the
# run's seed plus its index, so the figures do not depend on the number of processes. ngspice
# prints a number of a million or more in exponent form, which setseed would misread
PROCESSES_VARIABLE = "NOISE_PROCESSES"
LARGEST_SEED = 999_999

# P and Q fall this far below VDD over the integration window
INTEGRATION_SWING = 0.35

# the balance op must find X and Y together
BALANCE_SPLIT = 10e-3

# a decision whose Y - X is still within this many volts where it is read counts by its sign
# but is reported as unresolved; too many of them void the figure
RESOLVED = 0.02
UNRESOLVED_SHARE = 0.1

# kT/C deck: time constant in noise steps, settling in time constants
KTC_TAU_STEPS = 20
KTC_SETTLE_TAUS = 10

# kT/C run length after settling; with eight resistors its own scatter is near 1 %
KTC_LENGTH = 600e-9

# noise factor of each group is read from the kit's own .noise of a replica finger at the
# group's bias, at a frequency above the flicker corner of every device here
REPLICA_FREQUENCY = 1e9
FACTOR_RANGE = (0.2, 5.0)

# static op: CLK low; integration: CLK high, P and Q still near VDD; balance: CLK held high
GROUPS = {
    "pair": "static",
    "preamp_tail": "static",
    "mirror": "static",
    "latch_input": "integration",
    "latch_tail": "integration",
    "latch_nmos": "balance",
    "latch_pmos": "balance",
}


class CellError(BenchError):
    """A figure the cell does not give, as against a failed run or file."""


class Device:
    def __init__(self, name, drain, gate, source, body, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.model = model
        self.parameters = parameters
        self.group = None

    @property
    def channel(self):
        return {self.drain, self.source}

    def probe(self, quantity):
        return f"@m.{self.name.lower()}.m{self.model.lower()}[{quantity}]"

    def current(self):
        return f"i({self.probe('id')})"


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_TEMP is missing or not a number") from error


def common_mode():
    text = os.environ.get("SIGNOFF_VCM", "").strip()
    if not text:
        return 0.9
    try:
        return float(text)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VCM is not a number: {text!r}") from error


def read_text(variable):
    path = os.environ.get(variable)
    if not path:
        raise BenchError(f"{variable} is not set")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"{variable} names a file that cannot be read: {error}") from error


def subcircuit(text, name="comparator"):
    """Port names and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None or inside:
        raise CellError(f"the netlist holds no complete subcircuit {name}")
    if len(ports) != len(PORTS):
        raise CellError(f"the subcircuit {name} has {len(ports)} ports, not {len(PORTS)}")
    return ports, body


def elements(body):
    """Transistors, resistors and capacitors of a flat body, nets in lower case."""
    transistors, resistors, capacitors = [], [], []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            nets = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model = nets.pop()
            if "fet" in model.lower() and len(nets) == 4:
                transistors.append(Device(words[0], *[n.lower() for n in nets], model, parameters))
            elif "res_" in model.lower() and len(nets) == 3:
                resistors.append((words[0], [n.lower() for n in nets], model))
            else:
                raise CellError(f"the cell holds an instance that is neither a transistor nor a load: {line}")
        elif kind == "c" and len(words) >= 4:
            capacitors.append(words[0])
        elif kind == ".":
            continue
        else:
            raise CellError(f"the cell holds an element the bench does not know: {line}")
    return transistors, resistors, capacitors


def one(values, what):
    values = set(values)
    if len(values) != 1:
        raise CellError(f"{what} is not one net: {sorted(values) or 'none'}")
    return values.pop()


def classify(ports, transistors, resistors):
    """Each transistor's group and the nets of the latch, found from the terminals alone."""
    port = {name.lower(): canonical.lower() for name, canonical in zip(ports, PORTS)}
    rename = lambda net: port.get(net, net)
    for device in transistors:
        device.drain, device.gate, device.source, device.body = map(rename, (device.drain, device.gate, device.source, device.body))
    resistors = [(name, [rename(n) for n in nets], model) for name, nets, model in resistors]

    nfet = [d for d in transistors if "nfet" in d.model.lower()]
    pfet = [d for d in transistors if "pfet" in d.model.lower()]
    plus = [d for d in nfet if d.gate == "inp"]
    minus = [d for d in nfet if d.gate == "inn"]
    if not plus or not minus:
        raise CellError("the cell has no input pair on INP and INN")
    tail = one(set.intersection(*[d.channel for d in plus + minus]), "the source of the input pair")
    pre_n = one(set().union(*[d.channel for d in plus]) - {tail}, "the drain of the INP device")
    pre_p = one(set().union(*[d.channel for d in minus]) - {tail}, "the drain of the INN device")
    groups = {"pair": plus + minus}
    groups["preamp_tail"] = [d for d in nfet if d.gate == "ibias" and d.channel == {tail, "vss"}]
    groups["mirror"] = [d for d in nfet if d.gate == "ibias" and d.channel == {"ibias", "vss"}]

    latch_plus = [d for d in nfet if d.gate == pre_p and d.drain != d.source]
    latch_minus = [d for d in nfet if d.gate == pre_n and d.drain != d.source]
    if not latch_plus or not latch_minus:
        raise CellError("the cell has no latch input pair on the preamp outputs")
    ltail = one(set.intersection(*[d.channel for d in latch_plus + latch_minus]), "the source of the latch input pair")
    p = one(set().union(*[d.channel for d in latch_plus]) - {ltail}, "the drain of the latch device on pre_p")
    q = one(set().union(*[d.channel for d in latch_minus]) - {ltail}, "the drain of the latch device on pre_n")
    groups["latch_input"] = latch_plus + latch_minus
    groups["latch_tail"] = [d for d in nfet if d.gate == "clk" and d.channel == {ltail, "vss"}]

    on_p = [d for d in nfet if p in d.channel and d.gate not in (pre_p, pre_n, "clk")]
    on_q = [d for d in nfet if q in d.channel and d.gate not in (pre_p, pre_n, "clk")]
    if not on_p or not on_q:
        raise CellError("the cell has no nmos cross pair over the latch input pair")
    x = one(set().union(*[d.channel for d in on_p]) - {p}, "the drain of the nmos cross device over P")
    y = one(set().union(*[d.channel for d in on_q]) - {q}, "the drain of the nmos cross device over Q")
    if {d.gate for d in on_p} != {y} or {d.gate for d in on_q} != {x}:
        raise CellError("the nmos cross pair is not cross-coupled")
    groups["latch_nmos"] = on_p + on_q
    groups["latch_pmos"] = [d for d in pfet if (d.gate, d.channel) in ((y, {x, "vdd"}), (x, {y, "vdd"}))]

    # reset switches are off during a decision and the output inverters act after it
    quiet = [d for d in pfet if d.gate == "clk" and d.channel & {x, y, p, q}]
    quiet += [d for d in transistors if d.gate in (x, y) and d.channel & {"outp", "outn"}]
    quiet += [d for d in transistors if d.drain == d.source]
    for name, members in groups.items():
        if not members:
            raise CellError(f"the cell has no {name.replace('_', ' ')} devices")
        for device in members:
            device.group = name
    stray = [d.name for d in transistors if d.group is None and d not in quiet]
    if stray:
        raise CellError(f"the bench cannot place the devices {', '.join(stray)} of the cell")

    loads = {}
    for name, nets, model in resistors:
        ends = set(nets[:2])
        for side in (pre_p, pre_n):
            if ends == {"vdd", side}:
                loads[side] = name
    if len(loads) != 2 or len(resistors) != 2:
        raise CellError(f"the cell's loads are not one from VDD to each preamp output: {[r[0] for r in resistors]}")

    roles = dict(zip(ROLES, (pre_p, pre_n, tail, ltail, p, q, x, y)))
    return groups, roles, loads, rename


def flatten(body, ports, roles):
    """The cell's element lines for the top level of a bench, inner nets renamed to their roles.

    A net that plays no role keeps its name behind a prefix, so that it cannot meet a net of
    the bench."""
    port = {name.lower(): canonical for name, canonical in zip(ports, PORTS)}
    role = {net: name for name, net in roles.items()}

    def net(name):
        key = name.lower()
        return port.get(key) or role.get(key) or f"cell_{key}"

    lines = ["* the extracted comparator, flat, its inner nets named by role"]
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            nets = [w for w in words[1:] if "=" not in w]
            rest = [w for w in words[1:] if "=" in w]
            lines.append(" ".join([words[0]] + [net(n) for n in nets[:-1]] + [nets[-1]] + rest))
        elif kind == "c":
            lines.append(" ".join([words[0], net(words[1]), net(words[2])] + words[3:]))
    return "\n".join(lines) + "\n"


def run(deck, folder, log):
    """ngspice on one deck of the run folder; a failed run is an error of the bench."""
    path = os.path.join(folder, log)
    with open(path, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(path, errors="replace") as handle:
        text = handle.read()
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode or failed:
        reason = failed[0] if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck} ({reason}); see {path}")


def place(template, folder, name=None):
    shutil.copy(os.path.join(BENCHES, template), os.path.join(folder, name or template))
    return name or template


def value(traces, name):
    return float(traces[name][0])


def integration_window(t, clk, p, q, vdd):
    """CLK rising through VDD/2 until P and Q have fallen by the integration swing on average."""
    start = int(np.argmax(clk >= vdd / 2))
    if clk[start] < vdd / 2:
        raise CellError("CLK never rises in the integration run")
    mean = (p + q) / 2
    below = np.nonzero((t >= t[start]) & (mean <= vdd - INTEGRATION_SWING))[0]
    if below.size == 0:
        raise CellError(f"P and Q never fall {INTEGRATION_SWING} V in the integration run")
    end = int(below[0])
    if end - start < 3:
        raise CellError("too few samples in the integration window")
    return start, end


def read_after(path, vdd):
    """Clock source edge to the read of a decision: the noiseless latch resolving 0.1 mV, and a margin."""
    w = load(path, ["time", "v(clk)", "v(x)", "v(y)"])
    t = w["time"]
    try:
        rise = crossing(t, w["v(clk)"], vdd / 2, True, what="CLK in the resolution run")
        resolved = first_reach(t, np.abs(w["v(y)"] - w["v(x)"]), vdd / 2, rise, "Y - X at 0.1 mV above the offset")
    except BenchError as error:
        raise CellError(str(error)) from error
    return resolved - BIAS_CLOCK_EDGE + READ_MARGIN


def window_mean(t, wave, start, end):
    span = slice(start, end + 1)
    return float(np.trapezoid(wave[span], t[span]) / (t[end] - t[start]))


def bias_points(folder, groups, roles, vdd):
    """Terminal voltages and gm of every finger at the bias of its group."""
    probes = [d.probe("gm") for members in groups.values() for d in members]
    nets = ["v(" + net + ")" for net in ROLES] + ["v(vdd)", "v(clk)", "v(ibias)", "v(inp)", "v(inn)"]
    static = load(os.path.join(folder, "noise_op.raw"), nets + probes + [d.current() for d in groups["pair"]])
    balance = load(os.path.join(folder, "noise_balance.raw"), nets + probes)
    integration = load(os.path.join(folder, "noise_integration.raw"), ["time"] + nets + probes)

    balanced(balance)
    if value(static, "v(clk)") > 0.1 * vdd:
        raise BenchError("CLK is not low in the static op")

    t = integration["time"]
    start, end = integration_window(t, integration["v(clk)"], integration["v(p)"], integration["v(q)"], vdd)

    points = {}
    for name, members in groups.items():
        phase = GROUPS[name]
        if phase == "integration":
            # the replica of a group takes the bias of the instant where its first finger's gm
            # is nearest the window mean; the ltail and gate voltages move fast here
            first = integration[members[0].probe("gm")]
            moment = start + int(np.argmin(np.abs(first[start:end + 1] - window_mean(t, first, start, end))))
            frozen = {key: float(wave[moment]) for key, wave in integration.items() if key != "time"}
        for device in members:
            if phase == "integration":
                gm = window_mean(t, integration[device.probe("gm")], start, end)
                voltages = frozen
            else:
                traces = static if phase == "static" else balance
                gm = value(traces, device.probe("gm"))
                voltages = {key: value(traces, key) for key in traces}
            if not gm > 0:
                raise CellError(f"{device.name} has no gm at its bias")
            points[device.name] = {"gm": gm, "voltages": voltages}
    window = float(t[end] - t[start])
    return static, points, window


def balanced(balance):
    split = abs(value(balance, "v(x)") - value(balance, "v(y)"))
    if split > BALANCE_SPLIT:
        raise CellError(f"the balance op has X and Y {split * 1e3:.1f} mV apart, so it found a decided latch")
    return split


def terminal(voltages, net):
    if net == "vss":
        return 0.0
    return voltages[f"v({net})"]


def replica_deck(groups, points):
    """One finger of each group alone, at its group's bias, its drain current read by a
    current-controlled source for .noise."""
    lines = ["noise replicas: drain current noise of one finger of each group at its bias", ".include noise_header.spice", ""]
    control = [".control", "set num_threads=1", "op", "write noise_replica_op.raw"]
    probes = []
    for index, (name, members) in enumerate(groups.items(), start=1):
        device = members[0]
        voltages = points[device.name]["voltages"]
        drain, source = terminal(voltages, device.drain), terminal(voltages, device.source)
        reversed_channel = (source > drain) if "nfet" in device.model.lower() else (source < drain)
        if reversed_channel:
            drain, source = source, drain
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if reversed_channel else {}
        geometry = " ".join(f"{swap.get(k, k)}={v}" for k, v in device.parameters.items())
        tag = f"r{index}"
        lines += [
            f"* {name}, as {device.name}",
            f"v{tag}d {tag}d 0 {drain:.6f}",
            f"v{tag}g {tag}g 0 dc {terminal(voltages, device.gate):.6f} ac 1",
            f"v{tag}s {tag}s 0 {source:.6f}",
            f"v{tag}b {tag}b 0 {terminal(voltages, device.body):.6f}",
            f"v{tag}sense {tag}d {tag}dd 0",
            f"x{tag} {tag}dd {tag}g {tag}s {tag}b {device.model} {geometry}",
            f"h{tag} {tag}out 0 v{tag}sense 1",
            f"r{tag}out {tag}out 0 1g",
            "",
        ]
        probes.append(f"@m.x{tag}.m{device.model.lower()}[gm]")
        control += [
            f"noise v({tag}out) v{tag}g lin 1 {REPLICA_FREQUENCY:g} {REPLICA_FREQUENCY:g}",
            f"setplot noise{index}",
            f"write noise_replica_{name}.raw onoise_spectrum",
        ]
    lines.append(".save all " + " ".join(probes))
    return "\n".join(lines + control + [".endc", "", ".end"]) + "\n", probes


def noise_factors(folder, groups, points, temperature):
    deck, probes = replica_deck(groups, points)
    with open(os.path.join(folder, "noise_replica.sp"), "w") as handle:
        handle.write(deck)
    run("noise_replica.sp", folder, "noise_replica.log")
    op = load(os.path.join(folder, "noise_replica_op.raw"), probes)
    factors = {}
    for name, probe in zip(groups, probes):
        density = load(os.path.join(folder, f"noise_replica_{name}.raw"), ["onoise_spectrum"])["onoise_spectrum"][0] ** 2
        factors[name] = noise_factor(name, density, value(op, probe), temperature)
    return factors


def noise_factor(name, density, gm, temperature):
    """Drain current noise density of a replica over 4kT gm."""
    factor = density / (4 * BOLTZMANN * temperature * gm) if gm > 0 else math.nan
    if not FACTOR_RANGE[0] < factor < FACTOR_RANGE[1]:
        raise CellError(f"the noise factor of the {name} replica is {factor:.3g}, far from any channel")
    return factor


def load_resistances(static, groups, roles):
    """Each load's V/I at the static op; its current is that of the pair fingers below it."""
    vdd = value(static, "v(vdd)")
    resistances = {}
    for side in ("pre_p", "pre_n"):
        current = sum(abs(value(static, d.current())) for d in groups["pair"] if roles[side] in d.channel)
        resistances[side] = (vdd - value(static, f"v({side})")) / current
    return resistances


def amplitude(density, step=STEP):
    """rms of a source held for `step` whose one-sided density is `density` up to 1/(2 step)."""
    return math.sqrt(density / (2 * step))


def noise_current(name, drain, source, density, step):
    """A gaussian held for `step` on a node of its own, driven through the cell as a current that the
    gate holds at zero in the operating point. Each transient of a run starts from an op in which a
    trrandom source still holds its last value from the transient before, and that current pushes
    the latch nodes of the reset state away from where they belong."""
    return [
        f"vnoise_{name} noise_{name} 0 dc 0 trrandom(2 {step:g} 0 {amplitude(density, step):.6g} 0)",
        f"bnoise_{name} {drain} {source} i=v(noise_{name})*v(noise_gate)",
    ]


def source_lines(groups, points, factors, resistances, loads, roles, temperature, step=STEP, only=None):
    """One noise current across the channel of each finger and across each load."""
    role = {net: name for name, net in roles.items()}
    net = lambda n: n if n.upper() in PORTS else role.get(n, f"cell_{n}")
    lines = [f"vnoise_gate noise_gate 0 pwl(0 0 {step:g} 1)"]
    for name, members in groups.items():
        if only is not None and name not in only:
            continue
        for device in members:
            density = 4 * BOLTZMANN * temperature * factors[name] * points[device.name]["gm"]
            lines += noise_current(device.name.lower(), net(device.drain), net(device.source), density, step)
    if only is None or "load" in only:
        for side, name in sorted(loads.items()):
            density = 4 * BOLTZMANN * temperature / resistances[role[side]]
            lines += noise_current(name.lower(), "VDD", role[side], density, step)
    return lines


def stimulus_lines(offset, step=STEP, preroll=PREROLL, levels_mv=LEVELS_MV, decisions=DECISIONS, read_after=READ_AFTER, seeds=None):
    """Levels, their seeds, counts and times of one S-curve deck, as parameters its control
    section reads. Without seeds the levels take those of a run of seed 1 that holds them all."""
    if not 1 <= len(levels_mv) <= MAX_LEVELS:
        raise BenchError(f"the S-curve deck holds 1 to {MAX_LEVELS} levels, not {len(levels_mv)}")
    if seeds is None:
        seeds = [level_seed(1, index) for index in range(len(levels_mv))]
    if len(seeds) != len(levels_mv):
        raise BenchError(f"the S-curve deck has {len(seeds)} seeds for {len(levels_mv)} levels")
    pairs = sorted(zip(levels_mv, seeds))
    pairs += [pairs[-1]] * (MAX_LEVELS - len(pairs))
    read = preroll + read_after
    lines = [f".param preroll={preroll:.6g} noise_step={step:g}"]
    for name, number in [("step", step), ("stop", read + 10e-12), ("read", read), ("levels", len(levels_mv)), ("decisions", decisions)]:
        lines.append(f".csparam {name}={number:.6g}")
    for index, (level, seed) in enumerate(pairs, start=1):
        lines += [f".csparam level{index}={offset + level * 1e-3:.9g}", f".csparam seed{index}={seed:d}"]
    return lines


def run_seed(folder):
    """The seed of the run: the one seed option of the header in the run folder."""
    path = os.path.join(folder, "noise_header.spice")
    try:
        with open(path) as handle:
            options = re.findall(r"(?im)^\.options?\s.*$", handle.read())
    except OSError as error:
        raise BenchError(f"the header {path} cannot be read: {error}") from error
    seeds = [seed for line in options for seed in re.findall(r"(?i)\bseed\s*=\s*(\S+)", line)]
    if len(seeds) != 1:
        raise BenchError(f"{path} holds {len(seeds)} seed options, not one")
    if not seeds[0].isdigit():
        raise BenchError(f"the seed option of {path} is not a whole number: {seeds[0]}")
    return int(seeds[0])


def level_seed(seed, index):
    """Seed of the level at `index` of the sorted levels in a run of seed `seed`; no two
    pairs of run seed and index share one."""
    if not 0 <= index < MAX_LEVELS:
        raise BenchError(f"no level {index} in an S-curve of {MAX_LEVELS} levels")
    value = MAX_LEVELS * seed + index
    if not 0 < value <= LARGEST_SEED:
        raise BenchError(f"the run's seed {seed} gives the level seed {value}, outside 1 to {LARGEST_SEED}")
    return value


def process_count(levels):
    """ngspice processes side by side for the S-curve: the cores the bench may use, or
    NOISE_PROCESSES, and no more than the levels."""
    text = os.environ.get(PROCESSES_VARIABLE, "").strip()
    if text:
        if not text.isdigit() or int(text) < 1:
            raise BenchError(f"{PROCESSES_VARIABLE} is not a whole number of one or more: {text!r}")
        count = int(text)
    else:
        count = len(os.sched_getaffinity(0))
    return min(count, levels)


def decisions_of(w, vdd, levels):
    """OUTP-high decisions and decisions counted at each level: the sign of Y - X where each
    transient is read."""
    inputs, splits, outputs, clocks = (w[name] for name in ("inputs", "splits", "outputs", "clocks"))
    if not inputs.size == splits.size == outputs.size == clocks.size:
        raise BenchError("the decision vectors of the S-curve differ in length")
    if np.any(clocks < 0.9 * vdd):
        raise BenchError("CLK is not high where a decision is read")
    settled = (np.abs(splits) >= vdd / 2) & (np.abs(outputs) >= vdd / 2)
    crossed = np.nonzero(settled & (np.sign(splits) != np.sign(outputs)))[0]
    if crossed.size:
        raise BenchError(f"decision {crossed[0] + 1} has the outputs the other way round from Y - X")
    highs, counts = [0] * len(levels), [0] * len(levels)
    for vid, split in zip(inputs, splits):
        nearest = int(np.argmin([abs(vid - level) for level in levels]))
        if abs(vid - levels[nearest]) > 1e-9:
            raise BenchError(f"a decision was made at {vid * 1e3:.4f} mV, which is no level of the S-curve")
        highs[nearest] += int(split > 0)
        counts[nearest] += 1
    unresolved = int(np.sum(np.abs(splits) < RESOLVED))
    return highs, counts, unresolved


def probit_fit(levels, highs, counts):
    """Centre and sigma of a cumulative normal through the decisions, by maximum likelihood,
    with standard errors from the Fisher information at the fit."""
    levels, highs, counts = (np.asarray(a, dtype=float) for a in (levels, highs, counts))
    if len(levels) < MIN_LEVELS:
        raise CellError(f"only {len(levels)} levels; a fit of the S-curve needs {MIN_LEVELS}")
    if np.any(counts <= 0) or np.any(highs < 0) or np.any(highs > counts):
        raise BenchError("a level has no decisions or more high decisions than cycles")
    shares = highs / counts
    if not (np.any(shares < 0.5) and np.any(shares > 0.5)):
        raise CellError(f"the S-curve never crosses 50 %: shares {', '.join(f'{s:.2f}' for s in shares)}")
    if not np.any((highs > 0) & (highs < counts)):
        raise CellError("no level is partly decided, so sigma lies below the level spacing and cannot be fitted")
    spread = float(levels.max() - levels.min())

    def cost(parameters):
        centre, sigma = parameters[0], math.exp(parameters[1])
        chance = np.clip(special.ndtr((levels - centre) / sigma), 1e-300, 1 - 1e-16)
        return -float(np.sum(highs * np.log(chance) + (counts - highs) * np.log1p(-chance)))

    start = [float(np.interp(0.5, np.maximum.accumulate(shares), levels)), math.log(spread / 4)]
    result = optimize.minimize(cost, start, method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-6, "maxiter": 2000})
    if not result.success:
        raise CellError(f"the S-curve fit does not converge: {result.message}")
    centre, sigma = float(result.x[0]), math.exp(result.x[1])
    if not levels.min() <= centre <= levels.max():
        raise CellError(f"the fitted centre {centre:.4g} lies outside the levels")
    # both tails from ndtr of their own sign: 1 - ndtr(z) rounds to zero some nine sigma out
    z = (levels - centre) / sigma
    spread_of = special.ndtr(z) * special.ndtr(-z)
    weight = counts * np.exp(-z * z) / (2 * math.pi) / np.maximum(spread_of, 1e-300) / sigma**2
    information = np.array([[weight.sum(), (weight * z).sum()], [(weight * z).sum(), (weight * z * z).sum()]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError as error:
        raise CellError("the S-curve fit has a singular information matrix") from error
    return {"centre": centre, "sigma": sigma, "centre_error": math.sqrt(covariance[0, 0]), "sigma_error": math.sqrt(covariance[1, 1])}


def static_noise(folder):
    """Differential preamp output noise of the .noise run, integrated over its band, over the
    low-frequency gain: the input noise the latch sees from the preamp."""
    w = load(os.path.join(folder, "noise_static.raw"), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency, output, given = w["frequency"], w["onoise_spectrum"], w["inoise_spectrum"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(given <= 0):
        raise BenchError("the .noise run of the preamp is not a rising sweep of positive densities")
    gains = output / given
    gain = float(gains[0])
    falling = np.nonzero(gains < gain / math.sqrt(2))[0]
    if falling.size == 0:
        raise CellError("the preamp gain never falls 3 dB within the .noise sweep")
    corner = float(frequency[falling[0]])
    return math.sqrt(float(np.trapezoid(output**2, frequency))) / gain, gain, corner


def ktc_ratio(folder, resistance, temperature, step=STEP):
    """Variance of the added load source on a plain resistor and its capacitor, as a share of kT/C."""
    tau = KTC_TAU_STEPS * step
    capacitance = tau / resistance
    density = 4 * BOLTZMANN * temperature / resistance
    settle = KTC_SETTLE_TAUS * tau
    stop = settle + KTC_LENGTH
    with open(os.path.join(folder, "noise_ktc.spice"), "w") as handle:
        handle.write(f".param resistance={resistance:.6g} capacitance={capacitance:.6g}\n")
        handle.write(f".csparam step={step:g}\n.csparam stop={stop:g}\n")
    lines = [f"vnoise_gate noise_gate 0 pwl(0 0 {step:g} 1)"]
    for index in range(1, 9):
        lines += noise_current(f"k{index}", "0", f"a{index}", density, step)
    with open(os.path.join(folder, "noise_ktc_sources.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run(place("noise_ktc.sp", folder), folder, "noise_ktc.log")
    return ktc_variance(os.path.join(folder, "noise_ktc.raw"), settle) / (BOLTZMANN * temperature / capacitance)


def ktc_variance(path, settle):
    """Time-weighted variance of the eight capacitor voltages after `settle`, averaged."""
    names = [f"v(a{index})" for index in range(1, 9)]
    w = load(path, ["time"] + names)
    t = w["time"]
    keep = t >= settle
    if keep.sum() < 100:
        raise BenchError("the kT/C run holds too few samples after settling")
    span = t[keep][-1] - t[keep][0]
    variances = [np.trapezoid(w[name][keep] ** 2, t[keep]) / span - (np.trapezoid(w[name][keep], t[keep]) / span) ** 2 for name in names]
    return float(np.mean(variances))


def prepare(folder):
    """Header, flat cell and probes in the run folder; the groups, roles and loads of the cell."""
    header = read_text("SIGNOFF_HEADER")
    netlist = read_text("SIGNOFF_NETLIST")
    ports, body = subcircuit(netlist)
    transistors, resistors, _ = elements(body)
    groups, roles, loads, _ = classify(ports, transistors, resistors)
    with open(os.path.join(folder, "noise_header.spice"), "w") as handle:
        handle.write(header)
    with open(os.path.join(folder, "noise_cell.spice"), "w") as handle:
        handle.write(flatten(body, ports, roles))
    probes = [d.probe(q) for members in groups.values() for d in members for q in ("gm", "id")]
    with open(os.path.join(folder, "noise_probes.spice"), "w") as handle:
        handle.write(".save all\n" + "".join(f".save {probe}\n" for probe in probes))
    return groups, roles, loads


def bias(folder, vcm):
    with open(os.path.join(folder, "noise_bias.sp"), "w") as handle:
        with open(os.path.join(BENCHES, "noise_bias.sp")) as template:
            handle.write(template.read().replace(".param vcm=0.9 ", f".param vcm={vcm:g} ", 1))
    run("noise_bias.sp", folder, "noise_bias.log")
    search = load(os.path.join(folder, "noise_offset.raw"), ["inputs", "splits", "offset"])
    splits = search["splits"]
    if not (np.any(splits > 0) and np.any(splits < 0)):
        raise CellError("the offset search never decided both ways within +-32 mV")
    return float(search["offset"][0])


def sizing(folder, vdd, temperature):
    """Everything before the S-curve: groups, offset, sources and the .noise figure."""
    groups, roles, loads = prepare(folder)
    offset = bias(folder, common_mode())
    static, points, window = bias_points(folder, groups, roles, vdd)
    factors = noise_factors(folder, groups, points, temperature)
    resistances = load_resistances(static, groups, roles)
    preamp, gain, corner = static_noise(folder)
    preroll = max(PREROLL_LEAST, PREROLL_TAUS / (2 * math.pi * corner))
    return {
        "groups": groups, "roles": roles, "loads": loads, "offset": offset, "points": points, "window": window,
        "factors": factors, "resistances": resistances, "preamp": preamp, "gain": gain, "preroll": preroll,
        "read_after": read_after(os.path.join(folder, "noise_resolve.raw"), vdd),
    }


def decision_count(preamp_mv, limit_mv, levels=len(LEVELS_MV)):
    """Decisions per level for a run whose preamp alone gives `preamp_mv` against the row's limit."""
    if not (preamp_mv > 0 and limit_mv > 0):
        raise BenchError(f"no decision count for a preamp figure of {preamp_mv} mV and a limit of {limit_mv} mV")
    expected = LATCH_SHARE * preamp_mv
    if expected >= limit_mv:
        return MOST_DECISIONS
    margin = (limit_mv - expected) / expected
    total = (MARGIN_ERRORS * ERROR_SCALE / margin) ** 2
    return int(min(MOST_DECISIONS, max(DECISIONS, math.ceil(total / levels))))


def s_curve(folder, setup, vdd, temperature, step=STEP, decisions=DECISIONS, only=None, name="noise_curve", processes=None):
    """The S-curve over the levels, each level in an ngspice process of its own and in a folder
    of its own below the run folder (`name`_1 for the lowest level, `name`_2 and so on), with
    `processes` of them side by side."""
    levels_mv = sorted(LEVELS_MV)
    if processes is None:
        processes = process_count(len(levels_mv))
    if not 1 <= processes <= len(levels_mv):
        raise BenchError(f"the S-curve runs in 1 to {len(levels_mv)} processes, not {processes}")
    seed = run_seed(folder)
    sources = source_lines(setup["groups"], setup["points"], setup["factors"], setup["resistances"], setup["loads"], setup["roles"], temperature, step, only)
    with open(os.path.join(folder, "noise_sources.spice"), "w") as handle:
        handle.write("\n".join(sources) + "\n")
    with open(os.path.join(BENCHES, "noise_curve.sp")) as handle:
        text = handle.read().replace("noise_curve", name).replace(".param vcm=0.9 ", f".param vcm={common_mode():g} ", 1)

    # a level that follows another in one process may draw other noise than the same level
    # alone, so no process runs two
    parts = []
    for index, level in enumerate(levels_mv):
        part = os.path.join(folder, f"{name}_{index + 1}")
        shutil.rmtree(part, ignore_errors=True)
        os.makedirs(part)
        lines = stimulus_lines(setup["offset"], step, setup["preroll"], levels_mv=[level], decisions=decisions,
                               read_after=setup["read_after"], seeds=[level_seed(seed, index)])
        with open(os.path.join(part, "noise_stimulus.spice"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(part, f"{name}.sp"), "w") as handle:
            handle.write(text)
        parts.append((part, [index], [level]))

    with ThreadPoolExecutor(max_workers=processes) as pool:
        runs = [pool.submit(run, f"{name}.sp", part, f"{name}.log") for part, _, _ in parts]
    for done in runs:
        done.result()
    curves = [(indices, read_curve(os.path.join(part, f"{name}.raw"), vdd, setup["offset"], decisions, chosen)) for part, indices, chosen in parts]
    return merged(curves, setup["offset"], levels_mv)


def read_curve(path, vdd, offset, decisions, levels_mv=LEVELS_MV):
    w = load(path, ["inputs", "splits", "outputs", "clocks", "draws"])
    levels = [offset + level * 1e-3 for level in sorted(levels_mv)]
    highs, counts, unresolved = decisions_of(w, vdd, levels)
    if counts != [decisions] * len(levels):
        raise BenchError(f"the S-curve run holds {counts} decisions at its levels, not {decisions} at each")
    draws = [float(draw) for draw in w["draws"]]
    fresh(draws)
    return {"levels": [v - offset for v in levels], "highs": highs, "counts": counts, "unresolved": unresolved, "draws": draws}


def fresh(draws):
    """A gaussian drawn with each decision, and two such draws in a row never come twice in
    the same order; they do where two levels start their draws from one seed. One value alone
    may come twice by chance, because the raw file keeps seven digits."""
    first = {}
    for index, pair in enumerate(zip(draws, draws[1:])):
        if pair in first:
            raise BenchError(f"decisions {first[pair] + 1} and {index + 1} of the S-curve drew the same noise")
        first[pair] = index


def merged(curves, offset, levels_mv=LEVELS_MV):
    """One S-curve from the curves of the processes, each given with the indices of the sorted
    levels it ran; every level must come from exactly one of them."""
    levels = [offset + level * 1e-3 for level in sorted(levels_mv)]
    highs, counts = [None] * len(levels), [None] * len(levels)
    for indices, curve in curves:
        if len(indices) != len(curve["highs"]):
            raise BenchError(f"an S-curve part ran {len(curve['highs'])} levels, not {len(indices)}")
        for index, high, count in zip(indices, curve["highs"], curve["counts"]):
            if counts[index] is not None:
                raise BenchError(f"level {index + 1} of the S-curve was run twice")
            highs[index], counts[index] = high, count
    missing = [index + 1 for index, count in enumerate(counts) if count is None]
    if missing:
        raise BenchError(f"no process ran the levels {missing} of the S-curve")
    unresolved = sum(curve["unresolved"] for _, curve in curves)
    draws = [draw for _, curve in curves for draw in curve["draws"]]
    fresh(draws)
    return {"levels": [v - offset for v in levels], "highs": highs, "counts": counts, "unresolved": unresolved, "draws": draws}


def noise_figures(curve):
    total = sum(curve["counts"])
    if curve["unresolved"] > UNRESOLVED_SHARE * total:
        raise CellError(f"{curve['unresolved']} of {total} decisions are unresolved where they are read; the read comes too early here")
    return probit_fit(curve["levels"], curve["highs"], curve["counts"])


def curve_figures(curve):
    """The printed figures that come from the S-curve; a fit the cell does not allow leaves notes."""
    names = ("noise_mv_rms", "noise_error_mv", "noise_centre_mv")
    try:
        fit = noise_figures(curve)
        figures = dict(zip(names, (fit["sigma"] * 1e3, fit["sigma_error"] * 1e3, fit["centre"] * 1e3)))
    except CellError as error:
        figures = {name: error for name in names}
    figures["decisions"] = sum(curve["counts"])
    figures["unresolved"] = curve["unresolved"]
    for index, (level, highs) in enumerate(zip(curve["levels"], curve["highs"]), start=1):
        figures[f"level_{index}_mv"] = level * 1e3
        figures[f"level_{index}_high"] = highs
    return figures


def compute():
    """Figures of the run. A failure of the cell, such as a latch that never resolves or an
    S-curve that never crosses 50 %, leaves the noise figures as notes; a failed simulation or
    file ends the run."""
    folder = run_dir()
    vdd = supply()
    temperature = corner_temperature() + 273.15
    started = time.process_time()
    names = ("noise_mv_rms", "noise_error_mv", "noise_centre_mv")
    try:
        setup = sizing(folder, vdd, temperature)
    except CellError as error:
        return {name: error for name in names + ("ktc_ratio",)}

    count = decision_count(setup["preamp"] * 1e3, limit("noise"))
    curve = s_curve(folder, setup, vdd, temperature, decisions=count)
    from_curve = curve_figures(curve)
    figures = {name: from_curve.pop(name) for name in names}
    figures["ktc_ratio"] = ktc_ratio(folder, float(np.mean(list(setup["resistances"].values()))), temperature)

    figures["offset_mv"] = setup["offset"] * 1e3
    figures["preamp_noise_mv"] = setup["preamp"] * 1e3
    figures["preamp_gain"] = setup["gain"]
    figures["integration_ps"] = setup["window"] * 1e12
    figures["preroll_ps"] = setup["preroll"] * 1e12
    figures["read_ps"] = setup["read_after"] * 1e12
    for name, factor in setup["factors"].items():
        figures[f"gamma_{name}"] = factor
    figures.update(from_curve)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime + time.process_time() - started
    return figures


if __name__ == "__main__":
    main(compute)
