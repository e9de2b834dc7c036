use crate::design::{MosModel, ResModel};
use crate::tables::{FIRST_LINE, MISMATCH_COLUMNS, MOS_COLUMNS, RES_COLUMNS, RES_MISMATCH_COLUMNS};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

pub struct Options {
    pub out: PathBuf,
    pub work: PathBuf,
    pub limits: PathBuf,
    pub jobs: usize,
}

// sweep grid

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w: f64,
    pub l: f64,
}

pub struct Device {
    pub model: MosModel,
    pub sizes: &'static [Size],
    pub vsb: &'static [f64],
}

pub const DEVICES: [Device; 4] = [
    Device {
        model: MosModel::Nfet,
        sizes: &[
            Size { w: 0.84, l: 0.15 },
            Size { w: 1.26, l: 0.15 },
            Size { w: 1.5, l: 0.15 },
            Size { w: 4.0, l: 0.3 },
            Size { w: 0.42, l: 1.0 },
        ],
        // the latch input pair sits on a tail node that rises while P and Q fall
        vsb: &[0.0, 0.4],
    },
    Device {
        model: MosModel::NfetLvt,
        // the halved input pair of the planted fault is drawn at 2 um
        sizes: &[Size { w: 1.26, l: 0.15 }, Size { w: 2.0, l: 0.3 }, Size { w: 4.0, l: 0.3 }],
        vsb: &[0.0, 0.2, 0.4],
    },
    Device { model: MosModel::Pfet, sizes: &[Size { w: 0.84, l: 0.15 }], vsb: &[0.0] },
    Device { model: MosModel::PfetLvt, sizes: &[Size { w: 1.05, l: 0.35 }], vsb: &[0.0] },
];

pub const VDS: [f64; 6] = [0.05, 0.15, 0.3, 0.6, 1.0, 1.8];

// gate sweep in hundredths of a volt, so that the files hold exact decimals
const VGS_FIRST: u32 = 25;
const VGS_LAST: u32 = 195;
const VGS_STEP: u32 = 5;

// junction probes, both perimeters longer than any width
const JUNCTION_AREA_UM2: f64 = 1.0;
const JUNCTION_PERIMETERS_UM: [f64; 2] = [10.0, 20.0];

// mismatch
pub const MISMATCH_WIDTHS: [f64; 4] = [0.42, 0.84, 2.0, 4.0];
pub const MISMATCH_SAMPLES: usize = 200;
pub const SEED: u32 = 1;
pub const MISMATCH_VDS: f64 = 0.9;
pub const GM_ID_MODERATE: f64 = 15.0;
pub const GM_ID_STRONG: f64 = 5.0;
const BIAS_FIRST_MV: u32 = 0;
const BIAS_LAST_MV: u32 = 1800;

// preamp load
pub const LOAD: ResModel = ResModel::XhighPo1p41;
pub const RES_SETTINGS: [&str; 3] = ["typical", "high", "low"];
pub const RES_TEMPS: [f64; 3] = [-40.0, 27.0, 125.0];
pub const RES_LENGTHS: [f64; 4] = [5.0, 10.0, 15.0, 20.0];
pub const RES_MISMATCH_LENGTHS: [f64; 3] = [5.0, 10.0, 20.0];
const SENSE_UA: f64 = 1.0;

const NOMINAL_TEMP: f64 = 27.0;

// drain noise is read above every flicker corner of these devices
const NOISE_HZ: f64 = 1e9;
const NOISE_FILE: &str = "noise.txt";
const BOLTZMANN: f64 = 1.380649e-23;
const RUN_LIMIT: Duration = Duration::from_secs(600);

pub const MISMATCH_FILE: &str = "mismatch.csv";
pub const RESISTOR_FILE: &str = "res_xhigh_po.csv";
pub const RESISTOR_MISMATCH_FILE: &str = "res_xhigh_po_mismatch.csv";

pub fn device_name(model: MosModel) -> &'static str {
    model.kit_name().trim_start_matches("sky130_fd_pr__")
}

pub fn sweep_file(model: MosModel) -> String {
    format!("{}.csv", device_name(model))
}

pub fn vgs_grid() -> Vec<f64> {
    (VGS_FIRST..=VGS_LAST).step_by(VGS_STEP as usize).map(|step| step as f64 / 100.0).collect()
}

/// A number to four significant digits, plain between 1e-4 and 1e6 and in exponent form outside.
pub fn significant(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let rounded: f64 = format!("{:.3e}", value).parse().unwrap_or(value);
    let exponent = rounded.abs().log10().floor();
    if (-4.0..6.0).contains(&exponent) {
        format!("{}", rounded)
    } else {
        format!("{:e}", rounded)
    }
}

fn finite(values: &[f64], what: &str) -> Result<(), String> {
    match values.iter().find(|value| !value.is_finite()) {
        Some(value) => Err(format!("{} gives {}", what, value)),
        None => Ok(()),
    }
}

pub use crate::limits::Corner;

pub fn read_limits(path: &Path) -> Result<Vec<Corner>, String> {
    Ok(crate::limits::Limits::load(path)?.corners)
}

// kit header

pub fn kit_folder() -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
    let folder = root.join("sky130A/libs.tech/combined");
    if !folder.is_dir() {
        return Err(format!("{} is missing; PDK_ROOT must hold the sky130A kit", folder.display()));
    }
    Ok(folder)
}

fn model_files(kit: &Path, corner: &Corner) -> Vec<PathBuf> {
    let continuous = kit.join("continuous");
    let rescap = match (&corner.res, &corner.cap) {
        (Some(res), Some(cap)) => format!("res_{}__cap_{}", res, cap),
        _ => "res_typical__cap_typical".to_string(),
    };
    let mut files = vec![
        continuous.join(format!("parameters_fet_{}.spice", corner.process)),
        continuous.join(format!("parameters_res_{}.spice", corner.res.as_deref().unwrap_or("nom"))),
        continuous.join(format!("parameters_cap_{}.spice", corner.cap.as_deref().unwrap_or("nom"))),
        continuous.join("models_global.spice"),
    ];
    for kind in ["fet", "bjt", "diodes", "resistors", "capacitors"] {
        files.push(continuous.join(format!("models_{}.spice", kind)));
    }
    files.push(kit.join("corners").join(format!("{}.spice", corner.process)));
    files.push(kit.join("corners").join(&corner.process).join("specialized_cells.spice"));
    files.push(kit.join("rescap").join(format!("{}.spice", rescap)));
    files.push(kit.join("rescap").join(format!("{}__lin.spice", rescap)));
    files
}

