use std::path::{Path, PathBuf};
use tonelesslatch::stage_file::{load, parse, report};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
}

#[test]
fn worked_case_report() {
    let text = report(&load(&case("stage_worked_case.toml")).unwrap()).unwrap();
    assert!(text.contains("eps1 = 1.1530e-13 V"), "{}", text);
    assert!(text.lines().any(|l| l.trim_start().starts_with("1.0000e-3     3.5435e-2")), "{}", text);
}

#[test]
fn pipeline_report_names_every_stage() {
    let text = report(&load(&case("stage_table1_pipeline.toml")).unwrap()).unwrap();
    for name in ["stage 1: 4-bit", "stage 2: 1.5-bit", "stage 3: 1.5-bit", "stage_3  dominant"] {
        assert!(text.contains(name), "{} missing from\n{}", name, text);
    }
}

#[test]
fn missing_stage_file_is_refused() {
    let error = load(&case("no_such_stage.toml")).err().expect("a missing file fails");
    assert!(error.contains("cannot read stage file"), "{}", error);
}

#[test]
fn garbled_stage_file_is_refused() {
    let error = load(&case("stage_garbled.toml")).err().expect("a garbled file fails");
    assert!(error.contains("not a stage description"), "{}", error);
}

#[test]
fn bad_values_are_refused() {
    let good = std::fs::read_to_string(case("stage_worked_case.toml")).unwrap();
    for (from, to, words) in [
        ("bits = 1.5", "bits = 2.5", "neither 1.5 nor a whole number"),
        ("t_conv = 790e-12", "t_conv = 160e-12", "shorter than T_pre"),
        ("sigma = 0.25", "sigma = -0.25", "not a density"),
        ("tau_res = 100e-12", "tau_res = 0.0", "tau_res must be positive"),
        ("gain = 2.0", "gain = 2.0\nspare = 1", "not a stage description"),
    ] {
        let text = good.replace(from, to);
        assert_ne!(text, good);
        let error = parse(&text).err().unwrap_or_else(|| panic!("{} was accepted", to));
        assert!(error.contains(words), "{}: {}", to, error);
    }
}

#[test]
fn requested_error_below_the_floor_fails() {
    let good = std::fs::read_to_string(case("stage_worked_case.toml")).unwrap();
    let description = parse(&format!("{}\n[table]\nerrors = [1e-5]\n", good)).unwrap();
    let error = report(&description).unwrap_err().to_string();
    assert!(error.contains("below the error floor"), "{}", error);
}
