#!/usr/bin/env python3
"""Time the stand-in trim bench: one ngspice process per mismatch sample, two at a time."""

import argparse
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
DECK = HERE / "bandgap_standin.spice"

sys.path.insert(0, str(ROOT))
from kunrefsizer.kit import load_kit  # noqa: E402

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "res": "typ"},
    "slow_cold": {"process": "ss", "vdd": 2.7, "res": "high"},
    "fast_hot": {"process": "ff", "vdd": 3.6, "res": "low"},
}
CODES = 32
TRIM_TEMP = 27
SWEEP = (-40, 125, 15)
SWEEP_POINTS = (SWEEP[1] - SWEEP[0]) // SWEEP[2] + 1
TARGET = 1.2
STARTUP_STOP = "60u"
WINDOW = (1.0, 1.4)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A nodeset only steers the first Newton step. Without it nearly every point falls back to gmin stepping.
NODESETS = ".nodeset v(t)=1.18 v(x)=0.68 v(en)=0.6 v(pb)={vdd-1.23} v(nb)=1.0 v(comp)=0.89"

STEPPING = re.compile(r"Starting (dynamic gmin|true gmin|source) stepping")
FAILURE = re.compile(r"simulation\(s\) aborted", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:")
VALUE = re.compile(r"^(\S+) = (\S+)$")


def model_lines(corner, style):
    """The kit's mismatch section, with the passive corner swapped in as signoff does it."""
    kit = load_kit("sky130")
    section = CORNERS[corner]["process"] + "_mm"
    if style == "lib":
        return f".lib {kit.pdk_path(kit.data['models']['library'])} {section}"
    return "\n".join(kit.section_lines(section, CORNERS[corner]["res"]))


def select_code(code, setting):
    """Control lines that put a trim code on the switch gates."""
    if setting.switching == "alterparam":
        reseed = [f"setseed {setting.seed}"] if setting.reseed else []
        return [f"alterparam code = {code}", *reseed, "reset"]
    lines = []
    for bit in range(5):
        lines += [
            f"let level = {setting.vdd} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))",
            f"alter vb{bit} dc = $&level",
            f"let level = {setting.vdd} - level",
            f"alter vbn{bit} dc = $&level",
        ]
    return lines


def control(setting):
    codes = " ".join(str(code) for code in range(CODES))
    start, stop, step = SWEEP
    first = [f"setseed {setting.seed}"] + (["reset"] if setting.switching == "alter" else [])
    indent = "\n  "
    return f"""
.control
echo "stage loaded"
set best = 0
set besterr = 1e9
{chr(10).join(first)}

foreach code {codes}
  {indent.join(select_code("$code", setting))}
  op
  echo "point code $code"
  print v(t)
  let err = abs(v(t) - {TARGET})
  if err < $besterr
    set best = $code
    set besterr = "$&err"
  end
end
echo "stage codes"

{chr(10).join(select_code("$best", setting))}
op
echo "point repeat $best"
print v(t)
echo "stage repeat"

dc temp {start} {stop} {step}
echo "point sweep"
print length(v(t)) vecmin(v(t)) vecmax(v(t))
echo "stage sweep"
.endc
"""


def control_others(setting):
    return f"""
.control
echo "stage loaded"
setseed {setting.seed}
reset
op
echo "stage op"

alter @vdd[acmag] = 1
ac dec 10 1 10meg
echo "stage ac"

noise v(t) vdd dec 10 10 100k
echo "stage noise"

setseed {setting.seed}
reset
tran 10n {STARTUP_STOP} uic
echo "point tran"
let points = length(v(t))
let final = v(t)[length(v(t)) - 1]
print points final
echo "stage tran"
.endc
"""


def write_deck(folder, corner, setting):
    deck = folder / f"{corner}_s{setting.seed:02d}.sp"
    deck.write_text(
        f"* trim budget stand-in, {corner}, seed {setting.seed}\n"
        f".include {folder.parent / f'models_{corner}.spice'}\n"
        f".param vdd={setting.vdd}\n"
        f".temp {TRIM_TEMP}\n"
        f".include {DECK}\n"
        f"{NODESETS if setting.nodesets else ''}\n"
        f"{control(setting) if setting.bench == 'trim' else control_others(setting)}\n.end\n"
    )
    return deck


def run_sample(folder, corner, seed, args, environment):
    setting = argparse.Namespace(**vars(args), seed=seed, vdd=CORNERS[corner]["vdd"])
    deck = write_deck(folder, corner, setting)
    log = deck.with_suffix(".log")
    lines = []
    begin = time.monotonic()
    with open(log, "w") as record:
        process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-b", str(deck)],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment, cwd=folder,
        )
        for line in process.stdout:
            now = time.monotonic() - begin
            record.write(f"{now:9.3f} {line}")
            lines.append((now, line.strip()))
        process.wait()
    total = time.monotonic() - begin

    row = read_log(lines) if args.bench == "trim" else read_stages(lines)
    row.update(corner=corner, seed=seed, exit=process.returncode, total_s=total,
               log=str(log.relative_to(ROOT)) if log.is_relative_to(ROOT) else str(log))
    return row


