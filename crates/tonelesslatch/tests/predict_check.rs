use std::fs;
use std::path::{Path, PathBuf};
use std::time::{Duration, SystemTime};
use tonelesslatch::predict::Prediction;
use tonelesslatch::predict_check::{compare, matches, parse_values, read_report, report, worst, Line, Simulated};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases")
}

fn prediction(corner: &str, tau_ps: f64, delay_ps: f64) -> Prediction {
    at(corner, 0.9, tau_ps, delay_ps)
}

fn at(corner: &str, vcm: f64, tau_ps: f64, delay_ps: f64) -> Prediction {
    let mut p = Prediction { corner: corner.to_string(), vcm, ..Default::default() };
    p.regeneration.tau = tau_ps * 1e-12;
    p.delay = delay_ps * 1e-12;
    p.current = 100e-6;
    p.offset = 4e-3;
    p.noise = 0.35e-3;
    p
}

/// The points of the case value table.
fn case_points() -> Vec<Prediction> {
    vec![at("tt", 0.775, 40.0, 300.0), prediction("tt", 40.0, 300.0), prediction("ss_cold_low", 50.0, 400.0)]
}

fn line(row: &str, corner: &str, predicted: f64, simulated: f64) -> Line {
    Line {
        row: row.to_string(),
        corner: corner.to_string(),
        vcm: 0.9,
        predicted,
        simulated,
        error: (predicted - simulated) / simulated,
    }
}

/// A report folder in the temporary directory, with the case files and a design file dated
/// `design_age` seconds before the report (negative: after it).
fn folder(name: &str, report: &str, values: &str, design_age: i64) -> (PathBuf, PathBuf) {
    let root = std::env::temp_dir().join(format!("predict_check_{}_{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&root);
    fs::create_dir_all(root.join("spec")).unwrap();
    fs::copy(cases().join(report), root.join("report.json")).unwrap();
    fs::copy(cases().join(values), root.join("spec/values.csv")).unwrap();
    let design = root.join("comparator.toml");
    fs::write(&design, "kit = \"sky130\"\n").unwrap();
    let now = SystemTime::now();
    let design_time = if design_age >= 0 {
        now - Duration::from_secs(design_age as u64)
    } else {
        now + Duration::from_secs((-design_age) as u64)
    };
    fs::File::options().write(true).open(&design).unwrap().set_modified(design_time).unwrap();
    fs::File::options().write(true).open(root.join("report.json")).unwrap().set_modified(now).unwrap();
    (root, design)
}

fn netlist() -> String {
    fs::read_to_string(cases().join("predict_check_netlist.spice")).unwrap()
}

fn views() -> Vec<(&'static str, String)> {
    vec![("views/comparator.spice", netlist())]
}

#[test]
fn an_error_just_past_the_limit_is_listed_in_either_direction() {
    let lines = [
        line("tau_reg", "tt", 130.1, 100.0),
        line("tau_reg", "sf", 69.9, 100.0),
        line("delay_1mv", "tt", 129.9, 100.0),
        line("delay_1mv", "sf", 70.1, 100.0),
    ];
    let missed: Vec<String> = lines.iter().filter(|l| l.missed()).map(|l| l.corner.clone() + &l.row).collect();
    assert_eq!(missed, ["tttau_reg", "sftau_reg"]);
}

#[test]
fn every_compared_row_is_listed_past_the_limit() {
    for row in ["supply_current", "noise", "noise_thresholds", "offset_sigma", "offset_sigma_least_gain"] {
        assert!(line(row, "ff_hot_high", 69.9, 100.0).missed(), "{}", row);
        assert!(!line(row, "ff_hot_high", 70.1, 100.0).missed(), "{}", row);
    }
}

#[test]
fn noise_offset_and_current_are_compared_in_their_units() {
    let simulated = parse_values(&fs::read_to_string(cases().join("predict_check_values.csv")).unwrap()).unwrap();
    let lines = compare(&case_points(), &simulated).unwrap();
    let find = |row: &str, corner: &str, vcm: f64| lines.iter().find(|l| l.row == row && l.corner == corner && (l.vcm - vcm).abs() < 1e-9).unwrap();
    let noise = find("noise", "ss_cold_low", 0.9);
    assert!((noise.predicted - 0.35).abs() < 1e-9 && (noise.error - (0.35 - 0.3) / 0.3).abs() < 1e-9, "{:?}", noise);
    assert!((find("noise_thresholds", "tt", 0.775).error + 0.125).abs() < 1e-9);
    assert!((find("supply_current", "tt", 0.9).error - (100.0 - 120.0) / 120.0).abs() < 1e-9);
    assert!((find("offset_thresholds", "tt", 0.775).predicted - 4.0).abs() < 1e-9);
    assert_eq!(lines.len(), 13);
}

#[test]
fn the_worst_error_is_picked_in_both_orders() {
    let small = line("tau_reg", "tt", 110.0, 100.0);
    let large = line("tau_reg", "ss_cold_low", 80.0, 100.0);
    assert_eq!(worst(&[small.clone(), large.clone()], "tau_reg").unwrap().corner, "ss_cold_low");
    assert_eq!(worst(&[large, small], "tau_reg").unwrap().corner, "ss_cold_low");
}

#[test]
fn the_worst_error_is_the_largest_of_either_sign() {
    let over = line("delay_1mv", "tt", 125.0, 100.0);
    let under = line("delay_1mv", "ss_cold_low", 80.0, 100.0);
    assert_eq!(worst(&[over.clone(), under.clone()], "delay_1mv").unwrap().corner, "tt");
    assert_eq!(worst(&[under, over], "delay_1mv").unwrap().corner, "tt");
}

#[test]
fn a_miss_must_stand_in_the_pending_list() {
    let lines = [line("tau_reg", "tt", 140.0, 100.0), line("delay_1mv", "tt", 100.0, 100.0)];
    let error = report(&lines, &["comparator:spec:memory".to_string()]).unwrap_err();
    assert!(error.contains("sizing:prediction:tau_reg_tt_0.9"), "{}", error);
    report(&lines, &["sizing:prediction:tau_reg_tt_0.9".to_string()]).unwrap();
    report(&lines, &["sizing:*".to_string()]).unwrap();
}

#[test]
fn a_pending_prediction_row_that_no_longer_misses_fails() {
    let lines = [line("tau_reg", "tt", 110.0, 100.0)];
    let error = report(&lines, &["sizing:prediction:tau_reg_tt_0.9".to_string()]).unwrap_err();
    assert!(error.contains("no prediction misses"), "{}", error);
}

#[test]
fn pending_keys_match_with_a_star() {
    assert!(matches("sizing:*", "sizing:prediction:tau_reg_tt_0.9"));
    assert!(matches("sizing:prediction:*_ss_cold_low_*", "sizing:prediction:delay_1mv_ss_cold_low_0.775"));
    assert!(!matches("sizing:prediction:tau_reg_*", "sizing:prediction:delay_1mv_tt_0.9"));
}

#[test]
fn the_report_is_read_with_its_values() {
    let (root, design) = folder("good", "predict_check_report.json", "predict_check_values.csv", 60);
    let values = read_report(&root, &design, &views()).unwrap();
    assert_eq!(values.len(), 14);
    let threshold = values.iter().find(|v| v.row == "offset_thresholds").unwrap();
    assert_eq!((threshold.corner.as_str(), threshold.vcm), ("tt", Some(0.775)));
    let offset = values.iter().find(|v| v.row == "offset_sigma").unwrap();
    assert_eq!((offset.corner.as_str(), offset.vcm, offset.value), ("tt", None, 4.0));
}

#[test]
fn a_missing_report_fails() {
    let (root, design) = folder("missing", "predict_check_report.json", "predict_check_values.csv", 60);
    fs::remove_file(root.join("report.json")).unwrap();
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("no sign-off report"), "{}", error);
}

#[test]
fn a_garbled_report_fails() {
    let (root, design) = folder("garbled", "predict_check_garbled.json", "predict_check_values.csv", 60);
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("not a sign-off report"), "{}", error);
}

