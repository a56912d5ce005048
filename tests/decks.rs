use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

use axle::cards::Cards;
use axle::deck::{self, Point, Purpose};
use axle::flow::{self, Nodesets, Written};
use axle::kit::{Corner, Kit, Spec};
use axle::pool::Pool;
use axle::replica::Scenario;

// These tests simulate the replica, so they share the repository's build folder with the main
// job: the extraction is made once, and a table deck simulated here is a cache hit there.

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn build() -> PathBuf {
    root().join("build")
}

fn kit() -> Kit {
    Kit::open("sky130").unwrap()
}

fn corner(name: &str) -> Corner {
    Spec::read(&root().join("signoff/sram1k.limits.toml")).unwrap().corner(name).unwrap().clone()
}

/// The replica and full column netlists, written once for every test of this file, with their
/// shared model cards as the main job writes them (for these and the pin netlist) at every corner
/// these tests simulate, so that every deck here is the main job's own.
fn prepared() -> &'static (Vec<Written>, Vec<Written>, Cards) {
    static PREPARED: OnceLock<(Vec<Written>, Vec<Written>, Cards)> = OnceLock::new();
    PREPARED.get_or_init(|| {
        let source = flow::extracted(&kit(), &build()).unwrap();
        let written = flow::write_replicas(&kit(), &build(), &source).unwrap();
        let (_, pin_file) = flow::pin_netlist(&source, &build()).unwrap();
        let columns = flow::write_columns(&kit(), &build(), &source).unwrap();
        let mut others = vec![pin_file];
        others.extend(columns.iter().map(|column| column.file.clone()));
        let corners: Vec<Corner> = ["ff_n40C_1v95", "tt_025C_1v80"].iter().map(|name| corner(name)).collect();
        let pool = Pool::new(&build(), 2).unwrap();
        let cards = flow::bind_cards(&kit(), &corners, &written, &others, &build(), &pool).unwrap();
        (written, columns, cards)
    })
}

fn replicas() -> &'static [Written] {
    &prepared().0
}

fn columns() -> &'static [Written] {
    &prepared().1
}

fn cards() -> &'static Cards {
    &prepared().2
}

/// The start levels of the named corners, as the main job takes them. Only the corners a test
/// simulates are run, so that a copy in which the circuit is patched runs no more than it needs.
fn nodesets(names: &[&str]) -> Nodesets {
    let corners: Vec<Corner> = names.iter().map(|name| corner(name)).collect();
    let middle = grid()[grid().len() / 2];
    let pool = Pool::new(&build(), 2).unwrap();
    flow::nodesets(&kit(), &corners, replicas(), cards(), middle, &root().join("decks/read.toml"), &build(), &pool).unwrap().0
}

/// Tests that start ngspice take turns, so a test run never has more than two at once.
fn turn() -> std::sync::MutexGuard<'static, ()> {
    static NGSPICE: Mutex<()> = Mutex::new(());
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn scenario(wanted: Scenario) -> &'static Written {
    replicas().iter().find(|written| written.replica.scenario == wanted).unwrap()
}

/// The kit's table grid.
fn grid() -> Vec<Point> {
    let library = axle::liberty::KitLiberty::read(&kit().macro_liberty()).unwrap();
    flow::grid(&library).unwrap().2
}

/// A corner's table points and the points between its added clock transitions, as the main
/// job takes them, so that a loop over them is the main job's own table deck and a cache hit
/// there.
fn table_points(name: &str) -> Vec<Point> {
    let library = axle::liberty::KitLiberty::read(&kit().macro_liberty()).unwrap();
    let grid = flow::corner_grid(&kit(), &library, &corner(name)).unwrap();
    let pending = axle::report::Pending::read(&root().join("signoff/pending")).unwrap();
    flow::deck_points(&grid, flow::gated(&pending, name)).unwrap().0
}

fn phases(corner: &str) -> deck::Phases {
    deck::phases(&root().join("decks/read.toml"), corner).unwrap()
}

#[test]
fn ff_check_starts_from_the_stored_states() {
    let _turn = turn();
    let written = replicas();
    let ff = corner("ff_n40C_1v95");
    let nodesets = nodesets(&[&ff.name]);
    let middle = grid()[4];
    // The main job's own check decks, which at ff_n40C_1v95 also print the waveforms of the
    // margin benches.
    let decks = flow::check_decks(&kit(), std::slice::from_ref(&ff), written, cards(), &nodesets, middle, &root().join("decks/read.toml")).unwrap();
    let pool = Pool::new(&build(), 2).unwrap();
    let jobs: Vec<_> = decks.iter().map(|(_, deck)| deck.job.clone()).collect();
    let outcomes = pool.run(&jobs).unwrap();
    for ((_, deck), outcome) in decks.iter().zip(&outcomes) {
        deck::start_state(&outcome.values, &deck.job.name, 0, &deck.held, ff.vdd).unwrap();
        let written = written.iter().find(|written| deck.job.name.ends_with(&written.replica.scenario.to_string())).unwrap();
        for row in written.replica.placement.rows {
            let q = outcome.values.get(0, &format!("state_q_r{row}")).unwrap();
            let qb = outcome.values.get(0, &format!("state_qb_r{row}")).unwrap();
            assert!((q - ff.vdd).abs() < 0.01 * ff.vdd && qb.abs() < 0.01 * ff.vdd, "{}: victim of row {row} starts at q {q} V, qb {qb} V", deck.job.name);
        }
    }
    let check = flow::functional_check(&pool, &decks).unwrap();
    assert!(check.failing.is_empty(), "{:?}", check.failing);
    assert_eq!(check.passed[&ff.name].len(), 4);
}

