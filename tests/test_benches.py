import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kunrefsizer import benches, core, spice
from kunrefsizer.benches import BenchError

CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "bench_header.spice"
VDD = 3.3
NORMAL = {"xdut.pb": 2.1, "xdut.nb": 0.84, benches.STARTUP_NODE: 0.002}


def curve(temp):
    """A smooth VREF(T) with its top near 10 C."""
    return 1.2264 - 2e-7 * (temp - 10.0) ** 2


def sweep_temps(command):
    """The temperatures that ngspice simulates for 'dc temp START STOP STEP': whole steps up to STOP."""
    start, stop, step = (float(word) for word in command.split()[2:5])
    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    return [start + index * step for index in range(count)]


class FakeSimulator:
    """Stands in for ngspice: VREF follows curve and the other nodes sit at NORMAL, with planted
    values, failures and recovered errors.

    A planted value is VREF alone or a dict of nodes. swept holds the values of the two sweeps,
    alone those of a point solved on its own from scratch, and again those of a point solved in
    the worker that starts from a nodeset.
    """

    def __init__(self, swept=None, alone=None, again=None, failing=(), troubled=(), unloaded=False):
        self.swept = swept or {}
        self.alone = alone or {}
        self.again = again or {}
        self.failing = set(failing)
        self.troubled = set(troubled)
        self.unloaded = unloaded
        self.folder = Path("fake")
        self.runs = []
        self.nodesets = []
        self.seeded_from = None

    def seeded(self, nodes, label):
        self.nodesets.append(dict(nodes))
        other = FakeSimulator(self.swept, self.alone, self.again, self.failing, self.troubled)
        other.runs = self.runs
        other.seeded_from = nodes
        return other

    def close(self):
        pass

    def run(self, point):
        command = point.analysis[-1]
        temps = sweep_temps(command)
        if self.unloaded:
            raise spice.SpiceError("loading the deck failed in worker 1", point=None)
        if point.name in ("down", "up"):
            kind, planted = point.name, self.swept
        else:
            kind, planted = ("again", self.again) if self.seeded_from else ("alone", self.alone)
        self.runs.append(kind if kind in ("down", "up") else (kind, round(temps[0], 3)))
        if kind in self.failing or kind != point.name and (kind, round(temps[0], 3)) in self.failing:
            raise spice.SpiceError(f"point {point.name} failed in worker 1: planted", point=point.name)
        nodes = []
        for temp in temps:
            value = planted.get(round(temp, 3), curve(temp))
            nodes.append({**NORMAL, "vref": curve(temp), **(value if isinstance(value, dict) else {"vref": value})})
        vectors = {name: np.array([one[name] for one in nodes]) for name in nodes[0]}
        vectors.update({"temp-sweep": np.array(temps), "v(vref)": vectors["vref"],
                        "i(vdd)": np.full(len(temps), -7.6e-6)})
        return vectors

    def lines(self, name):
        return []

    def errors(self, name):
        return ["Error: 7.73142e+167, 2 out of range for ^"] if name in self.troubled else []


def measure(simulator, seed=None):
    return benches.measure_sweep(benches.Sample(simulator, VDD, seed=seed, bench="temp_sweep"))


HALVES = core.sweeps_from(27.0, -40.0, 125.0)
DOWN = [round(temp, 3) for temp in HALVES[0][1]]
UP = [round(temp, 3) for temp in HALVES[1][1]]
COLD = DOWN[2]  # 17.429 C


def value_at(sweep, temp):
    return float(sweep.vref[np.argmin(np.abs(sweep.temps_c - temp))])


# temp_sweep: the sweep, the re-solve and the ends

def test_clean_sweep_keeps_every_point_and_solves_nothing_again():
    simulator = FakeSimulator()
    sweep = measure(simulator)
    assert simulator.runs == ["down", "up"]
    assert sweep.temps_c.size == len(DOWN) + len(UP) - 1
    assert sweep.temps_c[0] == pytest.approx(-40.0) and sweep.temps_c[-1] == pytest.approx(125.0)
    assert np.all(np.diff(sweep.temps_c) > 0)
    assert sweep.vref == pytest.approx([curve(temp) for temp in sweep.temps_c])
    assert sweep.idd == pytest.approx(np.full(sweep.temps_c.size, 7.6e-6))
    assert sweep.resolved == []


