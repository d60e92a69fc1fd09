import os
import re
import tempfile
import time
from pathlib import Path

import pytest

from kunrefsizer import spice
from kunrefsizer.kit import load_kit
from kunrefsizer.spice import ERROR_TEXT, Point, Pool, SpiceError, ngspice_errors, pool_size, run_points

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]


def case(name):
    return (CASES / name).read_text()


def nfet_deck():
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return "\n".join([
        "* 5 V nfet near threshold, so its drain current follows the Vth mismatch",
        f".lib {library} tt_mm",
        ".param width=1 length=1",
        "X1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length}",
        "Vd d 0 1.0",
        "Vg g 0 0.9",
        ".end",
    ])


def drain(name, seed, **alter):
    return Point(name, ("op",), ("i(vd)",), alter=tuple(alter.items()), seed=seed)


def divider(name, rtop=None, analysis=("op",)):
    alter = (("rtop", rtop),) if rtop is not None else ()
    return Point(name, analysis, ("v(out)",), alter=alter)


def worker_folders(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.name.startswith("worker_"))


def live_members(group):
    """Processes of a process group that have not exited, from /proc."""
    members = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        state, _, process_group = text[text.rindex(")") + 2:].split()[:3]
        if int(process_group) == group and state not in "ZX":
            members.append(int(stat.parent.name))
    return members


def standin_deck():
    """The stand-in bandgap of the CI budget at tt, without the nodesets of its bench.

    The section's files are included one by one as the budget bench does, which loads in well
    under a second where the .lib line takes several.
    """
    models = load_kit("sky130").section_lines("tt_mm")
    bench = (ROOT / "benches" / "sky130" / "ci_budget" / "bandgap_standin.spice").read_text()
    return "\n".join(["* stand-in bandgap, tt", *models, ".param vdd=3.3", bench, ".end"])


class ExitingPoint(Point):
    """A point whose unpickling in the worker ends its process with exit code 3, as a library
    that calls exit() would."""

    def __reduce__(self):
        return os._exit, (3,)


# error texts

# printed by libngspice 45 for the failures below and for a few more, each run once in a small deck
NGSPICE_ERRORS = [
    "Error: parameter 'nosuch' not found,",
    "Error on line 52887 or its substitute:",
    "could not find a valid modelname",
    "Error: circuit not parsed.",
    "Warning: singular matrix:  check node v1#branch",
    "Error: Transient op failed, timestep too small",
    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "op simulation(s) aborted",
    "Warning: vector op1.nosuch not or not yet available!",
    "Warning: 'r2 out 0' is not a valid resistor instance line, ignored!",
    "Unable to find definition of model this",
    "Error: unknown subckt: x1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5_nosuch w=1 l=1",
    "Error: Could not find include file /nonexistent/models.spice",
    "Error: ngspice.dll cannot recover and awaits to be reset or detached",
    "Fatal error: this: transmission line z0 must be given",
    "Expression err: ln",
    "Formula() error.",
    "Undefined parameter [l]",
    "nosuchcommand: no such command available in ngspice",
]

# printed by libngspice 45 for small decks without a DC solution (op, dc sweep, transient, ac,
# noise and tf, and op with gminsteps=5) and for the stand-in bandgap
NGSPICE_CONVERGENCE_ERRORS = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: spice3 gmin stepping failed",
    "Warning: source stepping failed",
    "Error: The operating point could not be simulated successfully.",
    "DC solution failed -",
    "Transient solution failed -",
    "AC operating point failed -",
    "NOISE operating point failed -",
    "doAnalyses: Too many iterations without convergence",
    "dc simulation(s) aborted",
    "Error: Transient op failed, timestep too small",
    'doAnalyses: TRAN:  Timestep too small; time = 0.0005, timestep = 1.25e-17: trouble with node "x"',
    'doAnalyses: DC:  Timestep too small;  vs = 0.5: trouble with node "x"',
    "Warning: singular matrix:  check node xres.xr2_17.x0.t1",
    "Error: 3.63604e+161, 2 out of range for ^",
]

# failure texts of the same kind in the strings of libngspice 45, not seen in a run
NGSPICE_CONVERGENCE_UNSEEN = [
    "Warning: Last gmin step failed",
    "Warning: non-convergence, node x is nan",
    "*** Non-convergence during load ***",
    "WARNING: Convergence problems at node (x).",
    "Pole-zero iteration limit reached; giving up after 100 trials",
]

