use std::path::{Path, PathBuf};

pub const CORNERS: [&str; 7] = ["tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high", "sf", "fs"];

pub fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/fixtures/signoff_7b999c4")
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// Each regen run's post log, as the bench printed it, from the fixture's table of its figures.
fn write_regen_logs(folder: &Path) {
    let table = std::fs::read_to_string(folder.join("spec/regen.csv")).unwrap();
    let mut logs: Vec<(String, String)> = Vec::new();
    for line in table.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        assert_eq!(fields.len(), 3, "{}", line);
        match logs.last_mut() {
            Some((run, text)) if run == fields[0] => text.push_str(&format!("{} = {}\n", fields[1], fields[2])),
            _ => logs.push((fields[0].to_string(), format!("{} = {}\n", fields[1], fields[2]))),
        }
    }
    for (run, text) in logs {
        let log = folder.join("spec/regen").join(run).join("post.log");
        std::fs::create_dir_all(log.parent().unwrap()).unwrap();
        std::fs::write(log, text).unwrap();
    }
}

/// A design file, then a copy of the sign-off run written after it, so the run is fresh.
pub fn run_folder(name: &str) -> (PathBuf, PathBuf) {
    let root = std::env::temp_dir().join(format!("signoff_run_{}_{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let design = root.join("comparator.toml");
    std::fs::write(&design, "design").unwrap();
    std::thread::sleep(std::time::Duration::from_millis(20));
    copy_tree(&fixture(), &root.join("signoff"));
    write_regen_logs(&root.join("signoff"));
    (root.join("signoff"), design)
}

pub fn corners() -> Vec<String> {
    CORNERS.iter().map(|c| c.to_string()).collect()
}
