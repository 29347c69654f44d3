mod common;

use std::path::Path;
use std::process::{Command, Output};

use common::{repo, run_folder};

fn synth(file: &str, build: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
        .args(["synth", file, "--build"])
        .arg(build)
        .current_dir(repo())
        .output()
        .unwrap()
}

fn built_plan(build: &Path) -> maeladdertile::trim::TrimPlan {
    serde_json::from_slice(&std::fs::read(build.join("bw3_lpf/trim.json")).unwrap()).unwrap()
}

/// A bad input must exit non-zero with one line on stderr that names the file
/// and the field, print nothing else and leave the build folder as it was.
fn refused(name: &str, file: &str, field: &str) {
    let build = run_folder(name).join("build");
    let done = synth(file, &build);
    let stderr = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success(), "{file} was accepted");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains(field), "{stderr} does not name {field}");
    assert!(done.stdout.is_empty());
    assert!(!build.exists(), "{file} left {}", build.display());
}

#[test]
fn missing_file() {
    refused(
        "cli_missing",
        "tests/cases/synth/absent.toml",
        "tests/cases/synth/absent.toml: cannot read",
    );
}

#[test]
fn garbled_toml() {
    refused(
        "cli_garbled",
        "tests/cases/synth/garbled.toml",
        "garbled.toml: not valid TOML: line 15, fc_hz",
    );
}

#[test]
fn zero_element() {
    refused(
        "cli_zero",
        "tests/cases/synth/zero_element.toml",
        "zero_element.toml: prototype.arms[1].value",
    );
}

#[test]
fn negative_element() {
    refused(
        "cli_negative",
        "tests/cases/synth/negative_element.toml",
        "negative_element.toml: prototype.arms[1].value",
    );
}

#[test]
fn unknown_arm_type() {
    refused(
        "cli_arm",
        "tests/cases/synth/unknown_arm.toml",
        "unknown_arm.toml: prototype.arms[1].arm",
    );
}

#[test]
fn value_that_is_not_the_named_family() {
    refused(
        "cli_family",
        "tests/cases/synth/not_butterworth.toml",
        "not_butterworth.toml: prototype.arms[1].value",
    );
}

#[test]
fn kit_not_on_this_machine() {
    refused(
        "cli_nokit",
        "tests/cases/synth/nokit.toml",
        "nokit.limits.toml: kit: nokit is not on this machine",
    );
}

#[test]
fn missing_limits_file() {
    refused(
        "cli_limits",
        "tests/cases/synth/missing_limits.toml",
        "missing_limits.toml: limits:",
    );
}

#[test]
fn trim_without_bits() {
    refused(
        "cli_bits",
        "tests/cases/synth/zero_bits.toml",
        "zero_bits.toml: trim.bits: must be from 1 to 8, got 0",
    );
}

#[test]
fn trim_without_lsb_units() {
    refused(
        "cli_lsb_units",
        "tests/cases/synth/no_lsb_units.toml",
        "no_lsb_units.toml: trim.lsb_units: missing",
    );
}

#[test]
fn trim_with_nine_bits() {
    refused(
        "cli_nine_bits",
        "tests/cases/synth/nine_bits.toml",
        "nine_bits.toml: trim.bits: must be from 1 to 8, got 9",
    );
}

#[test]
fn negative_unit_capacitance() {
    refused(
        "cli_unit_capacitance",
        "tests/cases/synth/negative_unit_capacitance.toml",
        "negative_unit_capacitance.toml: units.resistor.c_farad: must be zero or positive",
    );
}

#[test]
fn negative_typical_switch() {
    refused(
        "cli_typical_switch",
        "tests/cases/synth/negative_typical_switch.toml",
        "negative_typical_switch.toml: trim.switch_ohm_typical: must be zero or positive",
    );
}

#[test]
fn span_just_above_the_highest_code() {
    // the codes reach 1.597 of the fc capacitance at the only R0 in the window
    refused(
        "cli_span_high",
        "tests/cases/synth/span_high_miss.toml",
        "span_high_miss.toml: trim.span: no R0 within 1.0% of 49351 Ohm lets the codes cover 0.650 to 1.600 \
         of the fc capacitance; closest covers 0.639 to 1.597",
    );
}

#[test]
fn span_just_below_the_lowest_code() {
    refused(
        "cli_span_low",
        "tests/cases/synth/span_low_miss.toml",
        "span_low_miss.toml: trim.span: no R0 within 1.0% of 49351 Ohm lets the codes cover 0.638 to 1.557 \
         of the fc capacitance; closest covers 0.639 to 1.597",
    );
}

