use super::geometry::{Layer, Shape};
use super::Drawn;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Conducting levels, bottom up. Active is diffusion and tap outside the gates; it is held by
/// the device models (ad, pd) and serves here only to carry nets and to shield.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Conductor {
    Active,
    Poly,
    Li,
    Met1,
    Met2,
    Met3,
}

const CONDUCTORS: [Conductor; 6] = [Conductor::Active, Conductor::Poly, Conductor::Li, Conductor::Met1, Conductor::Met2, Conductor::Met3];
pub const WIRING: [Conductor; 5] = [Conductor::Poly, Conductor::Li, Conductor::Met1, Conductor::Met2, Conductor::Met3];

impl Conductor {
    fn index(self) -> usize {
        self as usize
    }

    pub fn name(self) -> &'static str {
        match self {
            Conductor::Active => "active",
            Conductor::Poly => "poly",
            Conductor::Li => "li",
            Conductor::Met1 => "met1",
            Conductor::Met2 => "met2",
            Conductor::Met3 => "met3",
        }
    }
}

// the kit's area and fringe capacitance per layer, in aF/um2 and aF/um, from the PEX
// cap_models values in the extract section of sky130A.tech (defaultareacap, defaultperimeter)
//   poly 106.13, 55.27   li 36.99, 40.70   met1 25.78, 40.57   met2 17.5, 37.76   met3 12.37, 40.99
fn area_cap(layer: Conductor) -> f64 {
    match layer {
        Conductor::Active => 0.0,
        Conductor::Poly => 106.13,
        Conductor::Li => 36.99,
        Conductor::Met1 => 25.78,
        Conductor::Met2 => 17.5,
        Conductor::Met3 => 12.37,
    }
}

fn fringe_cap(layer: Conductor) -> f64 {
    match layer {
        Conductor::Active => 0.0,
        Conductor::Poly => 55.27,
        Conductor::Li => 40.70,
        Conductor::Met1 => 40.57,
        Conductor::Met2 => 37.76,
        Conductor::Met3 => 40.99,
    }
}

/// Overlap capacitance of `upper` over `lower` in aF/um2 (defaultoverlap of the same file).
fn overlap_cap(upper: Conductor, lower: Conductor) -> f64 {
    use Conductor::*;
    match (upper, lower) {
        (Li, Active) => 55.3,
        (Li, Poly) => 94.16,
        (Met1, Active) => 33.6,
        (Met1, Poly) => 44.81,
        (Met1, Li) => 114.20,
        (Met2, Active) => 20.8,
        (Met2, Poly) => 24.50,
        (Met2, Li) => 37.56,
        (Met2, Met1) => 133.86,
        (Met3, Active) => 14.2,
        (Met3, Poly) => 16.06,
        (Met3, Li) => 20.79,
        (Met3, Met1) => 34.54,
        (Met3, Met2) => 86.19,
        _ => 0.0,
    }
}

/// Fringe from an edge on `edge` onto a conductor of another level beyond it, in aF/um
/// (defaultsideoverlap).
fn side_overlap_cap(edge: Conductor, other: Conductor) -> f64 {
    use Conductor::*;
    match (edge, other) {
        (Li, Active) => 44.27,
        (Li, Poly) => 51.85,
        (Met1, Active) => 43.10,
        (Met1, Poly) => 46.72,
        (Met1, Li) => 59.50,
        (Met2, Active) => 39.54,
        (Met2, Poly) => 41.22,
        (Met2, Li) => 46.28,
        (Met2, Met1) => 67.05,
        (Poly, Li) => 25.14,
        (Poly, Met1) => 16.69,
        (Poly, Met2) => 11.17,
        (Li, Met1) => 34.70,
        (Li, Met2) => 21.74,
        (Met1, Met2) => 48.19,
        (Met3, Active) => 42.25,
        (Met3, Poly) => 43.53,
        (Met3, Li) => 46.71,
        (Met3, Met1) => 54.81,
        (Met3, Met2) => 69.85,
        (Poly, Met3) => 9.18,
        (Li, Met3) => 15.08,
        (Met1, Met3) => 26.68,
        (Met2, Met3) => 44.43,
        _ => 0.0,
    }
}

