mod common;

use common::{corners, run_folder};
use std::path::Path;
use tonelesslatch::signed_off::{cards, figures, read, verilog_a, Regeneration};


fn edit(path: &Path, from: &str, to: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} holds no '{}'", path.display(), from);
    std::fs::write(path, text.replacen(from, to, 1)).unwrap();
}

#[test]
fn every_corner_at_its_worst_common_mode_largest_tau_reg_first() {
    let (folder, design) = run_folder("order");
    let all = read(&folder, &design, &[], &corners()).expect("regeneration");
    let order: Vec<&str> = all.iter().map(|r| r.corner.as_str()).collect();
    assert_eq!(order, ["ss_hot_low", "ss_cold_low", "sf", "fs", "tt", "ff_hot_high", "ff_cold_high"]);
    let worst = &all[0];
    assert_eq!(worst.vcm, 1.025);
    assert!((worst.tau_reg - 50.8904e-12).abs() < 1e-17);
    assert!((worst.delay - 383.587e-12).abs() < 1e-16);
    assert_eq!(worst.current_ua, 106.965);
    assert!(all.iter().all(|r| r.vcm == 1.025));
}

#[test]
fn v_on_gives_back_the_signed_off_delay_by_hand() {
    // tt at 1.025 V from its post.log: tau_reg 29.6291 ps, T_pre and A_tot as printed there
    let r = Regeneration { corner: "tt".into(), vcm: 1.025, tau_reg: 29.6291e-12, a_tot: 15.0, t_pre: 65e-12, delay: 225.086e-12, current_ua: 110.0 };
    let hand = 15.0 * 1e-3 * ((225.086f64 - 65.0) / 29.6291).exp();
    assert!((r.v_on() - hand).abs() < 1e-12);
    let back = r.t_pre + r.tau_reg * (r.v_on() / (r.a_tot * 1e-3)).ln();
    assert!((back - r.delay).abs() < 1e-18);
}

#[test]
fn the_worst_common_mode_is_picked_in_either_order() {
    for (vcm, value) in [("0.775", "61.5"), ("0.9", "61.5")] {
        let (folder, design) = run_folder(&format!("pick_{}", vcm));
        let log = folder.join(format!("spec/regen/tt_vcm_{}/post.log", vcm));
        let old = std::fs::read_to_string(&log).unwrap().lines().next().unwrap().to_string();
        edit(&log, &old, &format!("tau_reg_ps = {}", value));
        let values = folder.join("spec/values.csv");
        let row = std::fs::read_to_string(&values).unwrap().lines().find(|l| l.starts_with(&format!("tau_reg,tt vcm={},", vcm))).unwrap().to_string();
        edit(&values, &row, &format!("tau_reg,tt vcm={},{},ps,layout", vcm, value));
        let all = read(&folder, &design, &[], &corners()).expect("regeneration");
        assert_eq!(all[0].corner, "tt");
        assert_eq!(all[0].vcm.to_string(), vcm);
    }
}

#[test]
fn a_stale_report_is_refused() {
    let (folder, design) = run_folder("stale");
    std::thread::sleep(std::time::Duration::from_millis(20));
    std::fs::write(&design, "newer design").unwrap();
    let error = read(&folder, &design, &[], &corners()).unwrap_err();
    assert!(error.contains("older than"), "{}", error);
}

#[test]
fn a_missing_report_or_run_is_refused() {
    let (folder, design) = run_folder("missing");
    std::fs::remove_dir_all(folder.join("spec/regen/fs_vcm_0.9")).unwrap();
    let error = read(&folder, &design, &[], &corners()).unwrap_err();
    assert!(error.contains("fs_vcm_0.9"), "{}", error);
    std::fs::remove_file(folder.join("report.json")).unwrap();
    let error = read(&folder, &design, &[], &corners()).unwrap_err();
    assert!(error.contains("no sign-off report"), "{}", error);
}

#[test]
fn a_corner_the_report_lacks_is_refused() {
    let (folder, design) = run_folder("corner");
    let mut asked = corners();
    asked.push("nokit_corner".into());
    let error = read(&folder, &design, &[], &asked).unwrap_err();
    assert!(error.contains("nokit_corner"), "{}", error);
}

#[test]
fn a_garbled_or_disagreeing_run_is_refused() {
    let (folder, design) = run_folder("garbled");
    edit(&folder.join("spec/regen/sf_vcm_0.9/post.log"), "a_tot = ", "a_tot = about ");
    let error = read(&folder, &design, &[], &corners()).unwrap_err();
    assert!(error.contains("sf_vcm_0.9") && error.contains("not a number"), "{}", error);

    let (folder, design) = run_folder("disagree");
    let log = folder.join("spec/regen/sf_vcm_0.9/post.log");
    let old = std::fs::read_to_string(&log).unwrap().lines().next().unwrap().to_string();
    edit(&log, &old, "tau_reg_ps = 31.0");
    let error = read(&folder, &design, &[], &corners()).unwrap_err();
    assert!(error.contains("the report"), "{}", error);

    assert!(figures("tau_reg_ps = 1\nnoise\n").is_err());
    assert!(figures("tau_reg_ps = nan\n").is_err());
}

#[test]
fn the_model_and_its_cards_carry_every_corner() {
    let (folder, design) = run_folder("model");
    let all = read(&folder, &design, &[], &corners()).expect("regeneration");
    let model = verilog_a(&all).expect("model");
    assert!(model.contains(&format!("parameter real tau_reg = {:e} from", all[0].tau_reg)));
    assert!(model.contains(&format!("parameter real v_on = {:e} from", all[0].v_on())));
    let text = cards(&all);
    let names: Vec<&str> = text.lines().filter(|l| l.starts_with(".model")).map(|l| l.split_whitespace().nth(1).unwrap()).collect();
    assert_eq!(names.len(), 7);
    assert_eq!(names[0], "comparator_ss_hot_low");
    assert_eq!(names[6], "comparator_ff_cold_high");
    assert!(verilog_a(&[]).is_err());
}
