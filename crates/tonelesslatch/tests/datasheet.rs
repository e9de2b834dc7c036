mod common;

use common::{corners, run_folder, CORNERS};
use metastability::Pdf;
use std::path::Path;
use tonelesslatch::datasheet::{
    e1_of, first_sentence, hand_check, inputs, margin, pending, points, probability, probability_table, sheet, shortfall, spec_rows, worst,
    Chance, Form, Point, Run, SpecRow, FORMS,
};
use tonelesslatch::signed_off;

// rows as the locked limits and the configuration give them, kept here so that a new row there
// does not change what these tests read from the fixture
const LIMITS: &str = r#"
kind = "analog"
kit = "sky130"

[[spec]]
name = "tau_reg"
figure = "regen.tau_reg_ps"
max = 60
unit = "ps"
about = "regeneration time constant"

[[spec]]
name = "noise"
figure = "noise.noise_mv_rms"
max = 0.6
unit = "mV rms"
about = "input-referred noise"

[[spec]]
name = "area"
figure = "comparator.area_um2"
max = 600
unit = "um2"
stretch = true
about = "layout bounding box"
"#;

const CONFIG: &str = r#"
include = "signoff/comparator.limits.toml"

[[cell]]
name = "comparator"

[[spec]]
name = "memory"
figure = "memory.wrong_decisions"
max = 0
unit = "decisions"
about = "wrong decisions after a full-scale input"

[[spec]]
name = "tau_reg_by_fit"
figure = "slope.fit_ratio"
min = 0.8
max = 1.25
about = "second measure of tau_reg"
"#;

const PENDING: &str = "comparator:spec:memory   missed: 4 wrong decisions. The preamp outputs have not recovered\nstage:*  the stage is not built yet\n";


fn read_run(folder: &Path, design: &Path) -> Result<Run, String> {
    let regeneration = signed_off::read(folder, design, &[], &corners())?;
    Run::read(folder, regeneration)
}

fn sheet_of(folder: &Path, design: &Path) -> Result<String, String> {
    Ok(sheet(&read_run(folder, design)?, LIMITS, CONFIG, PENDING)?.text)
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} holds no '{}'", path.display(), from);
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

fn uniform() -> Pdf {
    inputs().into_iter().find(|i| i.name == "uniform").unwrap().pdf
}

#[test]
fn the_hand_value_at_ss_hot_low() {
    let (folder, design) = run_folder("hand");
    let run = read_run(&folder, &design).expect("run");
    let worst_corner = &run.regeneration[0];
    assert_eq!(worst_corner.corner, "ss_hot_low");

    // ss_hot_low at 1.025 V from its post.log, the stage as assumed, E1 = 0.5 V / 2^10
    let v_on = 14.3017 * 1e-3 * ((383.587f64 - 124.607) / 50.8904).exp();
    let bracket = ((2500.0f64 - 124.607) / 228.0).exp() * (0.5 / 1024.0) / 0.125;
    let window = v_on / 14.3017 * bracket.powf(-228.0 / 50.8904);
    let hand = 2.0 * window * (2.0 + 2.0);
    assert!((hand / 4.278e-10 - 1.0).abs() < 1e-3, "{:e}", hand);

    let e1 = e1_of(10);
    match probability(worst_corner, Form::Simplified, e1, &uniform()).unwrap() {
        Chance::Value(p) => assert!((p / hand - 1.0).abs() < 1e-9, "{:e} against {:e}", p, hand),
        other => panic!("{:?}", other),
    }
    let check = hand_check(worst_corner, e1, &uniform()).unwrap();
    assert!((check.p / hand - 1.0).abs() < 1e-9);
    assert!((check.window / window - 1.0).abs() < 1e-9);

    let text = sheet_of(&folder, &design).unwrap();
    assert!(text.contains("P = 2 x 5.3474e-11 V x 4.000 1/V = 4.278e-10."), "{}", text);
    assert!(text.contains("   * - ss_hot_low\n     - 4.28e-10\n"), "{}", text);
}

#[test]
fn the_general_form_lies_above_the_simplified_one() {
    let (folder, design) = run_folder("general");
    let run = read_run(&folder, &design).unwrap();
    for r in &run.regeneration {
        let value = |form| match probability(r, form, e1_of(12), &uniform()).unwrap() {
            Chance::Value(p) => p,
            other => panic!("{:?}", other),
        };
        let (simplified, general) = (value(Form::Simplified), value(Form::General));
        assert!(general >= simplified && general < 1.1 * simplified, "{} {:e} {:e}", r.corner, simplified, general);
    }
}

