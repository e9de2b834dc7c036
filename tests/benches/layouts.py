import argparse
import os
import subprocess
import sys

import klayout.db as db

from .support import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import layout_check

TOOL = os.path.join(ROOT, "target", "release", "tonelesslatch")
GRID = 5
TAP, POLY, DIFF, LICON, MET1, VIA = (65, 44), (66, 20), (65, 20), (66, 44), (68, 20), (68, 44)
PLUS = {"p": (94, 20), "n": (93, 44)}


def build(folder):
    """The comparator's GDS, written by the release tool from the committed design."""
    if not os.path.isfile(TOOL):
        raise FileNotFoundError(f"{TOOL} is missing; build it with cargo build --release")
    gds = os.path.join(folder, "comparator.gds")
    subprocess.run([TOOL, "layout", "--gds", gds, "--lef", os.path.join(folder, "comparator.lef")],
                   check=True, capture_output=True, text=True, cwd=ROOT)
    return gds


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def replace(layout, top, layer, shapes):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def ring(layout, top, name):
    """The tap loop of one ring and its side width."""
    loops = [p for p in (region(layout, top, TAP) & region(layout, top, PLUS[name])).merged().each() if p.holes() == 1]
    if len(loops) != 1:
        raise ValueError(f"{len(loops)} {name.upper()}+ loops drawn")
    loop = loops[0]
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    return loop, hole.left - loop.bbox().left


def cut_ring(layout, top, name, width=GRID):
    """One cut of `width` across the left side of the ring's tap, halfway up."""
    loop, side = ring(layout, top, name)
    box = loop.bbox()
    middle = (box.bottom + box.top) // 2
    cut = db.Box(box.left - 10, middle, box.left + side + 10, middle + width)
    replace(layout, top, TAP, region(layout, top, TAP) - db.Region(cut))
    return cut


def cut_ring_tie(layout, top, name):
    """Every contact between the ring's tap and its local interconnect removed."""
    loop, _ = ring(layout, top, name)
    contacts = region(layout, top, LICON)
    replace(layout, top, LICON, contacts - contacts.inside(db.Region(loop)))


def remove_device(layout, top, device):
    """The gate and the diffusion of one device taken out, so it no longer exists."""
    gate = db.Region(device.polygon)
    diffusion = region(layout, top, DIFF)
    poly = region(layout, top, POLY)
    replace(layout, top, DIFF, diffusion - diffusion.interacting(gate))
    replace(layout, top, POLY, poly - poly.interacting(gate))


def shift_gates(layout, top, devices, dx):
    """The poly of each device moved sideways by dx."""
    gates = db.Region([d.polygon for d in devices])
    poly = region(layout, top, POLY)
    moved = poly.interacting(gates)
    replace(layout, top, POLY, (poly - moved) + moved.moved(dx, 0))


def column_vias(layout, top, device):
    gate = device.box
    column = db.Box(gate.left, gate.bottom - 2000, gate.right, gate.bottom)
    return [p.bbox() for p in region(layout, top, VIA).interacting(db.Region(column)).each()]


def swap_gates(layout, top, long_finger, short_finger):
    """Each finger's gate moved to the other's input track; both keep their drains.

    The first finger's metal column already crosses both tracks, so it only needs the via moved;
    the second gets its column extended down to the first finger's track."""
    (low,), (high,) = column_vias(layout, top, long_finger), column_vias(layout, top, short_finger)
    vias = region(layout, top, VIA) - db.Region([low, high])
    vias.insert(db.Box(low.left, high.bottom, low.right, high.top))
    vias.insert(db.Box(high.left, low.bottom, high.right, low.top))
    replace(layout, top, VIA, vias)
    metal = region(layout, top, MET1)
    metal.insert(db.Box(high.left - 55, low.bottom - 85, high.right + 55, high.bottom))
    replace(layout, top, MET1, metal)


def widen_outer_drain(layout, top, device, step, width=GRID):
    """The diffusion under one end of a row widened outwards by `width`, to the left for step -1."""
    diffusion = region(layout, top, DIFF)
    strip = [p.bbox() for p in diffusion.interacting(db.Region(device.polygon)).each()][0]
    edge = strip.left if step < 0 else strip.right
    diffusion.insert(db.Box(min(edge, edge + step * width), strip.bottom, max(edge, edge + step * width), strip.top))
    replace(layout, top, DIFF, diffusion)


def edit(source, target, change, *args):
    layout = db.Layout()
    layout.read(source)
    result = change(layout, layout.top_cell(), *args)
    layout.write(target)
    return result


def fingers(cell, gate):
    nets = layout_check.roles(cell)
    row = layout_check.rows(cell, nets)["m1_m2"]
    return sorted((d for d in row if d.gate == nets[gate]), key=lambda d: d.box.left)


def dummies(cell, name):
    """The dummies in the band of one matched row, from left to right."""
    nets = layout_check.roles(cell)
    sample = layout_check.rows(cell, nets)[name][0].box
    band = [d for d in cell.devices if layout_check.is_dummy(d, nets["VSS"]) and d.box.bottom == sample.bottom and d.box.top == sample.top]
    return sorted(band, key=lambda d: d.box.left)


def write_all(source, folder):
    """Every broken copy, one step past its rule, by name."""
    cell = layout_check.Cell(source)
    inp, inn = fingers(cell, "INP"), fingers(cell, "INN")
    copies = {
        "p_ring_cut": (cut_ring, "p"),
        "n_ring_cut": (cut_ring, "n"),
        "p_ring_tie_cut": (cut_ring_tie, "p"),
        "n_ring_tie_cut": (cut_ring_tie, "n"),
        "m5_m6_left_dummy_removed": (remove_device, dummies(cell, "m5_m6")[0]),
        "m1_m2_right_dummy_removed": (remove_device, dummies(cell, "m1_m2")[-1]),
        "m1_m2_gates_swapped": (swap_gates, inp[0], inn[1]),
        "m1_m2_left_drain_widened": (widen_outer_drain, min(inp + inn, key=lambda d: d.box.left), -1),
        "m1_m2_right_drain_widened": (widen_outer_drain, max(inp + inn, key=lambda d: d.box.right), 1),
        "m1_gates_shifted_one_step": (shift_gates, inp, GRID),
        "m1_gates_shifted_past_one_step": (shift_gates, inp, GRID + 1),
    }
    written = {}
    for name, (change, *args) in copies.items():
        written[name] = os.path.join(folder, f"{name}.gds")
        edit(source, written[name], change, *args)
    return written


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="write the broken copies of the comparator's GDS")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    os.makedirs(folder, exist_ok=True)
    for name, path in write_all(build(folder), folder).items():
        print(f"{name}: {path}")
