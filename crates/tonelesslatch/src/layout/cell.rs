use super::geometry::{cut_row, Layer, Rect, Shapes};
use crate::circuit::{SD_END, SD_MID};
use crate::design::MosModel;

pub const CONTACT: i64 = 170;
const CONTACT_PITCH: i64 = 340;
const STRIP_INSET: i64 = 100;
const ENDCAP: i64 = 130;
const HEAD_GAP: i64 = 240;
const HEAD_POLY: i64 = 80;
const HEAD_HALF: i64 = 135;
pub const PAD_HALF: i64 = 130;
pub const IMPLANT: i64 = 125;
pub const IMPLANT_SIDE: i64 = 310;
pub const LVT_ENCLOSURE: i64 = 180;
/// Diffusion break between segments of a row.
pub const BREAK: i64 = 270;
/// Lowest y of the gate contacts, below the diffusion's lower edge at y = 0.
pub const HEAD_BOTTOM: i64 = -(HEAD_GAP + CONTACT + HEAD_POLY + 20);

/// One diffusion of a row: fingers left to right, each with its gate net and device, and the
/// source or drain net of every strip between and beside them.
#[derive(Clone, Debug)]
pub struct Segment {
    pub model: MosModel,
    pub w: i64,
    pub l: i64,
    pub gates: Vec<String>,
    pub owners: Vec<String>,
    pub strips: Vec<String>,
    /// strips joined to the gate on li
    pub tied: Vec<usize>,
    /// whether the gate contacts carry met1 landings; else the first tied strip lands
    pub gate_lands: bool,
}

impl Segment {
    pub fn new(model: MosModel, w: i64, l: i64, owner: &str, gate: &str, strips: &[&str]) -> Segment {
        let fingers = strips.len() - 1;
        Segment {
            model,
            w,
            l,
            gates: vec![gate.to_string(); fingers],
            owners: vec![owner.to_string(); fingers],
            strips: strips.iter().map(|s| s.to_string()).collect(),
            tied: Vec::new(),
            gate_lands: true,
        }
    }

    /// A one-finger dummy with every terminal on `rail`, landing on its gate contact or on its
    /// left strip.
    pub fn dummy(model: MosModel, w: i64, l: i64, rail: &str, on_gate: bool) -> Segment {
        let mut dummy = Segment::new(model, w, l, "dummy", rail, &[rail, rail]);
        dummy.tied = vec![0, 1];
        dummy.gate_lands = on_gate;
        dummy
    }

    fn strip_lands(&self, index: usize) -> bool {
        !self.tied.contains(&index) || (!self.gate_lands && self.tied.first() == Some(&index))
    }

    pub fn is_dummy(&self) -> bool {
        self.owners.iter().all(|o| o == "dummy")
    }

    pub fn fingers(&self) -> usize {
        self.gates.len()
    }

    pub fn width(&self) -> i64 {
        let fingers = self.fingers() as i64;
        2 * SD_END + fingers * self.l + (fingers - 1) * SD_MID
    }

    /// x of each gate's left edge, from the diffusion's left edge.
    pub fn gate_offsets(&self) -> Vec<i64> {
        (0..self.fingers() as i64).map(|i| SD_END + i * (self.l + SD_MID)).collect()
    }

    /// x of each strip's contact column, from the diffusion's left edge.
    pub fn strip_offsets(&self) -> Vec<i64> {
        let gates = self.gate_offsets();
        let mut offsets = vec![SD_END - STRIP_INSET - CONTACT];
        offsets.extend(gates.iter().map(|g| g + self.l + STRIP_INSET));
        offsets
    }
}

/// A met1 landing of a net: a strip's column over the diffusion, or a gate's pad below it.
#[derive(Clone, Debug, PartialEq)]
pub struct Landing {
    pub net: String,
    pub rect: Rect,
    pub gate: bool,
}

#[derive(Clone, Debug)]
pub struct SegmentCell {
    pub shapes: Shapes,
    pub diff: Rect,
    pub landings: Vec<Landing>,
    /// gate rectangles over the diffusion, with their device
    pub channels: Vec<(String, Rect)>,
    /// strip rectangles of diffusion, with their net
    pub regions: Vec<(String, Rect)>,
}

