use std::path::Path;
use tonelesslatch::design::{Comparator, MosModel};
use tonelesslatch::layout::geometry::{Layer, Rect};
use tonelesslatch::layout::{draw, partner, wiring, Drawn, Placed, Row};

fn design() -> Comparator {
    Comparator::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../designs/comparator.toml")).expect("design")
}

fn inside(inner: &Rect, outer: &Rect, by: i64) -> bool {
    outer.x0 <= inner.x0 - by && outer.y0 <= inner.y0 - by && outer.x1 >= inner.x1 + by && outer.y1 >= inner.y1 + by
}

fn row<'a>(drawn: &'a Drawn, name: &str) -> &'a Row {
    drawn.rows.iter().find(|r| r.name == name).unwrap_or_else(|| panic!("no row {}", name))
}

fn placed(drawn: &Drawn) -> impl Iterator<Item = &Placed> {
    drawn.rows.iter().flat_map(|r| &r.placed)
}

/// Gate area and its first moment in x of one device, over every finger it owns.
fn centroid(drawn: &Drawn, device: &str) -> f64 {
    let (mut area, mut moment) = (0.0, 0.0);
    for (owner, gate) in placed(drawn).flat_map(|p| &p.cell.channels) {
        if owner == device {
            let a = (gate.width() * gate.height()) as f64;
            area += a;
            moment += a * (gate.x0 + gate.x1) as f64 / 2.0;
        }
    }
    assert!(area > 0.0, "{} has no gate", device);
    moment / area
}

fn diffusion_area(drawn: &Drawn, net: &str) -> i64 {
    placed(drawn).flat_map(|p| &p.cell.regions).filter(|(n, _)| n == net).map(|(_, r)| r.width() * r.height()).sum()
}

#[test]
fn gate_centroids_of_each_interleaved_pair_coincide() {
    let drawn = draw(&design()).expect("layout");
    for (a, b) in [("M1", "M2"), ("M5", "M6")] {
        let (ca, cb) = (centroid(&drawn, a), centroid(&drawn, b));
        assert!((ca - cb).abs() <= 5.0, "{} at {} nm and {} at {} nm", a, ca, b, cb);
    }
}

#[test]
fn interleaved_halves_are_mirror_images_with_the_pair_exchanged() {
    let drawn = draw(&design()).expect("layout");
    for name in ["M1 M2", "M5 M6"] {
        let fingers: Vec<(String, i64)> = row(&drawn, name)
            .placed
            .iter()
            .flat_map(|p| &p.cell.channels)
            .map(|(owner, r)| (owner.clone(), (r.x0 + r.x1) / 2 - drawn.axis))
            .collect();
        for (owner, x) in &fingers {
            let image = fingers.iter().find(|(_, other)| (other + x).abs() <= 5);
            assert_eq!(image.map(|(o, _)| o.clone()), Some(partner(owner)), "{}: finger of {} at {} nm", name, owner, x);
        }
        // each half runs A B B A from its outer end, so both row ends sit on drains of different devices
        let strips: Vec<&String> = row(&drawn, name).placed.iter().filter(|p| !p.segment.is_dummy()).flat_map(|p| [p.segment.strips.first(), p.segment.strips.last()]).flatten().collect();
        assert_ne!(strips.first(), strips.last(), "{}: both row ends on one drain", name);
    }
}

#[test]
fn the_two_drains_of_each_pair_have_equal_diffusion_area() {
    let drawn = draw(&design()).expect("layout");
    for (a, b) in [("pre_p", "pre_n"), ("p", "q"), ("x", "y"), ("OUTP", "OUTN")] {
        let (da, db) = (diffusion_area(&drawn, a), diffusion_area(&drawn, b));
        assert!(da > 0 && da == db, "{} {} nm2 against {} {} nm2", a, da, b, db);
    }
}

#[test]
fn dummies_sit_at_both_ends_of_every_matched_row_with_every_terminal_on_vss() {
    let drawn = draw(&design()).expect("layout");
    for name in ["M1 M2", "M3 M4", "M5 M6"] {
        let mut segments: Vec<&Placed> = row(&drawn, name).placed.iter().collect();
        segments.sort_by_key(|p| p.cell.diff.x0);
        for end in [segments[0], segments[segments.len() - 1]] {
            let s = &end.segment;
            assert!(s.is_dummy(), "{}: the segment at {} nm is not a dummy", name, end.cell.diff.x0);
            assert!(s.gates.iter().chain(&s.strips).all(|n| n == "VSS"), "{}: dummy terminals {:?} {:?}", name, s.gates, s.strips);
        }
        // each dummy on a diffusion of its own
        for dummy in segments.iter().filter(|p| p.segment.is_dummy()) {
            for other in segments.iter().filter(|p| !p.segment.is_dummy()) {
                assert!(!dummy.cell.diff.overlaps(&other.cell.diff.grow(269)), "{}: dummy shares a diffusion", name);
            }
        }
        assert_eq!(segments.iter().filter(|p| p.segment.is_dummy()).count(), 2, "{}", name);
    }
}

