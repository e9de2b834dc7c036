pub mod geometry;
pub mod mos;
pub mod resistor;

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
const DEVICE_GAP: i64 = 600;
const LVT_GAP: i64 = 1000;
const RESISTOR_GAP: i64 = 600;
const RESISTOR_TO_ROWS: i64 = 1000;
const WELL: i64 = 180;
const SEGMENT_GAP: i64 = 1500;
const STRAP_X: i64 = 400;
const STRAP_CLEAR: i64 = 800;

const PREAMP_ROW: [&str; 2] = ["C1", "C2"];
const PMOS_ROW: [&str; 8] = ["M15", "M13", "M11", "M10", "M12", "M14", "M19", "M17"];
const LOWER_ROW: [&str; 11] = ["M4", "M3", "M1", "M2", "M6", "M5", "M7", "M9", "M8", "M18", "M16"];
const RESISTORS: [&str; 2] = ["R1", "R2"];
const LEFT_PORTS: [&str; 3] = ["INP", "INN", "IBIAS"];
const RIGHT_PORTS: [&str; 3] = ["CLK", "OUTP", "OUTN"];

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
struct Column {
    net: String,
    x: i64,
    bars: Vec<Rect>,
}

struct Row {
    shapes: Shapes,
    columns: Vec<Column>,
    tap: Rect,
    top: i64,
}

fn find<'a>(devices: &'a [Device], name: &str) -> &'a Device {
    devices.iter().find(|d| d.name == name).expect("device of the table")
}

/// Places a row of transistors in nmos orientation, tap at y = 0.
fn place_row(devices: &[Device], names: &[&str], rail: &str, x_start: i64, taken: &[(i64, String)]) -> Row {
    let mut shapes = Shapes::default();
    let mut columns = Vec::new();
    let mut cursor = x_start;
    let mut top = 0;
    let mut lvt_span: Option<Rect> = None;
    let mut diff_span: Option<Rect> = None;
    let mut previous_lvt = false;
    let free = |k: i64, net: &str| !taken.iter().any(|(x, n)| *x == k * PITCH && n != net);
    for name in names {
        let device = find(devices, name);
        let mos = mos::mos_of(device);
        let lvt = mos.model == crate::design::MosModel::NfetLvt;
        if lvt != previous_lvt && cursor > x_start {
            cursor += LVT_GAP - DEVICE_GAP;
        }
        previous_lvt = lvt;
        let nets = mos::pin_nets(device, rail);
        let mut grid = (cursor + REACH + PITCH - 1).div_euclid(PITCH);
        let mut chosen: Vec<(String, i64)> = Vec::new();
        for net in &nets {
            while !free(grid, net) {
                grid += 1;
            }
            chosen.push((net.clone(), grid * PITCH));
            grid += 1;
        }
        let reach: Vec<(String, i64, i64)> =
            chosen.iter().map(|(net, x)| (net.clone(), x - REACH, x + REACH)).collect();
        let cell = mos::draw(device, rail, cursor, &reach);
        for (net, x) in &chosen {
            let bars = cell.bars.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
            columns.push(Column { net: net.clone(), x: *x, bars });
        }
        let right = chosen.iter().map(|(_, x)| x + REACH).fold(cell.diff.x1, i64::max);
        top = top.max(cell.top);
        diff_span = Some(diff_span.map_or(cell.diff, |s| s.union(&cell.diff)));
        if lvt {
            lvt_span = Some(lvt_span.map_or(cell.diff, |s| s.union(&cell.diff)));
        }
        shapes.extend(cell.shapes);
        cursor = right + DEVICE_GAP;
    }
    if let Some(span) = lvt_span {
        shapes.add(Layer::Lvtn, span.grow(WELL));
    }

    // one implant over the row, and the tap strip
    let span = diff_span.expect("a row has devices");
    let is_pmos = rail == "VDD";
    shapes.add(if is_pmos { Layer::Psdm } else { Layer::Nsdm }, span.grow(mos::IMPLANT));
    let tap = Rect::new(span.x0, mos::TAP.y0, cursor - DEVICE_GAP, mos::TAP.y1);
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
        shapes.add(Layer::Nwell, Rect::new(tap.x0 - WELL, tap.y0 - WELL, tap.x1 + WELL, top));
    }
    Row { shapes, columns, tap, top }
}