/// Sidewall coupling on one layer (defaultsidewall): `cap / (separation + offset)` aF per um
/// of facing edge, with cap in aF and offset in um.
fn sidewall_cap(layer: Conductor) -> (f64, f64) {
    match layer {
        Conductor::Active => (0.0, 0.0),
        Conductor::Poly => (16.0, 0.0),
        Conductor::Li => (25.5, 0.14),
        Conductor::Met1 => (44.0, 0.25),
        Conductor::Met2 => (50.0, 0.3),
        Conductor::Met3 => (74.0, 0.4),
    }
}

// the extractor's sidehalo
const SIDE_HALO: i64 = 8000;

// raw layer bits of a grid cell
const DIFF: u16 = 1;
const TAP: u16 = 1 << 1;
const POLY: u16 = 1 << 2;
const POLY_RES: u16 = 1 << 3;
const LICON: u16 = 1 << 4;
const LI: u16 = 1 << 5;
const MCON: u16 = 1 << 6;
const MET1: u16 = 1 << 7;
const VIA: u16 = 1 << 8;
const MET2: u16 = 1 << 9;
const VIA2: u16 = 1 << 10;
const MET3: u16 = 1 << 11;

fn bit(layer: Layer) -> u16 {
    match layer {
        Layer::Diff => DIFF,
        Layer::Tap => TAP,
        Layer::Poly => POLY,
        Layer::PolyRes => POLY_RES,
        Layer::Licon => LICON,
        Layer::Li => LI,
        Layer::Mcon => MCON,
        Layer::Met1 => MET1,
        Layer::Via => VIA,
        Layer::Met2 => MET2,
        Layer::Via2 => VIA2,
        Layer::Met3 => MET3,
        _ => 0,
    }
}

fn conductor_of(layer: Layer) -> Option<Conductor> {
    match layer {
        Layer::Diff | Layer::Tap => Some(Conductor::Active),
        Layer::Poly => Some(Conductor::Poly),
        Layer::Li => Some(Conductor::Li),
        Layer::Met1 => Some(Conductor::Met1),
        Layer::Met2 => Some(Conductor::Met2),
        Layer::Met3 => Some(Conductor::Met3),
        _ => None,
    }
}

/// Whether a cell holds the conductor (connectivity and shielding). Gate poly over diffusion
/// carries the gate net, and diffusion under a gate is the channel.
fn holds(cell: u16, layer: Conductor) -> bool {
    match layer {
        Conductor::Active => cell & (DIFF | TAP) != 0 && cell & POLY == 0,
        Conductor::Poly => cell & POLY != 0 && cell & POLY_RES == 0,
        Conductor::Li => cell & LI != 0,
        Conductor::Met1 => cell & MET1 != 0,
        Conductor::Met2 => cell & MET2 != 0,
        Conductor::Met3 => cell & MET3 != 0,
    }
}

/// Whether a cell counts as wiring: the channel and the resistor body are devices.
fn wires(cell: u16, layer: Conductor) -> bool {
    match layer {
        Conductor::Active => false,
        Conductor::Poly => holds(cell, layer) && cell & (DIFF | TAP) == 0,
        _ => holds(cell, layer),
    }
}

/// Whether a cell holds any drawn material of the layer; an edge against such a cell is
/// inside the drawn shape (gate or resistor body) and has no fringe.
fn material(cell: u16, layer: Conductor) -> bool {
    match layer {
        Conductor::Poly => cell & POLY != 0,
        _ => holds(cell, layer),
    }
}

/// The cell on a grid of every shape edge, with a layer mask per cell.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    cells: Vec<u16>,
}

