use crate::design::Comparator;
use crate::layout;
use crate::limits::{Corner, Limits};
use crate::predict::{predict_parts, Loads, Parts, Prediction, Wiring, BENCH_VCM, EVERY_PART, STATIC_PART};
use crate::tables::Tables;
use std::collections::BTreeMap;
use std::path::Path;

/// Share of each binding limit that the sized cell keeps free at its worst corner.
pub const MARGIN: f64 = 0.15;
pub const MIN_GAIN: f64 = 4.0;
pub const MIN_OUTPUT_CM: f64 = 1.1;
pub const MIN_TAIL_HEADROOM: f64 = 0.05;
/// The tail's saturation is held at the lower stage threshold, where the tail node sits lowest.
pub const HEADROOM_VCM: f64 = 0.775;
pub const BINDING: [&str; 5] = ["tau_reg", "delay_1mv", "supply_current", "offset_sigma", "noise"];
const PASSES: usize = 8;
const FIRST_LINE: &str = "# written by `make size` (tonelesslatch size) from signoff/comparator.limits.toml and tables/; do not edit";
const BEST_LINE: &str = "# the best cell of `tonelesslatch size --best` from signoff/comparator.limits.toml and tables/, short of the margin; do not edit";

/// One sizing choice and the values it may take, all of them sizes that the tables hold.
#[derive(Clone, Debug)]
pub struct Choice {
    pub name: &'static str,
    pub options: Vec<f64>,
}

fn steps(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize;
    (0..=count).map(|i| ((first + step * i as f64) * 1000.0).round() / 1000.0).collect()
}

/// The choices of the loop. C1 and C2, M4 and the input pair's finger count stay as the
/// starting design has them.
pub fn space() -> Vec<Choice> {
    vec![
        Choice { name: "preamp.input_pair.w", options: vec![2.0, 4.0] },
        Choice { name: "preamp.tail_copies", options: vec![3.0, 4.0, 5.0, 6.0] },
        Choice { name: "preamp.load.l", options: steps(8.0, 20.0, 0.5) },
        Choice { name: "latch.input_pair.w", options: vec![0.84, 1.26, 1.5] },
        // the interleaved row takes whole groups of A B B A a side
        Choice { name: "latch.input_pair.fingers", options: vec![4.0, 8.0] },
        Choice { name: "latch.tail.w", options: vec![0.84, 1.26, 1.5] },
        // the layout splits M7 about the axis, so its finger count is even
        Choice { name: "latch.tail.fingers", options: vec![2.0, 4.0, 6.0] },
        Choice { name: "latch.nmos_pair.fingers", options: vec![4.0, 8.0] },
        Choice { name: "latch.pmos_pair.fingers", options: vec![4.0, 8.0] },
        Choice { name: "latch.reset.fingers", options: vec![1.0, 2.0] },
        Choice { name: "outputs.nmos.fingers", options: vec![1.0, 2.0, 3.0] },
        Choice { name: "outputs.pmos.fingers", options: vec![2.0, 3.0, 4.0, 5.0, 6.0] },
    ]
}

pub fn apply(design: &mut Comparator, name: &str, value: f64) -> Result<(), String> {
    let count = value.round() as u32;
    match name {
        "preamp.input_pair.w" => design.preamp.input_pair.w = value,
        "preamp.tail_copies" => design.preamp.tail_copies = count,
        "preamp.load.l" => design.preamp.load.l = value,
        "latch.input_pair.w" => design.latch.input_pair.w = value,
        "latch.input_pair.fingers" => design.latch.input_pair.fingers = count,
        "latch.tail.w" => design.latch.tail.w = value,
        "latch.tail.fingers" => design.latch.tail.fingers = count,
        "latch.nmos_pair.fingers" => design.latch.nmos_pair.fingers = count,
        "latch.pmos_pair.fingers" => design.latch.pmos_pair.fingers = count,
        "latch.reset.fingers" => design.latch.reset.fingers = count,
        "outputs.nmos.fingers" => design.outputs.nmos.fingers = count,
        "outputs.pmos.fingers" => design.outputs.pmos.fingers = count,
        _ => return Err(format!("no sizing choice is called {}", name)),
    }
    Ok(())
}

