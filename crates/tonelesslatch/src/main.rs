use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use tonelesslatch::circuit;
use tonelesslatch::datasheet;
use tonelesslatch::design::Comparator;
use tonelesslatch::limits::Limits;
use tonelesslatch::tables::Tables;
use tonelesslatch::{layout, lef, predict, predict_check, signed_off, size, stage_file, symbol, tables};

#[derive(Parser)]
#[command(name = "tonelesslatch", about = "sizes and draws a preamp-plus-StrongARM comparator on sky130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// what a prediction reads
#[derive(Args)]
struct Inputs {
    #[arg(long, default_value = "designs/comparator.toml")]
    design: PathBuf,
    #[arg(long, default_value = "tables")]
    tables: PathBuf,
    #[arg(long, default_value = "signoff/comparator.limits.toml")]
    limits: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// write the schematic netlist of the comparator
    Netlist {
        #[arg(long, default_value = "designs/comparator.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/views/comparator.spice")]
        out: PathBuf,
    },
    /// write the xschem symbol of the comparator
    Symbol {
        #[arg(long, default_value = "designs/comparator.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/views/comparator.sym")]
        out: PathBuf,
    },
    /// draw the comparator and write its GDS and LEF
    Layout {
        #[arg(long, default_value = "designs/comparator.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/gds/comparator.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/views/comparator.lef")]
        lef: PathBuf,
    },
    /// check the design file against the finger counts the architecture asks for
    Rules {
        #[arg(long, default_value = "designs/comparator.toml")]
        design: PathBuf,
    },
    /// print the metastability model of a stage description
    Model {
        stage: PathBuf,
    },
    /// sweep the kit's devices at every corner and write the device tables
    Tables {
        #[arg(long, default_value = "tables")]
        out: PathBuf,
        #[arg(long, default_value = "build/tables")]
        work: PathBuf,
        #[arg(long, default_value = "signoff/comparator.limits.toml")]
        limits: PathBuf,
        /// ngspice runs side by side; 0 takes the number of cores
        #[arg(long, default_value_t = 0)]
        jobs: usize,
    },
    /// predict every figure of the cell at every corner from the device tables and the layout's wiring
    Predict {
        #[command(flatten)]
        inputs: Inputs,
    },
    /// compare the predictions with the figures of the last sign-off run
    PredictCheck {
        #[command(flatten)]
        inputs: Inputs,
        #[arg(long, default_value = "build/signoff/comparator")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// size the comparator from the specification and the device tables, and write the design file
    Size {
        #[arg(long, default_value = "signoff/comparator.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// the design whose fixed parts the loop keeps
        #[arg(long, default_value = "designs/comparator.toml")]
        start: PathBuf,
        #[arg(long, default_value = "designs/comparator.toml")]
        out: PathBuf,
        /// write the best cell found even where it misses the margin
        #[arg(long)]
        best: bool,
    },
    /// write the behavioural Verilog-A model and its model cards from the last sign-off run
    VerilogA {
        #[command(flatten)]
        inputs: Inputs,
        #[arg(long, default_value = "build/signoff/comparator")]
        report: PathBuf,
        #[arg(long, default_value = "views/comparator.va")]
        out: PathBuf,
        #[arg(long, default_value = "views/comparator_corners.spice")]
        cards: PathBuf,
    },
    /// write the datasheet and the figures of its plots from the last sign-off run
    Datasheet {
        #[command(flatten)]
        inputs: Inputs,
        #[arg(long, default_value = "build/signoff/comparator")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/comparator.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "doc/datasheet.rst")]
        out: PathBuf,
        #[arg(long, default_value = "build/datasheet")]
        figures: PathBuf,
    },
    /// print the wiring capacitance of every net of the drawn cell
    Wiring {
        #[arg(long, default_value = "designs/comparator.toml")]
        design: PathBuf,
        /// an extracted netlist to set beside the estimate
        #[arg(long)]
        extracted: Option<PathBuf>,
    },
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        if !folder.as_os_str().is_empty() {
            std::fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {}", folder.display(), e))?;
        }
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {}", path.display(), e))
}

fn predictions(inputs: &Inputs) -> Result<(Comparator, Vec<predict::Prediction>), String> {
    let Inputs { design, tables, limits } = inputs;
    let design = Comparator::load(design).map_err(|e| e.to_string())?;
    let limits = Limits::load(limits)?;
    let tables = Tables::load(tables)?;
    tables.check_corners(&limits.corners)?;
    let wiring = size::wiring_of(&design)?;
    let mut out = Vec::new();
    for corner in &limits.corners {
        for vcm in limits.common_modes("tau_reg")? {
            out.push(predict::predict(&design, &tables, &wiring, corner, vcm)?);
        }
    }
    Ok((design, out))
}

/// The committed views that a sign-off report hashes, as the design writes them now.
fn committed_views(design: &Comparator) -> Result<[(&'static str, String); 2], String> {
    let drawn = layout::draw(design).map_err(|e| e.to_string())?;
    Ok([("views/comparator.spice", circuit::netlist(design)), ("views/comparator.lef", lef::write(&drawn)?)])
}

/// tau_reg, A_tot and T_pre at every corner, from a sign-off run of the views that the design writes now
fn signed_off_figures(inputs: &Inputs, report: &Path) -> Result<Vec<signed_off::Regeneration>, String> {
    let design = Comparator::load(&inputs.design).map_err(|e| e.to_string())?;
    let limits = Limits::load(&inputs.limits)?;
    let corners: Vec<String> = limits.corners.iter().map(|c| c.name.clone()).collect();
    signed_off::read(report, &inputs.design, &committed_views(&design)?, &corners)
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Netlist { design, out } => {
            let design = Comparator::load(&design).map_err(|e| e.to_string())?;
            write(&out, &circuit::netlist(&design))?;
            println!("wrote {}", out.display());
        }
        Command::Symbol { design, out } => {
            // the symbol takes no size from the design, but a design that does not load writes no view
            Comparator::load(&design).map_err(|e| e.to_string())?;
            write(&out, &symbol::symbol())?;
            println!("wrote {}", out.display());
        }
        Command::Layout { design, gds, lef: lef_path } => {
            let design = Comparator::load(&design).map_err(|e| e.to_string())?;
            let drawn = layout::draw(&design).map_err(|e| e.to_string())?;
            if let Some(folder) = gds.parent() {
                std::fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {}", folder.display(), e))?;
            }
            layout::write_gds(&drawn, &gds)?;
            write(&lef_path, &lef::write(&drawn)?)?;
            println!(
                "wrote {} and {} ({:.2} x {:.2} um)",
                gds.display(),
                lef_path.display(),
                drawn.width(),
                drawn.height()
            );
        }
        Command::Rules { design } => {
            let design = Comparator::load(&design).map_err(|e| e.to_string())?;
            design.check_finger_rules().map_err(|e| e.to_string())?;
            println!("finger counts follow the architecture");
        }
        Command::Model { stage } => {
            let description = stage_file::load(&stage)?;
            print!("{}", stage_file::report(&description).map_err(|e| e.to_string())?);
        }
        Command::Tables { out, work, limits, jobs } => {
            let jobs = if jobs == 0 { std::thread::available_parallelism().map_or(1, |n| n.get()) } else { jobs };
            let options = tables::generate::Options { out, work, limits, jobs };
            print!("{}", tables::generate::generate(&options)?);
        }
        Command::Predict { inputs } => {
            let (_, predictions) = predictions(&inputs)?;
            print!("{}", predict::table(&predictions));
            println!();
            for p in &predictions {
                print!("{}", predict::hand(p));
            }
        }
        Command::PredictCheck { inputs, report, pending } => {
            let (design, predictions) = predictions(&inputs)?;
            let design_file = &inputs.design;
            let simulated = predict_check::read_report(&report, design_file, &committed_views(&design)?)?;
            let lines = predict_check::compare(&predictions, &simulated)?;
            let listed = std::fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {}", pending.display(), e))?;
            print!("{}", predict_check::report(&lines, &predict_check::pending_keys(&listed))?);
        }
        Command::Size { limits, tables, start, out, best } => {
            print!("{}", size::run(&limits, &tables, &start, &out, &size::space(), best)?);
        }
        Command::VerilogA { inputs, report, out, cards } => {
            let regeneration = signed_off_figures(&inputs, &report)?;
            write(&out, &signed_off::verilog_a(&regeneration)?)?;
            write(&cards, &signed_off::cards(&regeneration))?;
            print!("{}", signed_off::table(&regeneration));
            println!("wrote {} and {}", out.display(), cards.display());
        }
        Command::Datasheet { inputs, report, config, pending, out, figures } => {
            let regeneration = signed_off_figures(&inputs, &report)?;
            let run = datasheet::Run::read(&report, regeneration)?;
            let text = |path: &Path| std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {}", path.display(), e));
            let sheet = datasheet::sheet(&run, &text(&inputs.limits)?, &text(&config)?, &text(&pending)?)?;
            let probability = figures.join("probability.csv");
            write(&probability, &sheet.probability)?;
            write(&out, &sheet.text)?;
            println!("wrote {} and {}", out.display(), probability.display());
        }
        Command::Wiring { design, extracted } => {
            let design = Comparator::load(&design).map_err(|e| e.to_string())?;
            let drawn = layout::draw(&design).map_err(|e| e.to_string())?;
            print!("{}", layout::wiring::report(&drawn, extracted.as_deref())?);
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("error: {}", message);
            ExitCode::FAILURE
        }
    }
}