def test_out_of_range_point_mended_from_the_27_c_solution():
    simulator = FakeSimulator(swept={COLD: -0.90})
    sweep = measure(simulator)
    assert simulator.runs == ["down", "up", ("again", COLD)]
    assert value_at(sweep, COLD) == pytest.approx(curve(COLD))
    assert [(round(temp, 3), before) for temp, before, _ in sweep.resolved] == [(COLD, -0.90)]
    assert simulator.nodesets == [dict(NORMAL, vref=pytest.approx(curve(27.0)))]


def test_out_of_range_point_that_persists_fails_naming_its_temperature_and_node():
    simulator = FakeSimulator(swept={COLD: -0.90}, again={COLD: -0.90})
    with pytest.raises(BenchError, match=r"still fail when solved again: code 16 at 17.4286 C: vref at -0.9 V, "
                                         r"outside -0.3 to 3.6 V, also when solved again from the solution of "
                                         r"code 16 at 27 C as nodeset"):
        measure(simulator)


def test_in_window_point_with_pb_below_vss_is_caught():
    # VREF 13 mV high but inside the window, with PB and NB on a spurious branch
    spurious = {"vref": 1.2436, "xdut.pb": -0.77, "xdut.nb": 1.89}
    with pytest.raises(BenchError, match=r"code 16 at 12.6429 C, seed 7: xdut.pb at -0.77 V, outside -0.3 to 3.6 V"):
        measure(FakeSimulator(swept={DOWN[3]: spurious}, again={DOWN[3]: spurious}), seed=7)
    simulator = FakeSimulator(swept={temp: spurious for temp in DOWN[3:]})
    sweep = measure(simulator)
    assert value_at(sweep, -40.0) == pytest.approx(curve(-40.0))
    assert len(sweep.resolved) == len(DOWN) - 3
    assert simulator.nodesets == [dict(NORMAL, vref=pytest.approx(curve(27.0)))]


def test_point_with_the_start_up_on_is_solved_again():
    simulator = FakeSimulator(swept={UP[4]: {"vref": 0.72, benches.STARTUP_NODE: 2.9}})
    sweep = measure(simulator)
    assert simulator.runs == ["down", "up", ("again", UP[4])]
    assert value_at(sweep, UP[4]) == pytest.approx(curve(UP[4]))


def test_a_persisting_point_is_named_beside_mended_ones():
    simulator = FakeSimulator(swept={COLD: -0.90, DOWN[3]: -0.90, 90.7: 1e5}, again={DOWN[3]: -0.95})
    with pytest.raises(BenchError) as caught:
        measure(simulator)
    assert "12.6429 C" in str(caught.value)
    assert "17.4286" not in str(caught.value) and "90.7" not in str(caught.value)


@pytest.mark.parametrize("value, again", [
    (1.15 + 1e-6, False), (1.15 - 1e-6, True), (1.30 - 1e-6, False), (1.30 + 1e-6, True), (0.7160, True),
    (0.0, True), (math.nan, True),
])
def test_vref_outside_the_window_is_solved_again(value, again):
    simulator = FakeSimulator(swept={UP[5]: value})
    sweep = measure(simulator)
    assert (("again", UP[5]) in simulator.runs) == again
    assert value_at(sweep, UP[5]) == pytest.approx(curve(UP[5]) if again else value)


@pytest.mark.parametrize("value, fails", [
    (-0.3 + 1e-6, False), (-0.3 - 1e-6, True), (VDD + 0.3 - 1e-6, False), (VDD + 0.3 + 1e-6, True),
    (1.35, False), (math.nan, True),
])
def test_re_solved_vref_outside_the_window_is_kept_and_past_a_rail_fails(value, fails):
    simulator = FakeSimulator(swept={UP[5]: 0.7160}, again={UP[5]: value})
    if fails:
        with pytest.raises(BenchError, match="still fail when solved again: code 16 at 51.5 C: vref at"):
            measure(simulator)
    else:
        sweep = measure(simulator)
        assert value_at(sweep, UP[5]) == pytest.approx(value)
        assert [after for _, _, after in sweep.resolved] == [pytest.approx(value)]