/// The title, model lines, seed and temperature that sign-off writes at the top of a run deck.
pub fn header_text(kit: &Path, corner: &Corner, mismatch: bool) -> String {
    let mut text = corner.title() + "\n";
    writeln!(text, ".param MC_MM_SWITCH={}", u8::from(mismatch)).unwrap();
    for line in
        [".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    {
        text += line;
        text += "\n";
    }
    for file in model_files(kit, corner) {
        writeln!(text, ".include {}", file.display()).unwrap();
    }
    writeln!(text, ".option seed={}", SEED).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    text
}

pub fn header(kit: &Path, corner: &Corner, mismatch: bool) -> Result<String, String> {
    if let Some(file) = model_files(kit, corner).iter().find(|file| !file.is_file()) {
        return Err(format!("corner {}: the kit file {} is missing", corner.name, file.display()));
    }
    Ok(header_text(kit, corner, mismatch))
}

fn control(body: &str) -> String {
    format!(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{}.endc\n.end\n", body)
}

// runs

pub struct Job {
    pub name: String,
    pub deck: String,
}

// same start-up settings as sign-off's runs
const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

fn log_error(text: &str) -> Option<&str> {
    const PHRASES: [&str; 11] = [
        "simulation(s) aborted",
        "timestep too small",
        "no such command",
        "unable to open",
        "could not find",
        "cannot open",
        "undefined parameter",
        "too few parameters",
        "too many parameters",
        "unknown subckt",
        "is not a valid",
    ];
    text.lines().find(|line| {
        let lower = line.trim().to_lowercase();
        lower.starts_with("error") || lower.starts_with("fatal") || PHRASES.iter().any(|phrase| lower.contains(phrase))
    })
}

pub fn run_job(folder: &Path, deck: &str) -> Result<(), String> {
    let failed = |what: &str, error: std::io::Error| format!("{} {}: {}", what, folder.display(), error);
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|e| failed("cannot clear", e))?;
    }
    std::fs::create_dir_all(folder).map_err(|e| failed("cannot make", e))?;
    let folder = std::fs::canonicalize(folder).map_err(|e| failed("cannot find", e))?;
    std::fs::write(folder.join("run.sp"), deck).map_err(|e| failed("cannot write the deck in", e))?;
    std::fs::write(folder.join(".spiceinit"), SPICEINIT).map_err(|e| failed("cannot write .spiceinit in", e))?;

    let log = File::create(folder.join("run.log")).map_err(|e| failed("cannot write run.log in", e))?;
    let copy = log.try_clone().map_err(|e| failed("cannot write run.log in", e))?;
    let mut child = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(&folder)
        .env("SPICE_USERINIT_DIR", &folder)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(copy)
        .spawn()
        .map_err(|e| failed("cannot start ngspice in", e))?;
    let start = Instant::now();
    let status = loop {
        match child.try_wait().map_err(|e| failed("lost ngspice in", e))? {
            Some(status) => break status,
            None if start.elapsed() > RUN_LIMIT => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(format!("ngspice ran past {} s in {}", RUN_LIMIT.as_secs(), folder.display()));
            }
            None => std::thread::sleep(Duration::from_millis(20)),
        }
    };

    let text = std::fs::read_to_string(folder.join("run.log")).map_err(|e| failed("cannot read run.log in", e))?;
    if let Some(line) = log_error(&text) {
        return Err(format!("ngspice failed in {}: {}", folder.display(), line.trim()));
    }
    if !status.success() {
        return Err(format!("ngspice ended with {} in {}; see run.log there", status, folder.display()));
    }
    Ok(())
}

pub fn run_jobs(work: &Path, jobs: &[Job], parallel: usize) -> Result<(), String> {
    let next = AtomicUsize::new(0);
    let failures = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..parallel.max(1).min(jobs.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                if let Err(error) = run_job(&work.join(&job.name), &job.deck) {
                    failures.lock().unwrap().push((index, error));
                }
            });
        }
    });
    let mut failures = failures.into_inner().unwrap();
    if failures.is_empty() {
        return Ok(());
    }
    failures.sort();
    let lines: Vec<String> = failures.iter().map(|(_, error)| error.clone()).collect();
    Err(format!("{} of {} ngspice runs failed:\n{}", failures.len(), jobs.len(), lines.join("\n")))
}

// printed vectors

#[derive(Debug)]
pub struct Columns {
    pub scale: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Reads a `wrdata` file written with wr_singlescale and wr_vecnames: a header of vector names after the
/// scale, then exactly `rows` lines of finite numbers.
pub fn parse_columns(text: &str, names: &[String], rows: usize) -> Result<Columns, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let head: Vec<&str> = lines.next().ok_or("it is empty")?.split_whitespace().collect();
    if head.len() != names.len() + 1 {
        return Err(format!("its header names {} vectors, not {}", head.len().saturating_sub(1), names.len()));
    }
    for (found, wanted) in head[1..].iter().zip(names) {
        if !found.eq_ignore_ascii_case(wanted) {
            return Err(format!("its header has {} where {} belongs", found, wanted));
        }
    }
    let mut columns = Columns { scale: Vec::with_capacity(rows), values: vec![Vec::with_capacity(rows); names.len()] };
    let mut count = 0;
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != names.len() + 1 {
            return Err(format!("line {} holds {} numbers, not {}", index + 2, fields.len(), names.len() + 1));
        }
        for (position, field) in fields.iter().enumerate() {
            let value: f64 = field.parse().map_err(|_| format!("line {}: '{}' is not a number", index + 2, field))?;
            if !value.is_finite() {
                return Err(format!("line {}: {} is given as {}", index + 2, head[position], field));
            }
            if position == 0 {
                columns.scale.push(value);
            } else {
                columns.values[position - 1].push(value);
            }
        }
        count += 1;
    }
    if count != rows {
        return Err(format!("it holds {} rows, not {}", count, rows));
    }
    Ok(columns)
}