fn row(max: Option<f64>, min: Option<f64>) -> SpecRow {
    SpecRow { name: "row".into(), figure: "bench.figure".into(), max, min, unit: String::new(), stretch: false, about: String::new() }
}

fn point(value: f64, place: &str) -> Point {
    Point { row: "row".into(), place: place.into(), value }
}

#[test]
fn the_worst_point_is_picked_in_either_order() {
    let cases = [
        (row(Some(60.0), None), 50.0, 55.0),
        (row(None, Some(0.8)), 0.95, 0.85),
        (row(Some(1.25), Some(0.8)), 0.85, 1.21),
        (row(Some(0.0), None), 0.0, 4.0),
    ];
    for (spec, better, worse) in cases {
        for points in [vec![point(better, "a"), point(worse, "b")], vec![point(worse, "b"), point(better, "a")]] {
            let picked = worst(&spec, &points).unwrap();
            assert_eq!(picked.place, "b", "{:?} in {:?}", spec, points);
        }
    }

    // a tie keeps the first
    let spec = row(Some(60.0), None);
    assert_eq!(worst(&spec, &[point(55.0, "a"), point(55.0, "b")]).unwrap().place, "a");
    let other = Point { row: "other".into(), place: "c".into(), value: 99.0 };
    assert_eq!(worst(&spec, &[other.clone(), point(50.0, "a")]).unwrap().place, "a");
    assert!(worst(&spec, &[other]).is_none());
}

#[test]
fn margins_are_shares_of_the_nearest_limit() {
    let spec = row(Some(60.0), None);
    assert!((margin(&spec, 50.8904).unwrap() - 0.151827).abs() < 1e-6);
    assert!(margin(&spec, 66.0).unwrap() < 0.0 && shortfall(&spec, 66.0) > 0.0);
    let both = row(Some(1.25), Some(0.8));
    assert!((margin(&both, 0.997871).unwrap() - (1.25 - 0.997871) / 1.25).abs() < 1e-12);
    assert!((margin(&both, 0.644161).unwrap() - (0.644161 - 0.8) / 0.8).abs() < 1e-12);
    assert_eq!(margin(&row(Some(0.0), None), 4.0), None);

    // just past a limit is a shortfall, exactly on it is not
    assert!(shortfall(&spec, 60.0) <= 0.0);
    assert!(shortfall(&spec, 60.000001) > 0.0);
    assert!(shortfall(&row(None, Some(0.8)), 0.799999) > 0.0);
}

#[test]
fn the_sheet_carries_every_part() {
    let (folder, design) = run_folder("parts");
    let text = sheet_of(&folder, &design).unwrap();
    assert_eq!(text.lines().next().unwrap(), ".. generated by `make datasheet` from the last sign-off run; do not edit");
    for part in ["Ports\n-----", "Specification\n----", "Open items\n----", "Regeneration\n----", "Noise\n----", "Metastability in a 1.5-bit stage"] {
        assert!(text.contains(part), "no {}", part);
    }
    for image in ["datasheet_delay.png", "datasheet_noise.png", "datasheet_probability.png"] {
        assert!(text.contains(&format!(".. image:: {}", image)));
    }
    assert!(text.contains("     - 50.89 ps\n     - ss\\_hot\\_low, 1.025 V\n     - +15.2 %\n     - met\n"), "{}", text);
    assert!(text.contains("     - 927.1 um2\n     - the bounding box of comparator\n     - -54.5 %\n     - stretch, missed\n"));
    assert!(text.contains("     - 4 decisions\n     - tt, 0.775 V\n     - none, the limit is zero\n     - missed, pending\n"));
    assert!(text.contains("     - missed: 4 wrong decisions.\n"));
    assert!(text.contains("228 ps"));
    for corner in CORNERS {
        assert!(text.contains(&format!("   * - {}\n     - 1.025\n", corner)), "no regeneration line of {}", corner);
    }
}

#[test]
fn a_stale_report_is_refused() {
    let (folder, design) = run_folder("stale");
    std::thread::sleep(std::time::Duration::from_millis(20));
    std::fs::write(&design, "newer design").unwrap();
    let error = sheet_of(&folder, &design).unwrap_err();
    assert!(error.contains("older than"), "{}", error);
}

