use std::f64::consts::FRAC_2_PI;
use std::path::{Path, PathBuf};
use tonelesslatch::design::Comparator;
use tonelesslatch::layout::geometry::{Layer, Rect, Shape, Shapes};
use tonelesslatch::layout::wiring::{self, Conductor, Model};
use tonelesslatch::layout::{draw, Drawn};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
}

fn cell(shapes: Vec<(Layer, Rect, Option<&str>)>) -> Drawn {
    let shapes = Shapes(
        shapes.into_iter().map(|(layer, rect, net)| Shape { layer, rect, net: net.map(str::to_string) }).collect(),
    );
    let bbox = shapes.bbox().expect("shapes");
    Drawn { shapes, pins: Vec::new(), bbox, rows: Vec::new(), rings: Vec::new(), axis: 0 }
}

fn plain() -> Model {
    Model { sidewall: false, shielded_fringe: false, side_overlap: false, ..Model::default() }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-3)
}

fn comparator() -> Drawn {
    let design = Comparator::load(&case("../../designs/comparator.toml")).expect("design");
    draw(&design).expect("layout")
}

#[test]
fn overlapping_rectangles_of_one_net_count_once() {
    // 2 + 2 - 0.5 um2, and the staircase outline has the perimeter of its bounding box
    let drawn = cell(vec![
        (Layer::Met1, Rect::new(0, 0, 2000, 1000), Some("a")),
        (Layer::Met1, Rect::new(1000, 500, 3000, 1500), Some("a")),
    ]);
    let estimate = wiring::estimate(&drawn).expect("estimate");
    let met1 = &estimate.nets["a"][&Conductor::Met1];
    assert!(close(met1.area, 3.5), "area {}", met1.area);
    assert!(close(met1.perimeter, 9.0), "perimeter {}", met1.perimeter);
    let by_hand = (3.5 * 25.78 + 9.0 * 40.57) / 1000.0;
    assert!(close(wiring::net_capacitance(&drawn)["a"], by_hand));
}

#[test]
fn metal_over_another_net_takes_the_overlap_cap_on_both_nets() {
    let drawn = cell(vec![
        (Layer::Li, Rect::new(0, 0, 2000, 2000), Some("b")),
        (Layer::Met1, Rect::new(500, 500, 1500, 1500), Some("a")),
    ]);

    // area over li only
    let estimate = wiring::estimate_with(&drawn, plain()).expect("estimate");
    assert!(close(estimate.pair("a", "b"), 0.1142));
    assert!(close(estimate.pair("b", "a"), 0.1142));
    assert!(close(estimate.total("a").unwrap(), 0.1142 + 4.0 * 40.57 / 1000.0));
    assert!(close(estimate.total("b").unwrap(), 0.1142 + (4.0 * 36.99 + 8.0 * 40.70) / 1000.0));

    // with the fringe of the met1 edges onto the 0.5 um of li beyond them
    let fringe = FRAC_2_PI * (0.02 * 114.20 * 0.5f64).atan();
    let by_hand = (114.20 + 4.0 * 59.50 * fringe) / 1000.0;
    assert!(close(wiring::pair_coupling(&drawn, "a", "b"), by_hand));
    assert!(close(wiring::pair_coupling(&drawn, "b", "a"), by_hand));
}

#[test]
fn metal_over_its_own_net_is_shielded() {
    let drawn = cell(vec![
        (Layer::Li, Rect::new(0, 0, 2000, 2000), Some("a")),
        (Layer::Met1, Rect::new(500, 500, 1500, 1500), Some("a")),
        (Layer::Mcon, Rect::new(900, 900, 1070, 1070), None),
    ]);
    let estimate = wiring::estimate_with(&drawn, plain()).expect("estimate");
    let by_hand = (4.0 * 40.57 + 4.0 * 36.99 + 8.0 * 40.70) / 1000.0;
    assert!(close(estimate.total("a").unwrap(), by_hand));
    assert!(estimate.pairs.is_empty());
}

