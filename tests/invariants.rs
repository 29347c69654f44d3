mod common;

use std::f64::consts::PI;

use num_complex::Complex64;

use maeladdertile::filter;
use maeladdertile::prototype::butterworth;
use maeladdertile::response::{
    self, db, design_f3db_hz, input_admittances, loop_products, output, peaks_db, states, switched_states, Amp,
    Switched,
};
use maeladdertile::scaling::equal_peaks;
use maeladdertile::synthesis::{
    equations, integrator_blocks, synthesize, Design, Input, Integrator, Normalisation, Rational, Source, UnitChain,
};
use maeladdertile::trim::TrimPlan;
use maeladdertile::units::{guard, UnitsError, GUARD};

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
    // With the resistor unit's capacitance the search finds no rounding of the
    // 0.5 dB Chebyshev ladders that passes the guard, so here those two are realised
    // without it; the miss itself is held by the next test.
    for (name, ladder, unit_capacitance) in [
        ("bw4", butterworth(4), true),
        ("bw5", butterworth(5), true),
        ("ch3", chebyshev(3, 0.5), false),
        ("ch4", chebyshev(4, 0.5), false),
    ] {
        // R0 follows the smallest element, so that the smallest capacitor keeps
        // about 15.5 units at fc. The crossing span is narrowed, because it
        // leaves R0 a band of only 4%, where these ladders may miss the guard.
        let smallest = ladder.values().iter().cloned().fold(f64::MAX, f64::min);
        let mut filter = common::bw3();
        if !unit_capacitance {
            filter.res_unit.substrate_farads = 0.0;
        }
        filter.ladder = ladder;
        filter.normalisation = Normalisation::EqualResistors { r0: 50e3 * smallest };
        filter.trim.span = [0.8, 1.25];
        let synth = maeladdertile::synth(&filter, "test").unwrap_or_else(|e| panic!("{name}: {e}"));
        let table = &synth.realised.table;
        assert_eq!(guard(&synth.realised.figures, GUARD), Ok(()), "{name}");
        let design = table.design(table.default_code).unwrap();
        let again = maeladdertile::units::guard_figures(&design, &synth.realised.reference, synth.realised.nominal_hz);
        assert_eq!(again, synth.realised.figures, "{name}");
    }
}

/// Listed miss maeladdertile:chebyshev_unit_capacitance (signoff/pending): with the
/// measured capacitance of the resistor unit, the R0 search finds no rounding of the
/// 0.5 dB Chebyshev ladders of orders 3 and 4 whose response stays within the rounding
/// guard, and the tool does not correct the resistors for that capacitance. Without it
/// both are realised (the test above). This test holds the miss; once the tool
/// realises them it fails, and the pending row goes with it.
#[test]
fn chebyshev_ladders_with_the_unit_capacitance_miss_the_guard() {
    use maeladdertile::prototype::chebyshev;
    for (name, ladder) in [("ch3", chebyshev(3, 0.5)), ("ch4", chebyshev(4, 0.5))] {
        let smallest = ladder.values().iter().cloned().fold(f64::MAX, f64::min);
        let mut filter = common::bw3();
        assert!(filter.res_unit.substrate_farads > 4e-15);
        filter.ladder = ladder;
        filter.normalisation = Normalisation::EqualResistors { r0: 50e3 * smallest };
        filter.trim.span = [0.8, 1.25];
        match maeladdertile::synth(&filter, "test") {
            Err(UnitsError::Guard { error, .. }) => eprintln!("{name}: {error}"),
            Err(other) => panic!("{name}: refused for another reason: {other}"),
            Ok(_) => panic!("{name} is realised now: remove the pending row and this test"),
        }
    }
}

// RESISTOR UNITS

fn one_input(ohms: f64, chain: Option<UnitChain>) -> Input {
    Input {
        name: "R1".into(),
        from: Source::Input,
        crossed: false,
        ohms,
        chain,
    }
}

