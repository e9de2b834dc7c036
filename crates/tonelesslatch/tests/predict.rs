use std::path::{Path, PathBuf};
use tonelesslatch::design::Comparator;
use tonelesslatch::limits::Limits;
use tonelesslatch::predict::{invert, predict, spread_step, HalfCircuit, Prediction, Wiring};
use tonelesslatch::tables::Tables;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn wiring(design: &Comparator) -> Wiring {
    tonelesslatch::size::wiring_of(design).unwrap()
}

fn committed() -> (Comparator, Tables, Limits) {
    let design = Comparator::load(&root().join("designs/comparator.toml")).unwrap();
    let tables = Tables::load(&root().join("tables")).unwrap();
    let limits = Limits::load(&root().join("signoff/comparator.limits.toml")).unwrap();
    (design, tables, limits)
}

fn at(design: &Comparator, tables: &Tables, limits: &Limits, corner: &str, vcm: f64) -> Prediction {
    let corner = limits.corners.iter().find(|c| c.name == corner).unwrap();
    predict(design, tables, &wiring(design), corner, vcm).unwrap()
}

fn half() -> HalfCircuit {
    HalfCircuit {
        gm_n: 800e-6,
        gm_p: 250e-6,
        gds_n: 40e-6,
        gds_p: 25e-6,
        gmb_n: 150e-6,
        gds_input: 1e3,
        c_x: 45e-15,
        c_p: 25e-15,
        c_coupling: 0.0,
    }
}

#[test]
fn with_p_held_the_rate_is_gm_over_c() {
    let h = half();
    let hand = (800e-6 + 250e-6 - 40e-6 - 25e-6) / 45e-15;
    assert!((h.rate().unwrap() / hand - 1.0).abs() < 1e-6);
}

#[test]
fn the_coupling_of_x_and_p_enters_with_its_sign() {
    // larger root of det(A - sC) = 0 for these values, solved apart with scipy.linalg.eigvals
    let h = HalfCircuit {
        gm_n: 1e-3,
        gm_p: 0.2e-3,
        gds_n: 0.05e-3,
        gds_p: 0.02e-3,
        gmb_n: 0.1e-3,
        gds_input: 2e-3,
        c_x: 40e-15,
        c_p: 20e-15,
        c_coupling: 5e-15,
    };
    assert!((h.rate().unwrap() / 2.0508123362e10 - 1.0).abs() < 1e-6);
    let flipped = HalfCircuit { c_coupling: -5e-15, ..h };
    assert!((flipped.rate().unwrap() / 2.0508123362e10 - 1.0).abs() > 1e-3);
}

#[test]
fn a_free_p_node_slows_the_latch() {
    let held = half().rate().unwrap();
    let free = HalfCircuit { gds_input: 4e-3, ..half() }.rate().unwrap();
    assert!(free < 0.95 * held, "{} against {}", free, held);
}

#[test]
fn a_pair_without_gain_does_not_regenerate() {
    assert!(HalfCircuit { gm_n: 20e-6, gm_p: 20e-6, ..half() }.rate().is_err());
}

#[test]
fn small_matrices_invert() {
    let inverse = invert([[2.0, 1.0], [1.0, 3.0]]).unwrap();
    let expected = [[0.6, -0.2], [-0.2, 0.4]];
    for i in 0..2 {
        for j in 0..2 {
            assert!((inverse[i][j] - expected[i][j]).abs() < 1e-12);
        }
    }
    assert!(invert([[1.0, 2.0], [2.0, 4.0]]).is_err());
}

#[test]
fn every_corner_and_common_mode_is_predicted() {
    let (design, tables, limits) = committed();
    tables.check_corners(&limits.corners).unwrap();
    let w = wiring(&design);
    for corner in &limits.corners {
        for vcm in limits.common_modes("tau_reg").unwrap() {
            let p = predict(&design, &tables, &w, corner, vcm).unwrap();
            for value in [p.a1, p.regeneration.tau, p.t_pre, p.delay, p.current, p.offset, p.noise] {
                assert!(value.is_finite() && value > 0.0, "{} {} V: {:?}", corner.name, vcm, p);
            }
            assert!(p.delay > p.t_pre);
        }
    }
}

#[test]
fn the_gain_is_gm_times_the_load_and_output_resistance() {
    let (design, tables, limits) = committed();
    let p = at(&design, &tables, &limits, "tt", 0.9);
    assert!(p.a1 > 0.9 * p.gm_input * p.load && p.a1 < p.gm_input * p.load);
    let drop = p.tail_current / 2.0 * p.load;
    assert!((p.vdd - drop - p.v_out).abs() < 1e-3, "{} against {}", p.v_out, p.vdd - drop);
}