fn mirror_row(row: Row, dy: i64) -> Row {
    let flip = |r: &Rect| r.mirror_y().shift(0, dy);
    Row {
        shapes: row.shapes.mirrored_y().shifted(0, dy),
        columns: row
            .columns
            .into_iter()
            .map(|c| Column { bars: c.bars.iter().map(flip).collect(), ..c })
            .collect(),
        tap: flip(&row.tap),
        top: row.top,
    }
}

fn via_at(shapes: &mut Shapes, x: i64, y_mid: i64) -> (i64, i64) {
    let y0 = y_mid - VIA / 2;
    shapes.add(Layer::Via, Rect::new(x - VIA / 2, y0, x + VIA / 2, y0 + VIA));
    (y0, y0 + VIA)
}

fn mid(rect: &Rect) -> i64 {
    geometry::snap((rect.y0 + rect.y1) / 2)
}

pub fn draw(design: &Comparator) -> Result<Drawn, LayoutError> {
    let devices = design.devices();
    let mut shapes = Shapes::default();
    let loads: Vec<&Device> = RESISTORS.iter().map(|n| find(&devices, n)).collect();
    let res = match &loads[0].kind {
        Kind::Res(res) => *res,
        Kind::Mos(_) => unreachable!(),
    };

    // upper row: band limit, then latch pmos; lower row: bias, input pair and latch nmos
    let preamp = place_row(&devices, &PREAMP_ROW, "VSS", STRAP_X + STRAP_CLEAR, &[]);
    let taken: Vec<(i64, String)> = preamp.columns.iter().map(|c| (c.x, c.net.clone())).collect();
    let pmos = place_row(&devices, &PMOS_ROW, "VDD", preamp.tap.x1 + SEGMENT_GAP, &taken);
    let taken: Vec<(i64, String)> =
        preamp.columns.iter().chain(&pmos.columns).map(|c| (c.x, c.net.clone())).collect();
    let latch = place_row(&devices, &LOWER_ROW, "VSS", STRAP_X + STRAP_CLEAR, &taken);

    // loads right of the rows
    let res_width = geometry::nm(res.model.width());
    let rows_x1 = pmos.tap.x1.max(latch.tap.x1);
    let res_x: Vec<i64> = (0..loads.len() as i64)
        .map(|i| rows_x1 + RESISTOR_TO_ROWS + resistor::MARKER + i * (res_width + RESISTOR_GAP))
        .collect();
    let res_columns: Vec<(String, i64)> = loads
        .iter()
        .zip(&res_x)
        .map(|(device, x)| (device.nets[1].to_string(), geometry::snap(x + res_width / 2)))
        .collect();

    // tracks: nets whose spans leave room share one, ports run out to their edge
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let every = latch.columns.iter().chain(&preamp.columns).chain(&pmos.columns).map(|c| (&c.net, c.x));
    for (net, x) in every.chain(res_columns.iter().map(|(n, x)| (n, *x))) {
        let span = spans.entry(net.clone()).or_insert((i64::MAX, i64::MIN));
        span.0 = span.0.min(x - REACH);
        span.1 = span.1.max(x + REACH);
    }
    for (net, span) in spans.iter_mut() {
        if LEFT_PORTS.contains(&net.as_str()) {
            span.0 = i64::MIN;
        }
        if RIGHT_PORTS.contains(&net.as_str()) {
            span.1 = i64::MAX;
        }
    }
    let mut by_start: Vec<(&String, &(i64, i64))> = spans.iter().collect();
    by_start.sort_by_key(|(net, span)| (span.0, (*net).clone()));
    let mut track_ends: Vec<i64> = Vec::new();
    let mut track_of: BTreeMap<String, usize> = BTreeMap::new();
    for (net, span) in by_start {
        let free = track_ends.iter().position(|end| *end != i64::MAX && end + 140 <= span.0);
        let index = match free {
            Some(index) => index,
            None => {
                track_ends.push(i64::MIN);
                track_ends.len() - 1
            }
        };
        track_ends[index] = span.1;
        track_of.insert(net.clone(), index);
    }
    let channel_y0 = latch.top + 140;
    let track_y: BTreeMap<String, Rect> = track_of
        .iter()
        .map(|(net, index)| {
            let y0 = channel_y0 + *index as i64 * PITCH;
            (net.clone(), Rect::new(0, y0, 0, y0 + WIRE))
        })
        .collect();
    let channel_y1 = channel_y0 + track_ends.len() as i64 * PITCH - PITCH + WIRE + 140;
    let preamp_top = preamp.top;
    let pmos_top = pmos.top;
    let preamp = mirror_row(preamp, channel_y1 + preamp_top);
    let pmos = mirror_row(pmos, channel_y1 + pmos_top);

    // load bodies centred on the channel
    let poly_length = resistor::length(&res);
    let res_y = geometry::snap((channel_y0 + channel_y1) / 2 - poly_length / 2);
    let mut res_cells = Vec::new();
    for (device, x) in loads.iter().zip(&res_x) {
        let cell = resistor::draw(&res, *x, res_y, device.nets[0], device.nets[1]);
        if cell.bottom.y1 + 140 > channel_y0 || cell.top.y0 - 140 < channel_y1 {
            return Err(LayoutError(format!(
                "the routing channel ({} to {} nm) does not fit between the heads of {}",
                channel_y0, channel_y1, device.name
            )));
        }
        res_cells.push(cell);
    }
    let mut marker: Option<Rect> = None;
    for cell in &res_cells {
        marker = Some(marker.map_or(resistor::marker(cell.poly), |m| m.union(&resistor::marker(cell.poly))));
        shapes.extend(cell.shapes.clone());
    }
    let marker = marker.expect("two loads");
    shapes.add(Layer::Urpm, marker);
    shapes.add(Layer::Psdm, marker);

    // loads to the supply rail
    let vdd_rail = pmos.tap;
    for cell in &res_cells {
        let strap = Rect::new(cell.top.x0, cell.top.y0, cell.top.x1, vdd_rail.y1.max(cell.top.y1));
        shapes.add_net(Layer::Met1, strap, "VDD");
    }
    let right = res_cells.iter().map(|c| c.top.x1).max().expect("loads");
    shapes.add_net(Layer::Met1, Rect::new(vdd_rail.x0, vdd_rail.y0, right, vdd_rail.y1), "VDD");

    // both ground rails joined at the left edge
    let lower_rail = Rect::new(STRAP_X - REACH, latch.tap.y0, latch.tap.x1, latch.tap.y1);
    let upper_rail = Rect::new(STRAP_X - REACH, preamp.tap.y0, preamp.tap.x1, preamp.tap.y1);
    shapes.add_net(Layer::Met1, lower_rail, "VSS");
    shapes.add_net(Layer::Met1, upper_rail, "VSS");
    let (low, _) = via_at(&mut shapes, STRAP_X, mid(&lower_rail));
    let (_, high) = via_at(&mut shapes, STRAP_X, mid(&upper_rail));
    shapes.add_net(
        Layer::Met2,
        Rect::new(STRAP_X - WIRE / 2, low - VIA_END, STRAP_X + WIRE / 2, high + VIA_END),
        "VSS",
    );

    shapes.extend(latch.shapes);
    shapes.extend(preamp.shapes);
    shapes.extend(pmos.shapes);

    // columns of every row, and of the loads' lower heads
    let mut columns: Vec<Column> = latch.columns;
    columns.extend(preamp.columns);
    columns.extend(pmos.columns);
    for ((net, x), cell) in res_columns.iter().zip(&res_cells) {
        columns.push(Column { net: net.clone(), x: *x, bars: vec![cell.bottom] });
    }

    // verticals
    let mut extent: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for column in &columns {
        let track = track_y[&column.net];
        let mut low = i64::MAX;
        let mut high = i64::MIN;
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

    // tracks, ports run out to the edges
    let bbox = shapes.bbox().expect("shapes");
    let mut pins = Vec::new();
    for (net, track) in &track_y {
        let (mut x0, mut x1) = extent[net];
        if LEFT_PORTS.contains(&net.as_str()) {
            x0 = bbox.x0;
        }
        if RIGHT_PORTS.contains(&net.as_str()) {
            x1 = bbox.x1;
        }
        let rect = Rect::new(x0, track.y0, x1, track.y1);
        shapes.add_net(Layer::Met1, rect, net);
        if PORTS.contains(&net.as_str()) {
            pins.push(Pin { net: net.clone(), rect });
        }
    }
    pins.push(Pin { net: "VDD".to_string(), rect: Rect::new(vdd_rail.x0, vdd_rail.y0, right, vdd_rail.y1) });
    pins.push(Pin { net: "VSS".to_string(), rect: lower_rail });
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
