//! Metastability of pipelined ADC stages after S. Hashemi and B. Razavi, "Analysis of
//! Metastability in Pipelined ADCs", IEEE JSSC 2014, Sections IV to VI. SI units throughout.

pub mod pdf;

pub use pdf::Pdf;
use std::fmt;

#[derive(Clone, Debug, PartialEq)]
pub struct ModelError(pub String);

impl fmt::Display for ModelError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ModelError {}

fn positive(name: &str, value: f64) -> Result<(), ModelError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(ModelError(format!("{} must be positive and finite, not {}", name, value)))
    }
}

/// Halvings of the general window's bracket. The bracket spans at most ln 2 x 1e6 = 6.93e5 in
/// the logarithm of the distance, and 60 halvings bring that down to 6.0e-13.
pub const HALVINGS: u32 = 60;

/// Largest ratio of the slower of tau_DAC and tau_res to tau_reg that the general window takes.
pub const SETTLING_RATIO_LIMIT: f64 = 1e6;

/// Relative precision of the general window.
pub const WINDOW_PRECISION: f64 = 1e-12;

/// Equation (2): the logic output of a metastable comparator, A1 A2 A3 exp(t / tau_reg) Vin.
pub fn logic_output(gains: [f64; 3], tau_reg: f64, t: f64, v_in: f64) -> f64 {
    gains.iter().product::<f64>() * (t / tau_reg).exp() * v_in
}

/// The comparator as the model sees it: A_tot = A1 A2 A3, and V_on, the logic level that
/// turns a DAC switch half on.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Comparator {
    pub v_on: f64,
    pub a_tot: f64,
    pub t_pre: f64,
    pub tau_reg: f64,
}

impl Comparator {
    pub fn check(&self) -> Result<(), ModelError> {
        positive("V_on", self.v_on)?;
        positive("A_tot", self.a_tot)?;
        positive("tau_reg", self.tau_reg)?;
        if !(self.t_pre.is_finite() && self.t_pre >= 0.0) {
            return Err(ModelError(format!("T_pre must be zero or positive, not {}", self.t_pre)));
        }
        Ok(())
    }

    /// Equation (3): time for an input `distance` from the threshold to reach V_on.
    pub fn comparison_time(&self, distance: f64) -> f64 {
        self.tau_reg * (self.v_on / (self.a_tot * distance.abs())).ln()
    }
}

/// Sub-ADC resolution: the 1.5-bit stage of Fig. 2, or an M-bit stage of Section VI-B.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Resolution {
    OnePointFive,
    Bits(u32),
}

/// One pipeline stage: its conversion time, reference, residue gain, comparator and MDAC.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stage {
    pub resolution: Resolution,
    pub v_ref: f64,
    pub t_conv: f64,
    pub gain: f64,
    pub comparator: Comparator,
    pub tau_dac: f64,
    pub tau_res: f64,
}

impl Stage {
    pub fn check(&self) -> Result<(), ModelError> {
        self.comparator.check()?;
        positive("V_REF", self.v_ref)?;
        positive("T_conv", self.t_conv)?;
        positive("residue gain", self.gain)?;
        positive("tau_DAC", self.tau_dac)?;
        positive("tau_res", self.tau_res)?;
        if let Resolution::Bits(bits) = self.resolution {
            if !(1..=12).contains(&bits) {
                return Err(ModelError(format!("an M-bit stage takes 1 to 12 bits, not {}", bits)));
            }
        }
        if self.t_conv < self.comparator.t_pre {
            return Err(ModelError(format!(
                "T_conv ({} s) is shorter than T_pre ({} s), so the comparator never starts",
                self.t_conv, self.comparator.t_pre
            )));
        }
        Ok(())
    }

    /// Time the comparator may regenerate in: T_conv less T_pre.
    fn regeneration_window(&self) -> f64 {
        self.t_conv - self.comparator.t_pre
    }

    /// The largest input-referred error the stage can make: V_REF/4, or V_REF/2^M (Eq. 22).
    pub fn max_error(&self) -> f64 {
        match self.resolution {
            Resolution::OnePointFive => self.v_ref / 4.0,
            Resolution::Bits(bits) => self.v_ref / 2f64.powi(bits as i32),
        }
    }