def test_failed_sweep_has_every_temperature_solved_on_its_own():
    simulator = FakeSimulator(failing={"up"})
    sweep = measure(simulator)
    assert simulator.runs.count("up") == 1
    assert [run for run in simulator.runs if run[0] == "alone"] == [("alone", temp) for temp in sorted(UP)]
    assert sweep.vref == pytest.approx([curve(temp) for temp in sweep.temps_c])


def test_sweep_with_a_recovered_error_has_every_temperature_solved_on_its_own():
    simulator = FakeSimulator(swept={DOWN[11]: 0.1246}, troubled={"down"})
    sweep = measure(simulator)
    assert len([run for run in simulator.runs if run[0] == "alone"]) == len(DOWN)
    assert value_at(sweep, DOWN[11]) == pytest.approx(curve(DOWN[11]))


def test_point_that_ngspice_cannot_solve_is_tried_from_the_27_c_solution():
    simulator = FakeSimulator(failing={"down", ("alone", -40.0)})
    sweep = measure(simulator)
    assert simulator.runs[-1] == ("again", -40.0)
    assert [(round(temp, 3), before) for temp, before, _ in sweep.resolved] == [(-40.0, None)]


def test_point_that_ngspice_fails_again_is_named():
    simulator = FakeSimulator(failing={"down", ("alone", -40.0), ("again", -40.0)})
    with pytest.raises(BenchError, match=r"still fail when solved again: code 16 at -40 C: ngspice found no "
                                         r"operating point .*, and again when solved from the solution of code 16 "
                                         r"at 27 C as nodeset"):
        measure(simulator)


def test_bad_27_c_point_starts_again_from_a_good_neighbour():
    spurious = {"vref": 1.2436, "xdut.pb": -0.77}
    simulator = FakeSimulator(swept={27.0: spurious})
    sweep = measure(simulator)
    assert value_at(sweep, 27.0) == pytest.approx(curve(27.0))
    assert simulator.nodesets[0]["vref"] == pytest.approx(curve(DOWN[1]))


def test_deck_that_does_not_load_stops_at_once():
    simulator = FakeSimulator(unloaded=True)
    with pytest.raises(BenchError, match="could not load the bench"):
        measure(simulator)
    assert simulator.runs == []


def test_halves_that_start_from_different_solutions_fail():
    class Split(FakeSimulator):
        def run(self, point):
            vectors = super().run(point)
            if point.name == "up":
                vectors["v(vref)"] = vectors["v(vref)"] + 1e-3
            return vectors

    with pytest.raises(BenchError, match="different solutions at 27 C"):
        measure(Split())


def test_sweep_at_other_temperatures_than_meant_fails():
    class Shifted(FakeSimulator):
        def run(self, point):
            vectors = super().run(point)
            vectors["temp-sweep"] = vectors["temp-sweep"] + 0.5
            return vectors

    with pytest.raises(BenchError, match="were meant"):
        measure(Shifted())


def test_ends_are_found_and_a_missing_end_is_named():
    benches.check_ends(sweep_temps(HALVES[0][0]) + sweep_temps(HALVES[1][0]))
    # 98 C in steps of 5 C ends at 122 C
    with pytest.raises(BenchError, match=r"did not simulate 125 C; it reached -40 to 122 C"):
        benches.check_ends(sweep_temps(HALVES[0][0]) + sweep_temps("dc temp 27 125 5"))
    with pytest.raises(BenchError, match=r"did not simulate -40 C and 125 C"):
        benches.check_ends(sweep_temps("dc temp 27 -40 -5") + sweep_temps("dc temp 27 125 5"))
    with pytest.raises(BenchError, match="reached nothing"):
        benches.check_ends([])


def test_plan_whose_step_does_not_divide_the_range_fails(monkeypatch):
    halves = [("dc temp 27 -40 -5", sweep_temps("dc temp 27 -40 -5")), ("dc temp 27 125 5", sweep_temps("dc temp 27 125 5"))]
    monkeypatch.setattr(core, "sweeps_from", lambda *args: halves)
    with pytest.raises(BenchError, match=r"did not simulate -40 C and 125 C; it reached -38 to 122 C"):
        measure(FakeSimulator())