def read_log(lines):
    stamps, vrefs, sweep, point_times = {}, {}, {}, []
    repeat, point, last = None, None, None
    stepped, aborted, errors = 0, 0, 0
    for now, text in lines:
        if text.startswith("stage "):
            stamps[text.split()[1]] = now
            last = now if last is None else last
        elif text.startswith("point "):
            point = text.split()[1:]
            point_times.append(now - last)
            last = now
        elif match := VALUE.match(text):
            try:
                value = float(match[2])
            except ValueError:
                value = float("nan")
            if point and point[0] == "code" and match[1] == "v(t)":
                vrefs[int(point[1])] = value
            elif point and point[0] == "repeat" and match[1] == "v(t)":
                repeat = (int(point[1]), value)
            elif point and point[0] == "sweep":
                sweep[match[1]] = value
        elif STEPPING.search(text):
            stepped += 1
        elif FAILURE.search(text):
            aborted += 1
        elif ERROR.search(text):
            errors += 1

    nan = float("nan")
    best, again = repeat or (None, nan)
    sweep_range = [sweep.get("vecmin(v(t))", nan), sweep.get("vecmax(v(t))", nan)]
    missing = sum(code not in vrefs for code in range(CODES)) + (repeat is None)
    missing += sweep.get("length(v(t))") != SWEEP_POINTS
    return {
        "load_s": stamps.get("loaded", nan),
        "codes_s": stamps.get("codes", nan) - stamps.get("loaded", nan),
        "repeat_s": stamps.get("repeat", nan) - stamps.get("codes", nan),
        "sweep_s": stamps.get("sweep", nan) - stamps.get("repeat", nan),
        "slowest_point_s": max(point_times[:CODES + 1], default=nan),
        "stepped": stepped,
        "failed": aborted + missing,
        "errors": errors,
        "sweep_points": sweep.get("length(v(t))", nan),
        "vref_code_min": min(vrefs.values(), default=nan),
        "vref_code_max": max(vrefs.values(), default=nan),
        "best_code": best,
        "vref_best": vrefs.get(best, nan),
        "repeat_diff_v": again - vrefs.get(best, nan),
        "sweep_min": sweep_range[0],
        "sweep_max": sweep_range[1],
        "in_window": all(WINDOW[0] <= value <= WINDOW[1] for value in [*vrefs.values(), *sweep_range]),
    }


def read_stages(lines):
    stamps, values = {"start": 0.0}, {}
    for now, text in lines:
        if text.startswith("stage "):
            stamps[text.split()[1]] = now
        elif match := VALUE.match(text):
            values[match[1]] = match[2]
    names = list(stamps)
    row = {f"{name}_s": stamps[name] - stamps[before] for before, name in zip(names, names[1:])}
    row["tran_points"] = values.get("points", "")
    row["vref_end"] = values.get("final", "")
    row["stepped"] = sum(bool(STEPPING.search(text)) for _, text in lines)
    row["errors"] = sum(bool(ERROR.search(text)) for _, text in lines)
    return row


OTHER_COLUMNS = ["corner", "seed", "exit", "loaded_s", "op_s", "ac_s", "noise_s", "tran_s", "total_s", "tran_points",
                 "vref_end", "stepped", "errors", "log"]
COLUMNS = ["corner", "seed", "exit", "load_s", "codes_s", "repeat_s", "sweep_s", "total_s", "slowest_point_s",
           "stepped", "failed", "errors", "sweep_points", "vref_code_min", "vref_code_max", "best_code", "vref_best",
           "repeat_diff_v", "sweep_min", "sweep_max", "in_window", "log"]