NGSPICE_NORMAL = [
    "Reset re-loads circuit * nfet mismatch",
    "Circuit: * nfet mismatch",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    " Reference value :  0.00000e+00",
    "No. of Data Rows : 1",
    "Note: No compatibility mode selected!",
    "Note: Transient op finished successfully",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Starting source stepping",
    "Note: Source stepping completed",
    "Iteration limits:",
    "itl1 (DC iterations) = 100",
    "in line b.xres.xr3_10.x0.brbody",
]


@pytest.mark.parametrize("line", NGSPICE_ERRORS + NGSPICE_CONVERGENCE_ERRORS + NGSPICE_CONVERGENCE_UNSEEN)
def test_error_text_catches_ngspice_errors(line):
    assert ERROR_TEXT.search(line)
    assert ngspice_errors([line]) == [" ".join(line.split())]


@pytest.mark.parametrize("line", NGSPICE_NORMAL)
def test_error_text_passes_normal_output(line):
    assert not ERROR_TEXT.search(line)


# Lines of the stand-in's logs, put together with a dynamic gmin stepping that fails and a
# true gmin stepping that completes, which no run of ours has shown.
RECOVERED = [
    "Warning: singular matrix:  check node xres.xr2_17.x0.t1",
    "Error: 3.63604e+161, 2 out of range for ^",
    "in line b.xres.xr3_10.x0.brbody",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    "No. of Data Rows : 1",
]

EXHAUSTED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
    "Warning: source stepping failed",
    "DC solution failed -",
    "op simulation(s) aborted",
]


def test_retried_lines_pass_when_a_later_stepping_completes():
    assert ngspice_errors(RECOVERED) == []


def test_retried_lines_fail_when_no_later_stepping_completes():
    assert ngspice_errors(RECOVERED[:-2]) == [
        "Warning: singular matrix: check node xres.xr2_17.x0.t1",
        "Error: 3.63604e+161, 2 out of range for ^",
        "Warning: Dynamic gmin stepping failed",
    ]
    # a stepping that completed before them does not count
    assert ngspice_errors(["Note: Dynamic gmin stepping completed", RECOVERED[0]]) == \
        ["Warning: singular matrix: check node xres.xr2_17.x0.t1"]


def test_exhausted_stepping_reports_every_failed_aid():
    assert ngspice_errors(EXHAUSTED) == [line for line in EXHAUSTED if not line.startswith("Note")]


# pool size

def test_pool_size_follows_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    assert pool_size() == 5
    assert pool_size(points=3) == 3
    assert pool_size(points=9) == 5
    assert pool_size(2, points=9) == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    assert pool_size(points=9) == 1
    with pytest.raises(SpiceError, match="worker count"):
        pool_size(0)


def test_pool_starts_no_more_workers_than_points(monkeypatch, tmp_path):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    results = run_points(case("spice_divider.cir"), [divider("a"), divider("b", rtop=3e3)],
                         folder=tmp_path)
    assert worker_folders(tmp_path) == ["worker_1", "worker_2"]
    assert results["a"]["v(out)"][0] == pytest.approx(0.75)
    assert results["b"]["v(out)"][0] == pytest.approx(0.5)


def test_pool_follows_affinity_of_one(monkeypatch, tmp_path):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {1})
    points = [divider(f"p{index}", rtop=1e3 * index) for index in range(1, 4)]
    run_points(case("spice_divider.cir"), points, folder=tmp_path)
    assert worker_folders(tmp_path) == ["worker_1"]


# one worker, many points

def test_deck_loads_once_and_alterparam_does_not_leak(tmp_path):
    points = [divider("base"), divider("high", rtop=3e3), divider("again"), divider("low", rtop=1e2)]
    progress = []
    results = run_points(case("spice_divider.cir"), points, workers=1, folder=tmp_path,
                         progress=lambda *call: progress.append(call))

    expected = {"base": 0.75, "high": 0.5, "again": 0.75, "low": 3e3 / 3.1e3}
    assert {name: vectors["v(out)"][0] for name, vectors in results.items()} == pytest.approx(expected)
    assert list(results) == ["base", "high", "again", "low"]
    assert progress == [(1, 4, "base"), (2, 4, "high"), (3, 4, "again"), (4, 4, "low")]

    log = (tmp_path / "worker_1" / spice.LOG_NAME).read_text()
    assert log.count("ngspice-45 shared library") == 1
    assert log.count(spice.POINT_MARK) == 4


