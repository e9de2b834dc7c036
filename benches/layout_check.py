import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

GRID_NM = 5

# kit layers by gds number and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3")
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "IBIAS", "OUTP", "OUTN")

# matched pairs: name, kind, then gate and drain of each device
PAIRS = (
    ("m1_m2", "NMOS", ("INP", "pre_n"), ("INN", "pre_p")),
    ("m5_m6", "NMOS", ("pre_p", "p"), ("pre_n", "q")),
    ("m8_m9", "NMOS", ("y", "x"), ("x", "y")),
    ("m10_m11", "PMOS", ("y", "x"), ("x", "y")),
    ("m12_m13", "PMOS", ("CLK", "x"), ("CLK", "y")),
    ("m14_m15", "PMOS", ("CLK", "p"), ("CLK", "q")),
    ("m16_m18", "NMOS", ("x", "OUTP"), ("y", "OUTN")),
    ("m17_m19", "PMOS", ("x", "OUTP"), ("y", "OUTN")),
)


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    gate: object
    channel: tuple
    polygon: db.Polygon

    @property
    def box(self):
        return self.polygon.bbox()

    def on(self, *nets):
        return any(net in self.channel for net in nets)


@dataclass
class Failure:
    rule: str
    message: str
    place: tuple = None

    def __str__(self):
        where = "" if self.place is None else f" at ({self.place[0]:.3f}, {self.place[1]:.3f}) um"
        return f"FAIL {self.rule}: {self.message}{where}"


