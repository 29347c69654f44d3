mod common;

use std::f64::consts::PI;
use std::path::Path;

use common::{figure, ngspice, run_folder, wrdata};
use maeladdertile::netlist::{ideal_active, passive_ladder};
use maeladdertile::prototype::{butterworth, chebyshev, Ladder};
use maeladdertile::response::{self, db, design_f3db_hz, excess_peaking_db, output, states, switched_states, Amp};
use maeladdertile::scaling::equal_peaks;
use maeladdertile::synthesis::{synthesize, Design, Normalisation};

const SWEEP: &str = "ac dec 50 1e4 3e6";

/// ngspice .ac of the ideal netlist: gain in dB and phase in radians of every
/// integrator output, in the order g1 p1 g2 p2 ...
fn spice_gains(folder: &Path, design: &Design, amp: Amp) -> (Vec<f64>, Vec<Vec<f64>>) {
    spice_netlist_gains(folder, &ideal_active(design, amp), design.integrators.len())
}

fn spice_netlist_gains(folder: &Path, netlist: &str, n: usize) -> (Vec<f64>, Vec<Vec<f64>>) {
    let mut lets = Vec::new();
    let mut names = Vec::new();
    for i in 1..=n {
        lets.push(format!(
            "let g{i} = db(v(op{i})-v(on{i}))\nlet p{i} = ph(v(op{i})-v(on{i}))"
        ));
        names.push(format!("g{i} p{i}"));
    }
    let deck = format!(
        "* ideal leapfrog\n{netlist}.control\n{SWEEP}\n{}\nwrdata gains.txt {}\n.endc\n.end\n",
        lets.join("\n"),
        names.join(" ")
    );
    ngspice(folder, &deck, &["gains.txt"]);
    wrdata(&folder.join("gains.txt"), 2 * n)
}

/// Difference of two phases in radians, folded into (-pi, pi].
fn phase_difference(a: f64, b: f64) -> f64 {
    let d = (a - b).rem_euclid(2.0 * PI);
    if d > PI {
        d - 2.0 * PI
    } else {
        d
    }
}

#[test]
fn active_filter_matches_the_passive_ladder() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let r0 = match filter.normalisation {
        Normalisation::EqualResistors { r0 } => r0,
        _ => unreachable!(),
    };
    let active = run_folder("spice_active");
    let (freqs, gains) = spice_gains(&active, &synth.scaled.design, Amp::Ideal);
    let passive = run_folder("spice_passive");
    let deck = format!(
        "* passive prototype\n{}.control\n{SWEEP}\nlet g = db(v(out))\nlet p = ph(v(out))\nwrdata gains.txt g p\n.endc\n.end\n",
        passive_ladder(&filter.ladder, filter.fc_hz, r0)
    );
    ngspice(&passive, &deck, &["gains.txt"]);
    let (pfreqs, pgains) = wrdata(&passive.join("gains.txt"), 2);
    assert_eq!(freqs, pfreqs);
    let halved_r4 = 20.0 * (1.0 / filter.ladder.dc_gain()).log10();
    assert!((halved_r4 - 6.0206).abs() < 1e-3);
    let n = synth.scaled.design.integrators.len();
    let sign = if synth.scaled.design.output_crossed { PI } else { 0.0 };
    let (gain, phase) = (&gains[2 * n - 2], &gains[2 * n - 1]);
    for k in 0..freqs.len() {
        let d = gain[k] - pgains[0][k] - halved_r4;
        assert!(d.abs() <= 0.1, "{d:+.4} dB at {:.0} Hz", freqs[k]);
        // phase too: a filter with every pole mirrored has the same gain
        let p = phase_difference(phase[k] + sign, pgains[1][k]);
        assert!(p.abs() <= 0.01, "{p:+.4} rad at {:.0} Hz", freqs[k]);
    }
    assert!(*freqs.last().unwrap() >= 3.0 * filter.fc_hz * 0.999);
}