#[test]
fn a_report_older_than_the_design_fails() {
    let (root, design) = folder("stale", "predict_check_report.json", "predict_check_values.csv", -60);
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("older than"), "{}", error);
}

#[test]
fn a_report_of_another_netlist_fails() {
    let (root, design) = folder("other", "predict_check_report.json", "predict_check_values.csv", 60);
    let error = read_report(&root, &design, &[("views/comparator.spice", "* another netlist\n".to_string())]).unwrap_err();
    assert!(error.contains("another"), "{}", error);
}

#[test]
fn garbled_values_fail() {
    let (root, design) = folder("values", "predict_check_report.json", "predict_check_values_garbled.csv", 60);
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("not a number"), "{}", error);
    assert!(parse_values("row,where\n").is_err());
    assert!(parse_values("row,where,value,unit,netlist\ntau_reg,\"tt vcm=0.9,40,ps,layout\n").is_err());
}

#[test]
fn a_corner_without_a_signed_off_figure_fails() {
    let simulated = parse_values(&fs::read_to_string(cases().join("predict_check_values.csv")).unwrap()).unwrap();
    assert_eq!(compare(&case_points(), &simulated).unwrap().len(), 13);
    let mut more = case_points();
    more.push(prediction("fs", 40.0, 300.0));
    assert!(compare(&more, &simulated).unwrap_err().contains("no tau_reg at fs"));
    let fewer = [prediction("tt", 40.0, 300.0)];
    assert!(compare(&fewer, &simulated).unwrap_err().contains("nothing was predicted"));
    for (row, says) in [("noise", "no noise or noise_thresholds at ss_cold_low"), ("supply_current", "no supply_current at ss_cold_low"), ("offset", "no offset")] {
        let without: Vec<Simulated> = simulated.iter().filter(|s| !(s.row.starts_with(row) && (row == "offset" || s.corner == "ss_cold_low"))).cloned().collect();
        assert!(compare(&case_points(), &without).unwrap_err().contains(says), "{}", row);
    }
    let zero = [Simulated { row: "tau_reg".into(), corner: "tt".into(), vcm: Some(0.9), value: 0.0, netlist: "layout".into() }];
    assert!(compare(&fewer, &zero).is_err());
}

