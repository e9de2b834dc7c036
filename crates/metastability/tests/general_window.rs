mod common;

use common::{close, worked_case};
use metastability::{Pdf, Resolution, Stage, SETTLING_RATIO_LIMIT, WINDOW_PRECISION};

const GAUSSIAN: Pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };

fn with_tau_dac(ratio: f64) -> Stage {
    let mut stage = worked_case();
    stage.tau_dac = ratio * stage.tau_res;
    stage
}

#[test]
fn worked_case_by_hand() {
    let stage = worked_case();
    assert!(close(stage.error_floor_general().unwrap(), 1.145104235663665e-2, 1e-12));
    let window = stage.window_general(0.02).unwrap();
    assert!(close(window, 1.986034189075776e-3, 1e-12), "{:e}", window);
    assert!(close(stage.mdac_time(window).unwrap(), 518.5320931073e-12, 1e-10));
    let p = stage.probability_general(0.02, &GAUSSIAN).unwrap();
    assert!(close(p, 7.688994106407276e-3, 1e-12), "{:e}", p);
}

#[test]
fn general_error_falls_with_distance() {
    for ratio in [1e-3, 0.5, 1.0, 2.0, 10.0] {
        let stage = with_tau_dac(ratio);
        let eps1 = stage.dead_zone().unwrap();
        let span = (stage.window_limit() / eps1).ln();
        let steps = 2000;
        let mut previous = stage.max_error();
        for k in 1..=steps {
            let distance = eps1 * (span * k as f64 / steps as f64).exp();
            let error = stage.residue_error(distance).unwrap();
            assert!(error < previous, "tau_DAC / tau_res = {}: {:e} at {:e} V", ratio, error, distance);
            previous = error;
        }
    }
}

#[test]
fn fast_dac_matches_simplified_window() {
    let stage = with_tau_dac(1e-3);
    for e1 in [0.1, 1e-2, 3e-3, 1e-3] {
        let general = stage.window_general(e1).unwrap();
        let simplified = stage.window(e1).unwrap();
        assert!(close(general, simplified, 0.01), "E1 = {:e}: {:e} against {:e}", e1, general, simplified);
        let general = stage.probability_general(e1, &GAUSSIAN).unwrap();
        let simplified = stage.probability(e1, &GAUSSIAN).unwrap();
        assert!(close(general, simplified, 0.01), "E1 = {:e}: {:e} against {:e}", e1, general, simplified);
    }
}

#[test]
fn equal_time_constants_widen_the_window() {
    // with tau_DAC = tau_res, (12) is b (2 - b) where (16) is b, for b = exp(-T_MDAC / tau_res);
    // at x = E1 / (V_REF / 4), b = 1 - sqrt(1 - x) against x, so the windows differ by
    // (x / b)^(tau_res / tau_reg) = (1 + sqrt(1 - x))^(tau_res / tau_reg), 22.3 to 23.2 here
    let stage = with_tau_dac(1.0);
    let exponent = stage.tau_res / stage.comparator.tau_reg;
    for e1 in [1e-2, 3e-3, 1e-3] {
        let x = e1 / stage.max_error();
        let expected = (1.0 + (1.0 - x).sqrt()).powf(exponent);
        let ratio = stage.window_general(e1).unwrap() / stage.window(e1).unwrap();
        assert!(close(ratio, expected, 1e-10), "E1 = {:e}: {} against {}", e1, ratio, expected);
        assert!(ratio > 22.0, "{}", ratio);
    }
}

#[test]
fn error_at_the_window_is_e1() {
    for ratio in [1e-3, 0.5, 1.0, 2.0] {
        let stage = with_tau_dac(ratio);
        let floor = stage.error_floor_general().unwrap();
        for fraction in [1e-6, 1e-3, 0.1, 0.5, 0.9, 0.999] {
            let e1 = floor * (stage.max_error() / floor).powf(fraction);
            let window = stage.window_general(e1).unwrap();
            let error = stage.residue_error(window).unwrap();
            assert!(close(error, e1, WINDOW_PRECISION), "tau_DAC / tau_res = {}: {:e} against {:e}", ratio, error, e1);
            assert!(stage.residue_error(window * (1.0 - 1e-9)).unwrap() > e1);
            assert!(stage.residue_error(window * (1.0 + 1e-9)).unwrap() < e1);
        }
    }
}

#[test]
fn swapped_time_constants_give_the_same_window() {
    // (12) is symmetric in tau_DAC and tau_res
    let first = worked_case();
    let second = Stage { tau_dac: first.tau_res, tau_res: first.tau_dac, ..first };
    assert!(first.tau_dac > first.tau_res);
    for e1 in [0.02, 0.05, 0.2] {
        let (a, b) = (first.window_general(e1).unwrap(), second.window_general(e1).unwrap());
        assert!(close(a, b, 2.0 * WINDOW_PRECISION), "E1 = {:e}: {:e} against {:e}", e1, a, b);
    }
}