# box TC

def test_box_tc_against_a_hand_calculation():
    # (1.2264 - 1.2230) / (1.2260 * 165) * 1e6 = 16.8076 ppm/C
    sweep = benches.Sweep(np.array([-40.0, 27.0, 60.0, 125.0]), np.array([1.2250, 1.2260, 1.2264, 1.2230]),
                          np.zeros(4), [])
    assert sweep.vref_27 == 1.2260
    assert sweep.tc_ppm == pytest.approx(16.8076, abs=1e-4)


def test_box_tc_takes_the_extremes_in_either_order():
    temps = np.array([-40.0, 27.0, 125.0])
    rising = benches.Sweep(temps, np.array([1.2230, 1.2260, 1.2264]), np.zeros(3), [])
    falling = benches.Sweep(temps, np.array([1.2264, 1.2260, 1.2230]), np.zeros(3), [])
    assert rising.tc_ppm == pytest.approx(falling.tc_ppm) == pytest.approx(0.0034 / (1.2260 * 165) * 1e6)


def test_box_tc_without_27_c_fails():
    sweep = benches.Sweep(np.array([-40.0, 30.0, 125.0]), np.array([1.2, 1.2, 1.2]), np.zeros(3), [])
    with pytest.raises(BenchError, match="no point was simulated at 27 C"):
        sweep.tc_ppm


# startup: settling, final window and the zero-current rule

TIMES = np.linspace(0.0, 50e-6, 50001)


def step_wave(offset, until_s, final=1.2):
    """final * (1 + offset) up to until_s, then final."""
    return np.where(TIMES <= until_s, final * (1 + offset), final)


def test_settling_of_an_exponential_against_a_hand_calculation():
    tau = 2e-6
    vref = 1.2 * (1 - np.exp(-TIMES / tau))
    # within 0.5 % of 1.2 V from tau ln(200) = 10.597 us
    assert benches.settling(TIMES, vref, 0.0).t_start_us == pytest.approx(10.5966, abs=2e-3)
    assert benches.settling(TIMES, vref, 10e-6).t_start_us == pytest.approx(0.5966, abs=2e-3)


@pytest.mark.parametrize("offset, expected", [(0.0049, 0.0), (-0.0049, 0.0), (0.0051, 20.0), (-0.0051, 20.0)])
def test_settling_band_just_inside_and_just_past(offset, expected):
    result = benches.settling(TIMES, step_wave(offset, 30e-6), 10e-6)
    assert result.t_start_us == pytest.approx(expected, abs=2e-3)
    assert result.why == ""


@pytest.mark.parametrize("final, whole", [(1.1501, False), (1.1499, True), (1.2999, False), (1.3001, True)])
def test_final_vref_window(final, whole):
    result = benches.settling(TIMES, step_wave(0.02, 15e-6, final), 10e-6)
    if whole:
        assert result.t_start_us == pytest.approx(50.0) and "outside 1.15 to 1.3 V" in result.why
    else:
        assert result.t_start_us == pytest.approx(5.0, abs=2e-3) and result.why == ""


@pytest.mark.parametrize("current, whole", [(9.99e-9, False), (-9.99e-9, False), (10e-9, True), (10.01e-9, True),
                                            (-10.01e-9, True)])
def test_zero_current_rule(current, whole):
    idd = np.full(TIMES.size, 7.6e-6)
    idd[0] = current
    result = benches.zero_state_settling(TIMES, step_wave(0.02, 15e-6), idd)
    assert result.t_start_us == pytest.approx(50.0 if whole else 15.0, abs=2e-3)
    assert ("did not start without current" in result.why) == whole


@pytest.mark.parametrize("times, vref, message", [
    (TIMES[:1], np.array([1.2]), "1 time points"),
    (TIMES, np.where(TIMES > 20e-6, math.nan, 1.2), "not finite"),
    (TIMES[::-1], np.full(TIMES.size, 1.2), "do not rise"),
    (TIMES, np.full(10, 1.2), "10 VREF points"),
])
def test_garbled_waveform_fails(times, vref, message):
    with pytest.raises(BenchError, match=message):
        benches.settling(times, vref, 0.0)


# inputs from signoff

