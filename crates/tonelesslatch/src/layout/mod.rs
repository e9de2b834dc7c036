pub mod geometry;
pub mod mos;
pub mod resistor;
pub mod wiring;

use crate::circuit::{Device, Kind, CELL, PORTS};
use crate::design::Comparator;
use geometry::{cut_row, Layer, Rect, Shape, Shapes};
use std::collections::BTreeMap;
use std::path::Path;

const PITCH: i64 = 400;
const WIRE: i64 = 260;
const VIA: i64 = 150;
const VIA_END: i64 = 85;
const REACH: i64 = 160;
const SPACE: i64 = 140;
const DEVICE_GAP: i64 = 600;
const LVT_GAP: i64 = 1000;
const RESISTOR_TO_ROWS: i64 = 1000;
const WELL: i64 = 180;
const SHIELD_CLEAR: i64 = 600;
const AXIS_CLEAR: i64 = 500;

// left half of each row, outer edge first; the right half is its mirror image
// a name ending in "/2" is drawn with half its fingers, the mirror image drawing the rest
const LOWER_HALF: [&str; 6] = ["C2", "M2", "M7/2", "M5", "M16", "M8"];
const BIAS: [&str; 2] = ["M4", "M3"];
const UPPER_HALF: [&str; 4] = ["M17", "M14", "M12", "M10"];
const LEFT_LOAD: &str = "R2";
const MIRRORED: [(&str, &str); 5] = [("x", "y"), ("p", "q"), ("pre_p", "pre_n"), ("OUTP", "OUTN"), ("INN", "INP")];
const LEFT_PORTS: [&str; 4] = ["INN", "OUTP", "IBIAS", "CLK"];
const RIGHT_PORTS: [&str; 3] = ["INP", "OUTN", "CLK"];

/// A port: its net and the met1 rectangle that carries its pin and label.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Drawn {
    pub shapes: Shapes,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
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

/// A via column of one device: its net, x, and the bars it lands on.
#[derive(Clone)]
struct Column {
    net: String,
    x: i64,
    bars: Vec<Rect>,
}

/// Transistors placed in nmos orientation, tap at y = 0.
#[derive(Clone, Default)]
struct Placed {
    shapes: Shapes,
    columns: Vec<Column>,
    diffs: Vec<Rect>,
    top: i64,
    end: i64,
}

impl Placed {
    fn extend(&mut self, other: Placed) {
        self.shapes.extend(other.shapes);
        self.columns.extend(other.columns);
        self.diffs.extend(other.diffs);
        self.top = self.top.max(other.top);
        self.end = self.end.max(other.end);
    }

    fn taken(&self) -> Vec<(i64, String)> {
        self.columns.iter().map(|c| (c.x, c.net.clone())).collect()
    }

    /// The mirror image about `axis`, with every net of a mirrored pair exchanged.
    fn mirrored(&self, axis: i64) -> Placed {
        let flip = |r: &Rect| Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1);
        Placed {
            shapes: Shapes(
                self.shapes
                    .0
                    .iter()
                    .map(|s| Shape { layer: s.layer, rect: flip(&s.rect), net: s.net.as_deref().map(partner) })
                    .collect(),
            ),
            columns: self
                .columns
                .iter()
                .map(|c| Column { net: partner(&c.net), x: 2 * axis - c.x, bars: c.bars.iter().map(flip).collect() })
                .collect(),
            diffs: self.diffs.iter().map(flip).collect(),
            top: self.top,
            end: self.end,
        }
    }

    /// Turned upside down and raised by `dy`, as the upper row sits above the channel.
    fn flipped_up(self, dy: i64) -> Placed {
        let move_rect = |r: &Rect| r.mirror_y().shift(0, dy);
        Placed {
            shapes: self.shapes.mirrored_y().shifted(0, dy),
            columns: self
                .columns
                .into_iter()
                .map(|c| Column { bars: c.bars.iter().map(move_rect).collect(), ..c })
                .collect(),
            diffs: self.diffs.iter().map(move_rect).collect(),
            top: self.top,
            end: self.end,
        }
    }
}

