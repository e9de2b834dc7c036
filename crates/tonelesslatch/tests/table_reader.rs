use std::fs;
use std::path::PathBuf;
use tonelesslatch::design::{Mos, MosModel};
use tonelesslatch::limits::Limits;
use tonelesslatch::tables::{Bias, MosTable, Tables, FIRST_LINE, MOS_COLUMNS};

const DEVICES: [&str; 4] = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"];

/// A two-by-two grid a corner, with ten times the current at the higher vgs and half the
/// current at the higher vsb.
fn mos_rows(corners: &[&str]) -> Vec<String> {
    let mut rows = vec![FIRST_LINE.to_string(), MOS_COLUMNS.join(",")];
    for corner in corners {
        for vsb in [0.0, 0.4] {
            for vds in [0.1, 0.5] {
                for vgs in [0.5, 1.0] {
                    let current = if vgs == 0.5 { 1.0 } else { 10.0 } * (1.0 + vds) * (1.0 - vsb * 1.25);
                    let gm_id = if vgs == 0.5 { 20 } else { 5 };
                    rows.push(format!(
                        "{},1,0.15,{},{},{},{},{},50,0.2,{},0.3,0.6,0.5,0.4,1,0.1,0.2,{},{}",
                        corner,
                        vsb,
                        vds,
                        vgs,
                        current,
                        gm_id,
                        1.0 + vgs,
                        0.45 + vsb / 4.0,
                        1.0 + vds
                    ));
                }
            }
        }
    }
    rows
}

fn folder(name: &str, corners: &[&str]) -> PathBuf {
    let root = std::env::temp_dir().join(format!("table_reader_{}_{}", name, std::process::id()));
    let _ = fs::remove_dir_all(&root);
    fs::create_dir_all(&root).unwrap();
    for device in DEVICES {
        fs::write(root.join(format!("{}.csv", device)), mos_rows(corners).join("\n") + "\n").unwrap();
    }
    let mismatch = "device,w,l,samples,seed,vgs_moderate,vgs_strong,gm_id_moderate,gm_id_strong,sigma_vgs_moderate_mv,sigma_vgs_strong_mv,sigma_vt_mv,sigma_beta_pct,a_vt_mv_um,a_beta_pct_um\n\
        nfet_01v8,1,0.15,200,1,0.5,0.9,15,5,10,12,9,1,3.486,0.3873\n\
        nfet_01v8,4,0.15,200,1,0.5,0.9,15,5,6,7,5,0.5,3.873,0.3873\n";
    fs::write(root.join("mismatch.csv"), format!("{}\n{}", FIRST_LINE, mismatch.replace("        ", ""))).unwrap();
    let res = "res,temp,w,l,r_ohm,r_sheet_ohm,r_end_ohm,r_formula_ohm\n\
        typical,27,1.41,5,10000,2000,2908,10000\n\
        typical,27,1.41,10,17000,2000,2908,17000\n";
    fs::write(root.join("res_xhigh_po.csv"), format!("{}\n{}", FIRST_LINE, res.replace("        ", ""))).unwrap();
    let spread = "w,l,samples,seed,sigma_r_pct,a_r_pct_um\n1.41,10,200,1,1,3.755\n";
    fs::write(root.join("res_xhigh_po_mismatch.csv"), format!("{}\n{}", FIRST_LINE, spread)).unwrap();
    root
}

fn edit(root: &PathBuf, file: &str, change: impl Fn(Vec<String>) -> Vec<String>) {
    let path = root.join(file);
    let lines: Vec<String> = fs::read_to_string(&path).unwrap().lines().map(str::to_string).collect();
    fs::write(&path, change(lines).join("\n") + "\n").unwrap();
}

fn nmos(w: f64, fingers: u32) -> Mos {
    Mos { model: MosModel::Nfet, w, l: 0.15, fingers }
}

#[test]
fn grid_points_are_read_back() {
    let table = MosTable::load(&folder("grid", &["tt"]).join("nfet_01v8.csv")).unwrap();
    let point = table.point("tt", 1.0, 0.15, 2, Bias { vgs: 1.0, vds: 0.5, vsb: 0.0 }).unwrap();
    assert!((point.id - 2.0 * 15e-6).abs() < 1e-12);
    assert!((point.gm - 5.0 * point.id).abs() < 1e-12);
    assert!((point.gds - point.gm / 50.0).abs() < 1e-12);
    assert!((point.cgg - 2.0 * 2.0e-15).abs() < 1e-24);
}

