use crate::design::KIT;
use serde::Deserialize;
use std::fmt::Write as _;
use std::path::Path;

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const NOMINAL_VDD: f64 = 1.8;

/// A corner of the locked limits file; res and cap are given together or not at all.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: Option<String>,
    pub cap: Option<String>,
}

impl Corner {
    /// The typical process at the nominal supply, with the resistors at `res` where given.
    pub fn typical(temp: f64, res: Option<&str>) -> Corner {
        Corner {
            name: "tt".to_string(),
            process: "tt".to_string(),
            vdd: NOMINAL_VDD,
            temp,
            res: res.map(str::to_string),
            cap: res.map(str::to_string),
        }
    }

    /// The resistor setting as the tables name it.
    pub fn res_setting(&self) -> &str {
        self.res.as_deref().unwrap_or("typical")
    }

    fn check(&self) -> Result<(), String> {
        let word = |c: char| c.is_ascii_alphanumeric() || "_.+-".contains(c);
        if self.name.is_empty() || !self.name.chars().all(word) {
            return Err(format!("corner '{}' needs a name of letters, digits and _ . + -", self.name));
        }
        if !PROCESSES.contains(&self.process.as_str()) {
            return Err(format!("corner {}: process '{}' is not one of {}", self.name, self.process, PROCESSES.join(", ")));
        }
        if !(self.vdd > 0.0 && self.vdd < 5.0) || !self.temp.is_finite() {
            return Err(format!("corner {}: vdd {} V and temp {} C are not a supply and a temperature", self.name, self.vdd, self.temp));
        }
        for (part, value) in [("res", &self.res), ("cap", &self.cap)] {
            if let Some(value) = value {
                if value != "low" && value != "high" {
                    return Err(format!("corner {}: {} '{}' is neither low nor high", self.name, part, value));
                }
            }
        }
        if self.res.is_some() != self.cap.is_some() {
            return Err(format!("corner {}: the kit moves res and cap together, so give both or neither", self.name));
        }
        Ok(())
    }

    /// The title line of a deck at this corner, as sign-off writes it.
    pub fn title(&self) -> String {
        let mut title = format!("* run at {}, {} V, {} C", self.process, self.vdd, self.temp);
        if let (Some(res), Some(cap)) = (&self.res, &self.cap) {
            write!(title, ", res {}, cap {}", res, cap).unwrap();
        }
        title
    }
}

/// A row of the specification, as far as the predictor reads it.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub max: Option<f64>,
    pub min: Option<f64>,
    #[serde(default)]
    pub at: Option<At>,
    #[serde(default)]
    pub corners: Option<Vec<String>>,
    #[serde(default)]
    pub samples: Option<u32>,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct At {
    #[serde(default)]
    pub vcm: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
struct File {
    kit: Option<String>,
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec: Vec<Row>,
}

#[derive(Clone, Debug)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {}", path.display(), e))?;
        Limits::parse(&text).map_err(|e| format!("{}: {}", path.display(), e))
    }

    pub fn parse(text: &str) -> Result<Limits, String> {
        let file: File = toml::from_str(text).map_err(|e| format!("not a limits file: {}", e.message()))?;
        match file.kit.as_deref() {
            Some(KIT) => {}
            Some(other) => return Err(format!("kit '{}' is not served; only '{}' is", other, KIT)),
            None => return Err(format!("no kit is named; only '{}' is served", KIT)),
        }
        if file.corner.is_empty() {
            return Err("no [[corner]] is given".to_string());
        }
        for (index, corner) in file.corner.iter().enumerate() {
            corner.check()?;
            if file.corner[..index].iter().any(|other| other.name == corner.name) {
                return Err(format!("corner {} is given twice", corner.name));
            }
        }
        Ok(Limits { corners: file.corner, rows: file.spec })
    }

    pub fn row(&self, name: &str) -> Result<&Row, String> {
        self.rows.iter().find(|r| r.name == name).ok_or_else(|| format!("the limits file has no row '{}'", name))
    }

    /// Every corner and common mode at which a row of this figure is held, and the least upper
    /// limit among those rows. A row of mismatch samples without corners is drawn at tt.
    pub fn points_of(&self, figure: &str) -> Result<(Vec<(String, f64)>, f64), String> {
        let mut points: Vec<(String, f64)> = Vec::new();
        let mut limit = f64::INFINITY;
        for row in self.rows.iter().filter(|r| r.figure == figure) {
            let corners: Vec<String> = match (&row.corners, row.samples) {
                (Some(names), _) => names.clone(),
                (None, Some(_)) => vec!["tt".to_string()],
                (None, None) => self.corners.iter().map(|c| c.name.clone()).collect(),
            };
            for corner in corners {
                if !self.corners.iter().any(|c| c.name == corner) {
                    return Err(format!("the row {} names the corner {}, which the limits file does not hold", row.name, corner));
                }
                for vcm in self.common_modes(&row.name)? {
                    if !points.iter().any(|(c, v)| *c == corner && (v - vcm).abs() < 1e-9) {
                        points.push((corner.clone(), vcm));
                    }
                }
            }
            if let Some(max) = row.max {
                limit = limit.min(max);
            }
        }
        if points.is_empty() || !limit.is_finite() {
            return Err(format!("the limits file has no row of {} with an upper limit", figure));
        }
        Ok((points, limit))
    }

    /// The common modes at which a row is held; a row without any is held at 0.9 V.
    pub fn common_modes(&self, name: &str) -> Result<Vec<f64>, String> {
        let row = self.row(name)?;
        Ok(match &row.at {
            Some(at) if !at.vcm.is_empty() => at.vcm.clone(),
            _ => vec![0.9],
        })
    }
}