#[test]
fn four_bit_plan_is_printed() {
    let build = run_folder("cli_four_bits").join("build");
    let done = synth("filters/bw3_lpf.toml", &build);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let report = std::fs::read_to_string(build.join("bw3_lpf/report.txt")).unwrap();
    for line in [
        "TRIM (4 bits, ideal amplifiers, switch of one unit 3.7900 kOhm typical and 12.1000 kOhm worst)",
        "target f3db         1.0000 MHz (the unrounded design)",
        "covered span        0.635 to 1.589 of the fc capacitance (0.650 to 1.557 wanted, fc needs 15.74 units)",
        "step                0.0635 of the fc capacitance, adjacent codes at most 10.00% apart",
        "worst error midway  +6.01% at code 0, R C 1.5004 with the worst switches",
        "default code        7, nominal f3db 926.0395 kHz (919.8192 kHz with the worst switches, 928.9113 kHz without)",
        "codes in the span   0 to 15 (R C 0.6423 to 1.5385)",
    ] {
        assert!(report.contains(line), "report lacks {line:?}");
    }
    let table = report.split("TRIM (").nth(1).unwrap();
    let rows: Vec<&str> = table
        .lines()
        .skip_while(|l| !l.starts_with("code "))
        .skip(1)
        .take_while(|l| !l.is_empty())
        .collect();
    assert_eq!(rows.len(), 16);
    assert!(
        rows[0].split_whitespace().take(4).eq(["0", "10", "20", "10"]),
        "{}",
        rows[0]
    );
    assert!(
        rows[15].split_whitespace().take(4).eq(["15", "25", "50", "25"]),
        "{}",
        rows[15]
    );
}

#[test]
fn three_bit_plan_builds() {
    let build = run_folder("cli_three_bits").join("build");
    let done = synth("tests/cases/synth/three_bits.toml", &build);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let trim = built_plan(&build);
    assert_eq!((trim.bits, trim.codes.len()), (3, 8));
    assert!(
        trim.covered[0] <= 0.650 && trim.covered[1] >= 1.557,
        "{:?}",
        trim.covered
    );
    let report = std::fs::read_to_string(build.join("bw3_lpf/report.txt")).unwrap();
    assert!(report.contains("TRIM (3 bits"), "{report}");
}

#[test]
fn rounding_guard_stops_before_the_table() {
    refused(
        "cli_guard",
        "tests/cases/synth/guard_miss.toml",
        "guard_miss.toml: rounding guard",
    );
}

#[test]
fn good_run_writes_table_and_report_and_a_failed_run_keeps_them() {
    let build = run_folder("cli_good").join("build");
    let done = synth("filters/bw3_lpf.toml", &build);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let table = std::fs::read(build.join("bw3_lpf/units.json")).unwrap();
    let report = std::fs::read_to_string(build.join("bw3_lpf/report.txt")).unwrap();
    assert_eq!(String::from_utf8_lossy(&done.stdout), report);
    for section in [
        "RESISTORS",
        "CAPACITORS",
        "PEAK GAINS",
        "LOOP PRODUCTS",
        "ROUNDING GUARD",
        "RESPONSE",
        "TRIM",
        "AMPLIFIER BANDWIDTH",
    ] {
        assert!(report.contains(section), "report lacks {section}");
    }
    let parsed: maeladdertile::units::UnitTable = serde_json::from_slice(&table).unwrap();
    assert_eq!(parsed.generated, "maeladdertile synth filters/bw3_lpf.toml");
    let trim = built_plan(&build);
    assert_eq!(trim.generated, parsed.generated);
    assert_eq!((trim.codes.len(), trim.default_code), (16, parsed.default_code));

    // the same name from a file that fails leaves the first outputs whole
    let done = synth("tests/cases/synth/guard_miss.toml", &build);
    assert!(!done.status.success());
    assert_eq!(std::fs::read(build.join("bw3_lpf/units.json")).unwrap(), table);
    assert_eq!(std::fs::read_dir(&build).unwrap().count(), 1);
}