#[test]
fn the_noise_factor_is_read_between_drain_voltages_and_above_the_highest_vsb() {
    let tables = Tables::load(&folder("gamma", &["tt"])).unwrap();
    let device = nmos(1.0, 3);
    let inside = tables.gamma(&device, "tt", Bias { vgs: 0.8, vds: 0.3, vsb: 0.2 }).unwrap();
    assert!((inside - 1.3).abs() < 1e-9, "{}", inside);
    let above = tables.gamma(&device, "tt", Bias { vgs: 0.8, vds: 0.5, vsb: 0.55 }).unwrap();
    assert!((above - 1.5).abs() < 1e-9, "{}", above);
    assert!(tables.gamma(&device, "ss", Bias { vgs: 0.8, vds: 0.3, vsb: 0.0 }).is_err());
}

#[test]
fn current_is_interpolated_in_its_logarithm() {
    let table = MosTable::load(&folder("log", &["tt"]).join("nfet_01v8.csv")).unwrap();
    let point = table.point("tt", 1.0, 0.15, 1, Bias { vgs: 0.75, vds: 0.1, vsb: 0.0 }).unwrap();
    let geometric = (1.1e-6 * 11e-6f64).sqrt();
    assert!((point.id / geometric - 1.0).abs() < 1e-9, "{} against {}", point.id, geometric);
}

#[test]
fn below_the_first_drain_voltage_the_device_is_a_resistor() {
    let table = MosTable::load(&folder("triode", &["tt"]).join("nfet_01v8.csv")).unwrap();
    let first = table.point("tt", 1.0, 0.15, 1, Bias { vgs: 1.0, vds: 0.1, vsb: 0.0 }).unwrap();
    let half = table.point("tt", 1.0, 0.15, 1, Bias { vgs: 1.0, vds: 0.05, vsb: 0.0 }).unwrap();
    assert!((half.id / first.id - 0.5).abs() < 1e-9);
}

#[test]
fn a_bias_far_outside_the_grid_fails() {
    let table = MosTable::load(&folder("outside", &["tt"]).join("nfet_01v8.csv")).unwrap();
    // the grid runs 0.5 to 1.0 V in vgs, 0.1 to 0.5 V in vds and 0 to 0.4 V in vsb
    for bias in [
        Bias { vgs: 1.11, vds: 0.3, vsb: 0.0 },
        Bias { vgs: 0.19, vds: 0.3, vsb: 0.0 },
        Bias { vgs: 0.8, vds: 0.71, vsb: 0.0 },
        Bias { vgs: 0.8, vds: 0.3, vsb: 0.71 },
        Bias { vgs: 0.8, vds: -0.01, vsb: 0.0 },
    ] {
        assert!(table.point("tt", 1.0, 0.15, 1, bias).is_err(), "{:?} was read", bias);
    }
    assert!(table.point("tt", 1.0, 0.15, 1, Bias { vgs: 1.09, vds: 0.69, vsb: 0.69 }).is_ok());
    assert!(table.point("tt", 1.0, 0.15, 1, Bias { vgs: 0.21, vds: 0.0, vsb: 0.0 }).is_ok());
    assert!(table.point("tt", 2.0, 0.15, 1, Bias { vgs: 0.8, vds: 0.3, vsb: 0.0 }).unwrap_err().contains("no table of w=2"));
}

#[test]
fn an_incomplete_grid_fails() {
    let root = folder("incomplete", &["tt"]);
    edit(&root, "nfet_01v8.csv", |mut lines| {
        lines.remove(5);
        lines
    });
    let error = MosTable::load(&root.join("nfet_01v8.csv")).unwrap_err();
    assert!(error.contains("not a full grid"), "{}", error);
}