#[test]
fn unit_sections_give_their_pi_admittances() {
    // one unit: 1/R across, and half of its capacitance on the far end;
    // a parallel pair: 2/R across, and one unit's capacitance there
    let (r, c) = (1785.0, 4.28e-15);
    let s = Complex64::new(0.0, 2.0 * PI * 1e6);
    let chain = |series, halves| {
        Some(UnitChain {
            series,
            halves,
            unit_farads: c,
        })
    };
    let near = |a: Complex64, b: Complex64| (a - b).norm() <= 1e-12 * b.norm();
    let (transfer, own) = input_admittances(&one_input(r, chain(1, 0)), s);
    assert!(near(transfer, Complex64::new(1.0 / r, 0.0)), "{transfer}");
    assert!(near(own, 1.0 / r + s * c / 2.0), "{own}");
    let (transfer, own) = input_admittances(&one_input(r / 2.0, chain(0, 1)), s);
    assert!(near(transfer, Complex64::new(2.0 / r, 0.0)), "{transfer}");
    assert!(near(own, 2.0 / r + s * c), "{own}");

    // 21.5 units: the transfer lags, by 0.21 degrees at 1 MHz for this unit
    let (transfer, _) = input_admittances(&one_input(21.5 * r, chain(21, 1)), s);
    assert!(close(transfer.norm() * 21.5 * r, 1.0, 1e-4), "{transfer}");
    assert!(close(transfer.arg().to_degrees(), -0.211, 0.002), "{transfer}");
}

#[test]
fn units_without_capacitance_change_no_number() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let mut table = synth.realised.table.clone();
    table.res_unit.substrate_farads = 0.0;
    let chained = table.design(table.default_code).unwrap();
    let mut plain = chained.clone();
    for input in plain.integrators.iter_mut().flat_map(|i| i.inputs.iter_mut()) {
        assert!(input.chain.is_some());
        input.chain = None;
    }
    let switches = maeladdertile::trim::switches(&table, table.default_code, filter.trim.switch_ohms);
    for f in response::log_grid(1e3, 1e8, 101) {
        for amp in [Amp::Ideal, Amp::Gbw(30e6)] {
            assert_eq!(states(&chained, f, amp), states(&plain, f, amp), "{f} Hz");
            assert_eq!(
                switched_states(&chained, &switches, f, amp),
                switched_states(&plain, &switches, f, amp),
                "{f} Hz"
            );
        }
    }
}

// TRIM PLAN

/// The code map and the per-code figures must agree with the table they come from.
fn check_map(plan: &TrimPlan, table: &maeladdertile::units::UnitTable, smallest: usize) {
    let count = 1usize << table.trim_bits;
    assert_eq!(plan.codes.len(), count);
    assert!(
        plan.covered[0] <= plan.span[0] && plan.covered[1] >= plan.span[1],
        "{:?}",
        plan.covered
    );
    for (k, code) in plan.codes.iter().enumerate() {
        assert_eq!(code.code as usize, k);
        let units: Vec<u32> = (0..table.integrators.len())
            .map(|i| table.cap_units(i, k as u32))
            .collect();
        assert_eq!(code.cap_units, units);
        // the threshold is the geometric mean of what the two codes correct
        if let Some(low) = code.rc_low {
            let a = plan.units_for_fc / units[smallest] as f64;
            let b = plan.units_for_fc / table.cap_units(smallest, k as u32 + 1) as f64;
            assert!(close(low, (a * b).sqrt(), 1e-12));
            assert_eq!(plan.codes[k + 1].rc_high, Some(low));
            assert_eq!(plan.select(low * 1.0001), k as u32);
            assert_eq!(plan.select(low * 0.9999), k as u32 + 1);
        }
        // without switches each code lands near the target at its own R C; the
        // resistor units' capacitance lifts code 0 of bw3_lpf by 1.1%
        let own = code.f3db_hz_without_switches / plan.target_hz;
        assert!(
            close(own * units[smallest] as f64 / plan.units_for_fc, 1.0, 0.015),
            "code {k}: {own}"
        );
    }
    assert_eq!(plan.codes[0].rc_high, None);
    assert_eq!(plan.codes[count - 1].rc_low, None);
    assert_eq!(plan.select(10.0), 0);
    assert_eq!(plan.select(0.1), count as u32 - 1);
    let worst = plan.points.iter().map(|p| p.error.abs()).fold(0.0, f64::max);
    assert_eq!(plan.worst.error.abs(), worst);
}