def test_seed_repeats_and_no_seed_draws_anew(tmp_path):
    points = [Point(name, ("op",), ("i(vs)",), seed=seed)
              for name, seed in [("first", 7), ("free_1", None), ("free_2", None), ("second", 7)]]
    with Pool(case("spice_random_resistor.cir"), workers=1, folder=tmp_path) as pool:
        current = {name: vectors["i(vs)"][0] for name, vectors in pool.run(points).items()}
    assert current["first"] == current["second"]
    assert len(set(current.values())) == 3
    log = (tmp_path / "worker_1" / spice.LOG_NAME).read_text()
    assert log.count("> setseed 7") == 2
    assert log.count("> reset") == 4


def test_init_lines_reach_ngspice(tmp_path):
    deck = case("spice_divider.cir")
    run_points(deck, [divider("plain")], folder=tmp_path / "plain")
    run_points(deck, [divider("hsa")], folder=tmp_path / "hsa", init_lines=["set ngbehavior=hsa"])
    assert "No compatibility mode selected" in (tmp_path / "plain" / "worker_1" / spice.LOG_NAME).read_text()
    assert "No compatibility mode selected" not in (tmp_path / "hsa" / "worker_1" / spice.LOG_NAME).read_text()
    assert "set num_threads=1" in (tmp_path / "hsa" / "worker_1" / spice.INIT_NAME).read_text()


# refused before any worker starts

@pytest.mark.parametrize("deck, init_lines", [
    (case("spice_seed_option.cir"), ()),
    (case("spice_divider.cir"), ("option seed=3",)),
    (case("spice_divider.cir"), ("set rndseed=3",)),
])
def test_seed_option_is_refused(tmp_path, deck, init_lines):
    with pytest.raises(SpiceError, match="random seed by option"):
        run_points(deck, [divider("a")], folder=tmp_path, init_lines=init_lines)
    assert worker_folders(tmp_path) == []


def test_relative_include_is_refused(tmp_path):
    deck = case("spice_divider.cir").replace("Vs in", ".include models.spice\nVs in")
    with pytest.raises(SpiceError, match="relative path.*models.spice"):
        run_points(deck, [divider("a")], folder=tmp_path)
    assert worker_folders(tmp_path) == []


def test_unknown_alterparam_is_refused_naming_the_point(tmp_path):
    points = [divider("fine", rtop=2e3), Point("typo", ("op",), ("v(out)",), alter=(("rtpo", 2e3),))]
    with pytest.raises(SpiceError, match="point typo: alterparam rtpo") as error:
        run_points(case("spice_divider.cir"), points, folder=tmp_path)
    assert error.value.point == "typo"
    assert worker_folders(tmp_path) == []


# ngspice errors

@pytest.mark.parametrize("name, quoted", [
    ("spice_missing_model.cir", "could not find a valid modelname"),
    ("spice_garbled_line.cir", "'r2 out 0' is not a valid resistor instance line"),
    ("spice_missing_include.cir", "Could not find include file /nonexistent/nosuch_models.spice"),
])
def test_broken_deck_fails_with_the_ngspice_lines(tmp_path, name, quoted):
    with pytest.raises(SpiceError, match="loading the deck failed") as error:
        run_points(case(name), [divider("a"), divider("b")], workers=1, folder=tmp_path)
    assert error.value.point is None
    assert any(quoted in line for line in error.value.lines)


@pytest.mark.xfail(strict=True, reason="ngspice 45 takes 'R2 out 0 3k 1k' as 1k and prints nothing, "
                                       "so the runner has no text to fail on")
def test_resistor_with_two_values_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_points(case("spice_extra_value.cir"), [divider("a")], folder=tmp_path)


def test_bad_init_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="loading the deck failed.*reading .spiceinit") as error:
        run_points(case("spice_divider.cir"), [divider("a")], folder=tmp_path, init_lines=["nosuchcommand"])
    assert any("no such command" in line for line in error.value.lines)


def test_singular_matrix_fails_the_point(tmp_path):
    point = Point("floating", ("op",), ("i(vs)",))
    with pytest.raises(SpiceError, match="point floating failed") as error:
        run_points(case("spice_floating_node.cir"), [point], folder=tmp_path)
    assert any("singular matrix" in line for line in error.value.lines)