#[test]
fn a_report_without_its_value_table_fails() {
    let (root, design) = folder("novalues", "predict_check_report.json", "predict_check_values.csv", 60);
    fs::remove_file(root.join("spec/values.csv")).unwrap();
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("values.csv"), "{}", error);
}

#[test]
fn a_report_without_the_netlist_hash_or_a_verdict_fails() {
    let (root, design) = folder("nohash", "predict_check_no_hash.json", "predict_check_values.csv", 60);
    assert!(read_report(&root, &design, &views()).unwrap_err().contains("does not name the hash"));
    let (root, design) = folder("noverdict", "predict_check_no_verdict.json", "predict_check_values.csv", 60);
    assert!(read_report(&root, &design, &views()).unwrap_err().contains("no verdict"));
}

#[test]
fn a_value_table_older_than_the_design_fails() {
    let (root, design) = folder("oldvalues", "predict_check_report.json", "predict_check_values.csv", 60);
    let old = SystemTime::now() - Duration::from_secs(120);
    fs::File::options().write(true).open(root.join("spec/values.csv")).unwrap().set_modified(old).unwrap();
    let error = read_report(&root, &design, &views()).unwrap_err();
    assert!(error.contains("values.csv is older than"), "{}", error);
}

#[test]
fn a_schematic_figure_or_a_broken_prediction_fails() {
    let simulated = parse_values(&fs::read_to_string(cases().join("predict_check_values.csv")).unwrap()).unwrap();
    let mut schematic = simulated.clone();
    schematic[0].netlist = "schematic".into();
    assert!(compare(&case_points(), &schematic).unwrap_err().contains("schematic netlist"));
    let mut broken = case_points();
    broken[0].regeneration.tau = f64::NAN;
    assert!(compare(&broken, &simulated).unwrap_err().contains("NaN"));
}

#[test]
fn the_predicted_tau_reg_is_in_ps_with_a_signed_error() {
    let point = |row: &str, value: f64| Simulated { row: row.into(), corner: "tt".into(), vcm: Some(0.9), value, netlist: "layout".into() };
    let simulated = [point("tau_reg", 50.0), point("delay_1mv", 300.0), point("noise", 0.4), point("supply_current", 100.0), point("offset_sigma", 4.0)];
    for (tau, error) in [(55.0, 0.10), (45.0, -0.10)] {
        let lines = compare(&[prediction("tt", tau, 300.0)], &simulated).unwrap();
        let line = lines.iter().find(|l| l.row == "tau_reg").unwrap();
        assert!((line.predicted - tau).abs() < 1e-9, "{:?}", line);
        assert!((line.error - error).abs() < 1e-9, "{:?}", line);
    }
}

#[test]
fn a_garbled_value_names_its_line_in_the_file() {
    let text = "row,where,value,unit,netlist\n\
                tau_reg,tt vcm=0.9,40,ps,layout\n\
                delay_1mv,tt vcm=0.9,300,ps,layout\n\
                supply_current,tt,12O,uA,layout\n";
    assert_eq!(parse_values(text).unwrap_err(), "line 4: '12O' is not a number");
}

#[test]
fn every_garbled_line_is_named_by_its_number() {
    let head = "row,where,value,unit,netlist\ntau_reg,tt vcm=0.9,40,ps,layout\ndelay_1mv,tt vcm=0.9,300,ps,layout\n";
    for (bad, message) in [
        ("noise,\"tt,0.3,mV,layout", "line 4 has an unclosed quote: 'noise,\"tt,0.3,mV,layout'"),
        ("noise,tt,0.3,mV", "line 4 has 4 fields: 'noise,tt,0.3,mV'"),
        ("noise, ,0.3,mV,layout", "line 4 names no corner"),
        ("noise,tt vcm=0.9x,0.3,mV,layout", "line 4: 'vcm=0.9x' is not a common mode"),
        ("noise,tt,inf,mV,layout", "line 4: the value inf is not finite"),
    ] {
        assert_eq!(parse_values(&format!("{}{}\n", head, bad)).unwrap_err(), message);
    }
}

#[test]
fn the_predicted_delay_is_in_ps_with_a_signed_error() {
    let point = |row: &str, value: f64| Simulated { row: row.into(), corner: "tt".into(), vcm: Some(0.9), value, netlist: "layout".into() };
    let simulated = [point("tau_reg", 50.0), point("delay_1mv", 300.0), point("noise", 0.4), point("supply_current", 100.0), point("offset_sigma", 4.0)];
    for (delay, error) in [(330.0, 0.10), (270.0, -0.10)] {
        let lines = compare(&[prediction("tt", 50.0, delay)], &simulated).unwrap();
        let line = lines.iter().find(|l| l.row == "delay_1mv").unwrap();
        assert!((line.predicted - delay).abs() < 1e-9, "{:?}", line);
        assert!((line.error - error).abs() < 1e-9, "{:?}", line);
    }
}