#[test]
fn four_bit_plan_of_bw3_lpf_covers_the_crossings() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let plan = &synth.trim;
    check_map(plan, &synth.realised.table, synth.realised.smallest);
    assert_eq!(plan.span, [0.650, 1.557]);
    assert!(close(plan.target_hz, filter.fc_hz, 1.0));
    // 10 and 25 units against 15.74 units for fc at R0 = 27.5 units
    assert!(close(plan.units_for_fc, 15.74, 0.01), "{}", plan.units_for_fc);
    assert!(close(plan.covered[0], 0.635, 0.001) && close(plan.covered[1], 1.589, 0.001));
    assert!(close(plan.step, 1.0 / 15.74, 1e-3) && plan.step > 0.058 && plan.step < 0.066);
    assert!(close(plan.largest_ratio, 1.1, 1e-12));
    // about half of the 10% between codes 0 and 1, plus the rounding of the
    // resistors and their units' capacitance, which lift code 0 by 1.1%
    assert!(
        plan.worst.error.abs() > 0.055 && plan.worst.error.abs() < 0.065,
        "{:?}",
        plan.worst
    );
    assert!(plan.worst.code <= 1, "{:?}", plan.worst);
    assert_eq!(plan.default_code, synth.realised.table.default_code);
    // the crossings select codes 0 and 15; code 14 reaches down to R C 0.6424,
    // just short of the lower crossing
    assert_eq!(plan.select(1.539), 0);
    assert_eq!(plan.select(0.642), 15);
    assert_eq!(plan.select(0.643), 14);
}

#[test]
fn three_bit_plan_builds_with_its_larger_error() {
    let filter = filter::read(&common::repo().join("tests/cases/synth/three_bits.toml")).unwrap();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let plan = &synth.trim;
    let table = &synth.realised.table;
    check_map(plan, table, synth.realised.smallest);
    assert_eq!(table.integrators[0].cap_fixed, 8);
    assert_eq!(table.integrators[0].cap_groups, [2, 4, 8]);
    assert_eq!(table.integrators[1].cap_groups, [4, 8, 16]);
    assert!(close(plan.largest_ratio, 1.25, 1e-12));
    assert!(plan.step > 0.13 && plan.step < 0.17, "{}", plan.step);
    // near 11% between codes 0 and 1
    assert!(
        plan.worst.error.abs() > 0.10 && plan.worst.error.abs() < 0.13,
        "{:?}",
        plan.worst
    );
    assert!(plan.worst.code <= 1, "{:?}", plan.worst);
}

#[test]
fn a_lone_switched_capacitor_leads_by_omega_r_c() {
    // one integrator fed from the input: x = -u / (R_in Y), so a switch in series
    // with its whole capacitor multiplies x by 1 + s R C
    let filter = common::bw3();
    let (unit, r_switch) = (filter.cap_unit.farads, filter.trim.switch_ohms);
    let lone = |units: f64| Design {
        integrators: vec![Integrator {
            cap_name: "C1".into(),
            farads: units * unit,
            inputs: vec![Input {
                name: "R1".into(),
                from: Source::Input,
                crossed: false,
                ohms: 50e3,
                chain: None,
            }],
        }],
        output_crossed: false,
    };
    let one = vec![vec![Switched {
        farads: unit,
        ohms: r_switch,
    }]];
    let ratio = |design: &Design, switches: &[Vec<Switched>], f: f64| {
        switched_states(design, switches, f, Amp::Ideal)[0] / states(design, f, Amp::Ideal)[0]
    };
    for f in [1e5, 1e6, 3e6] {
        let x = 2.0 * PI * f * r_switch * unit;
        let r = ratio(&lone(1.0), &one, f);
        assert!(close(r.arg(), x.atan(), 1e-12));
        assert!(close(r.norm(), (1.0 + x * x).sqrt(), 1e-12));
        assert!(close(r.arg(), x, 1e-3 * x), "{} against {x}", r.arg());
    }
    // 2.49 ns, or 0.0157 rad at 1 MHz
    let x = 2.0 * PI * 1e6 * r_switch * unit;
    assert!(close(x, 0.0157, 0.0001), "{x}");
    // one unit of four switched leads by a quarter of that, to first order
    let r = ratio(&lone(4.0), &one, 1e6);
    assert!(
        close(r.arg(), x / 4.0, 0.01 * x / 4.0),
        "{} against {}",
        r.arg(),
        x / 4.0
    );
    // no switch resistance is no switch at all
    let none = vec![vec![Switched {
        farads: unit,
        ohms: 0.0,
    }]];
    let r = ratio(&lone(4.0), &none, 1e6);
    assert!(close(r.re, 1.0, 1e-12) && close(r.im, 0.0, 1e-12));
}

