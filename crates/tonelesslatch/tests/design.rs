use std::path::{Path, PathBuf};
use tonelesslatch::design::Comparator;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn base() -> toml::Value {
    let text = std::fs::read_to_string(root().join("designs/comparator.toml")).expect("design file");
    text.parse().expect("design file is TOML")
}

fn set(design: &mut toml::Value, path: &[&str], value: toml::Value) {
    let mut node = design;
    for key in &path[..path.len() - 1] {
        node = node.get_mut(*key).expect("key of the design");
    }
    node.as_table_mut().expect("table").insert(path[path.len() - 1].to_string(), value);
}

fn check(design: &toml::Value) -> Result<Comparator, String> {
    Comparator::parse(&toml::to_string(design).expect("serialise")).map_err(|e| e.to_string())
}

fn check_rules(design: &toml::Value) -> Result<Comparator, String> {
    let comparator = check(design)?;
    comparator.check_finger_rules().map_err(|e| e.to_string())?;
    Ok(comparator)
}

fn refused(design: &toml::Value, words: &str) {
    match check_rules(design) {
        Ok(_) => panic!("the design was accepted; expected an error naming '{}'", words),
        Err(message) => assert!(message.contains(words), "error '{}' does not name '{}'", message, words),
    }
}

#[test]
fn design_file_is_accepted() {
    check_rules(&base()).expect("the committed design passes its own rules");
}

#[test]
fn quartered_latch_is_valid_but_breaks_the_finger_rules() {
    let mut design = base();
    set(&mut design, &["latch", "nmos_pair", "fingers"], toml::Value::Integer(1));
    check(&design).expect("one finger can be drawn and simulated");
    refused(&design, "multiple of 4");
}

#[test]
fn missing_design_file_is_refused() {
    let error = Comparator::load(&root().join("tests/cases/no_such_design.toml")).unwrap_err().to_string();
    assert!(error.contains("cannot read design file"), "{}", error);
}

#[test]
fn garbled_design_file_is_refused() {
    let error = Comparator::load(&root().join("tests/cases/garbled_design.toml")).unwrap_err().to_string();
    assert!(error.contains("not a comparator description"), "{}", error);
}

#[test]
fn unknown_key_is_refused() {
    let mut design = base();
    set(&mut design, &["latch", "spare"], toml::Value::Integer(1));
    refused(&design, "not a comparator description");
}

#[test]
fn wrong_kit_is_refused() {
    let mut design = base();
    set(&mut design, &["kit"], toml::Value::String("nokit".into()));
    refused(&design, "unknown kit 'nokit'");
}

#[test]
fn finger_just_below_minimum_is_refused() {
    for part in [["latch", "nmos_pair"], ["preamp", "input_pair"], ["outputs", "pmos"], ["preamp", "band_limit"]] {
        let mut design = base();
        set(&mut design, &[part[0], part[1], "w"], toml::Value::Float(0.415));
        refused(&design, "below 0.42 um");
        set(&mut design, &[part[0], part[1], "w"], toml::Value::Float(0.42));
        check(&design).expect("0.42 um a finger is legal");
    }
}

#[test]
fn latch_pair_fingers_must_be_multiple_of_four() {
    for part in ["nmos_pair", "pmos_pair"] {
        let mut design = base();
        set(&mut design, &["latch", part, "fingers"], toml::Value::Integer(6));
        refused(&design, "multiple of 4");
        set(&mut design, &["latch", part, "fingers"], toml::Value::Integer(8));
        check_rules(&design).expect("eight fingers are legal");
    }
}

#[test]
fn input_pair_keeps_its_model_and_four_fingers() {
    let mut design = base();
    set(&mut design, &["preamp", "input_pair", "fingers"], toml::Value::Integer(3));
    refused(&design, "fingers a side; it must have 4");
    let mut design = base();
    set(&mut design, &["preamp", "input_pair", "model"], toml::Value::String("nfet_01v8".into()));
    refused(&design, "must be sky130_fd_pr__nfet_01v8_lvt");
}

