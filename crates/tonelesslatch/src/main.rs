use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use tonelesslatch::circuit;
use tonelesslatch::design::Comparator;
use tonelesslatch::limits::Limits;
use tonelesslatch::tables::Tables;
use tonelesslatch::{layout, lef, predict, predict_check, size, stage_file, tables};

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

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Netlist { design, out } => {
            let design = Comparator::load(&design).map_err(|e| e.to_string())?;
            write(&out, &circuit::netlist(&design))?;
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
            let drawn = layout::draw(&design).map_err(|e| e.to_string())?;
            let views = [("views/comparator.spice", circuit::netlist(&design)), ("views/comparator.lef", lef::write(&drawn)?)];
            let simulated = predict_check::read_report(&report, design_file, &views)?;
            let lines = predict_check::compare(&predictions, &simulated)?;
            let listed = std::fs::read_to_string(&pending).map_err(|e| format!("cannot read {}: {}", pending.display(), e))?;
            print!("{}", predict_check::report(&lines, &predict_check::pending_keys(&listed))?);
        }
        Command::Size { limits, tables, start, out, best } => {
            print!("{}", size::run(&limits, &tables, &start, &out, &size::space(), best)?);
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