fn compare_predictions(folder: &str, design: &Design) {
    let (freqs, gains) = spice_gains(&run_folder(folder), design, Amp::Ideal);
    let mut worst: f64 = 0.0;
    for (k, f) in freqs.iter().enumerate() {
        let predicted = states(design, *f, Amp::Ideal);
        for (i, x) in predicted.iter().enumerate() {
            let d = db(*x) - gains[2 * i][k];
            assert!(d.abs() <= 0.05, "integrator {}: {d:+.4} dB at {f:.0} Hz", i + 1);
            let p = phase_difference(x.arg(), gains[2 * i + 1][k]);
            assert!(p.abs() <= 0.005, "integrator {}: {p:+.4} rad at {f:.0} Hz", i + 1);
            worst = worst.max(d.abs());
        }
    }
    assert!(worst.is_finite());
}

#[test]
fn predictions_match_ngspice_on_the_scaled_netlist() {
    let synth = maeladdertile::synth(&common::bw3(), "test").unwrap();
    compare_predictions("spice_scaled", &synth.scaled.design);
}

#[test]
fn predictions_match_ngspice_on_the_unit_table_netlist() {
    let synth = maeladdertile::synth(&common::bw3(), "test").unwrap();
    let table = &synth.realised.table;
    compare_predictions("spice_table", &table.design(table.default_code).unwrap());
}

#[test]
fn switched_groups_match_ngspice() {
    // every group of the top code behind ten times the switch of the filter file,
    // on the virtual-ground side, so that the series resistance shows clearly
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let table = &synth.realised.table;
    let code = (1 << table.trim_bits) - 1;
    let design = table.design(code).unwrap();
    let switches = maeladdertile::trim::switches(table, code, 10.0 * filter.trim.switch_ohms);
    let mut lines = Vec::new();
    for line in ideal_active(&design, Amp::Ideal).lines() {
        let place = design.integrators.iter().enumerate().find_map(|(k, integrator)| {
            ["P", "N"]
                .into_iter()
                .find(|side| line.starts_with(&format!("{}{side} ", integrator.cap_name)))
                .map(|side| (k, side))
        });
        let Some((k, side)) = place else {
            lines.push(line.to_string());
            continue;
        };
        let fields: Vec<&str> = line.split_whitespace().collect();
        let (ground, out) = (fields[1], fields[2]);
        let groups = &switches[k];
        let fixed = design.integrators[k].farads - groups.iter().map(|g| g.farads).sum::<f64>();
        lines.push(format!("{} {ground} {out} {fixed:.9e}", fields[0]));
        for (b, g) in groups.iter().enumerate() {
            let plate = format!("s{}{side}{b}", k + 1);
            lines.push(format!("RSW{}{side}{b} {ground} {plate} {:.9e}", k + 1, g.ohms));
            lines.push(format!("CSW{}{side}{b} {plate} {out} {:.9e}", k + 1, g.farads));
        }
    }
    let netlist = lines.join("\n") + "\n";
    assert_eq!(netlist.matches("RSW").count(), 2 * 3 * table.trim_bits as usize);

    let (freqs, gains) = spice_netlist_gains(&run_folder("spice_switched"), &netlist, design.integrators.len());
    let mut moved: f64 = 0.0;
    for (k, f) in freqs.iter().enumerate() {
        let predicted = switched_states(&design, &switches, *f, Amp::Ideal);
        let plain = states(&design, *f, Amp::Ideal);
        for (i, x) in predicted.iter().enumerate() {
            let d = db(*x) - gains[2 * i][k];
            assert!(d.abs() <= 0.05, "integrator {}: {d:+.4} dB at {f:.0} Hz", i + 1);
            let p = phase_difference(x.arg(), gains[2 * i + 1][k]);
            assert!(p.abs() <= 0.005, "integrator {}: {p:+.4} rad at {f:.0} Hz", i + 1);
            moved = moved.max((db(*x) - db(plain[i])).abs());
        }
    }
    // the switches must move the response well beyond the tolerance
    assert!(moved > 0.5, "the switches moved the response by only {moved:.3} dB");
}

