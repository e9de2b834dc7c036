use crate::predict::{Prediction, BENCH_VCM};
use sha2::{Digest, Sha256};
use std::path::Path;

/// A prediction may miss a signed-off figure by this share before it is listed.
pub const LIMIT: f64 = 0.30;

/// A signed-off figure at one corner and common mode (vcm is None for rows held at one point).
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub row: String,
    pub corner: String,
    pub vcm: Option<f64>,
    pub value: f64,
    pub netlist: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub row: String,
    pub corner: String,
    pub vcm: f64,
    pub predicted: f64,
    pub simulated: f64,
    pub error: f64,
}

impl Line {
    pub fn missed(&self) -> bool {
        self.error.abs() > LIMIT
    }

    pub fn key(&self) -> String {
        format!("sizing:prediction:{}_{}_{}", self.row, self.corner, self.vcm)
    }
}

fn sha256(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|b| format!("{:02x}", b)).collect()
}

/// The figures of the last sign-off run: report.json for the verdict, the inputs and the
/// freshness, and the per-point table that sign-off writes beside it (spec/values.csv). `views`
/// pairs each committed view that the report hashes with the text the design file writes now.
pub fn read_report(folder: &Path, design_file: &Path, views: &[(&str, String)]) -> Result<Vec<Simulated>, String> {
    let report = folder.join("report.json");
    let text = std::fs::read_to_string(&report)
        .map_err(|e| format!("no sign-off report at {} ({}); run `signoff run signoff/comparator.toml` first", report.display(), e))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|e| format!("{} is not a sign-off report: {}", report.display(), e))?;
    let verdict = json.get("verdict").and_then(|v| v.as_str());
    if verdict.is_none() || json.pointer("/checks/spec/items").and_then(|v| v.as_array()).is_none() {
        return Err(format!("{} holds no verdict or no specification check", report.display()));
    }

    let values = folder.join("spec").join("values.csv");
    let modified = |path: &Path| {
        std::fs::metadata(path)
            .and_then(|m| m.modified())
            .map_err(|e| format!("cannot read the time of {}: {}", path.display(), e))
    };
    let design_time = modified(design_file)?;
    for path in [&report, &values] {
        if modified(path)? < design_time {
            return Err(format!(
                "{} is older than {}; run sign-off again on the current design",
                path.display(),
                design_file.display()
            ));
        }
    }
    for (view, written) in views {
        match json.pointer(&format!("/inputs/{}", view.replace('/', "~1"))).and_then(|v| v.as_str()) {
            Some(hash) if hash == sha256(written.as_bytes()) => {}
            Some(_) => {
                return Err(format!(
                    "{} signed off another {} than {} gives now; run sign-off again",
                    report.display(),
                    view,
                    design_file.display()
                ))
            }
            None => return Err(format!("{} does not name the hash of {}", report.display(), view)),
        }
    }

    let text = std::fs::read_to_string(&values).map_err(|e| format!("cannot read {}: {}", values.display(), e))?;
    parse_values(&text).map_err(|e| format!("{}: {}", values.display(), e))
}

/// Fields of one CSV line, where a quoted field may hold commas.
pub fn split_csv(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    for c in line.chars() {
        match c {
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(String::new()),
            _ => fields.last_mut().unwrap().push(c),
        }
    }
    if quoted {
        None
    } else {
        Some(fields)
    }
}

/// Rows of `row,where,value,unit,netlist`, where `where` is a corner and an optional `vcm=V`.
pub fn parse_values(text: &str) -> Result<Vec<Simulated>, String> {
    let mut lines = text.lines();
    if lines.next() != Some("row,where,value,unit,netlist") {
        return Err("the header is not that of sign-off's value table".to_string());
    }
    let mut out = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields = split_csv(line).ok_or_else(|| format!("line {} has an unclosed quote: '{}'", index + 2, line))?;
        if fields.len() != 5 {
            return Err(format!("line {} has {} fields: '{}'", index + 2, fields.len(), line));
        }
        let mut place = fields[1].split_whitespace();
        let corner = place.next().ok_or_else(|| format!("line {} names no corner", index + 2))?;
        let corner = corner.trim_end_matches(',').to_string();
        let vcm = match place.next() {
            Some(part) if part.starts_with("vcm=") => Some(
                part[4..].trim_end_matches(',').parse::<f64>().map_err(|_| format!("line {}: '{}' is not a common mode", index + 2, part))?,
            ),
            _ => None,
        };
        let value: f64 = fields[2].parse().map_err(|_| format!("line {}: '{}' is not a number", index + 2, fields[2]))?;
        if !value.is_finite() {
            return Err(format!("line {}: the value {} is not finite", index + 2, value));
        }
        out.push(Simulated { row: fields[0].to_string(), corner, vcm, value, netlist: fields[4].trim().to_string() });
    }
    Ok(out)
}

fn predicted(row: &str, p: &Prediction) -> Option<f64> {
    Some(match row {
        "tau_reg" => p.regeneration.tau * 1e12,
        "delay_1mv" => p.delay * 1e12,
        "supply_current" => p.current * 1e6,
        "noise" | "noise_thresholds" => p.noise * 1e3,
        "offset_sigma" | "offset_thresholds" | "offset_sigma_least_gain" => p.offset * 1e3,
        _ => return None,
    })
}

pub const COMPARED: [&str; 8] = [
    "tau_reg",
    "delay_1mv",
    "supply_current",
    "noise",
    "noise_thresholds",
    "offset_sigma",
    "offset_thresholds",
    "offset_sigma_least_gain",
];

