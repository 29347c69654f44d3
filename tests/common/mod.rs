#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use maeladdertile::filter::{self, Filter};

pub fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder for one test under cargo's scratch space.
pub fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The bw3_lpf filter file. cargo runs tests from the project's root, which
/// is where the file's limits path starts.
pub fn bw3() -> Filter {
    filter::read(&repo().join("filters/bw3_lpf.toml")).unwrap()
}

/// Runs one ngspice deck in batch in its own folder and returns the log. A
/// failed run, an error line or a missing output file fails the test.
pub fn ngspice(folder: &Path, deck: &str, outputs: &[&str]) -> String {
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let done = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .output()
        .expect("ngspice must be installed");
    let log = String::from_utf8_lossy(&done.stdout).to_string() + &String::from_utf8_lossy(&done.stderr);
    std::fs::write(folder.join("ngspice.out"), &log).unwrap();
    assert!(done.status.success(), "ngspice failed in {}:\n{log}", folder.display());
    for line in log.lines() {
        let low = line.to_lowercase();
        assert!(
            !(low.starts_with("error") || low.contains("fatal") || (low.contains("meas") && low.contains("failed"))),
            "ngspice: {line}"
        );
    }
    for name in outputs {
        assert!(folder.join(name).exists(), "ngspice wrote no {name}");
    }
    log
}

/// Columns of a wrdata file with real vectors: frequency and value pairs.
pub fn wrdata(path: &Path, vectors: usize) -> (Vec<f64>, Vec<Vec<f64>>) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut freqs = Vec::new();
    let mut values = vec![Vec::new(); vectors];
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|x| x.parse().expect("number in wrdata"))
            .collect();
        assert_eq!(row.len(), 2 * vectors, "wrdata row {line:?}");
        freqs.push(row[0]);
        for k in 0..vectors {
            values[k].push(row[2 * k + 1]);
        }
    }
    assert!(!freqs.is_empty(), "wrdata file {} is empty", path.display());
    (freqs, values)
}

/// Value of `name = value` printed by echo in an ngspice log.
pub fn figure(log: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let values: Vec<f64> = log
        .lines()
        .filter_map(|l| l.trim().strip_prefix(&prefix))
        .map(|v| {
            v.trim()
                .parse()
                .unwrap_or_else(|_| panic!("{name} is not a number: {v}"))
        })
        .collect();
    assert_eq!(values.len(), 1, "{name} printed {} times", values.len());
    values[0]
}
