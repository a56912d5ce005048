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

/// The replica netlists, written once for every test of this file, with their shared model
/// cards as the main job writes them (for the replicas and the pin netlist) at every corner
/// these tests simulate, so that every deck here is the main job's own.
fn prepared() -> &'static (Vec<Written>, Cards) {
    static PREPARED: OnceLock<(Vec<Written>, Cards)> = OnceLock::new();
    PREPARED.get_or_init(|| {
        let written = flow::replicas(&kit(), &build()).unwrap();
        let source = flow::extracted(&kit(), &build()).unwrap();
        let (_, pin_file) = flow::pin_netlist(&source, &build()).unwrap();
        let corners: Vec<Corner> = ["ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60"].iter().map(|name| corner(name)).collect();
        let pool = Pool::new(&build(), 2).unwrap();
        let cards = flow::bind_cards(&kit(), &corners, &written, &[pin_file], &build(), &pool).unwrap();
        (written, cards)
    })
}

fn replicas() -> &'static [Written] {
    &prepared().0
}

fn cards() -> &'static Cards {
    &prepared().1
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
    grid.points.iter().chain(&grid.between).copied().collect()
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
    let grid = grid();
    let nodesets = nodesets(&["ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60"]);
    // At the two sample corners where the macro reads, the loop is the main job's own table
    // deck of scenario A, so the main job finds it in the cache. At ss_100C_1v60 it is point 0
    // and point 4, the pair in which point 4 read 16.6 ps late before every point was reset.
    let mut decks = Vec::new();
    for (name, points) in [("ff_n40C_1v95", table_points("ff_n40C_1v95")), ("tt_025C_1v80", table_points("tt_025C_1v80")), ("ss_100C_1v60", vec![grid[0], grid[4]])] {
        let corner = corner(name);
        let phases = phases(name);
        let mut looped = flow::read(&kit(), &corner, written, cards(), &nodesets, &points, &phases, Purpose::Table).unwrap();
        if name == "ss_100C_1v60" {
            looped.job.name = format!("pair_{name}_A");
        }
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
