use super::geometry::{cut_row, nm, Layer, Rect, Shapes};
use crate::circuit::{Device, Kind};
use crate::design::Mos;

// row stack, bottom up, in the orientation of the nmos row
pub const TAP: Rect = Rect { x0: 0, y0: 0, x1: 0, y1: 290 };
pub const SLOT: [(i64, i64); 2] = [(430, 690), (830, 1090)];
pub const DIFF_Y0: i64 = 1270;

const SD_END: i64 = 310;
const SD_MID: i64 = 330;
pub const SD_WIDTHS: (i64, i64) = (SD_END, SD_MID);
const CONTACT: i64 = 170;
const CONTACT_PITCH: i64 = 340;
const MCON_PITCH: i64 = 360;
const ENDCAP: i64 = 130;
const BAR_GAP: i64 = 110;
const BAR_HEIGHT: i64 = 350;
const GATE_CONTACT_GAP: i64 = 240;
pub const IMPLANT: i64 = 125;

/// What a placed transistor offers the router: its nets' met1 bars.
#[derive(Clone, Debug)]
pub struct MosCell {
    pub shapes: Shapes,
    pub bars: Vec<(String, Rect)>,
    pub diff: Rect,
    pub top: i64,
}

pub fn mos_of(device: &Device) -> Mos {
    match &device.kind {
        Kind::Mos(mos) => *mos,
        Kind::Res(_) => panic!("{} is not a transistor", device.name),
    }
}

pub fn diff_width(mos: &Mos) -> i64 {
    let fingers = mos.fingers as i64;
    2 * SD_END + fingers * nm(mos.l) + (fingers - 1) * SD_MID
}

/// Nets of a device that the router must reach (everything but the row's rail).
pub fn pin_nets(device: &Device, rail: &str) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for net in &device.nets[..3] {
        if *net != rail && !nets.iter().any(|n| n == net) {
            nets.push(net.to_string());
        }
    }
    nets
}

/// Draws a transistor with its diffusion starting at `x`, in row coordinates.
/// `reach` lists, per net, the x range that its bars must cover for the vias.
pub fn draw(device: &Device, rail: &str, x: i64, reach: &[(String, i64, i64)]) -> MosCell {
    let mos = mos_of(device);
    let (drain, gate, source) = (device.nets[0], device.nets[1], device.nets[2]);
    let length = nm(mos.l);
    let width = nm(mos.w);
    let fingers = mos.fingers as i64;
    let total = diff_width(&mos);
    let mut shapes = Shapes::default();
    let diff = Rect::new(x, DIFF_Y0, x + total, DIFF_Y0 + width);
    shapes.add(Layer::Diff, diff);

    // gates and the poly bar joining them
    let bar_y0 = diff.y1 + BAR_GAP;
    let bar = Rect::new(diff.x0 + 60, bar_y0, diff.x1 - 60, bar_y0 + BAR_HEIGHT);
    let mut gates = Vec::new();
    for finger in 0..fingers {
        let gx = x + SD_END + finger * (length + SD_MID);
        gates.push(gx);
        shapes.add(Layer::Poly, Rect::new(gx, diff.y0 - ENDCAP, gx + length, bar.y1));
    }
    shapes.add(Layer::Poly, bar);

    // gate contacts
    let contact_y0 = diff.y1 + GATE_CONTACT_GAP;
    let contact_y1 = contact_y0 + CONTACT;
    let cuts = cut_row(bar.x0 + 80, bar.x1 - 80, CONTACT, CONTACT_PITCH);
    for cx in &cuts {
        shapes.add(Layer::Licon, Rect::new(*cx, contact_y0, cx + CONTACT, contact_y1));
    }
    let first = cuts[0];
    let last = cuts[cuts.len() - 1] + CONTACT;
    shapes.add(Layer::Npc, Rect::new(first - 100, contact_y0 - 100, last + 100, contact_y1 + 100));
    let gate_li = Rect::new(first - 80, contact_y0, last + 80, contact_y1);
    shapes.add_net(Layer::Li, gate_li, gate);
    let mcons = cut_row(gate_li.x0, gate_li.x1, CONTACT, MCON_PITCH);
    for mx in &mcons {
        shapes.add(Layer::Mcon, Rect::new(*mx, contact_y0, mx + CONTACT, contact_y1));
    }
    let mut gate_bar = Rect::new(mcons[0] - 60, contact_y0 - 45, mcons[mcons.len() - 1] + CONTACT + 60, contact_y1 + 45);

    // source and drain strips
    let mut strips: Vec<(&str, i64)> = Vec::new();
    for region in 0..=fingers {
        let net = if region % 2 == 0 { source } else { drain };
        let cx = if region == 0 {
            x + SD_END - 80 - CONTACT
        } else {
            gates[(region - 1) as usize] + length + 80
        };
        strips.push((net, cx));
    }
    let rows = cut_row(diff.y0 + 60, diff.y1 - 60, CONTACT, CONTACT_PITCH);
    let strip_top = rows[rows.len() - 1] + CONTACT + 80;
    let mut sd_bars: Vec<(String, Rect)> = Vec::new();
    for (net, cx) in &strips {
        for ry in &rows {
            shapes.add(Layer::Licon, Rect::new(*cx, *ry, cx + CONTACT, ry + CONTACT));
        }
        let bottom = if *net == rail {
            TAP.y0
        } else {
            let slot = if *net == drain { SLOT[1] } else { SLOT[0] };
            let mcon = Rect::new(*cx, slot.0 + 45, cx + CONTACT, slot.0 + 215);
            shapes.add(Layer::Mcon, mcon);
            let span = Rect::new(cx - 60, slot.0, cx + CONTACT + 60, slot.1);
            match sd_bars.iter_mut().find(|(n, _)| n == net) {
                Some((_, bar)) => *bar = bar.union(&span),
                None => sd_bars.push((net.to_string(), span)),
            }
            mcon.y0
        };
        shapes.add_net(Layer::Li, Rect::new(*cx, bottom, cx + CONTACT, strip_top), net);
    }

    // bars reach their via columns
    let mut bars = Vec::new();
    for (net, x0, x1) in reach {
        let widen = |bar: &mut Rect| {
            bar.x0 = bar.x0.min(*x0);
            bar.x1 = bar.x1.max(*x1);
        };
        if net == gate {
            widen(&mut gate_bar);
        }
        for (bar_net, bar) in sd_bars.iter_mut() {
            if bar_net == net {
                widen(bar);
            }
        }
    }
    for (net, bar) in &sd_bars {
        let bar = min_length(*bar);
        shapes.add_net(Layer::Met1, bar, net);
        bars.push((net.clone(), bar));
    }
    let gate_bar = min_length(gate_bar);
    shapes.add_net(Layer::Met1, gate_bar, gate);
    bars.push((gate.to_string(), gate_bar));

    MosCell { shapes, bars, diff, top: gate_bar.y1.max(contact_y1 + 100) }
}

/// met1 area rule: a 0.26 um bar must be at least 0.32 um long
fn min_length(bar: Rect) -> Rect {
    let short = 400 - bar.width();
    if short > 0 {
        let left = (short / 2 / 5) * 5;
        Rect::new(bar.x0 - left, bar.y0, bar.x1 + (short - left), bar.y1)
    } else {
        bar
    }
}