fn partner(net: &str) -> String {
    for (a, b) in MIRRORED {
        if net == a {
            return b.to_string();
        }
        if net == b {
            return a.to_string();
        }
    }
    net.to_string()
}

fn find<'a>(devices: &'a [Device], name: &str) -> &'a Device {
    devices.iter().find(|d| d.name == name).expect("device of the table")
}

/// A device of the table, or the half of it that one side of the axis draws.
fn device_or_half(devices: &[Device], name: &str) -> Result<Device, LayoutError> {
    let Some(whole) = name.strip_suffix("/2") else { return Ok(find(devices, name).clone()) };
    let mut device = find(devices, whole).clone();
    if let Kind::Mos(mos) = &mut device.kind {
        if mos.fingers % 2 != 0 {
            return Err(LayoutError(format!("{} has {} fingers and cannot be split about the axis", whole, mos.fingers)));
        }
        mos.fingers /= 2;
    }
    Ok(device)
}

/// Places transistors left to right from `x_start`, each on its own via columns.
fn place_devices(
    devices: &[Device],
    names: &[&str],
    rail: &str,
    x_start: i64,
    taken: &[(i64, String)],
) -> Result<Placed, LayoutError> {
    let mut placed = Placed::default();
    let mut cursor = x_start;
    let mut previous_lvt = false;
    let free = |k: i64, net: &str| !taken.iter().any(|(x, n)| *x == k * PITCH && n != net);
    for name in names {
        let device = &device_or_half(devices, name)?;
        let mos = mos::mos_of(device);
        let lvt = mos.model.is_lvt();
        if (lvt || previous_lvt) && cursor > x_start {
            cursor += LVT_GAP - DEVICE_GAP;
        }
        previous_lvt = lvt;
        let mut grid = (cursor + REACH + PITCH - 1).div_euclid(PITCH);
        let mut chosen: Vec<(String, i64)> = Vec::new();
        let mut nets = mos::pin_nets(device, rail);
        let regenerative = |n: &String| n == "x" || n == "y";
        if nets.len() == 3 && regenerative(&nets[0]) && regenerative(&nets[1]) {
            nets.swap(1, 2);
        }
        for net in nets {
            // a spare pitch between the columns of X and Y keeps their coupling down
            if chosen.last().is_some_and(|(last, _)| regenerative(last)) && regenerative(&net) {
                grid += 1;
            }
            while !free(grid, &net) {
                grid += 1;
            }
            chosen.push((net, grid * PITCH));
            grid += 1;
        }
        let reach: Vec<(String, i64, i64)> =
            chosen.iter().map(|(net, x)| (net.clone(), x - REACH, x + REACH)).collect();
        let cell = mos::draw(device, rail, cursor, &reach);
        for (net, x) in &chosen {
            let bars = cell.bars.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
            placed.columns.push(Column { net: net.clone(), x: *x, bars });
        }
        if lvt {
            placed.shapes.add(Layer::Lvtn, cell.diff.grow(WELL));
        }
        let right = chosen.iter().map(|(_, x)| x + REACH).fold(cell.diff.x1, i64::max);
        placed.top = placed.top.max(cell.top);
        placed.diffs.push(cell.diff);
        placed.shapes.extend(cell.shapes);
        placed.end = right;
        cursor = right + DEVICE_GAP;
    }
    Ok(placed)
}