impl Grid {
    fn new(shapes: &[Shape]) -> Grid {
        let used: Vec<&Shape> = shapes.iter().filter(|s| bit(s.layer) != 0).collect();
        let mut xs: Vec<i64> = used.iter().flat_map(|s| [s.rect.x0, s.rect.x1]).collect();
        let mut ys: Vec<i64> = used.iter().flat_map(|s| [s.rect.y0, s.rect.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let nx = xs.len().saturating_sub(1);
        let ny = ys.len().saturating_sub(1);
        let mut cells = vec![0u16; nx * ny];
        for shape in used {
            let (i0, i1) = (position(&xs, shape.rect.x0), position(&xs, shape.rect.x1));
            let (j0, j1) = (position(&ys, shape.rect.y0), position(&ys, shape.rect.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    cells[j * nx + i] |= bit(shape.layer);
                }
            }
        }
        Grid { xs, ys, cells }
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn width(&self, i: usize) -> i64 {
        self.xs[i + 1] - self.xs[i]
    }

    fn height(&self, j: usize) -> i64 {
        self.ys[j + 1] - self.ys[j]
    }

    fn at(&self, i: usize, j: usize) -> u16 {
        self.cells[j * self.nx() + i]
    }
}

fn position(coordinates: &[i64], value: i64) -> usize {
    coordinates.binary_search(&value).expect("a coordinate of the grid")
}

/// Conductor islands of every level joined through their cuts, each with its net.
struct Nets {
    names: Vec<String>,
    // net index per level and cell, usize::MAX where the level is absent
    of: Vec<Vec<usize>>,
}

impl Nets {
    fn net(&self, layer: Conductor, cell: usize) -> Option<usize> {
        let net = self.of[layer.index()][cell];
        (net != usize::MAX).then_some(net)
    }
}

fn root(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

fn attribute(grid: &Grid, shapes: &[Shape]) -> Result<Nets, String> {
    let (nx, ny) = (grid.nx(), grid.ny());
    let count = nx * ny;

    // islands per level
    let mut island = vec![vec![usize::MAX; count]; CONDUCTORS.len()];
    let mut islands = 0usize;
    let mut seeds: Vec<(Conductor, usize)> = Vec::new();
    for layer in CONDUCTORS {
        let map = &mut island[layer.index()];
        for start in 0..count {
            if map[start] != usize::MAX || !holds(grid.cells[start], layer) {
                continue;
            }
            map[start] = islands;
            seeds.push((layer, start));
            let mut stack = vec![start];
            while let Some(cell) = stack.pop() {
                let (i, j) = (cell % nx, cell / nx);
                let mut next = Vec::with_capacity(4);
                if i > 0 {
                    next.push(cell - 1);
                }
                if i + 1 < nx {
                    next.push(cell + 1);
                }
                if j > 0 {
                    next.push(cell - nx);
                }
                if j + 1 < ny {
                    next.push(cell + nx);
                }
                for other in next {
                    if map[other] == usize::MAX && holds(grid.cells[other], layer) {
                        map[other] = islands;
                        stack.push(other);
                    }
                }
            }
            islands += 1;
        }
    }

    // cuts join the levels they land on
    let mut parent: Vec<usize> = (0..islands).collect();
    let join = |parent: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (root(parent, a), root(parent, b));
        if ra != rb {
            parent[ra] = rb;
        }
    };
    for cell in 0..count {
        let mask = grid.cells[cell];
        let on = |layer: Conductor| island[layer.index()][cell];
        let stacks: [(u16, &[Conductor], Conductor); 4] = [
            (LICON, &[Conductor::Active, Conductor::Poly], Conductor::Li),
            (MCON, &[Conductor::Li], Conductor::Met1),
            (VIA, &[Conductor::Met1], Conductor::Met2),
            (VIA2, &[Conductor::Met2], Conductor::Met3),
        ];
        for (cut, below, above) in stacks {
            if mask & cut == 0 {
                continue;
            }
            let Some(low) = below.iter().map(|l| on(*l)).find(|n| *n != usize::MAX) else {
                return Err(format!("a {} cut at {} lands on nothing", above.name(), corner(grid, cell)));
            };
            let high = on(above);
            if high == usize::MAX {
                return Err(format!("a cut under {} at {} has no {} above", above.name(), corner(grid, cell), above.name()));
            }
            join(&mut parent, low, high);
        }
    }

    // nets from the tagged shapes
    let mut names: Vec<String> = Vec::new();
    let mut net_of_root: BTreeMap<usize, usize> = BTreeMap::new();
    for shape in shapes {
        let Some(name) = &shape.net else { continue };
        let Some(layer) = conductor_of(shape.layer) else {
            return Err(format!("net {} is tagged on {:?}, which does not conduct", name, shape.layer));
        };
        let r = &shape.rect;
        if r.width() <= 0 || r.height() <= 0 {
            return Err(format!("a shape of net {} on {} has no area", name, layer.name()));
        }
        let cell = position(&grid.ys, r.y0) * nx + position(&grid.xs, r.x0);
        let found = island[layer.index()][cell];
        if found == usize::MAX {
            return Err(format!("a shape of net {} on {} at {} is not a conductor there", name, layer.name(), corner(grid, cell)));
        }
        let index = match names.iter().position(|n| n == name) {
            Some(index) => index,
            None => {
                names.push(name.clone());
                names.len() - 1
            }
        };
        let top = root(&mut parent, found);
        match net_of_root.get(&top) {
            Some(&other) if other != index => {
                return Err(format!("nets {} and {} are shorted near {}", names[other], name, corner(grid, cell)));
            }
            _ => {
                net_of_root.insert(top, index);
            }
        }
    }

    let mut of = vec![vec![usize::MAX; count]; CONDUCTORS.len()];
    for (number, (layer, seed)) in seeds.iter().enumerate() {
        let top = root(&mut parent, number);
        if !net_of_root.contains_key(&top) {
            return Err(format!("a {} island at {} belongs to no net", layer.name(), corner(grid, *seed)));
        }
    }
    for layer in CONDUCTORS {
        for cell in 0..count {
            let found = island[layer.index()][cell];
            if found != usize::MAX {
                let top = root(&mut parent, found);
                of[layer.index()][cell] = net_of_root[&top];
            }
        }
    }
    Ok(Nets { names, of })
}

fn corner(grid: &Grid, cell: usize) -> String {
    let (i, j) = (cell % grid.nx(), cell / grid.nx());
    format!("({:.3}, {:.3}) um", grid.xs[i] as f64 / 1000.0, grid.ys[j] as f64 / 1000.0)
}

/// Drawn wiring of one net on one level, with its capacitance in fF.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct LayerWiring {
    /// area of the union, um2
    pub area: f64,
    /// perimeter of the union, um
    pub perimeter: f64,
    /// area and fringe capacitance to substrate
    pub ground: f64,
    /// overlap and sidewall capacitance to other nets
    pub coupling: f64,
}

#[derive(Clone, Debug, Default)]
pub struct Estimate {
    pub nets: BTreeMap<String, BTreeMap<Conductor, LayerWiring>>,
    /// coupling between two nets in fF, the names in order
    pub pairs: BTreeMap<(String, String), f64>,
}

impl Estimate {
    pub fn total(&self, net: &str) -> Option<f64> {
        self.nets.get(net).map(|layers| layers.values().map(|w| w.ground + w.coupling).sum())
    }

    pub fn pair(&self, a: &str, b: &str) -> f64 {
        let key = if a <= b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        self.pairs.get(&key).copied().unwrap_or(0.0)
    }
}

/// Parts of the extractor's model that the estimate can leave out.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Model {
    /// coupling between facing edges of two nets on one layer
    pub sidewall: bool,
    /// fringe to substrate cut off by the nearest shape that faces the edge on its layer
    pub shielded_fringe: bool,
    /// fringe from an edge onto conductors of other levels beyond it
    pub side_overlap: bool,
    /// fall-off of the fringe with distance, per um and per aF/um2 of the matching area
    /// or overlap cap; Magic's FRINGE_MULT is 0.02
    pub fringe_mult: f64,
}

impl Default for Model {
    fn default() -> Model {
        Model { sidewall: true, shielded_fringe: true, side_overlap: true, fringe_mult: 0.02 }
    }
}

/// Per-net wiring of the drawn cell.
pub fn estimate_with(drawn: &Drawn, model: Model) -> Result<Estimate, String> {
    let grid = Grid::new(&drawn.shapes.0);
    let nets = attribute(&grid, &drawn.shapes.0)?;
    let (nx, ny) = (grid.nx(), grid.ny());
    let slots = nets.names.len();
    let mut layers = vec![[(0i128, 0i64, 0.0f64, 0.0f64); 6]; slots];
    let mut pairs: BTreeMap<(usize, usize), f64> = BTreeMap::new();
    let mut couple = |layers: &mut Vec<[(i128, i64, f64, f64); 6]>, a: (usize, Conductor), b: (usize, Conductor), attofarad: f64| {
        let key = if a.0 < b.0 { (a.0, b.0) } else { (b.0, a.0) };
        *pairs.entry(key).or_insert(0.0) += attofarad;
        layers[a.0][a.1.index()].3 += attofarad;
        layers[b.0][b.1.index()].3 += attofarad;
    };

    for j in 0..ny {
        for i in 0..nx {
            let cell = j * nx + i;
            let mask = grid.cells[cell];
            let (width, height) = (grid.width(i), grid.height(j));
            let um2 = (width as f64 / 1000.0) * (height as f64 / 1000.0);
            for layer in WIRING {
                if !wires(mask, layer) {
                    continue;
                }
                let net = nets.net(layer, cell).expect("every conductor has a net");
                let slot = layer.index();
                layers[net][slot].0 += (width as i128) * (height as i128);

                // area: to the nearest conductor below, else to substrate
                let below = CONDUCTORS[..layer.index()].iter().rev().find(|l| holds(mask, **l));
                match below {
                    Some(&lower) => {
                        let other = nets.net(lower, cell).expect("every conductor has a net");
                        if other != net {
                            couple(&mut layers, (net, layer), (other, lower), overlap_cap(layer, lower) * um2);
                        }
                    }
                    None => layers[net][slot].2 += area_cap(layer) * um2,
                }

                // fringe from every outer edge
                let sides = [
                    (i.checked_sub(1).map(|k| (k, j)), height, (-1i64, 0i64)),
                    ((i + 1 < nx).then_some((i + 1, j)), height, (1, 0)),
                    (j.checked_sub(1).map(|k| (i, k)), width, (0, -1)),
                    ((j + 1 < ny).then_some((i, j + 1)), width, (0, 1)),
                ];
                for (neighbour, length, step) in sides {
                    if neighbour.is_some_and(|(a, b)| material(grid.at(a, b), layer)) {
                        continue;
                    }
                    layers[net][slot].1 += length;
                    let walk = walk_out(&grid, &nets, layer, (i, j), step, model);
                    let near = walk.neighbour;
                    let edge_um = length as f64 / 1000.0;
                    layers[net][slot].2 += fringe_cap(layer) * walk.substrate.max(0.0) * edge_um;
                    for (other, other_layer, per_um) in walk.fringes {
                        if other != net {
                            couple(&mut layers, (net, layer), (other, other_layer), per_um * edge_um);
                        }
                    }
                    if let (Some((Some(other), separation)), true) = (near, model.sidewall) {
                        if other != net {
                            let (cap, offset) = sidewall_cap(layer);
                            // each facing pair is seen from both sides
                            let attofarad = cap / (separation as f64 / 1000.0 + offset) * length as f64 / 1000.0 / 2.0;
                            couple(&mut layers, (net, layer), (other, layer), attofarad);
                        }
                    }
                }
            }
        }
    }

    let mut estimate = Estimate::default();
    for (net, per_layer) in layers.iter().enumerate() {
        let mut table = BTreeMap::new();
        for layer in CONDUCTORS {
            let (area, perimeter, ground, coupling) = per_layer[layer.index()];
            if area == 0 && coupling == 0.0 {
                continue;
            }
            table.insert(
                layer,
                LayerWiring {
                    area: area as f64 / 1e6,
                    perimeter: perimeter as f64 / 1000.0,
                    ground: ground / 1000.0,
                    coupling: coupling / 1000.0,
                },
            );
        }
        estimate.nets.insert(nets.names[net].clone(), table);
    }
    for ((a, b), attofarad) in pairs {
        let (a, b) = (nets.names[a].clone(), nets.names[b].clone());
        let key = if a <= b { (a, b) } else { (b, a) };
        *estimate.pairs.entry(key).or_insert(0.0) += attofarad / 1000.0;
    }
    Ok(estimate)
}

/// What an edge sees outward: the nearest shape on its own layer, the share of its fringe
/// that reaches the substrate, and its fringe onto other levels in aF per um of edge.
/// The fringe spreads as (2/pi) atan(m d) over the distance d from the edge, as in Magic's
/// fringe halo model, and the nearest shape on the edge's own layer stops it.
struct Walk {
    neighbour: Option<(Option<usize>, i64)>,
    substrate: f64,
    fringes: Vec<(usize, Conductor, f64)>,
}

fn spread(mult: f64, near: i64, far: i64) -> f64 {
    let at = |d: i64| std::f64::consts::FRAC_2_PI * (mult * d as f64 / 1000.0).atan();
    at(far) - at(near)
}

fn walk_out(grid: &Grid, nets: &Nets, layer: Conductor, from: (usize, usize), step: (i64, i64), model: Model) -> Walk {
    let mut walk = Walk { neighbour: None, substrate: 1.0, fringes: Vec::new() };
    let (mut i, mut j) = (from.0 as i64, from.1 as i64);
    let mut near = 0;
    let substrate_mult = model.fringe_mult * area_cap(layer);
    loop {
        i += step.0;
        j += step.1;
        if i < 0 || j < 0 || i >= grid.nx() as i64 || j >= grid.ny() as i64 || near > SIDE_HALO {
            return walk;
        }
        let (ci, cj) = (i as usize, j as usize);
        let cell = cj * grid.nx() + ci;
        let mask = grid.cells[cell];
        if material(mask, layer) {
            walk.neighbour = Some((nets.net(layer, cell), near));
            if model.shielded_fringe {
                walk.substrate -= 1.0 - spread(substrate_mult, 0, near);
            }
            return walk;
        }
        let next = near + if step.0 != 0 { grid.width(ci) } else { grid.height(cj) };
        let far = next.min(SIDE_HALO);
        if model.side_overlap {
            let below = CONDUCTORS[..layer.index()].iter().rev().find(|l| holds(mask, **l));
            if let Some(&lower) = below {
                let share = spread(model.fringe_mult * overlap_cap(layer, lower), near, far);
                if let Some(other) = nets.net(lower, cell) {
                    walk.fringes.push((other, lower, side_overlap_cap(layer, lower) * share));
                }
                walk.substrate -= spread(substrate_mult, near, far);
            }
            let above = CONDUCTORS[layer.index() + 1..].iter().find(|l| holds(mask, **l));
            if let Some(&upper) = above {
                let share = spread(model.fringe_mult * overlap_cap(upper, layer), near, far);
                if let Some(other) = nets.net(upper, cell) {
                    walk.fringes.push((other, upper, side_overlap_cap(layer, upper) * share));
                }
            }
        }
        near = next;
    }
}

pub fn estimate(drawn: &Drawn) -> Result<Estimate, String> {
    estimate_with(drawn, Model::default())
}

/// Wiring capacitance of every net of the drawn cell, in fF: area and fringe to substrate,
/// and every coupling to other nets counted in full on each of the two.
/// Panics when the drawn cell has a short or a floating conductor.
pub fn net_capacitance(drawn: &Drawn) -> BTreeMap<String, f64> {
    let estimate = estimate(drawn).unwrap_or_else(|e| panic!("wiring of the drawn cell: {}", e));
    estimate.nets.keys().map(|net| (net.clone(), estimate.total(net).expect("a net of the estimate"))).collect()
}

/// Coupling between two nets in fF (overlap and sidewall), the same in either order.
/// Panics when either name is not a net of the drawn cell.
pub fn pair_coupling(drawn: &Drawn, a: &str, b: &str) -> f64 {
    let estimate = estimate(drawn).unwrap_or_else(|e| panic!("wiring of the drawn cell: {}", e));
    for name in [a, b] {
        if !estimate.nets.contains_key(name) {
            panic!("{} is not a net of the drawn cell", name);
        }
    }
    estimate.pair(a, b)
}

/// Total capacitance per net of an extracted netlist, in fF: every capacitor that touches
/// the net.
pub fn read_extracted(path: &Path) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {}", path.display(), e))?;
    let mut totals: BTreeMap<String, f64> = BTreeMap::new();
    let mut capacitors = 0;
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(name) = fields.first() else { continue };
        if !name.starts_with(['C', 'c']) {
            continue;
        }
        let place = format!("{} line {}", path.display(), number + 1);
        if fields.len() < 4 {
            return Err(format!("{}: a capacitor needs two nodes and a value", place));
        }
        let (a, b) = (fields[1], fields[2]);
        let farad = spice_number(fields[3]).ok_or_else(|| format!("{}: {} is not a capacitance", place, fields[3]))?;
        if !farad.is_finite() || farad < 0.0 {
            return Err(format!("{}: {} is not a capacitance", place, fields[3]));
        }
        if a == b {
            return Err(format!("{}: {} connects {} to itself", place, name, a));
        }
        for net in [a, b] {
            *totals.entry(net.to_string()).or_insert(0.0) += farad * 1e15;
        }
        capacitors += 1;
    }
    if capacitors == 0 {
        return Err(format!("{} has no capacitors", path.display()));
    }
    Ok(totals)
}