/// A binding row of the specification: the figure the predictor gives for it, and its limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Binding {
    pub name: String,
    pub limit: f64,
}

pub fn binding_rows(limits: &Limits) -> Result<Vec<Binding>, String> {
    BINDING
        .iter()
        .map(|name| {
            let row = limits.row(name).map_err(|_| format!("the limits file has no binding row '{}'", name))?;
            match row.max {
                Some(limit) if limit > 0.0 => Ok(Binding { name: name.to_string(), limit }),
                _ => Err(format!("the binding row '{}' has no positive upper limit", name)),
            }
        })
        .collect()
}

fn figure(name: &str, p: &Prediction) -> f64 {
    match name {
        "tau_reg" => p.regeneration.tau * 1e12,
        "delay_1mv" => p.delay * 1e12,
        "supply_current" => p.current * 1e6,
        "offset_sigma" => p.offset * 1e3,
        "noise" => p.noise * 1e3,
        _ => f64::NAN,
    }
}

/// The worst value of a row and where it lies.
#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub row: String,
    pub limit: f64,
    pub value: f64,
    pub corner: String,
    pub vcm: f64,
    pub loads: Loads,
}

impl Worst {
    /// Corner and common mode, and the loads where they are the formula's.
    pub fn place(&self) -> String {
        let loads = if self.loads == Loads::Formula { " with the formula's loads" } else { "" };
        format!("{} {} V{}", self.corner, self.vcm, loads)
    }
}

impl Worst {
    /// Share of the limit left free: 0.15 is the architecture's margin, below 0 the row is missed.
    pub fn margin(&self) -> f64 {
        (self.limit - self.value) / self.limit
    }
}

#[derive(Clone, Debug)]
pub struct Evaluation {
    pub worst: Vec<Worst>,
    /// architecture rules that the candidate breaks, each with how far
    pub broken: Vec<(String, f64)>,
    pub predictions: Vec<Prediction>,
}

impl Evaluation {
    /// The least margin of the binding rows, less a step of one and the excess for every
    /// broken rule, so that a candidate that keeps every rule always ranks first. A thousandth
    /// of the mean margin parts candidates whose least margin is the same.
    pub fn score(&self) -> f64 {
        let least = self.worst.iter().map(Worst::margin).fold(f64::INFINITY, f64::min);
        let mean = self.worst.iter().map(Worst::margin).sum::<f64>() / self.worst.len().max(1) as f64;
        least + 1e-3 * mean - self.broken.iter().map(|(_, by)| 1.0 + by).sum::<f64>()
    }

    pub fn row(&self, name: &str) -> Option<&Worst> {
        self.worst.iter().find(|w| w.row == name)
    }
}

/// The largest value of each row over the predictions that hold it.
pub fn worst_of(rows: &[Binding], predictions: &[Prediction], held: impl Fn(&str, &Prediction) -> bool) -> Result<Vec<Worst>, String> {
    let mut out = Vec::new();
    for row in rows {
        let mut worst: Option<Worst> = None;
        for p in predictions.iter().filter(|p| held(&row.name, p)) {
            let value = figure(&row.name, p);
            if !value.is_finite() {
                return Err(format!("the prediction of {} at {} {} V is {}", row.name, p.corner, p.vcm, value));
            }
            if worst.as_ref().is_none_or(|w| value > w.value) {
                worst = Some(Worst { row: row.name.clone(), limit: row.limit, value, corner: p.corner.clone(), vcm: p.vcm, loads: p.loads });
            }
        }
        out.push(worst.ok_or_else(|| format!("no prediction holds the row {}", row.name))?);
    }
    Ok(out)
}

