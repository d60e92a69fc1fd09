import csv
import json
import re
from pathlib import Path

import pytest

from kunrefsizer import accept

CASES = Path(__file__).resolve().parent / "cases"
PREDICTED_V = 1.2300
PREDICTED_TC = 16.0


def signoff_run(folder, vref_27=1.2301, tc=17.0, log_tc=None, figure="spec.tc_untrimmed.schematic", place="tt"):
    """A report.json and the tt log of temp_sweep beside it, as signoff leaves them."""
    report = json.loads((CASES / "accept_report.json").read_text())
    del report["figures"]["spec.tc_untrimmed.schematic"]
    report["figures"][figure] = tc
    item = "tc_untrimmed/schematic" if figure.endswith(".schematic") else "tc_untrimmed"
    for entry in report["checks"]["spec"]["items"]:
        if entry["name"] == item:
            entry["text"] = f"{tc:g} ppm/C (at most 40) at {place}"
    log = (CASES / "accept_command_log.txt").read_text()
    log = log.replace("vref_27 = 1.2301", f"vref_27 = {vref_27!r}").replace("tc_ppm = 17", f"tc_ppm = {log_tc or tc!r}")
    run = folder / "spec" / "temp_sweep" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def check(report, sizing=CASES / "accept_sizing.json"):
    return accept.main(["--sizing", str(sizing), "--report", str(report)])


def test_case_figures_are_accepted(tmp_path, capsys):
    assert check(signoff_run(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "| VREF at 27 C (V) | 1.23 | 1.2301 | +0.100 mV | 2 mV | met |" in out
    assert "| box TC (ppm/C) | 16 | 17 | +1.000 ppm/C | 5 ppm/C | met |" in out


@pytest.mark.parametrize("difference, met", [(1.9e-3, True), (2.1e-3, False), (-1.9e-3, True), (-2.1e-3, False)])
def test_vref_limit_in_both_directions(difference, met, tmp_path, capsys):
    assert check(signoff_run(tmp_path, vref_27=PREDICTED_V + difference)) == (0 if met else 1)
    if not met:
        assert "not accepted: VREF at 27 C outside the limit" in capsys.readouterr().err


@pytest.mark.parametrize("difference, met", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_tc_limit_in_both_directions(difference, met, tmp_path, capsys):
    assert check(signoff_run(tmp_path, tc=PREDICTED_TC + difference)) == (0 if met else 1)
    if not met:
        assert "not accepted: box TC outside the limit" in capsys.readouterr().err


def test_figure_of_the_layout_is_taken(tmp_path):
    assert accept.simulated(signoff_run(tmp_path, figure="spec.tc_untrimmed")).tc_ppm == 17.0


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("{ not json", "is not JSON"),
    ('{"comparison": {}}', "no 'comparison' list"),
    ('{"comparison": [{"sizing": "unrefined", "predicted_vref_v": 1.23, "predicted_tc_ppm": 16}]}',
     "0 comparison rows 'refined'"),
    ('{"comparison": [{"sizing": "refined", "predicted_vref_v": 1.23, "predicted_tc_ppm": 16},'
     ' {"sizing": "refined", "predicted_vref_v": 1.22, "predicted_tc_ppm": 15}]}', "2 comparison rows"),
    ('{"comparison": [{"sizing": "refined", "predicted_vref_v": "1.23", "predicted_tc_ppm": 16}]}',
     "predicted_vref_v .* not a finite number"),
    ('{"comparison": [{"sizing": "refined", "predicted_vref_v": 1.23}]}', "predicted_tc_ppm .* is None"),
])
def test_bad_sizing_file_fails(text, message, tmp_path, capsys):
    sizing = tmp_path / "sizing.json" if text is None else write(tmp_path, "sizing.json", text)
    assert check(signoff_run(tmp_path / "run"), sizing) == 1
    err = capsys.readouterr().err
    assert err.startswith("accept: error:")
    assert re.search(message, err)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(accept.AcceptanceError, match="does not exist"):
        accept.simulated(tmp_path / "report.json")
    with pytest.raises(accept.AcceptanceError, match="is not JSON"):
        accept.simulated(write(tmp_path, "report.json", '{"checks": '))


def edit_report(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"].pop("spec"), "has no spec check"),
    (lambda report: report.pop("figures"), "has no figures"),
    (lambda report: report["figures"].pop("spec.tc_untrimmed.schematic"), "holds 0 figures"),
    (lambda report: report["figures"].update({"spec.tc_untrimmed": 17.0}), "holds 2 figures"),
    (lambda report: report["figures"].update({"spec.tc_untrimmed.schematic": None}), "not a finite number"),
])
def test_report_without_the_tc_figure_fails(change, message, tmp_path):
    path = edit_report(signoff_run(tmp_path), change)
    with pytest.raises(accept.AcceptanceError, match=message):
        accept.simulated(path)


def test_tc_from_another_corner_fails(tmp_path):
    with pytest.raises(accept.AcceptanceError, match="measured at tt alone"):
        accept.simulated(signoff_run(tmp_path, place="slow_cold"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vref_27 = 1.2301\n", ""), "prints vref_27 0 times"),
    (lambda text: text + "vref_27 = 1.2301\n", "prints vref_27 2 times"),
    (lambda text: text.replace("vref_27 = 1.2301", "vref_27 = high"), "is not a number"),
    (lambda text: text.replace("tc_ppm = 17.0", "tc_ppm = 17.5"), "not the run that the report judged"),
    (lambda text: text.replace("vref_27 = 1.2301", "vref_27 = nan"), "vref_27 .* not a finite number"),
])
def test_garbled_run_log_fails(change, message, tmp_path):
    path = signoff_run(tmp_path)
    log = tmp_path / "spec" / "temp_sweep" / "tt" / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(accept.AcceptanceError, match=message):
        accept.simulated(path)