/// A SPICE number with an optional scale suffix.
fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let scales = [("meg", 1e6), ("a", 1e-18), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)];
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let value: f64 = digits.parse().ok()?;
    if suffix.is_empty() {
        return Some(value);
    }
    // letters after the scale (a unit such as "F") are allowed, as SPICE does
    let (_, scale) = scales.iter().find(|(s, _)| suffix.starts_with(s))?;
    Some(value * scale)
}

/// The per-net table that `tonelesslatch wiring` prints.
pub fn report(drawn: &Drawn, extracted: Option<&Path>) -> Result<String, String> {
    let estimate = estimate(drawn)?;
    let extracted = extracted.map(read_extracted).transpose()?;
    let mut out = String::new();
    let mut header = format!("{:<8}{:>10}", "net", "estimate");
    for layer in CONDUCTORS {
        header += &format!("{:>8}", layer.name());
    }
    if extracted.is_some() {
        header += &format!("{:>11}{:>8}", "extracted", "ratio");
    }
    writeln!(out, "{}", header).unwrap();
    for (net, layers) in &estimate.nets {
        let total = estimate.total(net).expect("a net of the estimate");
        let mut line = format!("{:<8}{:>10.3}", net, total);
        for layer in CONDUCTORS {
            let share = layers.get(&layer).map_or(0.0, |w| w.ground + w.coupling);
            line += &format!("{:>8.3}", share);
        }
        if let Some(totals) = &extracted {
            let Some(&reference) = totals.get(net) else {
                return Err(format!("the extracted netlist has no capacitor on net {}", net));
            };
            line += &format!("{:>11.3}{:>8.3}", reference, total / reference);
        }
        writeln!(out, "{}", line).unwrap();
    }
    writeln!(out, "capacitance in fF; per-layer shares count the coupling in full on each net").unwrap();
    let mut pairs: Vec<(&(String, String), &f64)> = estimate.pairs.iter().collect();
    pairs.sort_by(|a, b| b.1.total_cmp(a.1).then_with(|| a.0.cmp(b.0)));
    writeln!(out, "\n{:<16}{:>10}", "pair", "coupling").unwrap();
    for ((a, b), coupling) in pairs.iter().take(12) {
        writeln!(out, "{:<16}{:>10.3}", format!("{} {}", a, b), coupling).unwrap();
    }
    Ok(out)
}