#[test]
fn three_bit_stage() {
    let mut stage = worked_case();
    stage.resolution = Resolution::Bits(3);
    let e1 = 0.5 * (stage.error_floor_general().unwrap() + stage.max_error());
    let window = stage.window_general(e1).unwrap();
    assert!(close(stage.residue_error(window).unwrap(), e1, WINDOW_PRECISION));
    let mut density = 0.0;
    for threshold in stage.thresholds() {
        density += GAUSSIAN.density(threshold).unwrap();
    }
    let p = stage.probability_general(e1, &GAUSSIAN).unwrap();
    assert!(close(p, 2.0 * window * density, 1e-15), "{:e}", p);
}

#[test]
fn error_at_and_just_past_the_largest() {
    let stage = worked_case();
    let largest = stage.max_error();
    assert_eq!(stage.window_general(largest).unwrap(), 0.0);
    assert_eq!(stage.window_general(largest * (1.0 + 1e-9)).unwrap(), 0.0);
    assert_eq!(stage.probability_general(largest * (1.0 + 1e-9), &GAUSSIAN).unwrap(), 0.0);

    // just below, (12) is close to 1 - T^2 / (tau_DAC tau_res) of the largest error, so
    // T_MDAC = sqrt(1e-9 x 200 ps x 100 ps) = 4.47e-3 ps and the window is eps1 (1 + 2.03e-4)
    let eps1 = stage.dead_zone().unwrap();
    let t = (1e-9 * stage.tau_dac * stage.tau_res).sqrt();
    let expected = eps1 * (t / stage.comparator.tau_reg).exp();
    let window = stage.window_general(largest * (1.0 - 1e-9)).unwrap();
    assert!(window > eps1 && close(window, expected, 1e-6), "{:e} against {:e}", window, expected);
    assert!(stage.probability_general(largest * (1.0 - 1e-9), &GAUSSIAN).unwrap() > 0.0);
}

#[test]
fn error_at_and_just_below_the_general_floor() {
    let stage = worked_case();
    let floor = stage.error_floor_general().unwrap();
    assert!(floor > stage.error_floor().unwrap());
    let window = stage.window_general(floor * (1.0 + 1e-9)).unwrap();
    assert!(window <= stage.window_limit() && close(window, stage.window_limit(), 1e-6), "{:e}", window);
    let error = stage.window_general(floor * (1.0 - 1e-9)).unwrap_err().to_string();
    assert!(error.contains("below the error floor"), "{}", error);
    assert!(stage.probability_general(floor * (1.0 - 1e-9), &GAUSSIAN).is_err());
}

#[test]
fn settling_ratio_at_and_just_past_its_limit_in_both_orders() {
    let base = worked_case();
    let longest = SETTLING_RATIO_LIMIT * base.comparator.tau_reg;
    for slow_dac in [true, false] {
        for (tau, accepted) in [(longest, true), (longest * (1.0 + 1e-9), false)] {
            let mut stage = base;
            if slow_dac {
                stage.tau_dac = tau;
            } else {
                stage.tau_res = tau;
            }
            let e1 = 0.5 * (stage.error_floor_general().unwrap() + stage.max_error());
            match stage.window_general(e1) {
                Ok(window) => {
                    assert!(accepted, "tau = {:e} s should be refused", tau);
                    assert!(close(stage.residue_error(window).unwrap(), e1, WINDOW_PRECISION));
                }
                Err(error) => {
                    assert!(!accepted, "tau = {:e} s: {}", tau, error);
                    assert!(error.to_string().contains("slower of tau_DAC and tau_res"), "{}", error);
                }
            }
        }
    }
}

#[test]
fn garbled_input_is_refused() {
    let stage = worked_case();
    for e1 in [0.0, -0.02, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let error = stage.window_general(e1).unwrap_err().to_string();
        assert!(error.contains("E1 must be positive"), "{}", error);
        assert!(stage.probability_general(e1, &GAUSSIAN).is_err());
    }
    let mut bad = worked_case();
    bad.tau_dac = f64::NAN;
    assert!(bad.window_general(0.02).is_err());
    let mut bad = worked_case();
    bad.tau_res = -100e-12;
    assert!(bad.window_general(0.02).is_err());
    let mut bad = worked_case();
    bad.resolution = Resolution::Bits(13);
    assert!(bad.probability_general(0.02, &GAUSSIAN).is_err());
    let flat = Pdf::Gaussian { mean: 0.0, sigma: 0.0 };
    assert!(stage.probability_general(0.02, &flat).is_err());
}