def arguments(header=HEADER, netlist=CASES / "bench_divider.spice", folder="unused"):
    return SimpleNamespace(header=header and str(header), netlist=netlist and str(netlist),
                           dir=folder and str(folder))


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def test_inputs_are_read():
    inputs = benches.inputs_from(arguments())
    assert (inputs.vdd, inputs.temp_c) == (3.3, 27.0)


@pytest.mark.parametrize("header, message", [
    ("missing.spice", "does not exist"),
    ("bench_header_garbled.spice", "vdd in .* is 'three', which is not a number"),
    ("bench_header_no_temp.spice", "no line '.temp CELSIUS'"),
])
def test_bad_header_fails(header, message):
    with pytest.raises(BenchError, match=message):
        benches.inputs_from(arguments(header=CASES / header))


def test_empty_header_or_one_without_vdd_fails(tmp_path):
    with pytest.raises(BenchError, match="is empty"):
        benches.inputs_from(arguments(header=write(tmp_path, "empty.spice", "\n")))
    with pytest.raises(BenchError, match="no line '.param vdd=VOLTS'"):
        benches.inputs_from(arguments(header=write(tmp_path, "novdd.spice", "* tt\n.temp 27\n")))
    with pytest.raises(BenchError, match="must be positive"):
        benches.inputs_from(arguments(header=write(tmp_path, "zero.spice", "* tt\n.temp 27\n.param vdd=0\n")))


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "does not exist"),
    ("bench_no_top.spice", "has no .subckt bandgap"),
    ("bench_wrong_ports.spice", "has the ports VSS VDD VREF .* the bench needs VDD VSS VREF"),
    ("bench_no_ends.spice", "without its .ends"),
])
def test_bad_netlist_fails(netlist, message):
    with pytest.raises(BenchError, match=message):
        benches.inputs_from(arguments(netlist=CASES / netlist))


def test_inputs_come_from_signoff_and_must_agree(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "bench_divider.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert benches.inputs_from(arguments(None, None, None)).folder == tmp_path
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    with pytest.raises(BenchError, match="SIGNOFF_VDD is 3.6 V but the header sets vdd to 3.3 V"):
        benches.inputs_from(arguments(None, None, None))


def test_no_inputs_named_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["temp_sweep"]) == 1
    assert "temp_sweep: error: no --header was given and SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_zero_state_deck_names_the_instance_nets():
    inputs = benches.inputs_from(arguments())
    deck = benches.zero_state_deck(inputs)
    assert "xdut vdd 0 vref 0 0 0 0 vdd bandgap" in deck
    assert ".ic v(vref)=0 v(xdut.pb)=3.3 v(xdut.nb)=0 v(xdut.x)=0 v(xdut.y)=0 v(xdut.en)=0" in deck
    assert "uic" not in deck and "PWL" not in deck
    assert "PWL(0 0 10u {vdd})" in benches.ramp_deck(inputs)


def test_code_16_sets_the_msb_alone():
    assert benches.code_nodes(16) == ["0", "0", "0", "0", "vdd"]
    assert benches.code_nodes(1) == ["vdd", "0", "0", "0", "0"]
    with pytest.raises(BenchError):
        benches.code_nodes(32)


# the benches in ngspice, on small stand-in cells

def run_bench(bench, netlist, folder, capsys, header=HEADER):
    code = benches.main([bench, "--header", str(header), "--netlist", str(netlist), "--dir", str(folder)])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return code, values, err


def divider_vref(temp):
    return 3.3 * 1e3 / (1e3 + 1.7e3 * (1 + 1e-3 * (temp - 27.0)))


def test_temp_sweep_of_a_divider(tmp_path, capsys):
    code, values, err = run_bench("temp_sweep", CASES / "bench_divider.spice", tmp_path, capsys)
    assert code == 0, err
    temps = np.array(values["temp_c"])
    assert temps.size == 35 and temps[0] == -40.0 and temps[-1] == 125.0
    assert values["vref"] == pytest.approx([divider_vref(temp) for temp in temps], abs=1e-7)
    assert values["idd_ua"] == pytest.approx([(3.3 - divider_vref(temp)) / 1.7e3 / (1 + 1e-3 * (temp - 27)) * 1e6
                                              for temp in temps], rel=1e-5)
    # (1.276053 - 1.151189) / (1.222222 * 165) * 1e6
    assert values["tc_ppm"] == [pytest.approx(619.16, abs=0.01)]
    assert values["vref_27"] == [pytest.approx(1.2222222, abs=1e-7)]


