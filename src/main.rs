use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use maeladdertile::units::UnitTable;
use maeladdertile::{filter, netlist, report, synth};

#[derive(Parser)]
#[command(
    name = "maeladdertile",
    about = "Sizing of fully differential leapfrog active-RC filters"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Synthesis, scaling and the unit-count table, written to BUILD/NAME/
    Synth {
        file: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The filter's SPICE netlist, from the unit-count table alone
    Netlist {
        table: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
}

fn write_outputs(folder: &Path, files: &[(&str, String)]) -> std::io::Result<()> {
    let parent = folder.parent().unwrap_or(Path::new("."));
    std::fs::create_dir_all(parent)?;
    let partial = parent.join(format!(".{}.partial", folder.file_name().unwrap().to_string_lossy()));
    if partial.exists() {
        std::fs::remove_dir_all(&partial)?;
    }
    std::fs::create_dir(&partial)?;
    for (name, text) in files {
        std::fs::write(partial.join(name), text)?;
    }
    if folder.exists() {
        std::fs::remove_dir_all(folder)?;
    }
    std::fs::rename(&partial, folder)
}

fn run(cli: Cli) -> Result<String, String> {
    match cli.command {
        Command::Synth { file, build } => {
            let filter = filter::read(&file).map_err(|e| e.to_string())?;
            let generated = format!("maeladdertile synth {}", file.display());
            let result = synth(&filter, &generated).map_err(|e| format!("{}: {e}", file.display()))?;
            let text = report::text(&filter, &result);
            let json = serde_json::to_string_pretty(&result.realised.table).map_err(|e| e.to_string())? + "\n";
            let trim = serde_json::to_string_pretty(&result.trim).map_err(|e| e.to_string())? + "\n";
            let folder = build.join(&filter.name);
            write_outputs(
                &folder,
                &[("units.json", json), ("trim.json", trim), ("report.txt", text.clone())],
            )
            .map_err(|e| format!("{}: cannot write: {e}", folder.display()))?;
            Ok(text)
        }
        Command::Netlist { table, out } => {
            let text = std::fs::read_to_string(&table).map_err(|e| format!("{}: cannot read: {e}", table.display()))?;
            let units: UnitTable =
                serde_json::from_str(&text).map_err(|e| format!("{}: not a unit-count table: {e}", table.display()))?;
            let generator = format!("maeladdertile netlist {} from the unit-count table", table.display());
            let spice = netlist::filter_cell(&units, &generator).map_err(|e| format!("{}: {e}", table.display()))?;
            let partial = out.with_extension("partial");
            std::fs::write(&partial, &spice)
                .and_then(|_| std::fs::rename(&partial, &out))
                .map_err(|e| format!("{}: cannot write: {e}", out.display()))?;
            Ok(format!("{}: {} lines\n", out.display(), spice.lines().count()))
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("maeladdertile: {message}");
            ExitCode::FAILURE
        }
    }
}