#[test]
fn a_missing_report_or_value_table_is_refused() {
    let (folder, design) = run_folder("missing");
    std::fs::remove_file(folder.join("report.json")).unwrap();
    let error = sheet_of(&folder, &design).unwrap_err();
    assert!(error.contains("no sign-off report"), "{}", error);

    let (folder, design) = run_folder("missing_values");
    std::fs::remove_file(folder.join("spec/values.csv")).unwrap();
    assert!(sheet_of(&folder, &design).is_err());

    let (folder, design) = run_folder("missing_later");
    let regeneration = signed_off::read(&folder, &design, &[], &corners()).unwrap();
    std::fs::remove_file(folder.join("report.json")).unwrap();
    let error = Run::read(&folder, regeneration).unwrap_err();
    assert!(error.contains("report.json"), "{}", error);
}

#[test]
fn a_garbled_report_is_refused() {
    let (folder, design) = run_folder("garbled_json");
    std::fs::write(folder.join("report.json"), "{\"verdict\": ").unwrap();
    assert!(sheet_of(&folder, &design).unwrap_err().contains("not a sign-off report"));

    let (folder, design) = run_folder("garbled_figure");
    edit(&folder.join("report.json"), "\"spec.tau_reg\": 50.8904", "\"spec.tau_reg\": 49.0");
    let error = sheet_of(&folder, &design).unwrap_err();
    assert!(error.contains("tau_reg") && error.contains("50.8904"), "{}", error);

    let (folder, design) = run_folder("garbled_status");
    edit(&folder.join("report.json"), "\"name\": \"noise\",\n     \"status\": \"pass\"", "\"name\": \"noise\",\n     \"status\": \"fail\"");
    let error = sheet_of(&folder, &design).unwrap_err();
    assert!(error.contains("fail for noise"), "{}", error);

    let (folder, design) = run_folder("garbled_values");
    edit(&folder.join("spec/values.csv"), "kickback,tt,0.248126,mV,layout", "kickback,tt,about 0.25,mV,layout");
    assert!(sheet_of(&folder, &design).is_err());

    let (folder, design) = run_folder("partial");
    edit(&folder.join("report.json"), "\"verdict\": \"OPEN\"", "\"verdict\": \"PARTIAL\"");
    assert!(sheet_of(&folder, &design).unwrap_err().contains("partial"));

    assert!(points("row,where,value,unit,netlist\nnoise,tt\n").is_err());
    assert!(points("row,where,value\n").is_err());
    assert!(points("row,where,value,unit,netlist\nnoise,tt,inf,mV,layout\n").is_err());
    let quoted = points("row,where,value,unit,netlist\noffset_sigma,\"tt, sigma of 40 samples\",4.25,mV,layout\n").unwrap();
    assert_eq!(quoted[0].place, "tt, sigma of 40 samples");
}

#[test]
fn garbled_rows_and_pending_lines_are_refused() {
    assert!(spec_rows("[[spec]]\nname = \"a\"\nfigure = \"b.c\"\n").unwrap_err().contains("neither min nor max"));
    assert!(spec_rows("[[spec]]\nfigure = \"b.c\"\nmax = 1\n").is_err());
    assert!(spec_rows("[[spec]\n").is_err());
    assert_eq!(spec_rows(CONFIG).unwrap().len(), 2);

    assert!(pending("comparator:spec:memory\n").is_err());
    let rows = pending("# note\n\nstage:*   not built yet\n").unwrap();
    assert_eq!(rows.len(), 1);
    assert_eq!(rows[0].reason, "not built yet");
    assert_eq!(first_sentence("missed: four. Then more. And more"), "missed: four.");
    assert_eq!(first_sentence("one sentence at 0.5 V"), "one sentence at 0.5 V");
}

#[test]
fn an_e1_below_the_floor_is_marked_not_printed() {
    let (folder, design) = run_folder("floor");
    let run = read_run(&folder, &design).unwrap();
    let r = &run.regeneration[0];
    let stage = tonelesslatch::datasheet::stage(r);
    for form in FORMS {
        let floor = form.floor(&stage).unwrap();
        assert!(floor > 1e-6 && floor < 1e-5, "{:e}", floor);
        let below = probability(r, form, floor * 0.99, &uniform()).unwrap();
        assert_eq!(below, Chance::BelowFloor(floor));
        assert_eq!(below.text(), "below floor");
        assert!(matches!(probability(r, form, floor * 1.01, &uniform()).unwrap(), Chance::Value(p) if p > 0.0 && p < 1.0));
    }

    let table = probability_table(&run.regeneration).unwrap();
    let first = table.lines().nth(1).unwrap();
    assert_eq!(first, "ss_hot_low,simplified,uniform,1e-6,below_floor");
    assert!(table.lines().skip(1).all(|l| l.split(',').count() == 5));
    assert!(table.lines().any(|l| l.starts_with("ff_cold_high,general,Gaussian,1e-1,")));
}