    /// Decision thresholds of the sub-ADC at the stage input.
    pub fn thresholds(&self) -> Vec<f64> {
        match self.resolution {
            Resolution::OnePointFive => vec![-self.v_ref / 4.0, self.v_ref / 4.0],
            Resolution::Bits(bits) => {
                let step = self.v_ref / 2f64.powi(bits as i32 - 1);
                let last = 2i64.pow(bits - 1) - 1;
                (-last..=last).map(|k| k as f64 * step).collect()
            }
        }
    }

    /// Regions of the sub-ADC over the input range, each with its DAC level.
    fn regions(&self) -> Vec<(f64, f64, f64)> {
        let mut edges = vec![-self.v_ref];
        edges.extend(self.thresholds());
        edges.push(self.v_ref);
        edges
            .windows(2)
            .map(|w| {
                let level = match self.resolution {
                    Resolution::OnePointFive => {
                        let centre = 0.5 * (w[0] + w[1]);
                        (centre / (self.v_ref / 2.0)).round() * self.v_ref / 2.0
                    }
                    Resolution::Bits(_) => 0.5 * (w[0] + w[1]),
                };
                (w[0], w[1], level)
            })
            .collect()
    }

    /// Equation (9), with T_pre taken off T_conv: half-width of the region around a threshold
    /// where the DAC switch never turns on.
    pub fn dead_zone(&self) -> Result<f64, ModelError> {
        self.check()?;
        let c = &self.comparator;
        Ok(c.v_on / (c.a_tot * (self.regeneration_window() / c.tau_reg).exp()))
    }

    /// Equation (4): time left for DAC and residue settling, zero inside the dead zone.
    pub fn mdac_time(&self, distance: f64) -> Result<f64, ModelError> {
        let eps1 = self.dead_zone()?;
        if distance.abs() <= eps1 {
            return Ok(0.0);
        }
        Ok(self.regeneration_window() - self.comparator.comparison_time(distance))
    }

    /// Equation (12), with T_MDAC from (4): input-referred residue error of an input
    /// `distance` from a threshold, for any ratio of tau_DAC to tau_res.
    pub fn residue_error(&self, distance: f64) -> Result<f64, ModelError> {
        let t = self.mdac_time(distance)?;
        Ok(self.max_error() * self.unsettled(t))
    }

    /// The bracketed term of (12): the error as a fraction of the largest, after `t` of settling.
    fn unsettled(&self, t: f64) -> f64 {
        let dac = (-t / self.tau_dac).exp();
        let res = (-t / self.tau_res).exp();
        (dac + res - dac * res).abs()
    }

    /// Equation (16): the residue error where tau_DAC is much shorter than tau_res.
    pub fn residue_error_simplified(&self, distance: f64) -> Result<f64, ModelError> {
        let eps1 = self.dead_zone()?;
        if distance.abs() <= eps1 {
            return Ok(self.max_error());
        }
        let c = &self.comparator;
        let ratio = c.v_on / (c.a_tot * distance.abs());
        Ok(self.max_error() * ratio.powf(c.tau_reg / self.tau_res) * (-self.regeneration_window() / self.tau_res).exp())
    }

    /// Largest window that (18) can take: half the gap between neighbouring thresholds, or
    /// between the outermost threshold and the end of the input range.
    pub fn window_limit(&self) -> f64 {
        let mut edges = vec![-self.v_ref];
        edges.extend(self.thresholds());
        edges.push(self.v_ref);
        edges.windows(2).map(|w| 0.5 * (w[1] - w[0])).fold(f64::INFINITY, f64::min)
    }

    /// The error of an input at the window limit: below it, (18) no longer holds.
    pub fn error_floor(&self) -> Result<f64, ModelError> {
        self.residue_error_simplified(self.window_limit())
    }

    /// Whether `e1` lies below the largest error, so that it has a window. A stage that fails its
    /// checks, or an E1 that is not a positive number, is refused.
    fn has_window(&self, e1: f64) -> Result<bool, ModelError> {
        self.check()?;
        if !(e1.is_finite() && e1 > 0.0) {
            return Err(ModelError(format!("E1 must be positive and finite, not {}", e1)));
        }
        Ok(e1 < self.max_error())
    }

