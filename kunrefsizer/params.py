"""Cell parameter file: the counts and sizes that the layout generators and netlists share.

The file is JSON so that Magic's Tcl (tcllib json) and Python read the same text.
`python -m kunrefsizer.params check FILE` validates it, and
`python -m kunrefsizer.params tcl FILE OUT` writes the validated values as a Tcl
array for the Magic generators, which never read the raw file.
"""

import json
import math
import os
import sys
import tempfile
from pathlib import Path

from .kit import KitError, load_kit


class ParamError(ValueError):
    pass


MOS = {"w": float, "l": float, "nf": int}

# the op-amp, bias, start-up and trim tree, for kits whose file has a [block] table
BLOCK_SCHEMA = {
    "bias": {"n_unit": MOS, "p_unit": MOS, "ratio": int, "rb_units": int},
    "opamp": {
        "tail_units": int,
        "pull_up_units": int,
        "pair": MOS,
        "load": MOS,
        "second": MOS,
        "cc": {"w": float, "l": float, "count": int},
        "rz_units": int,
    },
    "startup": {
        "pull_up": {"w": float, "l": float, "count": int},
        "sense": MOS,
        "kick": MOS,
        "inject_units": int,
        "inject": MOS,
        "clamp": MOS,
    },
    "trim": {"switch": MOS, "inverter_n": MOS, "inverter_p": MOS},
}

SCHEMA = {
    "about": str,
    "kit": str,
    "pnp": {"n": int},
    "res": {
        "unit": {"w": float, "l": float},
        "r1": int,
        "r2": int,
        "r3": int,
        "trim": {"w": float, "l": float, "segments": int},
        "dummies": int,
        "divider": {"top": int, "bottom": int},
    },
    "vref": {"target": float, "silicon_target": float},
}


def _check_shape(data, schema, where, source):
    if not isinstance(data, dict):
        raise ParamError(f"{source}: {where.rstrip('.') or 'the file'} must be an object, got {type(data).__name__}")
    missing = [key for key in schema if key not in data]
    if missing:
        names = ", ".join(f"{where}{key}" for key in missing)
        raise ParamError(f"{source}: missing {names}")
    extra = [key for key in data if key not in schema]
    if extra:
        names = ", ".join(f"{where}{key}" for key in extra)
        raise ParamError(f"{source}: unknown key {names}")
    for key, kind in schema.items():
        value = data[key]
        name = f"{where}{key}"
        if isinstance(kind, dict):
            _check_shape(value, kind, f"{name}.", source)
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParamError(f"{source}: {name} must be a whole number, got {value!r}")
        elif kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamError(f"{source}: {name} must be a finite number, got {value!r}")
        elif not isinstance(value, kind):
            raise ParamError(f"{source}: {name} must be text, got {value!r}")


def odd_square_side(n):
    """Side of the square array that holds n units around one centre unit, or None."""
    side = math.isqrt(n + 1) if n >= 0 else 0
    if n < 1 or side * side != n + 1 or side % 2 == 0:
        return None
    return side


def _devices(data, schema, where):
    """Every MOS of a block section, by its dotted name."""
    found = []
    for key, kind in schema.items():
        if kind is MOS:
            found.append((f"{where}{key}", data[key]))
        elif isinstance(kind, dict):
            found += _devices(data[key], kind, f"{where}{key}.")
    return found


def _check_block(data, kit, source):
    block = kit.data["block"]
    wmin, lmax = block["mos_wmin_um"], block["mos_lmax_um"]
    lmin = min(kit.data["mos"]["nmos_lmin_um"], kit.data["mos"]["pmos_lmin_um"])
    for name, device in _devices(data, BLOCK_SCHEMA, ""):
        w, l, nf = device["w"], device["l"], device["nf"]
        if nf < 1:
            raise ParamError(f"{source}: {name}.nf = {nf}; a device has one finger or more")
        if not lmin - 1e-9 <= l <= lmax + 1e-9:
            raise ParamError(f"{source}: {name}.l = {l} um lies outside the kit's {lmin} to {lmax} um")
        if w / nf < wmin - 1e-9:
            raise ParamError(f"{source}: {name} has fingers of {w / nf:g} um, below the kit's {wmin} um")
        if not kit.on_grid(w / nf) or not kit.on_grid(l):
            raise ParamError(f"{source}: {name} ({w} / {nf} x {l} um) is off the {kit.resistor['grid_um']} um grid")
    counts = [("bias.ratio", data["bias"]["ratio"]), ("bias.rb_units", data["bias"]["rb_units"]),
              ("opamp.tail_units", data["opamp"]["tail_units"]),
              ("opamp.pull_up_units", data["opamp"]["pull_up_units"]),
              ("opamp.cc.count", data["opamp"]["cc"]["count"]), ("opamp.rz_units", data["opamp"]["rz_units"]),
              ("startup.pull_up.count", data["startup"]["pull_up"]["count"]),
              ("startup.inject_units", data["startup"]["inject_units"])]
    for name, count in counts:
        if count < 1:
            raise ParamError(f"{source}: {name} = {count}; it must be 1 or more")
    cap = data["opamp"]["cc"]
    low, high = block["cap_min_um"], block["cap_max_um"]
    for side in ("w", "l"):
        if not low - 1e-9 <= cap[side] <= high + 1e-9:
            raise ParamError(f"{source}: opamp.cc.{side} = {cap[side]} um; {kit.name} draws "
                             f"{block['capacitor']} from {low} to {high} um")