pub fn read_columns(path: &Path, names: &[String], rows: usize) -> Result<Columns, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
    parse_columns(&text, names, rows).map_err(|error| format!("{}: {}", path.display(), error))
}

fn check_scale(path: &Path, found: &[f64], wanted: &[f64]) -> Result<(), String> {
    for (found, wanted) in found.iter().zip(wanted) {
        if (found - wanted).abs() > 1e-6 {
            return Err(format!("{}: the sweep reads {} where {} belongs", path.display(), found, wanted));
        }
    }
    Ok(())
}

fn volts(value: f64) -> f64 {
    if value == 0.0 {
        0.0
    } else {
        value
    }
}

fn operating_point(instance: &str, model: MosModel, value: &str) -> String {
    format!("@m.{}.m{}[{}]", instance, model.kit_name(), value)
}

fn sign(model: MosModel) -> f64 {
    if model.is_pmos() {
        -1.0
    } else {
        1.0
    }
}

// device sweeps

const DEVICE_VALUES: [&str; 14] =
    ["id", "gm", "gds", "gmbs", "vth", "cgg", "cgd", "cgs", "cdg", "cdd", "cgso", "cgdo", "cgbo", "capbd"];

pub struct MosSweep {
    pub model: MosModel,
    pub sizes: Vec<Size>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
}

impl MosSweep {
    pub fn of(device: &Device) -> MosSweep {
        MosSweep { model: device.model, sizes: device.sizes.to_vec(), vsb: device.vsb.to_vec(), vds: VDS.to_vec() }
    }

    fn vectors(&self) -> Vec<String> {
        let mut names = Vec::new();
        for index in 1..=self.sizes.len() {
            for value in DEVICE_VALUES {
                names.push(operating_point(&format!("xdevice{}", index), self.model, value));
            }
            for probe in ["xarea", "xside", "xlongside"] {
                names.push(operating_point(&format!("{}{}", probe, index), self.model, "capbd"));
            }
        }
        names
    }

    fn file(vsb: usize, vds: usize) -> String {
        format!("vsb{}_vds{}.txt", vsb + 1, vds + 1)
    }

    pub fn deck(&self, kit: &Path, corner: &Corner) -> Result<String, String> {
        let polarity = sign(self.model);
        let kit_name = self.model.kit_name();
        let mut deck = header(kit, corner, false)?;
        deck += "vg g 0 dc 0 ac 1\nvd d 0 0\nvb b 0 0\n";
        for (index, size) in self.sizes.iter().enumerate() {
            let index = index + 1;
            let geometry = format!("{} w={} l={}", kit_name, size.w, size.l);
            // the drain current is read through a sense source for the noise analysis
            writeln!(deck, "vsense{} d drain{} 0", index, index).unwrap();
            writeln!(deck, "hsense{} sensed{} 0 vsense{} 1", index, index, index).unwrap();
            writeln!(deck, "xdevice{} drain{} g 0 b {} ad=0 as=0 pd=0 ps=0", index, index, geometry).unwrap();
            writeln!(deck, "xarea{} d g 0 b {} ad={} as=0 pd=0 ps=0", index, geometry, JUNCTION_AREA_UM2).unwrap();
            for (probe, perimeter) in ["xside", "xlongside"].iter().zip(JUNCTION_PERIMETERS_UM) {
                writeln!(deck, "{}{} d g 0 b {} ad=0 as=0 pd={} ps=0", probe, index, geometry, perimeter).unwrap();
            }
        }

        let vectors = self.vectors().join(" ");
        let mut body = format!("save {}\n", vectors);
        for (vsb_index, vsb) in self.vsb.iter().enumerate() {
            writeln!(body, "alter vb dc={}", volts(-polarity * vsb)).unwrap();
            for (vds_index, vds) in self.vds.iter().enumerate() {
                writeln!(body, "alter vd dc={}", polarity * vds).unwrap();
                writeln!(
                    body,
                    "dc vg {} {} {}",
                    polarity * VGS_FIRST as f64 / 100.0,
                    polarity * VGS_LAST as f64 / 100.0,
                    polarity * VGS_STEP as f64 / 100.0
                )
                .unwrap();
                writeln!(body, "wrdata {} {}", MosSweep::file(vsb_index, vds_index), vectors).unwrap();
            }
        }

        // drain current noise at each grid point, one analysis a size
        body += "save all\n";
        for (vsb_index, vsb) in self.vsb.iter().enumerate() {
            writeln!(body, "alter vb dc={}", volts(-polarity * vsb)).unwrap();
            for (vds_index, vds) in self.vds.iter().enumerate() {
                writeln!(body, "alter vd dc={}", polarity * vds).unwrap();
                for (vgs_index, vgs) in vgs_grid().iter().enumerate() {
                    writeln!(body, "alter vg dc={}", volts(polarity * vgs)).unwrap();
                    for size in 1..=self.sizes.len() {
                        writeln!(body, "noise v(sensed{}) vg lin 1 {} {}", size, NOISE_HZ, NOISE_HZ).unwrap();
                        writeln!(
                            body,
                            "echo \"{} {} {} {} $&{} $&onoise_spectrum\" >> {}",
                            size,
                            vsb_index + 1,
                            vds_index + 1,
                            vgs_index + 1,
                            operating_point(&format!("xdevice{}", size), self.model, "gm"),
                            NOISE_FILE
                        )
                        .unwrap();
                        body += "destroy all\n";
                    }
                }
            }
        }
        Ok(deck + &control(&body))
    }

