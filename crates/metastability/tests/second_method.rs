mod common;

use common::{worked_case, Draws};
use metastability::{Pdf, Pipeline, Resolution, Stage};

const DRAWS: usize = 2_000_000;

/// Share of inputs drawn from `pdf` whose error exceeds `e1`, and its standard error.
fn drawn(pdf: &Pdf, seed: u64, error: impl Fn(f64) -> f64, e1: f64) -> (f64, f64) {
    let mut draws = Draws::new(seed);
    let mut hits = 0usize;
    for _ in 0..DRAWS {
        let v = pdf.draw(draws.next(), draws.next());
        if error(v) > e1 {
            hits += 1;
        }
    }
    let p = hits as f64 / DRAWS as f64;
    (p, (p * (1.0 - p) / DRAWS as f64).sqrt())
}

fn nearest_distance(stage: &Stage, v: f64) -> f64 {
    stage.thresholds().iter().map(|t| v - t).fold(f64::INFINITY, |a, b| if b.abs() < a.abs() { b } else { a })
}

fn agree(formula: f64, (p, sigma): (f64, f64)) {
    assert!(sigma > 0.0 && sigma < 0.05 * p, "too few hits for a comparison: {} +- {}", p, sigma);
    assert!((formula - p).abs() < 4.0 * sigma, "formula {:e}, drawn {:e} +- {:e}", formula, p, sigma);
}

#[test]
fn one_and_a_half_bit_against_drawn_inputs() {
    let stage = worked_case();
    let e1 = 1e-3;
    for (seed, pdf) in [
        (1, Pdf::Gaussian { mean: 0.0, sigma: 0.25 }),
        (2, Pdf::Uniform { low: -1.0, high: 1.0 }),
        (3, Pdf::Sinusoidal { centre: 0.0, amplitude: 0.9 }),
    ] {
        let formula = stage.probability(e1, &pdf).unwrap();
        let error = |v: f64| stage.residue_error_simplified(nearest_distance(&stage, v)).unwrap();
        agree(formula, drawn(&pdf, seed, error, e1));
    }
}

#[test]
fn three_bit_against_drawn_inputs() {
    let mut stage = worked_case();
    stage.resolution = Resolution::Bits(3);
    let pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    let e1 = 1e-3;
    let formula = stage.probability(e1, &pdf).unwrap();
    let error = |v: f64| stage.residue_error_simplified(nearest_distance(&stage, v)).unwrap();
    agree(formula, drawn(&pdf, 4, error, e1));
}

#[test]
fn pipeline_against_drawn_inputs() {
    let stage = worked_case();
    let pipeline = Pipeline { stages: vec![stage, stage, stage] };
    let pdf = Pdf::Uniform { low: -1.0, high: 1.0 };
    let e1 = 1e-3;
    let formula = pipeline.probability(e1, &pdf).unwrap();
    let error = |v: f64| {
        let mut input = v;
        let mut gain = 1.0;
        let mut worst: f64 = 0.0;
        for s in &pipeline.stages {
            worst = worst.max(s.residue_error_simplified(nearest_distance(s, input)).unwrap() / gain);
            input = s.residue(input);
            gain *= s.gain;
        }
        worst
    };
    let (p, sigma) = drawn(&pdf, 5, error, e1);
    agree(formula, (p, sigma));

    // Eq. (26) as printed leaves each later window at its own stage's input; that sum is 7 %
    // higher here and lies outside the drawn figure's error
    let terms = pipeline.contributions(e1, &pdf).unwrap();
    let printed: f64 = terms.iter().enumerate().map(|(k, t)| t * pipeline.gain_before(k)).sum();
    assert!((printed - p).abs() > 4.0 * sigma, "printed form {:e} is not told apart from {:e}", printed, p);
}

#[test]
fn general_error_against_settling_waveform() {
    // Eq. (8) evaluated at T_MDAC, against Eq. (12): the residue that settles from V_in
    // towards D V_REF / 2, compared with the ideal residue A_res (V_in - D V_REF / 2)
    let stage = worked_case();
    let gain = 2.0;
    for (distance, decision) in [(1e-3, 0.0), (1e-3, 1.0), (-3e-4, 0.0), (2e-6, 1.0)] {
        let v_in = stage.v_ref / 4.0 + distance;
        let t = stage.mdac_time(distance).unwrap();
        let settled_dac = 1.0 - (-t / stage.tau_dac).exp();
        let settled_res = 1.0 - (-t / stage.tau_res).exp();
        let half = decision * stage.v_ref / 2.0;
        let residue = gain * (v_in - v_in * (1.0 - settled_dac) - half * settled_dac) * settled_res;
        let ideal = gain * (v_in - half);
        let from_waveform = (ideal - residue).abs() / gain;
        let model = stage.residue_error(distance).unwrap() * (v_in - half).abs() / stage.max_error();
        assert!(common::close(from_waveform, model, 1e-9), "{} against {}", from_waveform, model);
    }
}

#[test]
fn simplified_approaches_general() {
    let mut previous = f64::INFINITY;
    for ratio in [1.0, 0.3, 0.1, 0.03, 0.01] {
        let mut stage = worked_case();
        stage.tau_dac = ratio * stage.tau_res;
        let general = stage.residue_error(1e-3).unwrap();
        let simplified = stage.residue_error_simplified(1e-3).unwrap();
        let gap = (general / simplified - 1.0).abs();
        assert!(gap <= previous, "gap {} at tau_DAC / tau_res = {}", gap, ratio);
        previous = gap;
    }
    assert!(previous < 1e-6, "{}", previous);
}

#[test]
fn three_bit_falls_against_one_and_a_half_bit() {
    // Section VI-B: with sigma = V_REF / 4 the 3-bit stage is lower by about 2 x 2^(-tau_res/tau_reg);
    // the sum of the Gaussian terms makes it 3.3 % more than that
    let stage = worked_case();
    let mut three = stage;
    three.resolution = Resolution::Bits(3);
    let pdf = Pdf::Gaussian { mean: 0.0, sigma: 0.25 };
    let ratio = three.probability(1e-3, &pdf).unwrap() / stage.probability(1e-3, &pdf).unwrap();
    let paper = 2.0 * 2f64.powf(-stage.tau_res / stage.comparator.tau_reg);
    assert!(common::close(ratio, paper, 0.05), "{} against {}", ratio, paper);
}