#[test]
fn a_point_alone_equals_the_last_point_of_the_loop() {
    let _turn = turn();
    let written = scenario(Scenario::A);
    let nodesets = nodesets(&["ff_n40C_1v95"]);
    // The loop is the main job's own table deck of scenario A at ff_n40C_1v95, so the main job
    // finds it in the cache, and its last point alone is the replica's side of the unseen
    // point. The same pair at tt_025C_1v80 and the pair of points at ss_100C_1v60 in which the
    // order was first seen left CI with the full column, for its budget (doc/budget.md).
    let mut decks = Vec::new();
    for (name, points) in [("ff_n40C_1v95", table_points("ff_n40C_1v95"))] {
        let corner = corner(name);
        let phases = phases(name);
        let looped = flow::read(&kit(), &corner, written, cards(), &nodesets, &points, &phases, Purpose::Table).unwrap();
        let last = *points.last().unwrap();
        let mut alone = flow::read(&kit(), &corner, written, cards(), &nodesets, &[last], &phases, Purpose::Table).unwrap();
        alone.job.name = format!("alone_{name}_A");
        decks.push((corner, looped, alone));
    }
    let mut jobs: Vec<_> = decks.iter().map(|(_, looped, _)| looped.job.clone()).collect();
    jobs.extend(decks.iter().map(|(_, _, alone)| alone.job.clone()));
    let outcomes = Pool::new(&build(), 2).unwrap().run(&jobs).unwrap();
    for (index, (corner, looped, alone)) in decks.iter().enumerate() {
        let (in_loop, by_itself) = (&outcomes[index], &outcomes[decks.len() + index]);
        let point = looped.timings.len() - 1;
        let (timing, own) = (looped.timings[point], alone.timings[0]);
        assert_eq!(timing, own);

        // The read delay of each port, as the issue of the loop was seen.
        for port in 0..2 {
            let read = |values: &axle::measure::Values, at: usize| values.get(at, &format!("read{port}")).unwrap() - timing.fall;
            let (x, y) = (read(&in_loop.values, point), read(&by_itself.values, 0));
            assert!((x - y).abs() <= 0.1e-12, "{}, port {port}: read delay {x:e} s as the last point of the loop, {y:e} s alone", corner.name);
        }

        // Every other value the point prints: crossings to 0.1 ps, levels to 0.1 mV.
        let mut compared = 0;
        for (at, name, x) in in_loop.values.iter().filter(|(at, _, _)| *at == point) {
            let y = by_itself.values.get(0, name).unwrap_or_else(|| panic!("{}: {name} is printed in the loop only", corner.name));
            let bound = axle::compare::Kind::of_read(name).bound();
            assert!((x - y).abs() <= bound, "{}, point {at}, {name}: {x:e} in the loop, {y:e} alone", corner.name);
            compared += 1;
        }
        assert_eq!(compared, by_itself.values.len(), "{}", corner.name);
    }
}

#[test]
fn replica_and_full_column_agree_at_the_unseen_point_at_ff() {
    let _turn = turn();
    let ff = corner("ff_n40C_1v95");
    let library = axle::liberty::KitLiberty::read(&kit().macro_liberty()).unwrap();
    let ff_grid = flow::corner_grid(&kit(), &library, &ff).unwrap();
    let (_, unseen) = flow::deck_points(&ff_grid, true).unwrap();
    let (unseen, _) = unseen.unwrap();
    let phases = phases(&ff.name);
    let replica = scenario(Scenario::A);
    let column = columns().iter().find(|column| column.replica.scenario == Scenario::A).unwrap();
    let pool = Pool::new(&build(), 2).unwrap();
    let middle = grid()[grid().len() / 2];
    let phases_file = root().join("decks/read.toml");
    let (replica_starts, _) = flow::nodesets(&kit(), std::slice::from_ref(&ff), std::slice::from_ref(replica), cards(), middle, &phases_file, &build(), &pool).unwrap();
    let (column_starts, _) = flow::nodesets(&kit(), std::slice::from_ref(&ff), std::slice::from_ref(column), cards(), middle, &phases_file, &build(), &pool).unwrap();

    // The full column's deck is the main job's own; the replica's runs the point alone.
    let mut alone = flow::read(&kit(), &ff, replica, cards(), &replica_starts, &[unseen], &phases, Purpose::Table).unwrap();
    alone.job.name = format!("pair_{}_A", ff.name);
    let reference = flow::read(&kit(), &ff, column, cards(), &column_starts, &[unseen], &phases, Purpose::Table).unwrap();
    let outcomes = pool.run(&[alone.job.clone(), reference.job.clone()]).unwrap();
    let figures: Vec<[deck::ReadFigures; 2]> =
        [&alone, &reference].into_iter().zip(&outcomes).map(|(deck, outcome)| deck::deck_figures(deck, &outcome.values, ff.vdd).unwrap()[0]).collect();

    let mut misses = Vec::new();
    for port in 0..2 {
        for arc in axle::unseen::ARCS.iter().chain(&["split"]) {
            let (ours, theirs) = (axle::unseen::figure(&figures[0][port], arc).unwrap(), axle::unseen::figure(&figures[1][port], arc).unwrap());
            let (limit, scale, unit) = if *arc == "split" { (0.05 * theirs.abs(), 1e3, "mV") } else { (axle::unseen::time_limit(theirs, 5.0, 2.0), 1e12, "ps") };
            if (ours - theirs).abs() > limit {
                misses.push(format!("port {port} {arc}: replica {:.1} {unit}, full column {:.1} {unit}, limit {:.1} {unit}", ours * scale, theirs * scale, limit * scale));
            }
        }
    }
    assert!(misses.is_empty(), "the replica misses the full column at {}, scenario A:\n{}", ff.name, misses.join("\n"));
}
