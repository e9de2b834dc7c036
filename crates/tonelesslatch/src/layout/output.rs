use super::cell::{Segment, HEAD_BOTTOM};
use super::core::alternate;
use super::geometry::{cut_row, nm, Layer, Rect, Shapes};
use super::route::{self, Spans};
use super::{Block, LayoutError, Placed, Port, Row};
use crate::design::OutputStage;

const TAP: i64 = 290;
const WELL: i64 = 180;
const EDGE: i64 = 600;

/// A tap strip of `net` with its contacts, li and met1.
pub fn tap_strip(shapes: &mut Shapes, net: &str, rect: Rect, ntap: bool) {
    shapes.add(Layer::Tap, rect);
    shapes.add(if ntap { Layer::Nsdm } else { Layer::Psdm }, rect.grow(125));
    shapes.add_net(Layer::Li, rect, net);
    shapes.add_net(Layer::Met1, rect, net);
    let y0 = (rect.y0 + rect.y1) / 2 - 85;
    for c in cut_row(rect.x0 + 120, rect.x1 - 120, 170, 340) {
        shapes.add(Layer::Licon, Rect::new(c, y0, c + 170, y0 + 170));
    }
    for c in cut_row(rect.x0 + 60, rect.x1 - 60, 170, 360) {
        shapes.add(Layer::Mcon, Rect::new(c, y0, c + 170, y0 + 170));
    }
}

/// The inverter that X drives, left of the axis; its gate level is y = 0 and its inner edge, where
/// X arrives on met2, is x = 0. The nmos sits below the gates and the pmos above, in its own well.
pub fn draw(outputs: &OutputStage) -> Result<Block, LayoutError> {
    if outputs.nmos.l != outputs.pmos.l {
        return Err(LayoutError("the output nmos and pmos share their gate contacts and must have one length".to_string()));
    }
    let mut block = Block::default();
    let mut spans = Spans::default();
    let nmos = Segment::new(outputs.nmos.model, nm(outputs.nmos.w), nm(outputs.nmos.l), "M16", "x", &alternate(outputs.nmos.fingers, "VSS", "OUTP"));
    let pmos = Segment::new(outputs.pmos.model, nm(outputs.pmos.w), nm(outputs.pmos.l), "M17", "x", &alternate(outputs.pmos.fingers, "VDD", "OUTP"));
    let width = nmos.width().max(pmos.width());
    let x0 = -EDGE - width;
    let gate_pad = -HEAD_BOTTOM - 185;
    let n = Placed::at(&nmos, x0, -gate_pad - nmos.w, true);
    let p = Placed::at(&pmos, x0, gate_pad, false);

    // levels: outputs beside each device, taps beyond them
    let out_low = n.cell.diff.y0 - 340;
    let out_high = p.cell.diff.y1 + 340;
    let ptap = Rect::new(x0 - EDGE, out_low - 300 - TAP, 0, out_low - 300);
    let ntap = Rect::new(x0 - EDGE, out_high + 300, 0, out_high + 300 + TAP);
    for placed in [&n, &p] {
        for landing in &placed.cell.landings {
            let x = (landing.rect.x0 + landing.rect.x1) / 2;
            match (landing.net.as_str(), landing.gate) {
                ("x", true) => {
                    route::land(&mut block.shapes, landing, 0);
                    spans.reach("x", 0, x);
                }
                ("OUTP", false) => {
                    let y = if placed.segment.model.is_pmos() { out_high } else { out_low };
                    route::land(&mut block.shapes, landing, y);
                    spans.reach("OUTP", y, x);
                }
                ("VSS", false) => block.shapes.add_net(Layer::Met1, Rect::new(landing.rect.x0, ptap.y0, landing.rect.x1, landing.rect.y1), "VSS"),
                ("VDD", false) => block.shapes.add_net(Layer::Met1, Rect::new(landing.rect.x0, landing.rect.y0, landing.rect.x1, ntap.y1), "VDD"),
                _ => {}
            }
        }
    }

    // the two outputs joined by met1 at the outer edge, the gates reached from the inner edge
    let join = x0 - EDGE / 2;
    for y in [out_low, out_high] {
        route::via1(&mut block.shapes, "OUTP", join, y);
        spans.reach("OUTP", y, join);
    }
    block.shapes.add_net(Layer::Met1, Rect::new(join - 130, out_low, join + 130, out_high), "OUTP");
    spans.reach("x", 0, 0);
    spans.draw(&mut block.shapes);
    tap_strip(&mut block.shapes, "VSS", ptap, false);
    tap_strip(&mut block.shapes, "VDD", ntap, true);
    let well = Rect::new(ntap.x0 - WELL, p.cell.diff.y0 - WELL, ntap.x1 + WELL, ntap.y1 + WELL);
    block.shapes.add(Layer::Nwell, well);

    for placed in [&n, &p] {
        block.shapes.extend(placed.cell.shapes.clone());
    }
    block.rows.push(Row { name: "outputs".to_string(), placed: vec![n, p] });
    block.ports.push(Port { net: "OUTP".to_string(), layer: Layer::Met2, rect: Rect::new(join, out_low - 140, join, out_low + 140) });
    block.ports.push(Port { net: "VSS".to_string(), layer: Layer::Met1, rect: ptap });
    block.ports.push(Port { net: "VDD".to_string(), layer: Layer::Met1, rect: ntap });
    block.outline = Rect::new(ptap.x0, ptap.y0, 0, well.y1);
    Ok(block)
}