#[test]
fn the_quartered_latch_is_slower_at_every_corner() {
    let (design, tables, limits) = committed();
    let mut quartered = design.clone();
    quartered.latch.nmos_pair.fingers /= 4;
    quartered.latch.pmos_pair.fingers /= 4;
    for corner in &limits.corners {
        let nominal = at(&design, &tables, &limits, &corner.name, 0.9);
        let fault = at(&quartered, &tables, &limits, &corner.name, 0.9);
        assert!(fault.regeneration.tau > 1.5 * nominal.regeneration.tau, "{}", corner.name);
    }
}

#[test]
fn the_halved_input_pair_raises_the_offset() {
    let (design, tables, limits) = committed();
    let mut halved = design.clone();
    halved.preamp.input_pair.w /= 2.0;
    let nominal = at(&design, &tables, &limits, "tt", 0.9);
    let fault = at(&halved, &tables, &limits, "tt", 0.9);
    assert!(fault.offset > 1.2 * nominal.offset, "{} against {}", fault.offset, nominal.offset);
}

#[test]
fn a_net_missing_from_the_wiring_fails() {
    let (design, tables, limits) = committed();
    let mut w = wiring(&design);
    w.nets.remove("x");
    let error = predict(&design, &tables, &w, &limits.corners[0], 0.9).unwrap_err();
    assert!(error.contains("no net x"), "{}", error);
}

#[test]
fn a_node_on_a_resistor_settles_at_half_the_noise_over_its_rate() {
    // dS/dt = 2 J S + Q on a node that decays at 1 / tau settles at Q tau / 2
    let tau = 20e-12;
    let j = [[-1.0 / tau, 0.0], [0.0, -2.0 / tau]];
    let q = [[3.0, 1.0], [1.0, 0.0]];
    let mut s = [[0.0; 2]; 2];
    for _ in 0..20000 {
        spread_step(&mut s, &j, &q, 0.01e-12);
    }
    assert!((s[0][0] / (3.0 * tau / 2.0) - 1.0).abs() < 1e-3, "{:?}", s);
    assert!((s[0][1] / (tau / 3.0) - 1.0).abs() < 1e-3, "{:?}", s);
    assert_eq!(s[0][1], s[1][0]);
    assert!(s[1][1].abs() < 1e-30);
}

#[test]
fn the_noise_is_the_preamp_and_latch_shares_together() {
    let (design, tables, limits) = committed();
    let p = at(&design, &tables, &limits, "ff_hot_high", 0.775);
    let shares: f64 = p.latch_noise.shares.iter().sum();
    assert!((p.noise * p.noise - p.preamp_noise.value.powi(2) - shares).abs() < 1e-6 * p.noise * p.noise);
    // the preamp share is 2 (4kT gamma gm + 4kT / R) over gm^2 and the 4 R C of the output pole
    let kt = 1.380649e-23 * (125.0 + 273.15);
    let n = &p.preamp_noise;
    let hand = 2.0 * 4.0 * kt * (n.gamma * p.gm_input + 1.0 / p.load) / (p.gm_input * p.gm_input * 4.0 * n.r_out * n.c_out);
    assert!((n.value / hand.sqrt() - 1.0).abs() < 1e-9);
    assert!(p.latch_noise.shares.iter().all(|share| *share > 0.0));
    for gamma in [n.gamma, p.latch_noise.gamma[0], p.latch_noise.gamma[1], p.latch_noise.gamma[2]] {
        assert!((0.5..3.0).contains(&gamma), "{}", gamma);
    }
}

#[test]
fn the_halved_input_pair_raises_the_noise_and_the_latch_share_falls_with_the_gain() {
    let (design, tables, limits) = committed();
    let mut halved = design.clone();
    halved.preamp.input_pair.w /= 2.0;
    let nominal = at(&design, &tables, &limits, "ff_hot_high", 0.775);
    let fault = at(&halved, &tables, &limits, "ff_hot_high", 0.775);
    assert!(fault.noise > nominal.noise, "{} against {}", fault.noise, nominal.noise);
    let latch = |p: &Prediction| p.latch_noise.shares.iter().sum::<f64>().sqrt() * p.a1;
    assert!((latch(&fault) / latch(&nominal) - 1.0).abs() < 0.1, "{} against {}", latch(&fault), latch(&nominal));
}
