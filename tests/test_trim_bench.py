import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kunrefsizer import benches, mos
from kunrefsizer.benches import BenchError
from kunrefsizer.kit import load_kit

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
HEADER = CASES / "bench_header.spice"
# the same with the switch of the kit's mismatch section, as the trim bench gets it for a sample
SAMPLE_HEADER = CASES / "bench_header_sample.spice"
VDD = 3.3
NORMAL = {"vref": 1.2305, "xdut.pb": 2.1, "xdut.nb": 0.84, benches.STARTUP_NODE: 0.002}


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class SimpleArguments:
    def __init__(self, netlist, folder, header=SAMPLE_HEADER):
        self.header, self.netlist, self.dir = str(header), str(netlist), str(folder)


def run_bench(netlist, folder, capsys, header=SAMPLE_HEADER):
    code = benches.main(["trim", "--header", str(header), "--netlist", str(netlist), "--dir", str(folder)])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, err


# the deck and the code

def test_deck_drives_every_trim_pin_from_its_own_source_at_code_16(tmp_path):
    inputs = benches.Inputs(HEADER, CASES / "bench_divider.spice", tmp_path, VDD, 27.0)
    deck = benches.block_deck(inputs, "trim").splitlines()
    assert "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 bandgap" in deck
    assert [line for line in deck if line.startswith("Vtrim")] == [
        "Vtrim0 trim0 0 dc 0", "Vtrim1 trim1 0 dc 0", "Vtrim2 trim2 0 dc 0", "Vtrim3 trim3 0 dc 0",
        "Vtrim4 trim4 0 dc {vdd}"]
    assert "VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in deck
    assert deck[-1] == ".end" and ".nodeset" not in "\n".join(deck)


@pytest.mark.parametrize("code, high", [(16, {4}), (15, {0, 1, 2, 3}), (1, {0}), (0, set()), (31, {0, 1, 2, 3, 4})])
def test_code_sets_its_bits_with_trim4_the_msb(code, high):
    assert benches.code_commands(code, VDD) == tuple(
        f"alter vtrim{bit} dc {3.3 if bit in high else 0:g}" for bit in range(5))


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, "16", None])
def test_code_outside_0_to_31_is_refused(code):
    with pytest.raises(BenchError, match="is not a whole number from 0 to 31"):
        benches.code_commands(code, VDD)


def test_nodeset_worker_gets_a_line_for_every_node_before_the_end(tmp_path):
    inputs = benches.Inputs(HEADER, CASES / "bench_divider.spice", tmp_path, VDD, 27.0)
    nodes = {f"xdut.n{index}": index / 10 for index in range(10)}
    with benches.Simulator(benches.block_deck(inputs, "trim"), tmp_path / "trim") as simulator:
        with simulator.seeded(nodes, "from_1") as seeded:
            lines = seeded.text.splitlines()
    assert seeded.folder == tmp_path / "trim_from_1"
    assert lines[-1] == ".end" and lines[-2].startswith(".nodeset") and lines[-3].startswith(".nodeset")
    assert lines[-3] == ".nodeset " + " ".join(f"v(xdut.n{index})={index / 10:g}" for index in range(8))


# the check of every node

@pytest.mark.parametrize("node, value, fault", [
    ("xdut.pb", -0.3 + 1e-6, None), ("xdut.pb", -0.3 - 1e-6, "xdut.pb at -0.300001 V, outside -0.3 to 3.6 V"),
    ("vref", VDD + 0.3 - 1e-6, None), ("vref", VDD + 0.3 + 1e-6, "vref at 3.600001 V, outside -0.3 to 3.6 V"),
    (benches.STARTUP_NODE, 0.1 - 1e-6, None),
    (benches.STARTUP_NODE, 0.1 + 1e-6, "the start-up is on (xdut.xstart.st at 0.100001 V, above 0.1 V)"),
    ("xdut.nb", math.nan, "xdut.nb at nan V"), ("xdut.nb", math.inf, "xdut.nb at inf V"),
])
def test_node_just_inside_and_just_past_each_bound(node, value, fault):
    faults = benches.node_faults(dict(NORMAL, **{node: value}), VDD)
    assert faults == ([] if fault is None else [fault])


