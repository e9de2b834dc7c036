use crate::predict_check::{read_report, Simulated};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The input of the regen bench's delay run.
pub const DELAY_INPUT: f64 = 1e-3;

/// The figures of the regen run at one corner, taken at its worst common mode (largest tau_reg).
#[derive(Clone, Debug, PartialEq)]
pub struct Regeneration {
    pub corner: String,
    pub vcm: f64,
    pub tau_reg: f64,
    pub a_tot: f64,
    pub t_pre: f64,
    pub delay: f64,
    pub current_ua: f64,
}

impl Regeneration {
    /// The X - Y at which the exponential of the 1 mV run reaches the output's half swing, so that
    /// T_pre + tau_reg ln(V_on / (A_tot V_in)) gives the signed-off delay at 1 mV.
    pub fn v_on(&self) -> f64 {
        self.a_tot * DELAY_INPUT * ((self.delay - self.t_pre) / self.tau_reg).exp()
    }
}

/// `name = number` lines of a bench's post log; any other line is an error.
pub fn figures(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut out = BTreeMap::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let (name, value) = line.split_once(" = ").ok_or_else(|| format!("'{}' is not 'name = number'", line))?;
        let value: f64 = value.trim().parse().map_err(|_| format!("'{}' is not a number in '{}'", value.trim(), line))?;
        if !value.is_finite() {
            return Err(format!("{} is not finite", name));
        }
        out.insert(name.trim().to_string(), value);
    }
    Ok(out)
}

fn figure(found: &BTreeMap<String, f64>, name: &str, what: &str) -> Result<f64, String> {
    match found.get(name) {
        Some(value) if *value > 0.0 => Ok(*value),
        Some(value) => Err(format!("{} has {} = {}, which is not positive", what, name, value)),
        None => Err(format!("{} has no {}", what, name)),
    }
}

fn regen_log(folder: &Path, corner: &str, vcm: f64) -> PathBuf {
    folder.join("spec").join("regen").join(format!("{}_vcm_{}", corner, vcm)).join("post.log")
}

/// One corner's regeneration from the regen run folder that sign-off left at a common mode.
pub fn regen_run(folder: &Path, corner: &str, vcm: f64, current_ua: f64) -> Result<Regeneration, String> {
    let log = regen_log(folder, corner, vcm);
    let text = std::fs::read_to_string(&log).map_err(|e| format!("cannot read {}: {}", log.display(), e))?;
    let what = log.display().to_string();
    let found = figures(&text).map_err(|e| format!("{}: {}", what, e))?;
    Ok(Regeneration {
        corner: corner.to_string(),
        vcm,
        tau_reg: figure(&found, "tau_reg_ps", &what)? * 1e-12,
        a_tot: figure(&found, "a_tot", &what)?,
        t_pre: figure(&found, "t_pre_ps", &what)? * 1e-12,
        delay: figure(&found, "delay_ps", &what)? * 1e-12,
        current_ua,
    })
}

/// The regeneration at every corner, worst tau_reg first. The report must be fresh and name the
/// views that the design writes now, and each run's tau_reg must be the one the report holds.
pub fn read(folder: &Path, design_file: &Path, views: &[(&str, String)], corners: &[String]) -> Result<Vec<Regeneration>, String> {
    let simulated = read_report(folder, design_file, views)?;
    let design_time = std::fs::metadata(design_file).and_then(|m| m.modified()).map_err(|e| format!("cannot read the time of {}: {}", design_file.display(), e))?;
    let mut out = Vec::new();
    for corner in corners {
        let current = single(&simulated, "supply_current", corner)?;
        let mut best: Option<Regeneration> = None;
        for point in simulated.iter().filter(|s| s.row == "tau_reg" && &s.corner == corner) {
            let vcm = point.vcm.ok_or_else(|| format!("tau_reg at {} names no common mode", corner))?;
            let run = regen_run(folder, corner, vcm, current)?;
            if ((run.tau_reg * 1e12 - point.value) / point.value).abs() > 1e-6 {
                return Err(format!(
                    "the regen run at {} {} V reads tau_reg {} ps, the report {} ps; run sign-off again",
                    corner,
                    vcm,
                    run.tau_reg * 1e12,
                    point.value
                ));
            }
            let log = regen_log(folder, corner, vcm);
            let time = std::fs::metadata(&log).and_then(|m| m.modified()).map_err(|e| format!("cannot read the time of {}: {}", log.display(), e))?;
            if time < design_time {
                return Err(format!("{} is older than {}; run sign-off again", log.display(), design_file.display()));
            }
            if best.as_ref().map_or(true, |b| run.tau_reg > b.tau_reg) {
                best = Some(run);
            }
        }
        out.push(best.ok_or_else(|| format!("the report holds no tau_reg at {}", corner))?);
    }
    out.sort_by(|a, b| b.tau_reg.partial_cmp(&a.tau_reg).expect("finite"));
    Ok(out)
}