    /// Equation (20): distance from a threshold inside which the error exceeds `e1`
    /// (both at the stage input). No input gives an error above the largest one, and an
    /// `e1` below the error floor is refused, since its window would swallow a neighbour.
    pub fn window(&self, e1: f64) -> Result<f64, ModelError> {
        if !self.has_window(e1)? {
            return Ok(0.0);
        }
        let c = &self.comparator;
        let scaled = (self.regeneration_window() / self.tau_res).exp() * e1 / self.max_error();
        let window = c.v_on / c.a_tot * scaled.powf(-self.tau_res / c.tau_reg);
        if window > self.window_limit() {
            return Err(ModelError(format!(
                "E1 = {:e} V is below the error floor of {:e} V: its window of {:e} V is wider than half the \
                 gap between thresholds",
                e1,
                self.error_floor()?,
                window
            )));
        }
        Ok(window)
    }

    /// Equations (18), (21) and (23): P(E > E1) for one stage, summed over its thresholds.
    pub fn probability(&self, e1: f64, pdf: &Pdf) -> Result<f64, ModelError> {
        let window = self.window(e1)?;
        Ok(2.0 * window * self.threshold_density(pdf)?)
    }

    /// Sum of the input density over the thresholds.
    fn threshold_density(&self, pdf: &Pdf) -> Result<f64, ModelError> {
        let mut density = 0.0;
        for threshold in self.thresholds() {
            density += pdf.density(threshold)?;
        }
        Ok(density)
    }

    /// The error of (12) at the window limit: below it, the general window is refused.
    pub fn error_floor_general(&self) -> Result<f64, ModelError> {
        self.residue_error(self.window_limit())
    }

