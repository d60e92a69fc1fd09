"""kunrefsizer command line."""

import argparse
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import params as params_file
from . import plot
from . import size as sizing
from . import block, matching, noise, spice, spread
from .kit import KitError, known_kits, load_kit

PARAMS_NAME = "bandgap.params.json"


def parse_range(text, name, unit, example):
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise sizing.SizingError(f"--{name} {text!r} is not a range LOW:HIGH in {unit}, such as {example}") from None
    if not low < high:
        raise sizing.SizingError(f"--{name} {text} is inverted or empty; LOW must be below HIGH, such as {example}")
    return low, high


def parameter_document(kit, result):
    sizing_ = result.refined
    document = {
        "about": f"Written by kunrefsizer size --kit {kit.name}; do not edit. The report is sizing.txt beside it.",
        "kit": kit.name,
        "pnp": {"n": sizing_.n},
        "res": {
            "unit": {"w": sizing_.unit_w, "l": sizing_.unit_l},
            "r1": sizing_.r1,
            "r2": sizing_.r2,
            "r3": sizing_.r3,
            "trim": {"w": sizing_.trim_w, "l": sizing_.trim_l, "segments": sizing_.segments},
            "dummies": sizing_.dummies,
            "divider": {"top": sizing_.divider_top, "bottom": sizing_.divider_bottom},
        },
        "vref": {"target": round(result.target_v, 4), "silicon_target": round(result.silicon_target_v, 4)},
    }
    if result.block is not None:
        document.update(result.block.params)
    params_file.validate(json.loads(json.dumps(document)), "the sizer's parameters")
    return json.dumps(document, indent=2) + "\n"


def report_text(kit, result, seconds):
    lines = [f"kunrefsizer size, kit {kit.name}", ""]
    request = result.request
    lines.append(f"temperature {request.low_c:g} to {request.high_c:g} C, supply {request.vdd_low:g} to "
                 f"{request.vdd_high:g} V" + (f", target {request.vref:g} V" if request.vref else ""))
    char = result.characterisation
    lines += ["", "characterisation of Qn at the core bias (tt)",
              f"  VBE(Qn) at 27 C       {char['vbe_n_27_v']:.4f} V",
              f"  dVBE/dT at 27 C       {char['slope_27_v_per_k'] * 1e3:.4f} mV/K",
              f"  k/q from dVBE         {char['kq_v_per_k'] * 1e6:.3f} uV/K ({char['kq_error']:+.2%} from k/q)",
              f"  VG0, eta              {char['vg0_v']:.4f} V, {char['eta']:.2f}",
              f"  zero-TC core voltage  {result.core_zero_tc_v:.4f} V"]
    for name in ("unrefined", "refined"):
        counts = getattr(result, name)
        lines.append(f"{name:>10s}: n {counts.n}, unit {counts.unit_w:g} x {counts.unit_l:g} um, R1 {counts.r1}, "
                     f"R2 {counts.r2}, R3 {counts.r3} units, segment {counts.trim_w:g} x {counts.trim_l:g} um, "
                     f"divider {counts.divider_top}/{counts.divider_bottom}"
                     + (f", collector ratio {counts.collector}" if counts.collector != 1 else ""))
    lines += ["", "prediction against the ideal-amplifier core at tt, mid code",
              f"  {'sizing':<10s} {'VREF pred':>10s} {'VREF sim':>10s} {'diff mV':>8s} "
              f"{'TC pred':>8s} {'TC sim':>8s} {'diff':>6s}"]
    for row in result.table:
        lines.append(f"  {row['sizing']:<10s} {row['predicted_vref_v']:10.4f} {row['simulated_vref_v']:10.4f} "
                     f"{(row['predicted_vref_v'] - row['simulated_vref_v']) * 1e3:8.2f} "
                     f"{row['predicted_tc_ppm']:8.1f} {row['simulated_tc_ppm']:8.1f} "
                     f"{row['predicted_tc_ppm'] - row['simulated_tc_ppm']:6.1f}")
    lines += ["", f"trim target (zero-TC VREF at tt)          {result.target_v:.4f} V",
              f"silicon trim target (card resistor TC)    {result.silicon_target_v:.4f} V",
              f"trim range, codes 0 to 31 (predicted)     {result.trim_range_v[0]:.4f} to {result.trim_range_v[1]:.4f} V",
              f"worst trim step                           {result.worst_step:.3%} of VREF",
              f"R3 less one unit: TC predicted {result.fault_predicted_tc:.1f}, simulated "
              f"{result.fault_simulated_tc:.1f} ppm/C",
              ""]
    if result.block is not None:
        lines += block_text(result.block) + [""]
    lines.append(f"{result.runs} ngspice points in {seconds:.1f} s")
    return "\n".join(lines) + "\n"


