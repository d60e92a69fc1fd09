"""Acceptance of use case 1: the sizer's prediction held against the signed-off temp_sweep at tt."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunrefsizer.accept",
                                     description="use case 1: sizer prediction against the signed-off block at tt")
    parser.add_argument("--sizing", default=str(SIZING), help=f"the sizer's sizing.json (default {SIZING})")
    parser.add_argument("--report", default=str(REPORT), help=f"signoff's report.json (default {REPORT})")
    args = parser.parse_args(argv)
    try:
        rows = compare(predicted(args.sizing), simulated(args.report))
    except AcceptanceError as error:
        print(f"accept: error: {error}", file=sys.stderr)
        return 1
    print(f"use case 1: {args.sizing} against {BENCH} at {CORNER} in {args.report}")
    print(table(rows))
    missed = [row.name for row in rows if not row.met]
    if missed:
        print(f"accept: use case 1 is not accepted: {', '.join(missed)} outside the limit", file=sys.stderr)
        return 1
    print("use case 1 accepted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