fn finite_gbw_run(folder: &str, design: &Design, gbw: f64) -> (f64, f64) {
    let n = design.integrators.len();
    let deck = format!(
        "* one-pole amplifiers\n{}.control\nac dec 2000 1e3 3e6\nlet g = db(v(op{n})-v(on{n}))\nlet rel = g - g[0]\n\
         meas ac fcut when rel=-3.0103 fall=1\nmeas ac rise max rel\necho \"f3db_hz = $&fcut\"\necho \"peaking_db = $&rise\"\n.endc\n.end\n",
        ideal_active(design, Amp::Gbw(gbw))
    );
    let log = ngspice(&run_folder(folder), &deck, &[]);
    (figure(&log, "f3db_hz"), figure(&log, "peaking_db"))
}

#[test]
fn minimum_gbw_agrees_with_finite_gbw_runs() {
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let design = &synth.scaled.design;
    let gbw = synth.min_gbw_hz.expect("a minimum GBW");
    let fc = filter.fc_hz;
    let f3db = design_f3db_hz(design, fc, Amp::Gbw(gbw)).unwrap();
    let peaking = excess_peaking_db(design, fc, Amp::Gbw(gbw));
    assert!((peaking - filter.max_peaking_db).abs() < 1e-3);

    // a GBW 10% lower shifts fc further than the prediction, 10% higher less
    let (f3db_low, peaking_low) = finite_gbw_run("spice_gbw_low", design, 0.9 * gbw);
    let (f3db_high, peaking_high) = finite_gbw_run("spice_gbw_high", design, 1.1 * gbw);
    assert!(f3db_low < f3db && f3db < f3db_high, "{f3db_low} < {f3db} < {f3db_high}");
    assert!(
        peaking_high < peaking && peaking < peaking_low,
        "{peaking_high} < {peaking} < {peaking_low}"
    );
    // the one-pole model must move fc at all, or the bracket says nothing
    assert!(f3db_high - f3db_low > 1e-3 * fc);
}

#[test]
fn capacitor_unit_matches_the_kit() {
    // the resistor unit needs its twins, so checks/tests/test_res_unit.py measures it
    let filter = common::bw3();
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let c = &filter.cap_unit;
    let deck = format!(
        "* unit capacitor\n\
         .lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.option num_threads=1\n.temp 25\n\
         VC b 0 dc 0 ac 1\nXC b 0 {} w={} l={}\n\
         .control\nac lin 1 1e6 1e6\n\
         let c = imag(-i(vc))/(2*pi*1e6)\necho \"unit_farad = $&c\"\n.endc\n.end\n",
        c.device, c.w_um, c.l_um
    );
    let log = ngspice(&run_folder("spice_units"), &deck, &[]);
    let farads = figure(&log, "unit_farad");
    assert!((farads / c.farads - 1.0).abs() < 5e-3, "{farads} against {}", c.farads);
}

#[test]
fn unit_chains_match_ngspice() {
    // thirty times the unit capacitance, so that the chains move the response clearly
    let filter = common::bw3();
    let synth = maeladdertile::synth(&filter, "test").unwrap();
    let mut table = synth.realised.table.clone();
    table.res_unit.substrate_farads *= 30.0;
    let design = table.design(table.default_code).unwrap();
    compare_predictions("spice_chains", &design);
    let mut plain = design.clone();
    for input in plain.integrators.iter_mut().flat_map(|i| i.inputs.iter_mut()) {
        input.chain = None;
    }
    let moved = response::log_grid(1e4, 3e6, 100)
        .into_iter()
        .map(|f| (db(output(&design, f, Amp::Ideal)) - db(output(&plain, f, Amp::Ideal))).abs())
        .fold(0.0, f64::max);
    assert!(moved > 0.5, "the chains moved the response by only {moved:.3} dB");
}

