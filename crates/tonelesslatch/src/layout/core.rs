use super::cell::{Segment, BREAK, HEAD_BOTTOM};
use super::geometry::{nm, snap, Layer, Rect};
use super::route::{self, Spans, PITCH};
use super::{mirror_half, place_left, Block, LayoutError, Placed, Port, Ring, Row};
use crate::design::{Latch, Mos};

/// Half-width of the diffusion break at the axis, which leaves room for the crossings.
pub const AXIS_GAP: i64 = 900;
const LVT_BREAK: i64 = 600;
const RING_CLEAR: i64 = 450;
const GROUP_GAP: i64 = 500;
const WELL: i64 = 180;
const WELL_TO_RING: i64 = 600;
/// Risers, as distances from the axis.
pub const RISE_X: i64 = 1300;
const RISE_TAIL: i64 = 2000;
const RISE_P: i64 = 2700;
pub const RISE_PRE: i64 = 3400;
const RISE_CLK: i64 = 4100;

fn segment(mos: &Mos, owner: &str, gate: &str, strips: &[&str]) -> Segment {
    Segment::new(mos.model, nm(mos.w), nm(mos.l), owner, gate, strips)
}

/// Strips of a device with sources at both ends.
pub fn alternate<'a>(fingers: u32, source: &'a str, drain: &'a str) -> Vec<&'a str> {
    (0..=fingers).map(|i| if i % 2 == 0 { source } else { drain }).collect()
}

/// The left half of an interleaved pair, outer end first: A B B A repeated, drains of A at both
/// ends; the right half is its mirror image with the pair exchanged.
pub fn interleaved_half(mos: &Mos, a: (&str, &str, &str), b: (&str, &str, &str), source: &str) -> Segment {
    let fingers = mos.fingers as usize;
    let (gates, owners): (Vec<String>, Vec<String>) = (0..fingers)
        .map(|k| if k % 4 == 0 || k % 4 == 3 { a } else { b })
        .map(|(owner, _, gate)| (gate.to_string(), owner.to_string()))
        .unzip();
    let strips = (0..=fingers)
        .map(|i| if i % 2 == 1 { source } else if i % 4 == 2 { b.1 } else { a.1 })
        .map(str::to_string)
        .collect();
    Segment { model: mos.model, w: nm(mos.w), l: nm(mos.l), gates, owners, strips, tied: Vec::new(), gate_lands: true }
}

/// Levels of a channel, bottom up, from `start`.
fn levels(start: i64, count: usize) -> Vec<i64> {
    (0..count as i64).map(|i| start + i * PITCH).collect()
}

/// Levels with an empty one between each two, to halve the coupling of neighbours that move apart.
fn spread(start: i64, count: usize) -> Vec<i64> {
    (0..count as i64).map(|i| start + 2 * i * PITCH).collect()
}

fn top_of(placed: &[Placed]) -> i64 {
    placed.iter().map(|p| p.cell.diff.y1).max().expect("a row")
}

fn half_width(placed: &[Placed]) -> i64 {
    placed.iter().map(|p| p.cell.diff.x0.abs().max(p.cell.diff.x1.abs())).max().expect("a row")
}