/// The architecture's rules at every point: the preamp gain floor, its output common mode,
/// the tail's saturation at the lower threshold, and the inverter trip point below the latch's
/// balance level.
pub fn broken_rules(predictions: &[Prediction]) -> Vec<(String, f64)> {
    let mut broken: BTreeMap<String, f64> = BTreeMap::new();
    let mut note = |rule: &str, by: f64| {
        if by > 0.0 {
            let entry = broken.entry(rule.to_string()).or_insert(0.0);
            *entry = entry.max(by);
        }
    };
    for p in predictions {
        let loads = if p.loads == Loads::Formula { " with the formula's loads" } else { "" };
        note(&format!("preamp gain of at least 4{}", loads), (MIN_GAIN - p.a1) / MIN_GAIN);
        note(&format!("preamp output common mode above 1.1 V{}", loads), (MIN_OUTPUT_CM - p.v_out) / MIN_OUTPUT_CM);
        if (p.vcm - HEADROOM_VCM).abs() < 1e-9 {
            note(&format!("tail 50 mV into saturation at 0.775 V{}", loads), (MIN_TAIL_HEADROOM - p.tail_headroom) / MIN_TAIL_HEADROOM);
        }
        note(&format!("inverter trip point below the balance level{}", loads), (p.v_trip - p.regeneration.v_x) / p.regeneration.v_x);
    }
    broken.into_iter().collect()
}

pub struct Problem<'a> {
    pub tables: &'a Tables,
    pub corners: &'a [Corner],
    pub common_modes: Vec<f64>,
    pub rows: Vec<Binding>,
    /// corners and common modes of a row that rows of the same figure hold beyond its own,
    /// such as the offset where the preamp gain is least
    pub held_at: BTreeMap<String, Vec<(String, f64)>>,
}

/// The wiring of the candidate's own drawn layout.
pub fn wiring_of(design: &Comparator) -> Result<Wiring, String> {
    let drawn = layout::draw(design).map_err(|e| e.to_string())?;
    let estimate = layout::wiring::estimate(&drawn)?;
    let nets = estimate.nets.keys().map(|net| (net.clone(), estimate.total(net).unwrap_or(f64::NAN))).collect();
    Ok(Wiring::from_ff(&nets, estimate.pair("x", "y")))
}

impl Problem<'_> {
    /// Every figure at every corner and common mode.
    pub fn evaluate(&self, design: &Comparator) -> Result<Evaluation, String> {
        self.evaluate_with(design, true)
    }

    /// With `whole` false the candidate is screened: the delay runs at every point of the
    /// corners of the lowest supply and at the two points of the largest tau_reg, the current at
    /// the two corners of the highest supply, and the noise, which needs the 10 uV decision, not
    /// at all. A screened row can read better than the whole evaluation, never worse.
    pub fn evaluate_with(&self, design: &Comparator, whole: bool) -> Result<Evaluation, String> {
        design.check().map_err(|e| e.to_string())?;
        let wiring = wiring_of(design)?;

        // the tail's saturation is predicted at 0.775 V even where no row is held there
        let mut modes = self.common_modes.clone();
        if !modes.iter().any(|v| (v - HEADROOM_VCM).abs() < 1e-9) {
            modes.push(HEADROOM_VCM);
        }
        let held_mode = |vcm: f64| self.common_modes.iter().any(|v| (v - vcm).abs() < 1e-9);
        let mut predictions = Vec::new();
        for corner in self.corners {
            for vcm in &modes {
                let parts = if whole && held_mode(*vcm) { EVERY_PART } else { STATIC_PART };
                predictions.push(predict_parts(design, self.tables, &wiring, corner, *vcm, parts)?);
            }
        }

        if !whole {
            let lowest = self.corners.iter().map(|c| c.vdd).fold(f64::INFINITY, f64::min);
            let mut by_tau: Vec<usize> = (0..predictions.len()).filter(|i| held_mode(predictions[*i].vcm)).collect();
            by_tau.sort_by(|a, b| predictions[*b].regeneration.tau.partial_cmp(&predictions[*a].regeneration.tau).unwrap());
            let mut by_supply: Vec<usize> = (0..predictions.len()).filter(|i| (predictions[*i].vcm - BENCH_VCM).abs() < 1e-9).collect();
            by_supply.sort_by(|a, b| predictions[*b].vdd.partial_cmp(&predictions[*a].vdd).unwrap());
            let mut delayed: Vec<usize> = (0..predictions.len())
                .filter(|i| held_mode(predictions[*i].vcm) && (predictions[*i].vdd - lowest).abs() < 1e-9)
                .collect();
            delayed.extend(by_tau.iter().take(2));
            let drawn: Vec<usize> = by_supply.iter().take(2).copied().collect();
            for index in 0..predictions.len() {
                let (delay, current) = (delayed.contains(&index), drawn.contains(&index));
                if delay || current {
                    let p = &predictions[index];
                    let corner = self.corners.iter().find(|c| c.name == p.corner).expect("a corner of the problem");
                    predictions[index] = predict_parts(design, self.tables, &wiring, corner, p.vcm, Parts { delay, current, ..STATIC_PART })?;
                }
            }
        }

        // sign-off's loads keep their 27 C value; the gain floor, the noise and the offset are
        // held with the formula's loads as well
        let shown: Vec<Prediction> = predictions.iter().filter(|p| held_mode(p.vcm)).cloned().collect();
        for corner in self.corners {
            for vcm in &modes {
                let small = whole && held_mode(*vcm);
                predictions.push(predict_parts(design, self.tables, &wiring, corner, *vcm, Parts { small, loads: Loads::Formula, ..STATIC_PART })?);
            }
        }

        let held = |row: &str, p: &Prediction| -> bool {
            let middle = (p.vcm - BENCH_VCM).abs() < 1e-9;
            let listed = |points: &Vec<(String, f64)>| points.iter().any(|(c, v)| *c == p.corner && (v - p.vcm).abs() < 1e-9);
            held_mode(p.vcm)
                && match row {
                    "delay_1mv" => p.delay > 0.0,
                    "noise" => p.noise > 0.0 && self.held_at.get(row).map_or(middle, listed),
                    "supply_current" => p.current > 0.0 && middle,
                    "offset_sigma" => self.held_at.get(row).map_or(p.corner == "tt" && middle, listed),
                    _ => p.loads == Loads::Simulator,
                }
        };
        let rows: Vec<Binding> = self.rows.iter().filter(|r| whole || r.name != "noise").cloned().collect();
        let worst = worst_of(&rows, &predictions, held)?;
        Ok(Evaluation { worst, broken: broken_rules(&predictions), predictions: shown })
    }
}

