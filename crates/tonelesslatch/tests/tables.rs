use std::path::{Path, PathBuf};
use tonelesslatch::design::{Comparator, Mos};
use tonelesslatch::tables::generate::{
    bias_deck, bias_points, device_name, kit_folder, mismatch_deck, mismatch_row, mismatch_variants, read_columns,
    read_limits, resistor_deck, resistor_mismatch_deck, resistor_mismatch_row, resistor_rows, run_job, sweep_file,
    MosSweep, Size, Variant, DEVICES, MISMATCH_FILE, RESISTOR_FILE, RESISTOR_MISMATCH_FILE,
};
use tonelesslatch::tables::{FIRST_LINE, MISMATCH_COLUMNS, MOS_COLUMNS, RES_COLUMNS, RES_MISMATCH_COLUMNS};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("tables").join(name)
}

/// The committed row whose leading fields are `key`, after checking the file's first two lines.
fn committed_row(file: &str, columns: &[&str], key: &str) -> String {
    let path = root().join("tables").join(file);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {}", path.display(), e));
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some(FIRST_LINE), "{}", file);
    assert_eq!(lines.next(), Some(columns.join(",").as_str()), "{}", file);
    let prefix = format!("{},", key);
    let found: Vec<&str> = lines.filter(|line| line.starts_with(&prefix)).collect();
    assert_eq!(found.len(), 1, "{} holds {} rows for {}", file, found.len(), key);
    found[0].to_string()
}

fn same_row(regenerated: &str, committed: &str) {
    let new: Vec<&str> = regenerated.split(',').collect();
    let old: Vec<&str> = committed.split(',').collect();
    assert_eq!(new.len(), old.len(), "\n{}\n{}", regenerated, committed);
    for (a, b) in new.iter().zip(&old) {
        if a == b {
            continue;
        }
        let (x, y): (f64, f64) = match (a.parse(), b.parse()) {
            (Ok(x), Ok(y)) => (x, y),
            _ => panic!("{} against {} in\n{}\n{}", a, b, regenerated, committed),
        };
        assert!((x - y).abs() <= 2e-3 * x.abs().max(y.abs()), "{} against {} in\n{}\n{}", a, b, regenerated, committed);
    }
}

fn limits_corner(name: &str) -> tonelesslatch::tables::generate::Corner {
    let corners = read_limits(&root().join("signoff/comparator.limits.toml")).expect("limits file");
    corners.into_iter().find(|corner| corner.name == name).expect("corner in the limits file")
}

// regenerated points

fn sweep_point(device_index: usize) {
    let device = &DEVICES[device_index];
    let corner = limits_corner("ss_cold_low");
    let size = device.sizes[0];
    let vsb = *device.vsb.last().unwrap();
    let sweep = MosSweep { model: device.model, sizes: vec![size], vsb: vec![vsb], vds: vec![0.6] };
    let folder = scratch(&format!("sweep_{}", device_name(device.model)));
    run_job(&folder, &sweep.deck(&kit_folder().unwrap(), &corner).unwrap()).unwrap();
    let rows = sweep.rows(&corner, &folder).unwrap();
    let key = format!("ss_cold_low,{},{},{},0.6,0.9", size.w, size.l, vsb);
    let row = rows.iter().find(|row| row.starts_with(&format!("{},", key))).expect("the point in the run");
    same_row(row, &committed_row(&sweep_file(device.model), &MOS_COLUMNS, &key));
}

#[test]
fn nfet_point_repeats() {
    sweep_point(0);
}

#[test]
fn nfet_lvt_point_repeats() {
    sweep_point(1);
}

#[test]
fn pfet_point_repeats() {
    sweep_point(2);
}

#[test]
fn pfet_lvt_point_repeats() {
    sweep_point(3);
}

#[test]
fn mismatch_row_repeats() {
    let device = &DEVICES[1];
    let size = Size { w: 4.0, l: 0.3 };
    let variant = Variant { model: device.model, size };
    assert!(mismatch_variants(device).contains(&variant));
    let kit = kit_folder().unwrap();

    let bias_folder = scratch("mismatch_bias");
    run_job(&bias_folder, &bias_deck(&kit, device.model, &[size]).unwrap()).unwrap();
    let bias = bias_points(&bias_folder, device.model, &[size]).unwrap()[0];
    let folder = scratch("mismatch_draws");
    run_job(&folder, &mismatch_deck(&kit, &variant, &bias).unwrap()).unwrap();
    let row = mismatch_row(&folder, &variant, &bias).unwrap();
    same_row(&row, &committed_row(MISMATCH_FILE, &MISMATCH_COLUMNS, "nfet_01v8_lvt,4,0.3"));
}

#[test]
fn load_row_repeats() {
    let folder = scratch("load");
    run_job(&folder, &resistor_deck(&kit_folder().unwrap(), "high", -40.0).unwrap()).unwrap();
    let rows = resistor_rows(&folder, "high", -40.0).unwrap();
    let key = "high,-40,1.41,10";
    let row = rows.iter().find(|row| row.starts_with(&format!("{},", key))).expect("the load in the run");
    same_row(row, &committed_row(RESISTOR_FILE, &RES_COLUMNS, key));
}

