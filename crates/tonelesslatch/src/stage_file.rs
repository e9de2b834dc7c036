use metastability::{Comparator, ModelError, Pdf, Pipeline, Resolution, Stage};
use serde::Deserialize;
use std::fmt::Write;
use std::path::Path;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageEntry {
    bits: f64,
    v_ref: f64,
    t_conv: f64,
    gain: f64,
    v_on: f64,
    a_tot: f64,
    t_pre: f64,
    tau_reg: f64,
    tau_dac: f64,
    tau_res: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields, tag = "pdf", rename_all = "lowercase")]
enum InputEntry {
    Uniform { low: f64, high: f64 },
    Gaussian { mean: f64, sigma: f64 },
    Sinusoidal { centre: f64, amplitude: f64 },
}

#[derive(Deserialize, Default)]
#[serde(deny_unknown_fields)]
struct TableEntry {
    distances: Option<Vec<f64>>,
    errors: Option<Vec<f64>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    input: InputEntry,
    stage: Vec<StageEntry>,
    #[serde(default)]
    table: TableEntry,
}

/// A stage description: the pipeline, the input density and the points to tabulate.
pub struct Description {
    pub pipeline: Pipeline,
    pub pdf: Pdf,
    pub distances: Option<Vec<f64>>,
    pub errors: Option<Vec<f64>>,
}

fn resolution(bits: f64) -> Result<Resolution, String> {
    if bits == 1.5 {
        Ok(Resolution::OnePointFive)
    } else if bits.fract() == 0.0 && (1.0..=12.0).contains(&bits) {
        Ok(Resolution::Bits(bits as u32))
    } else {
        Err(format!("bits = {} is neither 1.5 nor a whole number from 1 to 12", bits))
    }
}

pub fn parse(text: &str) -> Result<Description, String> {
    let file: StageFile = toml::from_str(text).map_err(|e| format!("not a stage description: {}", e.message()))?;
    let pdf = match file.input {
        InputEntry::Uniform { low, high } => Pdf::Uniform { low, high },
        InputEntry::Gaussian { mean, sigma } => Pdf::Gaussian { mean, sigma },
        InputEntry::Sinusoidal { centre, amplitude } => Pdf::Sinusoidal { centre, amplitude },
    };
    pdf.check().map_err(|e| e.to_string())?;
    let mut stages = Vec::new();
    for (index, entry) in file.stage.iter().enumerate() {
        let stage = Stage {
            resolution: resolution(entry.bits)?,
            v_ref: entry.v_ref,
            t_conv: entry.t_conv,
            gain: entry.gain,
            comparator: Comparator { v_on: entry.v_on, a_tot: entry.a_tot, t_pre: entry.t_pre, tau_reg: entry.tau_reg },
            tau_dac: entry.tau_dac,
            tau_res: entry.tau_res,
        };
        stage.check().map_err(|e| format!("stage {}: {}", index + 1, e))?;
        stages.push(stage);
    }
    let pipeline = Pipeline { stages };
    pipeline.check().map_err(|e| e.to_string())?;
    Ok(Description { pipeline, pdf, distances: file.table.distances, errors: file.table.errors })
}

pub fn load(path: &Path) -> Result<Description, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read stage file {}: {}", path.display(), e))?;
    parse(&text).map_err(|e| format!("{}: {}", path.display(), e))
}

fn decades(from: f64, to: f64) -> Vec<f64> {
    let first = from.log10().ceil() as i32;
    let last = to.log10().floor() as i32;
    (first..=last).map(|k| 10f64.powi(k)).collect()
}

/// The tables that `tonelesslatch model` prints.
pub fn report(description: &Description) -> Result<String, ModelError> {
    let pipeline = &description.pipeline;
    let mut out = String::new();
    for (k, stage) in pipeline.stages.iter().enumerate() {
        let eps1 = stage.dead_zone()?;
        let bits = match stage.resolution {
            Resolution::OnePointFive => "1.5".to_string(),
            Resolution::Bits(bits) => bits.to_string(),
        };
        writeln!(out, "stage {}: {}-bit, eps1 = {:.4e} V, largest error {:.4e} V", k + 1, bits, eps1, stage.max_error())
            .unwrap();
        writeln!(out, "  {:>12}  {:>14}  {:>14}", "distance_V", "error_V", "simplified_V").unwrap();
        let distances = description.distances.clone().unwrap_or_else(|| decades(eps1, stage.window_limit()));
        for distance in distances {
            let general = stage.residue_error(distance)?;
            let simplified = stage.residue_error_simplified(distance)?;
            writeln!(out, "  {:>12.4e}  {:>14.6e}  {:>14.6e}", distance, general, simplified).unwrap();
        }
    }
    let largest = pipeline.max_error();
    let floor = pipeline.error_floor()?;
    let errors = match &description.errors {
        Some(errors) => errors.clone(),
        None => decades(floor, largest),
    };
    write!(out, "P(E > E1), E1 referred to the input\n  {:>12}  {:>12}", "E1_V", "probability").unwrap();
    for k in 0..pipeline.stages.len() {
        write!(out, "  {:>12}", format!("stage_{}", k + 1)).unwrap();
    }
    writeln!(out, "  dominant").unwrap();
    for e1 in errors {
        let terms = pipeline.contributions(e1, &description.pdf)?;
        write!(out, "  {:>12.4e}  {:>12.4e}", e1, terms.iter().sum::<f64>()).unwrap();
        for term in &terms {
            write!(out, "  {:>12.4e}", term).unwrap();
        }
        let dominant = pipeline.dominant(e1, &description.pdf)?;
        if terms.iter().all(|t| *t == 0.0) {
            writeln!(out, "  none").unwrap();
        } else {
            writeln!(out, "  stage_{}", dominant + 1).unwrap();
        }
    }
    Ok(out)
}