/// The outcome of a sizing run.
pub struct Sized {
    pub design: Comparator,
    pub evaluation: Evaluation,
    pub candidates: usize,
    /// why the candidates that could not be predicted failed
    pub failed: Vec<String>,
    pub grid: f64,
}

/// Coordinate descent over the choices: each pass tries every option of every choice with the
/// others held, keeps the best, and a descent ends when a pass changes nothing. It runs from the
/// middle option of every choice and from the options nearest the starting design, and keeps
/// the better end.
pub fn search(problem: &Problem, choices: &[Choice], start: &Comparator) -> Result<Sized, String> {
    let middle: Vec<usize> = choices.iter().map(|c| c.options.len() / 2).collect();
    let nearest: Vec<usize> = choices
        .iter()
        .map(|c| {
            let value = current_value(start, c.name);
            (0..c.options.len()).min_by(|a, b| (c.options[*a] - value).abs().partial_cmp(&(c.options[*b] - value).abs()).unwrap()).unwrap()
        })
        .collect();

    let mut seen: BTreeMap<Vec<usize>, f64> = BTreeMap::new();
    let mut failed: Vec<String> = Vec::new();
    let mut score_of = |picks: &Vec<usize>| -> Result<f64, String> {
        if let Some(score) = seen.get(picks) {
            return Ok(*score);
        }
        // a size that the tables or the generator cannot serve ranks last, and is counted
        let score = match problem.evaluate_with(&pick(start, choices, picks)?, false) {
            Ok(evaluation) => evaluation.score(),
            Err(error) => {
                failed.push(error);
                f64::NEG_INFINITY
            }
        };
        seen.insert(picks.clone(), score);
        Ok(score)
    };

    let mut ends = Vec::new();
    for first in [middle, nearest] {
        let mut chosen = first;
        let mut best = score_of(&chosen)?;
        for _ in 0..PASSES {
            let mut changed = false;
            for (index, choice) in choices.iter().enumerate() {
                for option in 0..choice.options.len() {
                    let mut picks = chosen.clone();
                    picks[index] = option;
                    let score = score_of(&picks)?;
                    if score > best + 1e-9 {
                        best = score;
                        chosen = picks;
                        changed = true;
                    }
                }
            }
            if !changed {
                break;
            }
        }
        ends.push((best, chosen));
    }
    drop(score_of);
    if seen.values().all(|score| *score == f64::NEG_INFINITY) {
        return Err(format!("no candidate could be evaluated: {}", failed.first().map_or("no candidate was tried", |e| e.as_str())));
    }

    // the ends are ranked again on the whole evaluation, because screening reads rows at fewer points
    let mut best: Option<(f64, Comparator, Evaluation)> = None;
    for (_, end) in ends {
        let design = pick(start, choices, &end)?;
        let evaluation = problem.evaluate(&design)?;
        let score = evaluation.score();
        if best.as_ref().is_none_or(|(b, _, _)| score > *b) {
            best = Some((score, design, evaluation));
        }
    }
    let (_, design, evaluation) = best.expect("two ends");
    let grid = choices.iter().map(|c| c.options.len() as f64).product();
    Ok(Sized { design, evaluation, candidates: seen.len(), failed, grid })
}