#[test]
fn load_mismatch_row_repeats() {
    let folder = scratch("load_mismatch");
    run_job(&folder, &resistor_mismatch_deck(&kit_folder().unwrap(), 10.0).unwrap()).unwrap();
    let row = resistor_mismatch_row(&folder, 10.0).unwrap();
    same_row(&row, &committed_row(RESISTOR_MISMATCH_FILE, &RES_MISMATCH_COLUMNS, "1.41,10"));
}

#[test]
fn a_short_duplicated_or_garbled_noise_output_is_refused() {
    let device = &DEVICES[3];
    let corner = limits_corner("tt");
    let sweep = MosSweep { model: device.model, sizes: vec![device.sizes[0]], vsb: vec![0.0], vds: vec![0.6] };
    let folder = scratch("noise_outputs");
    run_job(&folder, &sweep.deck(&kit_folder().unwrap(), &corner).unwrap()).unwrap();
    assert!(sweep.rows(&corner, &folder).is_ok());
    let path = folder.join("noise.txt");
    let good = std::fs::read_to_string(&path).unwrap();
    let lines: Vec<&str> = good.lines().collect();
    let first_fields: Vec<&str> = lines[0].split_whitespace().collect();
    let garbled = format!("{} {} {} {} {} 1.2.3\n", first_fields[0], first_fields[1], first_fields[2], first_fields[3], first_fields[4]);
    for (text, says) in [
        (lines[1..].join("\n"), "noise points, not"),
        (format!("{}\n{}", good.trim_end(), lines[0]), "given twice"),
        (format!("{}{}", garbled, lines[1..].join("\n")), "is not a grid point"),
    ] {
        std::fs::write(&path, text).unwrap();
        let error = sweep.rows(&corner, &folder).unwrap_err();
        assert!(error.contains(says), "{}", error);
    }
    std::fs::remove_file(&path).unwrap();
    assert!(sweep.rows(&corner, &folder).unwrap_err().contains("cannot read"));
}

#[test]
fn failed_run_is_refused() {
    let deck = "* run with a missing cell\nvg g 0 0.5\nx1 g g 0 0 nosuch_cell w=1 l=1\n.control\nop\n.endc\n.end\n";
    let error = run_job(&scratch("failed_run"), deck).unwrap_err();
    assert!(error.contains("ngspice failed"), "{}", error);
}

// grid

#[test]
fn grid_covers_every_design_device() {
    let design = Comparator::load(&root().join("designs/comparator.toml")).expect("design file");
    let devices: [&Mos; 10] = [
        &design.preamp.input_pair,
        &design.preamp.bias,
        &design.preamp.band_limit,
        &design.latch.input_pair,
        &design.latch.tail,
        &design.latch.nmos_pair,
        &design.latch.pmos_pair,
        &design.latch.reset,
        &design.outputs.nmos,
        &design.outputs.pmos,
    ];
    for mos in devices {
        let tabulated = DEVICES.iter().any(|device| {
            device.model == mos.model
                && device.sizes.iter().any(|size| (size.w - mos.w).abs() < 1e-9 && (size.l - mos.l).abs() < 1e-9)
        });
        assert!(tabulated, "{} w {} l {} has no sweep", mos.model.kit_name(), mos.w, mos.l);
    }
}

// refused inputs

#[test]
fn other_kit_is_refused() {
    let error = read_limits(&case("tables_nokit.limits.toml")).unwrap_err();
    assert!(error.contains("kit 'nokit'"), "{}", error);
}

#[test]
fn limits_without_corner_are_refused() {
    let error = read_limits(&case("tables_no_corner.limits.toml")).unwrap_err();
    assert!(error.contains("no [[corner]]"), "{}", error);
}

#[test]
fn res_without_cap_is_refused() {
    let error = read_limits(&case("tables_res_alone.limits.toml")).unwrap_err();
    assert!(error.contains("res and cap together"), "{}", error);
}

#[test]
fn missing_limits_file_is_refused() {
    let error = read_limits(&case("tables_no_such.limits.toml")).unwrap_err();
    assert!(error.contains("cannot read"), "{}", error);
}

fn bias_names() -> Vec<String> {
    vec!["i(vd1)".to_string(), "@m.x1.msky130_fd_pr__nfet_01v8[gm]".to_string()]
}

#[test]
fn good_output_is_read() {
    let columns = read_columns(&case("tables_bias_good.txt"), &bias_names(), 4).unwrap();
    assert_eq!(columns.scale.len(), 4);
    assert_eq!(columns.values[1][3], 2.34e-6);
}

#[test]
fn garbled_outputs_are_refused() {
    for (file, rows, words) in [
        ("tables_bias_good.txt", 5, "4 rows, not 5"),
        ("tables_bias_good.txt", 3, "4 rows, not 3"),
        ("tables_bias_truncated.txt", 4, "3 rows, not 4"),
        ("tables_bias_nan.txt", 4, "i(vd1) is given as nan"),
        ("tables_bias_missing_column.txt", 4, "names 1 vectors, not 2"),
        ("tables_bias_short_line.txt", 4, "line 4 holds 2 numbers, not 3"),
        ("tables_no_such_output.txt", 4, "cannot read"),
    ] {
        let error = read_columns(&case(file), &bias_names(), rows).err().unwrap_or_else(|| panic!("{} is read", file));
        assert!(error.contains(words), "{}: {}", file, error);
    }
}