def test_missing_vector_fails_the_point(tmp_path):
    points = [divider("good"), Point("nosuch", ("op",), ("v(nosuch)",))]
    with pytest.raises(SpiceError, match="point nosuch failed") as error:
        run_points(case("spice_divider.cir"), points, workers=1, folder=tmp_path)
    assert error.value.point == "nosuch"
    assert any("not or not yet available" in line for line in error.value.lines)


def test_temporary_folder_is_kept_only_after_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    run_points(case("spice_divider.cir"), [divider("a")])
    assert list(tmp_path.iterdir()) == []

    with pytest.raises(SpiceError) as error:
        run_points(case("spice_divider.cir"), [Point("nosuch", ("op",), ("v(nosuch)",))])
    kept = list(tmp_path.iterdir())
    assert len(kept) == 1
    log = kept[0] / "worker_1" / spice.LOG_NAME
    assert str(log) in str(error.value)
    assert "not or not yet available" in log.read_text()


def test_killed_worker_names_the_point_and_is_replaced(tmp_path):
    with Pool(case("spice_divider.cir"), workers=1, folder=tmp_path) as pool:
        assert pool.run([divider("warm")])["warm"]["v(out)"][0] == pytest.approx(0.75)
        victim = pool.pids[1]

        crash = divider("crash", analysis=(f"shell kill -SEGV {victim}",))
        with pytest.raises(SpiceError, match="point crash failed.*killed by SIGSEGV") as error:
            pool.run([crash, divider("after")])
        assert error.value.point == "crash"
        assert "1 of 2 points were not run" in str(error.value)

        results = pool.run([divider("after", rtop=3e3)])
        assert results["after"]["v(out)"][0] == pytest.approx(0.5)
        assert pool.pids[1] != victim


def test_ngspice_quit_fails_the_point(tmp_path):
    with Pool(case("spice_divider.cir"), workers=1, folder=tmp_path) as pool:
        with pytest.raises(SpiceError, match="point leave failed.*asked to be unloaded"):
            pool.run([divider("leave", analysis=("quit",))])
        assert pool.run([divider("after")])["after"]["v(out)"][0] == pytest.approx(0.75)


def test_worker_that_exits_names_the_point_and_is_replaced(tmp_path):
    with Pool(case("spice_divider.cir"), workers=1, folder=tmp_path) as pool:
        pool.run([divider("warm")])
        victim = pool.pids[1]
        with pytest.raises(SpiceError, match="point leave failed in worker 1: the worker process ended with "
                                             "exit code 3") as error:
            pool.run([ExitingPoint("leave", ("op",), ("v(out)",))])
        assert error.value.point == "leave"
        assert pool.run([divider("after")])["after"]["v(out)"][0] == pytest.approx(0.75)
        assert pool.pids[1] != victim


def test_worker_that_did_not_read_its_spiceinit_fails(tmp_path):
    # An unclosed if block swallows the rest of the file, marker included, which is what the
    # worker would see if ngspice had not read the file at all.
    with pytest.raises(SpiceError, match="loading the deck failed in worker 1: ngspice did not read "
                                         f"{re.escape(str(tmp_path / 'worker_1' / spice.INIT_NAME))}") as error:
        run_points(case("spice_divider.cir"), [divider("a")], folder=tmp_path, init_lines=["if 0"])
    assert error.value.point is None


# convergence

def test_worker_limits_are_in_force(tmp_path):
    run_points(case("spice_divider.cir"), [divider("limits", analysis=("op", "option"))], folder=tmp_path)
    log = (tmp_path / "worker_1" / spice.LOG_NAME).read_text()
    # ngspice's own values are 50 for itl2 and 10 for itl4
    for text in ["itl1 (DC iterations) = 100", "itl2 (DC transfer curve iterations) = 100",
                 "itl4 (transient iterations) = 100", "gminsteps = 1", "srcsteps = 1"]:
        assert text in log


@pytest.mark.parametrize("analysis", ["op", "dc vs -1 1 1", "tran 1u 10u", "tf v(x) vs"])
def test_point_without_dc_solution_fails(tmp_path, analysis):
    # tf writes its plot even after the operating point failed
    point = Point("no_root", (analysis,), ("v(x)",))
    with pytest.raises(SpiceError, match=f"point no_root failed in worker 1: ngspice reported an error after "
                                         f"'{re.escape(analysis)}'") as error:
        run_points(case("spice_no_dc_solution.cir"), [point], folder=tmp_path)
    assert error.value.point == "no_root"
    assert "Warning: source stepping failed" in error.value.lines
    assert "Transient op started" not in (tmp_path / "worker_1" / spice.LOG_NAME).read_text()


