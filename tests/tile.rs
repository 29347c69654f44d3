mod common;

use std::collections::HashSet;
use std::process::Command;

use common::{repo, run_folder};
use maeladdertile::tile::{
    centroids, draw_array, off_grid, plan_rarrays, row_counts, ArrayPlan, Spot, UnitSize, MET2, POLY,
};
use maeladdertile::units::UnitTable;

const TABLE: &str = "cells/bw3_lpf.units.json";

fn bw3() -> UnitTable {
    let text = std::fs::read_to_string(repo().join(TABLE)).unwrap();
    serde_json::from_str(&text).unwrap()
}

fn plans() -> Vec<ArrayPlan> {
    plan_rarrays(&bw3()).unwrap_or_else(|e| panic!("{e}"))
}

// ROW COUNTS

#[test]
fn row_counts_sum_to_each_chain_with_odd_rows_after_the_first() {
    for (places, rows) in [
        (vec![22, 28, 38], 9),
        (vec![38, 28, 22], 9),
        (vec![20, 32], 7),
        (vec![5], 5),
        (vec![9, 4], 1),
    ] {
        let counts = row_counts(&places, rows).unwrap();
        for (i, c) in counts.iter().enumerate() {
            assert_eq!(c.iter().sum::<u32>(), places[i], "{places:?} over {rows} rows: {c:?}");
            assert!(c.iter().all(|&k| k >= 1), "{c:?}");
            assert!(c[1..].iter().all(|&k| k % 2 == 1), "{c:?}");
        }
    }
}

#[test]
fn row_counts_keep_each_row_near_the_even_total() {
    let places = [22, 28, 38];
    let counts = row_counts(&places, 9).unwrap();
    let even: f64 = places.iter().sum::<u32>() as f64 / 9.0;
    for r in 0..9 {
        let total: u32 = counts.iter().map(|c| c[r]).sum();
        assert!(
            (total as f64 - even).abs() <= 3.0,
            "row {r}: {total} places, even share {even}"
        );
    }
}

#[test]
fn row_counts_refuse_a_chain_shorter_than_the_rows() {
    assert_eq!(row_counts(&[4, 12], 5), None);
    assert_eq!(row_counts(&[12, 4], 5), None);
    assert_eq!(row_counts(&[5, 5], 5).map(|c| c.len()), Some(2));
    assert_eq!(row_counts(&[3], 0), None);
}

// PLACEMENT

#[test]
fn every_array_holds_each_resistor_of_the_table() {
    let table = bw3();
    for (plan, integrator) in plans().iter().zip(&table.integrators) {
        for (k, r) in integrator.inputs.iter().enumerate() {
            for side in 0..2 {
                let n = 2 * k + side;
                let placed = plan.rows.iter().flatten().filter(|s| **s == Some(n)).count();
                assert_eq!(placed as u32, r.unit_count(), "{} {}", plan.name, plan.nets[n].name);
                let chained: usize = plan.chains[n].iter().map(|g| g.units.len()).sum();
                assert_eq!(chained as u32, r.unit_count());
                let pairs = plan.chains[n].iter().filter(|g| g.units.len() == 2).count();
                assert_eq!(pairs as u32, r.halves);
                assert_eq!(plan.chains[n].len() as u32, r.series + r.halves);
            }
        }
    }
}

#[test]
fn every_row_ends_in_dummies_between_two_dummy_rows() {
    for plan in plans() {
        let width = plan.rows[0].len();
        assert!(plan.rows.len() >= 3, "{}", plan.name);
        assert!(plan.rows[0].iter().all(Option::is_none));
        assert!(plan.rows.last().unwrap().iter().all(Option::is_none));
        for row in &plan.rows {
            assert_eq!(row.len(), width, "{}", plan.name);
            assert!(row[0].is_none() && row[width - 1].is_none(), "{}", plan.name);
        }
    }
}

#[test]
fn chains_turn_at_each_unit_and_change_rows_at_the_top() {
    for plan in plans() {
        for (n, chain) in plan.chains.iter().enumerate() {
            let units: HashSet<Spot> = chain.iter().flat_map(|g| g.units.clone()).collect();
            assert_eq!(units.len(), chain.iter().map(|g| g.units.len()).sum::<usize>());
            for k in 1..chain.len() {
                let (a, b) = (&chain[k - 1], &chain[k]);
                let (ra, rb) = (a.units[0].row, b.units[0].row);
                if ra == rb {
                    assert_eq!(b.in_top, !a.in_top, "{} {}", plan.name, plan.nets[n].name);
                } else {
                    assert_eq!((rb, a.in_top, b.in_top), (ra + 1, false, false));
                }
            }
            assert!(!chain.last().unwrap().in_top, "the chain ends at a top head");
            let last_row = plan.rows.len() - 2;
            assert!(chain.last().unwrap().units.iter().all(|s| s.row == last_row));
        }
    }
}