def test_temp_sweep_names_the_temperature_that_stays_wrong(tmp_path, capsys):
    code, values, err = run_bench("temp_sweep", CASES / "bench_bistable.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    # the lower state solves (v - 1.2)(v + 0.9)(v - 0.15) = -1, at v = -1.206383 V
    assert ("temp_sweep: error: these temperatures still fail when solved again: code 16 at 17.4286 C: "
            "vref at -1.206383 V, outside -0.3 to 3.6 V") in err
    assert "also when solved again from the solution of code 16 at 27 C as nodeset" in err
    assert "12.6429 C" not in err.splitlines()[-1]


def test_ngspice_stops_a_sweep_at_its_last_whole_step(tmp_path):
    inputs = benches.inputs_from(arguments(folder=tmp_path))
    with benches.Simulator(benches.sweep_deck(inputs), tmp_path / "sweep") as simulator:
        temps = simulator.run(spice.Point("short", ("dc temp 27 125 5",), benches.SWEEP_VECTORS))["temp-sweep"]
    assert temps[-1] == pytest.approx(122.0)
    with pytest.raises(BenchError, match="did not simulate 125 C"):
        benches.check_ends(temps, 27.0, 125.0)


@pytest.mark.parametrize("bench", ["temp_sweep", "startup"])
def test_failed_ngspice_run_fails_the_bench(bench, tmp_path, capsys):
    code, values, err = run_bench(bench, CASES / "bench_unknown_cell.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    assert "could not load" in err or "run failed" in err
    assert "unknown subckt" in err


def test_startup_of_an_rc_against_a_hand_calculation(tmp_path, capsys):
    code, values, err = run_bench("startup", CASES / "bench_rc.spice", tmp_path, capsys)
    assert code == 0, err
    # ramp: min(VDD, 1.2 V) rises at 0.33 V/us to 3.636 us, and its lag of 0.33 V/us * 2 us * (1 - exp(-1.818))
    # decays to 6 mV after 2 us * ln(92.15) more, 2.683 us past the ramp; from zero: 2 us * ln(200)
    assert values["t_start_us"] == [pytest.approx(2.683, abs=0.02), pytest.approx(10.597, abs=0.02)]
    assert abs(values["idd0_na"][0]) < 1e-3
    assert values["vref_end"] == [pytest.approx(1.2, abs=1e-6)] * 2
    assert "non-existent" not in err and "no node" not in err


@pytest.mark.parametrize("leak, whole", [("400meg", False), ("300meg", True)])
def test_startup_leak_at_t0_against_the_10_na_rule(leak, whole, tmp_path, capsys):
    text = (CASES / "bench_rc.spice").read_text().replace(".ends", f"RLEAK VDD VSS {leak}\n.ends")
    code, values, err = run_bench("startup", write(tmp_path, "leaky.spice", text), tmp_path / "run", capsys)
    assert code == 0, err
    assert values["idd0_na"][0] == pytest.approx(3.3 / float(leak[:-3]) * 1e3, rel=1e-3)
    assert values["t_start_us"][1] == (pytest.approx(40.0) if whole else pytest.approx(10.597, abs=0.02))


def test_workers_see_signoff_settings_and_ngbehavior(monkeypatch, tmp_path):
    write(tmp_path, ".spiceinit", "set numdgt=10\n* a comment\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    inputs = benches.inputs_from(arguments(folder=tmp_path))
    with benches.Simulator(benches.sweep_deck(inputs), tmp_path / "sweep") as simulator:
        simulator.run(spice.Point("one", ("dc temp 27 27 1",), benches.SWEEP_VECTORS))
    init = (tmp_path / "sweep" / "worker_1" / ".spiceinit").read_text().splitlines()
    assert "set numdgt=10" in init and init.count("set ngbehavior=hsa") == 1
    assert "* a comment" not in init

    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert "set ngbehavior=hsa" in benches.init_lines()
