use super::cell::{Landing, PAD_HALF};
use super::geometry::{cut_row, Layer, Rect, Shapes};

/// Height and pitch of a met2 track.
pub const TRACK: i64 = 280;
pub const PITCH: i64 = 440;
const VIA1: i64 = 150;
const VIA1_END: i64 = 85;
const VIA2: i64 = 200;
pub const MET3: i64 = 340;
/// Clearance kept around the crossing of a pair at the axis.
pub const CROSSING: i64 = 460;

/// A via1 centred at (x, y), with met1 and met2 pads that meet the enclosure rules alone.
pub fn via1(shapes: &mut Shapes, net: &str, x: i64, y: i64) {
    let half = VIA1 / 2;
    shapes.add(Layer::Via, Rect::new(x - half, y - half, x + half, y + half));
    shapes.add_net(Layer::Met1, Rect::new(x - PAD_HALF, y - half - VIA1_END, x + PAD_HALF, y + half + VIA1_END), net);
    shapes.add_net(Layer::Met2, Rect::new(x - half - VIA1_END, y - TRACK / 2, x + half + VIA1_END, y + TRACK / 2), net);
}

/// A via2 centred at (x, y), with its met2 and met3 pads.
pub fn via2(shapes: &mut Shapes, net: &str, x: i64, y: i64) {
    let half = VIA2 / 2;
    shapes.add(Layer::Via2, Rect::new(x - half, y - half, x + half, y + half));
    shapes.add_net(Layer::Met2, Rect::new(x - half - 85, y - TRACK / 2, x + half + 85, y + TRACK / 2), net);
    shapes.add_net(Layer::Met3, Rect::new(x - MET3 / 2, y - MET3 / 2, x + MET3 / 2, y + MET3 / 2), net);
}

/// A met2 track of `net` centred on y from x0 to x1.
pub fn track(shapes: &mut Shapes, net: &str, y: i64, x0: i64, x1: i64) {
    let (x0, x1) = (x0.min(x1), x0.max(x1));
    shapes.add_net(Layer::Met2, Rect::new(x0 - 160, y - TRACK / 2, x1 + 160, y + TRACK / 2), net);
}

/// A met3 riser of `net` at x from y0 to y1, with a via2 at each of `stops`.
pub fn riser(shapes: &mut Shapes, net: &str, x: i64, stops: &[i64]) {
    let low = *stops.iter().min().expect("a riser has stops");
    let high = *stops.iter().max().expect("a riser has stops");
    shapes.add_net(Layer::Met3, Rect::new(x - MET3 / 2, low - MET3 / 2, x + MET3 / 2, high + MET3 / 2), net);
    for y in stops {
        via2(shapes, net, x, *y);
    }
}

/// Runs a landing's met1 to the track at y and drops a via there; returns the landing's x.
pub fn land(shapes: &mut Shapes, landing: &Landing, y: i64) -> i64 {
    let x = (landing.rect.x0 + landing.rect.x1) / 2;
    let reach = Rect::new(landing.rect.x0, landing.rect.y0.min(y), landing.rect.x1, landing.rect.y1.max(y));
    shapes.add_net(Layer::Met1, reach, &landing.net);
    via1(shapes, &landing.net, x, y);
    x
}

/// The crossing of a pair at the axis x = 0 between the tracks at `low` and `high`. `stair` runs
/// on met2 from `stair_left` on the left to the other track on the right; `jog` runs the other
/// way and drops to met1 under the stair. Swapping the two nets between two crossings gives each
/// net the same length on each layer.
pub fn cross(shapes: &mut Shapes, spans: &mut Spans, stair: &str, jog: &str, low: i64, high: i64, stair_starts_high: bool) {
    cross_right(shapes, stair, jog, low, high, stair_starts_high);
    reach_crossing(spans, stair, jog, low, high, stair_starts_high);
}

/// The mirror image of `cross` with the same nets, for the second crossing of a pair, so that
/// the two nets see the same surroundings at their jogs.
pub fn cross_mirrored(shapes: &mut Shapes, spans: &mut Spans, stair: &str, jog: &str, low: i64, high: i64, stair_starts_high: bool) {
    let mut drawn = Shapes::default();
    cross_right(&mut drawn, stair, jog, low, high, !stair_starts_high);
    shapes.0.extend(drawn.0.into_iter().map(|s| super::geometry::Shape { rect: s.rect.mirror_x(), ..s }));
    reach_crossing(spans, stair, jog, low, high, stair_starts_high);
}