/// Implant, tap strip and well of a row of placed devices; returns the tap.
fn row_furniture(placed: &mut Placed, rail: &str) -> Rect {
    let span = placed.diffs.iter().copied().reduce(|a, b| a.union(&b)).expect("a row has devices");
    let left = placed.columns.iter().map(|c| c.x - REACH).fold(span.x0, i64::min);
    let right = placed.columns.iter().map(|c| c.x + REACH).fold(span.x1, i64::max);
    let shapes = &mut placed.shapes;
    let is_pmos = rail == "VDD";
    shapes.add(if is_pmos { Layer::Psdm } else { Layer::Nsdm }, span.grow(mos::IMPLANT));
    let tap = Rect::new(left, mos::TAP.y0, right, mos::TAP.y1);
    shapes.add(Layer::Tap, tap);
    shapes.add(if is_pmos { Layer::Nsdm } else { Layer::Psdm }, tap.grow(125));
    for cx in cut_row(tap.x0 + 120, tap.x1 - 120, 170, 340) {
        shapes.add(Layer::Licon, Rect::new(cx, 60, cx + 170, 230));
    }
    shapes.add_net(Layer::Li, tap, rail);
    for cx in cut_row(tap.x0 + 60, tap.x1 - 60, 170, 360) {
        shapes.add(Layer::Mcon, Rect::new(cx, 60, cx + 170, 230));
    }
    shapes.add_net(Layer::Met1, tap, rail);
    if is_pmos {
        shapes.add(Layer::Nwell, Rect::new(tap.x0 - WELL, tap.y0 - WELL, tap.x1 + WELL, placed.top));
    }
    tap
}

fn via_at(shapes: &mut Shapes, x: i64, y_mid: i64) -> (i64, i64) {
    let y0 = y_mid - VIA / 2;
    shapes.add(Layer::Via, Rect::new(x - VIA / 2, y0, x + VIA / 2, y0 + VIA));
    (y0, y0 + VIA)
}

fn mid(rect: &Rect) -> i64 {
    geometry::snap((rect.y0 + rect.y1) / 2)
}

fn apart(a: (i64, i64), b: (i64, i64)) -> bool {
    a.1 + SPACE <= b.0 || b.1 + SPACE <= a.0
}

/// Tracks for every net. A mirrored pair shares one track where its spans leave room,
/// else it takes two neighbouring tracks, and the other nets fill in from the bottom.
/// X and Y take two levels between two ground shields at the top, next to the pmos row.
fn assign_tracks(spans: &BTreeMap<String, (i64, i64)>) -> (BTreeMap<String, usize>, Vec<usize>, (usize, usize), usize) {
    let mut tracks: Vec<Vec<(i64, i64)>> = Vec::new();
    let mut assigned = BTreeMap::new();
    let fits = |tracks: &Vec<Vec<(i64, i64)>>, index: usize, span: (i64, i64)| {
        tracks.get(index).map_or(true, |used| used.iter().all(|u| apart(*u, span)))
    };
    let mut take = |tracks: &mut Vec<Vec<(i64, i64)>>, index: usize, net: &str, span: (i64, i64)| {
        while tracks.len() <= index {
            tracks.push(Vec::new());
        }
        tracks[index].push(span);
        assigned.insert(net.to_string(), index);
    };
    for (a, b) in MIRRORED.iter().skip(1) {
        let (Some(&left), Some(&right)) = (spans.get(*a), spans.get(*b)) else { continue };
        if apart(left, right) {
            let index = (0..).find(|i| fits(&tracks, *i, left) && fits(&tracks, *i, right)).expect("a track");
            take(&mut tracks, index, a, left);
            take(&mut tracks, index, b, right);
        } else {
            let index = (0..).find(|i| fits(&tracks, *i, left) && fits(&tracks, *i + 1, right)).expect("a track");
            take(&mut tracks, index, a, left);
            take(&mut tracks, index + 1, b, right);
        }
    }
    let mut rest: Vec<(&String, &(i64, i64))> = spans.iter().filter(|(n, _)| partner(n) == **n).collect();
    rest.retain(|(n, _)| *n != "x" && *n != "y");
    rest.sort_by_key(|(net, span)| (span.0, (*net).clone()));
    for (net, span) in rest {
        let index = (0..).find(|i| fits(&tracks, *i, *span)).expect("a track");
        take(&mut tracks, index, net, *span);
    }
    let base = tracks.len();
    (assigned, vec![base, base + 3], (base + 1, base + 2), base + 4)
}