fn single(simulated: &[Simulated], row: &str, corner: &str) -> Result<f64, String> {
    let found: Vec<f64> = simulated.iter().filter(|s| s.row == row && s.corner == corner).map(|s| s.value).collect();
    match found.as_slice() {
        [value] => Ok(*value),
        [] => Err(format!("the report holds no {} at {}", row, corner)),
        _ => Err(format!("the report holds {} values of {} at {}", found.len(), row, corner)),
    }
}

fn model_name(corner: &str) -> String {
    format!("comparator_{}", corner)
}

/// The behavioural model, its defaults those of the worst corner.
pub fn verilog_a(all: &[Regeneration]) -> Result<String, String> {
    let worst = all.first().ok_or("no corner to write")?;
    let mut out = String::new();
    writeln!(out, "// comparator: the comparator model of Analysis of Metastability in Pipelined ADCs, Section IV-A").unwrap();
    writeln!(out, "// generated by `tonelesslatch verilog-a` from the last sign-off run; do not edit").unwrap();
    writeln!(out, "// defaults: {} at {} V, the largest tau_reg; views/comparator_corners.spice holds every corner", worst.corner, worst.vcm).unwrap();
    out.push_str(&format!(
        r#"
`include "disciplines.vams"

module comparator(VDD, VSS, CLK, INP, INN, IBIAS, OUTP, OUTN);
    inout VDD, VSS, CLK, INP, INN, IBIAS, OUTP, OUTN;
    electrical VDD, VSS, CLK, INP, INN, IBIAS, OUTP, OUTN;
    electrical state;

    parameter real tau_reg = {tau_reg:e} from (0:inf);
    parameter real a_tot = {a_tot:e} from (0:inf);
    parameter real t_pre = {t_pre:e} from [0:inf);
    parameter real v_on = {v_on:e} from (0:inf);
    parameter real i_supply = {current:e} from [0:inf);
    parameter real r_bias = 60e3 from (0:inf);
    parameter real clock_width = 0.01 from (0:inf);
    parameter real reset_gain = 100 from (1:inf);
    parameter real ceiling = 10 from (1:inf);
    parameter real sharpness = 4 from (0:inf);

    real supply, high, start, limit;

    analog begin
        supply = V(VDD, VSS);
        high = 0.5 * (1 + tanh((V(CLK, VSS) - supply / 2) / clock_width));
        start = a_tot * exp(-t_pre / tau_reg) * V(INP, INN);
        limit = ceiling * v_on;

        // the state follows the scaled input while CLK is low and grows as exp(t / tau_reg) while it
        // is high, so that it reads A_tot exp((t - T_pre) / tau_reg) times the input; it levels off
        // at ten times V_on to keep the solver's voltages small
        I(state) <+ tau_reg * ddt(V(state));
        I(state) <+ -high * V(state) * (1 - pow(V(state) / limit, 2));
        I(state) <+ (1 - high) * reset_gain * (V(state) - start);

        // each output crosses half the supply where the state reaches V_on of its sign
        V(OUTP, VSS) <+ high * supply * 0.5 * (1 + tanh(sharpness * (V(state) - v_on) / v_on));
        V(OUTN, VSS) <+ high * supply * 0.5 * (1 + tanh(sharpness * (-V(state) - v_on) / v_on));
        I(VDD, VSS) <+ i_supply;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
    end
endmodule
"#,
        tau_reg = worst.tau_reg,
        a_tot = worst.a_tot,
        t_pre = worst.t_pre,
        v_on = worst.v_on(),
        current = worst.current_ua * 1e-6,
    ));
    Ok(out)
}

/// One model card a corner for ngspice's OSDI devices, worst first.
pub fn cards(all: &[Regeneration]) -> String {
    let mut out = String::new();
    writeln!(out, "* comparator: behavioural model cards, one a corner, largest tau_reg first").unwrap();
    writeln!(out, "* generated by `tonelesslatch verilog-a` from the last sign-off run; do not edit").unwrap();
    for r in all {
        writeln!(
            out,
            ".model {} comparator tau_reg={:e} a_tot={:e} t_pre={:e} v_on={:e} i_supply={:e}",
            model_name(&r.corner),
            r.tau_reg,
            r.a_tot,
            r.t_pre,
            r.v_on(),
            r.current_ua * 1e-6
        )
        .unwrap();
        writeln!(out, "* {} at {} V: delay at 1 mV {:.1} ps", r.corner, r.vcm, r.delay * 1e12).unwrap();
    }
    out
}

/// The figures as a table for the datasheet and the command's output.
pub fn table(all: &[Regeneration]) -> String {
    let mut out = String::new();
    writeln!(out, "{:<14} {:>6} {:>10} {:>8} {:>9} {:>11} {:>8} {:>10}", "corner", "vcm", "tau_reg", "A_tot", "T_pre", "delay 1mV", "V_on", "current").unwrap();
    for r in all {
        writeln!(
            out,
            "{:<14} {:>6} {:>7.2} ps {:>8.3} {:>6.1} ps {:>8.1} ps {:>6.3} V {:>7.1} uA",
            r.corner,
            r.vcm,
            r.tau_reg * 1e12,
            r.a_tot,
            r.t_pre * 1e12,
            r.delay * 1e12,
            r.v_on(),
            r.current_ua
        )
        .unwrap();
    }
    out
}
