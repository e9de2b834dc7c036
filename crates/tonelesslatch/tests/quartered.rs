use std::path::Path;
use std::process::Command;
use tonelesslatch::circuit::netlist;
use tonelesslatch::design::Comparator;

fn printed(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|l| l.trim_start().starts_with(&format!("{} =", name)))
        .unwrap_or_else(|| panic!("ngspice printed no {}:\n{}", name, output));
    line.split('=').nth(1).unwrap().trim().parse().unwrap_or_else(|_| panic!("{} is not a number", line))
}

#[test]
fn quartered_latch_simulates_at_tt() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("quartered");
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(work.join("designs")).unwrap();
    std::fs::create_dir_all(work.join("views")).unwrap();
    std::fs::copy(root.join("designs/comparator.toml"), work.join("designs/comparator.toml")).unwrap();

    let patch = Command::new("patch")
        .args(["-p1", "-i"])
        .arg(root.join("tests/faults/quartered_latch.patch"))
        .current_dir(&work)
        .output()
        .expect("patch runs");
    assert!(patch.status.success(), "the fault patch does not apply: {}", String::from_utf8_lossy(&patch.stderr));

    let design = Comparator::load(&work.join("designs/comparator.toml")).expect("the quartered design is valid");
    assert_eq!(design.latch.nmos_pair.fingers, 1, "three fingers in four are gone");
    assert!(design.check_finger_rules().is_err(), "the quartered latch breaks the finger rules");
    std::fs::write(work.join("views/comparator.spice"), netlist(&design)).unwrap();

    let run = Command::new("ngspice")
        .arg("-b")
        .arg(root.join("tests/cases/comparator_tt.sp"))
        .current_dir(&work)
        .output()
        .expect("ngspice runs");
    let output = String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "ngspice failed:\n{}", output);
    assert_eq!(printed(&output, "decision_pos"), 1.0);
    assert_eq!(printed(&output, "decision_neg"), -1.0);
    for name in ["delay_pos_ps", "delay_neg_ps"] {
        let delay = printed(&output, name);
        assert!(delay > 0.0 && delay < 2000.0, "{} = {}", name, delay);
    }
}