def validate(data, source="parameters"):
    """Check a parsed parameter file and return it with derived values added."""
    if not isinstance(data, dict):
        raise ParamError(f"{source}: the file must be an object, got {type(data).__name__}")
    try:
        kit = load_kit(data["kit"]) if isinstance(data.get("kit"), str) else None
    except KitError as error:
        raise ParamError(f"{source}: {error}") from None
    sized_block = kit is not None and "block" in kit.data
    missing_block = [key for key in BLOCK_SCHEMA if key not in data]
    if sized_block and missing_block:
        raise ParamError(f"{source}: kit {kit.name} sizes the whole block, but the file has no "
                         f"{', '.join(missing_block)} section; size it again with kunrefsizer size")
    schema = {**SCHEMA, **BLOCK_SCHEMA} if sized_block else SCHEMA
    _check_shape(data, schema, "", source)
    if kit is None:
        raise ParamError(f"{source}: kit must be text, got {data['kit']!r}")
    if sized_block:
        _check_block(data, kit, source)

    n = data["pnp"]["n"]
    side = odd_square_side(n)
    if side is None or side < 3:
        raise ParamError(
            f"{source}: pnp.n = {n} does not fill an odd square around Q1; "
            "n + 1 must be 9, 25, 49, ..."
        )

    res = data["res"]
    for key in ("r1", "r2", "r3", "dummies"):
        if res[key] < 1:
            raise ParamError(f"{source}: res.{key} = {res[key]} units; it must be 1 or more")
    divider = res["divider"]
    if min(divider.values()) < 0 or (divider["top"] == 0) != (divider["bottom"] == 0):
        raise ParamError(
            f"{source}: res.divider = {divider['top']} over {divider['bottom']} units; "
            "both must be 0 (no divider) or both 1 or more"
        )
    for key in ("target", "silicon_target"):
        if not 0.5 < data["vref"][key] < 2.0:
            raise ParamError(f"{source}: vref.{key} = {data['vref'][key]} V lies outside 0.5 to 2 V")
    segments = res["trim"]["segments"]
    if segments < 1 or (segments + 1) & segments:
        raise ParamError(
            f"{source}: res.trim.segments = {segments}; the binary trim needs 2^bits - 1 segments, such as 31"
        )

    lmin = kit.resistor["lmin_um"]
    for part in ("unit", "trim"):
        width = res[part]["w"]
        length = res[part]["l"]
        if not kit.allows_width(width):
            raise ParamError(
                f"{source}: res.{part}.w = {width} um; {kit.name} draws {kit.resistor['device']} "
                f"{kit.width_rule()}"
            )
        if not kit.on_grid(length):
            raise ParamError(
                f"{source}: res.{part}.l = {length} um is off the {kit.resistor['grid_um']} um grid"
            )
        if length < lmin - 1e-9:
            given = kit.resistor_ohm(width, length)
            smallest = kit.smallest_body_ohm(width)
            raise ParamError(
                f"{source}: res.{part} of W = {width} um, L = {length} um is {given:.0f} ohm, "
                f"below the kit's smallest body at that width ({smallest:.0f} ohm at L = {lmin} um)"
            )

    derived = {
        "side": side,
        "dummy_units": 4 * side + 4,
        "unit_ohm": kit.resistor_ohm(res["unit"]["w"], res["unit"]["l"]),
        "segment_ohm": kit.resistor_ohm(res["trim"]["w"], res["trim"]["l"]),
        "unit_device": kit.resistor_width_name(res["unit"]["w"]),
        "segment_device": kit.resistor_width_name(res["trim"]["w"]),
        "pnp_device": kit.bipolar["device"],
        "taps": segments + 1,
    }
    return {**data, "derived": derived}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not valid JSON at line {error.lineno} column {error.colno}: {error.msg}") from None
    return validate(data, str(path))


def tcl_array(params, source):
    res = params["res"]
    if res["divider"]["top"]:
        raise ParamError(f"{source}: the {params['kit']} resistor array has no output divider yet, "
                         f"but res.divider asks for {res['divider']['top']} over {res['divider']['bottom']} units")
    derived = params["derived"]
    values = {
        "kit": params["kit"],
        "pnp.device": derived["pnp_device"],
        "pnp.n": params["pnp"]["n"],
        "pnp.side": derived["side"],
        "res.unit.device": derived["unit_device"],
        "res.unit.w": res["unit"]["w"],
        "res.unit.l": res["unit"]["l"],
        "res.r1.units": res["r1"],
        "res.r2.units": res["r2"],
        "res.r3.units": res["r3"],
        "res.trim.device": derived["segment_device"],
        "res.trim.w": res["trim"]["w"],
        "res.trim.l": res["trim"]["l"],
        "res.trim.segments": res["trim"]["segments"],
        "res.dummies": res["dummies"],
    }
    lines = [f"# Written by kunrefsizer.params from {source}; do not edit", "array set P {"]
    lines += [f"    {key} {value}" for key, value in values.items()]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.fchmod(handle, 0o644)
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: python -m kunrefsizer.params check FILE | tcl FILE OUT"
    if len(argv) < 2 or argv[0] not in ("check", "tcl") or (argv[0] == "tcl") != (len(argv) == 3):
        print(usage, file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
        if argv[0] == "tcl":
            write_atomic(argv[2], tcl_array(params, argv[1]))
    except ParamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