#[test]
fn sidewall_reaches_exactly_the_halo() {
    let pair_at = |gap: i64| {
        let drawn = cell(vec![
            (Layer::Met1, Rect::new(0, 0, 260, 5000), Some("a")),
            (Layer::Met1, Rect::new(260 + gap, 0, 520 + gap, 5000), Some("b")),
        ]);
        wiring::pair_coupling(&drawn, "a", "b")
    };
    assert!(close(pair_at(140), 44.0 / (0.14 + 0.25) * 5.0 / 1000.0));
    assert!(pair_at(8000) > 0.0);
    assert_eq!(pair_at(8005), 0.0);
}

#[test]
fn untagged_shapes_take_the_net_through_their_cuts() {
    let drawn = cell(vec![
        (Layer::Met1, Rect::new(0, 0, 2000, 400), Some("a")),
        (Layer::Mcon, Rect::new(100, 100, 270, 270), None),
        (Layer::Li, Rect::new(0, 0, 400, 3000), None),
    ]);
    let estimate = wiring::estimate(&drawn).expect("estimate");
    assert!(estimate.nets["a"].contains_key(&Conductor::Li));
}

#[test]
fn a_short_and_a_floating_shape_fail() {
    let short = cell(vec![
        (Layer::Met1, Rect::new(0, 0, 2000, 400), Some("a")),
        (Layer::Met1, Rect::new(1000, 0, 3000, 400), Some("b")),
    ]);
    let error = wiring::estimate(&short).unwrap_err();
    assert!(error.contains("shorted"), "{}", error);

    let floating = cell(vec![
        (Layer::Met1, Rect::new(0, 0, 2000, 400), Some("a")),
        (Layer::Met2, Rect::new(0, 1000, 2000, 1400), None),
    ]);
    let error = wiring::estimate(&floating).unwrap_err();
    assert!(error.contains("no net"), "{}", error);
}

#[test]
#[should_panic(expected = "not a net")]
fn coupling_to_an_unknown_net_panics() {
    let drawn = cell(vec![(Layer::Met1, Rect::new(0, 0, 2000, 400), Some("a"))]);
    wiring::pair_coupling(&drawn, "a", "z");
}

#[test]
fn extracted_netlist_sums_every_capacitor_of_a_net() {
    let totals = wiring::read_extracted(&case("wiring_extracted_good.spice")).expect("netlist");
    assert!(close(totals["a"], 1.75));
    assert!(close(totals["b"], 1.75));
    assert!(close(totals["VSS"], 0.5));
}

#[test]
fn garbled_missing_or_short_extracted_netlists_fail() {
    let error = wiring::read_extracted(&case("wiring_extracted_garbled.spice")).unwrap_err();
    assert!(error.contains("line 4"), "{}", error);
    assert!(wiring::read_extracted(&case("wiring_no_such_netlist.spice")).is_err());

    let drawn = cell(vec![
        (Layer::Li, Rect::new(0, 0, 2000, 2000), Some("b")),
        (Layer::Met1, Rect::new(500, 500, 1500, 1500), Some("a")),
    ]);
    let error = wiring::report(&drawn, Some(&case("wiring_extracted_no_b.spice"))).unwrap_err();
    assert!(error.contains("net b"), "{}", error);
    let table = wiring::report(&drawn, Some(&case("wiring_extracted_good.spice"))).expect("report");
    assert!(table.lines().any(|l| l.starts_with("a ") && l.contains("1.750")), "{}", table);
}

#[test]
fn committed_design_has_mirrored_wiring() {
    let drawn = comparator();
    let totals = wiring::net_capacitance(&drawn);
    for net in ["x", "y", "p", "q", "pre_p", "pre_n", "tail", "ltail", "OUTP", "OUTN"] {
        assert!(totals.get(net).is_some_and(|c| *c > 0.0), "{} has no wiring", net);
    }
    // the halves are mirror images, but the crossings at the axis are not, so the pair budget of 1 %
    let matched = |a: f64, b: f64| (a - b).abs() <= 1e-2 * a.max(b);
    assert!(matched(totals["x"], totals["y"]), "x {} y {}", totals["x"], totals["y"]);
    assert!(matched(totals["p"], totals["q"]), "p {} q {}", totals["p"], totals["q"]);
    let xy = wiring::pair_coupling(&drawn, "x", "y");
    assert!(xy > 0.0 && close(xy, wiring::pair_coupling(&drawn, "y", "x")));
}