def block_text(sized):
    figures, params = sized.figures, sized.params
    amp, bias, start, trim = params["opamp"], params["bias"], params["startup"], params["trim"]

    def mos_text(item):
        return f"{item['w']:g}/{item['l']:g} um, {item['nf']} fingers"

    tolerance = block.TOLERANCES
    lines = ["op-amp, bias, start-up and trim tree (gm/ID tables at tt, slow_cold and fast_hot)",
             f"  bias unit current     {figures['bias_unit_ua']:.3f} uA, RB {bias['rb_units']} units "
             f"(core {figures['core_current_ua']:.3f} uA)",
             f"  tail, VREF pull-up    {amp['tail_units']} and {amp['pull_up_units']} bias units",
             f"  input pair            {mos_text(amp['pair'])}, gm/ID {figures['pair_gm_id']:.1f}/V, "
             f"Cgg {figures['pair_cgg_pf']:.2f} pF, own n-well on the common source",
             f"  load mirror           {mos_text(amp['load'])}, gm/ID {figures['load_gm_id']:.1f}/V",
             f"  second stage          {mos_text(amp['second'])}",
             f"  Miller capacitor      {amp['cc']['count']} x {amp['cc']['w']:g} x {amp['cc']['l']:g} um "
             f"({figures['miller_pf']:.2f} pF), zero resistor {amp['rz_units']} units ({figures['rz_ohm'] / 1e3:.0f} kohm)",
             f"  start-up              pull-up of {start['pull_up']['count']} x {start['pull_up']['w']:g}/"
             f"{start['pull_up']['l']:g} um, sense {mos_text(start['sense'])}",
             f"  trim switch           {mos_text(trim['switch'])}",
             f"  remedy                {sized.remedy}",
             *option_lines(sized.options),
             "",
             "  predicted figure (held against ngspice at tt within)   value",
             f"  op-amp DC gain with the core's load (+-{tolerance['dc_gain_db']:g} dB)   "
             f"{figures['dc_gain_db']:.1f} dB",
             f"  unity-gain frequency (+-{tolerance['unity_gain'] * 100:g} %)                 "
             f"{figures['unity_gain_hz'] / 1e3:.0f} kHz",
             f"  phase margin in the loop at tt (+-{tolerance['phase_margin_deg']:g} deg)     "
             f"{figures['phase_margin_deg']:.1f} deg at {figures['loop_crossover_hz'] / 1e3:.0f} kHz",
             f"  sigma(VOS), load included (+-{tolerance['sigma_vos'] * 100:g} %)         "
             f"{figures['sigma_vos_mv']:.3f} mV (budget {figures['offset_budget_mv']:.3g} mV)",
             f"  A_VT of one device, measured (card)           pmos {figures['avt_pmos_mv_um']:.2f} "
             f"({figures['avt_pmos_card_mv_um']:.2f}), nmos {figures['avt_nmos_mv_um']:.2f} "
             f"({figures['avt_nmos_card_mv_um']:.2f}) mV um",
             f"  supply current at tt, 3.3 V (+-{tolerance['supply'] * 100:g} %)            "
             f"{figures['supply_tt_ua']:.2f} uA",
             f"  supply current at fast_hot, 3.6 V (+-{tolerance['supply'] * 100:g} %)      "
             f"{figures['supply_fast_hot_ua']:.2f} uA; with the card's resistor TC {figures['supply_fast_hot_card_ua']:.2f} uA "
             "(bias copies read at the card's RB)",
             "",
             "  corner       crossover   margin   loop gain 1 kHz   DC gain   VREF pull-up / core",
             ]
    for corner, row in sized.corners.items():
        lines.append(f"  {corner:<11s} {row['loop_crossover_hz'] / 1e3:7.0f} kHz {row['phase_margin_deg']:6.1f} deg "
                     f"{row['loop_gain_1khz_db']:10.1f} dB {row['dc_gain_db']:8.1f} dB {row['pull_up_over_core']:10.2f}")
    lines += ["", "  margin past saturation at ss, -40 C, 2.7 V (predicted)"]
    for row in sized.margins:
        lines.append(f"  {row['device']:<10s} VDS {row['vds_v']:.3f} V, VDSAT {row['vdsat_v']:.3f} V, "
                     f"margin {row['margin_v'] * 1e3:.0f} mV")
    if sized.coefficients is not None:
        lines += ["", *matching.table(sized.coefficients).rstrip("\n").split("\n")]
    return lines


def option_lines(options):
    """The core options tried for the loop, where more than the plain core was tried."""
    if len(options) < 2:
        return []
    lines = []
    for item in options:
        lines.append(f"  tried {sizing.option_name(item['collector_ratio']):<19s} {item['outcome']}")
    return lines