def test_rails_follow_the_supply():
    assert benches.node_faults(dict(NORMAL, vref=2.9), 2.7) == []
    assert benches.node_faults(dict(NORMAL, vref=3.1), 2.7) == ["vref at 3.1 V, outside -0.3 to 3 V"]


@pytest.mark.parametrize("order", [("xdut.pb", "xdut.nb"), ("xdut.nb", "xdut.pb")])
def test_node_furthest_past_a_rail_is_named_first_in_either_order(order):
    planted = {"xdut.pb": -0.77, "xdut.nb": 3.9}
    nodes = dict(NORMAL)
    for name in order:
        nodes[name] = planted[name]
    assert benches.node_faults(nodes, VDD) == ["xdut.pb at -0.77 V, outside -0.3 to 3.6 V",
                                               "xdut.nb at 3.9 V, outside -0.3 to 3.6 V"]


@pytest.mark.parametrize("missing", ["vref", benches.STARTUP_NODE])
def test_point_without_a_checked_node_fails(missing):
    nodes = dict(NORMAL)
    del nodes[missing]
    with pytest.raises(BenchError, match=f"has no node {missing}, so it cannot be checked"):
        benches.node_faults(nodes, VDD)


NETLIST = """* a block with kit devices that hold thermal nodes
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xpnp x en VSS bandgap_pnp_array
xdiv VREF t VSS bandgap_divider
xstart VDD VREF pb nb x comp VSS bandgap_startup
.ends
.subckt bandgap_pnp_array E1 EN VSS
XQ1 E1 E1 VSS VSS npn13G2 Nx=1
XQN1 EN EN VSS VSS npn13G2 Nx=1
.ends
.subckt bandgap_divider VREF T VSS
XRDT_1 VREF T VSS rppd w=0.5e-6 l=14.67e-6 m=1 b=0
.ends
.subckt bandgap_startup VDD VREF PB NB X COMP VSS
XMSS st VREF VSS VSS sg13_hv_nmos w=4u l=1.5u ng=1 m=1
.ends
"""


def test_thermal_nodes_of_the_kit_devices_are_found_and_the_divider_tap_is_not():
    thermal = benches.thermal_nodes(NETLIST)
    assert thermal == {"xdut.xpnp.xq1.t", "xdut.xpnp.xqn1.t", "xdut.xdiv.xrdt_1.dt"}
    vectors = {"vref": 1.2, "xdut.t": 1.0, "xdut.xpnp.xq1.t": 0.4, "xdut.xdiv.xrdt_1.dt": 0.01,
               "xdut.xstart.st": 0.001, "xdut.xpnp.xq1.s1": 0.0, "vdd": 3.3, "vdd#branch": -1e-5,
               "n.xdut.xdiv.xrdt_1.nr1#i1": 1e-6, "temp-sweep": 27.0}
    assert set(benches.block_nodes(vectors, thermal)) == {"vref", "xdut.t", "xdut.xstart.st", "xdut.xpnp.xq1.s1"}


def test_a_cell_that_places_itself_fails():
    text = ".subckt bandgap A\nxloop A bandgap_loop\n.ends\n.subckt bandgap_loop A\nxagain A bandgap_loop\n.ends\n"
    with pytest.raises(BenchError, match="places itself"):
        benches.thermal_nodes(text)


@pytest.mark.parametrize("line, seed", [(".option seed=1 ", 1), (".options reltol=1e-4 seed=40", 40),
                                        ("* no seed", None)])
def test_seed_of_the_header(tmp_path, line, seed):
    assert benches.header_seed(write(tmp_path, "header.spice", f"* tt\n{line}\n.temp 27\n")) == seed


@pytest.mark.parametrize("lines, seed", [
    ((".lib /kit/cornerMOShv.lib mos_tt_mismatch", ".option seed=7"), 7),
    ((".lib /kit/sky130.lib.spice tt_mm", ".option seed=7"), 7),
    ((".param MC_MM_SWITCH=1", ".option seed=7"), 7),
    ((".param MC_MM_SWITCH=0", ".option seed=1"), None),
    ((".lib /kit/sky130.lib.spice tt", ".option seed=1"), None),
])
def test_seed_names_a_sample_only_with_mismatch_models(tmp_path, lines, seed):
    assert benches.sample_seed(write(tmp_path, "header.spice", "\n".join(["* tt", *lines, ".temp 27"]) + "\n")) == seed