    /// Drain current noise over 4kT gm at every point of the grid, keyed by the one-based
    /// indices of size, vsb, vds and vgs.
    fn noise_factors(&self, corner: &Corner, folder: &Path) -> Result<BTreeMap<[usize; 4], f64>, String> {
        let path = folder.join(NOISE_FILE);
        let text = std::fs::read_to_string(&path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        let kt4 = 4.0 * BOLTZMANN * (corner.temp + 273.15);
        let mut factors = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let bad = || format!("{} line {}: '{}' is not a grid point, gm and a noise density", path.display(), index + 1, line);
            if fields.len() != 6 {
                return Err(bad());
            }
            let mut key = [0usize; 4];
            for (slot, field) in key.iter_mut().zip(&fields[..4]) {
                *slot = field.parse().map_err(|_| bad())?;
            }
            let gm: f64 = fields[4].parse().map_err(|_| bad())?;
            let density: f64 = fields[5].parse().map_err(|_| bad())?;
            let factor = density * density / (kt4 * gm.abs());
            if !(gm.abs() > 0.0 && factor.is_finite() && factor > 0.0) {
                return Err(format!("{} line {}: no noise factor from gm {} and density {}", path.display(), index + 1, gm, density));
            }
            if factors.insert(key, factor).is_some() {
                return Err(format!("{} line {}: the point {:?} is given twice", path.display(), index + 1, key));
            }
        }
        let expected = self.sizes.len() * self.vsb.len() * self.vds.len() * vgs_grid().len();
        if factors.len() != expected {
            return Err(format!("{} holds {} noise points, not {}", path.display(), factors.len(), expected));
        }
        Ok(factors)
    }

    pub fn rows(&self, corner: &Corner, folder: &Path) -> Result<Vec<String>, String> {
        let vectors = self.vectors();
        let grid = vgs_grid();
        let polarity = sign(self.model);
        let signed: Vec<f64> = grid.iter().map(|vgs| polarity * vgs).collect();
        let per_size = DEVICE_VALUES.len() + 3;

        let factors = self.noise_factors(corner, folder)?;
        let mut sweeps = Vec::new();
        for vsb in 0..self.vsb.len() {
            for vds in 0..self.vds.len() {
                let path = folder.join(MosSweep::file(vsb, vds));
                let columns = read_columns(&path, &vectors, grid.len())?;
                check_scale(&path, &columns.scale, &signed)?;
                sweeps.push(columns);
            }
        }

        let mut rows = Vec::new();
        for (size_index, size) in self.sizes.iter().enumerate() {
            for (vsb_index, vsb) in self.vsb.iter().enumerate() {
                for (vds_index, vds) in self.vds.iter().enumerate() {
                    let columns = &sweeps[vsb_index * self.vds.len() + vds_index];
                    for (point, vgs) in grid.iter().enumerate() {
                        let values: Vec<f64> =
                            (0..per_size).map(|k| columns.values[size_index * per_size + k][point]).collect();
                        let what = format!(
                            "{} {} at {}, w {} l {}, vsb {} vds {} vgs {}",
                            device_name(self.model),
                            corner.name,
                            folder.display(),
                            size.w,
                            size.l,
                            vsb,
                            vds,
                            vgs
                        );
                        let mut figures = mos_figures(*size, &values).map_err(|error| format!("{}: {}", what, error))?;
                        figures.push(factors[&[size_index + 1, vsb_index + 1, vds_index + 1, point + 1]]);
                        let mut row = vec![corner.name.clone()];
                        row.extend([size.w, size.l, *vsb, *vds, *vgs].iter().map(|value| significant(*value)));
                        row.extend(figures.iter().map(|value| significant(*value)));
                        rows.push(row.join(","));
                    }
                }
            }
        }
        Ok(rows)
    }
}

/// The table columns from id onwards, from the operating-point values of one size at one bias.
///
/// ngspice gives the BSIM4 capacitances as derivatives of the intrinsic charges only: cgg = dQg/dVg,
/// cgd = dQg/dVd and cgs = dQg/dVs (the last two negative for a real capacitance), cdd = dQd/dVd.
/// The overlap capacitances come separately as cgso, cgdo and cgbo. So the table holds
/// cgg = cgg + cgso + cgdo + cgbo, cgd = cgdo - cgd, cgs = cgso - cgs and cdd = cdd + cgdo.
/// cdg = cgdo - cdg is the drain charge that the gate moves, which in saturation is far more than
/// cgd, because the charge model is not reciprocal.
/// No junction is in these four. capbd of the device is not zero with ad = pd = 0, because the kit's
/// gate-edge sidewall term (cjswgd times the effective width) stays on; cjd_gate_edge holds it per
/// um of width.
///
/// cjd_area is capbd of the instance with ad alone less capbd of the device, per um2 of ad.
/// cjd_perimeter is the capbd step between the two instances with pd alone, per um of pd, because
/// the kit's permod = 1 takes the gate edge off pd and the step is free of it.
fn mos_figures(size: Size, values: &[f64]) -> Result<Vec<f64>, String> {
    let [id, gm, gds, gmbs, vth, cgg, cgd, cgs, cdg, cdd, cgso, cgdo, cgbo, capbd, area, side, longside] = values else {
        return Err(format!("{} values where 17 belong", values.len()));
    };
    let id = id.abs();
    if id == 0.0 || *gm == 0.0 || *gds == 0.0 {
        return Err(format!("no current or conductance (id {}, gm {}, gds {})", id, gm, gds));
    }
    let femto = 1e15 / size.w;
    let figures = vec![
        id * 1e6 / size.w,
        gm / id,
        gm / gds,
        gmbs / gm,
        (cgg + cgso + cgdo + cgbo) * femto,
        (cgdo - cgd) * femto,
        (cgso - cgs) * femto,
        (cgdo - cdg) * femto,
        (cdd + cgdo) * femto,
        (area - capbd) * 1e15 / JUNCTION_AREA_UM2,
        (longside - side) * 1e15 / (JUNCTION_PERIMETERS_UM[1] - JUNCTION_PERIMETERS_UM[0]),
        capbd * femto,
        vth.abs(),
    ];
    finite(&figures, "the operating point")?;
    Ok(figures)
}

// mismatch

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Variant {
    pub model: MosModel,
    pub size: Size,
}

impl Variant {
    fn name(&self) -> String {
        format!("mismatch_{}_w{}_l{}", device_name(self.model), self.size.w, self.size.l)
    }
}

pub fn mismatch_variants(device: &Device) -> Vec<Variant> {
    let mut lengths: Vec<f64> = Vec::new();
    for size in device.sizes {
        if !lengths.contains(&size.l) {
            lengths.push(size.l);
        }
    }
    let mut variants = Vec::new();
    for l in lengths {
        for w in MISMATCH_WIDTHS {
            variants.push(Variant { model: device.model, size: Size { w, l } });
        }
    }
    variants
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs_moderate: f64,
    pub vgs_strong: f64,
    pub gm_id_moderate: f64,
    pub gm_id_strong: f64,
    pub current_moderate: f64,
    pub current_strong: f64,
}

