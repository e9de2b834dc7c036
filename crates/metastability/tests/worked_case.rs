mod common;

// eps1 = 0.7 / (3.5 exp((790 - 170) / 22)) = 0.2 / 1.7346e12 = 1.1530e-13 V.
// With tau_res (100 ps) in place of tau_reg it would be 4.06e-4 V, and without T_pre
// 0.2 / exp(790 / 22) = 5.08e-17 V; a tolerance of 1 % fails both.
const EXPECTED: f64 = 1.1530e-13;
const TOLERANCE: f64 = 0.01;

#[test]
fn worked_case_dead_zone() {
    let eps1 = common::worked_case().dead_zone().expect("a valid stage");
    assert!(
        common::close(eps1, EXPECTED, TOLERANCE),
        "worked case of Section V-A: eps1 = {:e} V, expected {:e} V within {} %",
        eps1,
        EXPECTED,
        TOLERANCE * 100.0
    );
}
