use std::fs;
use std::path::{Path, PathBuf};
use tonelesslatch::design::Comparator;
use tonelesslatch::limits::Limits;
use tonelesslatch::predict::Prediction;
use tonelesslatch::size::{accept, binding_rows, broken_rules, held_points, run, search, worst_of, Binding, Choice, Evaluation, Problem, Sized};
use tonelesslatch::tables::Tables;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn latch_pairs() -> Vec<Choice> {
    vec![
        Choice { name: "latch.nmos_pair.fingers", options: vec![4.0, 8.0] },
        Choice { name: "latch.pmos_pair.fingers", options: vec![4.0, 8.0] },
    ]
}

/// A file that the command must leave as it is.
fn sentinel(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("size_{}_{}.toml", name, std::process::id()));
    fs::write(&path, "untouched\n").unwrap();
    path
}

fn committed() -> Comparator {
    Comparator::load(&root().join("designs/comparator.toml")).unwrap()
}

/// The committed design with output inverters whose trip point lies below the balance level.
fn low_trip() -> Comparator {
    let mut design = committed();
    design.outputs.nmos.fingers = 3;
    design.outputs.pmos.fingers = 2;
    design
}

fn rows(tau: f64, current: f64) -> Vec<Binding> {
    vec![
        Binding { name: "tau_reg".into(), limit: tau },
        Binding { name: "delay_1mv".into(), limit: 1e6 },
        Binding { name: "supply_current".into(), limit: current },
        Binding { name: "offset_sigma".into(), limit: 1e6 },
    ]
}

fn prediction(corner: &str, tau_ps: f64) -> Prediction {
    let mut p = Prediction { corner: corner.to_string(), vcm: 0.9, a1: 5.0, v_out: 1.4, tail_headroom: 0.1, v_trip: 0.6, ..Default::default() };
    p.regeneration.tau = tau_ps * 1e-12;
    p.regeneration.v_x = 0.8;
    p
}

#[test]
fn a_limits_file_without_a_binding_row_fails() {
    let limits = Limits::load(&case("size_no_current_row.limits.toml")).unwrap();
    assert!(binding_rows(&limits).unwrap_err().contains("no binding row 'supply_current'"));
    let out = sentinel("norow");
    let error = run(&case("size_no_current_row.limits.toml"), &root().join("tables"), &root().join("designs/comparator.toml"), &out, &latch_pairs(), false).unwrap_err();
    assert!(error.contains("supply_current"), "{}", error);
    assert_eq!(fs::read_to_string(&out).unwrap(), "untouched\n");
}

#[test]
fn a_corner_missing_from_the_tables_fails() {
    let out = sentinel("corner");
    let error = run(&case("size_corner_not_tabulated.limits.toml"), &root().join("tables"), &root().join("designs/comparator.toml"), &out, &latch_pairs(), false).unwrap_err();
    assert!(error.contains("no corner ss_extra"), "{}", error);
    assert_eq!(fs::read_to_string(&out).unwrap(), "untouched\n");
}