def cell(value):
    if isinstance(value, float):
        return str(int(value)) if value.is_integer() and abs(value) < 1e6 else f"{value:.6g}"
    return str(value)


def summary(rows, corners):
    measures = ["load_s", "codes_s", "repeat_s", "sweep_s", "total_s", "slowest_point_s"]
    header = ["corner", "samples"] + [f"{name[:-2]}_{kind}" for name in measures for kind in ("mean", "worst")]
    header += ["stepped", "failed", "errors", "out_of_window", "repeat_diff_max_v"]
    lines = ["\t".join(header)]
    for corner in corners:
        picked = [row for row in rows if row["corner"] == corner]
        if not picked:
            continue
        fields = [corner, str(len(picked))]
        for name in measures:
            values = [row[name] for row in picked]
            fields += [f"{statistics.mean(values):.3f}", f"{max(values):.3f}"]
        fields += [str(sum(row[name] for row in picked)) for name in ("stepped", "failed", "errors")]
        fields.append(str(sum(not row["in_window"] for row in picked)))
        fields.append(f"{max(abs(row['repeat_diff_v']) for row in picked):.3g}")
        lines.append("\t".join(fields))
    return "\n".join(lines) + "\n"


def passed(row):
    return row["exit"] == 0 and row["failed"] == 0 and row["in_window"] and row["repeat_diff_v"] == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["trim", "others"], default="trim",
                        help="the trim run, or one op, AC, noise and start-up transient for each corner and seed")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, from: " + ", ".join(CORNERS))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/ci_budget"))
    parser.add_argument("--models", choices=["include", "lib"], default="include",
                        help="the section's files one by one, as signoff writes them, or the kit's .lib line")
    parser.add_argument("--no-nodesets", dest="nodesets", action="store_false")
    parser.add_argument("--switching", choices=["alterparam", "alter"], default="alterparam",
                        help="alterparam and reset for each code, or alter on the gate sources with one reset")
    parser.add_argument("--no-reseed", dest="reseed", action="store_false",
                        help="seed once only, so that each reset draws new mismatch")
    args = parser.parse_args()

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner: {', '.join(unknown)}")
    if args.models == "lib" and any(CORNERS[corner]["res"] != "typ" for corner in corners):
        parser.error("the kit's _mm sections carry typical passives only, so --models lib runs tt alone")

    out = Path(args.out).resolve()
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    for corner in corners:
        (out / f"models_{corner}.spice").write_text(model_lines(corner, args.models) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(out))
    print(f"cores {sorted(os.sched_getaffinity(0))}, {args.jobs} at a time, {args.samples} samples from seed "
          f"{args.first_seed}, models by {args.models}, nodesets {'on' if args.nodesets else 'off'}, "
          f"codes by {args.switching}, reseed {'on' if args.reseed else 'off'}", flush=True)

    # Corners are interleaved so that a change in machine load spreads over all three.
    work = [(corner, seed) for seed in range(args.first_seed, args.first_seed + args.samples) for corner in corners]
    rows = []
    columns = COLUMNS if args.bench == "trim" else OTHER_COLUMNS
    table = out / ("samples.tsv" if args.bench == "trim" else "others.tsv")
    with open(table, "w") as handle, ThreadPoolExecutor(max_workers=args.jobs) as pool:
        handle.write("\t".join(columns) + "\n")
        futures = [pool.submit(run_sample, runs, corner, seed, args, environment) for corner, seed in work]
        for future in futures:
            row = future.result()
            rows.append(row)
            handle.write("\t".join(cell(row.get(column, "")) for column in columns) + "\n")
            handle.flush()
            if args.bench == "others":
                print("  ".join(f"{column} {cell(row.get(column, ''))}" for column in columns[:-1]), flush=True)
                continue
            print(f"{row['corner']:10s} seed {row['seed']:2d}  load {row['load_s']:6.2f} s  "
                  f"codes {row['codes_s']:6.2f} s  sweep {row['sweep_s']:5.2f} s  stepped {row['stepped']:2d}  "
                  f"failed {row['failed']}  errors {row['errors']}  vref {row['vref_best']:.4f} V  "
                  f"repeat {row['repeat_diff_v']:+.2e} V", flush=True)

    if args.bench == "others":
        return 0 if all(row["exit"] == 0 and row["errors"] == 0 for row in rows) else 1
    text = summary(rows, corners)
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 0 if all(map(passed, rows)) else 1


if __name__ == "__main__":
    sys.exit(main())