fn bias_grid() -> Vec<f64> {
    (BIAS_FIRST_MV..=BIAS_LAST_MV).map(|step| step as f64 / 1000.0).collect()
}

fn bias_vectors(model: MosModel, count: usize) -> Vec<String> {
    let mut names = Vec::new();
    for index in 1..=count {
        names.push(format!("i(vd{})", index));
        names.push(operating_point(&format!("x{}", index), model, "gm"));
    }
    names
}

/// The nominal devices at |vds| 0.9 V, swept in 1 mV steps to find the gate voltages of both gm/ID figures.
pub fn bias_deck(kit: &Path, model: MosModel, sizes: &[Size]) -> Result<String, String> {
    let polarity = sign(model);
    let mut deck = header(kit, &Corner::typical(NOMINAL_TEMP, None), false)?;
    deck += "vg g 0 0\n";
    for (index, size) in sizes.iter().enumerate() {
        let index = index + 1;
        writeln!(deck, "vd{} d{} 0 {}", index, index, polarity * MISMATCH_VDS).unwrap();
        writeln!(deck, "x{} d{} g 0 0 {} w={} l={}", index, index, model.kit_name(), size.w, size.l).unwrap();
    }
    let vectors = bias_vectors(model, sizes.len()).join(" ");
    let body = format!(
        "save {}\ndc vg {} {} {}\nwrdata bias.txt {}\n",
        vectors,
        polarity * BIAS_FIRST_MV as f64 / 1000.0,
        polarity * BIAS_LAST_MV as f64 / 1000.0,
        polarity * 0.001,
        vectors
    );
    Ok(deck + &control(&body))
}

pub fn bias_points(folder: &Path, model: MosModel, sizes: &[Size]) -> Result<Vec<Bias>, String> {
    let grid = bias_grid();
    let path = folder.join("bias.txt");
    let columns = read_columns(&path, &bias_vectors(model, sizes.len()), grid.len())?;
    let polarity = sign(model);
    check_scale(&path, &columns.scale, &grid.iter().map(|vgs| polarity * vgs).collect::<Vec<_>>())?;

    let mut points = Vec::new();
    for (index, size) in sizes.iter().enumerate() {
        let current: Vec<f64> = columns.values[2 * index].iter().map(|value| value.abs()).collect();
        let gm = &columns.values[2 * index + 1];
        let gm_id: Vec<f64> = gm.iter().zip(&current).map(|(gm, id)| gm / id).collect();
        let what = format!("{} w {} l {}", device_name(model), size.w, size.l);
        finite(&gm_id, &format!("gm/ID of {}", what))?;
        let moderate =
            crossing(&gm_id, GM_ID_MODERATE).ok_or(format!("gm/ID of {} never falls to {}", what, GM_ID_MODERATE))?;
        let strong =
            crossing(&gm_id, GM_ID_STRONG).ok_or(format!("gm/ID of {} never falls to {}", what, GM_ID_STRONG))?;
        points.push(Bias {
            vgs_moderate: grid[moderate],
            vgs_strong: grid[strong],
            gm_id_moderate: gm_id[moderate],
            gm_id_strong: gm_id[strong],
            current_moderate: current[moderate],
            current_strong: current[strong],
        });
    }
    Ok(points)
}

/// The point nearest to the last fall of gm/ID through `target`, the one closest to strong inversion.
fn crossing(gm_id: &[f64], target: f64) -> Option<usize> {
    let above = (0..gm_id.len()).rev().find(|index| gm_id[*index] > target)?;
    let below = above + 1;
    if below == gm_id.len() {
        return None;
    }
    if (gm_id[above] - target).abs() < (gm_id[below] - target).abs() {
        Some(above)
    } else {
        Some(below)
    }
}

fn mismatch_vectors(count: usize) -> Vec<String> {
    (1..=count).map(|index| format!("i(vd{})", index)).collect()
}

pub fn mismatch_deck(kit: &Path, variant: &Variant, bias: &Bias) -> Result<String, String> {
    let polarity = sign(variant.model);
    let mut deck = header(kit, &Corner::typical(NOMINAL_TEMP, None), true)?;
    writeln!(deck, "vg g 0 {}", polarity * bias.vgs_moderate).unwrap();
    for index in 1..=MISMATCH_SAMPLES {
        writeln!(deck, "vd{} d{} 0 {}", index, index, polarity * MISMATCH_VDS).unwrap();
        writeln!(
            deck,
            "x{} d{} g 0 0 {} w={} l={}",
            index,
            index,
            variant.model.kit_name(),
            variant.size.w,
            variant.size.l
        )
        .unwrap();
    }
    let vectors = mismatch_vectors(MISMATCH_SAMPLES).join(" ");
    let body = format!(
        "op\nwrdata moderate.txt {}\nalter vg dc={}\nop\nwrdata strong.txt {}\n",
        vectors,
        polarity * bias.vgs_strong,
        vectors
    );
    Ok(deck + &control(&body))
}

pub fn standard_deviation(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt()
}

/// Threshold and current-factor deviations of each instance from its relative current deviations at two
/// biases, by dI/I = -(gm/ID) dVT + dbeta/beta.
pub fn solve_mismatch(moderate: &[f64], strong: &[f64], bias: &Bias) -> (Vec<f64>, Vec<f64>) {
    let spread = bias.gm_id_moderate - bias.gm_id_strong;
    let threshold: Vec<f64> = moderate.iter().zip(strong).map(|(m, s)| (s - m) / spread).collect();
    let beta = moderate.iter().zip(&threshold).map(|(m, vt)| m + bias.gm_id_moderate * vt).collect();
    (threshold, beta)
}

fn relative_currents(path: &Path, model: MosModel, nominal: f64) -> Result<Vec<f64>, String> {
    let columns = read_columns(path, &mismatch_vectors(MISMATCH_SAMPLES), 1)?;
    let mut deviations = Vec::new();
    for (index, column) in columns.values.iter().enumerate() {
        // the drain source of an n device sinks its current
        let current = column[0] * -sign(model);
        if current <= 0.0 {
            return Err(format!("{}: instance {} draws {} A", path.display(), index + 1, column[0]));
        }
        deviations.push(current / nominal - 1.0);
    }
    Ok(deviations)
}

