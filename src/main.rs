use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use maeladdertile::response::{switched_f3db_hz, Amp};
use maeladdertile::trim::switches;
use maeladdertile::units::UnitTable;
use maeladdertile::{filter, netlist, report, synth, tile};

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
    /// GDS of the resistor and capacitor arrays, from the unit-count table alone, one file each in OUT
    Tile {
        table: PathBuf,
        #[arg(long)]
        out: PathBuf,
        /// Also print each array's rows from the top, D for a dummy
        #[arg(long)]
        rows: bool,
    },
    /// The -3 dB frequency of one trim code of a unit-count table, with ideal
    /// amplifiers and the given switch, as the trim plan works it out
    F3db {
        table: PathBuf,
        /// Trim code, below 2 to the power of the table's trim bits
        #[arg(long)]
        code: u32,
        /// On-resistance of the switch of one capacitor unit
        #[arg(long, allow_negative_numbers = true)]
        switch_ohms: f64,
        /// Sets only the search range, which runs from fc/1000 to 100 fc
        #[arg(long, default_value_t = 1e6, allow_negative_numbers = true)]
        fc_hz: f64,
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

fn read_table(path: &Path) -> Result<UnitTable, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: not a unit-count table: {e}", path.display()))
}

/// One array's GDS in OUT, with the unit cell it places; every shape must lie on the grid.
fn write_gds(out: &Path, unit: &tile::Cell, cell: &tile::Cell) -> Result<PathBuf, String> {
    let stray = tile::off_grid(&[cell, unit]);
    if let Some(r) = stray.first() {
        return Err(format!(
            "{}: {} shapes off the {} nm grid, first {r:?}",
            cell.name,
            stray.len(),
            tile::GRID
        ));
    }
    let path = out.join(format!("{}.gds", cell.name));
    let partial = path.with_extension("partial");
    tile::gds(&[unit, cell])
        .save(&partial)
        .map_err(|e| format!("{}: cannot write: {e:?}", partial.display()))?;
    std::fs::rename(&partial, &path).map_err(|e| format!("{}: cannot write: {e}", path.display()))?;
    Ok(path)
}

fn places_line(path: &Path, rows: usize, columns: usize, dummies: usize) -> String {
    format!(
        "{}: {rows} rows of {columns} places, {} units and {dummies} dummies\n",
        path.display(),
        rows * columns - dummies
    )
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
            let units = read_table(&table)?;
            let generator = format!("maeladdertile netlist {} from the unit-count table", table.display());
            let spice = netlist::filter_cell(&units, &generator).map_err(|e| format!("{}: {e}", table.display()))?;
            let partial = out.with_extension("partial");
            std::fs::write(&partial, &spice)
                .and_then(|_| std::fs::rename(&partial, &out))
                .map_err(|e| format!("{}: cannot write: {e}", out.display()))?;
            Ok(format!("{}: {} lines\n", out.display(), spice.lines().count()))
        }
        Command::Tile { table, out, rows } => {
            let named = |problem: String| format!("{}: {problem}", table.display());
            let units = read_table(&table)?;
            let size = tile::UnitSize::from_table(&units).map_err(|e| named(e.to_string()))?;
            let cap_size = tile::CapSize::from_table(&units).map_err(|e| named(e.to_string()))?;
            let rplans = tile::plan_rarrays(&units).map_err(|e| named(e.to_string()))?;
            let cplans = tile::plan_carrays(&units).map_err(|e| named(e.to_string()))?;
            std::fs::create_dir_all(&out).map_err(|e| format!("{}: cannot write: {e}", out.display()))?;
            let mut report = String::new();
            for plan in &rplans {
                let tile::Drawn { cell, unit, body_y } = tile::draw_array(plan, size);
                let path = write_gds(&out, &unit, &cell)?;
                let dummies = plan.rows.iter().flatten().filter(|s| s.is_none()).count();
                report.push_str(&places_line(&path, plan.rows.len(), plan.rows[0].len(), dummies));
                let centres = tile::centroids(plan, size, &body_y);
                for (nets, c) in plan.nets.chunks(2).zip(centres.chunks(2)) {
                    let ((px, py), (nx, ny)) = (c[0], c[1]);
                    report.push_str(&format!(
                        "  {} and {}: centres ({px:.2}, {py:.2}) and ({nx:.2}, {ny:.2}) um from the array's, {:.2} um apart\n",
                        nets[0].name,
                        nets[1].name,
                        ((px - nx).powi(2) + (py - ny).powi(2)).sqrt()
                    ));
                }
                if rows {
                    report.push_str(&plan.text());
                }
            }
            for plan in &cplans {
                let (cell, unit) = tile::draw_carray(plan, cap_size);
                let path = write_gds(&out, &unit, &cell)?;
                let dummies = plan
                    .grid
                    .iter()
                    .flatten()
                    .filter(|s| **s == tile::CapSlot::Dummy)
                    .count();
                report.push_str(&places_line(&path, plan.grid.len(), plan.grid[0].len(), dummies));
                for (group, (p, n)) in plan.groups.iter().zip(tile::cap_centroids(plan)) {
                    report.push_str(&format!(
                        "  {} and {}: centres ({:.2}, {:.2}) and ({:.2}, {:.2}) pitches from the array's\n",
                        group.p_net, group.n_net, p.0, p.1, n.0, n.1
                    ));
                }
                if rows {
                    report.push_str(&plan.text());
                }
            }
            Ok(report)
        }
        Command::F3db {
            table,
            code,
            switch_ohms,
            fc_hz,
        } => {
            let named = |problem: String| format!("{}: {problem}", table.display());
            if !(switch_ohms.is_finite() && switch_ohms > 0.0) {
                return Err(named(format!(
                    "--switch-ohms must be positive and finite, got {switch_ohms}"
                )));
            }
            if !(fc_hz.is_finite() && fc_hz > 0.0) {
                return Err(named(format!("--fc-hz must be positive and finite, got {fc_hz}")));
            }
            let units = read_table(&table)?;
            let design = units.design(code).map_err(|e| named(e.to_string()))?;
            let groups = switches(&units, code, switch_ohms);
            let f3db = switched_f3db_hz(&design, &groups, fc_hz, Amp::Ideal).ok_or_else(|| {
                named(format!(
                    "no -3 dB point of code {code} from {} Hz to {} Hz (set --fc-hz near the filter's fc)",
                    fc_hz * 1e-3,
                    fc_hz * 1e2
                ))
            })?;
            Ok(format!("f3db_hz = {f3db:.9e}\n"))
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