#[test]
fn a_garbled_table_fails() {
    let cases: [(&str, fn(Vec<String>) -> Vec<String>); 5] = [
        ("not a number", |mut l| {
            l[3] = l[3].replacen(",1,0.15,", ",one,0.15,", 1);
            l
        }),
        ("first line", |mut l| {
            l.remove(0);
            l
        }),
        ("header", |mut l| {
            l[1] = l[1].replace("gm_id", "gmid");
            l
        }),
        ("fields", |mut l| {
            l[4].push_str(",7");
            l
        }),
        ("not a number", |mut l| {
            l[6] = l[6].replacen(",50,", ",NaN,", 1);
            l
        }),
    ];
    for (index, (words, change)) in cases.into_iter().enumerate() {
        let root = folder(&format!("garbled{}", index), &["tt"]);
        edit(&root, "nfet_01v8.csv", change);
        let error = MosTable::load(&root.join("nfet_01v8.csv")).unwrap_err();
        assert!(error.contains(words), "case {}: {}", index, error);
    }
}

#[test]
fn a_missing_table_fails() {
    let root = folder("missing", &["tt"]);
    fs::remove_file(root.join("pfet_01v8_lvt.csv")).unwrap();
    assert!(Tables::load(&root).unwrap_err().contains("pfet_01v8_lvt.csv"));
}

#[test]
fn a_corner_missing_from_the_tables_fails() {
    let limits = Limits::parse(
        "kit = \"sky130\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n\
         [[corner]]\nname = \"ss_cold_low\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = -40\nres = \"high\"\ncap = \"high\"\n",
    )
    .unwrap();
    let full = Tables::load(&folder("corners", &["tt", "ss_cold_low"])).unwrap();
    full.check_corners(&limits.corners).unwrap();
    let short = Tables::load(&folder("short", &["tt"])).unwrap();
    assert!(short.check_corners(&limits.corners).unwrap_err().contains("no corner ss_cold_low"));
}

#[test]
fn mismatch_scales_with_area_from_the_nearest_width() {
    let tables = Tables::load(&folder("mismatch", &["tt"])).unwrap();
    let (vt, beta) = tables.mismatch(&nmos(1.0, 4)).unwrap();
    assert!((vt - 9e-3 / 2.0).abs() < 1e-12 && (beta - 0.01 / 2.0).abs() < 1e-12);
    let (vt, _) = tables.mismatch(&nmos(3.5, 1)).unwrap();
    assert!((vt - 5e-3 * (4.0f64 / 3.5).sqrt()).abs() < 1e-12);
    assert!(tables.mismatch(&Mos { l: 0.3, ..nmos(1.0, 1) }).is_err());
}

#[test]
fn load_resistance_is_interpolated_in_length() {
    use tonelesslatch::design::{ResModel, Resistor};
    let tables = Tables::load(&folder("load", &["tt"])).unwrap();
    let limits = Limits::parse("kit = \"sky130\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n").unwrap();
    let load = Resistor { model: ResModel::XhighPo1p41, l: 7.5 };
    assert!((tables.resistance(&load, &limits.corners[0]).unwrap() - 13500.0).abs() < 1e-6);
    let hot = Limits::parse("kit = \"sky130\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 125\n").unwrap();
    assert!(tables.resistance(&load, &hot.corners[0]).is_err());
    for l in [4.9, 10.1] {
        let outside = Resistor { model: ResModel::XhighPo1p41, l };
        assert!(tables.resistance(&outside, &limits.corners[0]).unwrap_err().contains("outside"));
    }
}

#[test]
fn a_limits_file_of_another_kit_or_without_corners_fails() {
    assert!(Limits::parse("kit = \"nokit\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n")
        .unwrap_err()
        .contains("kit 'nokit'"));
    assert!(Limits::parse("kit = \"sky130\"\n").unwrap_err().contains("no [[corner]]"));
}

#[test]
fn a_garbled_column_that_no_figure_uses_fails() {
    let root = folder("unused", &["tt"]);
    edit(&root, "mismatch.csv", |mut lines| {
        lines[2] = lines[2].replacen(",200,1,", ",200,one,", 1);
        lines
    });
    assert!(Tables::load(&root).unwrap_err().contains("seed 'one'"));
    let root = folder("unused_res", &["tt"]);
    edit(&root, "res_xhigh_po.csv", |mut lines| {
        lines[2] = lines[2].replacen(",2000,", ",-,", 1);
        lines
    });
    assert!(Tables::load(&root).unwrap_err().contains("r_sheet_ohm"));
}
