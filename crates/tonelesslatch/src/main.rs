use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use tonelesslatch::circuit;
use tonelesslatch::design::Comparator;
use tonelesslatch::{layout, lef, stage_file};

#[derive(Parser)]
#[command(name = "tonelesslatch", about = "sizes and draws a preamp-plus-StrongARM comparator on sky130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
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
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        if !folder.as_os_str().is_empty() {
            std::fs::create_dir_all(folder).map_err(|e| format!("cannot make {}: {}", folder.display(), e))?;
        }
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {}", path.display(), e))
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
