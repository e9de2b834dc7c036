mod common;

use common::worked_case;
use metastability::{Comparator, Pdf, Pipeline, Resolution, Stage};

#[test]
fn conversion_time_equal_to_and_just_above_pre_time() {
    let mut stage = worked_case();
    stage.t_conv = stage.comparator.t_pre;
    let eps1 = stage.dead_zone().unwrap();
    assert!(common::close(eps1, 0.2, 1e-12), "no time to regenerate: eps1 = V_on / A_tot, not {}", eps1);
    stage.t_conv = stage.comparator.t_pre * (1.0 + 1e-9);
    let eps1 = stage.dead_zone().unwrap();
    assert!(eps1 < 0.2 && eps1 > 0.2 * (1.0 - 1e-6), "{}", eps1);
    stage.t_conv = stage.comparator.t_pre * (1.0 - 1e-9);
    let error = stage.dead_zone().unwrap_err().to_string();
    assert!(error.contains("shorter than T_pre"), "{}", error);
}

#[test]
fn input_inside_and_just_outside_dead_zone() {
    let stage = worked_case();
    let eps1 = stage.dead_zone().unwrap();
    let largest = stage.max_error();
    for distance in [eps1 * (1.0 - 1e-6), -eps1 * (1.0 - 1e-6)] {
        assert_eq!(stage.residue_error(distance).unwrap(), largest);
        assert_eq!(stage.residue_error_simplified(distance).unwrap(), largest);
    }
    for distance in [eps1 * (1.0 + 1e-6), -eps1 * (1.0 + 1e-6)] {
        for error in [stage.residue_error(distance).unwrap(), stage.residue_error_simplified(distance).unwrap()] {
            assert!(error < largest && error > 0.999 * largest, "{} against {}", error, largest);
        }
    }
}

#[test]
fn error_at_and_just_past_the_largest() {
    let stage = worked_case();
    let pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    let largest = stage.max_error();
    assert_eq!(stage.probability(largest, &pdf).unwrap(), 0.0);
    assert_eq!(stage.probability(largest * (1.0 + 1e-9), &pdf).unwrap(), 0.0);
    // just below, the window is the dead zone itself
    let eps1 = stage.dead_zone().unwrap();
    let below = stage.probability(largest * (1.0 - 1e-9), &pdf).unwrap();
    let dead = 2.0 * eps1 * 2.0 * pdf.density(0.25).unwrap();
    assert!(common::close(below, dead, 1e-6), "{} against {}", below, dead);

    let pipeline = Pipeline { stages: vec![stage, stage] };
    assert_eq!(pipeline.max_error(), largest);
    assert_eq!(pipeline.probability(largest * (1.0 + 1e-9), &pdf).unwrap(), 0.0);
    assert!(pipeline.probability(largest * (1.0 - 1e-9), &pdf).unwrap() > 0.0);
}

#[test]
fn sinusoid_threshold_outside_inside_and_at_its_peak() {
    let sine = Pdf::Sinusoidal { centre: 0.0, amplitude: 0.25 };
    assert_eq!(sine.density(0.25 * (1.0 + 1e-9)).unwrap(), 0.0);
    assert!(sine.density(0.25 * (1.0 - 1e-9)).unwrap() > 1e3);
    assert!(sine.density(0.25).is_err());
}

#[test]
fn garbled_parameters_are_refused() {
    let mut stage = worked_case();
    stage.tau_res = 0.0;
    assert!(stage.residue_error(1e-3).is_err());
    let mut stage = worked_case();
    stage.comparator.a_tot = f64::NAN;
    assert!(stage.dead_zone().is_err());
    let mut stage = worked_case();
    stage.resolution = Resolution::Bits(0);
    assert!(stage.window(1e-3).is_err());
    assert!(worked_case().window(0.0).is_err());
    assert!(worked_case().window(-1e-3).is_err());
    assert!(Pdf::Gaussian { mean: 0.0, sigma: 0.0 }.density(0.0).is_err());
    assert!(Pdf::Uniform { low: 1.0, high: -1.0 }.density(0.0).is_err());
    assert!(Pipeline { stages: vec![] }.probability(1e-3, &Pdf::Uniform { low: -1.0, high: 1.0 }).is_err());
}

fn slow_and_fast() -> (Stage, Stage) {
    let slow = worked_case();
    let fast = Stage { comparator: Comparator { tau_reg: 11e-12, ..slow.comparator }, ..slow };
    (slow, fast)
}

#[test]
fn dominant_stage_in_both_orders() {
    let pdf = Pdf::Uniform { low: -1.0, high: 1.0 };
    let (slow, fast) = slow_and_fast();
    let e1 = 1e-3;
    let first = Pipeline { stages: vec![slow, fast] };
    let second = Pipeline { stages: vec![fast, slow] };
    let terms = first.contributions(e1, &pdf).unwrap();
    assert!(terms[0] > terms[1], "{:?}", terms);
    assert_eq!(first.dominant(e1, &pdf).unwrap(), 0);
    let terms = second.contributions(e1, &pdf).unwrap();
    assert!(terms[1] > terms[0], "{:?}", terms);
    assert_eq!(second.dominant(e1, &pdf).unwrap(), 1);
}

#[test]
fn thresholds_of_later_stages() {
    // two 1.5-bit stages: the second one's thresholds fall at +-1/8, +-3/8 and +-5/8 of V_REF
    let stage = worked_case();
    let pipeline = Pipeline { stages: vec![stage, stage] };
    let found = pipeline.input_thresholds(1);
    let expected = [-0.625, -0.375, -0.125, 0.125, 0.375, 0.625];
    assert_eq!(found.len(), expected.len(), "{:?}", found);
    for (a, b) in found.iter().zip(expected) {
        assert!((a - b).abs() < 1e-12, "{:?}", found);
    }
    let level = pipeline.stages[0].residue(0.3);
    assert!((level - 2.0 * (0.3 - 0.5)).abs() < 1e-12);
}

#[test]
fn error_at_and_just_below_the_floor() {
    // below the floor the window would reach past the midpoint to the next threshold
    let stage = worked_case();
    let floor = stage.error_floor().unwrap();
    let window = stage.window(floor * (1.0 + 1e-9)).unwrap();
    assert!(common::close(window, stage.window_limit(), 1e-6), "{}", window);
    let error = stage.window(floor * (1.0 - 1e-6)).unwrap_err().to_string();
    assert!(error.contains("below the error floor"), "{}", error);
}

#[test]
fn pre_time_of_zero_is_accepted() {
    let mut stage = worked_case();
    stage.comparator.t_pre = 0.0;
    stage.comparator.check().expect("T_pre = 0 is zero or positive");
    stage.comparator.t_pre = -1e-15;
    let error = stage.comparator.check().unwrap_err().to_string();
    assert!(error.contains("zero or positive"), "{}", error);
}

#[test]
fn dominant_stage_on_a_tie_is_the_first() {
    // an input that never comes near a threshold gives every stage a share of zero
    let pdf = Pdf::Uniform { low: 0.9, high: 0.95 };
    let stage = worked_case();
    let pipeline = Pipeline { stages: vec![stage, stage, stage] };
    let terms = pipeline.contributions(1e-3, &pdf).unwrap();
    assert!(terms.iter().all(|&term| term == 0.0), "{:?}", terms);
    assert_eq!(pipeline.dominant(1e-3, &pdf).unwrap(), 0);
}
