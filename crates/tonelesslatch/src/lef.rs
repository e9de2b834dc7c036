use crate::circuit::{role, Role, CELL};
use crate::layout::geometry::{Layer, Rect};
use crate::layout::Drawn;
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

fn um(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// The abstract: pins on their met1 rectangles, every other metal shape as an obstruction.
pub fn write(drawn: &Drawn) -> Result<String, String> {
    let mut cell = LefMacro::new(CELL);
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(drawn.bbox.width()), um(drawn.bbox.height())));
    for pin in &drawn.pins {
        let (direction, use_) = match role(&pin.net).ok_or_else(|| format!("the pin {} is no port of the netlist", pin.net))? {
            Role::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Role::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
            Role::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Role::Input => (LefPinDirection::Input, LefPinUse::Signal),
        };
        cell.pins.push(LefPin {
            name: pin.net.clone(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort { class: None, layers: vec![geometries(pin.layer.lef_name().ok_or("a pin off the routing layers")?, &[pin.rect])] }],
            ..Default::default()
        });
    }
    for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3] {
        let rects: Vec<Rect> = drawn
            .shapes
            .0
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .filter(|r| !drawn.pins.iter().any(|p| p.layer == layer && p.rect == *r))
            .collect();
        if !rects.is_empty() {
            cell.obs.push(geometries(layer.lef_name().expect("routing layer"), &rects));
        }
    }
    let mut library = LefLibrary::new();
    library.macros.push(cell);
    library.to_string().map_err(|e| format!("cannot write the LEF: {:?}", e))
}
