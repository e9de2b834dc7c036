use super::geometry::{cut_row, nm, Layer, Rect, Shapes};
use crate::design::Resistor;

pub const HEAD: i64 = 2080;
const SLOT_WIDTH: i64 = 190;
const SLOT_LENGTH: i64 = 2000;
const SLOT_PITCH: i64 = 710;
const CONTACT: i64 = 170;
const MCON_PITCH: i64 = 360;
pub const MARKER: i64 = 200;

/// A drawn poly resistor: its two head bars in met1 (r0 at the top, r1 at the bottom).
#[derive(Clone, Debug)]
pub struct ResCell {
    pub shapes: Shapes,
    pub poly: Rect,
    pub top: Rect,
    pub bottom: Rect,
}

pub fn length(res: &Resistor) -> i64 {
    nm(res.l) + 2 * HEAD
}

/// Draws a vertical resistor with its poly starting at (`x`, `y`); markers and implants
/// are left to the caller, so that neighbours share them.
pub fn draw(res: &Resistor, x: i64, y: i64, top_net: &str, bottom_net: &str) -> ResCell {
    let width = nm(res.model.width());
    let body = nm(res.l);
    let poly = Rect::new(x, y, x + width, y + body + 2 * HEAD);
    let mut shapes = Shapes::default();
    shapes.add(Layer::Poly, poly);
    shapes.add(Layer::PolyRes, Rect::new(poly.x0, y + HEAD, poly.x1, y + HEAD + body));
    shapes.add(Layer::Npc, poly.grow(95));

    let edge = 255.min((width - SLOT_WIDTH) / 2);
    let slots = cut_row(poly.x0 + edge, poly.x1 - edge, SLOT_WIDTH, SLOT_PITCH);
    let mut heads = Vec::new();
    for (slot_y0, slot_y1, li_y0, li_y1, net) in [
        (y + HEAD - SLOT_LENGTH, y + HEAD, poly.y0, y + HEAD + 80, bottom_net),
        (poly.y1 - HEAD, poly.y1 - HEAD + SLOT_LENGTH, poly.y1 - HEAD - 80, poly.y1, top_net),
    ] {
        for sx in &slots {
            shapes.add(Layer::Licon, Rect::new(*sx, slot_y0, sx + SLOT_WIDTH, slot_y1));
        }
        shapes.add_net(Layer::Li, Rect::new(poly.x0, li_y0, poly.x1, li_y1), net);
        let columns = cut_row(poly.x0 + 60, poly.x1 - 60, CONTACT, MCON_PITCH);
        let rows = cut_row(slot_y0 + 10, slot_y1 - 10, CONTACT, MCON_PITCH);
        for mx in &columns {
            for my in &rows {
                shapes.add(Layer::Mcon, Rect::new(*mx, *my, mx + CONTACT, my + CONTACT));
            }
        }
        let head = Rect::new(
            columns[0] - 30,
            rows[0] - 60,
            columns[columns.len() - 1] + CONTACT + 30,
            rows[rows.len() - 1] + CONTACT + 60,
        );
        shapes.add_net(Layer::Met1, head, net);
        heads.push(head);
    }
    ResCell { shapes, poly, bottom: heads[0], top: heads[1] }
}

pub fn marker(poly: Rect) -> Rect {
    poly.grow(MARKER)
}
