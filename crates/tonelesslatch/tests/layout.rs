use std::path::Path;
use tonelesslatch::design::Comparator;
use tonelesslatch::layout::geometry::{Layer, Rect};
use tonelesslatch::layout::draw;

fn design() -> Comparator {
    Comparator::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../designs/comparator.toml")).expect("design")
}

fn inside(inner: &Rect, outer: &Rect, by: i64) -> bool {
    outer.x0 <= inner.x0 - by && outer.y0 <= inner.y0 - by && outer.x1 >= inner.x1 + by && outer.y1 >= inner.y1 + by
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

#[test]
fn low_threshold_implant_covers_exactly_the_low_threshold_devices() {
    let drawn = draw(&design()).expect("layout");
    let of = |layer: Layer| drawn.shapes.0.iter().filter(move |s| s.layer == layer).map(|s| s.rect).collect::<Vec<_>>();
    let (diffs, lvtn, wells) = (of(Layer::Diff), of(Layer::Lvtn), of(Layer::Nwell));

    // M1, M2, M8, M9 in the nmos row and M10, M11 in the pmos row, each enclosed by 0.18 um
    let covered: Vec<&Rect> = diffs.iter().filter(|d| lvtn.iter().any(|l| inside(d, l, 180))).collect();
    assert_eq!(covered.len(), 6, "low-threshold diffusions: {:?}", covered);
    let in_well = covered.iter().filter(|d| wells.iter().any(|w| inside(d, w, 0))).count();
    assert_eq!(in_well, 2, "the low-threshold pmos pair sits in the n-well");
    for diff in &diffs {
        let partly = lvtn.iter().any(|l| touches(diff, l)) && !covered.contains(&diff);
        assert!(!partly, "diffusion {:?} is only partly under lvtn", diff);
    }
}

#[test]
fn regular_pmos_latch_is_drawn_without_lvtn() {
    // the earlier, regular-threshold latch: only the input pair keeps lvtn
    let mut design = design();
    design.latch.nmos_pair.model = tonelesslatch::design::MosModel::Nfet;
    design.latch.pmos_pair.model = tonelesslatch::design::MosModel::Pfet;
    design.latch.pmos_pair.l = 0.15;
    let drawn = draw(&design).expect("layout");
    let lvtn: Vec<Rect> = drawn.shapes.0.iter().filter(|s| s.layer == Layer::Lvtn).map(|s| s.rect).collect();
    let covered = drawn.shapes.0.iter().filter(|s| s.layer == Layer::Diff && lvtn.iter().any(|l| inside(&s.rect, l, 180))).count();
    assert_eq!(covered, 2);
}