fn pick(start: &Comparator, choices: &[Choice], picks: &[usize]) -> Result<Comparator, String> {
    let mut design = start.clone();
    for (choice, index) in choices.iter().zip(picks) {
        apply(&mut design, choice.name, choice.options[*index])?;
    }
    Ok(design)
}

pub fn current_value(design: &Comparator, name: &str) -> f64 {
    match name {
        "preamp.input_pair.w" => design.preamp.input_pair.w,
        "preamp.tail_copies" => design.preamp.tail_copies as f64,
        "preamp.load.l" => design.preamp.load.l,
        "latch.input_pair.w" => design.latch.input_pair.w,
        "latch.input_pair.fingers" => design.latch.input_pair.fingers as f64,
        "latch.tail.w" => design.latch.tail.w,
        "latch.tail.fingers" => design.latch.tail.fingers as f64,
        "latch.nmos_pair.fingers" => design.latch.nmos_pair.fingers as f64,
        "latch.pmos_pair.fingers" => design.latch.pmos_pair.fingers as f64,
        "latch.reset.fingers" => design.latch.reset.fingers as f64,
        "outputs.nmos.fingers" => design.outputs.nmos.fingers as f64,
        "outputs.pmos.fingers" => design.outputs.pmos.fingers as f64,
        _ => f64::NAN,
    }
}

/// A sized cell must keep every rule and keep the margin on every binding row at its worst
/// corner; otherwise the rule broken furthest, or the row with the least margin, is named with
/// the best figure that the search found.
pub fn accept(sized: &Sized) -> Result<(), String> {
    let searched = format!("the best of {} candidates searched", sized.candidates);
    let furthest = sized.evaluation.broken.iter().max_by(|a, b| a.1.partial_cmp(&b.1).unwrap());
    if let Some((rule, by)) = furthest {
        return Err(format!("{} breaks the rule '{}' by {:.1} %", searched, rule, by * 100.0));
    }
    let least = sized
        .evaluation
        .worst
        .iter()
        .min_by(|a, b| a.margin().partial_cmp(&b.margin()).unwrap())
        .ok_or("the sized cell has no binding row")?;
    if least.margin() < MARGIN {
        return Err(format!(
            "{} misses the {:.0} % margin on {}: it reads {:.4} against {} at {} ({:.1} % margin)",
            searched,
            MARGIN * 100.0,
            least.row,
            least.value,
            least.limit,
            least.place(),
            least.margin() * 100.0
        ));
    }
    Ok(())
}

/// The design file as the loop writes it.
pub fn design_text(design: &Comparator) -> Result<String, String> {
    let body = toml::to_string(design).map_err(|e| format!("cannot write the design: {}", e))?;
    Ok(format!("{}\n{}", FIRST_LINE, body))
}

/// The worst figures of the two planted faults beside the nominal ones.
pub fn faults(problem: &Problem, sized: &Sized) -> Result<String, String> {
    let mut quartered = sized.design.clone();
    quartered.latch.nmos_pair.fingers = (quartered.latch.nmos_pair.fingers / 4).max(1);
    quartered.latch.pmos_pair.fingers = (quartered.latch.pmos_pair.fingers / 4).max(1);
    let mut halved = sized.design.clone();
    halved.preamp.input_pair.w /= 2.0;
    let faulted = [problem.evaluate(&quartered), problem.evaluate(&halved)];
    let mut out = String::from("| Row | Limit | Sized | Quartered latch | Halved input pair |\n|---|---|---|---|---|\n");
    for w in &sized.evaluation.worst {
        let shown = |e: &Result<Evaluation, String>| match e {
            Ok(e) => e.row(&w.row).map_or("-".to_string(), |f| format!("{:.4}", f.value)),
            Err(error) => format!("not predicted ({})", error),
        };
        out.push_str(&format!("| {} | {} | {:.4} | {} | {} |\n", w.row, w.limit, w.value, shown(&faulted[0]), shown(&faulted[1])));
    }
    Ok(out)
}