/// The tracks of both nets on each side run to the crossing's ends.
fn reach_crossing(spans: &mut Spans, stair: &str, jog: &str, low: i64, high: i64, stair_starts_high: bool) {
    let (stair_left, stair_right) = if stair_starts_high { (high, low) } else { (low, high) };
    spans.reach(stair, stair_left, -CROSSING);
    spans.reach(jog, stair_right, -CROSSING);
    spans.reach(jog, stair_left, CROSSING);
    spans.reach(stair, stair_right, CROSSING);
}

/// Lands every landing of the placed segments for which `choose` gives a level, and reaches that
/// level's track to it.
pub fn land_all(shapes: &mut Shapes, spans: &mut Spans, placed: &[super::Placed], choose: &dyn Fn(&str, bool, i64) -> Option<i64>) {
    for p in placed {
        for landing in &p.cell.landings {
            let x = (landing.rect.x0 + landing.rect.x1) / 2;
            if let Some(y) = choose(&landing.net, landing.gate, x) {
                land(shapes, landing, y);
                spans.reach(&landing.net, y, x);
            }
        }
    }
}

fn cross_right(shapes: &mut Shapes, stair: &str, jog: &str, low: i64, high: i64, stair_starts_high: bool) {
    let (stair_left, stair_right) = if stair_starts_high { (high, low) } else { (low, high) };
    let (jog_left, jog_right) = (stair_right, stair_left);
    let half = TRACK / 2;
    shapes.add_net(Layer::Met2, Rect::new(-half, low - half, half, high + half), stair);
    track(shapes, stair, stair_left, -CROSSING - 160, 0);
    track(shapes, stair, stair_right, 0, CROSSING + 160);

    // the jog leaves its left track at -CROSSING and reaches its right one at +CROSSING
    via1(shapes, jog, -CROSSING, jog_left);
    via1(shapes, jog, CROSSING, jog_right);
    shapes.add_net(Layer::Met1, Rect::new(-CROSSING - PAD_HALF, jog_left - half, CROSSING + PAD_HALF, jog_left + half), jog);
    shapes.add_net(Layer::Met1, Rect::new(CROSSING - PAD_HALF, low - half, CROSSING + PAD_HALF, high + half), jog);
}

/// Collects the x of every landing and riser of a net on a track, to draw the track once.
#[derive(Clone, Debug, Default)]
pub struct Spans(pub Vec<(String, i64, i64, i64)>);

impl Spans {
    pub fn reach(&mut self, net: &str, y: i64, x: i64) {
        match self.0.iter_mut().find(|(n, level, _, _)| n == net && *level == y) {
            Some(span) => {
                span.2 = span.2.min(x);
                span.3 = span.3.max(x);
            }
            None => self.0.push((net.to_string(), y, x, x)),
        }
    }

    pub fn draw(&self, shapes: &mut Shapes) {
        for (net, y, x0, x1) in &self.0 {
            track(shapes, net, *y, *x0, *x1);
        }
    }
}

/// A closed ring of tap of width 290 nm on the outline `outer`, with contacts, li and met1 all
/// the way round; returns its four sides.
pub fn ring(shapes: &mut Shapes, net: &str, outer: Rect, ntap: bool) -> Vec<Rect> {
    let width = 290;
    let sides = vec![
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width),
        Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x0 + width, outer.y1),
        Rect::new(outer.x1 - width, outer.y0, outer.x1, outer.y1),
    ];
    for (index, side) in sides.iter().enumerate() {
        shapes.add(Layer::Tap, *side);
        shapes.add(if ntap { Layer::Nsdm } else { Layer::Psdm }, side.grow(125));
        shapes.add_net(Layer::Li, *side, net);
        shapes.add_net(Layer::Met1, *side, net);
        let along_x = index < 2;
        let (from, to) = if along_x { (side.x0, side.x1) } else { (side.y0 + width, side.y1 - width) };
        let inset = if along_x { 120 } else { 180 };
        for c in cut_row(from + inset, to - inset, 170, 340) {
            let cut = if along_x { Rect::new(c, side.y0 + 60, c + 170, side.y0 + 230) } else { Rect::new(side.x0 + 60, c, side.x0 + 230, c + 170) };
            shapes.add(Layer::Licon, cut);
        }
        for c in cut_row(from + inset, to - inset, 170, 360) {
            let cut = if along_x { Rect::new(c, side.y0 + 60, c + 170, side.y0 + 230) } else { Rect::new(side.x0 + 60, c, side.x0 + 230, c + 170) };
            shapes.add(Layer::Mcon, cut);
        }
    }
    sides
}