pub fn mismatch_row(folder: &Path, variant: &Variant, bias: &Bias) -> Result<String, String> {
    let moderate = relative_currents(&folder.join("moderate.txt"), variant.model, bias.current_moderate)?;
    let strong = relative_currents(&folder.join("strong.txt"), variant.model, bias.current_strong)?;
    let (threshold, beta) = solve_mismatch(&moderate, &strong, bias);
    let area = (variant.size.w * variant.size.l).sqrt();
    let sigma_vt = standard_deviation(&threshold) * 1e3;
    let sigma_beta = standard_deviation(&beta) * 1e2;
    let figures = [
        bias.vgs_moderate,
        bias.vgs_strong,
        bias.gm_id_moderate,
        bias.gm_id_strong,
        standard_deviation(&moderate) / bias.gm_id_moderate * 1e3,
        standard_deviation(&strong) / bias.gm_id_strong * 1e3,
        sigma_vt,
        sigma_beta,
        sigma_vt * area,
        sigma_beta * area,
    ];
    finite(&figures, &format!("the mismatch of {}", variant.name()))?;
    let mut row = vec![
        device_name(variant.model).to_string(),
        significant(variant.size.w),
        significant(variant.size.l),
        MISMATCH_SAMPLES.to_string(),
        SEED.to_string(),
    ];
    row.extend(figures.iter().map(|value| significant(*value)));
    Ok(row.join(","))
}

// preamp load

fn resistor_corner(res: &str, temp: f64) -> Result<Corner, String> {
    match res {
        "typical" => Ok(Corner::typical(temp, None)),
        "high" | "low" => Ok(Corner::typical(temp, Some(res))),
        _ => Err(format!("res setting '{}' is not typical, high or low", res)),
    }
}

const RESISTOR_PROBES: [&str; 3] = ["v(probe_rs)", "v(probe_head)", "v(probe_polycd)"];

fn resistor_vectors() -> Vec<String> {
    let mut names: Vec<String> = (1..=RES_LENGTHS.len()).map(|index| format!("v(top{})", index)).collect();
    names.extend(RESISTOR_PROBES.iter().map(|name| name.to_string()));
    names
}

pub fn resistor_deck(kit: &Path, res: &str, temp: f64) -> Result<String, String> {
    let mut deck = header(kit, &resistor_corner(res, temp)?, false)?;
    for (index, length) in RES_LENGTHS.iter().enumerate() {
        let index = index + 1;
        writeln!(deck, "isense{} 0 top{} {}u", index, index, SENSE_UA).unwrap();
        writeln!(deck, "xload{} top{} 0 0 {} l={}", index, index, LOAD.kit_name(), length).unwrap();
    }
    deck += "vprobe_rs probe_rs 0 {sw_sky130_fd_pr__res_xhigh_po_rs}\n";
    deck += "vprobe_head probe_head 0 {sw_poly_head_res}\n";
    deck += "vprobe_polycd probe_polycd 0 {sw_polycd}\n";
    let body = format!("op\nwrdata resistance.txt {}\n", resistor_vectors().join(" "));
    Ok(deck + &control(&body))
}

/// res_xhigh_po by the kit's own expressions at `temp`, body and two heads each with its tc1 and tc2
/// about 25 C, with the terms and numbers of kit_resistance in benches/load.py.
pub fn kit_resistance(length: f64, width: f64, sheet: f64, head_factor: f64, polycd: f64, temp: f64) -> f64 {
    let narrow = 0.0672 * (0.69 - width).max(0.0);
    let effective_length = length - 0.0592;
    let effective_width = width - 0.056 + 2.0 * polycd;
    let head = 188.2 / (effective_width - narrow + 1.41) * head_factor;
    let body = sheet * effective_length / (effective_width - narrow);
    let rise = temp - 25.0;
    let body_tc1 = -1.47e-3 - 5e-7 * sheet;
    let body = body * (1.0 + body_tc1 * rise + 2.7e-6 * rise * rise);
    let head = head * (1.0 - 4.3e-4 * rise - 1.3e-5 * rise * rise);
    body + 2.0 * head
}

pub fn fit_line(x: &[f64], y: &[f64]) -> (f64, f64) {
    let count = x.len() as f64;
    let mean_x = x.iter().sum::<f64>() / count;
    let mean_y = y.iter().sum::<f64>() / count;
    let covariance: f64 = x.iter().zip(y).map(|(x, y)| (x - mean_x) * (y - mean_y)).sum();
    let variance: f64 = x.iter().map(|x| (x - mean_x).powi(2)).sum();
    let slope = covariance / variance;
    (slope, mean_y - slope * mean_x)
}

pub fn resistor_rows(folder: &Path, res: &str, temp: f64) -> Result<Vec<String>, String> {
    let columns = read_columns(&folder.join("resistance.txt"), &resistor_vectors(), 1)?;
    let value = |index: usize| columns.values[index][0];
    let width = LOAD.width();
    let resistance: Vec<f64> = (0..RES_LENGTHS.len()).map(|index| value(index) / (SENSE_UA * 1e-6)).collect();
    let squares: Vec<f64> = RES_LENGTHS.iter().map(|length| length / width).collect();
    let (sheet, end) = fit_line(&squares, &resistance);
    let probe = |index: usize| value(RES_LENGTHS.len() + index);

    let mut rows = Vec::new();
    for (length, measured) in RES_LENGTHS.iter().zip(&resistance) {
        let formula = kit_resistance(*length, width, probe(0), probe(1), probe(2), temp);
        let figures = [*measured, sheet, end, formula];
        finite(&figures, &format!("the load at res {}, {} C", res, temp))?;
        if *measured <= 0.0 {
            return Err(format!("{}: the load of {} um reads {} ohm", folder.display(), length, measured));
        }
        let mut row = vec![res.to_string(), significant(temp), significant(width), significant(*length)];
        row.extend(figures.iter().map(|value| significant(*value)));
        rows.push(row.join(","));
    }
    Ok(rows)
}

