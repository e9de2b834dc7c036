pub mod cell;
mod core;
pub mod geometry;
mod output;
mod preamp;
pub mod resistor;
pub mod route;
pub mod wiring;

use crate::circuit::{CELL, PORTS};
use crate::design::Comparator;
use cell::{Landing, Segment, SegmentCell};
use geometry::{Layer, Rect, Shape, Shapes};
use std::path::Path;

/// Nets and devices drawn as mirror images, left first.
const MIRRORED: [(&str, &str); 15] = [
    ("x", "y"),
    ("p", "q"),
    ("pre_p", "pre_n"),
    ("OUTP", "OUTN"),
    ("INN", "INP"),
    ("M2", "M1"),
    ("M5", "M6"),
    ("M8", "M9"),
    ("M10", "M11"),
    ("M12", "M13"),
    ("M14", "M15"),
    ("M16", "M18"),
    ("M17", "M19"),
    ("R2", "R1"),
    ("C2", "C1"),
];
/// Space between the output stage's well and the core's.
const WELL_SPACE: i64 = 1450;
const EDGE: i64 = 600;

pub fn partner(name: &str) -> String {
    for (a, b) in MIRRORED {
        if name == a {
            return b.to_string();
        }
        if name == b {
            return a.to_string();
        }
    }
    name.to_string()
}

/// A port: its net, layer and rectangle.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

pub type Port = Pin;

/// A placed segment, with its shapes in the block's coordinates.
#[derive(Clone, Debug)]
pub struct Placed {
    pub segment: Segment,
    pub cell: SegmentCell,
}

fn transform_cell(cell: &SegmentCell, map: &dyn Fn(&Rect) -> Rect, rename: &dyn Fn(&str) -> String) -> SegmentCell {
    SegmentCell {
        shapes: Shapes(cell.shapes.0.iter().map(|s| Shape { layer: s.layer, rect: map(&s.rect), net: s.net.as_deref().map(rename) }).collect()),
        diff: map(&cell.diff),
        landings: cell.landings.iter().map(|l| Landing { net: rename(&l.net), rect: map(&l.rect), gate: l.gate }).collect(),
        channels: cell.channels.iter().map(|(o, r)| (rename(o), map(r))).collect(),
        regions: cell.regions.iter().map(|(n, r)| (rename(n), map(r))).collect(),
    }
}

impl Placed {
    /// The segment with its diffusion from (x, y) up; with `gates_up` its gate contacts lie
    /// above the diffusion instead of below.
    pub fn at(segment: &Segment, x: i64, y: i64, gates_up: bool) -> Placed {
        let drawn = cell::draw(segment, x);
        let keep = |n: &str| n.to_string();
        let cell = if gates_up {
            transform_cell(&drawn, &|r: &Rect| r.mirror_y().shift(0, y + segment.w), &keep)
        } else {
            transform_cell(&drawn, &|r: &Rect| r.shift(0, y), &keep)
        };
        Placed { segment: segment.clone(), cell }
    }

    fn flip(&self, rename: &dyn Fn(&str) -> String) -> Placed {
        let s = &self.segment;
        let fingers = s.fingers();
        let segment = Segment {
            model: s.model,
            w: s.w,
            l: s.l,
            gates: s.gates.iter().rev().map(|g| rename(g)).collect(),
            owners: s.owners.iter().rev().map(|o| rename(o)).collect(),
            strips: s.strips.iter().rev().map(|n| rename(n)).collect(),
            tied: s.tied.iter().map(|i| fingers - i).collect(),
            gate_lands: s.gate_lands,
        };
        Placed { segment, cell: transform_cell(&self.cell, &|r: &Rect| r.mirror_x(), rename) }
    }

    /// The mirror image about the axis with every net and device of a pair exchanged.
    pub fn mirrored(&self) -> Placed {
        self.flip(&|n: &str| partner(n))
    }

    /// The mirror image about the axis with the same nets.
    pub fn mirrored_plain(&self) -> Placed {
        self.flip(&|n: &str| n.to_string())
    }

    fn shifted(&self, dx: i64, dy: i64) -> Placed {
        let keep = |n: &str| n.to_string();
        Placed { segment: self.segment.clone(), cell: transform_cell(&self.cell, &|r: &Rect| r.shift(dx, dy), &keep) }
    }
}

/// Segments placed left to right so that the last one ends at `right_end`, `gap` apart.
pub fn place_left(segments: &[Segment], right_end: i64, y: i64, gates_up: bool, gap: i64) -> Vec<Placed> {
    let mut placed = Vec::new();
    let mut end = right_end;
    for segment in segments.iter().rev() {
        let x = end - segment.width();
        placed.push(Placed::at(segment, x, y, gates_up));
        end = x - gap;
    }
    placed.reverse();
    placed
}