#[test]
fn switch_resistance_lowers_f3db_and_deepens_the_error_below() {
    let filter = common::bw3();
    let mut without = filter.clone();
    without.trim.switch_ohms = 0.0;
    without.trim.switch_ohms_typical = 0.0;
    let plain = maeladdertile::synth(&without, "test").unwrap().trim;
    for code in &plain.codes {
        assert!(close(code.f3db_hz / code.f3db_hz_without_switches, 1.0, 1e-9));
        assert!(close(
            code.f3db_hz_worst_switch / code.f3db_hz_without_switches,
            1.0,
            1e-9
        ));
    }
    assert_eq!(plain.worst, plain.worst_without_switches);

    let switched = maeladdertile::synth(&filter, "test").unwrap().trim;
    assert_eq!(switched.codes.len(), plain.codes.len());
    // code 0 switches nothing; every other code loses a little f3db, and about
    // 3.79/12.1 of that with the typical switch
    let zero = &switched.codes[0];
    assert_eq!(zero.f3db_hz, zero.f3db_hz_without_switches);
    assert_eq!(zero.f3db_hz_worst_switch, zero.f3db_hz_without_switches);
    let typical_share = filter.trim.switch_ohms_typical / filter.trim.switch_ohms;
    for k in 1..switched.codes.len() {
        let code = &switched.codes[k];
        assert!(code.f3db_hz_worst_switch < code.f3db_hz, "code {k}");
        assert!(code.f3db_hz < code.f3db_hz_without_switches, "code {k}");
        assert!(close(code.f3db_hz_without_switches, plain.codes[k].f3db_hz, 1e-3));
        let share = (code.f3db_hz_without_switches / code.f3db_hz - 1.0)
            / (code.f3db_hz_without_switches / code.f3db_hz_worst_switch - 1.0);
        assert!(close(share, typical_share, 0.05 * typical_share), "code {k}: {share}");
    }
    // where the code map uses them, near fc, the loss follows the switched share
    let losses: Vec<(u32, f64)> = switched
        .points
        .iter()
        .map(|p| (p.code, (1.0 + p.error_without_switches) / (1.0 + p.error) - 1.0))
        .collect();
    for &(code, loss) in &losses {
        assert_eq!(loss > 0.0, code > 0, "code {code}: {loss}");
    }
    let loss_at = |code: u32| losses.iter().filter(|p| p.0 == code).map(|p| p.1).fold(0.0, f64::max);
    assert!(
        loss_at(14) > 4.0 * loss_at(1) && loss_at(7) > 2.0 * loss_at(1),
        "{losses:?}"
    );
    // every group leads by w Ron Cu times its share of the capacitor, 15 of 25 units
    // in code 15 at the lower crossing, where f3db is near 1 MHz, and f3db falls by
    // about one to two times that lead
    let lead = 2.0 * PI * 1e6 * filter.trim.switch_ohms * filter.cap_unit.farads * 15.0 / 25.0;
    assert!(close(lead, 0.0094, 0.0001), "{lead}");
    let (code, loss) = *losses.last().unwrap();
    assert_eq!(code, 15);
    assert!(loss > lead && loss < 2.0 * lead, "{loss} against {lead}");
    for p in &switched.points {
        if p.code == 0 {
            assert_eq!(p.error, p.error_without_switches);
        } else {
            assert!(p.error < p.error_without_switches, "{p:?}");
        }
    }
    assert!(switched.lowest(true).error < switched.lowest(false).error);
}

#[test]
fn span_at_the_edges_of_what_the_codes_reach() {
    // only R0 = 27.5 units is in this file's window, where the codes reach 0.6389 to 1.5973
    let mut filter = filter::read(&common::repo().join("tests/cases/synth/span_high_miss.toml")).unwrap();
    for (span, covered) in [
        ([0.650, 1.557], true),
        ([0.639, 1.597], true),
        ([0.638, 1.557], false),
        ([0.650, 1.598], false),
    ] {
        filter.trim.span = span;
        match maeladdertile::synth(&filter, "test") {
            Ok(_) => assert!(covered, "{span:?} was accepted"),
            Err(UnitsError::Span { wanted, closest, .. }) => {
                assert!(!covered, "{span:?} was refused");
                assert_eq!(wanted, span);
                assert!(
                    close(closest[0], 0.6389, 1e-4) && close(closest[1], 1.5973, 1e-4),
                    "{closest:?}"
                );
            }
            Err(other) => panic!("{span:?}: {other}"),
        }
    }
}