#[test]
fn each_ring_is_closed_in_tap_contact_and_metal() {
    let drawn = draw(&design()).expect("layout");
    assert_eq!(drawn.rings.len(), 2);
    for ring in &drawn.rings {
        let sides = &ring.sides;
        assert_eq!(sides.len(), 4);
        let (bottom, top, left, right) = (sides[0], sides[1], sides[2], sides[3]);
        for (a, b) in [(bottom, left), (bottom, right), (top, left), (top, right)] {
            assert!(a.overlaps(&b), "{} ring: sides {:?} and {:?} do not meet", ring.net, a, b);
        }
        for side in sides {
            for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
                let covered = drawn.shapes.0.iter().any(|s| s.layer == layer && s.rect == *side && (layer == Layer::Tap || s.net.as_deref() == Some(ring.net.as_str())));
                assert!(covered, "{} ring: side {:?} has no {:?}", ring.net, side, layer);
            }
            for cut in [Layer::Licon, Layer::Mcon] {
                let cuts = drawn.shapes.0.iter().filter(|s| s.layer == cut && inside(&s.rect, side, 0)).count();
                assert!(cuts > 0, "{} ring: side {:?} has no {:?}", ring.net, side, cut);
            }
        }
    }
}

#[test]
fn the_rings_hold_the_latch_devices_and_the_well_holds_only_the_pmos() {
    let drawn = draw(&design()).expect("layout");
    let outer = |net: &str| {
        let ring = drawn.rings.iter().find(|r| r.net == net).expect("ring");
        ring.sides.iter().copied().reduce(|a, b| a.union(&b)).expect("sides")
    };
    let (p_ring, n_ring) = (outer("VSS"), outer("VDD"));
    for name in ["M7", "M5 M6", "M8 M9"] {
        for p in &row(&drawn, name).placed {
            assert!(inside(&p.cell.diff, &p_ring, 290), "{}: {:?} is outside the P+ ring", name, p.cell.diff);
        }
    }
    for p in &row(&drawn, "pmos").placed {
        assert!(inside(&p.cell.diff, &n_ring, 290), "{:?} is outside the N+ ring", p.cell.diff);
        assert!(p.segment.model.is_pmos());
    }
    let owners: Vec<&String> = row(&drawn, "pmos").placed.iter().flat_map(|p| &p.segment.owners).collect();
    for device in ["M10", "M11", "M12", "M13", "M14", "M15"] {
        assert!(owners.iter().any(|o| *o == device), "{} is not in the latch's well", device);
    }
}

#[test]
fn low_threshold_implant_covers_exactly_the_low_threshold_devices() {
    let drawn = draw(&design()).expect("layout");
    let lvtn: Vec<Rect> = drawn.shapes.0.iter().filter(|s| s.layer == Layer::Lvtn).map(|s| s.rect).collect();
    for p in placed(&drawn) {
        let covered = lvtn.iter().any(|l| inside(&p.cell.diff, l, 180));
        let touched = lvtn.iter().any(|l| l.overlaps(&p.cell.diff));
        assert_eq!(covered, p.segment.model.is_lvt(), "{:?} at {:?}", p.segment.owners, p.cell.diff);
        assert_eq!(touched, covered, "{:?} is only partly under lvtn", p.segment.owners);
    }
}

#[test]
fn regular_pmos_latch_is_drawn_without_lvtn() {
    let mut design = design();
    design.latch.nmos_pair.model = MosModel::Nfet;
    design.latch.pmos_pair.model = MosModel::Pfet;
    design.latch.pmos_pair.l = 0.15;
    let drawn = draw(&design).expect("layout");
    let lvtn: Vec<Rect> = drawn.shapes.0.iter().filter(|s| s.layer == Layer::Lvtn).map(|s| s.rect).collect();
    let covered: Vec<&Placed> = placed(&drawn).filter(|p| lvtn.iter().any(|l| inside(&p.cell.diff, l, 180))).collect();
    assert!(covered.iter().all(|p| p.segment.owners.iter().all(|o| ["M1", "M2", "dummy"].contains(&o.as_str()))));
    assert_eq!(covered.len(), 4, "the input pair's two halves and their dummies");
}

#[test]
fn an_input_pair_of_six_fingers_is_refused() {
    let mut design = design();
    design.latch.input_pair.fingers = 6;
    let error = draw(&design).expect_err("six fingers a side");
    assert!(error.to_string().contains("multiple of four"), "{}", error);
}

/// Whether signoff/pending lists a failing case of this file as a miss.
fn listed_miss(name: &str) -> bool {
    let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../signoff/pending")).expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(&format!("misses:{}", name)))
}

#[test]
fn each_pair_of_nets_carries_wiring_within_one_percent() {
    let estimate = wiring::estimate(&draw(&design()).expect("layout")).expect("estimate");
    let mut apart = Vec::new();
    for (a, b) in [("x", "y"), ("p", "q"), ("pre_p", "pre_n"), ("OUTP", "OUTN"), ("INN", "INP")] {
        let (ca, cb) = (estimate.total(a).expect("net"), estimate.total(b).expect("net"));
        if (ca - cb).abs() > 0.01 * ca.max(cb) {
            apart.push(format!("{} {:.3} fF against {} {:.3} fF", a, ca, b, cb));
        }
    }
    let listed = listed_miss("each_pair_of_nets_carries_wiring_within_one_percent");
    assert!(apart.is_empty() || listed, "{}", apart.join("; "));
    assert!(!apart.is_empty() || !listed, "every pair is within 1 %, so its misses row must go");
    if !apart.is_empty() {
        eprintln!("listed miss: {}", apart.join("; "));
    }
}
