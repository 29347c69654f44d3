mod common;

use std::f64::consts::PI;

use maeladdertile::prototype::butterworth;
use maeladdertile::response::{self, db, design_f3db_hz, loop_products, output, peaks_db, Amp};
use maeladdertile::scaling::equal_peaks;
use maeladdertile::synthesis::{equations, integrator_blocks, synthesize, Normalisation, Rational};
use maeladdertile::units::{guard, GUARD};

fn close(a: f64, b: f64, tol: f64) -> bool {
    (a - b).abs() <= tol
}

// WORKED EXAMPLE

#[test]
fn worked_example_of_the_course_notes() {
    // C1 = 36.3 nF, L2 = 72.6 mH, C3 = 36.3 nF between 1 kOhm terminations is
    // the normalized Butterworth ladder at w0 = 1 / (1 kOhm 36.3 nF).
    let (ri, c1, l2) = (1e3, 36.3e-9, 72.6e-3);
    let fc = 1.0 / (2.0 * PI * ri * c1);
    let design = synthesize(
        &butterworth(3),
        fc,
        Normalisation::EqualCapacitors { farads: 30e-9 },
        false,
    );
    let r: Vec<f64> = design
        .integrators
        .iter()
        .flat_map(|i| i.inputs.iter().map(|x| x.ohms))
        .collect();
    let c: Vec<f64> = design.integrators.iter().map(|i| i.farads).collect();
    assert!(c.iter().all(|x| *x == 30e-9));
    for (name, value) in [("R4", r[0]), ("R5", r[1]), ("R10", r[6])] {
        assert!(close(value, 1.21e3, 1.0), "{name} = {value}");
    }
    for (name, value) in [("R6", r[2]), ("R7", r[3]), ("R8", r[4]), ("R9", r[5])] {
        assert!(close(value, 1.71e3, 2.0), "{name} = {value}");
    }
    // C4 R6 = C1 R and C5 R7 = L2 / R in the notes' table
    let norm = r[2] * c[0] / c1;
    assert!(close(norm, 1.41e3, 5.0), "R = {norm}");
    assert!(close(c[1] * r[3] * norm, l2, 1e-6 * l2));
}

// BAND-PASS MAPPING

#[test]
fn lowpass_to_bandpass_mapping_of_the_book_example() {
    // t1 = t3 = -1/(s + 1) and t2 = 1/(2 s), as the synthesis gives them at w0 = 1
    let blocks = integrator_blocks(&equations(&butterworth(3), 1.0 / (2.0 * PI), true), 1.0 / (2.0 * PI));
    let same = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| close(*x, *y, 1e-12));
    let is = |r: &Rational, num: &[f64], den: &[f64]| same(&r.num, num) && same(&r.den, den);
    assert_eq!(blocks.len(), 3);
    assert!(is(&blocks[0], &[-1.0], &[1.0, 1.0]), "{:?}", blocks[0]);
    assert!(is(&blocks[1], &[1.0], &[0.0, 2.0]), "{:?}", blocks[1]);
    assert!(is(&blocks[2], &[-1.0], &[1.0, 1.0]), "{:?}", blocks[2]);

    let big_t1 = blocks[0].lowpass_to_bandpass(10.0);
    let big_t2 = blocks[1].lowpass_to_bandpass(10.0);
    assert!(is(&big_t1, &[0.0, -0.1], &[1.0, 0.1, 1.0]), "{big_t1:?}");
    assert!(is(&big_t2, &[0.0, 0.05], &[1.0, 0.0, 1.0]), "{big_t2:?}");
}

// THE PLAN'S PROBE