pub fn report(sized: &Sized, choices: &[Choice]) -> String {
    let mut out = String::from("| Choice | Value |\n|---|---|\n");
    for choice in choices {
        out.push_str(&format!("| {} | {} |\n", choice.name, current_value(&sized.design, choice.name)));
    }
    out.push_str("\n| Row | Limit | Worst | Where | Margin |\n|---|---|---|---|---|\n");
    for w in &sized.evaluation.worst {
        out.push_str(&format!(
            "| {} | {} | {:.4} | {} | {:.1} %{} |\n",
            w.row,
            w.limit,
            w.value,
            w.place(),
            w.margin() * 100.0,
            if w.margin() < MARGIN { " (short of the margin)" } else { "" }
        ));
    }
    out.push_str(&format!(
        "\n{} candidates evaluated, each at every corner on the tables and its own layout's wiring, with no ngspice run; a plain grid over the same choices holds {:.0}\n",
        sized.candidates, sized.grid
    ));
    if let Some(first) = sized.failed.first() {
        out.push_str(&format!("{} of them could not be predicted, the first because {}\n", sized.failed.len(), first));
    }
    out
}

/// Where the noise and the offset are held: the points of the locked rows of their figures,
/// and the project's own rows at the stage thresholds, which hold the noise at every corner and
/// the offset at tt.
pub fn held_points(limits: &Limits, common_modes: &[f64]) -> Result<BTreeMap<String, Vec<(String, f64)>>, String> {
    let mut held = BTreeMap::new();
    for (name, thresholds) in [("noise", limits.corners.iter().map(|c| c.name.clone()).collect::<Vec<_>>()), ("offset_sigma", vec!["tt".to_string()])] {
        let mut points = limits.points_of(&limits.row(name)?.figure)?.0;
        for corner in thresholds {
            for vcm in common_modes {
                if !points.iter().any(|(c, v)| *c == corner && (v - vcm).abs() < 1e-9) {
                    points.push((corner.clone(), *vcm));
                }
            }
        }
        held.insert(name.to_string(), points);
    }
    Ok(held)
}

/// The whole command: size, print the report, and write `out` only when the sized cell is
/// accepted, or with `best` the best cell found, its first line naming the shortfall.
pub fn run(limits: &Path, tables: &Path, start: &Path, out: &Path, choices: &[Choice], best: bool) -> Result<String, String> {
    let limits = Limits::load(limits)?;
    let rows = binding_rows(&limits)?;
    let tables = Tables::load(tables)?;
    tables.check_corners(&limits.corners)?;
    let start = Comparator::load(start).map_err(|e| e.to_string())?;
    let common_modes = limits.common_modes("tau_reg")?;
    let held_at = held_points(&limits, &common_modes)?;
    let problem = Problem { tables: &tables, corners: &limits.corners, common_modes, rows, held_at };
    let sized = search(&problem, choices, &start)?;
    let mut text = report(&sized, choices);
    text.push('\n');
    text.push_str(&crate::predict::table(&sized.evaluation.predictions));
    text.push('\n');
    text.push_str(&faults(&problem, &sized)?);
    print!("{}", text);
    sized.design.check_finger_rules().map_err(|e| e.to_string())?;
    let design = match (accept(&sized), best) {
        (Ok(()), _) => design_text(&sized.design)?,
        (Err(shortfall), true) => {
            let body = toml::to_string(&sized.design).map_err(|e| format!("cannot write the design: {}", e))?;
            format!("{}\n# written by `tonelesslatch size --best`: {}\n{}", BEST_LINE, shortfall, body)
        }
        (Err(shortfall), false) => return Err(shortfall),
    };
    std::fs::write(out, design).map_err(|e| format!("cannot write {}: {}", out.display(), e))?;
    Ok(format!("wrote {}\n", out.display()))
}