def test_bandgap_points_that_need_gmin_stepping_converge(tmp_path):
    # Without its nodesets each of these points fails its first Newton solve, one on a singular
    # matrix and one on an overflow in a resistor's behavioural source.
    points = [Point(f"s{seed}_c{code}", ("op",), ("v(t)",), alter=(("code", code),), seed=seed)
              for seed, code in [(2, 18), (1, 6)]]
    results = run_points(standin_deck(), points, workers=1, folder=tmp_path,
                         init_lines=["set ng_nomodcheck", "set norefvalue"])
    assert all(1.1 < vectors["v(t)"][0] < 1.3 for vectors in results.values())
    log = "".join((tmp_path / folder / spice.LOG_NAME).read_text() for folder in worker_folders(tmp_path))
    assert log.count("Dynamic gmin stepping completed") == 2
    assert "Warning: singular matrix" in log
    assert "out of range for" in log


# silent workers

def test_silent_point_is_ended_and_the_pool_goes_on(tmp_path):
    with Pool(case("spice_divider.cir"), workers=1, folder=tmp_path, poll_seconds=0.2, silent_polls=3) as pool:
        pool.run([divider("warm")])
        victim = pool.pids[1]

        hang = divider("hang", analysis=("shell sleep 60", "op"))
        with pytest.raises(SpiceError, match=r"point hang failed in worker 1: ngspice showed no progress "
                                             r"for 3 polls of 0\.2 s") as error:
            pool.run([hang, divider("next")])
        assert error.value.point == "hang"
        assert str(tmp_path / "worker_1" / spice.LOG_NAME) in str(error.value)
        assert "1 of 2 points were not run" in str(error.value)

        # the sleep went with the worker's process group
        for _ in range(50):
            if not live_members(victim):
                break
            time.sleep(0.1)
        assert live_members(victim) == []

        results = pool.run([divider("next", rtop=3e3)])
        assert results["next"]["v(out)"][0] == pytest.approx(0.5)
        assert pool.pids[1] != victim


def test_silent_deck_load_is_ended(tmp_path):
    # an empty endless loop in .spiceinit
    with pytest.raises(SpiceError, match=r"loading the deck failed in worker 1: ngspice showed no progress "
                                         r"for 3 polls of 0\.2 s") as error:
        run_points(case("spice_divider.cir"), [divider("a")], folder=tmp_path, init_lines=["while 1", "end"],
                   poll_seconds=0.2, silent_polls=3)
    assert error.value.point is None


def test_transient_that_reports_progress_is_not_ended(tmp_path):
    # With norefvalue ngspice prints nothing during the transient, and only its status
    # reports (about every 0.15 s) show progress.
    silence = 3 * 0.25
    point = Point("long", ("tran 1u 1.5 0 1u",), ("v(out)",))
    with Pool(case("spice_rc_sine.cir"), workers=1, folder=tmp_path, init_lines=["set norefvalue"],
              poll_seconds=0.25, silent_polls=3) as pool:
        pool.run([Point("warm", ("op",), ("v(out)",))])
        worker = pool.pids[1]
        start = time.monotonic()
        results = pool.run([point])
        elapsed = time.monotonic() - start
        assert pool.pids[1] == worker
    assert elapsed > 2 * silence
    assert len(results["long"]["v(out)"]) > 1_000_000
    assert "Reference value" not in (tmp_path / "worker_1" / spice.LOG_NAME).read_text()