pub fn draw(design: &Comparator) -> Result<Drawn, LayoutError> {
    let devices = design.devices();
    let mut shapes = Shapes::default();
    let load = find(&devices, LEFT_LOAD);
    let res = match &load.kind {
        Kind::Res(res) => *res,
        Kind::Mos(_) => unreachable!(),
    };
    let res_width = geometry::nm(res.model.width());

    // lower row: the bias devices, the left load, the left half, then its mirror image
    // about the axis; the axis moves right where the left half of the pmos row needs room
    let lower_x0 = SHIELD_CLEAR + REACH;
    let mut bias = place_devices(&devices, &BIAS, "VSS", lower_x0, &[])?;
    let bias_tap = row_furniture(&mut bias, "VSS");
    let res_x = bias_tap.x1 + RESISTOR_TO_ROWS + resistor::MARKER;
    let upper_width = {
        let trial = place_devices(&devices, &UPPER_HALF, "VDD", 0, &[])?;
        trial.end - trial.diffs.iter().map(|d| d.x0).min().unwrap_or(0)
    };
    let mut left_start = res_x + res_width + resistor::MARKER + RESISTOR_TO_ROWS;
    let mut left = place_devices(&devices, &LOWER_HALF, "VSS", left_start, &bias.taken())?;
    let wanted = left_start + upper_width + 2 * PITCH + AXIS_CLEAR;
    if left.end + AXIS_CLEAR < wanted {
        left_start += (wanted - left.end - AXIS_CLEAR + PITCH - 1).div_euclid(PITCH) * PITCH;
        left = place_devices(&devices, &LOWER_HALF, "VSS", left_start, &bias.taken())?;
    }
    let axis = (left.end + AXIS_CLEAR + 199).div_euclid(200) * 200;
    let mut lower = left.clone();
    lower.extend(left.mirrored(axis));

    // upper row: pmos left half ending just short of the axis, then its mirror image
    let taken = lower.taken();
    let limit = axis - AXIS_CLEAR;
    let mut start = limit - upper_width;
    let mut upper_left = place_devices(&devices, &UPPER_HALF, "VDD", start, &taken)?;
    while upper_left.end > limit && start > left_start {
        start -= 200;
        upper_left = place_devices(&devices, &UPPER_HALF, "VDD", start, &taken)?;
    }
    if upper_left.end > limit {
        return Err(LayoutError("the left half of the pmos row runs past the axis".to_string()));
    }
    let mut upper = upper_left.clone();
    upper.extend(upper_left.mirrored(axis));

    let lower_tap = row_furniture(&mut lower, "VSS");
    let upper_tap_local = row_furniture(&mut upper, "VDD");
    lower.extend(bias);

    // both loads, their lower heads reaching the channel by columns
    let res_columns: Vec<(String, i64)> = vec![
        (load.nets[1].to_string(), geometry::snap(res_x + res_width / 2)),
        (partner(load.nets[1]), 2 * axis - geometry::snap(res_x + res_width / 2)),
    ];

    // tracks
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let every = lower.columns.iter().chain(&upper.columns).map(|c| (c.net.clone(), c.x));
    for (net, x) in every.chain(res_columns.iter().cloned()) {
        let span = spans.entry(net).or_insert((i64::MAX, i64::MIN));
        span.0 = span.0.min(x - REACH);
        span.1 = span.1.max(x + REACH);
    }
    let left_edge = 0;
    let right_edge = 2 * axis;
    for (net, span) in spans.iter_mut() {
        if LEFT_PORTS.contains(&net.as_str()) {
            span.0 = left_edge;
        }
        if RIGHT_PORTS.contains(&net.as_str()) {
            span.1 = right_edge;
        }
    }
    let shield_x = (lower_x0 - SHIELD_CLEAR).div_euclid(200) * 200;
    let shield = (shield_x - REACH, 2 * axis - shield_x + REACH);
    let (track_of, shield_levels, (x_level, y_level), track_count) = assign_tracks(&spans);
    let level_y0: Vec<i64> = (0..track_count as i64).map(|i| i * PITCH).collect();
    let channel_y0 = lower.top + SPACE;
    let track_y: BTreeMap<String, Rect> = track_of
        .iter()
        .map(|(net, index)| {
            let y0 = channel_y0 + level_y0[*index];
            (net.clone(), Rect::new(0, y0, 0, y0 + WIRE))
        })
        .collect();
    let channel_y1 = channel_y0 + level_y0[track_count - 1] + WIRE + SPACE;
    let upper_top = upper.top;
    let upper = upper.flipped_up(channel_y1 + upper_top);
    let vdd_rail = upper_tap_local.mirror_y().shift(0, channel_y1 + upper_top);

    // load bodies centred on the channel; a load too long for the rows reaches below the
    // lower rail instead, with its lower head clear of the rail's metal
    let poly_length = resistor::length(&res);
    let mut res_y = geometry::snap((channel_y0 + channel_y1) / 2 - poly_length / 2);
    let mut cell = resistor::draw(&res, res_x, res_y, load.nets[0], load.nets[1]);
    if cell.bottom.y0 < lower_tap.y1 + SPACE {
        res_y -= cell.bottom.y1 - (lower_tap.y0 - SPACE);
        cell = resistor::draw(&res, res_x, res_y, load.nets[0], load.nets[1]);
    }
    if cell.bottom.y1 + SPACE > channel_y0 || cell.top.y0 - SPACE < channel_y1 {
        return Err(LayoutError(format!(
            "the routing channel ({} to {} nm) does not fit between the heads of the loads",
            channel_y0, channel_y1
        )));
    }
    let mut loads = Placed { shapes: cell.shapes.clone(), ..Placed::default() };
    loads.shapes.add(Layer::Urpm, resistor::marker(cell.poly));
    loads.shapes.add(Layer::Psdm, resistor::marker(cell.poly));
    let strap = Rect::new(cell.top.x0, cell.top.y0.min(vdd_rail.y0), cell.top.x1, vdd_rail.y1.max(cell.top.y1));
    loads.shapes.add_net(Layer::Met1, strap, "VDD");
    loads.shapes.add_net(Layer::Met1, Rect::new(cell.top.x0, vdd_rail.y0, vdd_rail.x0, vdd_rail.y1), "VDD");
    let loads_bottom = vec![cell.bottom, Rect::new(2 * axis - cell.bottom.x1, cell.bottom.y0, 2 * axis - cell.bottom.x0, cell.bottom.y1)];
    let mirrored_loads = loads.mirrored(axis);
    shapes.extend(loads.shapes);
    shapes.extend(mirrored_loads.shapes);
    shapes.extend(lower.shapes);
    shapes.extend(upper.shapes);

    // columns: devices, and the loads' lower heads
    let mut columns: Vec<Column> = lower.columns;
    columns.extend(upper.columns);
    for ((net, x), bar) in res_columns.iter().zip(&loads_bottom) {
        columns.push(Column { net: net.clone(), x: *x, bars: vec![*bar] });
    }

    // X and Y lie on the two levels between the shields; every one of their columns spans
    // both levels, so that each net meets the same metal as the other's mirror image
    let level = |index: usize| {
        let y0 = channel_y0 + level_y0[index];
        Rect::new(0, y0, 0, y0 + WIRE)
    };
    let (lower_level, upper_level) = (level(x_level), level(y_level));
    let mut track_y = track_y;
    track_y.insert("x".to_string(), lower_level);
    track_y.insert("y".to_string(), upper_level);

    // verticals
    let mut extent: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for column in &columns {
        let track = track_y[&column.net];
        let mut low = i64::MAX;
        let mut high = i64::MIN;
        if column.net == "x" || column.net == "y" {
            low = mid(&lower_level) - VIA / 2;
            high = mid(&upper_level) + VIA / 2;
        }
        for bar in column.bars.iter().chain(std::iter::once(&track)) {
            let (y0, y1) = via_at(&mut shapes, column.x, mid(bar));
            low = low.min(y0);
            high = high.max(y1);
        }
        shapes.add_net(
            Layer::Met2,
            Rect::new(column.x - WIRE / 2, low - VIA_END, column.x + WIRE / 2, high + VIA_END),
            &column.net,
        );
        let span = extent.entry(column.net.clone()).or_insert((i64::MAX, i64::MIN));
        span.0 = span.0.min(column.x - REACH);
        span.1 = span.1.max(column.x + REACH);
    }

    // tracks; ports run out to edges placed as mirror images, so that the bias devices on
    // the left leave OUTP and OUTN, INN and INP the same length of track
    let bbox = shapes.bbox().expect("shapes");
    let (left_end, right_end) = (bbox.x0.min(2 * axis - bbox.x1), bbox.x1.max(2 * axis - bbox.x0));
    let mut pins = Vec::new();
    for (net, track) in &track_y {
        let (mut x0, mut x1) = extent[net];
        if LEFT_PORTS.contains(&net.as_str()) {
            x0 = left_end;
        }
        if RIGHT_PORTS.contains(&net.as_str()) {
            x1 = right_end;
        }
        let rect = Rect::new(x0, track.y0, x1, track.y1);
        shapes.add_net(Layer::Met1, rect, net);
        if PORTS.contains(&net.as_str()) {
            pins.push(Pin { net: net.clone(), rect });
        }
    }
    // ground shields beside X and Y, tied to the lower rail at both ends
    let vss_rail = Rect::new(shield.0, lower_tap.y0, shield.1, lower_tap.y1);
    shapes.add_net(Layer::Met1, vss_rail, "VSS");
    let shield_tracks: Vec<Rect> = shield_levels
        .iter()
        .map(|level| {
            let y0 = channel_y0 + level_y0[*level];
            Rect::new(shield.0, y0, shield.1, y0 + WIRE)
        })
        .collect();
    for track in &shield_tracks {
        shapes.add_net(Layer::Met1, *track, "VSS");
    }
    for x in [shield_x, 2 * axis - shield_x] {
        let (low, _) = via_at(&mut shapes, x, mid(&vss_rail));
        let mut high = low;
        for track in &shield_tracks {
            high = via_at(&mut shapes, x, mid(track)).1;
        }
        shapes.add_net(Layer::Met2, Rect::new(x - WIRE / 2, low - VIA_END, x + WIRE / 2, high + VIA_END), "VSS");
    }

    let vdd_pin = Rect::new(loads_bottom[0].x0.min(vdd_rail.x0), vdd_rail.y0, loads_bottom[1].x1.max(vdd_rail.x1), vdd_rail.y1);
    shapes.add_net(Layer::Met1, vdd_pin, "VDD");
    pins.push(Pin { net: "VDD".to_string(), rect: vdd_pin });
    pins.push(Pin { net: "VSS".to_string(), rect: vss_rail });
    pins.sort_by_key(|p| PORTS.iter().position(|n| *n == p.net));
    for port in PORTS {
        if !pins.iter().any(|p| p.net == port) {
            return Err(LayoutError(format!("port {} has no pin", port)));
        }
    }

    // origin at the lower left corner
    let bbox = shapes.bbox().expect("shapes");
    let shapes = shapes.shifted(-bbox.x0, -bbox.y0);
    let pins = pins.into_iter().map(|p| Pin { rect: p.rect.shift(-bbox.x0, -bbox.y0), ..p }).collect();
    Ok(Drawn { shapes, pins, bbox: bbox.shift(-bbox.x0, -bbox.y0) })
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
    let (number, label, pin) = Layer::Met1.label_pin().expect("met1 has labels");
    for p in &drawn.pins {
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