def test_missing_run_log_fails(tmp_path):
    path = signoff_run(tmp_path)
    (tmp_path / "spec" / "temp_sweep" / "tt" / "command.log").unlink()
    with pytest.raises(accept.AcceptanceError, match="run log .* does not exist"):
        accept.simulated(path)


# use case 2: predicted sigma of the untrimmed VREF against the trim bench's 40 samples at tt

SIMULATED_SIGMA = 5.0e-3


def sigma_run(folder, sigma=SIMULATED_SIGMA, where="tt, sigma of 40 samples", table_sigma=None,
              figure="spec.vref_sigma_untrimmed.schematic"):
    """A report.json with the stretch row's figure and the spec/values.csv that signoff writes beside it."""
    report = json.loads((CASES / "accept_report.json").read_text())
    report["figures"][figure] = sigma
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spec").mkdir()
    value = sigma if table_sigma is None else table_sigma
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerow(["vref_untrimmed_mismatch", "tt sample 1", 1.2291, "V", "schematic"])
        table.writerow(["vref_sigma_untrimmed", where, value, "V", "schematic"])
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def sizing_with_sigma(folder, sigma):
    document = json.loads((CASES / "accept_sizing.json").read_text())
    document["spread"] = {"sigma_v": sigma, "three_sigma_v": 3 * sigma, "sources": []}
    return write(folder, "sizing.json", json.dumps(document))


def check_sigma(report, sizing):
    return accept.main(["--use-case", "2", "--sizing", str(sizing), "--report", str(report)])


def test_sigma_case_is_accepted(tmp_path, capsys):
    assert check_sigma(sigma_run(tmp_path / "run"), sizing_with_sigma(tmp_path, 5.5e-3)) == 0
    out = capsys.readouterr().out
    assert "| sigma of VREF at code 16, untrimmed (mV) | 5.5 | 5 | +10.0 % | 30 % | met |" in out
    assert out.rstrip().endswith("use case 2 accepted")


@pytest.mark.parametrize("share, met", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_sigma_limit_in_both_directions(share, met, tmp_path, capsys):
    sizing = sizing_with_sigma(tmp_path, SIMULATED_SIGMA * (1 + share))
    assert check_sigma(sigma_run(tmp_path / "run"), sizing) == (0 if met else 1)
    if not met:
        assert "use case 2 is not accepted" in capsys.readouterr().err


def test_sigma_of_the_layout_is_taken(tmp_path):
    assert accept.simulated_sigma(sigma_run(tmp_path, figure="spec.vref_sigma_untrimmed")) == SIMULATED_SIGMA


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("{ not json", "is not JSON"),
    ('{"comparison": []}', "no 'spread' section"),
    ('{"spread": {"three_sigma_v": 0.015}}', "spread.sigma_v .* is None"),
    ('{"spread": {"sigma_v": "0.005"}}', "spread.sigma_v .* not a finite number"),
    ('{"spread": {"sigma_v": NaN}}', "spread.sigma_v .* not a finite number"),
])
def test_bad_sizing_spread_fails(text, message, tmp_path, capsys):
    sizing = tmp_path / "sizing.json" if text is None else write(tmp_path, "sizing.json", text)
    assert check_sigma(sigma_run(tmp_path / "run"), sizing) == 1
    assert re.search(message, capsys.readouterr().err)


@pytest.mark.parametrize("arguments, change, message", [
    ({}, lambda report: report.pop("figures"), "has no figures"),
    ({}, lambda report: report["figures"].pop("spec.vref_sigma_untrimmed.schematic"), "holds 0 figures"),
    ({}, lambda report: report["figures"].update({"spec.vref_sigma_untrimmed": 5e-3}), "holds 2 figures"),
    ({}, lambda report: report["figures"].update({"spec.vref_sigma_untrimmed.schematic": None}),
     "not a finite number"),
    ({"sigma": 0.0}, None, "must be positive"),
    ({"where": "slow_cold, sigma of 40 samples"}, None, "does not give vref_sigma_untrimmed as the tt"),
    ({"where": "tt, sigma of 30 samples"}, None, "sigma of 40 samples"),
    ({"table_sigma": 6e-3}, None, "not the same run"),
])
def test_report_without_the_sigma_figure_fails(arguments, change, message, tmp_path):
    path = sigma_run(tmp_path, **arguments)
    if change:
        edit_report(path, change)
    with pytest.raises(accept.AcceptanceError, match=message):
        accept.simulated_sigma(path)


def test_missing_or_garbled_values_table_fails(tmp_path):
    path = sigma_run(tmp_path)
    table = tmp_path / "spec" / "values.csv"
    table.write_text(table.read_text().replace("0.005,V", "five,V"))
    with pytest.raises(accept.AcceptanceError, match="is not a number"):
        accept.simulated_sigma(path)
    table.unlink()
    with pytest.raises(accept.AcceptanceError, match="does not exist"):
        accept.simulated_sigma(path)
