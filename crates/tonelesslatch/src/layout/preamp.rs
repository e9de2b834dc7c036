use super::cell::{Segment, BREAK, HEAD_BOTTOM};
use super::core::{alternate, interleaved_half, AXIS_GAP, RISE_PRE};
use super::geometry::{nm, snap, Layer, Rect, Shapes};
use super::output::tap_strip;
use super::resistor;
use super::route::{self, Spans, PITCH};
use super::{mirror_half, mirror_shapes, place_left, Block, LayoutError, Placed, Port, Row};
use crate::design::Preamp;

const GROUP_GAP: i64 = 500;
const TAP: i64 = 290;
const STRAP: i64 = 600;
const RISE_TAIL: i64 = 2000;
const LOAD_GAP: i64 = 800;
const CAP_GAP: i64 = 700;

/// The preamp below the latch core, its top edge at y = 0 under the core's P+ ring. The loads
/// stand beside the core (`half_width` is its half width) and move out past `keep_out`, the output
/// stage above them, when they are too long to end below it. Returns the block and the x of its
/// ground straps, which the top level joins to the core's ring.
pub fn draw(preamp: &Preamp, half_width: i64, keep_out: Option<Rect>) -> Result<(Block, i64), LayoutError> {
    let mut block = Block::default();
    let mut spans = Spans::default();
    let pair = &preamp.input_pair;
    let bias = &preamp.bias;
    let band = &preamp.band_limit;

    // IBIAS under the ring, then the tail row with its gates up
    let ibias = -300 - 160;
    let bias_y = ibias - (-HEAD_BOTTOM - 185) - nm(bias.w);
    let copies = preamp.tail_copies;
    let (left_copies, right_copies) = (copies / 2, copies - copies / 2);
    let m3 = |fingers: u32| Segment::new(bias.model, nm(bias.w), nm(bias.l), "M3", "IBIAS", &alternate(fingers, "VSS", "tail"));
    let mut m4 = Segment::new(bias.model, nm(bias.w), nm(bias.l), "M4", "IBIAS", &["VSS", "IBIAS"]);
    m4.tied = vec![1];
    let dummy = |on_gate| Segment::dummy(bias.model, nm(bias.w), nm(bias.l), "VSS", on_gate);
    let m4_x = snap(-m4.width() / 2);
    let mut tail_row = vec![Placed::at(&m4, m4_x, bias_y, true)];
    if left_copies > 0 {
        tail_row.extend(place_left(&[dummy(false), m3(left_copies)], m4_x - BREAK, bias_y, true, BREAK));
    } else {
        tail_row.extend(place_left(&[dummy(false)], m4_x - BREAK, bias_y, true, BREAK));
    }
    let right: Vec<Placed> = place_left(&[m3(right_copies), dummy(false)].iter().rev().cloned().collect::<Vec<_>>(), m4_x - BREAK, bias_y, true, BREAK)
        .iter()
        .map(Placed::mirrored_plain)
        .collect();
    tail_row.extend(right);

    // middle channel: the tail row's sources and drains above, the input pair's below
    let upper = [bias_y - 340, bias_y - 340 - PITCH];
    let (vss_m, tail_u) = (upper[0], upper[1]);
    let lower: Vec<i64> = (0..4).map(|i| tail_u - PITCH - GROUP_GAP - i * PITCH).collect();
    let (pre_high, pre_low, tail_l, vss_d) = (lower[0], lower[1], lower[2], lower[3]);
    let pair_y1 = vss_d - 340;
    let pair_y = pair_y1 - nm(pair.w);

    let tail_half = tail_row.iter().map(|p| p.cell.diff.x0.abs().max(p.cell.diff.x1.abs())).max().expect("a row");

    // input pair, gates down onto INP and INN
    let half = interleaved_half(pair, ("M2", "pre_p", "INN"), ("M1", "pre_n", "INP"), "tail");
    let left = place_left(&[Segment::dummy(pair.model, nm(pair.w), nm(pair.l), "VSS", false), half], -AXIS_GAP, pair_y, false, BREAK);
    let pair_row = [left.clone(), mirror_half(&left)].concat();
    let in_high = pair_y - (-HEAD_BOTTOM - 185);
    let in_low = in_high - PITCH;
    let ptap = Rect::new(0, in_low - 300 - TAP, 0, in_low - 300);

    route::land_all(&mut block.shapes, &mut spans, &tail_row, &|net, gate, _| match (net, gate) {
        ("IBIAS", true) => Some(ibias),
        ("VSS", false) => Some(vss_m),
        ("tail", false) => Some(tail_u),
        _ => None,
    });
    route::land_all(&mut block.shapes, &mut spans, &pair_row, &|net, gate, x| match (net, gate) {
        ("VSS", false) => Some(vss_d),
        ("tail", false) => Some(tail_l),
        ("pre_p", false) => Some(if x < 0 { pre_high } else { pre_low }),
        ("pre_n", false) => Some(if x < 0 { pre_low } else { pre_high }),
        ("INN", true) => Some(if x < 0 { in_high } else { in_low }),
        ("INP", true) => Some(if x < 0 { in_low } else { in_high }),
        _ => None,
    });

    // crossings of the outputs and the inputs; the core crosses the outputs again with the
    // layers swapped
    route::cross_mirrored(&mut block.shapes, &mut spans, "pre_n", "pre_p", pre_low, pre_high, false);
    route::cross(&mut block.shapes, &mut spans, "INN", "INP", in_low, in_high, true);

    // the tail's two levels, and the outputs' risers to the core
    for side in [-1, 1] {
        route::riser(&mut block.shapes, "tail", side * RISE_TAIL, &[tail_l, tail_u]);
        spans.reach("tail", tail_l, side * RISE_TAIL);
        spans.reach("tail", tail_u, side * RISE_TAIL);
        let pre = if side < 0 { "pre_p" } else { "pre_n" };
        spans.reach(pre, pre_high, side * RISE_PRE);
        block.ports.push(Port { net: pre.to_string(), layer: Layer::Met2, rect: Rect::new(side * RISE_PRE, pre_high, side * RISE_PRE, pre_high) });
    }

    // supply straps beside the rows join the middle channel's ground levels to the bottom tap
    let pair_half = pair_row.iter().map(|p| p.cell.diff.x1.abs().max(p.cell.diff.x0.abs())).max().expect("a row");
    let strap_x = tail_half.max(pair_half) + STRAP;
    for side in [-1, 1] {
        let x = side * strap_x;
        for level in [vss_m, vss_d] {
            route::via1(&mut block.shapes, "VSS", x, level);
            spans.reach("VSS", level, x);
        }
        block.shapes.add_net(Layer::Met1, Rect::new(x - 130, ptap.y0, x + 130, 290), "VSS");
    }

    // band-limit capacitors beside the straps, gates down on the outputs' high level, sources
    // and drains tied to the strap above them
    let cap = Segment::new(band.model, nm(band.w), nm(band.l), "C2", "pre_p", &["VSS", "VSS"]);
    let cap_x = -strap_x - CAP_GAP - cap.width();
    let cap_left = Placed::at(&cap, cap_x, pre_high - HEAD_BOTTOM - 185, false);
    let tie_y = cap_left.cell.diff.y1 + 300;
    let mut tie = Shapes::default();
    for landing in &cap_left.cell.landings {
        let x = (landing.rect.x0 + landing.rect.x1) / 2;
        if landing.gate {
            route::land(&mut tie, landing, pre_high);
            spans.reach("pre_p", pre_high, x);
            spans.reach("pre_n", pre_high, -x);
        } else {
            let r = landing.rect;
            tie.add_net(Layer::Met1, Rect::new(r.x0, r.y0, r.x1, tie_y + 130), "VSS");
        }
    }
    tie.add_net(Layer::Met1, Rect::new(cap_x, tie_y - 130, -strap_x + 130, tie_y + 130), "VSS");
    block.shapes.extend(mirror_shapes(&tie));
    block.shapes.extend(tie);
    let caps = vec![cap_left.clone(), cap_left.mirrored()];

    // loads beside the capacitors, lower heads on the outputs' high level
    let res = preamp.load;
    let width = nm(res.model.width());
    let mut load_x = half_width.max(-cap_x + LOAD_GAP) + resistor::MARKER;
    let cell = resistor::draw(&res, -load_x - width, 0, "VDD", "pre_p");
    let shift = pre_high - (cell.bottom.y0 + cell.bottom.y1) / 2;
    let top = cell.poly.y1 + shift + resistor::MARKER;
    if let Some(out) = keep_out {
        if top + LOAD_GAP > out.y0 {
            load_x = load_x.max(-out.x0 + LOAD_GAP + resistor::MARKER);
        }
    }
    let cell = resistor::draw(&res, -load_x - width, shift, "VDD", "pre_p");
    let head_x = (cell.bottom.x0 + cell.bottom.x1) / 2;
    route::via1(&mut block.shapes, "pre_p", head_x, pre_high);
    spans.reach("pre_p", pre_high, head_x);
    let mut loads = cell.shapes.clone();
    loads.add(Layer::Urpm, resistor::marker(cell.poly));
    loads.add(Layer::Psdm, resistor::marker(cell.poly));
    let mut mirrored_loads = super::mirror_shapes(&loads);
    mirrored_loads.0.extend(loads.0);
    block.shapes.extend(mirrored_loads);
    // the pre_n head's via on the right, the mirror image of pre_p's
    route::via1(&mut block.shapes, "pre_n", -head_x, pre_high);
    spans.reach("pre_n", pre_high, -head_x);
    block.ports.push(Port { net: "VDD".to_string(), layer: Layer::Met1, rect: cell.top });
    block.ports.push(Port { net: "VDD".to_string(), layer: Layer::Met1, rect: cell.top.mirror_x() });

    // pins run out to the edges on their tracks
    let edge = load_x + width + resistor::MARKER + 400;
    spans.reach("INN", in_high, -edge);
    spans.reach("INP", in_high, edge);
    spans.reach("IBIAS", ibias, -edge);
    spans.draw(&mut block.shapes);
    let ptap = Rect::new(-edge, ptap.y0, edge, ptap.y1);
    tap_strip(&mut block.shapes, "VSS", ptap, false);
    for (net, level, side) in [("INN", in_high, -1), ("INP", in_high, 1), ("IBIAS", ibias, -1)] {
        let x = side * edge;
        block.ports.push(Port { net: net.to_string(), layer: Layer::Met2, rect: Rect::new(x.min(x - side * 800), level - 140, x.max(x - side * 800), level + 140) });
    }
    block.ports.push(Port { net: "VSS".to_string(), layer: Layer::Met1, rect: ptap });

    for (name, placed) in [("M3 M4", tail_row), ("C1 C2", caps), ("M1 M2", pair_row)] {
        for p in &placed {
            block.shapes.extend(p.cell.shapes.clone());
        }
        block.rows.push(Row { name: name.to_string(), placed });
    }
    block.outline = Rect::new(-edge, ptap.y0, edge, 0);
    Ok((block, strap_x))
}