def test_garbled_seed_fails(tmp_path):
    with pytest.raises(BenchError, match="sets the seed to 'x1', which is not a whole number"):
        benches.header_seed(write(tmp_path, "header.spice", "* tt\n.option seed=x1\n"))


def solution(code, temp_c, vref=1.2305):
    return benches.Solution(code, temp_c, vref, 7.6e-6, dict(NORMAL, vref=vref), [])


@pytest.mark.parametrize("reverse", [False, True])
def test_retry_starts_from_the_nearest_code_at_27_c_in_either_order(reverse):
    sample = benches.Sample(simulator=None, vdd=VDD)
    good = [solution(12, 27.0), solution(15, 27.0), solution(16, 125.0), solution(19, 27.0)]
    sample.good = good[::-1] if reverse else good
    assert (sample.start_from(16, 27.0).code, sample.start_from(16, 27.0).temp_c) == (15, 27.0)
    assert sample.start_from(18, 60.0).code == 19
    sample.good = [solution(16, 60.0), solution(16, -40.0)][::-1 if reverse else 1]
    assert sample.start_from(16, 50.0).temp_c == 60.0


def test_steppings_are_counted_from_the_log():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
             "Note: Starting source stepping", "Note: Source stepping completed", "Note: Dynamic gmin stepping completed",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    assert benches.stepping_runs(lines) == 3
    assert benches.stepping_runs(lines[-2:]) == 0


# planted cases on stand-in cells