class Cell:
    """Devices, nets and layers of one GDS, extracted with the kit's layers."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise CheckError(f"the GDS {path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"the GDS {path} cannot be read: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"the GDS {path} holds {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckError(f"the cell {self.top.name} of {path} is empty")
        self.nm = self.layout.dbu * 1000
        self._extract()

    def _extract(self):
        layout, top = self.layout, self.top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: self.l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
        texts = {name: self.l2n.make_text_layer(layout.layer(*number), f"{name}_label") for name, number in LABELS.items()}
        self.drawn = drawn

        # devices
        poly = drawn["poly"] - drawn["poly_resistor"]
        ndiff = (drawn["diff"] & drawn["nsdm"]) - drawn["nwell"]
        pdiff = drawn["diff"] & drawn["psdm"] & drawn["nwell"]
        self.gates = {"NMOS": poly & ndiff, "PMOS": poly & pdiff}
        self.source_drain = {"NMOS": ndiff - self.gates["NMOS"], "PMOS": pdiff - self.gates["PMOS"]}
        self.ptap = (drawn["tap"] & drawn["psdm"]) - drawn["nwell"]
        self.ntap = drawn["tap"] & drawn["nsdm"]
        derived = {"poly_conductor": poly, "ngate": self.gates["NMOS"], "pgate": self.gates["PMOS"],
                   "nsd": self.source_drain["NMOS"], "psd": self.source_drain["PMOS"], "ptap": self.ptap, "ntap": self.ntap}
        for name, region in derived.items():
            self.l2n.register(region, name)
        for kind in ("NMOS", "PMOS"):
            extractor = db.DeviceExtractorMOS3Transistor(kind)
            self.l2n.extract_devices(extractor, {"SD": self.source_drain[kind], "G": self.gates[kind], "P": poly})

        # connectivity
        for region in (poly, self.source_drain["NMOS"], self.source_drain["PMOS"], self.ptap, self.ntap):
            self.l2n.connect(region)
            self.l2n.connect(region, drawn["licon"])
        self.l2n.connect(drawn["licon"])
        self.l2n.connect(drawn["licon"], drawn["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(drawn[lower])
            self.l2n.connect(drawn[lower], drawn[upper])
        self.l2n.connect(drawn["met3"])
        for name, text in texts.items():
            self.l2n.connect(drawn[name], text)
        self.l2n.extract_netlist()

        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"no circuit was extracted for {top.name}")
        self.nets, self.handles = {}, {}
        for port in PORTS:
            net = self.circuit.net_by_name(port)
            if net is None:
                raise CheckError(f"no net carries the label {port}")
            self.nets[port] = net.cluster_id
        self.devices = [self._device(device) for device in self.circuit.each_device()]
        if not self.devices:
            raise CheckError("no transistor was extracted")

    def _device(self, device):
        kind = device.device_class().name
        terminal = device.device_class().terminal_id
        gate, source, drain = (self.key(device.net_for_terminal(terminal(name))) for name in ("G", "S", "D"))
        channel = (source, drain)
        centre = device.trans.disp
        point = db.Point(round(centre.x / self.layout.dbu), round(centre.y / self.layout.dbu))
        found = [p for p in self.gates[kind].each() if p.inside(point)]
        if len(found) != 1:
            raise CheckError(f"the {kind} device at ({centre.x:.3f}, {centre.y:.3f}) um has {len(found)} gate shapes")
        return Device(kind, gate, channel, found[0])

    def key(self, net):
        """Nets compare by their cluster, because each lookup returns a new handle."""
        if net is None:
            return None
        self.handles[net.cluster_id] = net
        return net.cluster_id

    def um(self, point):
        return (point.x * self.layout.dbu, point.y * self.layout.dbu)

    def net_at(self, region, polygon):
        """Net of one shape of a registered layer, probed at the middle of its largest part."""
        parts = [p.bbox() for p in db.Region(polygon).decompose_trapezoids_to_region().each()]
        if not parts:
            raise CheckError(f"an empty shape at {self.um(polygon.bbox().center())} um")
        point = max(parts, key=lambda box: box.area()).center()
        net = self.l2n.probe_net(region, point)
        if net is None:
            raise CheckError(f"no net found for the shape at {self.um(point)} um")
        return self.key(net)

    def shapes_of(self, net, region):
        return self.l2n.shapes_of_net(self.handles[net], region, True)


def single(counts, what):
    """The one net that most devices agree on; a tie or nothing cannot name it."""
    ranked = counts.most_common()
    if not ranked or (len(ranked) > 1 and ranked[0][1] == ranked[1][1]):
        raise CheckError(f"cannot find the net {what}")
    return ranked[0][0]


def roles(cell):
    """The inner nets by what they join, since only the ports are labelled."""
    nets = dict(cell.nets)
    vss = nets["VSS"]
    nmos = [d for d in cell.devices if d.kind == "NMOS"]

    pair = [d for d in nmos if d.gate in (nets["INP"], nets["INN"])]
    nets["tail"] = single(Counter(n for d in pair for n in set(d.channel)), "tail (the input pair's sources)")
    for gate, drain in (("INP", "pre_n"), ("INN", "pre_p")):
        nets[drain] = single(Counter(n for d in pair if d.gate == nets[gate] for n in d.channel if n != nets["tail"]), drain)

    latch = [d for d in nmos if d.gate in (nets["pre_p"], nets["pre_n"]) and any(n != vss for n in d.channel)]
    nets["ltail"] = single(Counter(n for d in latch for n in set(d.channel)), "ltail (the latch input pair's sources)")
    for gate, drain in (("pre_p", "p"), ("pre_n", "q")):
        nets[drain] = single(Counter(n for d in latch if d.gate == nets[gate] for n in d.channel if n != nets["ltail"]), drain)

    for source, drain in (("p", "x"), ("q", "y")):
        stacked = [d for d in nmos if d not in latch and d.on(nets[source])]
        nets[drain] = single(Counter(n for d in stacked for n in d.channel if n != nets[source]), drain)
    return nets


def gaps_along(box, width, tap):
    """Openings of a rectangular ring, measured along its centre line."""
    half = width // 2
    inner = box.enlarged(-half, -half)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        return []
    line = db.Region()
    for edge in db.Polygon(inner).each_edge():
        line.insert(db.Box(min(edge.p1.x, edge.p2.x) - 1, min(edge.p1.y, edge.p2.y) - 1,
                           max(edge.p1.x, edge.p2.x) + 1, max(edge.p1.y, edge.p2.y) + 1))
    open_parts = (line - tap).merged()
    return [p.bbox() for p in open_parts.each()]


def ring_width(pieces):
    widths = [min(box.width(), box.height()) for p in pieces for box in
              (t.bbox() for t in db.Region(p).decompose_trapezoids_to_region().each())]
    return min(widths)


def check_ring(cell, name, devices, port):
    """One closed tap loop around the devices, joined to its supply pin, and inside the well for N+."""
    rule = f"{name}_ring"
    title = f"{name.upper()}+ ring"
    tap = cell.ptap if name == "p" else cell.ntap
    if not devices:
        raise CheckError(f"no device for the {title} to hold")
    span = db.Box()
    for device in devices:
        span += device.box

    # the ring is the tap that reaches across the devices' span
    pieces = [p for p in tap.merged().each() if p.bbox().overlaps(span) and not p.bbox().inside(span)]
    if not pieces:
        return [], [Failure(rule, f"no {title} is drawn around the devices on the latch nets", cell.um(span.center()))]
    outline = db.Box()
    for piece in pieces:
        outline += piece.bbox()
    gaps = gaps_along(outline, ring_width(pieces), tap)
    held = max(devices_held(pieces, devices), default=0)
    figures = [
        (f"{rule}_gaps", len(gaps)),
        (f"{rule}_gap_nm", sum(max(g.width(), g.height()) for g in gaps) * cell.nm),
        (f"{rule}_devices_outside", len(devices) - held),
    ]
    failures = [Failure(rule, f"the {title} is open", cell.um(gap.center())) for gap in gaps]
    if not gaps and held < len(devices):
        failures.append(Failure(rule, f"{len(devices) - held} of {len(devices)} devices lie outside the {title}", cell.um(span.center())))

    joined = all(cell.net_at(tap, piece) == cell.nets[port] for piece in pieces)
    figures.append((f"{rule}_joined_to_{port.lower()}", int(joined)))
    if not joined:
        failures.append(Failure(rule, f"the {title} is not joined to the {port} pin", cell.um(pieces[0].bbox().center())))

    if name == "n":
        outside = (db.Region(pieces) - cell.drawn["nwell"]).merged()
        figures.append((f"{rule}_outside_well_nm2", outside.area() * cell.nm ** 2))
        if not outside.is_empty():
            failures.append(Failure(rule, f"the {title} leaves the well", cell.um(outside.bbox().center())))
    return figures, failures


def devices_held(pieces, devices):
    """For each hole of each ring piece, how many devices it holds."""
    for polygon in pieces:
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            yield sum(1 for d in devices if hole.inside(d.box.center()))


def is_dummy(device, vss):
    return device.gate == vss and all(net == vss for net in device.channel)


def dummies_at_end(row, others, vss, step):
    """Dummies in a run from one end of a row outwards; `step` is -1 for the left end, +1 for the right."""
    sample = row[0].box
    band = [d for d in others if d.box.bottom == sample.bottom and d.box.top == sample.top]
    if step < 0:
        edge = min(d.box.left for d in row)
        beyond = sorted((d for d in band if d.box.right <= edge), key=lambda d: -d.box.left)
    else:
        edge = max(d.box.right for d in row)
        beyond = sorted((d for d in band if d.box.left >= edge), key=lambda d: d.box.left)
    count = 0
    for device in beyond:
        if not is_dummy(device, vss) or device.box.width() != sample.width():
            break
        count += 1
    return count


def check_dummies(cell, name, row):
    rule = f"{name}_dummies"
    vss = cell.nets["VSS"]
    others = [d for d in cell.devices if d.kind == row[0].kind and d not in row]
    figures, failures = [], []
    for end, step in (("left", -1), ("right", 1)):
        count = dummies_at_end(row, others, vss, step)
        figures.append((f"{rule}_{end}", count))
        if count == 0:
            device = min(row, key=lambda d: -step * d.box.center().x)
            failures.append(Failure(rule, f"a dummy with every terminal on VSS is missing at the {end} end of the row", cell.um(device.box.center())))
    return figures, failures


def centroid(devices):
    """Gate-area centroid in database units."""
    area = sum(d.polygon.area() for d in devices)
    if area == 0:
        raise CheckError("a centroid of no gate area")
    x = sum(polygon_centroid(d.polygon)[0] * d.polygon.area() for d in devices) / area
    y = sum(polygon_centroid(d.polygon)[1] * d.polygon.area() for d in devices) / area
    return x, y


def polygon_centroid(polygon):
    points = list(polygon.each_point_hull())
    twice, cx, cy = 0.0, 0.0, 0.0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        twice += cross
        cx += (a.x + b.x) * cross
        cy += (a.y + b.y) * cross
    return cx / (3 * twice), cy / (3 * twice)


def check_centroids(cell, name, first, second):
    rule = f"{name}_centroid"
    if not first or not second:
        raise CheckError(f"the pair {name} has a side without fingers")
    a, b = centroid(first), centroid(second)
    dx, dy = (a[0] - b[0]) * cell.nm, (a[1] - b[1]) * cell.nm
    figures = [(f"{rule}_dx_nm", dx), (f"{rule}_dy_nm", dy)]
    failures = []
    if abs(dx) > GRID_NM or abs(dy) > GRID_NM:
        failures.append(Failure(rule, f"the gate-area centroids lie {dx:.1f} nm and {dy:.1f} nm apart, beyond one grid step of {GRID_NM} nm",
                                cell.um(db.Point(round((a[0] + b[0]) / 2), round((a[1] + b[1]) / 2)))))
    return figures, failures


def drain_area(cell, devices, drain):
    """Diffusion on the drain net that touches a gate of the device, in square database units."""
    gates = db.Region([d.polygon for d in devices]).sized(1)
    return cell.shapes_of(drain, cell.source_drain[devices[0].kind]).interacting(gates).merged().area()


def check_drains(cell, nets, name, kind, first, second):
    rule = f"{name}_drain_area"
    areas, figures = [], []
    for side, (gate, drain) in zip(name.split("_"), (first, second)):
        devices = [d for d in cell.devices if d.kind == kind and d.gate == nets[gate] and d.on(nets[drain])]
        if not devices:
            raise CheckError(f"no {kind} device of {side.upper()} with its gate on {gate} and its drain on {drain}")
        areas.append((drain_area(cell, devices, nets[drain]), devices))
        figures.append((f"{rule}_{side}_um2", areas[-1][0] * (cell.nm / 1000) ** 2))
    failures = []
    if areas[0][0] != areas[1][0]:
        larger, smaller = sorted(zip(areas, name.upper().split("_")), key=lambda item: -item[0][0])
        difference = (larger[0][0] - smaller[0][0]) * cell.nm ** 2
        failures.append(Failure(rule, f"the drain of {larger[1]} is larger than that of {smaller[1]} by {difference:.0f} nm2", cell.um(larger[0][1][0].box.center())))
    return figures, failures


def rows(cell, nets):
    """The fingers of each matched row."""
    nmos = [d for d in cell.devices if d.kind == "NMOS"]
    found = {
        "m1_m2": [d for d in nmos if d.gate in (nets["INP"], nets["INN"])],
        "m3_m4": [d for d in nmos if d.gate == nets["IBIAS"]],
        "m5_m6": [d for d in nmos if d.gate in (nets["pre_p"], nets["pre_n"]) and d.on(nets["ltail"])],
    }
    for name, row in found.items():
        if not row:
            raise CheckError(f"the row {name} has no fingers")
    return found


def check(cell):
    nets = roles(cell)
    matched = rows(cell, nets)
    latch = [nets[n] for n in ("x", "y", "p", "q")]
    results = [
        check_ring(cell, "p", [d for d in cell.devices if d.kind == "NMOS" and d.on(*latch, nets["ltail"])], "VSS"),
        check_ring(cell, "n", [d for d in cell.devices if d.kind == "PMOS" and d.on(*latch)], "VDD"),
    ]
    results += [check_dummies(cell, name, row) for name, row in matched.items()]
    for name, first, second in (("m1_m2", "INP", "INN"), ("m5_m6", "pre_p", "pre_n")):
        row = matched[name]
        results.append(check_centroids(cell, name, [d for d in row if d.gate == nets[first]], [d for d in row if d.gate == nets[second]]))
    results += [check_drains(cell, nets, name, kind, first, second) for name, kind, first, second in PAIRS]

    figures = [figure for found, _ in results for figure in found]
    failures = [failure for _, lost in results for failure in lost]
    return figures, failures


def number(value):
    return f"{value}" if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard rings, dummies, centroids and drain areas of the comparator's GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures, failures = check(Cell(args.gds))
    except CheckError as error:
        print(f"layout check cannot run: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {number(value)}")
    for failure in failures:
        print(failure)
    if failures:
        print(f"layout check: FAIL ({len(failures)} finding{'' if len(failures) == 1 else 's'})")
        return 1
    print("layout check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
