"""Acceptance of use cases 1 and 2: the sizer's predictions held against the signed-off block at tt."""

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SIZING = Path("build/sky130/size/sizing.json")
REPORT = Path("build/signoff/bandgap_sky130/report.json")
SIZING_ROW = "refined"
BENCH = "temp_sweep"
CORNER = "tt"
TC_ROW = "tc_untrimmed"
VREF_LIMIT_V = 2e-3
TC_LIMIT_PPM = 5.0
# use case 2: predicted sigma of the untrimmed VREF against the 40-sample figure
SIGMA_ROW = "vref_sigma_untrimmed"
SIGMA_SAMPLES = 40
SIGMA_LIMIT = 0.30

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class AcceptanceError(RuntimeError):
    pass


def load_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError(f"the {what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise AcceptanceError(f"the {what} {path} is not JSON: {error}") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AcceptanceError(f"{what} is {value!r}, not a finite number")
    return float(value)


@dataclass(frozen=True)
class Figures:
    vref_27: float
    tc_ppm: float
    source: str


def predicted(path=SIZING):
    """VREF at 27 C and box TC that the sizer predicts for its refined counts at tt."""
    document = load_json(path, "sizing file")
    rows = document.get("comparison") if isinstance(document, dict) else None
    if not isinstance(rows, list):
        raise AcceptanceError(f"the sizing file {path} has no 'comparison' list")
    chosen = [row for row in rows if isinstance(row, dict) and row.get("sizing") == SIZING_ROW]
    if len(chosen) != 1:
        raise AcceptanceError(f"the sizing file {path} has {len(chosen)} comparison rows '{SIZING_ROW}'; one is needed")
    row = chosen[0]
    return Figures(finite(row.get("predicted_vref_v"), f"predicted_vref_v in {path}"),
                   finite(row.get("predicted_tc_ppm"), f"predicted_tc_ppm in {path}"), str(path))


def report_tc(report, path):
    """The tc_untrimmed figure and the text of its item, from the schematic or the layout."""
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise AcceptanceError(f"the report {path} has no spec check; run signoff run signoff/bandgap_sky130.toml "
                              "with the spec group")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise AcceptanceError(f"the report {path} has no figures")
    names = [name for name in (f"spec.{TC_ROW}", f"spec.{TC_ROW}.schematic") if name in figures]
    if len(names) != 1:
        raise AcceptanceError(f"the report {path} holds {len(names)} figures spec.{TC_ROW}[.schematic]; "
                              f"one is needed (was the row measured?)")
    tc = finite(figures[names[0]], f"{names[0]} in {path}")
    item = f"{TC_ROW}/schematic" if names[0].endswith(".schematic") else TC_ROW
    texts = [entry.get("text", "") for entry in checks["spec"].get("items", [])
             if isinstance(entry, dict) and entry.get("name") == item]
    if len(texts) != 1 or not re.search(rf"\bat {CORNER}(;|$)", texts[0]):
        raise AcceptanceError(f"the report {path} does not say that {names[0]} was measured at {CORNER} alone "
                              f"(item {item}: {texts})")
    return tc


def log_values(path):
    """Every 'name = number' line of a bench log; any other value is refused."""
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError(f"the run log {path} does not exist")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                raise AcceptanceError(f"{path}: '{line.strip()}' is not a number") from None
            values.setdefault(match[1].lower(), []).append(number)
    return values


def simulated(path=REPORT):
    """Box TC at tt from the report, and VREF at 27 C from the log of the same run.

    report.json keeps one figure a row, the worst over its corners and supplies, so only the
    TC (tc_untrimmed runs at tt alone) can be read there. VREF at 27 C is no row's figure, so it
    comes from the tt run's own log, which must print the report's TC.
    """
    path = Path(path)
    report = load_json(path, "signoff report")
    tc = report_tc(report, path)
    log = path.parent / "spec" / BENCH / CORNER / "command.log"
    values = log_values(log)
    for name in ("vref_27", "tc_ppm"):
        if len(values.get(name, [])) != 1:
            raise AcceptanceError(f"the run log {log} prints {name} {len(values.get(name, []))} times; once is needed")
    if not math.isclose(values["tc_ppm"][0], tc, rel_tol=1e-9, abs_tol=1e-12):
        raise AcceptanceError(f"the run log {log} prints tc_ppm = {values['tc_ppm'][0]:g} where the report has "
                              f"{tc:g}, so it is not the run that the report judged")
    return Figures(finite(values["vref_27"][0], f"vref_27 in {log}"), tc, str(path))


def predicted_sigma(path=SIZING):
    """Sigma of the untrimmed VREF at code 16 that the sizer predicts, in V."""
    document = load_json(path, "sizing file")
    spread = document.get("spread") if isinstance(document, dict) else None
    if not isinstance(spread, dict):
        raise AcceptanceError(f"the sizing file {path} has no 'spread' section; size again with this version")
    return finite(spread.get("sigma_v"), f"spread.sigma_v in {path}")


def simulated_sigma(path=REPORT):
    """The vref_sigma_untrimmed figure of the report, which must be the sigma of 40 samples at tt.

    The report keeps the figure alone, so the corner and the sample count are read from the
    run's spec/values.csv, whose row must carry the same value.
    """
    path = Path(path)
    report = load_json(path, "signoff report")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise AcceptanceError(f"the report {path} has no figures")
    names = [name for name in (f"spec.{SIGMA_ROW}", f"spec.{SIGMA_ROW}.schematic") if name in figures]
    if len(names) != 1:
        raise AcceptanceError(f"the report {path} holds {len(names)} figures spec.{SIGMA_ROW}[.schematic]; "
                              "one is needed (was the trim bench run?)")
    sigma = finite(figures[names[0]], f"{names[0]} in {path}")
    if sigma <= 0:
        raise AcceptanceError(f"{names[0]} in {path} is {sigma:g} V; a sigma of mismatch samples must be positive")

    table = path.parent / "spec" / "values.csv"
    if not table.is_file():
        raise AcceptanceError(f"the run's table {table} does not exist")
    with open(table, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == SIGMA_ROW]
    wanted = f"{CORNER}, sigma of {SIGMA_SAMPLES} samples"
    if len(rows) != 1 or rows[0].get("where") != wanted:
        raise AcceptanceError(f"{table} does not give {SIGMA_ROW} as the {wanted} "
                              f"(found {[row.get('where') for row in rows]})")
    try:
        value = float(rows[0].get("value"))
    except (TypeError, ValueError):
        raise AcceptanceError(f"{table}: {SIGMA_ROW} value {rows[0].get('value')!r} is not a number") from None
    if not math.isclose(value, sigma, rel_tol=1e-6):
        raise AcceptanceError(f"{table} gives {SIGMA_ROW} = {value:g} where the report has {sigma:g}, "
                              "so they are not the same run")
    return sigma


@dataclass(frozen=True)
class Ratio:
    """A prediction held against a simulation within a share of the simulated figure."""

    name: str
    predicted: float
    simulated: float
    limit: float

    @property
    def difference(self):
        return (self.predicted - self.simulated) / self.simulated

    @property
    def met(self):
        return abs(self.difference) <= self.limit


def sigma_table(row):
    return "\n".join(["| Figure | Predicted | Simulated | Difference | Limit | Result |", "|---|---|---|---|---|---|",
                      f"| {row.name} (mV) | {row.predicted * 1e3:.4g} | {row.simulated * 1e3:.4g} | "
                      f"{row.difference * 100:+.1f} % | {row.limit * 100:g} % | {'met' if row.met else 'missed'} |"])


@dataclass(frozen=True)
class Comparison:
    name: str
    unit: str
    predicted: float
    simulated: float
    limit: float

    @property
    def difference(self):
        return self.simulated - self.predicted

    @property
    def met(self):
        return abs(self.difference) <= self.limit


def compare(prediction, simulation):
    return [Comparison("VREF at 27 C", "V", prediction.vref_27, simulation.vref_27, VREF_LIMIT_V),
            Comparison("box TC", "ppm/C", prediction.tc_ppm, simulation.tc_ppm, TC_LIMIT_PPM)]


def table(rows):
    lines = ["| Figure | Predicted | Simulated | Difference | Limit | Result |", "|---|---|---|---|---|---|"]
    for row in rows:
        scale, unit = (1e3, "mV") if row.unit == "V" else (1.0, row.unit)
        lines.append(f"| {row.name} ({row.unit}) | {row.predicted:.6g} | {row.simulated:.6g} | "
                     f"{row.difference * scale:+.3f} {unit} | {row.limit * scale:g} {unit} | "
                     f"{'met' if row.met else 'missed'} |")
    return "\n".join(lines)


def use_case_1(args):
    rows = compare(predicted(args.sizing), simulated(args.report))
    print(f"use case 1: {args.sizing} against {BENCH} at {CORNER} in {args.report}")
    print(table(rows))
    missed = [row.name for row in rows if not row.met]
    if missed:
        print(f"accept: use case 1 is not accepted: {', '.join(missed)} outside the limit", file=sys.stderr)
        return 1
    print("use case 1 accepted")
    return 0


def use_case_2(args):
    row = Ratio("sigma of VREF at code 16, untrimmed", predicted_sigma(args.sizing), simulated_sigma(args.report),
                SIGMA_LIMIT)
    print(f"use case 2: {args.sizing} against {SIGMA_ROW} ({SIGMA_SAMPLES} samples at {CORNER}) in {args.report}")
    print(sigma_table(row))
    if not row.met:
        print(f"accept: use case 2 is not accepted: the predicted sigma is {row.difference * 100:+.1f} % "
              f"from the simulated one, outside {row.limit * 100:g} %", file=sys.stderr)
        return 1
    print("use case 2 accepted")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunrefsizer.accept",
                                     description="sizer predictions against the signed-off block at tt")
    parser.add_argument("--use-case", type=int, choices=(1, 2), default=1,
                        help="1: VREF and box TC against temp_sweep; 2: sigma of VREF against the trim bench")
    parser.add_argument("--sizing", default=str(SIZING), help=f"the sizer's sizing.json (default {SIZING})")
    parser.add_argument("--report", default=str(REPORT), help=f"signoff's report.json (default {REPORT})")
    args = parser.parse_args(argv)
    try:
        return (use_case_1 if args.use_case == 1 else use_case_2)(args)
    except AcceptanceError as error:
        print(f"accept: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