def vref_plot(kit, result):
    traces = []
    for name, (guess, sim) in result.curves.items():
        if name == "unrefined" and "refined" in result.curves:
            continue
        traces.append((f"{name}, predicted", guess.temps_c, guess.vref, False))
        traces.append((f"{name}, simulated", sim.temps_c, sim.vref, True))
    return plot.vref_svg(f"{kit.name}: VREF at the mid code, ideal-amplifier core at tt", traces)


def command_size(args):
    kit = load_kit(args.kit)
    kit.pdk_path()
    low, high = parse_range(args.temp, "temp", "C", "-40:125")
    vdd_low, vdd_high = parse_range(args.vdd, "vdd", "V", "2.7:3.6")
    request = sizing.Request(low_c=low, high_c=high, vdd_low=vdd_low, vdd_high=vdd_high, vref=args.vref)
    request.check()

    out = Path(args.out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    begin = time.monotonic()
    try:
        runner = sizing.Runner(workers=args.workers, folder=work / "runs", init_lines=kit.spiceinit_lines())
        say = (lambda text: None) if args.quiet else (lambda text: print(f"[{time.monotonic() - begin:6.1f} s] {text}",
                                                                           flush=True))
        with runner:
            result = sizing.size(kit, request, runner, progress=say)
        result.runs = runner.count
        seconds = time.monotonic() - begin
        text = report_text(kit, result, seconds)
        document = parameter_document(kit, result)
        report = result.report()
        if report.get("block") and kit.name in noise.KITS:
            text += "\n" + "\n".join(noise.report_lines(noise.estimate(kit, report, json.loads(document)))) + "\n"
        if result.block is not None and result.block.coefficients is not None:
            say("predicting the untrimmed spread of VREF")
            measured = result.block.coefficients
            q1_unit = measured.bipolar_at(measured.bipolar[0].label, measured.bias.bipolar_ua[0])
            with runner:
                design = spread.design_from(report, json.loads(document))
                card = spread.card_coefficients(design, runner=runner, base=q1_unit.base_fraction)
            predicted = spread.predict(design, spread.extracted_coefficients(measured, card))
            from_card = spread.predict(design, card)
            report["spread"] = spread.to_json(predicted)
            report["spread_card"] = spread.to_json(from_card)
            text += "\n" + "\n".join(spread.text_lines(predicted)) + "\n"
            text += (f"  with the card's coefficients: sigma {from_card.sigma_v * 1e3:.3f} mV, 3 sigma "
                     f"{from_card.three_sigma_v * 1e3:.2f} mV, worst trimmed TC {from_card.trimmed.tc_ppm:.2f} ppm/C\n")
        (work / PARAMS_NAME).write_text(document)
        (work / "sizing.json").write_text(json.dumps(report, indent=2) + "\n")
        (work / "sizing.txt").write_text(text)
        (work / "sizing.svg").write_text(vref_plot(kit, result))
        shutil.rmtree(work / "runs", ignore_errors=True)
        shutil.rmtree(out.parent / f"{out.name}.ngspice-logs", ignore_errors=True)
        if out.exists():
            shutil.rmtree(out)
        os.replace(work, out)
    except spice.SpiceError as error:
        shutil.rmtree(work / "runs" / "kept", ignore_errors=True)
        logs = out.parent / f"{out.name}.ngspice-logs"
        shutil.rmtree(logs, ignore_errors=True)
        if (work / "runs").is_dir():
            os.replace(work / "runs", logs)
            text = error.args[0].replace(str(work / "runs"), str(logs))
            error.args = (f"{text}\nthe ngspice logs are kept in {logs}; {out} was not written",)
        shutil.rmtree(work, ignore_errors=True)
        raise
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    print(text, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kunrefsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the bandgap core of one kit")
    size.add_argument("--kit", required=True, help=f"one of: {', '.join(known_kits())}")
    size.add_argument("--vref", type=float, help="target VREF in V; default the zero-TC value")
    size.add_argument("--temp", default="-40:125", help="temperature range LOW:HIGH in C")
    size.add_argument("--vdd", default="2.7:3.6", help="supply range LOW:HIGH in V")
    size.add_argument("--out", required=True, help="folder for the parameter file and the report")
    size.add_argument("--workers", type=int, help="ngspice workers; default the cores this process may use")
    size.add_argument("--quiet", action="store_true")
    # argparse takes a range such as -40:125 for an option, so each ranged option is joined to its value
    argv = list(sys.argv[1:] if argv is None else argv)
    for index in range(len(argv) - 2, -1, -1):
        if argv[index] in ("--temp", "--vdd", "--vref"):
            argv[index:index + 2] = [f"{argv[index]}={argv[index + 1]}"]
    args = parser.parse_args(argv)

    try:
        return command_size(args)
    except (KitError, sizing.SizingError, params_file.ParamError, spice.SpiceError, spread.SpreadError) as error:
        print(f"kunrefsizer: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("kunrefsizer: interrupted; nothing was written", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