def test_stand_in_code_16_against_a_hand_value_and_the_counts(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_vref_high.spice", tmp_path, capsys)
    assert code == 0, err
    # 1.35 V at code 16, outside the window: solved again from code 15 and kept for the row to judge
    assert values == {"vref_mid": pytest.approx(1.35, abs=1e-9), "points": 3, "fallbacks": 0, "retries": 1}
    assert "VREF 1.35 V, outside 1.15 to 1.3 V; solving it again from the solution of code 15 at 27 C" in err


def test_alter_moves_the_code_on_one_load(tmp_path):
    inputs = benches.inputs_from(SimpleArguments(CASES / "trim_pb_below_vss.spice", tmp_path))
    with benches.Sample.load(inputs, tmp_path / "trim", "trim") as sample:
        # 4 mV a code from 1.2305 V at code 16 (TRIM4 alone); code 1 is TRIM0 alone
        assert sample.point(15, 27.0).vref == pytest.approx(1.2345, abs=1e-9)
        assert sample.point(1, 27.0).vref == pytest.approx(1.2905, abs=1e-9)
        assert sample.point(17, -40.0).vref == pytest.approx(1.2265, abs=1e-9)
        assert sample.point(17, -40.0).temp_c == -40.0
    assert sample.points == 4
    assert len(list((tmp_path / "trim").glob("worker_*"))) == 1


def test_in_window_point_with_pb_below_vss_persists_and_fails_naming_the_node(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_pb_below_vss.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    assert ("trim: error: code 16 at 27 C, seed 1: xdut.pb at -0.77 V, outside -0.3 to 3.6 V, also when solved "
            "again from the solution of code 15 at 27 C as nodeset") in err


def test_header_without_mismatch_names_no_sample(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_pb_below_vss.spice", tmp_path, capsys, header=HEADER)
    assert code == 1 and values == {}
    assert "trim: error: code 16 at 27 C: xdut.pb at -0.77 V" in err
    assert "seed" not in err


def test_in_window_point_with_pb_below_vss_is_mended_from_a_neighbouring_code(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_pb_bistable.spice", tmp_path, capsys)
    assert code == 0, err
    # from scratch PB falls to -0.77 V with VREF 13.1 mV high; from code 15's PB of 2.42 V it stays at 2.1 V
    assert "xdut.pb at -0.77 V" in err
    assert values == {"vref_mid": pytest.approx(1.2305, abs=1e-6), "points": 3, "fallbacks": 0, "retries": 1}
    deck = (tmp_path / "ngspice_trim_from_1" / "deck.sp").read_text()
    assert ".nodeset" in deck and "v(xdut.pb)=2.42" in deck


def test_point_without_a_solution_is_tried_again_and_fails_naming_the_sample_and_code(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_no_solution.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    first = tmp_path / "ngspice_trim"
    assert (f"trim: error: code 16 at 27 C, seed 1: ngspice found no operating point (see {first}), "
            "and again when solved from the solution of code 15 at 27 C as nodeset") in err


def test_point_that_newton_misses_is_mended_from_a_neighbouring_code(tmp_path, capsys):
    code, values, err = run_bench(CASES / "trim_newton_fails.spice", tmp_path, capsys)
    assert code == 0, err
    # the first point starts dynamic gmin, true gmin and source stepping, and each fails
    assert values == {"vref_mid": pytest.approx(1.2305, abs=1e-6), "points": 3, "fallbacks": 3, "retries": 1}
    log = (tmp_path / "ngspice_trim_from_1" / "worker_1" / "ngspice.log").read_text()
    assert "stepping" not in log


def test_sample_without_any_good_solution_fails(tmp_path):
    text = (CASES / "trim_pb_below_vss.spice").read_text().replace("abs(v(code,VSS) - 1.6) < 0.05 ? -0.77", "1 ? -0.77")
    inputs = benches.inputs_from(SimpleArguments(write(tmp_path, "stuck.spice", text), tmp_path))
    with benches.Sample.load(inputs, tmp_path / "trim", "trim") as sample:
        with pytest.raises(BenchError, match=r"code 16 at 27 C, seed 1: no good solution of the sample to start again "
                                             r"from \(code 15: xdut.pb at -0.77 V.*; code 17: xdut.pb at -0.77 V.*; "
                                             r"the supply ramp: xdut.pb at -0.77 V"):
            sample.solve(16, 27.0)
    assert sample.points == 4 and sample.retries == 0


@pytest.mark.parametrize("header, netlist, message", [
    (CASES / "missing.spice", CASES / "trim_vref_high.spice", "does not exist"),
    (CASES / "bench_header_garbled.spice", CASES / "trim_vref_high.spice", "'three', which is not a number"),
    (HEADER, CASES / "bench_no_top.spice", "has no .subckt bandgap"),
    (HEADER, CASES / "bench_no_ends.spice", "without its .ends"),
    (HEADER, CASES / "bench_unknown_cell.spice", "could not load the bench"),
    (HEADER, CASES / "bench_rc.spice", "has no node xdut.xstart.st"),
])
def test_bad_inputs_fail_with_a_message(tmp_path, capsys, header, netlist, message):
    code, values, err = run_bench(netlist, tmp_path, capsys, header)
    assert code == 1 and values == {}
    assert [line for line in err.splitlines() if line.startswith("trim: error: ")] and message in err


# the committed SG13G2 block with the kit's mismatch

SG13G2_CELLS = ROOT / "cells" / "sg13g2" / "bandgap.spice"


# process, passive corner, temperature and supply of the corners of signoff/bandgap_sg13g2.limits.toml
SG13G2_CORNERS = {"tt": ("tt", "typ", 27, 3.3), "slow_cold": ("ss", "wcs", -40, 2.7)}


def sg13g2_header(folder, seed, corner="tt"):
    """A sample's header, line for line as signoff 1.6c writes it for SG13G2."""
    process, passive, temp, vdd = SG13G2_CORNERS[corner]
    models = load_kit("sg13g2").pdk_path("libs.tech/ngspice/models")
    lines = [f"* {corner} sample {seed}",
             *(f".lib {models / library} {section}" for library, section in (
                 ("cornerMOSlv.lib", f"mos_{process}_mismatch"), ("cornerMOShv.lib", f"mos_{process}_mismatch"),
                 ("cornerRES.lib", f"res_{passive}_mismatch"), ("cornerCAP.lib", f"cap_{passive}_mismatch"),
                 ("cornerHBT.lib", f"hbt_{passive}_mismatch"),
                 ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"))),
             f".include {models / 'sg13g2_bondpad.lib'}",
             f".option seed={seed} ", f".temp {temp}", f".param vdd={vdd}"]
    return write(folder, f"header_{corner}_{seed}.spice", "\n".join(lines) + "\n")


@pytest.fixture
def sg13g2_init(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(mos.init_lines(load_kit("sg13g2"))) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def trim_runs(folder, seeds, at_once=2, corner="tt"):
    """The trim command once for each seed, at_once at a time, as signoff runs it."""
    results = []
    for start in range(0, len(seeds), at_once):
        started = []
        for index, seed in enumerate(seeds[start:start + at_once], start):
            header = sg13g2_header(folder, seed, corner)
            command = [sys.executable, "-m", "kunrefsizer.benches", "trim", "--header", str(header), "--netlist",
                       str(SG13G2_CELLS), "--dir", str(folder / f"run_{index}")]
            started.append(subprocess.Popen(command, cwd=ROOT, env=os.environ, stdout=subprocess.PIPE,
                                            stderr=subprocess.PIPE, text=True))
        for process in started:
            out, err = process.communicate()
            assert process.returncode == 0, err
            results.append({name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())})
    return results


def test_one_seed_gives_one_vref_and_forty_seeds_forty(tmp_path, sg13g2_init):
    seeds = list(range(1, 41))
    results = trim_runs(tmp_path, [seeds[0]] + seeds)
    assert results[0]["vref_mid"] == results[1]["vref_mid"]
    values = [result["vref_mid"] for result in results[1:]]
    assert len(set(values)) == 40
    assert all(1.1 < value < 1.35 for value in values)
    assert all(result["points"] >= 1 and result["retries"] <= 1 for result in results)


def test_alter_keeps_the_sample_and_a_nodeset_worker_draws_it_again(tmp_path, sg13g2_init):
    inputs = benches.Inputs(sg13g2_header(tmp_path, 5), SG13G2_CELLS, tmp_path, VDD, 27.0)
    with benches.Sample.load(inputs, tmp_path / "trim", "trim") as sample:
        first = sample.solve(16, 27.0)
        other = sample.solve(15, 27.0)
        again = sample.solve(16, 27.0)
        with sample.simulator.seeded(other.nodes, "from_15") as seeded:
            seeded_vref = sample.point(16, 27.0, seeded).vref
        # a second simulation of the same point: the end of a supply ramp in a transient
        ramp = sample.ramp(16, 27.0)
    assert first.vref == again.vref
    # VREF falls as the code rises, by about 0.3 % a step
    assert 0.001 < (other.vref - first.vref) / first.vref < 0.005
    # within ngspice's 1 uV node tolerance; samples differ by millivolts
    assert seeded_vref == pytest.approx(first.vref, abs=1e-6)
    assert ramp.vref == pytest.approx(first.vref, abs=1e-5)
    assert first.faults == other.faults == ramp.faults == []


def test_sample_whose_operating_point_needs_the_retry(tmp_path, sg13g2_init):
    # Seed 13 at slow_cold finds no operating point at code 16 from scratch and converges from
    # code 15's solution as nodeset. A change of the block can move the trouble to another seed
    # (seed 35 at tt needed it before the pair was sized from the extracted A_VT).
    result, = trim_runs(tmp_path, [13], corner="slow_cold")
    assert result["retries"] == 1 and result["points"] == 3
    assert 1.15 < result["vref_mid"] < 1.30


def test_sky130_sample_is_drawn_again_by_a_nodeset_worker(tmp_path):
    kit = load_kit("sky130")
    header = write(tmp_path, "header.spice", "\n".join(["* tt sample 3", *kit.model_lines("tt", mismatch=True),
                                                        ".option seed=3", ".temp -40", ".param vdd=2.7"]) + "\n")
    inputs = benches.Inputs(header, ROOT / "cells" / "sky130" / "bandgap.spice", tmp_path, 2.7, -40.0)
    with benches.Sample.load(inputs, tmp_path / "trim", "trim") as sample:
        first = sample.solve(16, 27.0)
        with sample.simulator.seeded(first.nodes, "from_16") as seeded:
            again = sample.point(16, 27.0, seeded)
    assert first.faults == again.faults == []
    assert again.vref == pytest.approx(first.vref, abs=1e-6)
    assert first.temp_c == 27.0 and 1.2 < first.vref < 1.26