/// The passive prototype in ngspice: frequencies, gain in dB and phase.
fn passive_run(folder: &str, ladder: &Ladder, fc: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let folder = run_folder(folder);
    let deck = format!(
        "* passive prototype\n{}.control\nac dec 50 1e2 3e6\nlet g = db(v(out))\nlet p = ph(v(out))\nwrdata gains.txt g p\n.endc\n.end\n",
        passive_ladder(ladder, fc, 10e3)
    );
    ngspice(&folder, &deck, &["gains.txt"]);
    let (freqs, mut values) = wrdata(&folder.join("gains.txt"), 2);
    let phase = values.pop().unwrap();
    (freqs, values.pop().unwrap(), phase)
}

#[test]
fn other_ladders_match_their_passive_prototypes() {
    let unequal = Ladder {
        source: 2.0,
        load: 0.7,
        ..butterworth(3)
    };
    let cases = [
        ("bw2", butterworth(2), true, Normalisation::EqualResistors { r0: 40e3 }),
        ("bw4", butterworth(4), false, Normalisation::EqualResistors { r0: 40e3 }),
        (
            "bw5",
            butterworth(5),
            true,
            Normalisation::EqualCapacitors { farads: 5e-12 },
        ),
        (
            "ch3",
            chebyshev(3, 0.5),
            false,
            Normalisation::EqualCapacitors { farads: 5e-12 },
        ),
        (
            "ch4",
            chebyshev(4, 0.5),
            true,
            Normalisation::EqualResistors { r0: 40e3 },
        ),
        (
            "ch4_ladder_gain",
            chebyshev(4, 0.5),
            false,
            Normalisation::EqualResistors { r0: 40e3 },
        ),
        ("bw3_unequal", unequal, true, Normalisation::EqualResistors { r0: 40e3 }),
    ];
    let fc = 1e6;
    for (name, ladder, unity, normalisation) in cases {
        let design = equal_peaks(&synthesize(&ladder, fc, normalisation, unity), fc).design;
        let (freqs, gain, phase) = passive_run(&format!("spice_ladder_{name}"), &ladder, fc);
        // unity DC gain means 0 dB at the lowest frequency, read off the passive run itself
        let offset = if unity { gain[0] } else { 0.0 };
        for k in 0..freqs.len() {
            let x = output(&design, freqs[k], Amp::Ideal);
            let d = db(x) - (gain[k] - offset);
            assert!(d.abs() <= 0.1, "{name}: {d:+.4} dB at {:.0} Hz", freqs[k]);
            let p = phase_difference(x.arg(), phase[k]);
            assert!(p.abs() <= 0.01, "{name}: {p:+.4} rad at {:.0} Hz", freqs[k]);
        }
    }
}

#[test]
fn even_chebyshev_ladder_has_its_ripple() {
    // 0.5 dB of equal ripple up to fc, and fc at the bottom of the ripple
    let folder = run_folder("spice_chebyshev4");
    let deck = format!(
        "* passive prototype\n{}.control\nac lin 4001 1e3 1e6\nlet g = db(v(out))\nwrdata gains.txt g\n.endc\n.end\n",
        passive_ladder(&chebyshev(4, 0.5), 1e6, 10e3)
    );
    ngspice(&folder, &deck, &["gains.txt"]);
    let (freqs, values) = wrdata(&folder.join("gains.txt"), 1);
    let band = &values[0];
    let top = band.iter().cloned().fold(f64::MIN, f64::max);
    let bottom = band.iter().cloned().fold(f64::MAX, f64::min);
    assert!((top - bottom - 0.5).abs() < 0.01, "ripple {}", top - bottom);
    assert_eq!(*freqs.last().unwrap(), 1e6);
    let at_fc = *band.last().unwrap();
    assert!(
        (top - at_fc - 0.5).abs() < 0.01,
        "{} dB below the top at fc",
        top - at_fc
    );
}