fn resistor_mismatch_vectors() -> Vec<String> {
    (1..=MISMATCH_SAMPLES).map(|index| format!("v(top{})", index)).collect()
}

pub fn resistor_mismatch_deck(kit: &Path, length: f64) -> Result<String, String> {
    let mut deck = header(kit, &Corner::typical(NOMINAL_TEMP, None), true)?;
    for index in 1..=MISMATCH_SAMPLES {
        writeln!(deck, "isense{} 0 top{} {}u", index, index, SENSE_UA).unwrap();
        writeln!(deck, "xload{} top{} 0 0 {} l={}", index, index, LOAD.kit_name(), length).unwrap();
    }
    let body = format!("op\nwrdata resistance.txt {}\n", resistor_mismatch_vectors().join(" "));
    Ok(deck + &control(&body))
}

/// The spread of the loads relative to their mean, which sits on the nominal value because the kit's
/// draws enter the resistance linearly.
pub fn resistor_mismatch_row(folder: &Path, length: f64) -> Result<String, String> {
    let columns = read_columns(&folder.join("resistance.txt"), &resistor_mismatch_vectors(), 1)?;
    let resistance: Vec<f64> = columns.values.iter().map(|column| column[0] / (SENSE_UA * 1e-6)).collect();
    if let Some(bad) = resistance.iter().find(|value| **value <= 0.0) {
        return Err(format!("{}: a load reads {} ohm", folder.display(), bad));
    }
    let mean = resistance.iter().sum::<f64>() / resistance.len() as f64;
    let sigma = standard_deviation(&resistance) / mean * 1e2;
    let width = LOAD.width();
    let row = [
        significant(width),
        significant(length),
        MISMATCH_SAMPLES.to_string(),
        SEED.to_string(),
        significant(sigma),
        significant(sigma * (width * length).sqrt()),
    ];
    Ok(row.join(","))
}

// the whole set

fn write_table(folder: &Path, file: &str, columns: &[&str], rows: &[String]) -> Result<u64, String> {
    let mut text = format!("{}\n{}\n", FIRST_LINE, columns.join(","));
    for row in rows {
        text += row;
        text += "\n";
    }
    let path = folder.join(file);
    std::fs::write(&path, &text).map_err(|error| format!("cannot write {}: {}", path.display(), error))?;
    Ok(text.len() as u64)
}

fn resistor_name(res: &str, temp: f64) -> String {
    format!("load_{}_{}c", res, temp).replace('-', "m")
}