pub fn draw(latch: &Latch) -> Result<Block, LayoutError> {
    if latch.input_pair.fingers % 4 != 0 {
        return Err(LayoutError(format!("M5 and M6 have {} fingers; the interleaved row takes a multiple of four", latch.input_pair.fingers)));
    }
    if latch.tail.fingers % 2 != 0 {
        return Err(LayoutError(format!("M7 has {} fingers; it is centred on the axis with sources at both ends", latch.tail.fingers)));
    }
    let mut block = Block::default();
    let mut spans = Spans::default();
    let ring_width = 290;

    // ch0: the clock of M7
    let clk0 = ring_width + 140 + 160;
    let m7 = segment(&latch.tail, "M7", "CLK", &alternate(latch.tail.fingers, "VSS", "ltail"));
    let m7_y = (clk0 - HEAD_BOTTOM - 185).max(ring_width + 300 - HEAD_BOTTOM);
    let m7 = vec![Placed::at(&m7, snap(-m7.width() / 2), m7_y, false)];

    // chA: M7's sources and drain below, the gates of M5 and M6 above
    let lower_a = levels(top_of(&m7) + 200, 2);
    let upper_a = levels(lower_a[1] + PITCH + GROUP_GAP, 3);
    let (vss_a, ltail_a) = (lower_a[0], lower_a[1]);
    let (dummy_a, pre_low, pre_high) = (upper_a[0], upper_a[1], upper_a[2]);
    let m56_y = pre_high + 325;
    let half = interleaved_half(&latch.input_pair, ("M5", "p", "pre_p"), ("M6", "q", "pre_n"), "ltail");
    let dummy = Segment::dummy(latch.input_pair.model, nm(latch.input_pair.w), nm(latch.input_pair.l), "VSS", true);
    let left = place_left(&[dummy, half], -AXIS_GAP, m56_y, false, BREAK);
    let m56 = [left.clone(), mirror_half(&left)].concat();

    // chB: M5 and M6's sources and drains below, M8 and M9's above
    let lower_b = spread(top_of(&m56) + 200, 3);
    let upper_b = spread(lower_b[2] + PITCH + GROUP_GAP, 2);
    let (ltail_b, pq_low, pq_high) = (lower_b[0], lower_b[1], lower_b[2]);
    let (p8, xy8) = (upper_b[0], upper_b[1]);
    let m8 = segment(&latch.nmos_pair, "M8", "y", &alternate(latch.nmos_pair.fingers, "p", "x"));
    let m89_y = xy8 + 200 + 140;
    let left = place_left(&[m8], -AXIS_GAP, m89_y, true, BREAK);
    let m89 = [left.clone(), mirror_half(&left)].concat();

    // chC: the gates of M8 and M9, crossing
    let m89_top = m89_y + nm(latch.nmos_pair.w) - HEAD_BOTTOM;
    let chc = spread(m89_top - 185, 2);
    let nmos_half = [half_width(&m7), half_width(&m56), half_width(&m89)].into_iter().max().expect("rows");

    // rings and the well: the P+ ring closes above chC, the N+ ring inside the well above it
    let p_ring_top = chc[1] + 160 + 140 + ring_width;
    let n_ring_bottom = p_ring_top + WELL_TO_RING + WELL;

    // chC': the pmos sources and drains, then the pmos row, then chD with its gates
    let upper_c = levels(n_ring_bottom + ring_width + 140 + 160, 4);
    let (vdd_c, pq_c, xy_c) = (upper_c[0], upper_c[1], upper_c[3]);
    let pmos_y = xy_c + 200 + 140;
    let m10 = segment(&latch.pmos_pair, "M10", "y", &alternate(latch.pmos_pair.fingers, "VDD", "x"));
    let m12 = segment(&latch.reset, "M12", "CLK", &alternate(latch.reset.fingers, "VDD", "x"));
    let m14 = segment(&latch.reset, "M14", "CLK", &alternate(latch.reset.fingers, "VDD", "p"));
    let gap = if latch.pmos_pair.model.is_lvt() != latch.reset.model.is_lvt() { LVT_BREAK } else { BREAK };
    let mut left = place_left(&[m14, m12], -AXIS_GAP - m10.width() - gap, pmos_y, true, BREAK);
    left.extend(place_left(&[m10], -AXIS_GAP, pmos_y, true, BREAK));
    let pmos = [left.clone(), mirror_half(&left)].concat();
    let pmos_top = pmos_y + nm(latch.pmos_pair.w.max(latch.reset.w)) - HEAD_BOTTOM;
    let chd = levels(pmos_top - 185, 2);
    let (clk_d, xd_low, xd_high) = (chd[0], chd[1] + PITCH, chd[1] + 3 * PITCH);
    let n_ring_top = xd_high + 160 + 140 + ring_width;

    let pmos_half = half_width(&pmos);
    let ring_x = nmos_half.max(pmos_half).max(RISE_CLK + 200) + RING_CLEAR + ring_width;

    // landings
    route::land_all(&mut block.shapes, &mut spans, &m7, &|net, gate, _| match (net, gate) {
        ("CLK", true) => Some(clk0),
        ("VSS", false) => Some(vss_a),
        ("ltail", false) => Some(ltail_a),
        _ => None,
    });
    route::land_all(&mut block.shapes, &mut spans, &m56, &|net, gate, x| match (net, gate) {
        ("VSS", true) => Some(dummy_a),
        ("pre_p", true) => Some(if x < 0 { pre_high } else { pre_low }),
        ("pre_n", true) => Some(if x < 0 { pre_low } else { pre_high }),
        ("ltail", false) => Some(ltail_b),
        ("p", false) => Some(if x < 0 { pq_high } else { pq_low }),
        ("q", false) => Some(if x < 0 { pq_low } else { pq_high }),
        _ => None,
    });
    route::land_all(&mut block.shapes, &mut spans, &m89, &|net, gate, x| match (net, gate) {
        ("p" | "q", false) => Some(p8),
        ("x" | "y", false) => Some(xy8),
        ("y", true) => Some(if x < 0 { chc[0] } else { chc[1] }),
        ("x", true) => Some(if x < 0 { chc[1] } else { chc[0] }),
        _ => None,
    });
    route::land_all(&mut block.shapes, &mut spans, &pmos, &|net, gate, x| match (net, gate) {
        ("VDD", false) => Some(vdd_c),
        ("p" | "q", false) => Some(pq_c),
        ("x" | "y", false) => Some(xy_c),
        ("CLK", true) => Some(clk_d),
        ("y", true) => Some(if x < 0 { xd_low } else { xd_high }),
        ("x", true) => Some(if x < 0 { xd_high } else { xd_low }),
        _ => None,
    });

    // crossings: pre in chA, p and q in chB, x and y in chC and again, layers swapped, in chD
    route::cross(&mut block.shapes, &mut spans, "pre_p", "pre_n", pre_low, pre_high, true);
    route::cross(&mut block.shapes, &mut spans, "p", "q", pq_low, pq_high, true);
    route::cross(&mut block.shapes, &mut spans, "x", "y", chc[0], chc[1], true);
    route::cross_mirrored(&mut block.shapes, &mut spans, "y", "x", xd_low, xd_high, false);

    // risers, left then their mirror images
    for side in [-1, 1] {
        let (x, p, pre) = if side < 0 { ("x", "p", "pre_p") } else { ("y", "q", "pre_n") };
        let (x_c, x_d, p_b) = (chc[1], xd_high, pq_high);
        let stops_x = [xy8, x_c, xy_c, x_d];
        route::riser(&mut block.shapes, x, side * RISE_X, &stops_x);
        for y in stops_x {
            spans.reach(x, y, side * RISE_X);
        }
        route::riser(&mut block.shapes, "ltail", side * RISE_TAIL, &[ltail_a, ltail_b]);
        spans.reach("ltail", ltail_a, side * RISE_TAIL);
        spans.reach("ltail", ltail_b, side * RISE_TAIL);
        route::riser(&mut block.shapes, p, side * RISE_P, &[p_b, p8, pq_c]);
        for y in [p_b, p8, pq_c] {
            spans.reach(p, y, side * RISE_P);
        }
        let pre_level = pre_high;
        spans.reach(pre, pre_level, side * RISE_PRE);
        block.ports.push(Port { net: pre.to_string(), layer: Layer::Met2, rect: Rect::new(side * RISE_PRE, pre_level, side * RISE_PRE, pre_level) });
        block.ports.push(Port { net: x.to_string(), layer: Layer::Met2, rect: Rect::new(side * ring_x, xy_c, side * ring_x, xy_c) });
        spans.reach(x, xy_c, side * (ring_x + 200));
    }

    // the clock rises beside the core's rows on both sides, clear of the crossings at the axis,
    // whose two nets it would otherwise meet unequally, and the two risers join at the top edge
    let bar = xd_high + route::MET3 / 2 + 300;
    let top = (bar + route::MET3).max(n_ring_top + WELL);
    for side in [-1, 1] {
        route::riser(&mut block.shapes, "CLK", side * RISE_CLK, &[clk0, clk_d]);
        spans.reach("CLK", clk0, side * RISE_CLK);
        spans.reach("CLK", clk_d, side * RISE_CLK);
        block.shapes.add_net(Layer::Met3, Rect::new(side * RISE_CLK - route::MET3 / 2, clk_d, side * RISE_CLK + route::MET3 / 2, bar + route::MET3), "CLK");
    }
    block.shapes.add_net(Layer::Met3, Rect::new(-RISE_CLK - route::MET3 / 2, bar, RISE_CLK + route::MET3 / 2, bar + route::MET3), "CLK");
    block.ports.push(Port { net: "CLK".to_string(), layer: Layer::Met3, rect: Rect::new(-route::MET3 / 2, bar, route::MET3 / 2, bar + route::MET3) });

    // supplies reach the rings' sides
    let p_ring = Rect::new(-ring_x, 0, ring_x, p_ring_top);
    let n_ring = Rect::new(-ring_x, n_ring_bottom, ring_x, n_ring_top);
    let side_centre = ring_x - ring_width / 2;
    for (net, level) in [("VSS", vss_a), ("VSS", dummy_a), ("VDD", vdd_c)] {
        for side in [-1, 1] {
            spans.reach(net, level, side * side_centre);
            route::via1(&mut block.shapes, net, side * side_centre, level);
        }
    }
    // dummy ties run from each dummy to its own side only
    spans.0.retain(|(net, level, _, _)| !(net == "VSS" && *level == dummy_a));
    for side in [-1i64, 1] {
        let dummy_x = m56
            .iter()
            .filter(|p| p.segment.is_dummy() && (p.cell.diff.x0 < 0) == (side < 0))
            .map(|p| (p.cell.diff.x0 + p.cell.diff.x1) / 2)
            .next()
            .expect("a dummy each side");
        route::track(&mut block.shapes, "VSS", dummy_a, dummy_x, side * side_centre);
    }
    spans.draw(&mut block.shapes);

    let p_sides = route::ring(&mut block.shapes, "VSS", p_ring, false);
    let n_sides = route::ring(&mut block.shapes, "VDD", n_ring, true);
    block.shapes.add(Layer::Nwell, n_ring.grow(WELL));
    block.rings.push(Ring { net: "VSS".to_string(), sides: p_sides });
    block.rings.push(Ring { net: "VDD".to_string(), sides: n_sides });
    for (name, placed) in [("M7", m7), ("M5 M6", m56), ("M8 M9", m89), ("pmos", pmos)] {
        for p in &placed {
            block.shapes.extend(p.cell.shapes.clone());
        }
        block.rows.push(Row { name: name.to_string(), placed });
    }
    block.ports.push(Port { net: "VSS".to_string(), layer: Layer::Met1, rect: Rect::new(-ring_x, 0, ring_x, ring_width) });
    block.ports.push(Port { net: "VDD".to_string(), layer: Layer::Met1, rect: Rect::new(-ring_x, n_ring_top - ring_width, ring_x, n_ring_top) });
    block.outline = Rect::new(-ring_x - WELL, 0, ring_x + WELL, top);
    Ok(block)
}