/// Rows that together must cover every predicted corner and common mode.
const EVERY_POINT: [&[&str]; 3] = [&["tau_reg"], &["delay_1mv"], &["noise", "noise_thresholds"]];

/// Each compared figure of sign-off against the prediction at its corner and common mode.
/// A signed-off point without a prediction fails, as does a predicted point that tau_reg, the
/// delay or the noise leaves out, a predicted corner without a supply current, and a report
/// without any offset.
pub fn compare(predictions: &[Prediction], simulated: &[Simulated]) -> Result<Vec<Line>, String> {
    let mut lines = Vec::new();
    for s in simulated.iter().filter(|s| COMPARED.contains(&s.row.as_str())) {
        let vcm = s.vcm.unwrap_or(BENCH_VCM);
        if s.netlist != "layout" {
            return Err(format!("sign-off's {} at {} ran on the {} netlist; predictions hold the drawn wiring", s.row, s.corner, s.netlist));
        }
        let p = predictions
            .iter()
            .find(|p| p.corner == s.corner && (p.vcm - vcm).abs() < 1e-6)
            .ok_or_else(|| format!("sign-off has {} at {} {} V, where nothing was predicted", s.row, s.corner, vcm))?;
        let value = predicted(&s.row, p).expect("a compared row");
        if !value.is_finite() {
            return Err(format!("the prediction of {} at {} {} V is {}", s.row, s.corner, vcm, value));
        }
        if s.value == 0.0 {
            return Err(format!("sign-off reads {} = 0 at {} {} V, so no error can be formed", s.row, s.corner, vcm));
        }
        lines.push(Line {
            row: s.row.clone(),
            corner: s.corner.clone(),
            vcm,
            predicted: value,
            simulated: s.value,
            error: (value - s.value) / s.value,
        });
    }
    for rows in EVERY_POINT {
        for p in predictions {
            if !lines.iter().any(|l| rows.contains(&l.row.as_str()) && l.corner == p.corner && (l.vcm - p.vcm).abs() < 1e-6) {
                return Err(format!("sign-off has no {} at {} {} V", rows.join(" or "), p.corner, p.vcm));
            }
        }
    }
    for p in predictions {
        if !lines.iter().any(|l| l.row == "supply_current" && l.corner == p.corner) {
            return Err(format!("sign-off has no supply_current at {}", p.corner));
        }
    }
    if !lines.iter().any(|l| l.row.starts_with("offset")) {
        return Err("sign-off has no offset sigma".to_string());
    }
    Ok(lines)
}

/// The line of a row with the largest error, either sign.
pub fn worst<'a>(lines: &'a [Line], row: &str) -> Option<&'a Line> {
    lines
        .iter()
        .filter(|l| l.row == row)
        .fold(None, |best: Option<&Line>, l| match best {
            Some(b) if b.error.abs() >= l.error.abs() => Some(b),
            _ => Some(l),
        })
}

/// Keys of the pending list; `*` matches any run of characters.
pub fn pending_keys(text: &str) -> Vec<String> {
    text.lines().filter_map(|l| l.split_whitespace().next()).filter(|k| !k.starts_with('#')).map(str::to_string).collect()
}

pub fn matches(pattern: &str, key: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == key,
        Some((head, tail)) => {
            key.starts_with(head) && (0..=key.len() - head.len()).any(|i| matches(tail, &key[head.len() + i..]))
        }
    }
}

pub fn report(lines: &[Line], pending: &[String]) -> Result<String, String> {
    let mut out = String::from("| Row | Corner | VCM (V) | Predicted | Signed off | Error |\n|---|---|---|---|---|---|\n");
    for l in lines {
        out.push_str(&format!(
            "| {} | {} | {} | {:.4} | {:.4} | {:+.1} %{} |\n",
            l.row,
            l.corner,
            l.vcm,
            l.predicted,
            l.simulated,
            l.error * 100.0,
            if l.missed() { " (missed)" } else { "" }
        ));
    }
    out.push('\n');
    for row in COMPARED {
        if let Some(l) = worst(lines, row) {
            out.push_str(&format!("worst {}: {:+.1} % at {} {} V\n", row, l.error * 100.0, l.corner, l.vcm));
        }
    }

    let missed: Vec<&Line> = lines.iter().filter(|l| l.missed()).collect();
    let mut unlisted = Vec::new();
    out.push('\n');
    for l in &missed {
        out.push_str(&format!(
            "{}  missed: predicted {:.4}, signed off {:.4} ({:+.1} %, limit {:.0} %)\n",
            l.key(),
            l.predicted,
            l.simulated,
            l.error * 100.0,
            LIMIT * 100.0
        ));
        if !pending.iter().any(|p| matches(p, &l.key())) {
            unlisted.push(l.key());
        }
    }
    let stale: Vec<&String> = pending
        .iter()
        .filter(|p| p.starts_with("sizing:prediction:") && !missed.iter().any(|l| matches(p, &l.key())))
        .collect();
    out.push_str(&format!(
        "{} of {} predictions within {:.0} %\n",
        lines.iter().filter(|l| !l.missed()).count(),
        lines.len(),
        LIMIT * 100.0
    ));
    if !unlisted.is_empty() {
        return Err(format!("{}predictions missed and not in signoff/pending: {}", out, unlisted.join(", ")));
    }
    if !stale.is_empty() {
        let names: Vec<&str> = stale.iter().map(|s| s.as_str()).collect();
        return Err(format!("{}pending rows under which no prediction misses: {}", out, names.join(", ")));
    }
    Ok(out)
}