pub fn generate(options: &Options) -> Result<String, String> {
    let start = Instant::now();
    let corners = read_limits(&options.limits)?;
    let kit = kit_folder()?;

    // sweeps, bias points and loads
    let mut jobs = Vec::new();
    for device in &DEVICES {
        let sweep = MosSweep::of(device);
        for corner in &corners {
            jobs.push(Job {
                name: format!("sweep_{}_{}", device_name(device.model), corner.name),
                deck: sweep.deck(&kit, corner)?,
            });
        }
        let sizes: Vec<Size> = mismatch_variants(device).iter().map(|variant| variant.size).collect();
        jobs.push(Job {
            name: format!("bias_{}", device_name(device.model)),
            deck: bias_deck(&kit, device.model, &sizes)?,
        });
    }
    for res in RES_SETTINGS {
        for temp in RES_TEMPS {
            jobs.push(Job { name: resistor_name(res, temp), deck: resistor_deck(&kit, res, temp)? });
        }
    }
    for length in RES_MISMATCH_LENGTHS {
        jobs.push(Job { name: format!("load_mismatch_l{}", length), deck: resistor_mismatch_deck(&kit, length)? });
    }
    run_jobs(&options.work, &jobs, options.jobs)?;
    let mut runs = jobs.len();

    // mismatch at the bias points found
    let mut variants = Vec::new();
    let mut mismatch_jobs = Vec::new();
    for device in &DEVICES {
        let device_variants = mismatch_variants(device);
        let sizes: Vec<Size> = device_variants.iter().map(|variant| variant.size).collect();
        let folder = options.work.join(format!("bias_{}", device_name(device.model)));
        let biases = bias_points(&folder, device.model, &sizes)?;
        for (variant, bias) in device_variants.into_iter().zip(biases) {
            mismatch_jobs.push(Job { name: variant.name(), deck: mismatch_deck(&kit, &variant, &bias)? });
            variants.push((variant, bias));
        }
    }
    run_jobs(&options.work, &mismatch_jobs, options.jobs)?;
    runs += mismatch_jobs.len();

    // tables
    let mut tables: Vec<(String, Vec<&str>, Vec<String>)> = Vec::new();
    for device in &DEVICES {
        let sweep = MosSweep::of(device);
        let mut rows = Vec::new();
        for corner in &corners {
            let folder = options.work.join(format!("sweep_{}_{}", device_name(device.model), corner.name));
            rows.extend(sweep.rows(corner, &folder)?);
        }
        let expected = corners.len() * sweep.sizes.len() * sweep.vsb.len() * sweep.vds.len() * vgs_grid().len();
        if rows.len() != expected {
            return Err(format!("{} has {} rows, not {}", sweep_file(device.model), rows.len(), expected));
        }
        tables.push((sweep_file(device.model), MOS_COLUMNS.to_vec(), rows));
    }
    let mut rows = Vec::new();
    for (variant, bias) in &variants {
        rows.push(mismatch_row(&options.work.join(variant.name()), variant, bias)?);
    }
    tables.push((MISMATCH_FILE.to_string(), MISMATCH_COLUMNS.to_vec(), rows));
    let mut rows = Vec::new();
    for res in RES_SETTINGS {
        for temp in RES_TEMPS {
            rows.extend(resistor_rows(&options.work.join(resistor_name(res, temp)), res, temp)?);
        }
    }
    tables.push((RESISTOR_FILE.to_string(), RES_COLUMNS.to_vec(), rows));
    let mut rows = Vec::new();
    for length in RES_MISMATCH_LENGTHS {
        rows.push(resistor_mismatch_row(&options.work.join(format!("load_mismatch_l{}", length)), length)?);
    }
    tables.push((RESISTOR_MISMATCH_FILE.to_string(), RES_MISMATCH_COLUMNS.to_vec(), rows));

    std::fs::create_dir_all(&options.out)
        .map_err(|error| format!("cannot make {}: {}", options.out.display(), error))?;
    let mut summary = String::new();
    let mut total = 0;
    for (file, columns, rows) in &tables {
        let size = write_table(&options.out, file, columns, rows)?;
        total += size;
        writeln!(summary, "  {:28} {:6} rows {:9} bytes", file, rows.len(), size).unwrap();
    }
    Ok(format!(
        "wrote {} tables in {} from {} ngspice runs, {} at once, in {:.1} s ({} bytes)\n{}",
        tables.len(),
        options.out.display(),
        runs,
        options.jobs,
        start.elapsed().as_secs_f64(),
        total,
        summary
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn four_significant_digits() {
        for (value, text) in [
            (0.25, "0.25"),
            (0.30000000000000004, "0.3"),
            (4.0, "4"),
            (-40.0, "-40"),
            (123456.0, "123500"),
            (1234567.0, "1.235e6"),
            (0.000123449, "0.0001234"),
            (0.0000123456, "1.235e-5"),
            (0.0, "0"),
        ] {
            assert_eq!(significant(value), text, "{}", value);
        }
    }

    #[test]
    fn gate_grid_is_exact() {
        let grid = vgs_grid();
        assert_eq!(grid.len(), 35);
        let text: Vec<String> = grid.iter().map(|vgs| significant(*vgs)).collect();
        assert_eq!(text[0], "0.25");
        assert_eq!(text[1], "0.3");
        assert_eq!(text[34], "1.95");
        assert!(text.iter().all(|value| value.len() <= 4), "{:?}", text);
    }

    #[test]
    fn header_matches_signoff() {
        let corner = Corner {
            name: "ss_cold_low".to_string(),
            process: "ss".to_string(),
            vdd: 1.62,
            temp: -40.0,
            res: Some("high".to_string()),
            cap: Some("high".to_string()),
        };
        let combined = "/opt/pdk/sky130A/libs.tech/combined";
        let text = header_text(Path::new(combined), &corner, false);
        let mut wanted = String::from(
            "* run at ss, 1.62 V, -40 C, res high, cap high\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n",
        );
        wanted += ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n";
        for file in [
            "continuous/parameters_fet_ss",
            "continuous/parameters_res_high",
            "continuous/parameters_cap_high",
            "continuous/models_global",
            "continuous/models_fet",
            "continuous/models_bjt",
            "continuous/models_diodes",
            "continuous/models_resistors",
            "continuous/models_capacitors",
            "corners/ss",
            "corners/ss/specialized_cells",
            "rescap/res_high__cap_high",
            "rescap/res_high__cap_high__lin",
        ] {
            wanted += &format!(".include {}/{}.spice\n", combined, file);
        }
        wanted += ".option seed=1\n.temp -40\n";
        assert_eq!(text, wanted);

        let typical = header_text(Path::new(combined), &Corner::typical(27.0, None), true);
        assert!(typical.starts_with("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=1\n"), "{}", typical);
        for part in [
            "parameters_res_nom.spice",
            "parameters_cap_nom.spice",
            "res_typical__cap_typical.spice",
            "res_typical__cap_typical__lin.spice",
        ] {
            assert!(typical.contains(part), "{} missing from\n{}", part, typical);
        }
    }

    #[test]
    fn line_fit_recovers_sheet_and_ends() {
        let x = [1.0, 2.0, 3.0, 4.0];
        let y: Vec<f64> = x.iter().map(|x| 2000.0 * x + 150.0).collect();
        let (slope, intercept) = fit_line(&x, &y);
        assert!((slope - 2000.0).abs() < 1e-9 && (intercept - 150.0).abs() < 1e-9);
    }

    #[test]
    fn mismatch_solve_separates_threshold_and_beta() {
        let bias = Bias {
            vgs_moderate: 0.5,
            vgs_strong: 1.0,
            gm_id_moderate: 15.0,
            gm_id_strong: 5.0,
            current_moderate: 1e-6,
            current_strong: 1e-4,
        };
        let threshold = [0.002, -0.001, 0.0005];
        let beta = [0.01, -0.02, 0.0];
        let moderate: Vec<f64> = threshold.iter().zip(beta).map(|(vt, b)| -15.0 * vt + b).collect();
        let strong: Vec<f64> = threshold.iter().zip(beta).map(|(vt, b)| -5.0 * vt + b).collect();
        let (found_threshold, found_beta) = solve_mismatch(&moderate, &strong, &bias);
        for index in 0..3 {
            assert!((found_threshold[index] - threshold[index]).abs() < 1e-12);
            assert!((found_beta[index] - beta[index]).abs() < 1e-12);
        }
    }

    #[test]
    fn crossing_takes_the_last_fall() {
        let gm_id = [16.0, 14.0, 15.5, 14.0, 9.0, 5.5, 4.0];
        assert_eq!(crossing(&gm_id, 15.0), Some(2));
        assert_eq!(crossing(&gm_id, 5.0), Some(5));
        assert_eq!(crossing(&gm_id, 30.0), None);
        assert_eq!(crossing(&gm_id, 1.0), None);
        assert_eq!(crossing(&[3.0, 2.0], 5.0), None);
    }

    #[test]
    fn columns_are_read_by_name() {
        let names = vec!["i(vd1)".to_string(), "i(vd2)".to_string()];
        let text = " v-sweep  i(vd1)  i(vd2)\n 2.5e-01 -1e-06 -2e-06\n 3.0e-01 -3e-06 -4e-06\n";
        let columns = parse_columns(text, &names, 2).unwrap();
        assert_eq!(columns.scale, vec![0.25, 0.3]);
        assert_eq!(columns.values[1], vec![-2e-6, -4e-6]);
        assert!(parse_columns(text, &names, 3).unwrap_err().contains("2 rows, not 3"));
    }

    #[test]
    fn error_lines_of_a_log_are_found() {
        assert!(log_error("Circuit: * run at tt\nError: unknown subckt: x1 d g 0 b nosuch\n").is_some());
        assert!(log_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").is_some());
        assert!(log_error("Circuit: * run at tt\nNo. of Data Rows : 35\n").is_none());
    }
}