pub fn mirror_half(half: &[Placed]) -> Vec<Placed> {
    half.iter().map(Placed::mirrored).collect()
}

pub fn mirror_shapes(shapes: &Shapes) -> Shapes {
    Shapes(shapes.0.iter().map(|s| Shape { layer: s.layer, rect: s.rect.mirror_x(), net: s.net.as_deref().map(partner) }).collect())
}

/// A row of matched or stacked devices, as the generator placed it.
#[derive(Clone, Debug)]
pub struct Row {
    pub name: String,
    pub placed: Vec<Placed>,
}

/// A tap ring: its net and its four sides.
#[derive(Clone, Debug)]
pub struct Ring {
    pub net: String,
    pub sides: Vec<Rect>,
}

/// A block: its shapes, its ports, the rows and rings it placed, and its outline.
#[derive(Clone, Debug, Default)]
pub struct Block {
    pub shapes: Shapes,
    pub ports: Vec<Port>,
    pub rows: Vec<Row>,
    pub rings: Vec<Ring>,
    pub outline: Rect,
}

impl Block {
    fn shifted(&self, dx: i64, dy: i64) -> Block {
        Block {
            shapes: self.shapes.shifted(dx, dy),
            ports: self.ports.iter().map(|p| Port { rect: p.rect.shift(dx, dy), ..p.clone() }).collect(),
            rows: self.rows.iter().map(|r| Row { name: r.name.clone(), placed: r.placed.iter().map(|p| p.shifted(dx, dy)).collect() }).collect(),
            rings: self.rings.iter().map(|r| Ring { net: r.net.clone(), sides: r.sides.iter().map(|s| s.shift(dx, dy)).collect() }).collect(),
            outline: self.outline.shift(dx, dy),
        }
    }

    fn mirrored(&self) -> Block {
        Block {
            shapes: mirror_shapes(&self.shapes),
            ports: self.ports.iter().map(|p| Port { net: partner(&p.net), layer: p.layer, rect: p.rect.mirror_x() }).collect(),
            rows: self.rows.iter().map(|r| Row { name: r.name.clone(), placed: r.placed.iter().map(Placed::mirrored).collect() }).collect(),
            rings: Vec::new(),
            outline: self.outline.mirror_x(),
        }
    }

    fn extend(&mut self, other: Block) {
        self.shapes.extend(other.shapes);
        self.ports.extend(other.ports);
        self.rows.extend(other.rows);
        self.rings.extend(other.rings);
        self.outline = self.outline.union(&other.outline);
    }

    pub fn port(&self, net: &str) -> Result<&Port, LayoutError> {
        self.ports.iter().find(|p| p.net == net).ok_or_else(|| LayoutError(format!("no port {} on the block", net)))
    }
}

#[derive(Clone, Debug)]
pub struct Drawn {
    pub shapes: Shapes,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
    pub rows: Vec<Row>,
    pub rings: Vec<Ring>,
    /// x of the axis that the halves mirror about
    pub axis: i64,
}

impl Drawn {
    pub fn width(&self) -> f64 {
        self.bbox.width() as f64 / 1000.0
    }

    pub fn height(&self) -> f64 {
        self.bbox.height() as f64 / 1000.0
    }
}

#[derive(Debug)]
pub struct LayoutError(pub String);

impl std::fmt::Display for LayoutError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