#[test]
fn the_two_sides_of_each_resistor_share_a_centre_within_a_unit() {
    let size = UnitSize::from_table(&bw3()).unwrap();
    for plan in plans() {
        let drawn = draw_array(&plan, size);
        let c = centroids(&plan, size, &drawn.body_y);
        for pair in c.chunks(2) {
            let apart = ((pair[0].0 - pair[1].0).powi(2) + (pair[0].1 - pair[1].1).powi(2)).sqrt();
            assert!(apart < 5.73, "{}: sides {apart} um apart", plan.name);
        }
    }
}

#[test]
fn a_width_the_kit_does_not_draw_is_refused() {
    let mut table = bw3();
    table.res_unit.w_um = 5.0;
    assert!(UnitSize::from_table(&table).is_err());
    table.res_unit.w_um = 5.73;
    table.res_unit.l_um = 5.0001;
    assert!(UnitSize::from_table(&table).is_err());
}

// DRAWING

#[test]
fn drawing_is_on_grid_with_one_poly_per_unit_and_a_port_wire_each() {
    let size = UnitSize::from_table(&bw3()).unwrap();
    for plan in plans() {
        let drawn = draw_array(&plan, size);
        assert!(off_grid(&[&drawn.cell, &drawn.unit]).is_empty());
        assert_eq!(drawn.unit.rects.iter().filter(|r| r.layer == POLY).count(), 1);
        let places = plan.rows.len() * plan.rows[0].len();
        assert_eq!(drawn.cell.placed.len(), places);
        let mut labels: Vec<&str> = drawn.cell.labels.iter().map(|l| l.text.as_str()).collect();
        labels.sort();
        let mut want: Vec<String> = plan.nets.iter().map(|n| n.name.clone()).collect();
        want.extend(["VGN", "VGP", "VSS"].map(String::from));
        want.sort();
        assert_eq!(labels, want, "{}", plan.name);
        assert!(drawn.cell.rects.iter().any(|r| r.layer == MET2));
    }
}

#[test]
fn tile_writes_one_gds_per_array_that_reads_back() {
    let out = run_folder("tile");
    let done = Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
        .args(["tile", TABLE, "--out"])
        .arg(&out)
        .current_dir(repo())
        .output()
        .unwrap();
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    for plan in plans() {
        let lib = gds21::GdsLibrary::load(out.join(format!("{}.gds", plan.name))).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["res_unit", plan.name.as_str()]);
    }
    let again = run_folder("tile_again");
    Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
        .args(["tile", TABLE, "--out"])
        .arg(&again)
        .current_dir(repo())
        .output()
        .unwrap();
    for plan in plans() {
        let name = format!("{}.gds", plan.name);
        assert_eq!(
            std::fs::read(out.join(&name)).unwrap(),
            std::fs::read(again.join(&name)).unwrap()
        );
    }
}

#[test]
fn tile_refuses_a_missing_or_garbled_table() {
    let out = run_folder("tile_bad");
    let garbled = out.join("garbled.json");
    std::fs::write(&garbled, "{\"name\": ").unwrap();
    for table in [out.join("none.json"), garbled] {
        let done = Command::new(env!("CARGO_BIN_EXE_maeladdertile"))
            .args(["tile"])
            .arg(&table)
            .arg("--out")
            .arg(out.join("gds"))
            .output()
            .unwrap();
        assert!(!done.status.success());
        assert!(String::from_utf8_lossy(&done.stderr).contains(&*table.to_string_lossy()));
    }
}

#[test]
fn centres_of_a_small_array_match_a_hand_calculation() {
    // one resistor of three units: rows D P N N P D and D D N P D D between the dummy rows,
    // so P sits on columns 1, 4 and 3 and N on 2, 3 and 2 of six, a sixth of a pitch either
    // side of the centre column 2.5
    let table = bw3();
    let mut integrator = table.integrators[0].clone();
    integrator.inputs.truncate(1);
    integrator.inputs[0].series = 3;
    integrator.inputs[0].halves = 0;
    let size = UnitSize::from_table(&table).unwrap();
    let plan = maeladdertile::tile::plan_array("small", &integrator, size).unwrap();
    let text: Vec<String> = plan.text().lines().map(String::from).collect();
    let r = &integrator.inputs[0].name;
    assert_eq!(text[1], format!("D D {r}N {r}P D D"));
    assert_eq!(text[2], format!("D {r}P {r}N {r}N {r}P D"));
    let drawn = draw_array(&plan, size);
    let c = centroids(&plan, size, &drawn.body_y);
    let sixth = 6.73 / 6.0;
    assert!((c[0].0 - sixth).abs() < 1e-9, "{c:?}");
    assert!((c[1].0 + sixth).abs() < 1e-9, "{c:?}");
    assert!((c[0].1 - c[1].1).abs() < 1e-9, "{c:?}");
}