/// Draws a segment with its diffusion's lower left corner at (x, 0); every gate is contacted at
/// its lower end, and local interconnect stays over the strip it contacts. A dummy's gate and
/// strips are joined on li, so it lands once.
pub fn draw(segment: &Segment, x: i64) -> SegmentCell {
    let mut shapes = Shapes::default();
    let diff = Rect::new(x, 0, x + segment.width(), segment.w);
    shapes.add(Layer::Diff, diff);
    let pmos = segment.model.is_pmos();
    // implants of neighbouring segments overlap across a break, which their spacing rule needs
    let implant = Rect::new(diff.x0 - IMPLANT_SIDE, diff.y0 - IMPLANT, diff.x1 + IMPLANT_SIDE, diff.y1 + IMPLANT);
    shapes.add(if pmos { Layer::Psdm } else { Layer::Nsdm }, implant);
    if segment.model.is_lvt() {
        shapes.add(Layer::Lvtn, diff.grow(LVT_ENCLOSURE));
    }
    let mut landings = Vec::new();
    let mut channels = Vec::new();
    let mut regions = Vec::new();

    // gates and their contacts
    let contact_y1 = -HEAD_GAP;
    let contact_y0 = contact_y1 - CONTACT;
    let half = HEAD_HALF.max(segment.l / 2);
    let mut heads = Vec::new();
    for (offset, (gate, owner)) in segment.gate_offsets().iter().zip(segment.gates.iter().zip(&segment.owners)) {
        let gx = x + offset;
        let centre = gx + segment.l / 2;
        shapes.add(Layer::Poly, Rect::new(gx, contact_y1 + HEAD_POLY, gx + segment.l, segment.w + ENDCAP));
        shapes.add(Layer::Poly, Rect::new(centre - half, contact_y0 - HEAD_POLY, centre + half, contact_y1 + HEAD_POLY));
        let cut = Rect::new(centre - CONTACT / 2, contact_y0, centre - CONTACT / 2 + CONTACT, contact_y1);
        shapes.add(Layer::Licon, cut);
        heads.push((gate.clone(), cut));
        channels.push((owner.clone(), Rect::new(gx, 0, gx + segment.l, segment.w)));
    }
    let first = heads.first().expect("a segment has fingers").1;
    let last = heads.last().expect("a segment has fingers").1;
    shapes.add(Layer::Npc, Rect::new(first.x0 - 100, contact_y0 - 100, last.x1 + 100, contact_y1 + 100));

    // source and drain strips
    let rows = cut_row(STRIP_INSET, segment.w - STRIP_INSET, CONTACT, CONTACT_PITCH);
    let li_y0 = rows[0] - 80;
    let li_y1 = rows[rows.len() - 1] + CONTACT + 80;
    // one contact up to met1 at the strip's outer end keeps met1 off the diffusion
    let mcon_y = li_y1 - CONTACT - 10;
    let strip_x = segment.strip_offsets();
    let gate_x = segment.gate_offsets();
    for (index, (net, offset)) in segment.strips.iter().zip(&strip_x).enumerate() {
        let cx = x + offset;
        for ry in &rows {
            shapes.add(Layer::Licon, Rect::new(cx, *ry, cx + CONTACT, ry + CONTACT));
        }
        shapes.add_net(Layer::Li, Rect::new(cx, li_y0, cx + CONTACT, li_y1), net);
        let left = if index == 0 { diff.x0 } else { x + gate_x[index - 1] + segment.l };
        let right = if index == segment.fingers() { diff.x1 } else { x + gate_x[index] };
        regions.push((net.clone(), Rect::new(left, 0, right, segment.w)));
        if !segment.strip_lands(index) {
            continue;
        }
        shapes.add(Layer::Mcon, Rect::new(cx, mcon_y, cx + CONTACT, mcon_y + CONTACT));
        let mid = cx + CONTACT / 2;
        let rect = Rect::new(mid - PAD_HALF, mcon_y - 60, mid + PAD_HALF, mcon_y + CONTACT + 60);
        shapes.add_net(Layer::Met1, rect, net);
        landings.push(Landing { net: net.clone(), rect, gate: false });
    }

    // gate pads; tied strips join the first gate's pad on li
    for (index, (gate, cut)) in heads.iter().enumerate() {
        let li = Rect::new(cut.x0, contact_y0 - 90, cut.x1, contact_y1 + 80);
        shapes.add_net(Layer::Li, li, gate);
        if index == 0 {
            for strip in &segment.tied {
                let sx = x + strip_x[*strip];
                shapes.add_net(Layer::Li, Rect::new(sx.min(li.x0), li.y0, (sx + CONTACT).max(li.x1), li.y1), gate);
                shapes.add_net(Layer::Li, Rect::new(sx, li.y0, sx + CONTACT, li_y0 + CONTACT), gate);
            }
        }
        if !segment.gate_lands {
            continue;
        }
        shapes.add(Layer::Mcon, *cut);
        let mid = cut.x0 + CONTACT / 2;
        let rect = Rect::new(mid - PAD_HALF, contact_y0 - 60, mid + PAD_HALF, contact_y1 + 60);
        shapes.add_net(Layer::Met1, rect, gate);
        landings.push(Landing { net: gate.clone(), rect, gate: true });
    }

    SegmentCell { shapes, diff, landings, channels, regions }
}