#[test]
fn bias_is_one_unit_finger() {
    let mut design = base();
    set(&mut design, &["preamp", "bias", "fingers"], toml::Value::Integer(2));
    refused(&design, "one unit finger");
}

#[test]
fn load_area_just_below_minimum_is_refused() {
    let mut design = base();
    set(&mut design, &["preamp", "load", "model"], toml::Value::String("res_xhigh_po_1p41".into()));
    set(&mut design, &["preamp", "load", "l"], toml::Value::Float(7.8));
    refused(&design, "at least 11 um2");
    set(&mut design, &["preamp", "load", "l"], toml::Value::Float(7.805));
    check(&design).expect("11.005 um2 is legal");
}

#[test]
fn latch_pair_keeps_the_low_threshold_models() {
    let mut design = base();
    set(&mut design, &["latch", "pmos_pair", "model"], toml::Value::String("pfet_01v8".into()));
    refused(&design, "latch.pmos_pair (M10, M11) must be sky130_fd_pr__pfet_01v8_lvt");
    let mut design = base();
    set(&mut design, &["latch", "nmos_pair", "model"], toml::Value::String("nfet_01v8".into()));
    refused(&design, "latch.nmos_pair (M8, M9) must be sky130_fd_pr__nfet_01v8_lvt");
}

#[test]
fn low_threshold_pmos_shorter_than_its_shortest_bin_is_refused() {
    let mut design = base();
    set(&mut design, &["latch", "pmos_pair", "l"], toml::Value::Float(0.345));
    refused(&design, "latch.pmos_pair (M10, M11) length 0.345 um is outside 0.35 to 20 um, the lengths that sky130_fd_pr__pfet_01v8_lvt has");
    set(&mut design, &["latch", "pmos_pair", "l"], toml::Value::Float(0.35));
    check_rules(&design).expect("0.35 um is the shortest pfet_01v8_lvt");

    // the regular devices keep their own shortest length
    let mut design = base();
    set(&mut design, &["latch", "reset", "l"], toml::Value::Float(0.15));
    check_rules(&design).expect("0.15 um is legal for pfet_01v8");
}

#[test]
fn length_outside_model_range_is_refused() {
    let mut design = base();
    set(&mut design, &["latch", "tail", "l"], toml::Value::Float(0.145));
    refused(&design, "outside 0.15 to 20 um");
    set(&mut design, &["latch", "tail", "l"], toml::Value::Float(20.005));
    refused(&design, "outside 0.15 to 20 um");
}

#[test]
fn size_off_grid_is_refused() {
    let mut design = base();
    set(&mut design, &["latch", "reset", "w"], toml::Value::Float(0.843));
    refused(&design, "off the 5 nm grid");
}

#[test]
fn load_area_of_each_width() {
    // 0.69 x 15.94 = 10.999 and 2.85 x 3.855 = 10.987 um2 fall short; one grid step more passes
    for (model, short, enough) in [("res_xhigh_po_0p69", 15.94, 15.945), ("res_xhigh_po_2p85", 3.855, 3.86)] {
        let mut design = base();
        set(&mut design, &["preamp", "load", "model"], toml::Value::String(model.into()));
        set(&mut design, &["preamp", "load", "l"], toml::Value::Float(short));
        refused(&design, "at least 11 um2");
        set(&mut design, &["preamp", "load", "l"], toml::Value::Float(enough));
        check(&design).unwrap_or_else(|e| panic!("{} of {} um: {}", model, enough, e));
    }
}

#[test]
fn finger_of_the_largest_width_is_accepted() {
    let mut design = base();
    set(&mut design, &["latch", "tail", "w"], toml::Value::Float(100.0));
    check(&design).expect("100 um a finger is legal");
    set(&mut design, &["latch", "tail", "w"], toml::Value::Float(100.005));
    refused(&design, "above 100 um");
}