// CAPACITOR ARRAYS

use maeladdertile::tile::{cap_centroids, draw_carray, plan_carrays, CapSize, CapSlot};

#[test]
fn every_capacitor_array_holds_each_group_on_both_sides_inside_a_dummy_ring() {
    let table = bw3();
    for (plan, integrator) in plan_carrays(&table).unwrap().iter().zip(&table.integrators) {
        let (rows, cols) = (plan.grid.len(), plan.grid[0].len());
        for (j, row) in plan.grid.iter().enumerate() {
            assert_eq!(row.len(), cols);
            for (i, slot) in row.iter().enumerate() {
                if i == 0 || j == 0 || i + 1 == cols || j + 1 == rows {
                    assert_eq!(*slot, CapSlot::Dummy, "{} ring at ({i}, {j})", plan.name);
                }
            }
        }
        let mut want = vec![integrator.cap_fixed];
        want.extend(&integrator.cap_groups);
        for (g, &units) in want.iter().enumerate() {
            for p_side in [true, false] {
                let placed = plan
                    .grid
                    .iter()
                    .flatten()
                    .filter(|s| **s == CapSlot::Unit { group: g, p_side })
                    .count();
                assert_eq!(placed as u32, units, "{} group {g}", plan.name);
            }
        }
    }
}

#[test]
fn the_n_side_is_the_mirror_image_of_the_p_side() {
    for plan in plan_carrays(&bw3()).unwrap() {
        let cols = plan.grid[0].len();
        for row in &plan.grid {
            for (i, slot) in row.iter().enumerate() {
                let mirrored = match *slot {
                    CapSlot::Unit { group, p_side } => CapSlot::Unit { group, p_side: !p_side },
                    CapSlot::Dummy => CapSlot::Dummy,
                };
                assert_eq!(row[cols - 1 - i], mirrored, "{}", plan.name);
            }
        }
    }
}

#[test]
fn groups_share_the_centre_and_the_one_unit_groups_sit_beside_it() {
    let table = bw3();
    for (plan, integrator) in plan_carrays(&table).unwrap().iter().zip(&table.integrators) {
        let mut units = vec![integrator.cap_fixed];
        units.extend(&integrator.cap_groups);
        for (g, (p, n)) in cap_centroids(plan).into_iter().enumerate() {
            if units[g] == 1 {
                assert_eq!((p, n), ((0.5, 0.0), (-0.5, 0.0)), "{} group {g}", plan.name);
            } else {
                assert!(p.0.abs() < 1e-12 && p.1.abs() < 1e-12, "{} group {g}: {p:?}", plan.name);
                assert!(n.0.abs() < 1e-12 && n.1.abs() < 1e-12, "{} group {g}: {n:?}", plan.name);
            }
        }
    }
}

#[test]
fn centroid_of_a_small_array_matches_a_hand_calculation() {
    // one fixed unit and one two-unit group a side: the odd unit beside the centre on the
    // centre row, the group's four units on the corners of the quarter around it
    let table = bw3();
    let mut integrator = table.integrators[0].clone();
    integrator.cap_fixed = 1;
    integrator.cap_groups = vec![2];
    let size = CapSize::from_table(&table).unwrap();
    let plan = maeladdertile::tile::plan_carray("small", &integrator, size).unwrap();
    let text: Vec<String> = plan.text().lines().map(String::from).collect();
    assert_eq!(text.len(), 5, "{text:?}");
    assert_eq!(text[1], "D SN0 SP0 D");
    assert_eq!(text[2], "D VGN VGP D");
    assert_eq!(text[3], "D SP0 SN0 D");
    let c = cap_centroids(&plan);
    assert_eq!(c[0], ((0.5, 0.0), (-0.5, 0.0)));
    assert_eq!(c[1], ((0.0, 0.0), (0.0, 0.0)));
}

#[test]
fn capacitor_arrays_are_on_grid_with_every_port_labelled() {
    let table = bw3();
    let size = CapSize::from_table(&table).unwrap();
    for plan in plan_carrays(&table).unwrap() {
        let (cell, unit) = draw_carray(&plan, size);
        assert!(off_grid(&[&cell, &unit]).is_empty());
        let mut labels: Vec<&str> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        labels.sort();
        let mut want = vec![
            "OUTN", "OUTP", "SN0", "SN1", "SN2", "SN3", "SP0", "SP1", "SP2", "SP3", "VGN", "VGP", "VSS",
        ];
        want.sort();
        assert_eq!(labels, want, "{}", plan.name);
    }
}

#[test]
fn a_plate_the_kit_does_not_model_is_refused() {
    let mut table = bw3();
    table.cap_unit.w_um = 40.0;
    assert!(CapSize::from_table(&table).is_err());
    table.cap_unit.w_um = 10.0;
    table.cap_unit.l_um = 1.5;
    assert!(CapSize::from_table(&table).is_err());
}
