mod common;

use common::{close, worked_case};
use metastability::{logic_output, Pdf, Resolution};

// hand figures of the worked case at 1 mV from a threshold, V_REF = 1 V:
// T_comp = 22 ps ln(0.7 / 3.5 mV) = 116.56 ps, T_MDAC = 620 - 116.56 = 503.44 ps,
// exp(-T_MDAC / 200 ps) = 0.080686, exp(-T_MDAC / 100 ps) = 0.0065103.

#[test]
fn comparator_output_and_comparison_time() {
    // 2 x 3 x 0.5 x exp(44 / 22) x 1 mV = 3 x 7.3891 mV
    let v = logic_output([2.0, 3.0, 0.5], 22e-12, 44e-12, 1e-3);
    assert!(close(v, 22.167e-3, 1e-3), "{}", v);
    let t = worked_case().comparator.comparison_time(1e-3);
    assert!(close(t, 116.56e-12, 1e-3), "{}", t);
    let t = worked_case().mdac_time(-1e-3).unwrap();
    assert!(close(t, 503.44e-12, 1e-3), "{}", t);
}

#[test]
fn residue_error_general() {
    // 0.25 x (0.080686 + 0.0065103 - 0.080686 x 0.0065103) = 0.021668 V
    let e = worked_case().residue_error(1e-3).unwrap();
    assert!(close(e, 0.021668, 1e-3), "{}", e);
}

#[test]
fn residue_error_simplified() {
    // 0.25 x 200^(22/100) x exp(-6.2) = 0.25 x 3.2090 x 0.0020294 = 1.6276e-3 V
    let e = worked_case().residue_error_simplified(1e-3).unwrap();
    assert!(close(e, 1.6276e-3, 1e-3), "{}", e);
}

#[test]
fn probability_one_and_a_half_bit() {
    // window: 0.2 x (exp(6.2) x 1 mV / 0.25 V)^(-100/22) = 0.2 x 1.9710^-4.5455 = 9.1527 mV
    // Gaussian of sigma 0.25 V at 0.25 V: 0.96788 /V; P = 2 x 9.1527e-3 x 2 x 0.96788 = 0.035435
    let stage = worked_case();
    let pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    assert!(close(stage.window(1e-3).unwrap(), 9.1527e-3, 1e-3));
    let p = stage.probability(1e-3, &pdf).unwrap();
    assert!(close(p, 0.035435, 1e-3), "{}", p);
}

#[test]
fn probability_three_bit() {
    // largest error 1/8 V; window 0.2 x (exp(6.2) x 8e-3)^(-4.5455) = 0.39195 mV;
    // thresholds at k/4 V for k = -3..3, densities 1.59577 at 0, then 0.96788, 0.21596 and
    // 0.017728 twice each, summed 3.99890 /V; P = 2 x 0.39195e-3 x 3.99890 = 3.1348e-3
    let mut stage = worked_case();
    stage.resolution = Resolution::Bits(3);
    let pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    assert_eq!(stage.thresholds().len(), 7);
    let p = stage.probability(1e-3, &pdf).unwrap();
    assert!(close(p, 3.1348e-3, 1e-3), "{}", p);
}

#[test]
fn densities() {
    let uniform = Pdf::Uniform { low: -1.0, high: 1.0 };
    assert_eq!(uniform.density(0.25).unwrap(), 0.5);
    let gaussian = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    assert!(close(gaussian.density(0.25).unwrap(), 0.96788, 1e-4));
    // 1 / (pi sqrt(1 - 0.25^2)) = 1 / (pi x 0.96825) = 0.32875
    let sine = Pdf::Sinusoidal { centre: 0.0, amplitude: 1.0 };
    assert!(close(sine.density(0.25).unwrap(), 0.32875, 1e-4));
}

#[test]
fn error_referred_to_input() {
    // third stage behind two gains of 2: V_REF / 4 / 4
    assert_eq!(metastability::refer_to_input(0.25, &[2.0, 2.0]), 0.0625);
}

#[test]
fn alpha_form_of_the_error() {
    // Eq. (14) and (15) with T_conv less T_pre; alpha is taken in logarithms, because
    // alpha itself differs from 1 by less than a double resolves
    let stage = worked_case();
    let c = stage.comparator;
    let distance = 1e-3;
    let log_alpha = c.tau_reg * (c.v_on / (c.a_tot * distance)).ln() - (stage.t_conv - c.t_pre);
    let alpha_to = |tau: f64| (log_alpha / tau).exp();
    let (dac, res) = (alpha_to(stage.tau_dac), alpha_to(stage.tau_res));
    let from_alpha = stage.max_error() * (dac + res - dac * res).abs();
    assert!(close(stage.residue_error(distance).unwrap(), from_alpha, 1e-9));
}

#[test]
fn uniform_closed_form_of_many_bits() {
    // Eq. (24): for a uniform input of height 1 / (2 V_REF), (23) equals the approximate
    // closed form times (2^M - 1) / 2^M
    let mut stage = worked_case();
    stage.resolution = Resolution::Bits(4);
    let pdf = Pdf::Uniform { low: -stage.v_ref, high: stage.v_ref };
    let e1 = 1e-3;
    let c = stage.comparator;
    let r = stage.tau_res / c.tau_reg;
    let bracket = ((stage.t_conv - c.t_pre) / stage.tau_res).exp() * e1 / stage.v_ref;
    let closed = c.v_on / (c.a_tot * stage.v_ref) * bracket.powf(-r) * 2f64.powf(4.0 * (1.0 - r));
    let p = stage.probability(e1, &pdf).unwrap();
    assert!(close(p, closed * 15.0 / 16.0, 1e-9), "{} against {}", p, closed * 15.0 / 16.0);
}