#[test]
fn ideal_filter_matches_the_plan_probe() {
    // ideal amplifiers, R0 = 20 kOhm, fc = 1 MHz: -3.01 dB, -28.6 dB and peaks of 4.0, 1.25, 0 dB
    let design = synthesize(&butterworth(3), 1e6, Normalisation::EqualResistors { r0: 20e3 }, true);
    assert!(close(db(output(&design, 1e6, Amp::Ideal)), -3.01, 0.005));
    assert!(close(db(output(&design, 3e6, Amp::Ideal)), -28.6, 0.05));
    assert!(close(db(output(&design, 0.0, Amp::Ideal)), 0.0, 1e-9));
    let peaks = peaks_db(&design, 1e6, Amp::Ideal);
    for (got, want) in peaks.iter().zip([4.0, 1.25, 0.0]) {
        assert!(close(*got, want, 0.01), "{peaks:?}");
    }
    assert!(close(design_f3db_hz(&design, 1e6, Amp::Ideal).unwrap(), 1e6, 1.0));
    assert!(
        loop_products(&design).iter().all(|p| p.2 < 0.0),
        "every loop must be negative"
    );
}

// SCALING

#[test]
fn scaling_equalises_peaks_and_keeps_loops_and_response() {
    let design = synthesize(&butterworth(3), 1e6, Normalisation::EqualResistors { r0: 50e3 }, true);
    let scaled = equal_peaks(&design, 1e6);
    let spread = scaled.peaks_after_db.iter().cloned().fold(f64::MIN, f64::max)
        - scaled.peaks_after_db.iter().cloned().fold(f64::MAX, f64::min);
    assert!(spread < 1e-3, "{:?}", scaled.peaks_after_db);
    assert!(spread <= GUARD.peak_spread_db);
    assert_eq!(scaled.factors[2], 1.0);
    for (a, b) in loop_products(&design).iter().zip(loop_products(&scaled.design)) {
        assert_eq!((a.0, a.1), (b.0, b.1));
        assert!(close(a.2 / b.2, 1.0, 1e-12));
    }
    for f in response::log_grid(1e4, 3e6, 50) {
        let moved = db(output(&scaled.design, f, Amp::Ideal)) - db(output(&design, f, Amp::Ideal));
        assert!(moved.abs() < 1e-9, "{moved} dB at {f}");
    }
}

// UNIT TABLE

#[test]
fn unit_table_passes_its_guard_and_reads_back() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let table = &synth.realised.table;
    assert_eq!(guard(&synth.realised.figures, GUARD), Ok(()));
    let json = serde_json::to_string(table).unwrap();
    let back: maeladdertile::units::UnitTable = serde_json::from_str(&json).unwrap();
    assert_eq!(&back, table);
    let design = back.design(back.default_code).unwrap();
    // the table's resistors sit within half a unit of the unrounded values
    for (a, b) in design.integrators.iter().zip(&synth.realised.reference.integrators) {
        for (x, y) in a.inputs.iter().zip(&b.inputs) {
            assert!(
                (x.ohms - y.ohms).abs() <= 0.5 * table.res_unit.ohms,
                "{} {} {}",
                x.name,
                x.ohms,
                y.ohms
            );
        }
    }
    // Butterworth capacitors are 1:2:1, so the smallest integrator's LSB is one unit
    let groups: Vec<&Vec<u32>> = table.integrators.iter().map(|i| &i.cap_groups).collect();
    assert_eq!(groups, [&vec![1, 2, 4, 8], &vec![2, 4, 8, 16], &vec![1, 2, 4, 8]]);
    assert!(back.design(16).is_err());
}

#[test]
fn table_edits_pass_through_without_the_guard() {
    // Planted faults edit the table after the guard, so a table with half the
    // first capacitor or a doubled R6 must still give a design (DR4, DR5, DR9).
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let table = &synth.realised.table;
    let code = table.default_code;
    let good = table.design(code).unwrap();
    let f0 = design_f3db_hz(&good, 1e6, Amp::Ideal).unwrap();

    let mut half_c4 = table.clone();
    half_c4.integrators[0].cap_fixed /= 2;
    half_c4.integrators[0]
        .cap_groups
        .iter_mut()
        .for_each(|g| *g = (*g).max(1) / 2);
    let fault = half_c4.design(code).unwrap();
    let ratio = fault.integrators[0].farads / good.integrators[0].farads;
    assert!(ratio > 0.4 && ratio < 0.6, "{ratio}");
    let shift = design_f3db_hz(&fault, 1e6, Amp::Ideal).unwrap() / f0 - 1.0;
    assert!(shift > 0.02 && shift < 0.08, "f3db moved by {shift}");

    let mut double_r6 = table.clone();
    let r6 = &mut double_r6.integrators[0].inputs[2];
    assert_eq!(r6.name, "R6");
    r6.series = 2 * r6.series + r6.halves;
    r6.halves = 0;
    let fault = double_r6.design(code).unwrap();
    let gain = db(output(&fault, 0.0, Amp::Ideal)) - db(output(&good, 0.0, Amp::Ideal));
    assert!(close(gain, 2.5, 0.1), "DC gain moved by {gain} dB");
}

