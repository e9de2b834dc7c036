#![allow(dead_code)]

use metastability::{Comparator, Resolution, Stage};
use std::path::Path;

/// Stage `index` (0 based) of the paper's Table I, with a reference of `v_ref`, a residue
/// gain of 2 and the given resolution (the table does not give them).
pub fn table_one(index: usize, v_ref: f64, resolution: Resolution) -> Stage {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/fixtures/hashemi_razavi_table1.toml");
    let text = std::fs::read_to_string(&path).expect("Table I fixture");
    let table: toml::Value = text.parse().expect("Table I is TOML");
    let row = &table["stage"].as_array().expect("stages")[index];
    let number = |key: &str| row[key].as_float().or_else(|| row[key].as_integer().map(|v| v as f64)).expect(key);
    Stage {
        resolution,
        v_ref,
        t_conv: number("t_conv_ns") * 1e-9,
        gain: 2.0,
        comparator: Comparator {
            v_on: number("v_on_v"),
            a_tot: number("a_tot"),
            t_pre: number("t_pre_ps") * 1e-12,
            tau_reg: number("tau_reg_ps") * 1e-12,
        },
        tau_dac: number("tau_dac_ps") * 1e-12,
        tau_res: number("tau_res_ps") * 1e-12,
    }
}

/// The worked case of Section V-A: stage 2 of Table I, V_REF of 1 V.
pub fn worked_case() -> Stage {
    table_one(1, 1.0, Resolution::OnePointFive)
}

/// splitmix64: a fixed-seed source of uniform variates in (0, 1]
pub struct Draws(u64);

impl Draws {
    pub fn new(seed: u64) -> Draws {
        Draws(seed)
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        ((z >> 11) as f64 + 1.0) / (1u64 << 53) as f64
    }
}

pub fn close(value: f64, expected: f64, relative: f64) -> bool {
    ((value - expected) / expected).abs() <= relative
}