@pytest.mark.parametrize("arguments, message", [
    ({"poll_seconds": 0}, "poll interval 0 is not a positive number of seconds"),
    ({"poll_seconds": -0.5}, "poll interval -0.5 is not"),
    ({"poll_seconds": float("nan")}, "poll interval nan is not"),
    ({"poll_seconds": float("inf")}, "poll interval inf is not"),
    ({"poll_seconds": "1"}, "poll interval '1' is not"),
    ({"poll_seconds": None}, "poll interval None is not"),
    ({"silent_polls": 0}, "silent poll count 0 is not a positive integer"),
    ({"silent_polls": -3}, "silent poll count -3 is not"),
    ({"silent_polls": 2.5}, "silent poll count 2.5 is not"),
    ({"silent_polls": "3"}, "silent poll count '3' is not"),
    ({"silent_polls": True}, "silent poll count True is not"),
])
def test_bad_poll_arguments_are_refused(tmp_path, arguments, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        run_points(case("spice_divider.cir"), [divider("a")], folder=tmp_path, **arguments)
    with pytest.raises(SpiceError, match=re.escape(message)):
        Pool(case("spice_divider.cir"), folder=tmp_path, **arguments)
    assert worker_folders(tmp_path) == []


def test_smallest_poll_arguments_are_taken(tmp_path):
    with Pool(case("spice_divider.cir"), folder=tmp_path, poll_seconds=1e-3, silent_polls=1) as pool:
        assert (pool.poll_seconds, pool.silent_polls) == (1e-3, 1)
    assert (spice.SILENT_POLLS * spice.POLL_SECONDS) >= 120


# SKY130 5 V nfet with mismatch

@pytest.fixture(scope="module")
def nfet_pool(tmp_path_factory):
    with Pool(nfet_deck(), workers=2, folder=tmp_path_factory.mktemp("nfet")) as pool:
        yield pool


@pytest.fixture(scope="module")
def nfet_samples(nfet_pool):
    results = nfet_pool.run([drain(f"seed_{seed}", seed) for seed in range(1, 7)])
    return {name: vectors["i(vd)"][0] for name, vectors in results.items()}


def test_same_seed_same_sample_and_seeds_differ(nfet_pool, nfet_samples):
    again = nfet_pool.run([drain(f"seed_{seed}", seed) for seed in range(6, 0, -1)])
    assert {name: vectors["i(vd)"][0] for name, vectors in again.items()} == nfet_samples
    assert len(set(nfet_samples.values())) == 6
    assert all(-2e-6 < current < -1e-7 for current in nfet_samples.values())


def test_alterparam_to_the_same_size_keeps_the_sample(nfet_pool, nfet_samples):
    results = nfet_pool.run([drain("same", 4, width=1.0, length=1.0), drain("longer", 4, length=2.0)])
    assert results["same"]["i(vd)"][0] == nfet_samples["seed_4"]
    assert results["longer"]["i(vd)"][0] != nfet_samples["seed_4"]


def test_out_of_bin_length_fails_the_sweep_and_the_worker_is_replaced(nfet_pool, nfet_samples):
    # the 5 V nfet bins cover 0.5 to 20.2 um, so 0.4 um finds no model
    before = nfet_pool.pids
    sweep = [drain("l_1", 1, length=1.0), drain("l_2", 2, length=2.0), drain("l_0p4", 3, length=0.4),
             drain("l_1_again", 4, length=1.0)]
    with pytest.raises(SpiceError, match="point l_0p4 failed") as error:
        nfet_pool.run(sweep)
    assert error.value.point == "l_0p4"
    assert any("could not find a valid modelname" in line for line in error.value.lines)
    assert any("l= 4.000000000000000e-01" in line for line in error.value.lines)

    # The failed worker is always replaced. A worker that was still busy with l_1_again when the
    # failure came in is stopped too, so one or both are new, depending on timing.
    results = nfet_pool.run([drain(f"seed_{seed}", seed) for seed in range(1, 7)])
    assert {name: vectors["i(vd)"][0] for name, vectors in results.items()} == nfet_samples
    assert 1 <= len(set(before.values()) - set(nfet_pool.pids.values())) <= 2


# every vector of a plot

def test_every_vector_of_the_plot_beside_those_asked_for(tmp_path):
    points = [Point("named", ("op",), ("v(out)",)), Point("every", ("op",), ("v(out)",), every_vector=True),
              Point("sweep", ("dc vs 0 2 1",), ("v(out)",), every_vector=True)]
    results = run_points(case("spice_divider.cir"), points, folder=tmp_path)
    assert set(results["named"]) == {"v(out)"}
    every = results["every"]
    assert set(every) == {"v(out)", "in", "out", "vs#branch"}
    # 1 V over 1k and 3k: 0.75 V at out and 0.25 mA into the source's plus end
    assert every["in"][0] == pytest.approx(1.0)
    assert every["out"][0] == pytest.approx(0.75) == every["v(out)"][0]
    assert every["vs#branch"][0] == pytest.approx(-0.25e-3)
    sweep = results["sweep"]
    assert sweep["out"] == pytest.approx([0.0, 0.75, 1.5])
    assert sweep["v-sweep"] == pytest.approx([0.0, 1.0, 2.0])