#[test]
fn equal_capacitor_normalisation_from_a_filter_file() {
    let build = run_folder("cli_equal_caps").join("build");
    let done = synth("tests/cases/synth/equal_capacitors.toml", &build);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let table: maeladdertile::units::UnitTable =
        serde_json::from_slice(&std::fs::read(build.join("bw3_lpf/units.json")).unwrap()).unwrap();
    let caps: Vec<u32> = (0..3).map(|i| table.cap_units(i, table.default_code)).collect();
    assert!(caps.iter().all(|c| *c == caps[0]), "{caps:?}");
}

#[test]
fn fixed_part_too_large_to_count() {
    refused(
        "cli_fixed",
        "tests/cases/synth/huge_fixed_lsb.toml",
        "huge_fixed_lsb.toml: trim.fixed_lsb",
    );
}

#[test]
fn r0_too_large_to_count() {
    refused(
        "cli_r0",
        "tests/cases/synth/huge_r0.toml",
        "huge_r0.toml: filter.r0_ohm",
    );
}

#[test]
fn nominal_outside_the_trim_codes() {
    // a capacitor unit ten times too large puts every code far below 0.93 MHz
    refused(
        "cli_nominal",
        "tests/cases/synth/wrong_cap_unit.toml",
        "wrong_cap_unit.toml: trim.nominal_hz",
    );
}

#[test]
fn source_that_is_not_the_named_family() {
    refused(
        "cli_source",
        "tests/cases/synth/source_not_family.toml",
        "source_not_family.toml: prototype.source",
    );
}

#[test]
fn more_arms_than_the_search_takes() {
    refused(
        "cli_arms",
        "tests/cases/synth/too_many_arms.toml",
        "too_many_arms.toml: prototype.arms",
    );
}

fn f3db(table: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
        .arg("f3db")
        .arg(table)
        .args(args)
        .current_dir(repo())
        .output()
        .unwrap()
}

/// f3db refuses as synth does, with one line on stderr that names the table
/// and the problem and nothing on stdout.
fn f3db_refused(table: &str, args: &[&str], problem: &str) {
    let done = f3db(Path::new(table), args);
    let stderr = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success(), "{table} {args:?} was accepted");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains(&format!("{table}: ")), "{stderr} does not name {table}");
    assert!(stderr.contains(problem), "{stderr} does not say {problem}");
    assert!(done.stdout.is_empty());
}

#[test]
fn f3db_gives_the_trim_plan_figure() {
    let build = run_folder("cli_f3db").join("build");
    let done = synth("filters/bw3_lpf.toml", &build);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let trim = built_plan(&build);
    let ohms = trim.switch_ohms_typical.to_string();
    for k in [1u32, 2, 7] {
        let done = f3db(
            &build.join("bw3_lpf/units.json"),
            &["--code", &k.to_string(), "--switch-ohms", &ohms],
        );
        let stdout = String::from_utf8_lossy(&done.stdout);
        assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
        assert!(done.stderr.is_empty());
        assert_eq!(stdout.lines().count(), 1, "{stdout}");
        let value: f64 = stdout
            .trim_end()
            .strip_prefix("f3db_hz = ")
            .and_then(|v| v.parse().ok())
            .unwrap_or_else(|| panic!("code {k} printed {stdout:?}"));
        let expected = trim.codes[k as usize].f3db_hz;
        assert!(
            (value / expected - 1.0).abs() < 1e-9,
            "code {k}: {value} against {expected}"
        );
    }
}

#[test]
fn f3db_missing_table() {
    f3db_refused(
        "tests/cases/netlist/absent.json",
        &["--code", "1", "--switch-ohms", "3790"],
        "cannot read",
    );
}

#[test]
fn f3db_garbled_table() {
    f3db_refused(
        "tests/cases/netlist/garbled.json",
        &["--code", "1", "--switch-ohms", "3790"],
        "not a unit-count table",
    );
}

#[test]
fn f3db_code_beyond_the_bits() {
    f3db_refused(
        "cells/bw3_lpf.units.json",
        &["--code", "16", "--switch-ohms", "3790"],
        "code 16 does not fit 4 trim bits",
    );
}

#[test]
fn f3db_zero_switch() {
    f3db_refused(
        "cells/bw3_lpf.units.json",
        &["--code", "1", "--switch-ohms", "0"],
        "--switch-ohms must be positive and finite, got 0",
    );
}

#[test]
fn f3db_negative_switch() {
    f3db_refused(
        "cells/bw3_lpf.units.json",
        &["--code", "1", "--switch-ohms", "-5"],
        "--switch-ohms must be positive and finite, got -5",
    );
}
