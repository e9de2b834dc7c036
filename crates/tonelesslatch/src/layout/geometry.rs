/// Layers of the kit, with their GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Urpm,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Urpm => (79, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
        }
    }

    /// Label and pin datatypes of a routing layer.
    pub fn label_pin(self) -> Option<(i16, i16, i16)> {
        match self {
            Layer::Li => Some((67, 5, 16)),
            Layer::Met1 => Some((68, 5, 16)),
            Layer::Met2 => Some((69, 5, 16)),
            Layer::Met3 => Some((70, 5, 16)),
            _ => None,
        }
    }

    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            _ => None,
        }
    }
}

/// A rectangle in nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn mirror_y(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    /// The mirror image about the axis x = 0.
    pub fn mirror_x(&self) -> Rect {
        Rect::new(-self.x1, self.y0, -self.x0, self.y1)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

}

/// A drawn rectangle, with the net it carries where that is known.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, Default)]
pub struct Shapes(pub Vec<Shape>);

impl Shapes {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.0.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.0.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn extend(&mut self, other: Shapes) {
        self.0.extend(other.0);
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Shapes {
        Shapes(self.0.iter().map(|s| Shape { rect: s.rect.shift(dx, dy), ..s.clone() }).collect())
    }

    pub fn mirrored_y(&self) -> Shapes {
        Shapes(self.0.iter().map(|s| Shape { rect: s.rect.mirror_y(), ..s.clone() }).collect())
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.0.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

}

/// Cuts of `size` at `pitch`, centred in the span from `from` to `to`.
pub fn cut_row(from: i64, to: i64, size: i64, pitch: i64) -> Vec<i64> {
    let room = to - from;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / pitch + 1;
    let used = size + (count - 1) * pitch;
    let start = snap(from + (room - used) / 2);
    (0..count).map(|i| start + i * pitch).collect()
}

pub const GRID: i64 = 5;

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}
