use crate::ModelError;
use std::f64::consts::PI;

/// Probability density of the stage input, in 1/V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Pdf {
    Uniform { low: f64, high: f64 },
    Gaussian { mean: f64, sigma: f64 },
    Sinusoidal { centre: f64, amplitude: f64 },
}

impl Pdf {
    pub fn check(&self) -> Result<(), ModelError> {
        let finite = |values: &[f64]| values.iter().all(|v| v.is_finite());
        match *self {
            Pdf::Uniform { low, high } if finite(&[low, high]) && high > low => Ok(()),
            Pdf::Gaussian { mean, sigma } if finite(&[mean, sigma]) && sigma > 0.0 => Ok(()),
            Pdf::Sinusoidal { centre, amplitude } if finite(&[centre, amplitude]) && amplitude > 0.0 => Ok(()),
            _ => Err(ModelError(format!("{:?} is not a density: its width must be positive and finite", self))),
        }
    }

    /// Density at `v`. A sinusoid's density is unbounded at its peaks, so a threshold
    /// exactly there has no finite density and is refused.
    pub fn density(&self, v: f64) -> Result<f64, ModelError> {
        self.check()?;
        match *self {
            Pdf::Uniform { low, high } => Ok(if v >= low && v <= high { 1.0 / (high - low) } else { 0.0 }),
            Pdf::Gaussian { mean, sigma } => {
                let z = (v - mean) / sigma;
                Ok((-0.5 * z * z).exp() / (sigma * (2.0 * PI).sqrt()))
            }
            Pdf::Sinusoidal { centre, amplitude } => {
                let offset = (v - centre).abs();
                if offset > amplitude {
                    Ok(0.0)
                } else if offset == amplitude {
                    Err(ModelError(format!(
                        "a sinusoid of amplitude {} V has no finite density at its peak {} V",
                        amplitude, v
                    )))
                } else {
                    Ok(1.0 / (PI * (amplitude * amplitude - offset * offset).sqrt()))
                }
            }
        }
    }

    /// A draw from the density, given two independent uniform variates in (0, 1].
    pub fn draw(&self, first: f64, second: f64) -> f64 {
        match *self {
            Pdf::Uniform { low, high } => low + (high - low) * first,
            Pdf::Gaussian { mean, sigma } => mean + sigma * (-2.0 * first.ln()).sqrt() * (2.0 * PI * second).cos(),
            Pdf::Sinusoidal { centre, amplitude } => centre + amplitude * (2.0 * PI * first).sin(),
        }
    }
}