#[test]
fn noise_gains_and_loop_products_against_hand_figures() {
    // unscaled, the first integrator sums R0/2, R0 and R0 into C = 1/(w0 R0), so its noise
    // gain at fc is |1 + 4/j| = sqrt(17); the middle one |1 + 1/j|, the last |1 + 2/j|
    let design = synthesize(&butterworth(3), 1e6, Normalisation::EqualResistors { r0: 50e3 }, true);
    let gains = response::noise_gains(&design, 1e6);
    for (got, want) in gains.iter().zip([17f64.sqrt(), 2f64.sqrt(), 5f64.sqrt()]) {
        assert!(close(*got, want, 1e-9), "{gains:?}");
    }
    // each loop is -w0^2 / (g_i g_j) with g = (1, 2, 1)
    let w0 = 2.0 * PI * 1e6;
    let loops = loop_products(&design);
    assert_eq!(loops.len(), 2);
    for (i, j, product) in loops {
        let g = [1.0, 2.0, 1.0];
        assert!(
            close(product / (-w0 * w0 / (g[i] * g[j])), 1.0, 1e-12),
            "{i}-{j}: {product}"
        );
    }
}

#[test]
fn default_code_is_the_one_nearest_the_wanted_nominal() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let table = &synth.realised.table;
    // C4 = 1/(w0 R0) at fc, counted in 206 fF units
    let lsb_for_fc = 1.0 / (2.0 * PI * filter.fc_hz * table.r0_ohms * table.cap_unit.farads);
    assert!(close(lsb_for_fc, synth.realised.lsb_for_fc, 1e-9));
    let nominal = |code: u32| filter.fc_hz * lsb_for_fc / (filter.trim.fixed_lsb + code) as f64;
    let miss = |code: &u32| (nominal(*code) - filter.trim.nominal_hz).abs();
    let best = (0..16).min_by(|a, b| miss(a).total_cmp(&miss(b))).unwrap();
    assert_eq!(table.default_code, best);
    assert!(close(synth.realised.nominal_hz, nominal(best), 1e-3));
    let f3db = design_f3db_hz(&table.design(best).unwrap(), filter.fc_hz, Amp::Ideal).unwrap();
    assert!((f3db / nominal(best) - 1.0).abs() < 0.01, "{f3db}");
}

#[test]
fn ladders_whose_capacitors_are_not_whole_ratios_are_realised() {
    use maeladdertile::prototype::chebyshev;
    for (name, ladder) in [
        ("bw4", butterworth(4)),
        ("bw5", butterworth(5)),
        ("ch3", chebyshev(3, 0.5)),
        ("ch4", chebyshev(4, 0.5)),
    ] {
        let mut filter = common::bw3();
        filter.ladder = ladder;
        let synth = maeladdertile::synth(&filter, "test").unwrap_or_else(|e| panic!("{name}: {e}"));
        let table = &synth.realised.table;
        assert_eq!(guard(&synth.realised.figures, GUARD), Ok(()), "{name}");
        let design = table.design(table.default_code).unwrap();
        let again = maeladdertile::units::guard_figures(&design, &synth.realised.reference, synth.realised.nominal_hz);
        assert_eq!(again, synth.realised.figures, "{name}");
    }
}