    /// Distance from a threshold inside which the error of (12) exceeds `e1`, for any
    /// tau_DAC / tau_res, with the guards of `window`. Outside the dead zone the error
    /// falls strictly as the distance grows, because T_MDAC grows with the distance and
    /// 1 - (1 - exp(-T/tau_DAC)) (1 - exp(-T/tau_res)) falls with T_MDAC, so exactly one
    /// distance gives `e1` and a bisection finds it.
    ///
    /// The bisection halves the logarithm of the distance `HALVINGS` times. Since (12) lies
    /// between max(a, b) and 2 max(a, b) of the largest error, a and b being the two exponentials,
    /// the first bracket is ln 2 times the slower of tau_DAC and tau_res over tau_reg wide in that
    /// logarithm. A stage whose ratio exceeds `SETTLING_RATIO_LIMIT` is refused, because the count
    /// would then fall short of `WINDOW_PRECISION`.
    pub fn window_general(&self, e1: f64) -> Result<f64, ModelError> {
        if !self.has_window(e1)? {
            return Ok(0.0);
        }
        let floor = self.error_floor_general()?;
        if e1 < floor {
            return Err(ModelError(format!(
                "E1 = {:e} V is below the error floor of {:e} V of (12): its window would be wider than \
                 half the gap between thresholds, {:e} V",
                e1,
                floor,
                self.window_limit()
            )));
        }
        let c = &self.comparator;
        let slow = self.tau_dac.max(self.tau_res);
        if slow > SETTLING_RATIO_LIMIT * c.tau_reg {
            return Err(ModelError(format!(
                "the slower of tau_DAC and tau_res is {:e} tau_reg, above the {:e} at which the window \
                 bisection still reaches its precision of {:e}",
                slow / c.tau_reg,
                SETTLING_RATIO_LIMIT,
                WINDOW_PRECISION
            )));
        }

        // bracket in the logarithm of the distance
        let target = e1 / self.max_error();
        let log_eps1 = (c.v_on / c.a_tot).ln() - self.regeneration_window() / c.tau_reg;
        let mut low = log_eps1 + slow * (1.0 / target).ln() / c.tau_reg;
        let mut high = (log_eps1 + slow * (2.0 / target).ln() / c.tau_reg).min(self.window_limit().ln());

        // bisection, error above e1 at low
        for _ in 0..HALVINGS {
            let middle = 0.5 * (low + high);
            if self.unsettled(c.tau_reg * (middle - log_eps1)) > target {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok((0.5 * (low + high)).exp())
    }

    /// Equations (18) and (23) with the window of (12): P(E > E1) for one stage, any tau_DAC / tau_res.
    pub fn probability_general(&self, e1: f64, pdf: &Pdf) -> Result<f64, ModelError> {
        let window = self.window_general(e1)?;
        Ok(2.0 * window * self.threshold_density(pdf)?)
    }

    /// Ideal residue of an input, as the next stage sees it.
    pub fn residue(&self, v_in: f64) -> f64 {
        let regions = self.regions();
        let level = regions
            .iter()
            .find(|(low, high, _)| v_in >= *low && v_in < *high)
            .map_or_else(|| if v_in < 0.0 { regions[0].2 } else { regions[regions.len() - 1].2 }, |r| r.2);
        self.gain * (v_in - level)
    }

    /// Inputs of this stage that map onto `targets` at the next stage.
    fn preimages(&self, targets: &[f64]) -> Vec<f64> {
        let mut found = Vec::new();
        for (low, high, level) in self.regions() {
            for target in targets {
                let v = target / self.gain + level;
                if v >= low && v < high {
                    found.push(v);
                }
            }
        }
        found.sort_by(|a, b| a.partial_cmp(b).unwrap());
        found
    }
}

/// Equation (10): an error at the input of stage n referred to the converter input.
pub fn refer_to_input(error: f64, preceding_gains: &[f64]) -> f64 {
    error / preceding_gains.iter().product::<f64>()
}

/// A cascade of stages, first stage first.
#[derive(Clone, Debug, PartialEq)]
pub struct Pipeline {
    pub stages: Vec<Stage>,
}

impl Pipeline {
    pub fn check(&self) -> Result<(), ModelError> {
        if self.stages.is_empty() {
            return Err(ModelError("a pipeline needs at least one stage".to_string()));
        }
        self.stages.iter().try_for_each(Stage::check)
    }

    /// Gain from the converter input to the input of stage `index`.
    pub fn gain_before(&self, index: usize) -> f64 {
        self.stages[..index].iter().map(|s| s.gain).product()
    }

    /// Thresholds of stage `index` referred to the converter input.
    pub fn input_thresholds(&self, index: usize) -> Vec<f64> {
        let mut points = self.stages[index].thresholds();
        for stage in self.stages[..index].iter().rev() {
            points = stage.preimages(&points);
        }
        points
    }

    /// The smallest input-referred E1 that every stage's window can take.
    pub fn error_floor(&self) -> Result<f64, ModelError> {
        let mut floor: f64 = 0.0;
        for (k, stage) in self.stages.iter().enumerate() {
            floor = floor.max(stage.error_floor()? / self.gain_before(k));
        }
        Ok(floor)
    }

    /// The largest input-referred error any stage can make.
    pub fn max_error(&self) -> f64 {
        (0..self.stages.len())
            .map(|k| self.stages[k].max_error() / self.gain_before(k))
            .fold(0.0, f64::max)
    }

    /// Equation (25) term by term: P(E > E1) of each stage, E1 referred to the input.
    /// The window of stage k is found at its own input for the error G E1 (Eq. 26) and
    /// referred back to the converter input by dividing it by G, the gain before it.
    pub fn contributions(&self, e1: f64, pdf: &Pdf) -> Result<Vec<f64>, ModelError> {
        self.check()?;
        let mut terms = Vec::new();
        for (k, stage) in self.stages.iter().enumerate() {
            let gain = self.gain_before(k);
            let window = stage.window(e1 * gain)? / gain;
            let mut density = 0.0;
            for threshold in self.input_thresholds(k) {
                density += pdf.density(threshold)?;
            }
            terms.push(2.0 * window * density);
        }
        Ok(terms)
    }

    /// Equation (25): P(E > E1) of the whole pipeline.
    pub fn probability(&self, e1: f64, pdf: &Pdf) -> Result<f64, ModelError> {
        Ok(self.contributions(e1, pdf)?.iter().sum())
    }

    /// The stage with the largest share of P(E > E1); the first one on a tie.
    pub fn dominant(&self, e1: f64, pdf: &Pdf) -> Result<usize, ModelError> {
        let terms = self.contributions(e1, pdf)?;
        let mut best = 0;
        for (k, term) in terms.iter().enumerate() {
            if *term > terms[best] {
                best = k;
            }
        }
        Ok(best)
    }
}