/// The preamp below the latch core, the output stages beside the core, all about one axis.
pub fn draw(design: &Comparator) -> Result<Drawn, LayoutError> {
    let core = core::draw(&design.latch)?;
    let p_ring = core.rings[0].sides[2];
    let n_ring = core.rings[1].sides[2];
    let x_port = core.port("x")?.rect;
    let out = output::draw(&design.outputs)?.shifted(core.outline.x0 - WELL_SPACE, x_port.y0);
    let (preamp, strap) = preamp::draw(&design.preamp, core.outline.x1, Some(out.outline))?;
    let mut cell = core.clone();

    // the preamp's ground straps reach the bottom side of the core's ring
    let ring_bottom = core.rings[0].sides[0];
    if strap + 130 > ring_bottom.x1 {
        cell.shapes.add_net(Layer::Met1, Rect::new(-strap - 130, ring_bottom.y0, strap + 130, ring_bottom.y1), "VSS");
    }

    // the outputs of the preamp rise to the gates of M5 and M6
    for net in ["pre_p", "pre_n"] {
        let (from, to) = (preamp.port(net)?.rect, core.port(net)?.rect);
        route::riser(&mut cell.shapes, net, from.x0, &[from.y0, to.y0]);
    }

    // X reaches the inverter across the space between the wells, whose taps reach the core's rings
    let mut left = out.clone();
    route::track(&mut left.shapes, "x", x_port.y0, out.outline.x1, x_port.x0 - 200);
    for (net, ring) in [("VSS", p_ring), ("VDD", n_ring)] {
        let tap = out.port(net)?.rect;
        if tap.y0 < ring.y1 && tap.y1 > ring.y0 {
            left.shapes.add_net(Layer::Met1, Rect::new(tap.x1 - 200, tap.y0, ring.x1, tap.y1), net);
            continue;
        }
        // a tap beside no part of its ring drops outside the core to the ring's nearest corner
        let drop = core.outline.x0 - 400;
        let corner = if tap.y0 >= ring.y1 { ring.y1 - 290 } else { ring.y0 };
        left.shapes.add_net(Layer::Met1, Rect::new(tap.x1 - 200, tap.y0, drop + 130, tap.y1), net);
        left.shapes.add_net(Layer::Met1, Rect::new(drop - 130, corner, drop + 130, tap.y1.max(corner + 290)), net);
        left.shapes.add_net(Layer::Met1, Rect::new(drop - 130, corner, ring.x1, corner + 290), net);
    }

    // supply straps at the outer edges from the loads' heads to the top rail
    let head = preamp.ports.iter().find(|p| p.net == "VDD" && p.rect.x0 < 0).ok_or_else(|| LayoutError("the left load has no head".to_string()))?.rect;
    let rail = core.port("VDD")?.rect;
    let strap_x = head.x0.min(out.outline.x0) - EDGE;
    let ntap = out.port("VDD")?.rect;
    left.shapes.add_net(Layer::Met1, Rect::new(strap_x - 130, head.y0, strap_x + 130, rail.y1), "VDD");
    left.shapes.add_net(Layer::Met1, Rect::new(strap_x - 130, head.y0, head.x1, head.y1), "VDD");
    left.shapes.add_net(Layer::Met1, Rect::new(strap_x - 130, ntap.y0, ntap.x0 + 200, ntap.y1), "VDD");
    let edge = strap_x - EDGE;

    // OUTP runs out to the edge, OUTN is its mirror image
    let outp = out.port("OUTP")?.rect;
    let level = (outp.y0 + outp.y1) / 2;
    route::track(&mut left.shapes, "OUTP", level, edge, outp.x0);
    let outp_pin = Pin { net: "OUTP".to_string(), layer: Layer::Met2, rect: Rect::new(edge - 160, level - 140, edge + 640, level + 140) };
    left.ports.clear();
    let right = left.mirrored();
    cell.extend(left);
    cell.extend(right);
    let vdd = Rect::new(edge, rail.y0, -edge, rail.y1);
    cell.shapes.add_net(Layer::Met1, vdd, "VDD");

    let mut pins = vec![
        Pin { net: "VDD".to_string(), layer: Layer::Met1, rect: vdd },
        preamp.port("VSS")?.clone(),
        core.port("CLK")?.clone(),
        preamp.port("INP")?.clone(),
        preamp.port("INN")?.clone(),
        preamp.port("IBIAS")?.clone(),
        Pin { net: "OUTN".to_string(), layer: Layer::Met2, rect: outp_pin.rect.mirror_x() },
        outp_pin,
    ];
    cell.extend(preamp);
    pins.sort_by_key(|p| PORTS.iter().position(|n| *n == p.net));

    // origin at the lower left corner
    let bbox = cell.shapes.bbox().expect("shapes");
    let moved = cell.shifted(-bbox.x0, -bbox.y0);
    let pins = pins.into_iter().map(|p| Pin { rect: p.rect.shift(-bbox.x0, -bbox.y0), ..p }).collect();
    Ok(Drawn { shapes: moved.shapes, pins, bbox: bbox.shift(-bbox.x0, -bbox.y0), rows: moved.rows, rings: moved.rings, axis: -bbox.x0 })
}

pub fn write_gds(drawn: &Drawn, path: &Path) -> Result<(), String> {
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
    let mut cell = GdsStruct::new(CELL);
    let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    let boundary = |layer: i16, datatype: i16, r: &Rect| {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
            ..Default::default()
        })
    };
    for Shape { layer, rect, .. } in &drawn.shapes.0 {
        let (number, datatype) = layer.gds();
        cell.elems.push(boundary(number, datatype, rect));
    }
    for p in &drawn.pins {
        let (number, label, pin) = p.layer.label_pin().ok_or_else(|| format!("pin {} is not on a routing layer", p.net))?;
        cell.elems.push(boundary(number, pin, &p.rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.net.clone(),
            layer: number,
            texttype: label,
            xy: point(geometry::snap((p.rect.x0 + p.rect.x1) / 2), geometry::snap((p.rect.y0 + p.rect.y1) / 2)),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(CELL);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library.save(path).map_err(|e| format!("cannot write {}: {:?}", path.display(), e))
}