#[test]
fn a_garbled_table_fails() {
    let folder = std::env::temp_dir().join(format!("size_garbled_{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    for entry in fs::read_dir(root().join("tables")).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    let text = fs::read_to_string(folder.join("mismatch.csv")).unwrap().replacen(",200,1,", ",200,one,", 1);
    fs::write(folder.join("mismatch.csv"), text).unwrap();
    let out = sentinel("garbled");
    let error = run(&case("size_reachable.limits.toml"), &folder, &root().join("designs/comparator.toml"), &out, &latch_pairs(), false).unwrap_err();
    assert!(error.contains("mismatch.csv"), "{}", error);
    assert_eq!(fs::read_to_string(&out).unwrap(), "untouched\n");
}

#[test]
fn a_specification_past_the_tables_is_refused() {
    let limits = Limits::load(&case("size_reachable.limits.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let problem = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.9], rows: rows(60.0, 1e6), held_at: Default::default() };
    let best = search(&problem, &latch_pairs(), &low_trip()).unwrap().evaluation.row("tau_reg").unwrap().value;

    // a tau_reg limit just under the best that the two choices reach
    let text = fs::read_to_string(case("size_reachable.limits.toml")).unwrap().replace("max = 70\n", &format!("max = {}\n", best * 0.99));
    let tight = std::env::temp_dir().join(format!("size_past_{}.limits.toml", std::process::id()));
    fs::write(&tight, text).unwrap();
    let start = std::env::temp_dir().join(format!("size_past_start_{}.toml", std::process::id()));
    fs::write(&start, tonelesslatch::size::design_text(&low_trip()).unwrap()).unwrap();
    let out = sentinel("past");
    let error = run(&tight, &root().join("tables"), &start, &out, &latch_pairs(), false).unwrap_err();
    assert!(error.contains("misses the 15 % margin on tau_reg"), "{}", error);
    assert!(error.contains(&format!("{:.4}", best)), "{}", error);
    assert_eq!(fs::read_to_string(&out).unwrap(), "untouched\n");

    // asked for the best cell, the loop writes it and names the shortfall in its header
    let text = run(&tight, &root().join("tables"), &start, &out, &latch_pairs(), true).unwrap();
    assert!(text.contains("wrote"), "{}", text);
    let written = fs::read_to_string(&out).unwrap();
    assert!(written.starts_with("# the best cell of `tonelesslatch size --best`"), "{}", written);
    assert!(written.lines().nth(1).unwrap().contains("misses the 15 % margin on tau_reg"), "{}", written);
    Comparator::parse(&written).unwrap().check_finger_rules().unwrap();
}

#[test]
fn a_reachable_specification_is_written() {
    let out = sentinel("written");
    let start = std::env::temp_dir().join(format!("size_start_{}.toml", std::process::id()));
    fs::write(&start, tonelesslatch::size::design_text(&low_trip()).unwrap()).unwrap();
    let text = run(&case("size_reachable.limits.toml"), &root().join("tables"), &start, &out, &latch_pairs(), false).unwrap();
    assert!(text.contains("wrote"), "{}", text);
    let written = fs::read_to_string(&out).unwrap();
    assert!(written.starts_with("# written by `make size`"), "{}", written);
    Comparator::parse(&written).unwrap().check_finger_rules().unwrap();
}

#[test]
fn a_tighter_tau_reg_gives_a_faster_latch_and_a_looser_one_a_smaller() {
    let limits = Limits::load(&case("size_reachable.limits.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let sized = |tau: f64| {
        let problem = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.9], rows: rows(tau, 140.0), held_at: Default::default() };
        let s = search(&problem, &latch_pairs(), &low_trip()).unwrap();
        let fingers = s.design.latch.nmos_pair.fingers + s.design.latch.pmos_pair.fingers;
        (fingers, s.evaluation.row("tau_reg").unwrap().value)
    };
    let (tight_fingers, tight_tau) = sized(30.0);
    let (loose_fingers, loose_tau) = sized(120.0);
    assert!(tight_fingers > loose_fingers, "{} fingers against {}", tight_fingers, loose_fingers);
    assert!(tight_tau < loose_tau, "{} ps against {}", tight_tau, loose_tau);
}

#[test]
fn the_margin_is_taken_at_the_worst_corner() {
    let limits = Limits::load(&case("size_reachable.limits.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let fixed = vec![Choice { name: "latch.nmos_pair.fingers", options: vec![4.0] }];
    let sized = |tau: f64| {
        let problem = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.9], rows: rows(tau, 1e6), held_at: Default::default() };
        search(&problem, &fixed, &low_trip()).unwrap()
    };
    let probe = sized(60.0);
    let worst = probe.evaluation.row("tau_reg").unwrap().clone();
    let typical = probe.evaluation.predictions.iter().find(|p| p.corner == "tt").unwrap().regeneration.tau * 1e12;
    assert_eq!(worst.corner, "ss_cold_low");
    assert!(worst.value > 1.5 * typical);

    // a limit where tt keeps the margin and ss_cold_low does not, then one where both do
    let error = accept(&sized(worst.value / 0.9)).unwrap_err();
    assert!(error.contains("tau_reg") && error.contains("ss_cold_low"), "{}", error);
    accept(&sized(worst.value / 0.8)).unwrap();
}

#[test]
fn the_rule_broken_furthest_is_named_in_both_orders() {
    let evaluation = |broken: Vec<(String, f64)>| Evaluation { worst: Vec::new(), broken, predictions: Vec::new() };
    let gain = ("preamp gain of at least 4".to_string(), 0.02);
    let trip = ("inverter trip point below the balance level".to_string(), 0.08);
    for broken in [vec![gain.clone(), trip.clone()], vec![trip.clone(), gain.clone()]] {
        let sized = Sized { design: committed(), evaluation: evaluation(broken), candidates: 1, failed: Vec::new(), grid: 1.0 };
        assert!(accept(&sized).unwrap_err().contains("inverter trip point"));
    }
}

#[test]
fn the_worst_is_the_largest_in_both_orders() {
    let rows = [Binding { name: "tau_reg".into(), limit: 60.0 }];
    let all = |_: &str, _: &Prediction| true;
    let pair = [prediction("tt", 30.0), prediction("ss_cold_low", 55.0)];
    assert_eq!(worst_of(&rows, &pair, all).unwrap()[0].corner, "ss_cold_low");
    let flipped = [prediction("ss_cold_low", 55.0), prediction("tt", 30.0)];
    assert_eq!(worst_of(&rows, &flipped, all).unwrap()[0].corner, "ss_cold_low");
    let none = |_: &str, _: &Prediction| false;
    assert!(worst_of(&rows, &pair, none).is_err());
    assert!(worst_of(&rows, &[prediction("tt", f64::NAN)], all).is_err());
}

#[test]
fn each_rule_breaks_just_past_its_limit() {
    let mut p = prediction("tt", 30.0);
    assert!(broken_rules(&[p.clone()]).is_empty());
    p.a1 = 3.99;
    assert_eq!(broken_rules(&[p.clone()])[0].0, "preamp gain of at least 4");
    p.a1 = 4.0;
    p.v_out = 1.099;
    assert_eq!(broken_rules(&[p.clone()])[0].0, "preamp output common mode above 1.1 V");
    p.v_out = 1.1;
    p.vcm = 0.775;
    p.tail_headroom = 0.049;
    assert_eq!(broken_rules(&[p.clone()])[0].0, "tail 50 mV into saturation at 0.775 V");
    p.tail_headroom = 0.05;
    p.v_trip = 0.801;
    assert_eq!(broken_rules(&[p.clone()])[0].0, "inverter trip point below the balance level");
    p.v_trip = 0.8;
    assert!(broken_rules(&[p]).is_empty());
}

#[test]
fn a_row_just_short_of_the_margin_is_refused() {
    let limits = Limits::load(&case("size_reachable.limits.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let fixed: Vec<Choice> = vec![Choice { name: "latch.nmos_pair.fingers", options: vec![4.0] }];
    let probe = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.9], rows: rows(60.0, 150.0), held_at: Default::default() };
    let tau = search(&probe, &fixed, &low_trip()).unwrap().evaluation.row("tau_reg").unwrap().value;
    // limits that put tau_reg just inside and just outside the 15 % margin
    for (limit, kept) in [(tau / 0.849, true), (tau / 0.851, false)] {
        let problem = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.9], rows: rows(limit, 1e6), held_at: Default::default() };
        let sized = search(&problem, &fixed, &low_trip()).unwrap();
        assert_eq!(accept(&sized).is_ok(), kept, "limit {} ps: {:?}", limit, accept(&sized));
    }
}

#[test]
fn the_offset_is_held_where_the_gain_is_least_and_the_noise_at_every_threshold() {
    let limits = Limits::load(&root().join("signoff/comparator.limits.toml")).unwrap();
    let (locked, limit) = limits.points_of("offset.offset_mv").unwrap();
    assert_eq!(limit, 5.0);
    assert_eq!(locked, [("tt".to_string(), 0.9), ("ff_hot_high".to_string(), 0.775)]);
    let held = held_points(&limits, &[0.775, 0.9, 1.025]).unwrap();
    let offset = &held["offset_sigma"];
    for point in [("tt", 0.9), ("tt", 0.775), ("tt", 1.025), ("ff_hot_high", 0.775)] {
        assert!(offset.iter().any(|(c, v)| c == point.0 && (v - point.1).abs() < 1e-9), "{:?} in {:?}", point, offset);
    }
    assert_eq!(offset.len(), 4);
    assert_eq!(limits.points_of("noise.noise_mv_rms").unwrap().0.len(), 7);
    assert_eq!(held["noise"].len(), 21);
    assert!(limits.points_of("nobench.nofigure").is_err());
    let wrong = Limits::parse(&fs::read_to_string(root().join("signoff/comparator.limits.toml")).unwrap().replace("corners = [\"ff_hot_high\"]", "corners = [\"ff_nowhere\"]")).unwrap();
    assert!(wrong.points_of("offset.offset_mv").unwrap_err().contains("ff_nowhere"));
}

#[test]
fn a_gain_floor_broken_with_the_formula_loads_is_named_as_such() {
    let mut formula = prediction("ff_hot_high", 30.0);
    formula.loads = tonelesslatch::predict::Loads::Formula;
    formula.a1 = 3.5;
    let mut simulated = prediction("ff_hot_high", 30.0);
    simulated.a1 = 4.1;
    for order in [vec![formula.clone(), simulated.clone()], vec![simulated, formula]] {
        let broken = broken_rules(&order);
        assert_eq!(broken.len(), 1, "{:?}", broken);
        assert_eq!(broken[0].0, "preamp gain of at least 4 with the formula's loads");
        assert!((broken[0].1 - 0.125).abs() < 1e-9);
    }
}

#[test]
fn the_committed_design_is_screened_with_the_formula_loads_too() {
    let limits = Limits::load(&root().join("signoff/comparator.limits.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let problem = Problem { tables: &tables, corners: &limits.corners, common_modes: vec![0.775, 0.9, 1.025], rows: rows(60.0, 1e6), held_at: Default::default() };
    let evaluation = problem.evaluate_with(&committed(), false).unwrap();
    let names: Vec<&str> = evaluation.broken.iter().map(|(rule, _)| rule.as_str()).collect();
    assert!(names.contains(&"preamp gain of at least 4 with the formula's loads"), "{:?}", names);
    assert!(!names.contains(&"preamp gain of at least 4"), "{:?}", names);
    assert!(evaluation.predictions.iter().all(|p| p.loads == tonelesslatch::predict::Loads::Simulator));
}
